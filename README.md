# Hydas

Hydas is the read path of one DQ bit of an accelerator's DRAM interface, in the style of GDDR6X: PAM4 at 2 GBd (4 Gb/s per pin) with a forwarded strobe, on IHP SG13G2 1.2 V CMOS. A pseudo-open-drain driver at the DRAM end sends Gray-mapped symbols over a lossy coupled line. The receiver equalises them with a CTLE, samples them with two banks of three StrongARM slicers on the two phases of the strobe, and demultiplexes the decisions to 250 MHz. Each bit's CTLE boost, sampling delay and three thresholds are trained by an integer Nelder-Mead simplex over measured margins, and retrained from the stored codes at idle exit.

```
 DRAM end                channel                     receiver (one DQ bit)
 pod_driver x3 --- coupled RLGC ladder (3 lines) --- pad_rx -- ctle ==+== slicer_bank 0 -- demux x3 --+
  (victim and                                             ^         |     ^ 3 x dac             |
   2 neighbours)                                    rx_bias (vref)  +== slicer_bank 1 -- demux x3 --+--> hydas_byte (RTL)
 pod_driver x2 --- 2 single lines -------- pad_rx x2 -- strobe_rx -- strobe_dly -- clk_buf -- clk_div --> CK250

 hydas_byte, one per byte of eight DQ bits and one strobe
   per bit:  2:1 stage -- PRBS7 checkers -- trim, margin and simplex engines --> BST, six DAC codes, TRIM
   per byte: sequencer (trim, seeds, DLY centring, align, simplex, finish, density, retrain) --> DLY, HS, EN
             registers on clk, read data through a four-entry Gray-pointer FIFO into clk
```

## Results

The training figures below come from one run of .ci/run on a clean clone of commit 5904533 on an 8-core machine (`signoff run signoff/hydas.toml`: the `model` bench and the `dac` deck at tt, ss and ff, the `logic` and `reset` benches once, and the logic fault, which was caught). In that run the `lane` bench was stopped by its 60-minute limit at every corner, so its verdict was SIGNOFF FAIL on the lane's rows alone. The limit is now 100 minutes, and the lane figures come from the runs named under "Lane on transistors".

### Training on the RTL

The `model` bench builds the model from the corner's block benches, trains the Python reference and then hydas_byte (eight bits on the same tables) on it, and compares the two.

| figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|
| trained worst margin, exhaustive search | 19, 19 codes | 16, 16 codes | 19, 19 codes | | model, RTL |
| shortfall against the exhaustive search | 0 % | 0 % | 0 % | 10 % | model, RTL |
| word clocks from reset to trained | 46,580 | 45,972 | 41,108 | 200,000 | RTL |
| trained boost and DLY codes | 2, 32 | 2, 36 | 2, 27 | | RTL |
| RTL results that differ from the reference | 0 | 0 | 0 | 0 | RTL against model |

The `logic` bench runs twelve cases (landed_tt, landed_ff, vref_swing_high, vref_swing_low, boost_trade, low_boost, idle_exit, half_speed, impossible, trim_rail, timeout, reset_mid) and found 0 failed checks. The worst cases at the register defaults are 199,532 word clocks from reset and 39,692 at retrain (limits 200,000 and 40,000), and the measured ones 199,532 (the impossible case, which runs to its time-out) and 29,012 (idle_exit). The `reset` bench found 0 unknown outputs after reset in Icarus. `make rtl` synthesises hydas_byte to 497,016 generic cells with no latch.

### Lane on transistors

These figures come from `signoff sim signoff/hydas.toml lane --corner tt` and `--corner ss` on commit 7d25814, whose lane and logic are those of the run above. The lane at ff was not run on its own in this change.

| figure | tt | ss | limit | source |
|---|---|---|---|---|
| PRBS7 symbol errors, 127 trained symbols compared | 0 | 31 | 0 | transistors, schematic, RTL's codes |
| worst sub-eye height at the slicer inputs (lower, mid, upper) | 80.5 mV (97.6, 99.3, 80.5) | -141.4 mV (46.4, -43.1, -141.4) | 30 mV at ss after extraction | transistors, schematic |
| worst sub-eye width at the slicer inputs | 0.56 UI | 0 UI | 0.30 UI at ss after extraction | transistors, schematic |
| receiver energy, termination excluded | 1.80 pJ/bit | 1.68 pJ/bit | 4 pJ/bit at tt | transistors, schematic |
| model against transistor sub-eye heights | 68.2 % | not defined (a sub-eye is closed) | 20 % | model and transistors |

At ss the trained phase samples the transitions. The lane's eye scan there peaks 0.36 UI before the bank clock's edge, where the model believes it samples the centre, and at that phase the upper sub-eye is only 12.7 mV because the CTLE compresses the top level (doc/eye_ss.png). Both causes are listed in signoff/pending.

| block figure (model bench of the CI run above) | tt | ss | ff |
|---|---|---|---|
| strobe_dly range, largest step | 746 ps, 13.2 ps | 876 ps, 15.4 ps | 549 ps, 9.6 ps |
| strobe_dly delay at code 0, power at code 63 | 1399 ps, 2.16 mW | 1702 ps, 1.89 mW | 1110 ps, 2.45 mW |
| DAC settling to half a step after a full-scale change | 128 ns | 161 ns | 92 ns |
| slicer decision time for 5 mV | 280 ps | 390 ps | 197 ps |

The dac deck of the CI run gave a smallest half-span of 220.9 mV (ss) and a largest step of 3.89 mV (ff), with no step that does not rise.

"Transistors" means the schematics of cells/ simulated in ngspice with the kit's junction areas and estimated wire loads; no layout is extracted yet. A transient run proves no low error rate: the 127 compared symbols are carried in two runs side by side (symbols 0 to 63 and 64 to 126 of the PRBS7 period), each preceded by the 24 symbols before it and followed by 16, and ngspice's devices are silent in transient. The codes that the transistor lane uses come from hydas_byte, simulated in Verilator and trained on the model built from that corner's block benches.


## Blocks

| block | ports | function |
|---|---|---|
| pod_driver | D2 D1 D0 OUT VDDQ VSS | three steered 10 mA segments and a 40 Ω back-termination |
| pad_rx | PAD VTT VDDQ VSS | ESD diodes and 40 Ω rppd termination to VTT |
| rx_bias | EN IBIAS_CTLE IBIAS_STB VREF VDD VDDQ VSS | 50 µA references and VREF = 0.875·VDDQ |
| ctle | IN VREF BST2 BST1 BST0 TRIM IBIAS OUTP OUTN VDD VDDQ VSS | attenuator, degenerated pair with 8 boost codes, second gain stage |
| strobe_rx | INP INN IBIAS EN CKP CKN VDD VDDQ VSS | strobe receiver with crossed CMOS converters |
| strobe_dly | CKP_IN CKN_IN DLY5..DLY0 HS CKP CKN VDD VSS | trained delay of both strobe phases |
| clk_buf | CKP_IN CKN_IN EN CLK0 CLK1 CKD VDD VSS | bank clocks and divider clock, gated by EN |
| clk_div | CKD RSTB CK500 CK250 VDD VSS | divide by 2 and 4 |
| slicer_bank | INP INN VTH2..0 VMID2..0 CLK Q2..0 VDD VSS | three StrongARM slicers with SR latches |
| dac | CODE6..CODE0 VTH VMID VLOW VHIGH VDD VSS | two-stage segmented rhigh threshold DAC; VLOW and VHIGH are the taps 48 codes either side of VMID, unused in the lane |
| demux | D RCK CK500 CK250 Q3..Q0 VDD VSS | retiming flip-flop on CLK1 and 1:4 demux |

The leaf blocks are xschem schematics in cells/, the lane above them is SPICE in lane/ (channel model, DRAM end and receiver hierarchy), and the benches are ngspice decks in benches/, driven by Tcl scripts. The model and the measurement code are Python in model/, with their tests in tests/.

## Logic

hydas_byte (rtl/) trains the eight bits of a byte at once: it trims each slicer's offset through its DAC, seeds the thresholds from decision densities, centres the strobe delay on a window common to both banks and every bit, aligns the words, runs one integer Nelder-Mead simplex per bit over the boost and three thresholds with an adaptive mask, and finishes by searching the delay and boost around the result with every slicer at the middle of its own passing span. At idle exit it retrains from the stored codes. The Python reference of the same sequence is model/training.py, with the same integer arithmetic and word-clock accounting. The registers are listed in doc/registers.rst.

The logic testbench (benches/logic.tcl) runs hydas_byte in Verilator against a stand-in that answers its codes with slicer decisions from the model's tables, applying the threshold DAC's measured settling, and compares every code, margin, status bit and word-clock count with the reference. Its cases are written by tb/cases.py.

## Running

Two commands do all the work on a fresh machine, from the project's root. Each first installs what it uses (Debian and Python packages) and checks for the tools that the machine must have.

| command | what it does |
|---|---|
| `make lane` | builds the netlists from the schematics and runs the whole lane at the typical corner: every block bench, the step responses, the model, the RTL trained on the model, then the transistor lane with the RTL's codes |
| `make test` | builds the netlists, synthesises the logic (`make rtl`), runs the unit tests and the logic shell tests, then `signoff run` on each configuration in signoff/ |

The machine must have ngspice, xschem, Yosys with read_slang, Icarus Verilog, Verilator, the IHP SG13G2 kit under $PDK_ROOT and `signoff`. The sign-off command `signoff` is a tool that the project needs and does not contain; only SIGNOFF PASS on the last line of its output is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which .ci/run prints.

A single block bench runs with `tclsh benches/sim.tcl benches/NAME.sp -corner tt`, and the logic testbench with `tclsh benches/logic.tcl` (or `tclsh benches/logic.tcl CASE ...`). `make crossed` runs every block's bench at the corners that the specification's ranges allow beyond the locked ones (doc/crossed_corners.rst); it is not part of `make test`.

## Documents

doc/design_review.rst holds the reviews of the plan and of later changes with the tests that cover each finding, doc/failures.rst the design failures met on the way, doc/registers.rst the logic's registers, and doc/*.png the plots (channel loss, the eyes at the slicer inputs at tt and ss from the lane runs named above, and the training trace of the reference at tt), written by benches/plot_*.py.
