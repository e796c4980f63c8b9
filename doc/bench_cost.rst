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
     - ctle, strobe_dly at full rate, slicer, slicer_aperture, slicer_table,
       dac_settle, eight step responses and the strobe path, then the model and
       the RTL trained on it
   * - lane
     - 10 blocks, 28 lane
     - the model bench's runs with strobe_dly's HS part, then two transient
       segments of the whole lane side by side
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

The CI run of commit 4714db5 took 70.7 minutes (4,240 s) on 8 cores and 397.6
CPU minutes, with every bench simulating what it read: 53.5 minutes for the
spec group, 9.8 for the faults and the rest for the set-up, the netlists,
the logic synthesis and the unit tests. The CI run of commit f434d9a, the same
benches with gmin stepping still in the lane, took 62.7 minutes and 363.3 CPU
minutes, and that of commit 671c39c, before the kept vectors, the delay line's
end-code power and the four workers, 59.5 minutes and 315.7 CPU minutes. Each
bench of the run of commit 4714db5 printed the CPU seconds below.

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss
     - ff
     - budget a corner
   * - model
     - 1,543 s
     - 1,581 s
     - 1,506 s
     - 540 s
   * - lane (blocks, model and RTL)
     - 4,123 s (1,500 s)
     - 3,742 s (1,556 s)
     - 4,456 s (1,471 s)
     - 2,280 s (600 s)
   * - retrain
     -
     - 3,072 s
     -
     - 960 s
   * - dac
     - 5.9 s
     - 5.1 s
     - 5.9 s
     - 60 s
   * - dac_settle
     - 118.6 s
     - 125.7 s
     - 118.7 s
     - 240 s
   * - trim, ten samples
     - 90.4 to 104.7 s a sample
     -
     -
     - 120 s a sample
   * - logic, reset
     - 209.6 s, 2.5 s
     -
     -
     - 120 s, 60 s

The model, lane and retrain benches stay over the table and stand in
signoff/pending. Inside the model and lane benches the stepped delay line run
took 471 to 612 CPU seconds (the lane's with its HS part), the eight step
responses 188 to 216, the strobe path 185 to 205, the slicer decks together
272 to 312 and dac_settle 101 to 123. The lane's transient segments took 1,082
to 1,501 CPU seconds each, more than the 15 CPU minutes that the plan allows
one run. Against the run of commit f434d9a every deck took 13 to 20 % more CPU
time, dac_settle and the trim samples too, which no change touched, and a tt
segment whose operating point converged without gmin stepping in both runs
took 1,315 CPU seconds against 1,130. The machine's speed under full load
therefore moves a whole CI run by more than the last two changes save, and the
savings are taken from the side-by-side runs below.

Load. A tt step response run of the CI run of commit 7f47699, with only its
vectors kept, was started in 1, 2, 4, 6, 8, 16 and 24 copies
at once on the 8 cores and took 21.2, 23.1, 22.7, 23.0, 26.0, 26.6 and 26.1 CPU
seconds each. The sign-off keeps every core busy, so its decks cost about 23 %
more than on an idle machine, and more processes than cores cost nothing
further. Four workers a lane bench in place of two shortened the CTLE fault's
model run, which has the machine nearly to itself, from 11 minutes to 8.3 and
9.8 minutes in the two runs since.

Where the budget stands. The sign-off runs the block set nine times: in the
lane and model benches at three corners each, in the retrain bench at two
conditions and in the CTLE fault's model run at ss. At 1,300 to 1,400 CPU
seconds a set in the runs of commits f434d9a and 4714db5 (the stepped delay
line alone 409 to 612) that is some 200 CPU minutes, and the three lane
transients add 120 to 130. The trim samples, dac, dac_settle, logic and the
RTL runs bring the total to between 316 and 397.6 in the last three CI runs,
against the plan's 250 in every one. The delay line's run needs one pass of an
edge through the line at every code (1.4 to 2.1 ns at tt) and a clock-grid
wait, so it cannot fall much below its 192 ns of simulated time, and the lane
transient is bound by its devices (about 3,000 transistors, of which the six
demuxes hold 1,188 and the six DACs 870) and by the 40 symbols of preamble and
flush that each segment carries.

Changes of accuracy
-------------------

Each change below was compared with the old setting at tt, with everything
else held.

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

Trained codes at ss
-------------------

With every change above the model bench's ss tables train to DLY 23 with a
worst margin of 8 codes, against 9 codes for the exhaustive search (11.1 %
short, limit 10 %), where the CI run of commit 373217e had trained to DLY 22
with 9 codes. The old decks were run at ss on the same cells and swapped into
those tables one at a time: the old delay line, slicer table, slicer offsets
and aperture, and step responses with the strobe path each left DLY 23 and
8 codes, and only all of them together gave DLY 22 and 9 codes back. The old
slicer table alone lowered the exhaustive margin to 8 codes, which met the row
with the same training. On the new ss tables the training ends at the best of
the eye that its centring sweep finds: no boost and no DLY code from 0 to 40
gives more than 8 codes. The exhaustive search's 9 codes lie in the eye one UI
later, at boost 2 and DLY 58, where the training never looks. training_margin
and retrain_margin stand in signoff/pending with that reading.
