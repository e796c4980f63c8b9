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

RESULTS_TABLE

Every figure above names the run that made it. "Transistors" means the schematics of cells/ simulated in ngspice with the kit's junction areas and estimated wire loads; no layout is extracted yet. A transient run proves no low error rate: the lane carries 167 symbols, of which 127 are compared, and ngspice's devices are silent in transient.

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
