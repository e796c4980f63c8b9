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

RESULTS_PLACEHOLDER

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

A single block bench runs with `tclsh benches/sim.tcl benches/NAME.sp -corner tt`, and the logic testbench with `tclsh benches/logic.tcl` (or `tclsh benches/logic.tcl CASE ...`).

## Documents

doc/design_review.rst holds the reviews of the plan and of later changes with the tests that cover each finding, doc/failures.rst the design failures met on the way, doc/registers.rst the logic's registers, and doc/*.png the plots (channel loss, eye at the slicer inputs, training trace).
