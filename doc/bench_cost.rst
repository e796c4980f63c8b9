Bench cost
==========

Every bench simulates what it reads and prints its own CPU seconds as
``cpu_s`` at each corner and sample: the CPU time of the bench's process and of
every child that it waited for (ngspice runs, the model's Python, Verilator).
The bench library starts each ngspice run as a child and waits for it, so the
figure holds every simulation, and each run folder keeps its own share in
run.cpu. No run is kept for a later bench or a later sign-off. .ci/run prints
its wall time and the CPU minutes of everything it ran, taken from the shell's
times after ``make test``.

Budgets
-------

The budget of each bench, in CPU minutes a corner, is the plan's.

.. list-table::
   :header-rows: 1

   * - bench
     - budget
     - what runs
   * - model
     - 8 blocks, 1 training
     - ctle, strobe_dly at nine codes, slicer, slicer_aperture, slicer_table,
       dac_settle, eight step responses and the strobe path, then the model and
       the RTL trained on it
   * - lane
     - 10 blocks, 28 lane
     - the model bench's runs, then two transient segments of the whole lane
       side by side
   * - strobe_dly
     - 8
     - the delay line through its 64 codes, then codes 0 and 63 with HS
   * - retrain
     - 16 (ss)
     - the model bench's block runs at the idle-entry condition and at ss
   * - dac, dac_settle
     - 1, 4
     - their own decks
   * - trim
     - 2 a sample
     - its own deck, ten samples at tt
   * - logic, reset
     - 2, 1
     - Verilator and Icarus

The blocks whose figures no row and no model table reads (pod_driver, pad_rx,
rx_bias, strobe_rx, clk_buf, clk_div, demux and the channel) are no longer
simulated inside the lane bench, and the DAC's own bench runs in the sign-off. ``make blocks`` runs their own benches at tt,
ss and ff, and ``make crossed`` at the crossed corners. The lane itself still
holds every one of them on transistors.

Measured
--------

The CI run of commit 23b5026 took 29.1 minutes (1,745 s) on 8 cores and 172.3
CPU minutes, with every bench simulating what it read: 22.6 minutes for the
spec group, 2.7 for the faults and the rest for the set-up, the netlists, the
logic synthesis and the unit tests. Every figure that its benches printed
and that the README quotes equals that of the CI run of commit d956d58, which
took 40.8 minutes (2,450 s) and 253.2 CPU minutes for the same simulations, so
the same decks cost about 30 % less CPU on the machine of the later run. The
CI run of commit db02b90, without the strobe_dly bench, took 44.1 minutes and
260.1 CPU minutes, and that of commit 4714db5, before the delay line's table
was built from nine codes, 70.7 minutes and 397.6 CPU minutes. Each bench
printed the CPU seconds below, those of the run of commit d956d58 in
brackets.

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss
     - ff
     - budget a corner
   * - model
     - 555 s (758 s)
     - 546 s (760 s)
     - 561 s (768 s)
     - 540 s
   * - lane (blocks, model and RTL)
     - 1,803 s, 528 s (2,630 s, 777 s)
     - 1,624 s, 535 s (2,365 s, 787 s)
     - 1,937 s, 544 s (2,817 s, 792 s)
     - 2,280 s (600 s)
   * - retrain
     -
     - 1,022 s (1,447 s)
     -
     - 960 s
   * - strobe_dly
     - 236 s (407 s)
     - 246 s (440 s)
     - 211 s (364 s)
     - 480 s
   * - dac
     - 2.3 s (3.3 s)
     - 2.1 s (4.7 s)
     - 3.0 s (4.7 s)
     - 60 s
   * - dac_settle
     - 56.6 s (85.6 s)
     - 51.7 s (78.6 s)
     - 53.3 s (81.6 s)
     - 240 s
   * - trim, ten samples
     - 47.5 to 61.4 s a sample (70.5 to 81.6 s)
     -
     -
     - 120 s a sample
   * - logic, reset
     - 120.0 s, 1.2 s (173.9 s, 1.8 s)
     -
     -
     - 120 s, 60 s

In the run of commit 23b5026 the model and retrain benches stay over the
table, the logic bench is at it, and the lane benches are inside it; in that
of commit d956d58 the model, lane, retrain and logic benches were over it.
They stand in signoff/pending until CI's own runs, on a machine about a third
slower than an idle one, show them inside. Inside each block set of the lane
bench the nine-code delay line run took 44.8, 49.5 and 39.8 CPU seconds at tt,
ss and ff, 0.19, 0.20 and 0.19 of the strobe_dly bench's 64-code run at the
same corner (0.19, 0.20 and 0.18 in the run of commit d956d58; 409 to 612 CPU
seconds for the 64-code run in the block sets of the run of commit 4714db5).
The strobe path took 103 to 110 CPU seconds and a step response 12 to 16. The
lane's transient segments took 535 to 696 CPU seconds each (781 to 1,017 in
the run of commit d956d58, more than the 15 CPU minutes that the plan allows
one run at tt and ff). The lane bench is CI's longest path: 6.7 to 7.6 minutes
of blocks, 1.2 to 1.4 minutes of model and RTL, then 11.6 to 13.9 minutes of
transient, from its files' times.

Load. A tt step response run of the CI run of commit 7f47699, with only its
vectors kept, was started in 1, 2, 4, 6, 8, 16 and 24 copies
at once on the 8 cores and took 21.2, 23.1, 22.7, 23.0, 26.0, 26.6 and 26.1 CPU
seconds each. The sign-off keeps every core busy, so its decks cost about 23 %
more than on an idle machine, and more processes than cores cost nothing
further. Four workers a lane bench in place of two shortened the CTLE fault's
model run, which has the machine nearly to itself, from 11 minutes to 8.3 and
9.8 minutes in the two runs before.

Where the budget stands. The sign-off runs the block set nine times: in the
lane and model benches at three corners each, in the retrain bench at two
conditions and in the CTLE fault's model run at ss. At 670 to 690 CPU seconds
a set in the run of commit d956d58 that is some 100 CPU minutes, and the three
lane transients add about 90 (about 70 and 62 in the run of commit 23b5026). The lane and model benches must each simulate
their own block sets, because the rows read the model's figures from the model
bench and the lane's from the lane bench, and benches share no results.

Changes of accuracy
-------------------

Each change below was compared with the old setting at tt, with everything
else held, and again at ss under "Comparisons at ss".

Step responses (step.sp). The maximum time step is 20 ps in place of the
deck's 10 ps. The eight step runs at tt of the CI run of commit 373217e were
run again with the new limit and the model was trained on each set, with the
rest of that run's tables. The largest difference of a step response was
1.2 mV (interpolated onto the old run's points), and the reference's training
gave the same boost, DLY code, thresholds, worst margin (10 codes) and word
clocks (46,580). With 25 ps the largest difference was 1.8 mV and the trained
DLY code moved from 22 to 21, so 25 ps was not taken.

Strobe path (strobe_path.sp). The run holds the strobe's DRAM drivers and
lines, rx_bias and the receiver's clock path with its loads as in the lane
(both slicer banks and the six demuxes), but no longer the data path (DQ
drivers and channel, pad, CTLE and the six DACs), whose nodes move no clock
edge. It stops at 13 ns in place of 18 ns, and the model takes the clock path's
delay from the edges five strobe periods after the launch instead of ten. The
strobe runs of the CI run of commit 373217e at tt, ss and ff, cut at 13 ns and
read with five periods, gave delays 0.21, 0.54 and 0.21 ps from those read
over 18 ns with ten. The new deck at tt gave 768.19 ps, the same as the cut
run of the whole receiver, against 767.98 ps over 18 ns, in 139 CPU seconds
against 342. The tt training above gave the same codes with the cut run. A
maximum step of 20 or 25 ps saved nothing on the whole receiver (357.6 and
368.0 CPU seconds against 341.8 at 10 ps, all under load), because the clock
edges set the step.

Lane transient (lane.sp). The maximum time step is 25 ps in place of 10 ps.
Both segments of that CI run at tt were run again with the same codes and
sources. Every compared symbol was decided as before (0 errors in both), and
the sub-eye heights moved from 65.9, 71.4 and 74.5 mV to 65.1, 70.6 and
74.4 mV (at most 0.85 mV), the widths from 0.626 to 0.623 UI, the energy from
1.901 to 1.902 pJ/bit and the model's error from 8.1 to 9.5 %. The two
segments took 1,336 and 1,339 CPU seconds on a loaded machine.

Block decks. Each deck below was run at tt with the old and the new setting on
the working tree of 2026-12-21 (cells of commit 93e96b4), on a machine shared
with other runs, so the CPU seconds carry about 20 % of load.

.. list-table::
   :header-rows: 1

   * - deck
     - change
     - CPU s at tt, old and new
     - figures moved
   * - strobe_dly
     - one transient steps through the 64 codes, each code set 200 ps ahead of
       a clock edge and held until its edges are out and one period has run
       with no edge of the code before; the HS part keeps codes 0 and 63 from
       their own operating points
     - 884 and 401 (370 without HS)
     - delays longer by 0.01 to 1.84 ps (code 35), because the old third edge
       after the operating point had not settled where bits are open;
       duty_error_ps 9.54 to 7.74, range_ps 745.9 to 744.7, power within
       0.2 %, HS figures within 0.03 ps
   * - slicer
     - demux cells as the load (below); one transient paused after each clock
       edge, the next level chosen from the decision; six passes at zero
       threshold and five at ±110 mV; steps up to 50 ps, forced short around
       the measured edges
     - 163 and 78
     - resolution_mv 0.16 to 2.5; offsets −1.27 to −1.46 mV; decision_ps
       250.1 to 247.3 (251.5 with the new search and 5 fF); power_uw 74.6 to
       72.5
   * - slicer_table
     - one transient a code from its operating point, paused each cycle, the
       next probe placed from the decisions and the regeneration time of the
       last, each threshold held in a bracket of at most 0.5 mV; only the
       nodes it reads are saved
     - 413 and 47
     - thresholds within 0.20 mV at every code
   * - slicer_aperture
     - demux cells as the load; one paused transient; eight passes
     - 135 and 76
     - aperture_ps 15.76 to 15.81, resolution 0.47 to 0.94 ps
   * - dac_settle
     - both full-scale changes in one clocked window (two code buses), the
       clock run-up cut from 30 to 3.5 cycles, 1 ns step ceiling with gear,
       trtol 50 and KLU
     - 372 and 79
     - settle_ns 69.475 unchanged; kickbacks within 0.014 mV
   * - trim
     - the raw flips found by single-decision tests aimed by each decision's
       regeneration time, then taken over by the three-slot transients; the
       trim and the residual by single-decision tests at the codes
     - 357 and 66 a sample (seed 1), 362 and 64 (seed 2)
     - raw offsets within 0.17 mV, the same trim codes, residuals within
       0.19 mV
   * - demux (make blocks)
     - setup and hold of each bank searched in the same transient, seven
       bisection steps, delays moved by altering the sources' points
     - 479 and 255
     - hold_margin_ps_bank0 560.5 to 557.8 ps (resolution 5.5 ps), the rest
       unchanged

Kept vectors. The lane, step response, strobe path, slicer and
slicer_aperture decks now keep only the vectors that their measurements and
files read (slicer_table, dac_settle, trim and strobe_dly already did). The
solution does not depend on what is kept, and each deck was run at tt beside
its old form on the same inputs in comparison runs of 2026-12-21 (cells of
commit d6330a0): the output files and every printed figure were identical. One tt lane segment of the CI run of commit 7f47699 took 1,296
CPU seconds against 1,312 and 271 MB against 857 MB, a step run 21.2 against
24.4 seconds, the strobe path 164.8 against 164.0, slicer 82.8 against 90.8
and slicer_aperture 90.2 against 93.3 (means of three pairs on a loaded
machine).

Stepped delay line. The power window is read at codes 0 and 63 only, because
with a window at every code the supply power rose with the code at tt and ss.
The next code is placed from the time already run, since after codes 15, 16,
58 and 59 at tt (26 at ss) the old run had passed the start of the next code's
bit ramp and the bit input jumped on resume. In comparison runs of 2026-12-21
(cells of commit d6330a0) the simulated time fell from
196.8 to 192.3 ns at tt (313.9 against 318.2 CPU seconds, side by side) and
from 223.3 to 219.3 ns at ss. The delays moved by at most 0.42 ps at tt (code
36) and 0.68 ps at ss (code 32), power_mw by 0.04 %, and duty_error_ps from
9.14 to 9.63 ps at ss.

Lane operating point. At four of the six lane segments of the CI run of
commit f434d9a, gmin stepping failed and source stepping then found the
operating point, and those segments took 136 to 140 CPU seconds more than
their partners. The six DACs' switch trees leave nodes joined to the rest only
through off switches, where gmin stepping does not converge. With gmin
stepping left out, the first 5 ns of a tt, an ss and an ff segment of that run
took 112, 113 and 152 CPU seconds against 239, 227 and 294, with the same
transient iterations (one more at ff) and every saved vector within 2.6 µV of
the old run. The whole segments follow from the same operating point.

Tolerances tried. The first 20 ns of a tt lane segment of the CI run of commit
7f47699 were run with the
default tolerances (464 CPU seconds), reltol 2e-3 (386), trtol 14 (400) and
gear integration (560). The decisions were the same and the slicer input moved
by at most 0.34 mV at the CLK0 edges, but every clock edge (CLK0, CLK1, CK250)
moved by 6.4 to 8.1 ps, a large part of a DLY step, against the strobe path run
that the model trains on. None was taken. On a step run, where the 20 ps step
ceiling sets the time points, reltol and trtol saved nothing.

The slicer and slicer_aperture benches load each slicer output with a demux
cell, its retiming clock the bank clock's complement and its divider clocks
from kit inverters, with 2 fF of logic input on each demux output. The DC
benches keep 5 fF in its place, because one comparison run each showed their
figures unchanged with the demux cells: slicer_table's thresholds moved by at
most 0.38 mV (inside its 0.5 mV resolution), and in trim's sample 1 the raw
offsets moved by at most 0.011 mV, the trim codes not at all and the residuals
by at most 0.047 mV. With the demux cells those two decks took 161 and 121 CPU
seconds against 47 and 66.

Comparisons at ss
-----------------

The comparison runs of 2026-12-21 at ss ran the decks of commit 93e96b4
against those of commit 1ee71fe on the cells of commit 93e96b4, which have not
changed since, with the sign-off's ss header (ss devices, wcs passives,
125 °C, 1.14 V) and its cell netlist. The new decks' results are those of a
model bench run at ss of commit 1ee71fe. Each old deck's results were put in
place of the new ones in a copy of that run's tables, one deck at a time and
then all together, and the reference was trained on each copy with the
training of commit 95bb28c, whose finish searches DLY around the widest clean
run and the widest of the others. The sub-eye height is the model's
worst at the trained boost and DLY code, read against the symbols of the eye
that the code samples (one UI later at DLY 58). The old strobe path run was
read after ten strobe periods, as the old model read it, and the old step
responses ran at the deck's old 10 ps maximum step. trim ran one mismatch
sample (seed 1). The machine was shared with other runs, at a load of 6 to 12
on 8 cores, so the CPU seconds carry load.

.. list-table::
   :header-rows: 1

   * - change
     - CPU s at ss, old and new
     - figures moved, old to new
     - trained alone
   * - none (the new decks' tables)
     -
     -
     - boost 2, DLY 58, 9 codes (exhaustive 9), 58.8 mV
   * - step responses (step.sp), maximum step 20 ps in place of 10 ps
     - 248.6 and 109.2 (eight runs)
     - largest difference of a step response 0.86 mV (boost 7, 0.49 mV at
       boost 0), interpolated onto the old run's points
     - boost 2, DLY 58, 9 codes (exhaustive 9), 58.7 mV
   * - strobe path (strobe_path.sp), clock path alone over 13 ns read after
       five periods, in place of the whole receiver over 18 ns read after ten
     - 276.4 and 88.5
     - clock path delay 348.44 to 348.98 ps (the old run read after five
       periods also gives 348.44 ps)
     - boost 2, DLY 58, 8 codes (exhaustive 8), 58.8 mV
   * - stepped delay line (strobe_dly.sp), one transient through the 64 codes
       in place of 64 settled runs
     - 764.3 and 254.5 (without the HS part)
     - delays longer by 1.06 (code 63) to 5.84 ps (code 56), 2.84 ps at code
       0; range_ps 875.61 to 873.83; step_max_ps 15.44 to 17.41 (codes 55 to
       56) and step_min_ps 11.28 to 10.01 (codes 56 to 57); duty_error_ps
       18.62 to 9.63; power_mw within 0.1 %
     - boost 2, DLY 58, 9 codes (exhaustive 9), 58.8 mV
   * - slicer (slicer.sp)
     - 119.4 and 53.7
     - offsets −1.38 to −1.46 mV; resolution_mv 0.16 to 2.5; decision_ps
       345.68 to 339.89; power_uw 66.3 to 64.2; hysteresis_mv −1.33 to −1.25
     - unchanged from the new tables
   * - slicer_aperture (slicer_aperture.sp)
     - 83.7 and 50.2
     - aperture_ps 24.28 to 24.39 (rise 24.05 to 25.45, fall 24.52 to 23.33),
       resolution 0.47 to 0.94 ps
     - boost 2, DLY 58, 9 codes (exhaustive 9), 58.8 mV
   * - slicer_table (slicer_table.sp)
     - 333.8 and 47.1
     - thresholds within 0.16 mV at every code; centres −0.79 to −0.70 mV;
       the old deck left 3 probes unresolved, the new none
     - boost 1, DLY 24, 8 codes (exhaustive 8), 57.4 mV
   * - dac_settle (dac_settle.sp)
     - 270.7 and 61.7
     - settle_ns 73.475 unchanged; settle_quiet_ns 67.023 to 67.015;
       kickbacks within 0.012 mV
     - unchanged from the new tables
   * - trim (trim.sp), sample 1
     - 349.4 and 73.6
     - raw offsets within 0.11 mV (worst 23.32 to 23.34 mV); trim codes 58,
       60, 68 to 58, 59, 68; residuals 1.76, 3.26, 0.26 to 1.87, 0.00,
       0.00 mV (worst 3.26 to 1.87 mV)
     - not read by the model
   * - demux (demux.sp)
     - 391.4 and 214.9
     - hold margins 544.1 to 541.4 ps (bank 0) and 57.4 to 54.7 ps (bank 1),
       setup margin of bank 1 555.1 to 552.3 ps; setup of bank 0, delays,
       power and errors unchanged
     - not read by the model
   * - every change of the model bench's decks together
     - 2,097.0 and 664.9
     - as above
     - boost 2, DLY 22, 9 codes (exhaustive 9), 58.2 mV

The residuals of 0.00 mV are decisions at the trimmed code that did not
resolve within 600 ps at 0 mV, which the deck takes as the flip. The old and
the new slicer_decision figure both lie inside the specification's 350 ps.

Lane transient. Both segments of the lane bench run of 2026-12-21 at ss of
commit 1ee71fe were run again with the same codes and
sources and a maximum step of 10 ps in place of 25 ps. The lane took boost 2,
DLY 58 and DAC codes 40, 64 and 85 on both banks from the RTL, which trained
on that run's own tables to the reference's codes. Every demux output read at
the 12 CK250 edges of each segment was the same in both runs (288 decisions a
segment), and CK250's edges moved by up to 9.1 ps.

.. list-table::
   :header-rows: 1

   * - figure
     - 25 ps
     - 10 ps
   * - symbol errors (127 symbols)
     - 0
     - 0
   * - sub-eye heights (mV)
     - 50.22, 55.02, 58.99
     - 51.34, 56.11, 60.40
   * - sub-eye widths (UI)
     - 0.572, 0.584, 0.593
     - 0.570, 0.585, 0.591
   * - energy (pJ/bit)
     - 1.8378
     - 1.8375
   * - eye peak against the trained instant
     - −40 ps
     - −30 ps
   * - CPU s, segments 0 and 64
     - 779.7, 751.7
     - 871.9, 844.4

The 25 ps step reads every sub-eye lower by 1.09 to 1.41 mV at ss, against at
most 0.85 mV at tt. The 25 ps segments ran at the higher load. The lane check
printed model_error_pct 595.3 and 584.5 %, because the model's sub-eye heights
that it compares with were taken at DLY 58 against the symbols of the eye one
UI earlier (−248.8 mV).

Kept vectors. The step run at boost 0, the strobe path, slicer and
slicer_aperture of the ss model bench run above were run again with every
vector saved. step.txt and strobe.txt were identical and every printed figure
was the same. With every vector they took 15.6, 108.5, 67.9 and 64.5 CPU
seconds, against 13.2, 88.5, 53.7 and 50.2 in that run (not side by side).
The lane deck's kept vectors were not run at ss. The lane operating point
without gmin stepping and the delay line's code placement were compared at ss
in the runs above and were not run again.

Trained codes at ss
-------------------

The comparisons above show why the training at ss fell one code short with
the cheaper decks. The old slicer table or the old strobe path alone lowers
the exhaustive margin to 8 codes, and the training of commit 0bbfe8a ended at
the best of the eye that its centring sweep had found (8 codes at DLY 23),
while the exhaustive search's 9 codes lay in the eye one UI later. With the
finish that searches both eyes (doc/design_review.rst, E1) every table above
trains to the exhaustive margin at ss: 9 codes at boost 2 and DLY 58 with the
new decks. On the lane bench run of 2026-12-21 at ss the transistor lane's
worst sub-eye at DLY 58 is 50.2 mV, and its eye scan peaks 40 ps before the
trained instant at 53.5 mV (30 ps and 54.6 mV at the 10 ps step), where the
model's own scan at DLY 58 peaks at the trained instant. The model's eye at
ss falls more steeply before its peak than the lane's, so the trained instant
sits late in the transistor eye.

Delay line from its bit weights
-------------------------------

The block sets of the model, lane and retrain benches run strobe_dly.sp with
bits=1, which steps the delay line through codes 0, 1, 2, 4, 8, 16, 32, 48 and
63 in one transient, and the model's 64 delays are built from those nine. The
stepped run through all 64 codes with its HS part is the strobe_dly bench of
its own, at every corner. It prints the delays of every code, the steps, range,
monotonicity, duty, skew, power and the HS figures, which the lane bench no
longer prints.

Every stage of the line carries two plate units of DLY5, one of DLY4 and one
of DLY3 to DLY0 (on 8, 4, 2 and 1 stages, the last stage none), and a unit adds
less delay to a stage that already carries more. Code 0 plus the sum of the six
bit weights therefore overstates the upper codes, by 20.9 ps at tt and 39.1 ps
at ss at code 63. The table is built in quarters of equal DLY5 and DLY4. Each
quarter starts at its measured first code (0, 16, 32 or 48), and DLY3 to DLY0
add their weights at code 0, scaled by the quarter's own step of one unit on
every stage, which is the next quarter's first code less its own, over code 16
less code 0. The last quarter is scaled by code 63 less code 48 over the sum of
the four weights. The first quarter is the plain sum of the bit weights.

Each code is read as in the 64-code run, and a change that switches bits worth
eight or more DLY0 units one period later (codes 8 to 48 here, every eighth
code there). Code 63 is read three periods after its change from 48. In a run
held at code 48 from the operating point and switched to 63 at ss, the falling
edges that entered 0.3, 1.3, 2.3 and 3.3 ns after the change left 35.4, 8.4,
0.7 and 0.02 ps later than settled edges, and the nine-code run, reading code
63 one period after the change, gave it 8.5 ps too long. At tt the second
rising edge after that change was within 0.03 ps.

The figures below come from comparison runs of 2026-12-21 on the working tree
of commit 1ee71fe, all with the sign-off header and cell netlists of the model
bench at tt and ss: the strobe_dly bench, the nine-code deck through
benches/sim.tcl, the block sets through lane.tcl with -tables-only and three
workers, held runs (one code from the operating point, read at its 16th rising
edge), and the reference training of the model on copies of the model bench's
folders with line_delays_ps replaced. The 64-code run of the strobe_dly bench
printed the same delays as the model bench's run of the deck before the change.

.. list-table::
   :header-rows: 1

   * - run
     - tt
     - ss
   * - strobe_dly bench, 64 codes and HS
     - 289.4 CPU s, 209.1 ns simulated
     - 290.6 CPU s, 237.3 ns simulated
   * - nine-code run, beside it
     - 52.3 CPU s (0.18), 36.8 ns (0.18)
     - 56.3 CPU s (0.19), 40.8 ns (0.17)
   * - nine-code run inside the block set
     - 61.5 CPU s
     - 68.1 CPU s
   * - block set, tables only
     - 556.6 CPU s
     - 573.3 CPU s
   * - model bench's block set with the 64-code run (its delay line)
     - 827.2 CPU s (314.8)
     - 678.8 CPU s (254.5)

The nine-code run takes 3 to 17 % more CPU time a simulated nanosecond than the
64-code run, so it stays near a fifth of the bench's CPU time rather than well
under it. A second pair started together, with a variant of the nine-code deck
that waited for rising edges alone (36.7 and 40.5 ns), took 52.4 against 256.0
CPU seconds at tt (0.205) and 55.6 against 283.1 at ss (0.196). The same bench
took 256.0 to 377.3 CPU seconds at tt and 283.1 to 452.2 at ss in the runs of
that day, with the machine's load.

.. list-table::
   :header-rows: 1

   * - largest difference from the 64-code run
     - tt
     - ss
   * - nine-code run at its own codes
     - 0.13 ps, code 63 0.64 ps short
     - 0.29 ps
   * - code 0 plus the bit weights
     - 20.9 ps (code 63)
     - 39.1 ps (code 63)
   * - quarters
     - 1.39 ps (code 41)
     - 4.76 ps (code 56)

At ss, codes 40 and 48 to 63 were also run held. The 64-code run lies within
0.9 ps of them except at code 56, which it reads 3.6 ps long one period after
the change from 55, and the quarters lie within 1.6 ps (1.57 ps long at code
54, 1.35 ps short at 57, 0.69 ps short at 58). At tt code 41 held is 0.16 ps
below the 64-code run and 1.23 ps above the quarters. Code 63 held at tt gives
2,145.10 ps, as the 64-code run does, and the nine-code run reads it 0.64 ps
shorter one and three periods after its change; the cause was not found.

The reference training on each table gave the codes below, with the training of
commit 1ee71fe. The sub-eye heights are the model's at the trained boost and
DLY code, against the symbols of the eye that they sample (one UI later at ss
and DLY 58).

.. list-table::
   :header-rows: 1

   * - table
     - tt: boost, DLY, worst margin, exhaustive
     - tt sub-eyes (mV)
     - ss: boost, DLY, worst margin, exhaustive
     - ss sub-eyes (mV)
   * - 64-code run
     - 2, 21, 10, 10
     - 71.19, 71.42, 73.21
     - 2, 58, 9, 9
     - 58.77, 59.38, 61.76
   * - code 0 plus the bit weights
     - 2, 21, 10, 10
     - 71.19, 71.48, 73.25
     - 1, 24, 8, 8
     - 57.36, 58.31, 58.28
   * - quarters
     - 2, 21, 10, 10
     - 71.19, 71.39, 73.19
     - 2, 58, 8, 8
     - 58.73, 59.25, 61.74
   * - 64-code run, codes 40 and 48 to 63 held
     - not run
     - not run
     - 2, 58, 9, 9
     - 58.77, 59.38, 61.76

At ss the best margin of 9 codes turns on fractions of a picosecond. The
64-code table made 0.5 or 1.0 ps shorter from code 48 up, or 0.7 ps shorter at
code 58 alone, or given 0.3 ps rms of noise (seed 1) at every code, gives 8
codes to the exhaustive search and the training (boost 1 and DLY 24 for the
first two), while the table made 0.5 or 1.0 ps longer from code 48 up, or
0.7 ps longer at code 58, keeps 9. The quarters, 0.69 ps short at code 58,
give 8. The margin at ss is therefore decided below the accuracy of either
table, and so is the shortfall of training_margin at ss, which compares the
RTL with the exhaustive search. With the training of commits 6272e65 and
b2444db the tables give the same codes and margins, except code 0 plus the bit
weights at ss (boost 2, DLY 56, 8 codes).
