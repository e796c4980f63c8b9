channel crosstalk at the quiet victim pad and the receiver end capacitance

.include lane/channel.spice

* both neighbours step by the full swing, the victim driver stays idle
vvddq vddq 0 {vddq}
vstep step 0 pwl(0 0 1n 0 1.05n {vddq} 6n {vddq} 6.05n 0)
rstep0 step d0 100
rstep2 step d2 100
vidle idle 0 0
xdriver0 d0 d0 d0 n0 vddq 0 pod_driver
xdriver1 idle idle idle n1 vddq 0 pod_driver
xdriver2 d2 d2 d2 n2 vddq 0 pod_driver
xchannel n0 n1 n2 f0 f1 f2 channel_dq
xpad0 f0 vddq vddq 0 pad_rx
xpad1 f1 vddq vddq 0 pad_rx
xpad2 f2 vddq vddq 0 pad_rx

* pad capacitance at the mid level
vpad mid 0 dc {0.75*vddq} ac 1
xpad mid vddq vddq 0 pad_rx

* the model's own receiver end capacitor, from the admittance of a line with and without it
iprobe 0 probe dc 0 ac 1
xline near probe channel_line cend_rx=0
rline near 0 40
iprobe_end 0 probe_end dc 0 ac 1
xline_end near_end probe_end channel_line
rline_end near_end 0 40

.control
ac lin 1 1g 1g
let pad_cap = imag(-i(vpad))/(2*pi*frequency)
let model_cap = imag(1/v(probe_end) - 1/v(probe))/(2*pi*frequency)
let pad_cap_ff = pad_cap*1e15
let cend_rx_ff = model_cap*1e15
let cend_total_ff = pad_cap_ff + cend_rx_ff
echo "pad_cap_ff = $&pad_cap_ff"
echo "cend_rx_ff = $&cend_rx_ff"
echo "cend_total_ff = $&cend_total_ff"

tran 1p 11n
meas tran quiet find v(f1) at=0.9n
meas tran highest max v(f1) from=0.9n to=11n
meas tran lowest min v(f1) from=0.9n to=11n
meas tran aggressor_quiet find v(f0) at=0.9n
meas tran aggressor_low find v(f0) at=5.9n
let xtalk_peak_mv = 1000*max(highest - quiet, quiet - lowest)
let aggressor_step_mv = 1000*(aggressor_quiet - aggressor_low)
echo "xtalk_peak_mv = $&xtalk_peak_mv"
echo "aggressor_step_mv = $&aggressor_step_mv"
wrdata xtalk.txt v(f1) v(f0) v(n1)
.endc
.end
