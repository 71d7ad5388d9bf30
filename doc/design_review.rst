=============================
Canary library design review
=============================

1 Design
========

The library adds two canary flip-flops from Proposal and Evaluation of a New
Canary Flip-Flop to Mitigate Missed Timing-Error Prediction to the
sky130_fd_sc_hd rows of one block, a two-stage pipelined 16-bit ripple-carry
adder. The conventional canary (canary_dff_1) pairs a master-slave flip-flop
with a shadow latch whose D input is delayed by the dlyel_1 circuit. An XOR of
the master latch and the shadow latch drives ERR_PRE. The soft-edge canary
(secanary_dff_1) clocks its master latch through the ckdly_1 circuit, so the
main flip-flop borrows time while the shadow latch still closes at CLK. In the
block the 48 ERR_PRE outputs are collected by a three-level tree of errcol4_1
into errhold_lat_1, which holds a prediction for a whole cycle.

The architecture (Canary flip-flop library for SKY130: architecture) went
through a design review before any design work. Every finding gives a failing
case that was worked through the plan at a stated corner or budget. The
failing cases were computed from the plan and the kit's Liberty tables, and no
simulation was run for them. The architecture was changed as each fix states,
and no requirement was eased. Later work that changes the architecture gets
the same review.

2 Findings of the design review of the architecture
===================================================

The findings of the design review of the architecture are listed in the table
below. Section numbers in the fix column refer to the architecture.

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 27 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - pre_edge taken as the first rise of ERR_PRE in the high phase. With
       the XOR on Q, ERR_PRE rises after every edge with new data until Q
       follows (latch 0.23 to 0.33 ns, XOR 0.13 to 0.16 ns), so pre_edge
       reads about t_dly + 0.4 ns. With the delay element cut to zero, PRE
       still reads about +0.3 ns and the short_dlyel fault is not caught.
     - high
     - The XOR compares the master latch with the shadow latch (Section
       3.3). pre_edge is the level of ERR_PRE at the falling edge of CLK
       (Section 4).
     - The short_dlyel fault (tests/faults/short_dlyel.patch), whose two
       entries in signoff/cells.toml must fail
       spec:canary_dff_1_pre_rise and spec:canary_dff_1_pre_fall in
       signoff's faults check, and a calculation of pre_edge against the
       shadow path taken apart at tt_025C_1v80 (``make shadow`` and
       tests/test_shadow.py). The Liberty attribute t_dly is pre_edge less
       capture, so the calculation takes the delay from D to the last
       delay stage's input from a run of the whole cell, and the setup of
       the last stage and the shadow latch from a run of those alone. Both
       run in CI.
   * - R2
     - A D-to-ERR_PRE arc in Liberty turns every long carry path into a
       half-cycle path into errhold_lat_1. At ss_100C_1v60 the arrival is
       near T + 2.5 ns against T/2, a slack of about -8 ns that no repair
       can close.
     - high
     - ERR_PRE has a static function of 0 and no timing arc (Section 6.1).
       The slice benches time the error path instead (Sections 3.4 and
       6.3).
     - report_checks to errhold_lat_1/D, which must show no path through a
       canary D pin, and the margin.false_predictions and gap rows. Not
       built yet. Listed in signoff/pending as ``review:R2``.
   * - R3
     - Prediction occurs in a window, not above a threshold. One carry hop
       (0.33 to 0.39 ns) is longer than the window (about t_dly), so
       supplies without prediction lie between errors. A bisection on
       prediction alone can then report prediction below error for a
       correct canary.
     - high
     - Two monotonic predicates are searched, E (any error) and P
       (prediction or error), each from a 0.05 V grid refined to 0.01 V
       (Section 9.4).
     - A unit test of the search on a synthetic profile with a one-point
       gap, and ``make sweep`` printing both predicates at all 51 points.
       Not built yet. Listed in signoff/pending as ``review:R3``.
   * - R4
     - OpenROAD's hold repair uses one buffer master for a whole run. At ff
       the delay per area of ckdly_1 is within 5% of that of dlyel_1, so
       dlyel_1 (and possibly both) gets no instance and the routed check of
       every row cell fails.
     - high
     - The library variant instantiates every row cell in its RTL where it
       has a real job, and the flow fails when a row cell has no instance
       (Section 8.2).
     - A count of masters in the routed library variant, and the routed
       check of signoff. Not built yet. Listed in signoff/pending as
       ``review:R4``.
   * - R5
     - Icarus Verilog does not act on timing checks, so a soft-edge model
       that relies on ``$setuphold`` captures D at the edge. A D arriving
       50 ps after the edge gives the right Y and a prediction in ngspice,
       but a wrong Y and no prediction in Icarus.
     - medium
     - The borrow and t_dly are part of the model's structure, with values
       from user-defined attributes of the Liberty file (Sections 6.1 and
       6.2).
     - A D-arrival sweep of each canary alone in Icarus and in ngspice,
       with thresholds within 10% of t_dly, and the cosim rows. For
       canary_dff_1 the ngspice sweep runs in CI at all three corners
       (``make arrival``), and the R5 test of tests/test_arrival.py
       compares it with Icarus at tt_025C_1v80. The sweep of
       secanary_dff_1 and the cosim rows are not built yet and are listed
       in signoff/pending as ``review:R5``.
   * - R6
     - The two canary families have the same pins and function. Without
       footprints, repair can upsize secanary_dff_1 into canary_dff_2,
       which has the shorter clock-to-Q, and the soft-edge variant becomes
       a mixed block.
     - medium
     - Each family has its own cell_footprint (Section 6.1).
     - A count of register masters in the final netlist of each variant.
       A test copy of the Liberty file without footprints must make that
       count fail. Not built yet. Listed in signoff/pending as
       ``review:R6``.
   * - R7
     - A sweep period set from the stage-1 chain of the canary variant
       leaves about 50 ps at 1.80 V for the secanary stage-2 run, whose
       launch clock-to-Q is longer. Its thresholds can then sit at 1.80 V
       and be logged as if measured.
     - medium
     - The sweep period is set from the slowest of the four runs, and a
       row requires no event at 1.80 V (Sections 9.4 and 10.3).
     - The margin.top_events row, and the same bench at a shortened period,
       which must fail that row. Not built yet. Listed in signoff/pending
       as ``review:R7``.
   * - R8
     - Characterisation with 5 by 5 tables for five arcs and 3 by 3
       constraint tables found by 11-step bisection needs about 9,300
       transients. That is at least 307 CPU-minutes, against a 12-minute
       share on an 8-core CI.
     - high
     - Constraint tables are 2 by 2 and found by a seeded secant search.
       All points of a table run as copies in one short transient from
       ``.ic`` values, and the characteriser has a cap of 45 CPU-minutes
       (Section 7).
     - The transient count and CPU time that ``make char`` prints, and
       the time of each step that CI prints. In ``bash .ci/run`` at commit
       3bbd3f9, errcol4_1 and errhold_lat_1 at three corners took 50
       transients and 5.85 CPU-minutes. Each constraint search took 12 to
       15 transients rather than five or six, because the 10% criterion
       changes from pass to no capture within a few picoseconds, so the
       secant step only helps at the end. The estimate for all nine cells
       is in section 4.
   * - R9
     - One slice of about 2,000 transistors, run 162 times, costs about
       224 CPU-minutes for the studies alone.
     - high
     - Each study has its own small slice. CI runs the hold check on a
       0.05 V grid and leaves the full grid to ``make sweep``, and the
       margin rows run at tt only (Sections 8.4, 9.3 and 9.4).
     - The step times that CI prints, against the budget table. Not built
       yet. Listed in signoff/pending as ``review:R9``.
   * - R10
     - The step table, in minutes on 8 cores, comes to 186 to 204 minutes
       on a 2-core machine, beyond the 60 minutes allowed for CI.
     - high
     - The budget is 110 CPU-minutes in all, with a share for each step,
       so that 2 cores finish inside 60 minutes (Section 11).
     - The wall and CPU time that CI prints for every step, and a run of
       ``.ci/run`` limited to two cores whenever the architecture changes.
       Not built yet. Listed in signoff/pending as ``review:R10``.
   * - R11
     - With the XOR on Q, the pulse after each edge must clear three NOR4
       levels before CLK falls. That takes 1.9 to 2.8 ns at tt and 4.1 to
       5.9 ns at ss. At a 5.5 ns period errhold_lat_1 latches 1 in every
       cycle, and every margin row passes without meaning.
     - medium
     - The master-latch comparator removes the pulse, and errcol4_1 is a
       NOR2 into a NAND2 (Sections 3.3 and 3.4). A row counts false
       predictions.
     - The margin.false_predictions row at 1.80 V and 1.30 V. Not built
       yet. Listed in signoff/pending as ``review:R11``.
   * - R12
     - The width budget of canary_dff_1 (50 sites) is larger than the kit
       assembly that it was meant to beat (43 sites), and dlyel_1 needs
       about 13 sites against a budget of 12. The first and last rows have
       a tap every 14 um, so no canary fits there.
     - low
     - The kit assembly is a comparison, not a target. dlyel_1 has 14
       sites, and canaries are kept off the first and last rows (Section
       1).
     - The width of each cell in the signoff run against its
       budget, reported in the datasheets. errcol4_1 and errhold_lat_1 are
       within 12 and 20 sites, and canary_dff_1 is 50 sites against 50.
       secanary_dff_1 is not drawn yet, and its part is listed as
       ``review:R12``.

3 Findings of the later reviews of the plan
===========================================

A second review of the plan recomputed the cost of the slice simulations
against the CI budget (S1). Its fix changed the plan, which a third review
then read against the requirements alone (S2 to S5). The findings are
listed in the table below. Every fix is part of the slice benches or the
margin bench, and none is built yet because no slice exists.

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 27 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - S1
     - The slice simulations alone exceed the 34 CPU-minutes of CI step 5,
       so CI runs past 60 minutes. Section 7 of the architecture gives 1
       to 6 s per 40 ns of one dfxtp_1. Slice one is about 50 dfxtp_1
       equivalents and slice two about 100, so three 6 ns cycles cost at
       least 22 s and 45 s. The
       margin study needs about 64 transients, which is about 36
       CPU-minutes at the fastest figure and over 3 hours at the slowest.
     - high
     - In CI the monotonic predicates are bisected, and canaries and tree
       branches that cannot cause the first event are replaced by their pin
       loads. The full slices are kept for ``make sweep``. The budget is
       recomputed from one timed slice before the margin bench lands.
     - The timed slice, and the CPU time of step 5 that CI prints against
       its share of 34 CPU-minutes. Not built yet. Listed in
       signoff/pending as ``review:S1``.
   * - S2
     - The reduced slice two replaced the S[0] canary by a capacitor, but
       S[0] launches the stage-2 carry chain. Driven by an ideal source it
       loses the canary's clock-to-Q (0.28 to 0.33 ns, about 5% of the
       sweep period), which moves the stage-2 crossings by about three
       grid steps, and the hop-against-window guard still passes.
     - high
     - A reduced slice keeps whole every register that launches a
       transition in its vectors, and ``make sweep`` fails when a
       reduced-slice crossing differs from the full slice's by more than
       one grid step (Section 8.4).
     - The comparison of reduced and full crossings in ``make sweep``,
       and a test case whose launch register is replaced by a source,
       which must move the crossing. They come with the slices and the
       margin bench. Not built yet. Listed in signoff/pending as
       ``review:S2``.
   * - S3
     - The step-5 estimate used slice sizes without the sum gates and
       launch registers, and the tt period at ss. Recomputed from the
       plan's cost law it came to 54 to 68 CPU-minutes against 34.
     - high
     - Sum gates and captures below the top k become capacitors, inputs
       held still are tied, transients start from ``.ic`` and last 1.5
       periods, the ss period is doubled in the estimate, and the table is
       replaced by one measured transient of each slice (Section 11).
     - The CPU time of each study that CI prints, and the measured
       transient of each slice against the table. They come with the
       slices. Not built yet. Listed in signoff/pending as
       ``review:S3``.
   * - S4
     - The false-prediction check was priced on slice one, which holds 16
       of the 48 canaries. The C-copy and Y canaries sit on other clock
       branches, and a soft-edge canary's ERR_PRE can pulse for about t_ck
       at a falling edge, so 16 canaries say nothing of the other 32.
     - medium
     - A slice named short holds all 48 canaries with their clock
       branches, the OR tree and errhold_lat_1 (Sections 8.4 and 9.4).
     - ``margin.false_predictions`` on the short slice at 1.80 V and
       1.30 V. It comes with the short slice and the margin bench. Not
       built yet. Listed in signoff/pending as ``review:S4``.
   * - S5
     - In this adder two critical stages in a row do not chain. The
       stage-2 critical path starts at S[0], about 14 hops before S[15]
       settles, so borrowing on S[15] shortens no stage-2 path and slice
       two only ORs two independent results.
     - medium
     - The margin report says so, and a borrow chain bench puts two
       canaries in a row where the first one's borrowed time is taken from
       the second (Sections 9.4 and 9.7).
     - The chain bench, reported beside the margin figures. It comes with
       secanary_dff_1 and the margin bench. Not built yet. Listed in
       signoff/pending as ``review:S5`` and ``study:chain``.

4 Coverage at this stage
========================

At this stage the cell template, the cells errcol4_1, errhold_lat_1 and
canary_dff_1 and the characteriser are built. In ``bash .ci/run`` on a clean
clone at commit 55dcad1, signoff's drc, abutment, lvs, pex, lef,
original, liberty and rebuilt checks passed for the three cells. Its logic
and arcs checks passed every item except six each of canary_dff_1, which
signoff/pending lists with a reason that starts with 'tool:'. The logic
check asks ERR_PRE for two known levels, which a canary's ERR_PRE never
takes in slow vectors, and the arcs check counts the rise of ERR_PRE at the
setup limit as a failure, although a D at setup lies inside the prediction
window. The D-arrival sweep of the extracted canary stands in for both. In
that run the worst delay or slew error that the arcs check reported against
its own ngspice run was 3.8% (1.8 ps), on the fall slew of errcol4_1 from B
at ss_100C_1v60, 0.05 ns input slew and 0.5 fF load, and the worst of
canary_dff_1 was 2.2% (0.6 ps), on the rise slew of Q at tt_025C_1v80,
0.15 ns CLK slew and 0.5 fF load.

Three findings bear on what is built. For R5, the D-arrival sweep of
canary_dff_1 alone runs in CI in ngspice on its extraction and in Icarus on
its Verilog model, and their thresholds agree within 10% of t_dly. For R12,
errcol4_1 is 10 sites wide against its budget of 12, errhold_lat_1 16
against 20 and canary_dff_1 50 against 50, as the LEF SIZE that the lef
check holds to the layout gives them. For R8, the three cells took
23.3 CPU-minutes of characterisation in ``bash .ci/run`` on a clean clone
at commit f5c1423, of which canary_dff_1 took 18.0 in six processes (a
delay and a constraint family at each corner). Its constraint processes
took 13 to 15 transients each. The other six
cells are not built, so the cost of the whole library is an estimate that
takes each flip-flop at the measured cost of canary_dff_1.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Cells
     - CPU-minutes for three corners
     - Source
   * - errcol4_1, errhold_lat_1
     - 5.3
     - measured
   * - canary_dff_1
     - 18.0
     - measured
   * - dlyel_1, ckdly_1
     - 1.6
     - estimate
   * - four more flip-flops (canary_dff_2, the soft-edge canaries, softedge_dff_1)
     - 72
     - estimate
   * - all nine cells
     - 97
     - estimate, over the cap of 45

The overrun is listed in signoff/pending as ``ci:characterisation``.

R1 is covered by the pre bench. In ``bash .ci/run`` on a clean clone at
commit f5c1423, signoff's spec check passed canary_dff_1_pre_rise and
canary_dff_1_pre_fall at the three corners, its faults check caught both
short_dlyel entries, with PRE of the patched copy between -103.9 and
-15.8 ps, and the hand check of pre_edge in tests/test_shadow.py passed
(doc/studies/pre.rst gives the figures). The benches of the other studies
and the block do not exist yet, so no other finding has a covering test.
Each test is added with the part that it guards, and its row in
signoff/pending is removed once that test runs in CI and passes.
