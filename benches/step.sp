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

* strobe parked: STBP high, STBN low
vsp sp 0 0
vsn sn 0 {vdd}

xdram victim victim victim left left left right right right sp sn dq stbp stbn vddq_tx 0 hydas_dram_end
xbias en ibias_ctle ibias_stb vref vdd vddq_rx 0 rx_bias
xdata dq vtt vref ibias_ctle trim bst2 bst1 bst0
+ c00_6 c00_5 c00_4 c00_3 c00_2 c00_1 c00_0
+ c01_6 c01_5 c01_4 c01_3 c01_2 c01_1 c01_0
+ c02_6 c02_5 c02_4 c02_3 c02_2 c02_1 c02_0
+ c10_6 c10_5 c10_4 c10_3 c10_2 c10_1 c10_0
+ c11_6 c11_5 c11_4 c11_3 c11_2 c11_1 c11_0
+ c12_6 c12_5 c12_4 c12_3 c12_2 c12_1 c12_0
+ 0 0 d02 d01 d00 d12 d11 d10 outp outn vdd vddq_rx 0 hydas_rx_data

* strobe legs end in their pads
xpadp stbp vtt vddq_rx 0 pad_rx
xpadn stbn vtt vddq_rx 0 pad_rx

.tran 1p {tstop}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
let vdiff = v(outp) - v(outn)
wrdata step.txt vdiff v(dq)
meas tran base_mv find vdiff at={tvictim-0.1n}
meas tran final_mv find vdiff at={tleft-0.1n}
let swing = (final_mv - base_mv) * 1000
echo "step_swing_mv = $&swing"
.endc
.end
