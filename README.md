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
commit 4a28b04, in which signoff's drc, abutment, lvs, pex, lef and original
checks passed for both cells.

| Cell | Function | Pins | Width (sites) | Budget (sites) | Area (um2) | Kit cell (um2) |
|---|---|---|---|---|---|---|
| errcol4_1 | X = A or B or C or D, two NOR2 into a NAND2 | A B C D X | 10 | 12 | 12.51 | or4_1, 7.51 |
| errhold_lat_1 | Q = D while GATE is high, held while GATE is low | D GATE Q | 16 | 20 | 20.02 | dlxtp_1, 15.01 |

errhold_lat_1 is a gated latch of four NAND2 gates with an output inverter.
Its timing, like that of errcol4_1, is not characterised yet.

The conventional and soft-edge canaries, their delay cells, drive-2 versions
and the adder block are not built yet. signoff/pending lists each of them.

## 2 Use

On a fresh machine of this kind, with PDK_ROOT naming the folder that holds
sky130A, two commands are needed. The first builds every cell and its views
(GDS and Magic views under build/, LEF under lef/):

    make

The second is the test command, which runs what CI runs:

    make ci

It rebuilds the cells from source, extracts them, runs the sign-off, runs the
project's own tests and prints signoff/pending.

## 3 Sign-off

The project needs the `signoff` command installed on the machine. CI runs
`signoff run signoff/cells.toml` whole on what it has just built. Only a last
line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing
item is listed in signoff/pending, which is the one list of what is not met
or not built yet.

signoff/cells.limits.toml and signoff/adder.limits.toml are the locked part
of the specification and are copied unchanged from the lock.

## 4 Tools

Magic, Netgen, ngspice, KLayout and `signoff` must be on PATH. `.ci/run`
installs make and python3-venv from Debian, and pytest from PyPI
into build/venv.

## 5 Layout

| Folder | Contents |
|---|---|
| cells/ | one folder per cell (CDL schematic and Magic Tcl generator), shared procedures in cells/lib |
| lef/ | committed LEF views, rebuilt by `make` |
| signoff/ | configurations, locked limits, pending |
| tests/ | pytest tests, tests/cases (inputs written here) |
| doc/ | design review table |
