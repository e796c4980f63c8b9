channel 500 ps pulse response between 40 ohm ports

.include lane/channel.spice

* ideal 2 V pulse behind 40 ohm, 500 ps wide at half height
vsource source 0 pulse(0 2 100p 20p 20p 480p 100n)
rsource source n1 40
rnear0 n0 0 40
rnear2 n2 0 40
xchannel n0 n1 n2 f0 f1 f2 channel_dq pads=0
rfar0 f0 0 40
rfar1 f1 0 40
rfar2 f2 0 40

rpads source p1 40
rpnear0 p0 0 40
rpnear2 p2 0 40
xpads p0 p1 p2 q0 q1 q2 channel_dq
rpfar0 q0 0 40
rpfar1 q1 0 40
rpfar2 q2 0 40

.control
tran 1p 20.48n 0 1p
let pulse = v(f1)
let pulse_pads = v(q1)
let source_voltage = v(source)
meas tran peak max pulse
meas tran half_time when pulse=0.5*peak rise=1
let peak_mv = peak*1000
let delay_ps = (half_time - 110p)*1e12
echo "pulse_peak_mv = $&peak_mv"
echo "pulse_delay_ps = $&delay_ps"
wrdata pulse.txt source_voltage pulse pulse_pads
.endc
.end
