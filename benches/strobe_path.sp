Hydas clock path: strobe through DRAM end, lines, pads and clock path to CLK0
.include lane/channel.spice
.include lane/dram_end.spice
.include lane/receiver.spice
.include codes.spice

vdd vdd 0 {vdd}
vddq_rx vddq_rx 0 {vddq}
vtt vtt 0 {vddq}
vddq_tx vddq_tx 0 {vddq}
ven en 0 {vdd}
vhs hs 0 0
vrstb rstb_source 0 pwl(0 0 1.5n 0 1.55n {vdd})
rrstb rstb_source rstb 1k

* strobe toggling every UI from tlaunch, SP starting to fall at tlaunch as in
* the lane
vsp sp_source 0 pulse({vdd} 0 {tlaunch} 40p 40p 460p 1n)
rsp sp_source sp 100
vsn sn_source 0 pulse(0 {vdd} {tlaunch} 40p 40p 460p 1n)
rsn sn_source sn 100

xdram sp sn stbp stbn vddq_tx 0 hydas_dram_strobe
xbias en ibias_ctle ibias_stb vref vdd vddq_rx 0 rx_bias
xclock stbp stbn vtt ibias_stb en hs rstb dly5 dly4 dly3 dly2 dly1 dly0
+ clk0 clk1 ck500 ck250 vdd vddq_rx 0 hydas_rx_clock

* the clock path's loads as in the lane: both slicer banks and the six demuxes,
* the banks' data pair held at the CTLE's output common mode and their
* thresholds at the DAC's centre, since neither moves a clock edge
.param vcm={vdd < 1.17 ? 0.76 : vdd > 1.23 ? 0.93 : 0.86}
vdatap outp 0 {vcm}
vdatan outn 0 {vcm}
vvmid vmid 0 {0.7*vdd}
xbank0 outp outn vmid vmid vmid vmid vmid vmid clk0 d02 d01 d00 vdd 0 slicer_bank
xbank1 outp outn vmid vmid vmid vmid vmid vmid clk1 d12 d11 d10 vdd 0 slicer_bank
xdemux d02 d01 d00 d12 d11 d10 clk1 ck500 ck250
+ q00_3 q00_2 q00_1 q00_0 q01_3 q01_2 q01_1 q01_0 q02_3 q02_2 q02_1 q02_0
+ q10_3 q10_2 q10_1 q10_0 q11_3 q11_2 q11_1 q11_0 q12_3 q12_2 q12_1 q12_0
+ vdd 0 hydas_rx_demux

* only what the model reads
.save v(clk0) v(clk1) v(sp) v(stbp) v(stbn)
.tran 10p {tstop}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata strobe.txt v(clk0) v(clk1) v(sp) v(stbp) v(stbn)
.endc
.end
