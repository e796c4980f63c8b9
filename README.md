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

Every figure below comes from one run of .ci/run on a clean clone of commit 23b5026 on an 8-core machine with an empty HOME, which ran for 29.1 minutes (1,745 s) and used 172.3 CPU minutes, both as .ci/run printed them (`signoff run signoff/hydas.toml`: the `lane`, `model`, `dac`, `dac_settle` and `strobe_dly` benches at tt, ss and ff, the `retrain` bench at ss, the `trim` bench over ten mismatch samples at tt, the `logic` and `reset` benches once, and three faults). Its spec group passed 24 of 32 items. The eight that failed (the 1 GBd lane, the six flow rows and the ss eye peak) stand in signoff/pending, and its faults check caught all three faults. Every bench simulated all that it read. "Transistors" means the schematics of cells/ simulated in ngspice with the kit's junction areas and estimated wire loads; no layout is extracted yet, so the rows that the specification judges after extraction are met on the schematic only. What is not met stands in signoff/pending.

### Lane on transistors

| figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|
| PRBS7 symbol errors, 127 trained symbols compared | 0 | 0 | 0 | 0 | transistors, RTL's codes |
| worst sub-eye height at the slicer inputs (lower, mid, upper) | 66.3 mV (66.3, 71.5, 73.3) | 50.2 mV (50.2, 55.0, 59.0) | 68.7 mV (68.7, 75.4, 80.5) | 30 mV at ss | transistors |
| worst sub-eye width at the slicer inputs | 0.63 UI | 0.57 UI | 0.59 UI | 0.30 UI at ss | transistors |
| receiver energy, termination excluded | 1.90 pJ/bit | 1.84 pJ/bit | 2.14 pJ/bit | 4 pJ/bit at tt | transistors |
| model against transistor sub-eye heights | 7.4 % | 16.9 % | 13.1 % | 20 % | model and transistors |
| eye scan's peak from the trained instant | 0 ps (0 steps) | −40 ps (3.1 steps), unmet | −20 ps (2.3 steps) | 1 DLY step at ss | transistors |
| trained boost and DLY codes | 2, 21 | 2, 58 | 3, 15 | | RTL |

The sub-eye width is the span of sampling phases, around the trained instant, over which the sub-eye is open at some threshold (its vertical opening at each phase above zero), so it is wider than the opening at the one threshold that a slicer is trained to.

A transient run proves no low error rate: the 127 compared symbols are carried in two runs side by side (symbols 0 to 63 and 64 to 126 of the PRBS7 period), each preceded by the 24 symbols before it and followed by 16, and ngspice's devices are silent in transient. The codes that the transistor lane uses come from hydas_byte, simulated in Verilator and trained on the model built from that corner's block benches. At ss the training takes the eye one UI after the one that its centring sweep centres on (DLY 58), where the exhaustive search finds its best margin. The lane's eye scan there peaks 40 ps before the trained instant, on a flat top 3.3 mV above the trained instant's 50.2 mV, because the model puts that eye 30 ps later than the lane does; the analysis stands in signoff/pending (eye_peak_ss). doc/margin_ss.png sets the lane's eye scan at ss beside the model's sub-eye heights at every DLY code of the trained boost, and doc/eye_tt.png and doc/eye_ss.png show the slicer inputs around every sampling instant (the bank clock's edge plus the slicers' aperture, as the lane bench judges them), all from the run above.

### Training on the RTL

| figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|
| shortfall against the exhaustive search (exhaustive worst margin) | 0 % (10 codes) | 0 % (8 codes) | 0 % (10 codes) | 10 % | model, RTL |
| word clocks from reset to trained | 62,996 | 58,132 | 57,524 | 200,000 | RTL |
| RTL results that differ from the reference | 0 | 0 | 0 | 0 | RTL against model |
| failing codes outside the DAC, swing ±15 %, VREF ±25 mV, offsets ±30 mV | 0 | 0 | 0 | 0 at ss | model |

The `logic` bench runs fourteen cases and found 0 failed checks, among them a byte whose better eye lies one UI after the widest clean run (later_eye) and one whose later eye is cut off by the line's last code and split by a dirty code (cut_eye). The worst cases at the register defaults (time-outs of 266 evaluations from reset and 39 at retrain) are 199,532 word clocks from reset and 34,484 measured at retrain, against budgets of 199,532 and 39,692 (limits 200,000 and 40,000). The `reset` bench found 0 unknown outputs after reset in Icarus. The `retrain` bench trains the RTL at ss, 1.26 V and -40 °C and retrains it at ss after idle. It trained to DLY 52 at entry and retrained to DLY 58 at exit with 8 codes, 0 % short of the exhaustive search, in 27,796 word clocks (limits 10 % and 40,000), with 0 RTL results that differ from the reference. The reach case leaves 2 failing codes at the entry condition, which is listed in signoff/pending, and none at the exit.

The exhaustive margin at ss is 8 codes in this run and was 9 in the model bench runs of the same day that read the delay line's 64-code run: it turns on fractions of a picosecond of the line's table near DLY 58 (doc/bench_cost.rst, Delay line from its bit weights), and the training reaches it either way.

### Block figures

| figure | tt | ss | ff | limit or budget | bench |
|---|---|---|---|---|---|
| residual offset after trim, worst of ten samples (raw offset beside it) | 3.37 mV (42.8 mV) | | | 12 mV | trim |
| DAC half-span, largest step, steps that do not rise | | 221.0 mV at ss, 3.90 mV at ff, 0 | | 180 mV, 4 mV, 0 | dac |
| DAC settling to half a step with the slicers clocking | 69.5 ns | 73.5 ns | 61.5 ns | 176 ns (probe wait) | dac_settle |
| CTLE DC gain from the pad | 0.398 | 0.383 | 0.420 | | ctle (lane) |
| CTLE saturation margin | 151.0 mV | 82.0 mV | 150.8 mV | 50 mV | ctle (lane) |
| slicer decision for 5 mV at the CTLE's output common mode, demux cells as the load | 247.3 ps | 339.9 ps | 170.1 ps | 350 ps | slicer (lane) |
| slicer aperture after the clock's 50 % crossing | 15.8 ps | 24.4 ps | 10.0 ps | | slicer_aperture (lane) |
| delay line range, largest step, steps that do not rise | 744.7 ps, 13.3 ps, 0 | 873.8 ps, 17.4 ps, 0 | 548.5 ps, 9.6 ps, 0 | at least 500 ps, 16 ps at ss (plan), 0 | strobe_dly |
| delay line duty error in HS, read at start-up | 25.8 ps | 406.2 ps | 24.8 ps | 25 ps (plan) | strobe_dly |
| POD driver rise-fall skew | -0.3 ps | 1.1 ps | -0.6 ps | | pod_driver (make blocks, doc/blocks.rst) |

Over the ten mismatch samples the worst raw offset of the whole path (CTLE and slicer) in each sample is 29.9 to 76.2 mV, and the trim leaves the worst slicer of each sample 1.93 to 3.37 mV from its zero. The model and the logic's stand-in take each slicer's threshold from the slicer_table bench, which finds the flip at nine DAC codes with the data pair at the CTLE's output common mode. The model's delay line table is built from nine codes of the line (doc/bench_cost.rst), and the full 64-code run with its HS part is the `strobe_dly` bench. In that run the line's steps at ss reach 17.4 ps against the plan's 16 ps, and its HS duty error, which the bench reads at start-up, is 406 ps at ss; both stand in signoff/pending with the delay line's own work. The threshold DAC has taps 48 codes either side of its centre (VLOW, VHIGH) that were tried as the outer slicers' references; the lane leaves them unused, for the reasons in doc/failures.rst. The blocks were also run outside CI at the crossings that the specification's ranges allow (doc/crossed_corners.rst).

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

hydas_byte (rtl/) trains the eight bits of a byte at once: it trims each slicer's offset through its DAC, seeds the thresholds from decision densities, centres the strobe delay on a window common to both banks and every bit, aligns the words, runs one integer Nelder-Mead simplex per bit over the boost and three thresholds with an adaptive mask, and finishes by searching the delay and boost around the result, in the eye that the centring sweep chose and in the widest other eye one UI away, with every slicer at the middle of its own passing span. At idle exit it retrains from the stored codes. The Python reference of the same sequence is model/training.py, with the same integer arithmetic and word-clock accounting. The registers, and the pins of hydas_rx that each port of hydas_byte meets, are listed in doc/registers.rst.

The logic testbench (benches/logic.tcl) runs hydas_byte in Verilator against a stand-in that answers its codes with slicer decisions from the model's tables, applying the threshold DAC's measured settling, and compares every code, margin, status bit and word-clock count with the reference. Its cases are written by tb/cases.py.

## Running

Two commands do all the work on a fresh machine, from the project's root. Each first installs what it uses (Debian and Python packages) and checks for the tools that the machine must have.

| command | what it does |
|---|---|
| `make lane` | builds the netlists from the schematics and runs the whole lane at the typical corner: the block benches that the model reads, the step responses, the model, the RTL trained on the model, then the transistor lane with the RTL's codes |
| `make test` | builds the netlists, synthesises the logic (`make rtl`), runs the unit tests and the logic shell tests, then `signoff run` on each configuration in signoff/ |

The machine must have ngspice, xschem, Yosys with read_slang, Icarus Verilog, Verilator, the IHP SG13G2 kit under $PDK_ROOT and `signoff`. The sign-off command `signoff` is a tool that the project needs and does not contain; only SIGNOFF PASS on the last line of its output is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which .ci/run prints.

A single block bench runs with `tclsh benches/sim.tcl benches/NAME.sp -corner tt`, and the logic testbench with `tclsh benches/logic.tcl` (or `tclsh benches/logic.tcl CASE ...`). `make crossed` runs every block's bench at the corners that the specification's ranges allow beyond the locked ones (doc/crossed_corners.rst), and `make blocks` runs the same benches at tt, ss and ff; neither is part of `make test`.

Every bench simulates all that it reads, and no run is kept for another bench or a later run. Each command bench prints `cpu_s`, the CPU seconds of its own simulations and scripts (its process and every child that it waited for), at each corner and sample, and .ci/run prints its wall time and the CPU minutes of everything that it ran.

## Documents

doc/design_review.rst holds the reviews of the plan and of later changes with the tests that cover each finding, doc/failures.rst the design failures met on the way, doc/bench_cost.rst the benches' CPU budgets and the comparison runs behind every change of a deck's accuracy, doc/blocks.rst the figures of each block's own bench at tt, ss and ff (generated by benches/blocks_doc.py), doc/registers.rst the logic's registers, and doc/*.png the plots (channel loss, and, from the CI run named above, the eyes at the slicer inputs at tt and ss, the margin scan at ss and the training trace of the reference at tt), written by benches/plot_*.py.
