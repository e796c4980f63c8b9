Hydas data path step responses: victim, each neighbour, then the victim falling, clocks stopped
.include lane/channel.spice
.include lane/dram_end.spice
.include lane/receiver.spice
.include codes.spice

vdd vdd 0 {vdd}
vddq_rx vddq_rx 0 {vddq}
vtt vtt 0 {vddq}
vddq_tx vddq_tx 0 {vddq}
ven en 0 {vdd}
vtrim trim 0 0
vhs hs 0 0

* symbol 0 to 3 at each launch and the victim back to 0 at tfall, every
* segment from its own source as in the lane, since a shared source slows the edges
vv2 v2_source 0 pwl(0 {vdd} {tvictim} {vdd} {tvictim+40p} 0 {tfall} 0 {tfall+40p} {vdd})
rv2 v2_source v2 100
vv1 v1_source 0 pwl(0 {vdd} {tvictim} {vdd} {tvictim+40p} 0 {tfall} 0 {tfall+40p} {vdd})
rv1 v1_source v1 100
vv0 v0_source 0 pwl(0 {vdd} {tvictim} {vdd} {tvictim+40p} 0 {tfall} 0 {tfall+40p} {vdd})
rv0 v0_source v0 100
va2 a2_source 0 pwl(0 {vdd} {tleft} {vdd} {tleft+40p} 0)
ra2 a2_source a2 100
va1 a1_source 0 pwl(0 {vdd} {tleft} {vdd} {tleft+40p} 0)
ra1 a1_source a1 100
va0 a0_source 0 pwl(0 {vdd} {tleft} {vdd} {tleft+40p} 0)
ra0 a0_source a0 100
vb2 b2_source 0 pwl(0 {vdd} {tright} {vdd} {tright+40p} 0)
rb2 b2_source b2 100
vb1 b1_source 0 pwl(0 {vdd} {tright} {vdd} {tright+40p} 0)
rb1 b1_source b1 100
vb0 b0_source 0 pwl(0 {vdd} {tright} {vdd} {tright+40p} 0)
rb0 b0_source b0 100

xdram v2 v1 v0 a2 a1 a0 b2 b1 b0 dq vddq_tx 0 hydas_dram_dq
xbias en ibias_ctle ibias_stb vref vdd vddq_rx 0 rx_bias
xpad dq vtt vddq_rx 0 pad_rx
xctle dq vref bst2 bst1 bst0 trim ibias_ctle outp outn vdd vddq_rx 0 ctle
xwire_outp outp 0 cparasitic c=12f
xwire_outn outn 0 cparasitic c=12f

* both slicer banks load the CTLE, clocks stopped; their thresholds do not
* reach the data inputs, so the DACs are left out to save time
vvmid vmid 0 {0.7*vdd}
vvth vth 0 {0.7*vdd}
xbank0 outp outn vth vth vth vmid vmid vmid 0 d02 d01 d00 vdd 0 slicer_bank
xbank1 outp outn vth vth vth vmid vmid vmid 0 d12 d11 d10 vdd 0 slicer_bank

* only what the model reads
.save v(outp) v(outn) v(dq)

* steps of at most 20 ps, against 10 ps, move no trained code; at 25 ps
* the DLY code moves by one
.tran 10p {tstop} 0 20p
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
let vdiff = v(outp) - v(outn)
wrdata step.txt vdiff v(dq)
.endc
.end
