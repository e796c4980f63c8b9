Design failures
===============

Each failure below was met while the lane was built at the typical corner
and then taken to its other corners, with its cause and the fix that the
design now carries, or a plain note where it has none yet.

DRAM end and channel
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - POD swing 3 % high, and off at ss and ff, with the replica biased at
       level 1.
     - At a 0.8 V common mode the replica amplifier's input pair sat near
       triode and left a systematic offset.
     - The replica is held at the level-0 condition (VDDQ/2 target into a
       60 Ω equivalent load).
   * - The segment bias line kicked by 80 mV at every edge.
     - The sink's drain collapsed while its switch was off, and both
       switches opened together.
     - Each segment steers its current between OUT and a 40 Ω dummy load
       with make-before-break logic, and the bias line has 29 pF.
   * - Driver edges of 200 ps at ss.
     - A long plateau with both switches on in the overlap logic.
     - Low-threshold sense inverters and resized final inverters.
   * - Driver output capacitance of 0.9 pF.
     - 240 µm steering switches.
     - 160 µm switches, with no loss in level spacing.
   * - Replica current 0.75 % high.
     - The rppd's 6 nm width offset on the narrow replica resistors.
     - Replica widths of 0.795 µm and 1.595 µm.
   * - The channel looked resistive below 300 MHz.
     - Skin-dominated loss on a line this short.
     - Most of the loss moved into the dielectric branches.

Receiver
--------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A single degenerated CTLE stage reached only about 3 dB of boost
       with the gain between 1.0 and 1.15 and the top level saturated.
     - The input gate reaches VDDQ at the top level, which caps the load
       drop and so gm times the load.
     - The input pair runs at a gain near 1 and carries the boost bank, and
       a lightly degenerated second stage supplies the rest of the gain.
   * - The CTLE attenuator sagged 0.9 dB by 1 GHz.
     - About 60 fF of gate and switch load on its midpoint.
     - 72 fF from IN and 11 fF from VDDQ across the two resistors.
   * - Boost codes 1, 2, 4, 5 and 6 did nothing.
     - The midpoints of the capacitor-switch-capacitor branches had no DC
       bias, so the switches stayed off.
     - Two mirrored branches, each switch sourced from the opposite source
       node.
   * - CTLE gain-stage tails out of saturation at ss.
     - Their vdsat of about 0.25 V against 0.2 V of headroom.
     - 16/0.5 tail units and a lower first-stage load drop.
   * - The CTLE gain fell to 0.96 at ss with a constant bias current.
     - gm per unit current drops when hot.
     - rx_bias is a beta multiplier in moderate inversion, whose current
       rises about 10 % at ss.
   * - The rx_bias start-up device stayed partly on (4 to 10 µA).
     - Its pull-up outran the sense device.
     - A 0.3/8 pull-up and a sense device equal to the mirror's.
   * - Slow strobe converter edges.
     - The input pair's 0.8 V output common mode left the converter tail in
       triode.
     - 2.4 kΩ loads and an 8 µm pair hold the outputs near 0.95 V.
   * - 140 to 520 µA of idle current in strobe_rx.
     - Parking the converter outputs low drew current through the pair, and
       the latch fought the parked inverters.
     - The converter outputs park high, and the latch has an EN-gated
       header.
   * - 15 to 18 ps of CKP duty error at ss and ff.
     - The converter's balance point was offset from the inverter trip
       point, with slow converter edges.
     - A weak cross-coupled latch and a 1.6 µm output PMOS.
   * - clk_buf skew of 7 ps.
     - Path 1 was scaled up for its larger load.
     - Identical paths, a balance load on CLK0 and a dummy CKD tap.
   * - A DAC boundary step of 4.6 mV with a fine string 60 times its
       segment.
     - Loading added 25 % to the boundary step, against 8 % of headroom at
       the widened step.
     - A fine string 31 times its segment, with its top unit shortened by
       one segment plus two switch resistances.
   * - DAC boundary steps spread from 3.5 to 4.3 mV, and reached 3.91 mV at
       ss.
     - Switch resistance varied about 4 times across tap voltages and rose
       50 % at ss.
     - Coarse switches sized per tap for about 600 Ω, PMOS only above
       0.7 V.
   * - A DAC sweep by one operating point a code hit singular matrices and
       returned one code 2.5 mV off.
     - Every operating point started from zero with the rhigh model's
       internal nodes.
     - A DC sweep that starts each code from the previous solution.
   * - The demux sampled the retimed data 300 ps off centre at tt.
     - About 490 ps from CLK0 to the CK500 latch clock.
     - Divider outputs driven from the slave storage node, faster phase
       inverters and a 230 ps delay on the retimed data.
   * - Bank 0 setup margin of 33 ps.
     - A two-inverter buffer on D.
     - D goes straight into a clocked inverter.
   * - clk_div lost its reset at ss when the clear arrived during a CK500
       edge.
     - Once CKD fell only the minimum keeper held the slave storage node.
     - An RSTB-gated PMOS on each slave storage node.

Strobe delay line
-----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The strobe_dly bench's 1 GBd measurement ran out of its window at ss,
       so the lane and model benches stopped there.
     - The window for HS code 63 was sized from a fixed 2.9 ns rather than
       from the range, and the first edge was taken after a fixed 150 ps,
       which can pick the previous period's edge.
     - Windows sized from the measured delays, and an error exit on a
       missing edge.
   * - A failed measure could print a stale figure.
     - ngspice keeps a measure's old value when it fails.
     - Every measure is preset and checked.
   * - The delay line's power was under-read.
     - It was averaged from 1 to 2 ns, before the later stages of a line
       longer than 1 ns switch.
     - Power is averaged over the last period of each run.
   * - The largest step at ss was 27.1 ps against 16 ps.
     - DLY0 was two half units of capacitors in series, whose switches hid
       more of the unit at ss than the other bits' switches, and the rppd
       loads gave too long a line at ss.
     - A whole DLY0 unit, and rhigh loads, whose resistance falls with
       temperature and offsets the slow transistors at 125 °C.
   * - HS gave only 1.4 to 1.6 times the unit delay.
     - The cut halves shared supply lines across all 32 stages, so other
       stages kept feeding them.
     - A separate cut in every stage (1.79 to 1.93 times the unit).
   * - Slow settings lost their first pulses after the start, and edge
       counting landed a period off.
     - HS at ss and code 63 at ss swallow the first pulses.
     - Edges are counted only for code 0 at the full rate.
   * - The model's table built as code 0 plus the six bit weights missed
       code 63 by 20.9 ps at tt and 39.1 ps at ss, and moved the training at
       ss to another eye (comparison runs of 2026-12-21).
     - Every stage carries DLY5 and DLY4 plates, and a plate adds less delay
       to a stage that already carries more, so the bits do not add.
     - Nine codes (0, 1, 2, 4, 8, 16, 32, 48, 63), the table built in
       quarters of equal DLY5 and DLY4 from the quarters' measured first
       codes and the low bits' weights scaled by each quarter's step: within
       1.39 ps of the 64-code run at tt and 1.6 ps of held runs at ss.
   * - Code 63 read after code 48 came out 8.4 and 0.7 ps late on the first
       two edges at ss.
     - The line had not settled from a change of four bits at once.
     - Code 63 is read on the fourth edge after its change.

Lane and model
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A step-response run of the whole receiver took about 20 minutes.
     - Every static DAC and demux transistor is evaluated at every time
       step, and a 1 ps print step capped the time step.
     - The step bench carries only the data path with both slicer banks as
       the CTLE's load, and the decks print at 10 ps, which moves the
       channel's step response by 0.4 mV.
   * - The first transistor lane at tt sliced the outer sub-eyes wrongly
       (42 errors in 152 symbols), with its upper and lower thresholds at
       ±111 mV.
     - With boost, the CTLE's outer levels at the slicers reached ±360 mV,
       so the outer sub-eyes sat near ±248 mV, beyond the DAC's ±233 mV.
     - The CTLE's second-stage degeneration was raised (gain 1.08 to 0.79),
       and the thresholds come from the model's training.
   * - The lane bench at tt was stopped by its 25-minute limit.
     - The DACs and demuxes add about 2,000 transistors that are evaluated
       at every time step, and the run carried 167 symbols in one
       transient.
     - The 127 compared symbols run in two transients side by side, each
       with its own 24-symbol preamble, the block benches run on two
       workers, and the limit is 60 minutes.
   * - The bench runner failed a bench that printed ``errors_bank0 = 0``.
     - Its ngspice error pattern was case-insensitive.
     - The pattern matches ngspice's own ``Error`` lines only.
   * - Sampling instants of a flat-topped pulse were labelled with the
       wrong symbol.
     - The main cursor was taken at the first sample of the pulse's peak.
     - The cursor is the middle of the span above 90 % of the peak.

Logic and training
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Training on the first lane's tt model stopped at boost 3 with a
       worst margin of 16 codes against 19 from the exhaustive search
       (15.8 % short), and at ff at boost 3 with 18 against 19.
     - A vertex at a new boost was ranked with the thresholds of the old
       one, so boosts whose sub-eyes sit elsewhere looked worse than they
       are, and the finish kept the first DLY code at which every slicer
       passed rather than the one with the largest margin.
     - Every evaluated vertex moves its thresholds to the middle of the span
       both banks pass before it is ranked, the finish judges nine DLY codes
       at the boost and both neighbours by the byte's worst margin, and each
       slicer ends at its own midpoint.
   * - DLY windows were found a code late.
     - The sweep counted after 2 words while the loop latency was longer.
     - The sweep is pipelined with a guard word per code, and the latency
       is paid once a sweep.
   * - A passing code probed after a failing one could read as failing.
     - The threshold DAC settles in up to 161 ns at ss, longer than the 4
       words each probe waited.
     - The probe wait is a register of 24 words by default, and the
       time-outs are set so that both budgets hold with it.
   * - The logic decoded each pair of decisions in the opposite order to
       the one the receiver delivers. With the benches taking the
       receiver's order (lane bench run at tt, logic bench and registers
       testbench of 2026-12-22, commit eceae3b), the lane had 45 of 127
       symbols wrong, the RTL's training ended TIMEOUT and MARGIN_LOW at
       -128 codes, the logic bench counted 1,767 failed checks and the
       registers testbench 21,696 word errors.
     - hydas_rx_demux retimes both banks on CLK1, the CLK1 bank's decision
       a whole period after it is taken and the CLK0 bank's half a period
       after, so the CLK1 bank carries the older symbol. The logic and its
       reference took bank 0 as the older. The lane bench's decoder chose
       the bank order with fewer errors, and the logic bench's stand-in
       delivered the logic's order, so neither showed it.
     - The logic takes symbol u of a word as decision u/2 of bank
       1 − u mod 2 (hydas_gray, the checker, the align step and
       model/training.py), and the decoder has no choice of order. The
       logic bench then counts 0 failures, and the lane at ss (run of
       2026-12-22, commit 540bef2) has 0 errors with the same codes as
       before.
   * - With both banks on one threshold code a level, a ±2 % spread of
       slicer gain cost one code of nine against the exhaustive search.
     - The exhaustive search sets every slicer at its own best code.
     - The finish puts each slicer at the midpoint of its own span.
   * - One bit with no eye moved the whole byte to boost 7 and to the DLY
       code of least summed errors, and cost the healthy bits up to half
       their margin.
     - The centring window was required to be clean for every bit.
     - The window is common to the bits that have a clean code of their
       own, and only the others retry at boost 7.
   * - A second retrain at an unchanged condition started up to 4 codes off.
     - The retrain stored the density codes measured before its simplex, at
       the old boost.
     - The retrain ends with a density measurement at its final codes.
   * - The read FIFO dropped about one word in five between two clocks of
       equal frequency.
     - Its writer stalled on a conservative full flag, and the pointer round
       trip of about five cycles is longer than four entries.
     - The writer never stalls, and an overrun is detected on the read side
       (STATE.OVERFLOW).

Corners and model agreement
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The CTLE's saturation margin was 10.6 mV at ss, and its top level was
       compressed (+213.6 mV against -242.7 mV).
     - The second stage's source sits a Vgs below the first stage's output,
       and its tails need about 0.185 V at 125 °C. The first stage's load
       drop left too little of 1.14 V for them.
     - The first-stage loads and tails carry less drop and gain, and the
       second stage's degeneration is smaller so that it supplies the
       difference. The margin is 82 mV at ss (lane bench, CI run of commit
       a712813).
   * - Lighter first-stage loads overshot a step by 6.1 % at tt, and the
       settling time doubled.
     - The compensation capacitor across the first-stage degeneration was
       sized for the old, lower pole.
     - The capacitor is 3.2 µm square instead of 4.08 µm (4.1 % overshoot).
   * - Smaller loads alone reached 51 mV of margin at ss, and wider tails
       none.
     - Smaller loads cost 12 % of the gain, and a tail's vdsat at 125 °C
       hardly falls with width.
     - Gain was moved into the second stage instead.
   * - The model sampled 25 ps earlier than the transistor lane.
     - The clock delay was measured from the strobe's 50 % crossing, while
       the data steps are timed from their source edge's start.
     - Both are referred to the source edge's start.
   * - The POD driver's falling edges came 58 ps (tt) to 79 ps (ss) before
       its rising ones, and at ss a one-UI high symbol was cut to about
       260 ps at the driver.
     - The output side's interlock NOR took D directly while the dummy side
       waited for an inverter, and each side let go of its gate only after
       a sense inverter saw the other gate rise.
     - The output side's NOR is fed through a pass gate matched to that
       inverter, and the two NORs are cross-coupled without sense
       inverters. Skew is within 1.1 ps (lane bench, CI run of commit a712813)
       and one-UI pulses are 489 to 500 ps
       wide at every corner (pod_driver bench outside CI).
   * - The model's eye sat 0.12 to 0.36 UI away from the transistor eye.
     - Besides the strobe reference above, the strobe path was timed at DLY
       code 0 before the line settled, the slicer's decision instant (17 ps
       after CLK at tt, 27 ps at ss) was left out, one source drove all
       three driver segments in the step bench, and a falling step was
       taken as the mirror of the rising one.
     - The strobe path is timed at DLY code 32 after ten periods, a slicer
       aperture bench supplies the decision instant for the model and the
       lane's eye scan, each segment has its own source, and the step bench
       measures the victim's fall too. The model's waveform came within 6
       to 7 mV rms of the tt lane run of commit 7d25814, and the lane of
       the CI run of commit a712813 agrees within 9.6 % at every corner.
   * - The threshold DAC settled in 92 to 161 ns after a full-scale change.
     - Its string of single rhigh units had a time constant near 33 ns
       against the taps' decoupling.
     - Every string resistor is six units in parallel and the switches are
       wider, so the DAC settles in 49 to 68 ns with the slicers clocking
       (dac_settle bench, CI run of commit a712813), inside the logic's 176 ns
       probe wait.
   * - Six times the string current gave 61 to 66 ns, not the 30 ns aimed
       at.
     - The coarse switches were widened with the string to keep the loading
       compensation, so the fine-string buses carry several hundred fF of
       junctions. Each segment change pulls the decoupled taps down by about
       95 mV, and they recover in about 10 ns.
     - Not fixed. Narrower coarse switches with the compensation worked out
       again would cut it further; the DAC already fits the probe wait.
   * - With the thresholds taken against the centre tap, the lower slicer
       has no passing code at ss with the swing 15 % high, VREF 25 mV off
       and 30 mV of offset (dac_reach, model bench).
     - The outer sub-eyes lie 160 to 260 mV from the mid level in that case,
       beyond the DAC's 221 mV reach, because the CTLE's gain of 0.79 from
       the pad is 1.58 from its attenuated gate.
     - Taps 48 codes below and above the centre (VLOW, VHIGH) were tried
       first as the outer slicers' references. Their threshold pairs then
       sat 90 to 180 mV from the data pair's common mode, with a threshold
       gain near 0.54 and offsets of 70 to 165 mV under mismatch (trim
       bench, ten samples at tt, outside CI), so the taps stay unused. The
       plan's rule for G holds instead: the second stage's degeneration went
       from about 95 to 470 Ω, so G was 0.44 to 0.48 from the pad. A scan of
       the landed model tables scaled by a factor, with the
       code-to-threshold table, put the case inside the DAC at ss for
       factors up to 0.58, and the CTLE bench gives 0.57 at every corner.
   * - Raising only the second stage's degeneration cut the gain as wanted
       but raised the 1 GHz peaking by about 0.4 dB at every boost code and
       the tail headroom at ss from 82 to 67 mV (ctle bench on a copy).
     - At the lower gain the second pair's gate-drain overlap (19.5 fF) is
       multiplied less, so its load on the first stage's output fell from
       72 to 51 fF at 1 GHz.
     - The second pair is 70 µm wide in place of 45 µm, which restores that
       load and lowers its Vgs by 29 mV, at about 1 % more current.
   * - Fewer fingers on one side of the second stage's tail mirror moved the
       output common mode from 0.868 to 0.945 V at tt.
     - A finger count changes a mirror's current as well as its layout.
     - Both sides of a mirror change together.
   * - At G of 0.44 to 0.48 the reach case still left 2 failing codes at
       ss and 2 at tt (model bench, CI run of commit e809246), so the CTLE
       fault could not be caught.
     - The lower slicer's threshold gain falls to about 0.6 near code 0,
       because its threshold pair's common mode falls with VTH. With the
       swing 15 % high, VREF 25 mV low and every offset −30 mV, the lower
       sub-eye's passing codes ran from 0 to 29 at ss, while the upper
       slicer kept 12 codes to its rail in the mirror case.
     - The second stage's degeneration is 4.3 µm long in place of 3.35 µm
       (about 590 Ω in place of 470 Ω), so G is 0.38 to 0.42 from the pad,
       0.88 of the previous gain at every corner with the same operating
       point. A scan of the ss and tt model tables of commit 816804a scaled
       by a factor put the case inside the DAC at ss up to 0.95 and at tt
       up to 0.91. With the new resistor the model bench leaves 13 codes to
       code 0 at ss and 5 at tt. The CI run of commit 373217e gives 0
       failing codes at tt, ss and ff and 2 at the idle-entry condition
       (listed), and the CTLE fault now fails the case with 10. The
       exhaustive worst margin falls by one code at tt and ss and by two at
       ff (10, 9 and 10 codes), and any factor below 1 costs that code at
       ss. The worst sub-eye at ss falls from 61.7 to 53.8 mV. This is the third recorded attempt at
       the case, after the taps and G at 0.57 of 0.79.
   * - The slicer_table bench could never pass, and it took about 40 minutes
       a corner.
     - ngspice read ``thr_mv_$&slicer_$&code`` as the variable
       ``slicer_``, and each code was bisected through up to 12 transients
       with a 5 ps step limit.
     - The figure name is built from a separate suffix variable. Nine codes
       are searched outward from code 64, three probes a transient, with a
       20 ps step limit, which gave the same flips within 0.13 mV. One
       corner took about 6 minutes, and about 50 CPU seconds since the
       paused search (Bench cost, Changes of accuracy).
   * - The table's brackets missed codes 16 and 0 at ss.
     - The threshold gain falls below the centre, from 1.00 near code 64 to
       0.61 between codes 16 and 0 at ss, because the threshold pair's
       common mode falls with VTH.
     - Each bracket allows the slope to change by 0.3 plus 8 mV, at no
       extra transients. The model takes the table, so the lower sub-eye
       reaches about 185 mV at ss rather than the 210 mV that one gain per
       sign gave.
   * - A probe within a fraction of a millivolt of the flip left a slicer's
       output between the rails about once a table run.
     - The StrongARM resolved so late in the clock's high phase that its
       output latch was only partly set at the read.
     - Such a probe counts as no decision, and the bracket must still
       converge without it.
   * - The slicer decided in 390 ps at ss for 5 mV, against 350 ps, and
       measured at 0.70 VDD rather than at the CTLE's output common mode.
     - At ss and 125 °C both outputs hang near 0.53 V, where the latch NMOS
       has about 60 mV of overdrive, so regeneration has a time constant
       near 50 ps whatever the size.
     - The bench drives the data pair at the CTLE's common mode of the
       corner. Wider input pairs and switches and an output buffer whose
       threshold sits just below the hang level give 346 ps at 0.76 V (lane
       bench, CI run of commit a712813).
   * - Extra capacitance on the StrongARM's internal nodes seemed to cut the
       decision to 250 ps at ss.
     - The precharge could not restore that capacitance within the reset
       half period, and the previous decision's residue favoured the
       opposite next decision that the test applies.
     - Dropped. The internal and output nodes must be equal before every
       clock edge whenever their loads change.
   * - strobe_dly stopped at code 58 at ss and -40 °C (steps up to 39.5 ps)
       and spanned 461 ps at ff and 125 °C.
     - Its taps are rhigh, whose temperature coefficient (about -2300
       ppm/K) adds to its process corner at these crossings.
     - Not fixed (crossed corners, listed). Taps of rppd (+170 ppm/K) with
       3.9 fF units, tried outside the tree, ran all 64 codes at every
       crossing with at least 524 ps of range, but the steps still reached
       18.8 ps at ss, -40 °C, 1.14 V, because rppd and the MIM units each
       spread about 1.22 between wcs and bcs and the transistors add the
       rest (a unit of 16.8 ps there against 8.6 ps at ff). The HS half of
       the bench failed there, and the HS duty error at ss grew from 406 to
       512 ps, so the cell was restored.
   * - With HS high at code 63 the delay line's duty cycle collapses at ss
       (strobe_dly_hs_duty, 406 ps).
     - The taps do not settle within the half period in HS, so the low
       phase narrows at every stage (0.96, 0.93, 0.89 and 0.80 ns at taps
       0, 3, 7 and 11 in a 30 ns HS run at ss with rppd taps), and any
       longer tap time constant makes it worse.
     - Not fixed. The taps must settle in HS (a shorter time constant, or
       the drive not halved in HS) before the step spread can be cut.
   * - The DAC's boundary steps were 4.32 mV at ss, -40 °C, 1.14 V and
       4.15 mV at ss, 125 °C with bcs passives (dac bench).
     - The top fine unit was shortened by two switch resistances at tt.
       Against rhigh, a switch grew 2.4 times at ss, 125 °C with bcs, and at
       ss, -40 °C, 1.14 V the VLOW tap's NMOS was off and its PMOS near its
       threshold.
     - Coarse switches 1.5 times wider (about 70 Ω at tt) and the VLOW PMOS
       doubled, with the top unit unchanged. The largest step is 3.63 and
       3.79 mV there, and at most 3.91 mV at all eight corners.
   * - Widening the VLOW PMOS to 31 µm single fingers raised the boundary
       step to 6.95 mV.
     - The kit's PMOS model loses drive per micrometre above about 12 µm a
       finger.
     - Fingers of 10 µm at most.
   * - With the wider switches the DAC took 178 ns to settle from code 127
       to 0 at ss, -40 °C, 1.14 V.
     - More capacitance at the fine string's ends kicked the coarse string
       by about 120 mV, and at low codes the pick tree conducts through its
       PMOS alone.
     - Tree PMOS of 4 µm (158 ns in a quiet single-DAC run). The dac_settle
       bench's 100 ns windows are shorter than that, so it fails at that
       crossing (listed).
   * - The trim bench missed offsets of the lower slicer with a window of
       ±64 mV, then ±128 mV.
     - Those offsets were measured with the outer slicers on the DAC's taps.
     - The raw window spans the outer pad levels.
   * - The DAC and CTLE benches found no operating point at ss and -40 °C:
       gmin and source stepping failed, and only ngspice's transient
       operating point converged (make crossed, and the ctle bench at both
       supplies).
     - In the CTLE, the far plate of every boost capacitor whose bank was
       off reached the circuit only through its switch's leakage, which at
       -40 °C lies far below gmin, so the plate floated. An off bank also
       kept its last charge. In the DAC's tree, off switches leave nodes of
       the same kind, which is normal for such a tree.
     - A minimum NMOS, driven by a local inverter of BSTk, ties each plate
       to its own source while its bank is off (ctle bench figures at tt,
       ss and ff within 1 %). Every run also gets one teraohm from each node
       to ground (ngspice's rshunt), which the DAC and the whole receiver
       need at ss and -40 °C, and which moves no CTLE figure by more than a
       few nanovolts. The bench library still fails a run whose stepping
       fails.
   * - A whole sign-off run took 92 minutes on 8 cores, and the retrain
       bench ran out of its 60 minutes (CI run of commit a712813).
     - The lane, model and retrain benches each simulated the same block
       benches, step responses and clock path at the same condition, three
       times at ss and twice elsewhere.
     - Finished runs are kept in build/runs under a digest of their input
       (the deck, its included project files and the cells that it
       reaches), so the first bench to claim a run simulates it and the
       others copy its results. The dac benches go through the same library
       to share the lane's runs, and a fault in one cell reruns only the
       runs that reach it.
   * - The retrain bench failed at the idle-entry condition (ss, 1.26 V,
       -40 °C) in the CI run of commit e809246, and the retrain rows went
       unmeasured.
     - Its strobe_dly bench lost the edge of HS code 63 there, through the
       HS duty erosion above, and a failed run stops the whole bench.
     - The model reads the delay line at full rate alone, so the model's
       benches run strobe_dly without its HS part (halfrate=0). The lane
       bench and make crossed keep it, and the HS failure stays listed.
   * - doc/eye_tt.png read a worst sub-eye of 73 mV where the lane bench
       printed 75.5 mV (CI run of commit e809246).
     - The plot folded the waveform around the bank clock's edges, while
       the lane bench judges the eye at those edges plus the slicers'
       aperture.
     - The plot takes the same instants as the lane bench and names its run
       in its title (65.9 and 53.8 mV at tt and ss, as printed, in the CI
       run of commit 373217e).
   * - A figure of one bench could come from a run that another bench had
       made in the same sign-off, or in an earlier one, through build/runs,
       and the whole sign-off still used about 515 CPU minutes (CI run of
       commit 373217e).
     - The store's key left out the kit, the simulator and the environment,
       and the decks themselves were costly: 64 settled delay line runs,
       fine binary searches in the slicer decks, a 632 ns DAC settling run
       with 230 clocked cycles.
     - The store is gone and every bench prints its CPU seconds. The decks
       search with fewer, paused transients (Bench cost, Changes of accuracy), and
       the lane bench runs only the blocks that the model reads.
   * - With a 25 ps step limit the step runs moved the trained DLY code at
       tt from 22 to 21.
     - The DLY centring at tt sits near the middle between two codes, and
       the coarser step moved the step responses by up to 1.8 mV.
     - 20 ps, which moved them by at most 1.2 mV and no trained code.
   * - A 20 or 25 ps step limit made the whole-receiver strobe path run no
       cheaper.
     - The clock edges of the receiver set the step, not the limit.
     - The strobe path run holds the clock path and its loads without the
       data path, and stops at 13 ns, five strobe periods after the launch
       plus three edges (139 CPU seconds against 342 at tt, the same delay).
   * - The slicer_table search paused at arbitrary instants stopped with
       "Timestep too small" at ff, and gear integration moved thresholds by
       up to 1.2 mV.
     - A pause between the data source's breakpoints left the integrator a
       step that it could not shorten enough.
     - The run pauses exactly on the data source's breakpoints, with the
       trapezoidal rule kept.
   * - The paused slicer run read a decision 0.54 ns after its clock edge
       while the latch was still settling, and a 1 ns step limit gave
       "Timestep too small".
     - A slow regeneration had not reached the SR latch yet, and a step
       longer than about 50 ps into a regeneration can fail to converge.
     - Decisions are read 0.65 ns after the edge and checked again at
       0.9 ns, where a change fails the run, and steps are at most 50 ps.
   * - In dac_settle the trapezoidal rule oscillated from point to point on
       the DAC taps.
     - The taps are stiff nodes behind large resistances.
     - Gear integration is kept.
   * - With the cheaper block decks the training at ss ended one code short
       of the exhaustive search (8 against 9 codes, 11.1 %, limit 10 %), and
       the retrain with it (CI run of commit 671c39c).
     - The eye that the training centres on lost a code at ss. On that
       run's ss tables no boost and no DLY code from 0 to 40 gives more than
       8 codes (boost 1, DLY 22), so the training ends at the best of its
       own eye, and the exhaustive search's 9 codes lie in the eye one UI
       later (boost 2, DLY 58), which the training never visits. None of
       the decks alone causes it: swapped back one at a time into the ss
       tables, the old delay line, slicer table, slicer offsets and step
       responses with the strobe path each left 8 codes, and only all of
       them together restored 9 codes at DLY 22.
     - The finish searches DLY around the widest clean run of the sweep
       and around the widest of the others, one UI away, and breaks ties of
       the worst margin by the summed weighted margins. On the ss tables of
       the model bench of 2026-12-21 (working tree of commit 0bbfe8a) the
       reference then trains to boost 2, DLY 58 with 9 codes, and retrains
       there at the exit condition of the retrain bench.
   * - A finish that judged only the centre of each clean run still left the
       retrain at ss 8 codes short of 9 (retrain bench of 2026-12-21).
     - The sweep at the exit condition put the later eye's centre at DLY 57,
       where the trained boost and thresholds give 8 codes, the same as the
       first eye's centre, so the first eye won the tie, and only DLY 58
       gives 9 codes.
     - Each of the two eyes gets the whole nine-row search, and the
       time-outs were derived again from the word-clock budgets.
   * - At ss the training takes DLY 58 in the later eye, and the lane's eye
       scan there peaks 40 ps before the trained instant, 3.3 mV above it
       (CI run of commit d956d58).
     - The model puts that eye 30 ps later than the lane does. Strobe path
       runs at ss put the clock path at DLY 58 23 ps later than the model's
       single anchor at DLY 32 and the delay line's own table give, so the
       line's steps are about 5 % longer in the receiver than in its bench.
     - None yet (eye_peak_ss is listed). Anchoring the model at two codes
       of the strobe path was tried outside the tree and moves the trained
       DLY to 57 or 56, still 28 or 17 ps from the lane's peak.
