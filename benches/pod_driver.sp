pod_driver levels, edges, delays and 1-UI pulses into the receiver pad

* full-swing step at 1 ns, then 1-UI symbols of all three segments and of d0 alone
vvddq vddq 0 {vddq}
vd2 d2source 0 dc 0 pwl(0 0 1n 0 1.05n {vddq} 4n {vddq} 4.05n 0 6n 0 6.05n {vddq} 6.5n {vddq} 6.55n 0 8n 0 8.05n {vddq} 10n {vddq} 10.05n 0 10.5n 0 10.55n {vddq} 12n {vddq} 12.05n 0)
vd1 d1source 0 dc 0 pwl(0 0 1n 0 1.05n {vddq} 4n {vddq} 4.05n 0 6n 0 6.05n {vddq} 6.5n {vddq} 6.55n 0 8n 0 8.05n {vddq} 10n {vddq} 10.05n 0 10.5n 0 10.55n {vddq} 12n {vddq} 12.05n 0)
vd0 d0source 0 dc 0 pwl(0 0 1n 0 1.05n {vddq} 4n {vddq} 4.05n 0 6n 0 6.05n {vddq} 6.5n {vddq} 6.55n 0 8n 0 8.05n {vddq} 10n {vddq} 10.05n 0 10.5n 0 10.55n {vddq} 12n {vddq} 12.05n 0 14n 0 14.05n {vddq} 14.5n {vddq} 14.55n 0 16n 0 16.05n {vddq} 18n {vddq} 18.05n 0 18.5n 0 18.55n {vddq} 20n {vddq} 20.05n 0)
rd2 d2source d2 100
rd1 d1source d1 100
rd0 d0source d0 100
xdriver d2 d1 d0 out vddq 0 pod_driver

* receiver pad and the rest of the 200 fF end capacitance
xpad out vddq vddq 0 pad_rx
xend out 0 cparasitic C=145f

.control
op
let high = v(vddq)
set high = "$&high"
let level = v(out)
set level3 = "$&level"
alter vd0 dc = $high
op
let level = v(out)
set level2 = "$&level"
alter vd1 dc = $high
op
let level = v(out)
set level1 = "$&level"
alter vd2 dc = $high
op
let level = v(out)
set level0 = "$&level"
alter vd2 dc = 0
alter vd1 dc = 0
alter vd0 dc = 0

let steps = vector(3)
let steps[0] = $level3 - $level2
let steps[1] = $level2 - $level1
let steps[2] = $level1 - $level0
let step_min_mv = 1000*vecmin(steps)
let step_max_mv = 1000*vecmax(steps)
let swing_mv = 1000*($level3 - $level0)
let upper = $level3 - 0.2*($level3 - $level0)
let lower = $level3 - 0.8*($level3 - $level0)
let middle = ($level3 + $level0)/2
let input = $high/2
set upper = "$&upper"
set lower = "$&lower"
set middle = "$&middle"
set input = "$&input"
echo "level0_v = $level0"
echo "level1_v = $level1"
echo "level2_v = $level2"
echo "level3_v = $level3"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "swing_mv = $&swing_mv"

tran 1p 22n
meas tran fall_time trig v(out) val=$upper fall=1 targ v(out) val=$lower fall=1
meas tran rise_time trig v(out) val=$lower rise=1 targ v(out) val=$upper rise=1
let fall_ps = fall_time*1e12
let rise_ps = rise_time*1e12
echo "fall_ps = $&fall_ps"
echo "rise_ps = $&rise_ps"

* delays from the d0 pin to out, both at 50 %
meas tran fall_delay trig v(d0) val=$input rise=1 targ v(out) val=$middle fall=1
meas tran rise_delay trig v(d0) val=$input fall=1 targ v(out) val=$middle rise=1
let delay_fall_ps = fall_delay*1e12
let delay_rise_ps = rise_delay*1e12
let skew_ps = delay_rise_ps - delay_fall_ps
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "skew_ps = $&skew_ps"

* segments on for one UI, widths at half of each pulse's own swing
meas tran dip_3 min v(out) from=6n to=7.5n
meas tran dip_1 min v(out) from=14n to=15.5n
let half_3 = ($level3 + dip_3)/2
let half_1 = ($level3 + dip_1)/2
set half_3 = "$&half_3"
set half_1 = "$&half_1"
meas tran pulse_3 trig v(out) val=$half_3 fall=1 td=6n targ v(out) val=$half_3 rise=1 td=6n
meas tran pulse_1 trig v(out) val=$half_1 fall=1 td=14n targ v(out) val=$half_1 rise=1 td=14n
let pulse_width_ps_3 = pulse_3*1e12
let pulse_width_ps_1 = pulse_1*1e12
echo "pulse_width_ps_1 = $&pulse_width_ps_1"
echo "pulse_width_ps_3 = $&pulse_width_ps_3"

* segments off for one UI between long on stretches
meas tran peak_3 max v(out) from=10n to=11.5n
meas tran peak_1 max v(out) from=18n to=19.5n
let settled_1 = $level2
let gap_half_3 = ($level0 + peak_3)/2
let gap_half_1 = (settled_1 + peak_1)/2
set gap_half_3 = "$&gap_half_3"
set gap_half_1 = "$&gap_half_1"
meas tran gap_3 trig v(out) val=$gap_half_3 rise=1 td=10n targ v(out) val=$gap_half_3 fall=1 td=10n
meas tran gap_1 trig v(out) val=$gap_half_1 rise=1 td=18n targ v(out) val=$gap_half_1 fall=1 td=18n
let gap_width_ps_3 = gap_3*1e12
let gap_width_ps_1 = gap_1*1e12
echo "gap_width_ps_1 = $&gap_width_ps_1"
echo "gap_width_ps_3 = $&gap_width_ps_3"
.endc
.end
