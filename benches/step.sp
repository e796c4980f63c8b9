Hydas data path step responses: victim, then each neighbour, clocks stopped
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

* symbol 0 to 3: all three segments turn off at each launch
vvictim victim_source 0 pwl(0 {vdd} {tvictim} {vdd} {tvictim+40p} 0)
rvictim victim_source victim 100
vleft left_source 0 pwl(0 {vdd} {tleft} {vdd} {tleft+40p} 0)
rleft left_source left 100
vright right_source 0 pwl(0 {vdd} {tright} {vdd} {tright+40p} 0)
rright right_source right 100

xdram victim victim victim left left left right right right dq vddq_tx 0 hydas_dram_dq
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

.tran 10p {tstop}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
let vdiff = v(outp) - v(outn)
wrdata step.txt vdiff v(dq)
.endc
.end
