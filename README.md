# Hydas

Hydas is the read path of one DQ bit of an accelerator's DRAM interface, in the style of GDDR6X: PAM4 at 2 GBd (4 Gb/s per pin) with a forwarded strobe, on IHP SG13G2 1.2 V CMOS. A pseudo-open-drain driver at the DRAM end sends Gray-mapped symbols over a lossy coupled line. The receiver equalises them with a CTLE, samples them with two banks of three StrongARM slicers on the two phases of the strobe, and demultiplexes the decisions to 250 MHz. Each bit's CTLE boost, sampling delay and three thresholds are trained by an integer Nelder-Mead simplex over measured margins, and retrained from the stored codes at idle exit.

```
 DRAM end                channel                     receiver (one DQ bit)
 pod_driver x3 --- coupled RLGC ladder (3 lines) --- pad_rx -- ctle ==+== slicer_bank 0 -- demux x3 --> Q0x[3:0]
  (victim and                                             ^         |     ^ 3 x dac
   2 neighbours)                                    rx_bias (vref)  +== slicer_bank 1 -- demux x3 --> Q1x[3:0]
 pod_driver x2 --- 2 single lines -------- pad_rx x2 -- strobe_rx -- strobe_dly -- clk_buf -- clk_div --> CK250
```

## Results

All figures below come from one run of `signoff run signoff/hydas.toml` by .ci/run on a clean clone of commit fd7bee6 on an 8-core machine: the `lane` bench at tt and ff and the `dac` deck at every corner. Its verdict was SIGNOFF OPEN, with 6 of 25 rows met and every other row in signoff/pending.

| figure | tt | ff | limit | source |
|---|---|---|---|---|
| PRBS7 symbol errors, 127 trained symbols compared | 0 | 0 | 0 | transistors, schematic |
| worst sub-eye height at the slicer inputs (lower, mid, upper) | 92.8 mV (92.8, 105.9, 107.6) | 124.9 mV | 30 mV at ss after extraction | transistors, schematic |
| worst sub-eye width at the slicer inputs | 0.50 UI | 0.57 UI | 0.30 UI at ss after extraction | transistors, schematic |
| receiver energy, termination excluded | 1.76 pJ/bit | 1.97 pJ/bit | 4 pJ/bit at tt | transistors, schematic |
| model against transistor sub-eye heights | 34.5 % | 23.6 % | 20 % | model and transistors |
| trained worst margin against the exhaustive search | 16 and 19 codes (15.8 % short) | 5.3 % short | 10 % (for the RTL) | model |
| word clocks from reset to trained | 28,896 | 33,996 | 200,000 (for the RTL) | model |

| block figure (lane bench, tt) | value |
|---|---|
| POD swing | 604 mV |
| pad capacitance at the mid level | 54.8 fF |
| channel S21 at 1 GHz, bare line | −7.00 dB |
| channel pulse against the inverse FFT of S21 | 0.010 % of the peak |
| peak crosstalk at the victim's pad, victim quiet | 1.85 mV |
| end capacitance at the receiver, pad and model | 199.8 fF |
| CTLE DC gain, peaking at 1 GHz for codes 0 and 7 | 0.79, 0.25 dB and 7.34 dB |
| strobe_rx duty-cycle error | 0.56 ps |
| strobe_dly range, largest step, non-monotonic steps | 829 ps, 15.5 ps, 0 |
| clk_buf skew between CLK0 and CLK1 | 0.09 ps |
| slicer decision time for 5 mV, offset of the mid slicer | 280 ps, −0.21 mV |
| DAC half-span, largest step (dac deck, worst corner) | 220.9 mV at ss, 3.89 mV at ff |
| demux setup margin of bank 0, hold margin of bank 1 | 71 ps, 66 ps |

At ss the lane bench stopped in the strobe_dly block bench, whose 1 GBd (HS) measurement fell outside its window, so no lane figure was printed at ss in that run. The trained codes at tt were boost 3, DLY 37 and threshold codes from the model's training.

"Transistors" means the schematics of cells/ simulated in ngspice with the kit's junction areas and estimated wire loads; no layout is extracted yet. A transient run proves no low error rate: the 127 compared symbols are carried in two runs side by side (symbols 0 to 63 and 64 to 126 of the PRBS7 period), each preceded by the 24 symbols before it and followed by 16, and ngspice's devices are silent in transient.

The codes that the transistor lane uses come from the Python training sequence in model/training.py, run on the model built from that corner's block benches. The SystemVerilog logic that will run the same sequence is not built yet, so these codes do not come from RTL.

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
| dac | CODE6..CODE0 VTH VMID VDD VSS | two-stage segmented rhigh threshold DAC |
| demux | D RCK CK500 CK250 Q3..Q0 VDD VSS | retiming flip-flop on CLK1 and 1:4 demux |

The leaf blocks are xschem schematics in cells/, the lane above them is SPICE in lane/ (channel model, DRAM end and receiver hierarchy), and the benches are ngspice decks in benches/, driven by Tcl scripts. The model and the measurement code are Python in model/, with their tests in tests/.

## Running

Two commands do all the work on a fresh machine, from the project's root:

| command | what it does |
|---|---|
| `make lane` | builds the netlists from the schematics and runs the whole lane at the typical corner: every block bench, the step responses, the model's training, then the transistor lane with the trained codes |
| `make test` | builds the netlists, runs the unit tests, then `signoff run` on each configuration in signoff/ |

Both need the tools that .ci/run installs or expects: ngspice, xschem, Tcl, Python 3 with NumPy, Matplotlib and pytest, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`. The sign-off command `signoff` is a tool that the project needs and does not contain; only SIGNOFF PASS on the last line of its output is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which .ci/run prints.

A single block bench runs with `tclsh benches/sim.tcl benches/NAME.sp -corner tt`.

## Documents

doc/design_review.rst holds the review of the plan and the tests that cover each finding, doc/failures.rst the design failures met on the way, and doc/*.png the plots (channel loss, eye at the slicer inputs, training trace).
