Hydas lane: PRBS7 PAM4 through DRAM end, channel and receiver
.include lane/channel.spice
.include lane/dram_end.spice
.include lane/receiver.spice
.include sources.spice
.include codes.spice

* supplies, termination apart from the receiver
vdd vdd 0 {vdd}
vddq_rx vddq_rx 0 {vddq}
vtt vtt 0 {vddq}
vddq_tx vddq_tx 0 {vddq}

* controls from the logic
ven en_source 0 {vdd}
ren en_source en 1k
vtrim trim 0 0
vhs hs 0 0
vrstb rstb_source 0 pwl(0 0 1.5n 0 1.55n {vdd})
rrstb rstb_source rstb 1k

xdram v2 v1 v0 a2 a1 a0 b2 b1 b0 sp sn dq stbp stbn vddq_tx 0 hydas_dram_end
xrx dq stbp stbn vtt vdd vddq_rx 0 en trim rstb hs
+ bst2 bst1 bst0 dly5 dly4 dly3 dly2 dly1 dly0
+ c00_6 c00_5 c00_4 c00_3 c00_2 c00_1 c00_0
+ c01_6 c01_5 c01_4 c01_3 c01_2 c01_1 c01_0
+ c02_6 c02_5 c02_4 c02_3 c02_2 c02_1 c02_0
+ c10_6 c10_5 c10_4 c10_3 c10_2 c10_1 c10_0
+ c11_6 c11_5 c11_4 c11_3 c11_2 c11_1 c11_0
+ c12_6 c12_5 c12_4 c12_3 c12_2 c12_1 c12_0
+ q00_3 q00_2 q00_1 q00_0
+ q01_3 q01_2 q01_1 q01_0
+ q02_3 q02_2 q02_1 q02_0
+ q10_3 q10_2 q10_1 q10_0
+ q11_3 q11_2 q11_1 q11_0
+ q12_3 q12_2 q12_1 q12_0
+ ck250 outp outn clk0 clk1 hydas_rx

* only what the check, the eye and the energy read
.save v(outp) v(outn) v(clk0) v(clk1) v(ck250) i(vdd) i(vddq_rx)
.save v(q00_3) v(q00_2) v(q00_1) v(q00_0) v(q01_3) v(q01_2) v(q01_1) v(q01_0) v(q02_3) v(q02_2) v(q02_1) v(q02_0) v(q10_3) v(q10_2) v(q10_1) v(q10_0) v(q11_3) v(q11_2) v(q11_1) v(q11_0) v(q12_3) v(q12_2) v(q12_1) v(q12_0)

* the DAC trees' isolated nodes make gmin stepping fail at most corners after
* about 140 CPU seconds, and source stepping then finds the same point alone
.option gminsteps=0

* steps of at most 25 ps, against 10 ps, move no decision and read the
* sub-eyes up to 0.85 mV low at tt and 1.41 mV low at ss
.tran 10p {tstop} 0 25p
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
let vdiff = v(outp) - v(outn)
let idd = -i(vdd)
let iddq = -i(vddq_rx)
wrdata lane.txt vdiff v(clk0) v(clk1) v(ck250) idd iddq v(q00_3) v(q00_2) v(q00_1) v(q00_0) v(q01_3) v(q01_2) v(q01_1) v(q01_0) v(q02_3) v(q02_2) v(q02_1) v(q02_0) v(q10_3) v(q10_2) v(q10_1) v(q10_0) v(q11_3) v(q11_2) v(q11_1) v(q11_0) v(q12_3) v(q12_2) v(q12_1) v(q12_0)
.endc
.end
