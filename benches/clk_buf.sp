clk_buf: 1 GHz bank clocks, delay, skew, edges, power and the idle gate

.param period=1n edge=40p

vsupply vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vss vss 0 0

* EN falls at 20 ns for the idle check
ven endrive 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
ren endrive en 1k

* complementary clocks through kit inverters and 5 fF of wire, about 30 ps edges
vclockp sourcep 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vclockn sourcen 0 pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
xdrivepp ckp_in sourcep vdrive vdrive sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xdrivepn ckp_in sourcep vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdrivenp ckn_in sourcen vdrive vdrive sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xdrivenn ckn_in sourcen vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xwireinp ckp_in vss cparasitic c=5f
xwireinn ckn_in vss cparasitic c=5f

xbuffer ckp_in ckn_in en clk0 clk1 ckd vdd vss clk_buf

* loads. a slicer_bank CLK input draws the charge of 62 fF over a 0 to VDD edge at tt,
* a demux RCK input 1.8 fF and a clk_div CKD input 3.6 fF; wires as in the lane.
xbank0 clk0 vss cparasitic c=62f
xwire0 clk0 vss cparasitic c=15f
xbank1 clk1 vss cparasitic c=62f
xdemux1 clk1 vss cparasitic c=11f
xwire1 clk1 vss cparasitic c=25f
xdivider ckd vss cparasitic c=4f
xwired ckd vss cparasitic c=1f

.tran 1p 26n
.control
run
meas tran supply find v(vdd) at=1n
let half = supply/2
let low = 0.2*supply
let high = 0.8*supply

* rising and falling delays of both paths, edges after 10 ns
meas tran tp when v(ckp_in)=$&half rise=1 td=10n
meas tran tpfall when v(ckp_in)=$&half fall=1 td=$&tp
meas tran tn when v(ckn_in)=$&half rise=1 td=$&tp
meas tran tnfall when v(ckn_in)=$&half fall=1 td=$&tn
meas tran t0 when v(clk0)=$&half rise=1 td=$&tp
meas tran t0fall when v(clk0)=$&half fall=1 td=$&tpfall
meas tran t1 when v(clk1)=$&half rise=1 td=$&tn
meas tran t1fall when v(clk1)=$&half fall=1 td=$&tnfall
meas tran tdivider when v(ckd)=$&half rise=1 td=$&tp

* 20-80 % edges
meas tran r0low when v(clk0)=$&low rise=1 td=$&tp
meas tran r0high when v(clk0)=$&high rise=1 td=$&r0low
meas tran r1low when v(clk1)=$&low rise=1 td=$&tn
meas tran r1high when v(clk1)=$&high rise=1 td=$&r1low
meas tran f0high when v(clk0)=$&high fall=1 td=$&tpfall
meas tran f0low when v(clk0)=$&low fall=1 td=$&f0high
meas tran f1high when v(clk1)=$&high fall=1 td=$&tnfall
meas tran f1low when v(clk1)=$&low fall=1 td=$&f1high
meas tran inlow when v(ckp_in)=$&low rise=1 td=10n
meas tran inhigh when v(ckp_in)=$&high rise=1 td=$&inlow

let delay_ps = (t0 - tp)*1e12
let delay_fall_ps = (t0fall - tpfall)*1e12
let delay1_ps = (t1 - tn)*1e12

* skew: mismatch of the CLK0 and CLK1 path delays, worse of rising and falling
let skew_rise = abs((t1 - tn) - (t0 - tp))
let skew_fall = abs((t1fall - tnfall) - (t0fall - tpfall))
let skew_ps = max(skew_rise, skew_fall)*1e12
let divider_offset_ps = (tdivider - t0)*1e12
let rise_ps = max(r0high - r0low, r1high - r1low)*1e12
let fall_ps = max(f0low - f0high, f1low - f1high)*1e12
let in_rise_ps = (inhigh - inlow)*1e12

* power over eight periods, block supply only
meas tran current avg i(vsupply) from=10n to=18n
let power_mw = -current*supply*1e3

* idle: EN low holds all three low
meas tran idle0 max v(clk0) from=21n to=26n
meas tran idle1 max v(clk1) from=21n to=26n
meas tran idled max v(ckd) from=21n to=26n
meas tran idlecurrent avg i(vsupply) from=22n to=26n
let idle_max_v = max(max(idle0, idle1), idled)
let idle_power_uw = -idlecurrent*supply*1e6

echo "delay_ps = $&delay_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "delay1_ps = $&delay1_ps"
echo "skew_ps = $&skew_ps"
echo "divider_offset_ps = $&divider_offset_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "in_rise_ps = $&in_rise_ps"
echo "power_mw = $&power_mw"
echo "idle_max_v = $&idle_max_v"
echo "idle_power_uw = $&idle_power_uw"
.endc
.end
