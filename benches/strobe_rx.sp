strobe_rx: 1 GHz strobe through the channel line and pads, delay, duty error, power and idle

.param swing=0.6 period=1n edge=50p
.include lane/channel.spice

* supplies, the block's own VDD and VDDQ measured alone
vsupply vdd 0 {vdd}
vsupplyq vddq 0 {vddq}
vbias vbias 0 {vdd}
vbiasq vbiasq 0 {vddq}
vpadq vpadq 0 {vddq}
vtt vtt 0 {vddq}
vss vss 0 0

* EN falls at 20 ns for the idle check
ven endrive 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
ren endrive en 1k

* strobe legs: pod thevenin (VDDQ - 2*swing behind 40 ohm), line, pad and termination.
* the driver stops after 20 periods and the legs return to VTT, as in idle.
vlegp legp 0 pulse({vddq} {vddq-2*swing} 0 {edge} {edge} {period/2-edge} {period} 20)
vlegn legn 0 pulse({vddq} {vddq-2*swing} {period/2} {edge} {edge} {period/2-edge} {period} 20)
rlegp legp nearp 40
rlegn legn nearn 40
xlinep nearp inp channel_line cend_rx=145f
xlinen nearn inn channel_line cend_rx=145f
xpadp inp vtt vpadq vss pad_rx
xpadn inn vtt vpadq vss pad_rx

* bias, the CTLE current sunk into a diode like the CTLE's own
xbias en ibias_ctle ibias vref vbias vbiasq vss rx_bias
xctle_diode ibias_ctle ibias_ctle vss vss sg13_lv_nmos w=16u l=0.5u ng=1 m=1

xstrobe inp inn ibias en ckp ckn vdd vddq vss strobe_rx

* strobe_dly input stand-in (10 fF) and the wire to it (5 fF)
xloadp ckp vss cparasitic c=10f
xloadn ckn vss cparasitic c=10f
xwirep ckp vss cparasitic c=5f
xwiren ckn vss cparasitic c=5f

.tran 1p 26n
.control
run
meas tran supply find v(vdd) at=1n
meas tran supplyq find v(vddq) at=1n
let half = supply/2
let low = 0.2*supply
let high = 0.8*supply

* pin crossings after the line and pads have settled
let strobe = v(inp) - v(inn)
meas tran tin when strobe=0 rise=1 td=10n
meas tran tinfall when strobe=0 fall=1 td=$&tin

* CKP edges and its 20-80 % rise
meas tran tckp when v(ckp)=$&half rise=1 td=$&tin
meas tran tckpfall when v(ckp)=$&half fall=1 td=$&tckp
meas tran tckpnext when v(ckp)=$&half rise=1 td=$&tckpfall
meas tran tlow when v(ckp)=$&low rise=1 td=$&tin
meas tran thigh when v(ckp)=$&high rise=1 td=$&tlow
meas tran tckpfallin when v(ckp)=$&half fall=1 td=$&tinfall

* CKN edges after the CKP rise
meas tran tckn when v(ckn)=$&half rise=1 td=$&tckp
meas tran tcknfall when v(ckn)=$&half fall=1 td=$&tckn
meas tran tcknnext when v(ckn)=$&half rise=1 td=$&tcknfall

let delay_ps = (tckp - tin)*1e12
let delay_fall_ps = (tckpfallin - tinfall)*1e12
let rise_ps = (thigh - tlow)*1e12
let period_ps = (tckpnext - tckp)*1e12

* duty error: the worst of CKP's and CKN's |high - low|/2 and of the CKN rise
* against the CKP rise plus half a period
let ckp_error = abs((tckpfall - tckp) - (tckpnext - tckpfall))/2
let ckn_error = abs((tcknfall - tckn) - (tcknnext - tcknfall))/2
let cross_error = abs((tckn - tckp) - (tckpnext - tckp)/2)
let duty_error_ps = 1e12*max(max(ckp_error, ckn_error), cross_error)
let ckp_duty_error_ps = ckp_error*1e12
let cross_error_ps = cross_error*1e12

* power over eight periods, block supplies only
meas tran current avg i(vsupply) from=10n to=18n
meas tran currentq avg i(vsupplyq) from=10n to=18n
let power_mw = -(current*supply + currentq*supplyq)*1e3

* idle: tails off, both outputs parked high
meas tran idlecurrent avg i(vsupply) from=24n to=26n
meas tran idlecurrentq avg i(vsupplyq) from=24n to=26n
meas tran ckp_idle_v find v(ckp) at=25.9n
meas tran ckn_idle_v find v(ckn) at=25.9n
let idle_power_uw = -(idlecurrent*supply + idlecurrentq*supplyq)*1e6

echo "delay_ps = $&delay_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "duty_error_ps = $&duty_error_ps"
echo "ckp_duty_error_ps = $&ckp_duty_error_ps"
echo "cross_error_ps = $&cross_error_ps"
echo "period_ps = $&period_ps"
echo "rise_ps = $&rise_ps"
echo "power_mw = $&power_mw"
echo "idle_power_uw = $&idle_power_uw"
echo "ckp_idle_v = $&ckp_idle_v"
echo "ckn_idle_v = $&ckn_idle_v"
.endc
.end
