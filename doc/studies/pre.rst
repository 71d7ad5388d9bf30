=====================================================
Prediction lead of canary_dff_1 beside dfxtp_1 (pre)
=====================================================

1 Bench
=======

The pre bench (benches/pre/pre.tcl, the [[bench]] named pre in
signoff/cells.toml) sweeps the arrival of a D edge against a rising edge of
CLK on the extracted canary_dff_1 and on the extracted
sky130_fd_sc_hd__dfxtp_1 of the kit. As in the characteriser, CLK first
runs one cycle, 1 ns high, in which Q takes the level that it leaves at the
measured edge. Each corner takes one ngspice session for each cell, in
which setup, hold, capture and pre_edge are searched to 1 ps. CLK and D
have 0.05 ns slews, the characteriser's slew measure, and Q and ERR_PRE
carry 5 fF. The figures follow the definitions of architecture Section 4.
PRE is pre_edge less setup, and use case 1 asks it to be positive on both D
edges at every corner.

Every figure on this page comes from ``bash .ci/run`` on a clean clone at
commit f5c1423, in which ``signoff run signoff/cells.toml`` ran the bench
at the three corners and passed the rows canary_dff_1_pre_rise and
canary_dff_1_pre_fall. The figures are the bench's output in
build/signoff/cells/spec/pre/CORNER/command.log of that run.

2 Results
=========

The figures at tt_025C_1v80 are listed in the table below, in ps, for a
rising and a falling D.

.. list-table::
   :header-rows: 1

   * - Figure
     - canary_dff_1 rise
     - canary_dff_1 fall
     - dfxtp_1 rise
     - dfxtp_1 fall
   * - clk_q
     - 298.6
     - 315.4
     - 323.2
     - 324.7
   * - setup
     - 151.7
     - 141.8
     - 68.1
     - 114.9
   * - hold
     - -75.0
     - -50.0
     - -33.9
     - -40.2
   * - capture
     - 93.8
     - 114.1
     - 43.8
     - 100.8
   * - pre_edge
     - 329.7
     - 387.5
     - 
     - 
   * - PRE
     - 178.0
     - 245.7
     - 
     - 

The figures at ss_100C_1v60 are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - canary_dff_1 rise
     - canary_dff_1 fall
     - dfxtp_1 rise
     - dfxtp_1 fall
   * - clk_q
     - 471.8
     - 504.8
     - 522.8
     - 537.8
   * - setup
     - 253.6
     - 242.2
     - 137.5
     - 214.4
   * - hold
     - -124.1
     - -54.6
     - -69.8
     - -55.2
   * - capture
     - 163.3
     - 179.7
     - 89.8
     - 178.1
   * - pre_edge
     - 567.2
     - 637.5
     - 
     - 
   * - PRE
     - 313.5
     - 395.3
     - 
     - 

The figures at ff_n40C_1v95 are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - canary_dff_1 rise
     - canary_dff_1 fall
     - dfxtp_1 rise
     - dfxtp_1 fall
   * - clk_q
     - 215.5
     - 219.7
     - 231.9
     - 229.4
   * - setup
     - 103.4
     - 98.5
     - 42.4
     - 80.5
   * - hold
     - -51.7
     - -45.3
     - -21.3
     - -37.0
   * - capture
     - 63.3
     - 82.8
     - 27.3
     - 73.4
   * - pre_edge
     - 218.8
     - 263.3
     - 
     - 
   * - PRE
     - 115.3
     - 164.8
     - 
     - 

PRE is positive on both D edges at every corner. The smallest lead is
115.3 ps, for a rising D at ff_n40C_1v95. The canary's clock-to-Q is 3 to
10% shorter than that of dfxtp_1 at every corner. Its setup for a rising D
is 1.8 to 2.4 times that of dfxtp_1, and for a falling D 1.13 to 1.23
times, so a path into the canary loses 18 to 116 ps of the cycle against
dfxtp_1. In the canary, D reaches the master latch through the input
inverter and about 15 um of met1 across the shadow latch and the
comparator. How much of the difference that accounts for was not
measured.

3 Beside the canary paper
=========================

Table 1 of Proposal and Evaluation of a New Canary Flip-Flop to Mitigate
Missed Timing-Error Prediction lists setup, hold, clock-to-Q and PRE of a
library flip-flop and of the conventional canary in a 0.18 um process,
simulated in HSPICE. Its PRE is the time before the clock edge at which
the prediction starts, which is pre_edge here. The paper's values are given
as context only, because process, supply, sizes, slews, loads and criteria
differ. The table below sets them beside the figures of this library at
tt_025C_1v80, in ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - canary_dff_1
     - dfxtp_1
     - Paper, conventional canary (context)
     - Paper, library flip-flop (context)
   * - Setup, rise / fall
     - 151.7 / 141.8
     - 68.1 / 114.9
     - 35 / 65
     - 45 / 105
   * - Hold, rise / fall
     - -75.0 / -50.0
     - -33.9 / -40.2
     - -20 / -30
     - -40 / -60
   * - Clock-to-Q, rise / fall
     - 298.6 / 315.4
     - 323.2 / 324.7
     - 287 / 233
     - 277 / 237
   * - pre_edge (the paper's PRE), rise / fall
     - 329.7 / 387.5
     - 
     - 225 / 355
     - 

In the paper the canary's setup is at or below that of the library
flip-flop, while here it is 1.2 to 2.2 times larger. Its prediction starts
earlier on a rising D than the paper's, and at about the same time on a
falling D.

4 Hand check of pre_edge
========================

pre_edge is checked at tt_025C_1v80 against the shadow path taken apart
(``make shadow``, benches/pre/shadow.tcl). One run of the extracted cell
with CLK low gives the delay from D to d2, the input of the delay element's
last stage. A second run cuts d2 from that stage, drives it with the
recorded d2 edge after one clock cycle of the characteriser's, and gives
the latest d2 arrival that the shadow latch still takes. The two should add
up to pre_edge. The Liberty attribute t_dly is pre_edge less capture, so
subtracting it from pre_edge would only give back the capture. The figures
of the same run are listed in the table below, in ps.

.. list-table::
   :header-rows: 1

   * - D edge
     - D to d2
     - Setup of the last stage and shadow latch
     - pre_edge less D to d2
     - Difference
   * - rise
     - 218.4
     - 115
     - 111.3
     - -3.2%
   * - fall
     - 223.6
     - 148
     - 163.9
     - +10.7%

tests/test_shadow.py holds each difference within 20% of the setup. Driving
dd itself from a stiff source gave a setup 12 ps too short for a falling
D in a trial run, because the last stage's 0.52 um PMOS passes the slow
edge later than a source does, so the cut is made one stage earlier.

5 Planted fault
===============

The short_dlyel patch (tests/faults/short_dlyel.patch) feeds the shadow
latch from the input inverter's output instead of the delay element, in
the schematic and the generator alike. In the faults check of the same run
both entries were caught. PRE of the patched copy is listed in the table
below, in ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - PRE rise
     - PRE fall
   * - tt_025C_1v80
     - -63.6
     - -31.5
   * - ss_100C_1v60
     - -103.9
     - -64.3
   * - ff_n40C_1v95
     - -41.1
     - -15.8

In the patched copy pre_edge equals capture on both edges, so ERR_PRE
never rises for a D that the master still takes. The input inverter then
also drives the shadow's pass gate, so the setup of the patched main
flip-flop grows as well (183.9 ps against 151.7 ps for a rising D at tt).

6 Cost
======

The bench's ngspice sessions took 36.3, 43.8 and 40.2 CPU-seconds for
canary_dff_1 at tt, ss and ff, in 15, 15 and 13 transients, and 4.5 to
5.5 CPU-seconds for dfxtp_1. The two fault entries rerun the bench at the
three corners on their patched copies, and the faults check took 41 s of
wall time. The shadow-path runs took 211.9 CPU-seconds at tt.
