# fullpathcanary

A library of canary flip-flops for the SKY130 sky130_fd_sc_hd rows. A canary
flip-flop raises ERR_PRE one step before its main flip-flop would capture a
late D, so the supply or clock can be moved before an error happens. The
cells are drawn here in Magic Tcl from the kit's gencell devices, extracted,
and characterised with ngspice for a two-stage pipelined 16-bit adder on a
multi-project shuttle.

## 1 Cells

The cells drawn so far are listed below with their width and area beside the
kit cell of the same function. Every cell is 2.72 um high on the 0.46 um
unithd site, with met1 rails, li1 pins and no taps. The widths are the LEF
SIZE and the areas the figure CELL.area_um2, both from `bash .ci/run` at
commit 55dcad1, in which signoff's drc, abutment, lvs, pex, lef and original
checks passed for the three cells.

| Cell | Function | Pins | Width (sites) | Budget (sites) | Area (um2) | Kit cell (um2) |
|---|---|---|---|---|---|---|
| errcol4_1 | X = A or B or C or D, two NOR2 into a NAND2 | A B C D X | 10 | 12 | 12.51 | or4_1, 7.51 |
| errhold_lat_1 | Q = D while GATE is high, held while GATE is low | D GATE Q | 16 | 20 | 20.02 | dlxtp_1, 15.01 |
| canary_dff_1 | Q = D at CLK rise, ERR_PRE high for a D that the shadow latch misses | CLK D ERR_PRE Q | 50 | 50 | 62.56 | dfxtp_1, 20.02; assembly with dlxtp_1, xor2_1 and dlygate4sd3_1, 53.80 |

errhold_lat_1 is a gated latch of four NAND2 gates with an output inverter.
canary_dff_1 is the conventional canary: a master-slave flip-flop of
transmission gates and clocked inverters, a shadow latch behind a delay
element of two stacked inverters and a plain one, and an AOI22 comparator
of the master and shadow latches with an inverter to ERR_PRE. The cells are
characterised at the three corners of the block, and their datasheets are
in doc/cells.

The soft-edge canary, the delay cells, the drive-2 versions and the adder
block are not built yet. signoff/pending lists each of them.

## 2 Use

On a fresh machine of this kind, with PDK_ROOT naming the folder that holds
sky130A, two commands are needed. The first builds every cell and its views
(GDS and Magic views under build/, LEF under lef/):

    make

The first command also characterises the cells and writes the Liberty files
under lib/ and the Verilog models under verilog/. The second is the test
command, which runs what CI runs:

    make ci

It rebuilds the cells from source, extracts and characterises them, writes
the Liberty and Verilog views under build/, runs the sign-off with the pre
bench and the faults, then the D-arrival sweep and the shadow-path runs of
canary_dff_1, runs the project's own tests and prints signoff/pending. The
sign-off holds the committed LEF, Liberty and Verilog files equal to the
ones just rebuilt.

After a change to lib/, the datasheets are written again from the committed
Liberty files with `make datasheets`, which needs lib/ to be committed
first because each datasheet names the commit of its figures.

The D-arrival sweep runs the extracted canary in ngspice against the second
rising edge of CLK at each of the three corners, after one clock cycle with
D at its old level. It takes a rising and a falling D at each arrival from
700 ps before the edge (900 ps at ss_100C_1v60) to 50 ps after it in 5 ps
steps, and at 1 ns before it for the clock-to-Q of a settled D. It writes
whether Q took the new value and whether ERR_PRE is high at the falling
edge of CLK, with CLK to Q and CLK to ERR_PRE, under build/arrival/CORNER:

    make arrival

The Icarus side runs a generated canary model against the same edge, and
writes a sweep table and the thresholds pre_edge and capture of each D
edge:

    python3 benches/arrival/icarus.py build/verilog/canary_dff_1.v canary_dff_1 \
        build/arrival/tt_025C_1v80/canary_dff_1.icarus.table --points=-200:800:5

The arrivals are in ps before the edge, and `--like TABLE` takes them from
another sweep table, such as the one of the ngspice bench. The R5 test
compares the thresholds of each D edge in the Icarus sweep with those of the
ngspice sweep in build/arrival/tt_025C_1v80/canary_dff_1.table, and fails
where they differ by more than 10% of that edge's t_dly (`t_dly_rise` or
`t_dly_fall` of the Liberty file). Two more tests read the ngspice sweep of
each corner beside that corner's Liberty file. The first holds the five
prediction attributes of the Liberty file to the sweep's thresholds and CLK
to ERR_PRE, within one grid step. The second holds the
Liberty setup of each D edge to the sweep's clock-to-Q: at most 10% growth
at the setup and more, or no capture, 30% short of it.

A second simulation of the extracted canary, written in
tests/test_running_clock.py apart from the characteriser, runs one clock
cycle of 3 ns high and 3 ns low before the measured edge. It measures the
setup of a falling D at ss_100C_1v60 and tt_025C_1v80 and its hold at
tt_025C_1v80, each at 0.5 ns on CLK and 0.05 ns on D, and capture_fall at
ss_100C_1v60, on grids of 2 ps, and holds each Liberty figure to it within
5% or 2 ps.

## 3 Sign-off

The project needs the `signoff` command installed on the machine. CI runs
`signoff run signoff/cells.toml` whole on what it has just built. Only a last
line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing
item is listed in signoff/pending, which is the one list of what is not met
or not built yet.

signoff/cells.limits.toml and signoff/adder.limits.toml are the locked part
of the specification and are copied unchanged from the lock.

## 4 Benches

The pre bench measures the prediction lead of canary_dff_1 beside the kit's
sky130_fd_sc_hd__dfxtp_1, whose netlist `make extract` writes into
build/extracted with `signoff extract`. It is the [[bench]] named pre in
signoff/cells.toml, which signoff runs once for each corner. Each run starts
one ngspice session for each of the two cells, in which the characteriser's
setup, hold and prediction copies are searched to 1 ps at 0.05 ns on CLK
and D and 5 fF on Q and ERR_PRE. For each D edge the bench prints clk_q with
D settled 1 ns before the edge, setup at 10% growth of clk_q, hold and
capture in ps, and for the canary also pre_edge and PRE, which is pre_edge
less setup. `signoff sim signoff/cells.toml pre --corner tt_025C_1v80` runs
one corner and prints the figures with the CPU time of each session.
`signoff run signoff/cells.toml` (or `make signoff`) holds PRE to the
specification's rows at every corner and leaves the bench's output in
build/signoff/cells/spec/pre/CORNER/command.log, which tests/test_pre.py
compares with the kit's Liberty tables and with the committed Liberty files
of the canary.

A hand check of pre_edge takes the shadow path apart at tt_025C_1v80.
`make shadow` runs the extracted canary twice. The first run gives the
delay from D to d2, the input of the delay element's last stage, with CLK
low. The second cuts d2 from that stage, drives it with the recorded d2
edge after the characteriser's clock cycle, and sweeps its arrival to 1 ps
for the latest one that the shadow latch still takes. It writes both to
build/pre/tt_025C_1v80/shadow.txt, and tests/test_shadow.py holds pre_edge
less the delay to d2 within 20% of that setup on each D edge.

## 5 Characterisation

The characteriser in char/ is Tcl that writes ngspice decks and reads their
measurements. It simulates the netlist that `signoff extract` writes, with
the kit's models from libs.tech/combined/sky130.lib.spice at the section of
the corner, and runs one ngspice process for each cell, corner and arc
family, as many at once as there are cores. Each process has its own run
folder under build/char and one thread, so the results do not depend on the
number of cores. `make char` prints the count of transients and the CPU time
of all processes.

The corners and the table grid are listed below.

| Corner | Section | VDD (V) | Temperature (C) |
|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 | 25 |
| ss_100C_1v60 | ss | 1.60 | 100 |
| ff_n40C_1v95 | ff | 1.95 | -40 |

Delay and slew tables are 5 by 5, at input slews of 0.01, 0.05, 0.15, 0.5
and 1.5 ns and loads of 0.0005, 0.002, 0.006, 0.02 and 0.06 pF. Inputs are
straight ramps whose 20% to 80% time is the slew. Delay is taken from 50% to
50% and slew from 20% to 80%. Every point of every arc is a copy of the cell
in one transient of the delay family, which also gives the internal energy
(supply charge less leakage and, for a rising output, the load's CV2), the
pin capacitance (charge over swing at 0.05 ns, with the pin toggled in a
state that moves no output) and the leakage of every static state
(simulated with ngspice's default gmin of 1e-12 S across every junction, so
an upper bound on the devices' own leakage). An arc with side inputs takes,
at each point, the slowest side state that lets the pin through.

Setup and hold of a latch are 2 by 2 tables in clock and data slew (0.05
and 0.5 ns), found to 1 ps by a search that starts at 0 ns, steps out until
it brackets the limit and then takes secant steps, or halves the bracket
while one end gives no measurement. Setup is the D arrival at which the D to
Q delay has grown by 10%, and hold the earliest change after the closing
edge that moves Q by less than 10% of the supply. The constraint family of a
cell runs every search point of a transient at once, with `alter` on the
data sources between transients, so the kit's models load once.

Setup and hold of a flip-flop are found in the same way against the rising
edge of CLK. Setup is the D arrival at which CLK to Q has grown by 10% over
its value with D settled 1 ns before the edge. Hold is the earliest D change
after the edge that keeps CLK to Q within 10% and lets Q, once it is within
2% of its rail, move back by less than 10% of the supply. Every copy of a
flip-flop starts from `.ic` levels on its latch nets and `.nodeset` levels
on the nets that follow CLK and D, so the operating point needs no gmin
stepping. Its CLK then runs one cycle, 1 ns high, before the measured edge,
so that the nodes between the stacked devices of each latch feedback start
where a running clock leaves them rather than at their leakage level. Q
takes the level in that cycle that it leaves at the measured edge, so D of
a hold copy starts at the new level and goes back to the old one in the
middle of the high phase. Its constraint deck skips devices whose terminals
did not move (ngspice's bypass option), and a copy whose search has ended
is held still, so the copies still searching take longer time steps. The
delay family runs without bypass, which would leave each device's current
off by up to the cell's whole leakage. The input energy of the canary's D
is taken while CLK is low, where the master, the shadow and the comparator
follow D and ERR_PRE pulses.

The canary's prediction figures come from the same ngspice process, at
0.05 ns slews on CLK and D and 5 fF on Q and ERR_PRE, with CLK falling
about 1.8 ns after it rises. For each D edge, capture is the latest D
arrival at which Q holds the new value at the falling edge of CLK, and
pre_edge the arrival below which ERR_PRE is high there. Both are levels
that flip within a picosecond, so their searches halve the bracket. CLK to
ERR_PRE is taken with D at the setup of its edge, in the transient after
that setup is found. The Liberty file gives the capture of each D edge
(`capture_rise`, `capture_fall`), its pre_edge less its capture (`t_dly_rise`,
`t_dly_fall`) and the later edge's CLK to ERR_PRE (`clk_to_err_pre`) as
user-defined cell attributes, and the result file keeps the figures of each
edge for the datasheet.

Until a flip-flop's layout exists, `make char-schematic` characterises it
from its CDL into build/schematic/.

max_capacitance is the largest characterised load, 0.06 pF, unless the
slowest output slew of any arc reaches the 1.5 ns max_transition inside the
table, in which case it is the load at which it does.

## 6 Tools

Magic, Netgen, ngspice, KLayout, Icarus Verilog and `signoff` must be on
PATH. `.ci/run` installs make, python3-venv and tcl from Debian, and pytest
and liberty-parser from PyPI into build/venv. The tests read the Liberty
files with liberty-parser rather than with the characteriser's own reader.

## 7 Layout

The folders of the repository are listed below.

| Folder | Contents |
|---|---|
| cells/ | one folder per cell (CDL schematic and Magic Tcl generator), shared procedures in cells/lib |
| lef/, lib/, verilog/ | committed LEF, Liberty and Verilog views, rebuilt by `make` |
| char/ | characteriser, its cell descriptions in char/cells, the Liberty, Verilog and datasheet writers, templates in char/templates |
| signoff/ | configurations, locked limits, pending |
| benches/ | benches of the studies; benches/arrival holds the Icarus side of the D-arrival sweep and the threshold extraction shared with ngspice, benches/pre the prediction lead bench and its description of dfxtp_1 |
| tests/ | pytest tests, tests/cases (inputs written here), tests/faults (patches of the planted faults) |
| doc/ | datasheets in doc/cells, study pages in doc/studies, design review table |
