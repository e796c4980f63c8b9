Crossed corners
===============

The locked corners pair the slow process with 125 °C and 1.14 V, and the
fast process with −40 °C and 1.26 V. The specification's supply of
1.2 V ±5 % and junction range of −40 to 125 °C allow the other combinations
as well, and the kit's resistor and capacitor corners can run against the
transistor corner. The five crossings below cover these cases. Each block's
shortest bench runs once at each of them, outside CI, and its figures are set
beside the same bench at tt, ss and ff.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - res, cap, hbt
     - diode
     - junction
     - VDD, VDDQ
   * - tt
     - tt
     - typ
     - tt
     - 25 °C
     - 1.20 V
   * - ss
     - ss
     - wcs
     - ss
     - 125 °C
     - 1.14 V
   * - ff
     - ff
     - bcs
     - ff
     - −40 °C
     - 1.26 V
   * - ss_cold_low
     - ss
     - wcs
     - ss
     - −40 °C
     - 1.14 V
   * - ss_cold_high
     - ss
     - wcs
     - ss
     - −40 °C
     - 1.26 V
   * - ff_hot_low
     - ff
     - bcs
     - ff
     - 125 °C
     - 1.14 V
   * - ff_wcs
     - ff
     - wcs
     - ff
     - −40 °C
     - 1.26 V
   * - ss_bcs
     - ss
     - bcs
     - ss
     - 125 °C
     - 1.14 V

VDDQ equals VDD at every corner. The crossings sit in the ``corners``
dictionary of the bench library beside the locked ones, so any bench runs at
one of them with ``tclsh benches/sim.tcl DECK -corner ss_cold_low``.

Running
-------

``make crossed`` runs ``benches/crossed.tcl``, which runs every block's bench
at every crossing, two ngspice runs at a time. It is not part of ``make
test``. The blocks, the crossings, the number of parallel runs and the output
folder can be chosen::

   tclsh benches/crossed.tcl -blocks "pod_driver demux" -corners "ss_cold_low ff_hot_low" -workers 1

One crossing costs about 45 CPU minutes, most of it in strobe_dly (about 20
minutes), demux (about 10) and slicer_bank and dac (about 5 each), so a whole
``make crossed`` takes about two hours with two runs at a time.

.. list-table::
   :header-rows: 1

   * - block
     - bench
   * - pod_driver
     - benches/pod_driver.sp
   * - pad_rx
     - benches/pad_rx.sp
   * - rx_bias
     - benches/rx_bias.sp
   * - ctle
     - benches/ctle.sp
   * - strobe_rx
     - benches/strobe_rx.sp
   * - strobe_dly
     - benches/strobe_dly.sp
   * - clk_buf
     - benches/clk_buf.sp
   * - clk_div
     - benches/clk_div.sp
   * - slicer_bank
     - benches/slicer.sp
   * - dac
     - benches/dac.sp
   * - demux
     - benches/demux.sp
   * - channel
     - benches/channel_s21.sp

Every deck is written before the first run starts, so all runs use the cell
netlists of one moment. Each run has its own folder, build/crossed/CORNER/BLOCK.
The figures go to build/crossed/results.txt as lines of the form
``corner block figure = value``, followed by ``corner block status = ok`` or
``failed`` and, for a failure, a ``reason`` line. A run fails when ngspice
exits with an error, reports an error or a failed measure, falls back to its
transient operating point after gmin and source stepping fail, prints a figure
without a number, or leaves out a figure that the script expects of that
bench. Each run of the script writes the file afresh with its own runs alone.
The script exits with status 1 when any run failed. ``make blocks`` runs the
same script at the locked corners, into build/blocks.

Results
-------

The crossing columns were made by ``benches/crossed.tcl`` with one ngspice run
at a time on the working tree of 2026-12-20. The first run took the seven
short benches through all five crossings on the cells of commit 685ef71. The
second took strobe_dly and demux through ss_cold_low and ff_hot_low, and the
third took demux through ff_wcs and ss_cold_high. The cells of those two
benches had not changed. The tt, ss and ff columns come from the block benches
of ``signoff sim signoff/hydas.toml lane`` at each corner on the cells of the
same commit. Their decks differ from the script's only in the order of the
cell netlists.

The first run's script did not yet fail a run whose operating point fell back
to the transient op, so it recorded pod_driver at ss_cold_high as ok. The
table marks that run failed, for the reason given under Failures and misses.
The pod_driver cell and bench were changed in the working tree after the first
run. A later run at ss_cold_high on the changed cell converged and gave level
0 at 0.626 V and a swing of 634 mV. The table keeps the first run's figures beside the other crossings of the same
cell.

ctle, slicer_bank and dac were being changed on that tree and were not run.
strobe_dly was not run at ss_cold_high, ff_wcs and ss_bcs, nor demux at
ss_bcs, because a strobe_dly run takes about 20 minutes and a demux run about
10 on one core. These cells read "not run". Figures from a failed run are
marked "(failed)" and are not to be trusted.

DRAM end, pad and channel
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: pod_driver
   :header-rows: 1
   :stub-columns: 1

   * - figure
     - tt
     - ss
     - ff
     - ss_cold_low
     - ss_cold_high
     - ff_hot_low
     - ff_wcs
     - ss_bcs
   * - level0_v
     - 0.596
     - 0.572
     - 0.621
     - 0.570
     - 1.26 (failed)
     - 0.566
     - 0.616
     - 0.579
   * - swing_mv
     - 604.1
     - 567.6
     - 639.5
     - 569.6
     - -0.100 (failed)
     - 573.7
     - 643.8
     - 561.5
   * - step_min_mv
     - 197.8
     - 185.1
     - 208.4
     - 187.7
     - -425.8 (failed)
     - 185.1
     - 209.2
     - 182.2
   * - step_max_mv
     - 204.0
     - 192.3
     - 216.4
     - 191.7
     - 213.6 (failed)
     - 195.5
     - 218.2
     - 191.0
   * - fall_ps
     - 69.21
     - 110.2
     - 49.06
     - 90.39
     - -3.02 (failed)
     - 75.75
     - 48.03
     - 118.4
   * - rise_ps
     - 67.32
     - 99.98
     - 49.36
     - 83.97
     - -2.74 (failed)
     - 73.74
     - 49.49
     - 100.8

.. list-table:: pad_rx
   :header-rows: 1
   :stub-columns: 1

   * - figure
     - tt
     - ss
     - ff
     - ss_cold_low
     - ss_cold_high
     - ff_hot_low
     - ff_wcs
     - ss_bcs
   * - term_ohm
     - 39.93
     - 43.89
     - 36.35
     - 43.40
     - 43.40
     - 36.63
     - 43.40
     - 36.63
   * - pad_cap_ff
     - 54.80
     - 58.01
     - 51.95
     - 52.62
     - 52.00
     - 57.97
     - 52.00
     - 57.97

.. list-table:: channel
   :header-rows: 1
   :stub-columns: 1

   * - figure
     - tt
     - ss
     - ff
     - ss_cold_low
     - ss_cold_high
     - ff_hot_low
     - ff_wcs
     - ss_bcs
   * - s21_1ghz_db
     - -7.00
     - -7.00
     - -7.00
     - -7.00
     - -7.00
     - -7.00
     - -7.00
     - -7.00
   * - s21_line_1ghz_db
     - -6.98
     - -6.98
     - -6.98
     - -6.98
     - -6.98
     - -6.98
     - -6.98
     - -6.98

Bias
~~~~

.. list-table:: rx_bias
   :header-rows: 1
   :stub-columns: 1

   * - figure
     - tt
     - ss
     - ff
     - ss_cold_low
     - ss_cold_high
     - ff_hot_low
     - ff_wcs
     - ss_bcs
   * - vref_v
     - 1.05
     - 0.998
     - 1.10
     - 0.998
     - 1.10
     - 0.998
     - 1.10
     - 0.998
   * - vref_error_mv
     - 0.187
     - 0.248
     - 0.191
     - 0.128
     - 0.118
     - 0.385
     - 0.115
     - 0.411
   * - ibias_ctle_ua
     - 50.05
     - 54.85
     - 50.28
     - 32.42
     - 35.30
     - 76.98
     - 39.62
     - 69.01
   * - wake_current_ns
     - 7.64
     - 11.79
     - 5.28
     - 9.26
     - 7.24
     - 22.81
     - 5.21
     - 24.67
   * - wake_vref_ns
     - 120.2
     - 128.9
     - 95.40
     - 188.6
     - 193.0
     - 63.68
     - 193.0
     - 63.71
   * - power_mw
     - 0.195
     - 0.199
     - 0.206
     - 0.105
     - 0.143
     - 0.279
     - 0.161
     - 0.255

Strobe path
~~~~~~~~~~~

.. list-table:: strobe_rx
   :header-rows: 1
   :stub-columns: 1

   * - figure
     - tt
     - ss
     - ff
     - ss_cold_low
     - ss_cold_high
     - ff_hot_low
     - ff_wcs
     - ss_bcs
   * - delay_ps
     - 206.9
     - 256.2
     - 172.8
     - 280.0
     - 239.3
     - 180.6
     - 188.1
     - 242.2
   * - duty_error_ps
     - 0.555
     - 8.70
     - 6.05
     - 1.15
     - 7.38
     - 3.99
     - 9.98
     - 12.34
   * - period_ps
     - 1000.0
     - 1000.0
     - 1000.0
     - 999.9
     - 1000.0
     - 1000.0
     - 1000.0
     - 1000.0
   * - rise_ps
     - 50.99
     - 77.23
     - 33.19
     - 69.90
     - 57.02
     - 42.27
     - 38.94
     - 65.60
   * - power_mw
     - 0.816
     - 0.718
     - 0.920
     - 0.532
     - 0.667
     - 0.995
     - 0.780
     - 0.815

.. list-table:: strobe_dly
   :header-rows: 1
   :stub-columns: 1

   * - figure
     - tt
     - ss
     - ff
     - ss_cold_low
     - ss_cold_high
     - ff_hot_low
     - ff_wcs
     - ss_bcs
   * - delay0_ps
     - 1399.2
     - 1702.3
     - 1109.6
     - failed
     - not run
     - 1077.8
     - not run
     - not run
   * - range_ps
     - 745.9
     - 875.6
     - 548.8
     - failed
     - not run
     - 460.7
     - not run
     - not run
   * - step_max_ps
     - 13.17
     - 15.44
     - 9.57
     - failed
     - not run
     - 8.15
     - not run
     - not run
   * - step_min_ps
     - 10.25
     - 11.28
     - 7.30
     - failed
     - not run
     - 6.16
     - not run
     - not run
   * - nonmonotonic_steps
     - 0
     - 0
     - 0
     - failed
     - not run
     - 0
     - not run
     - not run
   * - duty_error_ps
     - 9.54
     - 18.62
     - 5.47
     - failed
     - not run
     - 6.09
     - not run
     - not run
   * - duty_error_hs_ps
     - 25.78
     - 406.3
     - 24.83
     - failed
     - not run
     - 22.73
     - not run
     - not run

.. list-table:: clk_buf
   :header-rows: 1
   :stub-columns: 1

   * - figure
     - tt
     - ss
     - ff
     - ss_cold_low
     - ss_cold_high
     - ff_hot_low
     - ff_wcs
     - ss_bcs
   * - delay_ps
     - 158.9
     - 225.4
     - 115.1
     - 215.7
     - 168.5
     - 146.4
     - 118.2
     - 219.1
   * - skew_ps
     - 0.090
     - 0.340
     - 0.240
     - 0.340
     - 0.240
     - 0.280
     - 0.040
     - 0.230
   * - rise_ps
     - 34.87
     - 52.34
     - 23.64
     - 46.32
     - 37.59
     - 31.35
     - 26.55
     - 45.90
   * - fall_ps
     - 32.42
     - 49.49
     - 22.78
     - 43.91
     - 35.37
     - 31.40
     - 25.53
     - 43.79
   * - idle_max_v
     - 2.7e-05
     - 1.8e-05
     - 3.8e-05
     - 1.5e-05
     - 1.6e-05
     - 6.1e-05
     - 3.1e-05
     - 2.3e-05
   * - power_mw
     - 0.687
     - 0.635
     - 0.742
     - 0.639
     - 0.781
     - 0.609
     - 0.807
     - 0.582

.. list-table:: clk_div
   :header-rows: 1
   :stub-columns: 1

   * - figure
     - tt
     - ss
     - ff
     - ss_cold_low
     - ss_cold_high
     - ff_hot_low
     - ff_wcs
     - ss_bcs
   * - divide_errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - reset_errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ck500_delay_ps
     - 287.0
     - 415.0
     - 199.0
     - 404.0
     - 315.0
     - 251.0
     - 210.0
     - 392.0
   * - ck250_delay_ps
     - 278.0
     - 406.0
     - 196.0
     - 388.0
     - 300.0
     - 254.0
     - 207.0
     - 383.0
   * - ck500_duty_pct
     - 50.79
     - 51.03
     - 50.30
     - 51.26
     - 51.15
     - 50.05
     - 50.35
     - 50.85
   * - reset_clear_ps
     - 259.0
     - 365.0
     - 180.0
     - 358.0
     - 283.0
     - 218.0
     - 190.0
     - 345.0

Demux
~~~~~

.. list-table:: demux
   :header-rows: 1
   :stub-columns: 1

   * - figure
     - tt
     - ss
     - ff
     - ss_cold_low
     - ss_cold_high
     - ff_hot_low
     - ff_wcs
     - ss_bcs
   * - errors_bank0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - not run
   * - errors_bank1
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - not run
   * - setup_margin_ps_bank0
     - 71.09
     - 65.62
     - 76.56
     - 65.62
     - 71.09
     - 73.83
     - 76.56
     - not run
   * - hold_margin_ps_bank0
     - 560.5
     - 544.1
     - 571.5
     - 541.4
     - 552.3
     - 563.3
     - 568.8
     - not run
   * - setup_margin_ps_bank1
     - 563.3
     - 555.1
     - 571.5
     - 555.1
     - 566.0
     - 563.3
     - 571.5
     - not run
   * - hold_margin_ps_bank1
     - 65.62
     - 57.42
     - 76.56
     - 51.95
     - 60.16
     - 76.56
     - 73.83
     - not run
   * - divider_sequence_errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - not run

Failures and misses
-------------------

A block is judged against the plan's figures for it and against the same bench
at tt, ss and ff. The rules used are these.

.. list-table::
   :header-rows: 1

   * - block
     - stops working or misses when
   * - pod_driver
     - the swing leaves 600 mV ±15 % or level 0 falls below 0.45 V
   * - pad_rx
     - the termination leaves 40 Ω ±10 %
   * - rx_bias
     - VREF leaves 0.875·VDDQ or a bias current moves far from its value at
       the locked corners
   * - strobe_rx
     - an output stops toggling or the duty-cycle error exceeds 15 ps
   * - strobe_dly
     - the line is non-monotonic, a step exceeds 16 ps, the range falls
       below one UI (500 ps) or an edge is lost
   * - clk_buf, clk_div
     - an output stops toggling, the idle gate leaks or the divider loses its
       phase
   * - demux
     - a word is wrong or a setup or hold margin is not positive

Every bench that fails counts as a failure of its block at that crossing.

- **strobe_dly fails at ss_cold_low.** The bench stops at code 58 because the
  CKN edge after the CKP fall is missing from its window, and from code 52 on
  that edge already came one period late. Its printed delays up to code 57 are
  monotonic, but 47 of the 57 steps exceed 16 ps (6.6 to 39.5 ps, against
  15.4 ps at ss) and code 0 takes 2068 ps (1702 ps at ss). A separate 16 ns
  transient of the same deck at code 58, run by hand, shows that in the steady
  state CKP is high for about 235 ps of each 1 ns period and CKN rises about
  280 ps after CKP falls. The same transient at ss gives 511 ps and 9 ps. Both
  bank clocks therefore lose their phases at the long codes. The likely cause
  is the taps' rhigh, which has a temperature coefficient of about
  −2300 ppm/K. At −40 °C with wcs it is about 1.5 times its value at the
  locked ss corner (wcs at 125 °C), and the slower RC edges into the tap
  inverters part the rising and falling delays.
- **strobe_dly misses its range at ff_hot_low.** The range is 460.7 ps, below
  one UI (500 ps), against 548.8 ps at ff. The same resistor is the likely
  cause, seen from the other side. bcs rhigh at 125 °C is about 0.7 times its
  value at the locked ff corner (bcs at −40 °C). The steps (6.2 to 8.2 ps),
  the monotonicity and the HS duty error (22.7 ps) are fine.
- **The pod_driver bench fails at ss_cold_high.** The operating point with all
  three segments on does not converge by gmin or source stepping. ngspice's
  transient-op fallback then starts from the PWL sources' time-zero values, so
  D[2:0] sit at 0 V and the point printed as level 0 is level 3 (1.26 V). The
  swing (−0.1 mV) and both edges (about −3 ps) are therefore meaningless, and
  the bench printed them without failing. The driver itself works there. A
  measure added by hand to the same deck's transient shows OUT at 0.627 V 2 ns
  after all three inputs rise.
- **The rx_bias currents move far out at ss_cold_low and ff_hot_low.**
  IBIAS_CTLE and IBIAS_STB are 32.4 µA at ss_cold_low and 77.0 µA at
  ff_hot_low, against 50.0 µA at tt and at most 54.8 µA at the locked corners
  (−35 % and +54 %). The reference's current is inversely proportional to the
  transistors' mobility and to the square of its rppd. The locked corners pair
  the hot end (low mobility) with wcs resistors and the cold end (high
  mobility) with bcs, so the two effects cancel there and add at the
  crossings. VREF holds to within 0.41 mV of 0.875·VDDQ everywhere. strobe_rx
  works on these currents at every crossing, and the CTLE, whose gain, output
  common mode and saturation margin follow them, was not run.

No other block stops working at a crossing that was run. pad_rx stays inside
40 Ω ±10 %. The other pod_driver swings stay inside 600 mV ±15 % (561.5 to
643.8 mV), with level 0 at 0.566 V or above. strobe_rx keeps its duty-cycle
error under 15 ps (12.3 ps at ss_bcs is the worst). clk_buf and clk_div toggle
with no divide or reset error and keep their phases. demux keeps every word
right with positive setup and hold margins, the smallest being 52.0 ps (bank 1
hold at ss_cold_low, against 57.4 ps at ss). The channel is a model without
kit devices and does not move.

The crossings that were not run are still open. ff_wcs and ss_cold_high hold
wcs rhigh at −40 °C like ss_cold_low, and ss_bcs holds bcs rhigh at 125 °C
like ff_hot_low, so strobe_dly is likely to fail there in the same ways.

Second pass
-----------

The cells changed after the first pass were run again at the crossings on
the working tree of 2026-12-20 that followed commit 6afef75, one bench at a
time with ``tclsh benches/sim.tcl DECK -corner CORNER`` or ``make crossed``,
outside CI. Every run below gets ``option rshunt=1e12`` from the bench
library, and the CTLE's boost plates have their clear switches.

.. list-table:: ctle (new gain)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - ss_cold_low
     - ss_cold_high
     - ff_hot_low
     - ff_wcs
     - ss_bcs
   * - dc_gain
     - 0.455
     - 0.437
     - 0.480
     - 0.427
     - 0.458
     - 0.432
     - 0.475
     - 0.438
   * - out_cm_v
     - 0.862
     - 0.759
     - 0.929
     - 0.916
     - 1.000
     - 0.674
     - 0.940
     - 0.749
   * - sat_margin_mv
     - 151.0
     - 82.0
     - 150.8
     - 133.2
     - 225.7
     - −48.5
     - 154.0
     - 56.3
   * - peaking_db_7
     - 7.41
     - 7.81
     - 7.00
     - 7.14
     - 7.63
     - 7.06
     - 7.78
     - 6.97

.. list-table:: slicer_bank (slicer bench) and dac (dac bench)
   :header-rows: 1

   * - figure
     - ss_cold_low
     - ss_cold_high
     - ff_hot_low
     - ff_wcs
     - ss_bcs
   * - decision_ps
     - 445.7 (485.2 at 0.916 V)
     - 317.3
     - 262.7 (185.3 at 0.674 V)
     - 174.4
     - 343.8
   * - thr_gain, thr_gain_neg
     - 1.23, 0.86 (0.94, 0.67 at 0.916 V)
     - 0.99, 0.84
     - 0.97, 0.98 (1.01, 1.02 at 0.674 V)
     - 1.00, 0.98
     - 1.07, 0.94
   * - kickback_mv
     - 22.5
     - 21.0
     - 24.8
     - 25.6
     - 18.1
   * - dac max_step_mv (before the fix)
     - 3.63 (4.32)
     - 3.90 (3.97)
     - 3.55 (3.73)
     - 3.91 (3.90)
     - 3.79 (4.15)
   * - dac nonmonotonic_steps
     - 0
     - 0
     - 0
     - 0
     - 0

The slicer bench picks its data pair's common mode by the supply alone
(0.76 V at 1.14 V, 0.93 V at 1.26 V), so at ss_cold_low and ff_hot_low it
was run again by hand at the CTLE's own common mode there, given in
parentheses. The dac row gives the DAC after its switches were widened, and
the first pass's figure in parentheses.

What failed at the crossings in this pass:

- **The CTLE and DAC benches found no operating point at ss and −40 °C**
  before the boost plates got their clear switches and every run its
  teraohm to ground. Both now converge at both supplies.
- **The DAC's boundary steps exceeded 4 mV** at ss_cold_low (4.32 mV) and
  ss_bcs (4.15 mV). Wider coarse switches mend it, with every step at most
  3.91 mV at all eight corners. At ss_cold_low the DAC takes about 158 ns to
  settle from code 127 to 0 (a quiet single-DAC run), inside the logic's
  176 ns probe wait, but the dac_settle bench's 100 ns windows are too short
  there, so that bench fails at ss_cold_low (listed). At ss_cold_high it
  settles in 80.5 ns.
- **The CTLE's saturation margin is −48.5 mV at ff_hot_low** and its output
  common mode 0.674 V there and 1.000 V at ss_cold_high, outside the plan's
  0.75 to 0.95 V, before and after the change of gain. Both follow rx_bias's
  current (77 µA and 32 µA), listed with it.
- **The slicer decides in 445.7 ps at ss_cold_low** (485.2 ps at the CTLE's
  common mode there), against 350 ps at the locked ss, and its threshold
  gain below the centre falls to 0.67. Not mended, listed.
- **strobe_dly** still stops at ss_cold_low with the committed cell. Taps of
  rppd, tried outside the tree, ran every code at every crossing with at
  least 524 ps of range, but left steps of up to 18.8 ps at ss_cold_low and
  an HS half that fails there (doc/failures.rst), so the cell was restored
  and the crossing stays listed.

Third pass
----------

The runs below were made on the working tree of commit 373217e (the CTLE at
G near 0.40) and, for strobe_dly, demux and dac_settle, on the unchanged
cells of commit 816804a, each with ``make crossed`` or ``tclsh benches/sim.tcl
DECK -corner CORNER`` outside CI. They fill in the crossings that the earlier
passes left out. The tt, ss and ff columns of the CTLE come from the same
deck at those corners (ss and ff with sim.tcl, tt from the model bench of
``signoff sim signoff/hydas.toml model --corner tt`` on the same tree).

.. list-table:: ctle (G near 0.40)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - ss_cold_low
     - ss_cold_high
     - ff_hot_low
     - ff_wcs
     - ss_bcs
   * - dc_gain
     - 0.398
     - 0.383
     - 0.420
     - 0.375
     - 0.401
     - 0.380
     - 0.415
     - 0.385
   * - out_cm_v
     - 0.862
     - 0.759
     - 0.929
     - 0.916
     - 1.000
     - 0.674
     - 0.940
     - 0.749
   * - sat_margin_mv
     - 151.0
     - 82.0
     - 150.8
     - 133.2
     - 225.7
     - −48.5
     - 154.0
     - 56.3
   * - peaking_db_0
     - 0.25
     - 0.82
     - −0.29
     - 0.75
     - 0.78
     - −0.29
     - 0.37
     - 0.05
   * - peaking_db_7
     - 7.57
     - 7.99
     - 7.14
     - 7.33
     - 7.83
     - 7.18
     - 7.96
     - 7.11

.. list-table:: strobe_dly, demux and dac_settle at the crossings not run before
   :header-rows: 1

   * - figure
     - ss_cold_high
     - ff_wcs
     - ss_bcs
     - ff_hot_low
   * - strobe_dly delay0_ps
     - 1754.4
     - 1444.8
     - 1466.0
     - (second pass)
   * - strobe_dly range_ps
     - 1047.5
     - 858.6
     - 637.6
     - (second pass)
   * - strobe_dly step_max_ps, step_min_ps
     - 19.8, 12.9
     - 16.1, 11.1
     - 10.6, 8.7
     - (second pass)
   * - strobe_dly nonmonotonic_steps
     - 0
     - 0
     - 0
     - (second pass)
   * - strobe_dly duty_error_ps
     - 46.5
     - 24.9
     - 11.1
     - (second pass)
   * - strobe_dly duty_error_hs_ps
     - HS code 1 has no edge (failed)
     - 237.0
     - 11.5
     - (second pass)
   * - demux errors (bank 0, bank 1)
     - 0, 0
     - 0, 0
     - 0, 0
     - (first pass)
   * - demux smallest setup or hold margin
     - 60.2 ps (bank 1 hold)
     - 73.8 ps (bank 1 hold)
     - 62.9 ps (bank 0 setup)
     - (first pass)
   * - dac_settle settle_ns
     - (second pass: 80.5)
     - 77.5
     - 53.5
     - 46.5
   * - dac_settle kickback_settled_mv
     - (second pass)
     - 2.71
     - 0.09
     - 0.05

The lower gain moves no DC operating point: the degeneration sits between
the second stage's sources and carries no quiescent current, so the output
common mode and the saturation margin are those of the second pass at every
corner. Peaking at code 7 rises by about 0.15 dB.

What failed at the crossings in this pass:

- **strobe_dly at ss_cold_high** delivers every full-rate code, monotonic,
  with 1047.5 ps of range, but its largest step is 19.8 ps against 16 ps and
  its HS half loses the edge of code 1, so the bench fails there. At ff_wcs
  the largest step is 16.1 ps and the HS duty error 237 ps. Both come from
  the same cause as at ss_cold_low (wcs rhigh at −40 °C in the taps) and
  from the HS duty erosion of doc/failures.rst. Listed with
  crossed_strobe_dly and strobe_dly_hs_duty.
- **dac_settle at ff_wcs** settles to half a step in 77.5 ns, but its
  clocked value sits 2.71 mV from the quiet one (0.05 to 0.09 mV at the
  other crossings run), so the slicers' kickback shifts the taps there. The
  trim is run with the slicers clocking and absorbs a static shift. Listed
  with crossed_dac_settle.

demux keeps every word right with positive margins at the three crossings
it had not run. ss_bcs passes every strobe_dly check.

Summary
-------

Across the five crossings these blocks fail or miss: strobe_dly (the edge of
code 58 lost at ss_cold_low, HS code 1 lost at ss_cold_high, range 461 ps at
ff_hot_low, steps above 16 ps at ss_cold_low, ss_cold_high and ff_wcs),
rx_bias (CTLE current 32.4 µA at ss_cold_low and 77.0 µA at ff_hot_low) and
with it the CTLE (saturation margin −48.5 mV and output common mode 0.674 V
at ff_hot_low, 1.000 V at ss_cold_high), the slicer (445.7 ps at
ss_cold_low), and the dac_settle bench (its 100 ns window at ss_cold_low and
a 2.71 mV kickback shift at ff_wcs). Each stands in signoff/pending with its
figure. pod_driver, pad_rx, strobe_rx, clk_buf, clk_div, demux and the DAC's
steps work at every crossing.
