rx_bias: reference level, bias currents, power and idle
* supplies
vdd vdd 0 {vdd}
vddq vddq 0 {vddq}

* EN rises at 100 ns with a 100 ps edge behind 1 kohm
ven endrive 0 pwl 0 0 100n 0 100.1n {vdd}
ren endrive en 1k

xbias en ibias_ctle ibias_stb vref vdd vddq 0 rx_bias

* each bias current sinks into a diode like the receivers' own
vctle ibias_ctle ctle_diode 0
vstb ibias_stb stb_diode 0
xctle_diode ctle_diode ctle_diode 0 0 sg13_lv_nmos w=16u l=0.5u ng=1 m=1
xstb_diode stb_diode stb_diode 0 0 sg13_lv_nmos w=16u l=0.5u ng=1 m=1

.control
* idle, EN low
op
let off_ctle = i(vctle)*1e6
let off_stb = i(vstb)*1e6
let off_supply = -(i(vdd)+i(vddq))*1e6
echo "ibias_ctle_off_ua = $&off_ctle"
echo "ibias_stb_off_ua = $&off_stb"
echo "supply_off_ua = $&off_supply"

* wake-up from idle
tran 0.2n 2u
let supply_power = -(i(vdd)*v(vdd)+i(vddq)*v(vddq))
meas tran ctle_a find i(vctle) at=1.99u
meas tran stb_a find i(vstb) at=1.99u
meas tran vref_v find v(vref) at=1.99u
meas tran vddq_v find v(vddq) at=1.99u
meas tran power_w find supply_power at=1.99u
let ctle_ua = ctle_a*1e6
let stb_ua = stb_a*1e6
let vref_error_mv = (vref_v - 0.875*vddq_v)*1e3
let power_mw = power_w*1e3
echo "vref_v = $&vref_v"
echo "vref_error_mv = $&vref_error_mv"
echo "ibias_ctle_ua = $&ctle_ua"
echo "ibias_stb_ua = $&stb_ua"
echo "power_mw = $&power_mw"

* wake-up: currents within 2 % and VREF within 2 mV, counted from the EN edge
let ictle_low = 0.98*ctle_a
let vref_high = vref_v + 2e-3
meas tran current_ready when i(vctle)=ictle_low rise=1
meas tran vref_ready when v(vref)=vref_high fall=last
let current_ns = (current_ready - 100.05e-9)*1e9
let vref_ns = (vref_ready - 100.05e-9)*1e9
echo "wake_current_ns = $&current_ns"
echo "wake_vref_ns = $&vref_ns"
.endc
.end
