Design review
=============

The plan was reviewed before design work by readers who had no part in it and
were given only the requirements and the plan. Each finding below is a failing
case that they worked through step by step. A second reading of the plan and
the specification added three cases (R1 to R3), found by reading alone. The
table gives the fix that the design carries and the run or test that covers
it. "Not built yet" means that the covering part comes later, and the case is
then listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - VMID is the centre tap, so a DAC with ends at ±190 mV has only 63
       steps (177.7 mV) above it at 1.14 V, below the ±180 mV row.
     - blocks dac_span
     - End dividers and string from one unit rhigh, fine string at least 60
       times its coarse segment. The step is 3.70 mV at 1.20 V (see R1), so
       the short side is 221 mV at 1.14 V.
     - ``dac`` bench at every corner (dac_span, dac_step, dac_monotonic)
   * - 2
     - A saturated sink at the DRAM end is high impedance, so the
       neighbours' backward crosstalk and the pads' echo reflect with a
       coefficient near +1.
     - costs margin, can block subeye_height
     - 40 Ω rppd back-termination in pod_driver with 10 mA segments, so the
       line is matched at both ends.
     - channel crosstalk bench with the victim quiet (channel_xtalk_peak_mv);
       lane at ss (subeye_height), not built yet at ss
   * - 3
     - VREF is fixed while the mid level moves with the swing (22.5 mV at
       ss and ff), so nominal thresholds can sit outside a sub-eye and the
       simplex sees margin 0 everywhere.
     - blocks training_margin, prbs_corners
     - Thresholds seeded from decision density, and a failing set code gets
       a negative margin.
     - training tests with VREF 25 mV off; logic bench cases
       ``vref_swing_high`` and ``vref_swing_low``; model bench at tt, ss and ff
   * - 4
     - At idle exit the clock path slows by 15 to 40 %, moving the
       sampling edge beyond a ±3-code search, and the stored lower code
       moves about 12 codes.
     - blocks retrain_margin
     - Full DLY sweep at idle exit, density codes measured again and the
       stored thresholds shifted, retrain time-out of its own.
     - retrain test with a 6-code phase move in the training tests; logic
       bench case ``idle_exit``; retrain bench at ss not built yet
   * - 5
     - One divider in phase with CLK0 clocks both banks' demuxes, so bank 0
       is captured while its own decision still settles.
     - blocks prbs_typical, prbs_corners
     - A retiming flip-flop on CLK1 at every demux input.
     - demux bench (setup and hold margins of both banks); lane at tt
   * - 6
     - A 5-bit delay line cannot give both 1 UI of range at ff and a small
       enough step at ss, and one centring leaves 0.08 to 0.14 UI of phase
       error.
     - costs margin at ss
     - 6-bit strobe_dly (step at most 16 ps at ss, range at least 1 UI at
       ff), window common to both banks and every bit of the byte, second
       centring after the simplex judged by the byte's worst margin.
     - strobe_dly bench at every corner; finish step of the training and the
       logic bench
   * - 7
     - With a fixed mask the objective can prefer a boost whose worst
       margin is one code short of the best.
     - blocks training_margin, retrain_margin
     - M becomes the best vertex's worst margin plus one after each
       evaluation, with ρ above 2·Σw·127, and the finish moves each
       threshold to the midpoint of its failing codes.
     - training tests; logic bench case ``boost_trade``
   * - 8
     - HS doubles the delay unit, so a code trained at 2 GBd lands 0.1 to
       0.3 UI early at 1 GBd.
     - costs margin, risks halfspeed_prbs
     - Entering or leaving the mode runs the whole training.
     - logic bench case ``half_speed`` (2 to 1 GBd and back); halfspeed
       bench not built yet
   * - 9
     - A bit that cannot be calibrated stops as converged and raises
       nothing, and neither does a trim that ends on a rail.
     - minor
     - Status bits for a worst margin not above zero and for a trim on a
       rail.
     - training tests (impossible calibration, trim beyond the DAC range);
       logic bench cases ``impossible`` and ``trim_rail``
   * - 10
     - Every bench repeats its block runs, about 200 CPU minutes a landing.
     - costs CI time
     - One step-response run per boost code with staggered victim and
       neighbour steps, the 1 GBd lane at tt only, ``minutes`` on every
       command bench.
     - CI time of each landing
   * - 11
     - The ESD diodes are near 63 fF only at 0 V and 52 to 55 fF at the
       operating bias, so an end capacitor sized at 0 V leaves the total
       short of 200 fF.
     - minor
     - The channel's end capacitor is sized from the pad capacitance
       measured at the mid-level bias.
     - pad bench (pad_rx_pad_cap_ff) and channel bench
       (channel_cend_total_ff)
   * - R1
     - With 30 mV of slicer offset, the outer sub-eye's failing code lies
       beyond a ±190 mV DAC. At 1.14 V, 690 mV of swing, 25 mV of VREF
       error and a gain of 1.14, the lower threshold sits 160 mV from the
       centre, and a 45 mV sub-eye with offset reaches 212 mV.
     - blocks prbs_corners at ss with offset
     - The DAC is widened within its 4 mV step to 3.70 mV at 1.20 V, and
       the CTLE gain is kept between 1.0 and 1.15, so both failing codes
       stay in range. The model's training tests include ±30 mV offsets.
     - ``dac`` bench at ss (dac_span_high_mv); training test with ±30 mV
       offsets and VREF 25 mV off
   * - R2
     - The upper and lower thresholds are seeded before the sampling phase
       is centred. At a crossing the quarter-ones point falls on level 2,
       and align then finds no rotation.
     - blocks training_margin, retrain_margin
     - Only the mid slicers are seeded before the DLY sweep, the upper and
       lower ones after it, and the stored density codes are measured at
       the end of training with the final DLY and boost.
     - training (order of steps), its tests and the logic bench
   * - R3
     - Two settling words do not cover a probe's loop latency (DAC, demux
       and 2:1 stage, checker and pointer synchroniser), so a good code
       probed after a failing one is called failing. One more word breaks
       both time budgets.
     - blocks training_time, retrain_time
     - Each probe waits a register's count of words (24 by default), which
       covers the pipeline and the DAC's settling; see C3 and C5 below.
     - training word-clock accounting and its tests; logic bench, which
       prints the worst cases from reset and at retrain

Review of the changes after the first lane
------------------------------------------

A second reading covered the first lane's departures from the plan and the
figures that its sign-off run printed at tt, ss and ff. Each case below was
worked through on that run's blocks and model.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The CTLE's 0.79 is gain from the pad, 1.58 from the attenuated gate.
       At ss with the swing +15 %, VREF 25 mV off, 30 mV of slicer offset
       and the lower slicers' threshold gain, no code of the lower slicer
       passes.
     - blocks prbs_corners and training_margin in that case
     - The plan's rule for G, judged with the gain from the pad. The CTLE's
       second stage has more degeneration, so G is 0.38 to 0.42 from the
       pad (0.50 of the landed gain at every corner). At 0.57 of the landed
       gain the case still left 2 failing codes at ss and tt once the model
       took the code-to-threshold table (C2), whose gain below the centre
       falls to about 0.6 near code 0, so the degeneration rose once more
       (doc/failures.rst). Taps 48 codes either side of the centre, tried
       first as the outer slicers' references, left their threshold pairs
       90 to 180 mV from the data pair's common mode (threshold gain near
       0.54) and stay unused.
     - model bench (dac_reach at ss, printed at tt and ff too; 0 failing
       codes at each in the CI run of commit 373217e); the fault
       tests/faults/ctle_degeneration.patch fails it with 10
   * - C2
     - The model applies the slicers' threshold gain above the centre (0.99
       to 1.03) to both signs, while below it the gain is 0.89 to 0.95, and
       the slicer bench drives its data pair at another common mode than
       the CTLE's.
     - costs margin at ss, can block prbs_corners
     - The slicer bench drives its data pair at the CTLE's output common
       mode of the corner. benches/slicer_table.sp finds each slicer's flip
       at nine codes from 0 to 127, with one bank and its three DACs on
       transistors, and the model interpolates that table for every code
       (about 6 minutes a corner on one thread).
     - slicer_table bench in the lane, model and retrain benches; the
       model's table tests
   * - C3
     - The DAC settles in 92 to 161 ns after a full-scale change, while each
       probe waited 32 ns, so a good code probed after a failing one was
       called failing.
     - blocks training_time and retrain_time, or corrupts every margin
     - Logic side: the probe wait is a register (24 words by default), and
       a probe counts only decisions sliced 22 words (176 ns) after its
       codes change. The time-outs are set so that both budgets hold with
       that wait. Circuit side: every string resistor is six units in
       parallel, so the DAC settles in 49 to 68 ns with the slicers
       clocking, and its kickback ripple is under 0.5 mV.
     - logic bench, whose stand-in applies the measured settling; row
       dac_settling of the dac_settle bench at tt, ss and ff
   * - C4
     - Training on the tt model stopped at boost 3 with 16 codes against
       19 from the exhaustive search, because a vertex at a new boost was
       ranked with the old thresholds and the finish kept the first DLY
       code where every slicer passed.
     - blocks training_margin
     - Each evaluated vertex moves its thresholds to the middle of the span
       both banks pass before it is ranked. The finish judges nine DLY codes
       at the chosen boost and its two neighbours by the byte's worst
       margin, and puts each slicer at its own midpoint.
     - model bench at tt, ss and ff (training_margin on the RTL); logic
       bench case ``low_boost``
   * - C5
     - DLY sweeps counted after 2 words, though the loop latency is longer,
       and the retrain had 152 word clocks of slack.
     - minor for margin, no room at retrain
     - The sweep is pipelined: one guard word and 16 counted words a code,
       the latency paid once a sweep. Worst cases 199,532 word clocks from
       reset and 39,692 at retrain.
     - logic bench (word_clocks_reset, word_clocks_retrain)
   * - C6
     - The strobe_dly bench's 1 GBd measurement ran past its window at ss,
       so the lane and model benches stopped there.
     - blocks every row at ss
     - The bench sizes its windows from the measured delay at code 0.
     - strobe_dly block bench in the lane and model benches at ss
   * - C7
     - The CTLE's saturation margin is 10.6 mV at ss, and its top level is
       compressed.
     - costs margin at ss
     - The first stage carries less load drop and gain and the second
       stage more, which gives 118, 82 and 115 mV of margin at tt, ss and
       ff with the top level no longer compressed.
     - row ctle_headroom of the lane bench at every corner
   * - C8
     - strobe_dly has about 3 UI of fixed delay ahead of its range and draws
       a fifth of the receiver's power.
     - costs energy and drift
     - A shorter fixed part, after the specification is built.
     - listed in signoff/pending
   * - C9
     - The transistor lane's eye peaks 0.16 UI (tt) and 0.12 UI (ff) before
       the bank clock's edge, where the model believes it samples the
       centre.
     - blocks model_agreement
     - The strobe path is timed from its source edge at DLY code 32 after
       it settles, the slicer's aperture is measured and used by the model
       and the lane's eye scan alike, the step bench drives each driver
       segment from its own source and measures a falling step, and the
       POD driver's rise and fall are balanced.
     - lane bench at every corner (model_agreement)

Reading of the training as the logic runs it
--------------------------------------------

The training that the logic runs departs from the plan's sequence in its
probe wait (24 words, 608 word clocks an evaluation), its time-outs (293
evaluations from reset and 48 at retrain), the recentring of every
evaluated vertex, a finish of 28 evaluations from reset and 10 at retrain,
word alignment from seven mid decisions of one word, and a simplex that
counts as converged only with a worst margin above zero. One reader who had
no part in it was given the specification, the plan and the change. The
budgets recomputed exactly. The faults below were shown on synthetic links
and are fixed in the training that landed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Both banks shared one threshold code a level, while the exhaustive
       search gives each slicer its own. A ±2 % gain spread cost one code of
       nine (11 %).
     - blocks both 10 % rows near 10 codes of margin
     - The finish's last evaluation puts each of the six slicers at the
       midpoint of its own span, at no cost in probes.
     - training test ``test_each_slicer_ends_at_its_own_midpoint``; model
       bench
   * - T2
     - The finish searched DLY at the simplex's boost and then the boost at
       that DLY, so an optimum at boost + 1 and DLY - 4 was missed (16 codes
       against 18).
     - blocks training_margin
     - From reset the finish evaluates the nine DLY codes at the boost and at
       both neighbours.
     - training tests; model bench
   * - T3
     - One bit with no eye left no clean DLY code common to the byte, so
       the whole byte went to boost 7 and the argmin of summed errors, and
       the healthy bits lost up to half their margin.
     - costs margin on the healthy bits
     - The window is common to the bits that found a clean code of their
       own, only the others retry at boost 7, and the finish is judged over
       the bits whose simplex ended above zero.
     - training test ``test_a_bit_without_an_eye_leaves_the_others_trained``;
       logic bench case ``impossible``
   * - T4
     - After a retrain the stored density codes came from before the
       simplex, at the old boost, so a second retrain started up to 4 codes
       off.
     - minor
     - The retrain ends with the density measurement, as training from reset
       does.
     - logic bench case ``idle_exit``
   * - T5
     - The default wait leaves 15 ns over the DAC's settling at ss, and
       neither budget leaves room for a longer wait.
     - minor while the DAC is unchanged
     - Kept as it is. A longer wait needs shorter time-outs (one wait word
       costs 293 × 15 word clocks from reset). The faster DAC of finding C3
       removes the constraint.
     - listed in signoff/pending (dac_settling)

Changes since the review
------------------------

The changes below depart from the reviewed plan. Those without a reading
outside the design stand in signoff/pending until they have one.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason and effect
   * - CTLE with a second gain stage
     - One degenerated stage reached only about 3 dB of boost with its gain
       between 1.0 and 1.15, because the input gate reaches VDDQ at the top
       level and so caps the load drop. The input pair now runs at a gain near
       1 with the boost bank, and a lightly degenerated stage supplies the
       rest. Its gain was then lowered to 0.79 (from 1.08), because the
       boosted outer levels at the slicers sat beyond the DAC's span. Read in
       the second review (C1). For C1 the second stage's degeneration rose
       from about 95 to 470 Ω and its pair widened from 45 to 70 µm, so G was
       0.44 to 0.48 from the pad (0.57 of 0.79) with the same peaking. Read
       once more outside the design (below). With the code-to-threshold
       table the reach case still failed at ss and tt, and the degeneration
       went to about 590 Ω, so G is 0.38 to 0.42.
   * - StrongARM slicers with clocked switches above always-on input devices
     - A clocked tail gave a threshold gain of 1.5 to 2.5 between the data
       and threshold pairs. With the input devices' sources on VSS the gain is
       0.99 to 1.03 at +110 mV (0.89 to 0.95 at -110 mV). Read in the second
       review (C2).
   * - Training sequence
     - The plan's sequence missed the 10 % row on synthetic links and on the
       first lane's tt model. The training now seeds the mid slicers at the
       midpoint of the 40/64 and 24/64 ones crossings, recentres every
       evaluated vertex, retries centring at boost 7 for the bits without a
       window, restarts the simplex around its best vertex until a restart
       each way finds nothing better, and finishes as in T1 to T3. Read as
       above (T1 to T5).
   * - Threshold DAC with outer taps
     - The DAC has two more outputs, VLOW and VHIGH, the coarse nodes 48
       codes below and above the centre, meant as the outer slicers'
       references for C1. One reading outside the design found the logic
       and the wiring sound, since every code the logic carries is relative
       to a slicer's zero, and the C1 combinations inside the DAC on the tt
       and ff tables. It also found that the slicer bench judged the outer
       slicers at the centre tap's common mode: at the taps' it fails its
       own bracket check. The trim bench showed the same at tt (threshold
       gain near 0.54, offsets up to 165 mV under mismatch), so the lane
       keeps the centre references and the taps stay unused.

Reading of the CTLE's lower gain
--------------------------------

One reader outside the design read the specification, the plan, the changed
CTLE schematic, its bench figures at tt, ss, ff and the five crossed corners,
the scan that chose the factor and the fault, and ran the scan with more
factors, every per-slicer sign combination and the trim bench's measured
offsets on the landed tables. No ngspice run was part of the reading. Its
findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Finding
     - Disposition
   * - The rule's 30 mV of slicer offset is well below the offsets that the
       trim bench measures under mismatch (up to 116.5 mV raw at tt, 42 mV
       rms for the slicer). With those offsets, samples 1, 3 and 6 put a
       sub-eye on a rail at tt and samples 1 and 3 at ss, and only a factor
       near 0.45 would bring them back.
     - Listed (dac_reach_mismatch). Lowering G further cannot absorb a
       3-sigma slicer. The cure lies in the slicer's offset or in a
       threshold pair whose common mode stays put.
   * - The case is gated at ss alone, while tt and ff have fewer codes to
       spare, and the count jumps as the gain moves.
     - The model bench prints the case at tt and ff too. With the
       code-to-threshold table, the scan at the new factor left 2 failing
       codes at tt. G near 0.40 leaves none at tt (doc/failures.rst).
   * - Nothing checks the case at the idle-entry condition.
     - The retrain bench prints it at both of its conditions
       (entry_r1_failing_codes_outside, exit_r1_failing_codes_outside).
   * - The reach rested on a threshold gain extrapolated from ±110 mV.
     - The model now reads the code-to-threshold table (C2), whose gain
       below the centre falls to about 0.6 near code 0. The factor was
       checked again with it.
   * - The 10 % training row leaves less room in codes (10 at ss).
     - Judged by the model and retrain benches as before.
   * - Saturation margin and output common mode miss at ff, 125 °C,
       1.14 V (−48.5 mV, 0.674 V) and the common mode at ss, −40 °C, 1.26 V
       (1.000 V), before and after the change.
     - Listed with the bias currents at the crossed corners.
   * - The R1 docstring claimed every combination of signs, while the case
       moves every slicer's offset the same way.
     - Reworded. All 64 per-slicer sign combinations at ss gave no failing
       code in the reading.

Findings on the sign-off's own runs
-----------------------------------

.. list-table::
   :header-rows: 1

   * - finding
     - change
     - run or test that covers it
   * - D1: finished runs shared between benches through build/runs.
     - The store is removed and every bench simulates what it reads.
     - tests/test_bench_library.py; the CI run of commit 671c39c, whose
       benches ran with build/ empty.
   * - D2: the sign-off cost about 350 to 515 CPU minutes.
     - Every command bench prints cpu_s, .ci/run prints its CPU minutes,
       and the block decks were cut (Bench cost).
     - The CI run of commit 671c39c printed 3,569 s and 315.7 CPU minutes,
       those of commits f434d9a and 4714db5 3,764 s and 363.3 CPU minutes
       and 4,240 s and 397.6 CPU minutes on a slower machine, and that of
       commit d956d58, with the delay line's table from nine codes and the
       strobe_dly bench of its own, 2,450 s and 253.2 CPU minutes, still
       over the plan's 250 (listed as ci_time and bench_budget); that of
       commit 23b5026, the same simulations with the same figures, 1,745 s
       and 172.3 CPU minutes, its CPU seconds about 30 % lower.
   * - D5: the slicer's timing benches loaded by 5 fF.
     - slicer and slicer_aperture are loaded by demux cells.
     - lane bench, slicer_decision_ps 247.3, 339.9 and 170.1 ps at tt, ss
       and ff in that run.
   * - D13: transients longer than 15 CPU minutes.
     - The lane's maximum step is 25 ps.
     - Each lane segment still took 958 to 1,317 CPU seconds in that run
       (listed as transient_segments).

Review of the sign-off's own runs
---------------------------------

A fourth reading took a whole sign-off of a clean clone of commit 0bbfe8a, in
which every bench simulated what it read, with the CPU of every simulation
sampled, the lane's eye scan at ss beside the training's choice, and one reader
outside the block decks hunting figures that can be wrong without the deck
failing. Each finding was checked against the code or the run.

.. list-table::
   :header-rows: 1

   * - finding
     - severity
     - fix
     - run or test that covers it
   * - E1: at ss the finish ranked the nine delays around the sweep's centre
       by the byte's worst margin in whole codes and broke ties by nearness
       to the centre, so it kept DLY 23 where DLY 21 to 23 tie at 8 codes,
       though the model and the lane's eye scan both peak at DLY 21. The
       exhaustive search's 9 codes lay in the eye one UI later (DLY 58),
       which the finish never judged, so training_margin and retrain_margin
       ended 11.1 % short.
     - blocked two rows at ss, cost 3.4 mV of the ss eye
     - The finish searches DLY within four codes of the centre of the
       widest clean run of the sweep and of the widest of the others, with
       the expected stream moved one symbol later or earlier for the other
       eye, as its run lies after or before the widest, because the sweep
       passes each symbol's eye in turn. Ties of the worst margin are broken
       by the bits' summed weighted margins, then by the widest run's eye,
       then by nearness. The reference and the RTL change together, and the
       time-outs become 266 evaluations from reset and 39 at retrain, so
       that the worst cases (two eyes) stay at 199,532 and 39,692 word
       clocks.
     - tests/test_training.py (eye centres, the better eye on either side of
       the widest run, ties broken by the summed margins in both orders,
       the budgets); the logic bench's later_eye and cut_eye cases; the
       model and retrain benches (0 % short at every corner and at retrain
       in the CI run of commit d956d58); the lane's eye scan at ss
       (doc/margin_ss.png, the project row eye_peak_ss), which in that run
       peaks 40 ps before the trained instant at DLY 58 and stands in
       signoff/pending
   * - E2: the slicer, slicer_aperture, slicer_table and dac_settle decks
       take the data pair's common mode from the supply, not from the
       CTLE.
     - wrong model tables after any change of the CTLE's bias
     - Not built yet: the slicer and CTLE bias work passes the CTLE's
       out_cm_v to the slicer decks of the same bench.
     - not built yet
   * - E3: the block decks' adaptive searches (slicer_table, trim, slicer,
       slicer_aperture, strobe_dly) have no test on a known answer.
     - a figure that the model reads can be wrong with no check failing
     - Not built yet for the slicer decks, which the slicer work takes up.
       The delay line's deck runs on a behavioural line of known delays,
       in its nine-code and its 64-code form, with codes read too early
       planted in copies.
     - tests/test_strobe_bits.py for the delay line; the slicer decks not
       built yet
   * - E4: dac_settle judges the clocked settling against its own window's
       tail, and the window cannot show 176 ns.
     - can pass dac_settling with a DAC that has not settled
     - Not built yet: settling against the quiet value of the same code,
       with a window up to 176 ns and a known-answer case.
     - not built yet
   * - E5: slicer.sp drives the decision-time input at the bracket's middle
       ± 5 mV, so the overdrive is 5 ± 0.31 mV.
     - can pass slicer_decision by a few ps
     - Not built yet: drive at the flip ± (5 mV plus half the bracket).
     - not built yet
   * - E6: strobe_dly.sp places each code's change from the time already
       run, so whether the first or second edge after a change is measured
       depends on the code before it.
     - possible code-to-code pattern in the delay table
     - The block sets no longer read the 64-code run. Its own fix comes with
       the delay line work. Held runs at ss showed the 64-code run reading
       code 56 3.6 ps long, which sets its largest step (17.41 ps).
     - not built yet for the full run (listed as e6_strobe_edge)
   * - E7: the cheaper decks were compared with the old ones at tt alone,
       while at ss they moved the trained DLY from 22 to 23 and the lane's
       worst sub-eye from 53.8 to 50.7 mV.
     - hid a loss at ss and a failing row
     - Every change of a deck's accuracy is compared at tt and at ss, with
       the trained codes and sub-eyes beside the old run's.
     - doc/bench_cost.rst, comparisons at ss
   * - E8: the stepped 64-code delay line run is the largest part of each of
       the nine block sets and holds the lane bench about 8 minutes before
       its transient.
     - costs CI time at every landing
     - The block sets measure the line at nine codes (0, 1, 2, 4, 8, 16, 32,
       48 and 63) and build the table in quarters of equal DLY5 and DLY4,
       because the sum of the bit weights alone misses code 63 by 20.9 ps at
       tt and 39.1 ps at ss (a plate adds less delay to a stage that already
       carries more). The full run with its HS part is the strobe_dly bench
       of its own, once a corner.
     - doc/bench_cost.rst (Delay line from its bit weights); cpu_s of the
       block sets and of the strobe_dly bench in the CI run

Reading of the finish over two eyes
-----------------------------------

The finish departs from the plan's wording ("the centre of every clean run
judged"), because judging only each run's centre lost at ss (doc/failures.rst)
and every further eye costs a nine-row search that the retrain's budget cannot
carry. It searches the two widest runs, which hold every eye that the line
reaches at the locked corners (it spans 1.5 to 1.75 UI there). One reader who
had no part in the change was given the specification, the plan, the review
findings and the change to the reference, and worked cases through it on the
model's tables at tt, ff, ss and the retrain's two conditions, on the logic
bench's cases and on synthetic links. The reader ran no RTL, lane or eye scan.

.. list-table::
   :header-rows: 1

   * - failing case
     - severity
     - disposition
   * - The first form took the second eye's symbol shift from the count of
       runs between the eyes. A run split by one dirty code, or one ragged
       code at an eye's edge, adds a place: on the landed ss tables a clean
       DLY 52 beside the run 54 to 63 judged the later eye two symbols off,
       and training ended at 8 codes against 9.
     - costs margin (fails safe, every row of a wrong shift fails)
     - The shift is the sign of the other run's place against the widest,
       so a stray or split run between them cannot change it, and the case
       trains to 9 codes. An eye split in two by a dirty code still judges
       its smaller half one symbol off, which fails safe: on the ff tables
       with DLY 34 dirty the training ends at 18 codes against 19 (5.3 %).
       Aligning the words again at the other eye (152 word clocks) would
       mend that too, and was tried in the reference, but it needs an
       alignment step inside the finish of the logic, which was not built.
   * - A run cut off at DLY 0 or 63 was searched around the middle of its
       visible part, inside the eye's true centre: a synthetic link with the
       better eye centred at DLY 60 and its run cut at 63 trained to 8 codes
       at DLY 58 against 9 at DLY 60.
     - costs margin
     - The second eye's centre lies half the widest run from its inner edge
       when its run touches either end of the line. The logic bench's
       cut_eye case trains to DLY 62 with the exhaustive search's 9 codes.
   * - The comment said that the line spans less than two UIs, while at the
       idle-entry condition it spans 1,047.6 ps (2.1 UI) with three runs.
     - minor
     - Reworded. The two widest runs are judged, and a third run at that
       condition is a cut piece at code 0.
   * - On one ss exit table with the swing 15 % high the retrain keeps the
       simplex's boost and ends 10.0 % short, the same with the old
       time-out of 48.
     - outside this change
     - Not changed. The retrain judges only the simplex's boost (one
       column), as the plan sets it.

Found sound in the reading: the budgets (one evaluation more passes 200,000
and 40,000), the simplex's evaluations within the new time-outs in every
logic bench case (at most 51 from reset and 33 at retrain) and in 95 retrain
variants, the trained codes deciding every symbol right under the reported
rotation, rows under a wrong shift failing, and the retrain whose stored DLY
lies in the other eye.

Found after the reviews
-----------------------

.. list-table::
   :header-rows: 1

   * - finding
     - change
     - run or test that covers it
   * - The CLK1 bank, retimed a period after its decision (finding 5),
       carries each pair's older symbol; the logic took bank 0's.
     - Symbol u of a word is decision u/2 of bank 1 − u mod 2.
     - lane and logic benches
