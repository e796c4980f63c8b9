ctle: pad levels, static transfer, dc gain, peaking per boost code, pin load, trim and step settling
* separate supplies so that the ctle's own power can be read
vdd_ctle vdd_ctle 0 {vdd}
vddq_ctle vddq_ctle 0 {vddq}
vdd_bias vdd_bias 0 {vdd}
vddq_bias vddq_bias 0 {vddq}
vtt vtt 0 {vddq}
vddq_pad vddq_pad 0 {vddq}
ven en 0 {vdd}
xbias en ibias ibias_stb vref vdd_bias vddq_bias 0 rx_bias
xstb_diode ibias_stb ibias_stb 0 0 sg13_lv_nmos w=16u l=0.5u ng=1 m=1

* pad: 40 ohm Thevenin source into pad_rx, which terminates to VTT
* the dc sweep finds the vsweep settings for each pad level
vbase drive_base 0 {vddq - 1.5}
vsweep drive_sweep drive_base dc 0.9 ac 1
vstep drive drive_sweep pwl 0 0 2n 0 2.05n 1.2
rsource drive in 40
xpad in vtt vddq_pad 0 pad_rx
vprobe in in_ctle 0

* control inputs, static
vbst2 bst2 0 0
vbst1 bst1 0 0
vbst0 bst0 0 0
vtrim trim 0 0

xctle in_ctle vref bst2 bst1 bst0 trim ibias outp outn vdd_ctle vddq_ctle 0 ctle

* both slicer banks as the load, clocks parked low, thresholds at 0.70 vdd
vdd_load vdd_load 0 {vdd}
vclk_load clk_load 0 0
vth_load vth_load 0 {0.7*vdd}
xbank0 outp outn vth_load vth_load vth_load vth_load vth_load vth_load clk_load q02 q01 q00 vdd_load 0 slicer_bank
xbank1 outp outn vth_load vth_load vth_load vth_load vth_load vth_load clk_load q12 q11 q10 vdd_load 0 slicer_bank
xwirep outp 0 cparasitic c=12f
xwiren outn 0 cparasitic c=12f

.control
* pad levels of this corner
op
let vddv = v(vdd_ctle)
set high = "$&vddv"
let pad = v(vddq_ctle) - 0.6
set pad0 = "$&pad"
let pad = v(vddq_ctle) - 0.4
set pad1 = "$&pad"
let pad = v(vddq_ctle) - 0.2
set pad2 = "$&pad"
let pad = v(vddq_ctle)
set pad3 = "$&pad"
let pad = v(vddq_ctle) - 0.3
set padmid = "$&pad"
let pad = v(vddq_ctle) - 0.69
set padlow = "$&pad"

* pad levels at dc, code 0
dc vsweep 0 1.6 0.005
let diff = v(outp)-v(outn)
meas dc level0 find diff when v(in)=$pad0
meas dc level1 find diff when v(in)=$pad1
meas dc level2 find diff when v(in)=$pad2
meas dc level3 find diff when v(in)=$pad3
let level0_mv = level0*1e3
let level1_mv = level1*1e3
let level2_mv = level2*1e3
let level3_mv = level3*1e3
let dc_gain = (level3-level0)/0.6
let steps = vector(3)
let steps[0] = level1-level0
let steps[1] = level2-level1
let steps[2] = level3-level2
let step_mean = mean(steps)
let widest = vecmax(steps)/step_mean
let narrowest = vecmin(steps)/step_mean
if abs(widest-1) > abs(narrowest-1)
  let linearity = widest
else
  let linearity = narrowest
end
echo "level0_mv = $&level0_mv"
echo "level1_mv = $&level1_mv"
echo "level2_mv = $&level2_mv"
echo "level3_mv = $&level3_mv"
echo "dc_gain = $&dc_gain"
echo "linearity = $&linearity"

* static transfer at code 0 for the model
let k = 0
while k < 21
  let pad = $pad3 - 0.7 + 0.035*k
  set static_pad = "$&pad"
  set index = "$&k"
  * a failed meas keeps the old value, so a sentinel marks a point not found
  let static_out_$index = 1e9
  meas dc static_out_$index find diff when v(in)=$static_pad
  if static_out_$index > 1e8
    echo "Error: static transfer point $index not found"
    quit 1
  end
  let static_pad_mv = (0.035*k - 0.7)*1e3
  let static_out_mv = static_out_$index*1e3
  echo "static_pad_mv_$index = $&static_pad_mv"
  echo "static_out_mv_$index = $&static_out_mv"
  let k = k + 1
end

meas dc sweep_level0 find v-sweep when v(in)=$pad0
meas dc sweep_mid find v-sweep when v(in)=$padmid
meas dc sweep_top find v-sweep when v(in)=$pad3
meas dc sweep_low find v-sweep when v(in)=$padlow
set sweep_level0 = "$&sweep_level0"
set sweep_mid = "$&sweep_mid"
set sweep_top = "$&sweep_top"
set sweep_low = "$&sweep_low"

* operating point at the mid level
alter vsweep dc=$sweep_mid
op
let out_cm_v = (v(outp)+v(outn))/2
let power_mw = -(i(vdd_ctle)*v(vdd_ctle) + i(vddq_ctle)*v(vddq_ctle))*1e3
echo "out_cm_v = $&out_cm_v"
echo "power_mw = $&power_mw"


* saturation margin, vds - vdsat of every amplifying device, at VDDQ and at VDDQ - 0.69 V
alter vsweep dc=$sweep_top
op
let margin = vector(9)
let margin[0] = @n.xctle.xmsignal.nsg13_lv_nmos[vds] - @n.xctle.xmsignal.nsg13_lv_nmos[vdss]
let margin[1] = @n.xctle.xmreference.nsg13_lv_nmos[vds] - @n.xctle.xmreference.nsg13_lv_nmos[vdss]
let margin[2] = @n.xctle.xmgainp.nsg13_lv_nmos[vds] - @n.xctle.xmgainp.nsg13_lv_nmos[vdss]
let margin[3] = @n.xctle.xmgainn.nsg13_lv_nmos[vds] - @n.xctle.xmgainn.nsg13_lv_nmos[vdss]
let margin[4] = @n.xctle.xmtailsignal.nsg13_lv_nmos[vds] - @n.xctle.xmtailsignal.nsg13_lv_nmos[vdss]
let margin[5] = @n.xctle.xmtailreference.nsg13_lv_nmos[vds] - @n.xctle.xmtailreference.nsg13_lv_nmos[vdss]
let margin[6] = @n.xctle.xmtailgainp.nsg13_lv_nmos[vds] - @n.xctle.xmtailgainp.nsg13_lv_nmos[vdss]
let margin[7] = @n.xctle.xmtailgainn.nsg13_lv_nmos[vds] - @n.xctle.xmtailgainn.nsg13_lv_nmos[vdss]
let margin[8] = @n.xctle.xmbias.nsg13_lv_nmos[vds] - @n.xctle.xmbias.nsg13_lv_nmos[vdss]
let margin_top = vecmin(margin)
set margin_top = "$&margin_top"
alter vsweep dc=$sweep_low
op
let margin = vector(9)
let margin[0] = @n.xctle.xmsignal.nsg13_lv_nmos[vds] - @n.xctle.xmsignal.nsg13_lv_nmos[vdss]
let margin[1] = @n.xctle.xmreference.nsg13_lv_nmos[vds] - @n.xctle.xmreference.nsg13_lv_nmos[vdss]
let margin[2] = @n.xctle.xmgainp.nsg13_lv_nmos[vds] - @n.xctle.xmgainp.nsg13_lv_nmos[vdss]
let margin[3] = @n.xctle.xmgainn.nsg13_lv_nmos[vds] - @n.xctle.xmgainn.nsg13_lv_nmos[vdss]
let margin[4] = @n.xctle.xmtailsignal.nsg13_lv_nmos[vds] - @n.xctle.xmtailsignal.nsg13_lv_nmos[vdss]
let margin[5] = @n.xctle.xmtailreference.nsg13_lv_nmos[vds] - @n.xctle.xmtailreference.nsg13_lv_nmos[vdss]
let margin[6] = @n.xctle.xmtailgainp.nsg13_lv_nmos[vds] - @n.xctle.xmtailgainp.nsg13_lv_nmos[vdss]
let margin[7] = @n.xctle.xmtailgainn.nsg13_lv_nmos[vds] - @n.xctle.xmtailgainn.nsg13_lv_nmos[vdss]
let margin[8] = @n.xctle.xmbias.nsg13_lv_nmos[vds] - @n.xctle.xmbias.nsg13_lv_nmos[vdss]
let margin_low = vecmin(margin)
set margin_low = "$&margin_low"
let low_pad_v = v(in)
if $margin_top < $margin_low
  let sat_margin_mv = $margin_top*1e3
else
  let sat_margin_mv = $margin_low*1e3
end
echo "sat_margin_mv = $&sat_margin_mv"
echo "low_pad_v = $&low_pad_v"
alter vsweep dc=$sweep_mid

* trim: the signal gate held at VREF, output must not follow the pad
alter vtrim dc=$high
dc vsweep $sweep_low $sweep_top 0.01
let diff = v(outp)-v(outn)
meas dc trim_min min diff
meas dc trim_max max diff
meas dc trim_mid find diff at=$sweep_mid
let trim_leak_mv = (trim_max-trim_min)*1e3
let trim_offset_mv = trim_mid*1e3
echo "trim_leak_mv = $&trim_leak_mv"
echo "trim_offset_mv = $&trim_offset_mv"
alter vtrim dc=0

* gain and peaking per boost code, gain over the pad voltage
ac dec 20 1meg 10g
let h = db((v(outp)-v(outn))/v(in))
let pin_farad = imag(i(vprobe)/v(in))/(2*pi*frequency)
meas ac gain_dc_db_0 find h at=1e6
meas ac gain_1ghz_db_0 find h at=1e9
meas ac pin_cap find pin_farad at=1e9
let peaking_db_0 = gain_1ghz_db_0 - gain_dc_db_0
let pin_cap_ff = pin_cap*1e15
echo "peaking_db_0 = $&peaking_db_0"
set peaking0 = "$&peaking_db_0"
echo "pin_cap_ff = $&pin_cap_ff"

alter vbst0 dc=$high
ac dec 20 1meg 10g
let h = db((v(outp)-v(outn))/v(in))
meas ac gain_dc_db_1 find h at=1e6
meas ac gain_1ghz_db_1 find h at=1e9
let peaking_db_1 = gain_1ghz_db_1 - gain_dc_db_1
echo "peaking_db_1 = $&peaking_db_1"
set peaking1 = "$&peaking_db_1"

alter vbst0 dc=0
alter vbst1 dc=$high
ac dec 20 1meg 10g
let h = db((v(outp)-v(outn))/v(in))
meas ac gain_dc_db_2 find h at=1e6
meas ac gain_1ghz_db_2 find h at=1e9
let peaking_db_2 = gain_1ghz_db_2 - gain_dc_db_2
echo "peaking_db_2 = $&peaking_db_2"
set peaking2 = "$&peaking_db_2"

alter vbst0 dc=$high
ac dec 20 1meg 10g
let h = db((v(outp)-v(outn))/v(in))
meas ac gain_dc_db_3 find h at=1e6
meas ac gain_1ghz_db_3 find h at=1e9
let peaking_db_3 = gain_1ghz_db_3 - gain_dc_db_3
echo "peaking_db_3 = $&peaking_db_3"
set peaking3 = "$&peaking_db_3"

alter vbst0 dc=0
alter vbst1 dc=0
alter vbst2 dc=$high
ac dec 20 1meg 10g
let h = db((v(outp)-v(outn))/v(in))
meas ac gain_dc_db_4 find h at=1e6
meas ac gain_1ghz_db_4 find h at=1e9
let peaking_db_4 = gain_1ghz_db_4 - gain_dc_db_4
echo "peaking_db_4 = $&peaking_db_4"
set peaking4 = "$&peaking_db_4"

alter vbst0 dc=$high
ac dec 20 1meg 10g
let h = db((v(outp)-v(outn))/v(in))
meas ac gain_dc_db_5 find h at=1e6
meas ac gain_1ghz_db_5 find h at=1e9
let peaking_db_5 = gain_1ghz_db_5 - gain_dc_db_5
echo "peaking_db_5 = $&peaking_db_5"
set peaking5 = "$&peaking_db_5"

alter vbst0 dc=0
alter vbst1 dc=$high
ac dec 20 1meg 10g
let h = db((v(outp)-v(outn))/v(in))
meas ac gain_dc_db_6 find h at=1e6
meas ac gain_1ghz_db_6 find h at=1e9
let peaking_db_6 = gain_1ghz_db_6 - gain_dc_db_6
echo "peaking_db_6 = $&peaking_db_6"
set peaking6 = "$&peaking_db_6"

alter vbst0 dc=$high
ac dec 20 1meg 10g
let h = db((v(outp)-v(outn))/v(in))
meas ac gain_dc_db_7 find h at=1e6
meas ac gain_1ghz_db_7 find h at=1e9
let peaking_db_7 = gain_1ghz_db_7 - gain_dc_db_7
echo "peaking_db_7 = $&peaking_db_7"
set peaking7 = "$&peaking_db_7"

let peaking = vector(8)
let peaking[0] = $peaking0
let peaking[1] = $peaking1
let peaking[2] = $peaking2
let peaking[3] = $peaking3
let peaking[4] = $peaking4
let peaking[5] = $peaking5
let peaking[6] = $peaking6
let peaking[7] = $peaking7
let nonmonotonic_codes = 0
let code = 1
while code < 8
  if peaking[code] <= peaking[code-1]
    let nonmonotonic_codes = nonmonotonic_codes + 1
  end
  let code = code + 1
end
echo "nonmonotonic_codes = $&nonmonotonic_codes"

* step from the lowest level to VDDQ at code 0, 50 ps edge
alter vbst0 dc=0
alter vbst1 dc=0
alter vbst2 dc=0
alter vsweep dc=$sweep_level0
tran 2p 5n
let diff = v(outp)-v(outn)
meas tran step_start find diff at=1.95n
meas tran step_end find diff at=4.95n
let settle_error = abs(diff-step_end)
let settle_band = 0.05*abs(step_end-step_start)
meas tran settled when settle_error=settle_band cross=last
let settle_ps = (settled - 2.025e-9)*1e12
echo "settle_ps = $&settle_ps"
.endc
.end
