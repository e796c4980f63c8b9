pad_rx capacitance and termination at the mid level

.param vmid={0.75*vddq}

vvddq vddq 0 {vddq}
vvtt vtt 0 {vddq}
vpad pad 0 dc {vmid} ac 1
xpad pad vtt vddq 0 pad_rx

.control
op
let iterm = -i(vpad)
let term_ohm = (v(pad) - v(vtt))/iterm
echo "term_ohm = $&term_ohm"

* the termination conductance is real, so the imaginary admittance is the pad capacitance
ac lin 1 1g 1g
let admittance = -i(vpad)
let cap = imag(admittance)/(2*pi*frequency)
let pad_cap_ff = cap*1e15
let ac_ohm = 1/real(admittance)

echo "pad_cap_ff = $&pad_cap_ff"
echo "term_ac_ohm = $&ac_ohm"
.endc
.end
