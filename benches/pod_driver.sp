pod_driver levels and edges into the receiver pad

* all three inputs switch together for the full-swing edges
vvddq vddq 0 {vddq}
vd2 d2source 0 dc 0 pwl(0 0 1n 0 1.05n {vddq} 4n {vddq} 4.05n 0)
vd1 d1source 0 dc 0 pwl(0 0 1n 0 1.05n {vddq} 4n {vddq} 4.05n 0)
vd0 d0source 0 dc 0 pwl(0 0 1n 0 1.05n {vddq} 4n {vddq} 4.05n 0)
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
set upper = "$&upper"
set lower = "$&lower"
echo "level0_v = $level0"
echo "level1_v = $level1"
echo "level2_v = $level2"
echo "level3_v = $level3"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "swing_mv = $&swing_mv"

tran 1p 7n
meas tran fall_time trig v(out) val=$upper fall=1 targ v(out) val=$lower fall=1
meas tran rise_time trig v(out) val=$lower rise=1 targ v(out) val=$upper rise=1
let fall_ps = fall_time*1e12
let rise_ps = rise_time*1e12
echo "fall_ps = $&fall_ps"
echo "rise_ps = $&rise_ps"
.endc
.end
