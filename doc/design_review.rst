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
     - training tests with VREF 25 mV off; model bench at ss and ff not
       built yet
   * - 4
     - At idle exit the clock path slows by 15 to 40 %, moving the
       sampling edge beyond a ±3-code search, and the stored lower code
       moves about 12 codes.
     - blocks retrain_margin
     - Full DLY sweep at idle exit, density codes measured again and the
       stored thresholds shifted, retrain time-out of its own.
     - retrain test with a 6-code phase move in the model's training tests;
       retrain bench at ss not built yet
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
       ff), window common to both banks, second centring after the simplex.
     - strobe_dly bench at every corner; model training (finish step)
   * - 7
     - With a fixed mask the objective can prefer a boost whose worst
       margin is one code short of the best.
     - blocks training_margin, retrain_margin
     - M becomes the best vertex's worst margin plus one after each
       evaluation, with ρ above 2·Σw·127, and the finish moves each
       threshold to the midpoint of its failing codes.
     - training tests; logic bench case not built yet
   * - 8
     - HS doubles the delay unit, so a code trained at 2 GBd lands 0.1 to
       0.3 UI early at 1 GBd.
     - costs margin, risks halfspeed_prbs
     - Entering or leaving the mode runs the whole training.
     - not built yet (logic bench, halfspeed bench)
   * - 9
     - A bit that cannot be calibrated stops as converged and raises
       nothing, and neither does a trim that ends on a rail.
     - minor
     - Status bits for a worst margin not above zero and for a trim on a
       rail.
     - training tests (impossible calibration, trim beyond the DAC range);
       logic bench not built yet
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
     - model training (order of steps) and its tests; logic not built yet
   * - R3
     - Two settling words do not cover a probe's loop latency (DAC, demux
       and 2:1 stage, checker and pointer synchroniser), so a good code
       probed after a failing one is called failing. One more word breaks
       both time budgets.
     - blocks training_time, retrain_time
     - Each probe waits 4 words, 300 word clocks an evaluation, with
       time-outs of 640 evaluations from reset and 120 at retrain:
       194,448 and 38,262 word clocks at most.
     - model training word-clock accounting and its tests; logic not built
       yet

Changes since the review
------------------------

The changes below depart from the reviewed plan. They have not had a review
by readers outside the design, and each stands in signoff/pending until it has.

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
       boosted outer levels at the slicers sat beyond the DAC's span. Ports
       and power budget are unchanged.
   * - StrongARM slicers with clocked switches above always-on input devices
     - A clocked tail gave a threshold gain of 1.5 to 2.5 between the data
       and threshold pairs. With the input devices' sources on VSS the gain is
       0.99 to 1.03 at +110 mV (0.89 to 0.95 at -110 mV).
   * - Training sequence of the model
     - Run as planned, the sequence missed the 10 % row on 55 of 180 synthetic
       links. The model now seeds the mid slicers at the midpoint of the 3/8
       and 5/8 crossings, searches each side of a margin by plain bisection,
       probes each slicer at its last passing codes during the finish's DLY
       search, retries centring once at boost 7 when no window opens, and
       restarts the simplex around its best vertex until a restart in each
       direction finds nothing better. The worst cases come to 196,120 word
       clocks from reset and 39,848 at retrain. The planned sequence stays in
       the model as ``PLAN``.
