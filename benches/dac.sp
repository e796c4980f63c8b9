dac transfer over all 128 codes

* supply
vsupply vdd 0 dc {vdd}

* code bits from one count source, each bit behind 1k
* a dc sweep starts every code from the last solution, separate op runs start cold and need gmin stepping
vcount count 0 dc 0
bbit6 drive6 0 v = {vdd}*(floor((v(count) + 0.5)/64) - 2*floor((v(count) + 0.5)/128))
bbit5 drive5 0 v = {vdd}*(floor((v(count) + 0.5)/32) - 2*floor((v(count) + 0.5)/64))
bbit4 drive4 0 v = {vdd}*(floor((v(count) + 0.5)/16) - 2*floor((v(count) + 0.5)/32))
bbit3 drive3 0 v = {vdd}*(floor((v(count) + 0.5)/8) - 2*floor((v(count) + 0.5)/16))
bbit2 drive2 0 v = {vdd}*(floor((v(count) + 0.5)/4) - 2*floor((v(count) + 0.5)/8))
bbit1 drive1 0 v = {vdd}*(floor((v(count) + 0.5)/2) - 2*floor((v(count) + 0.5)/4))
bbit0 drive0 0 v = {vdd}*(floor(v(count) + 0.5) - 2*floor((v(count) + 0.5)/2))
rsource6 drive6 code6 1k
rsource5 drive5 code5 1k
rsource4 drive4 code4 1k
rsource3 drive3 code3 1k
rsource2 drive2 code2 1k
rsource1 drive1 code1 1k
rsource0 drive0 code0 1k

xdac code6 code5 code4 code3 code2 code1 code0 vth vmid vlow vhigh vdd 0 dac

* steps of 3.7 mV need node voltages to well under 1 uV
.options reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
dc vcount 0 127 1
if length(v(vth)) < 128
  echo "Error: dc sweep stopped before code 127"
end
let threshold = 1000*(v(vth) - v(vmid))
let upper = 1000*(v(vth) - v(vlow))
let lower = 1000*(v(vth) - v(vhigh))
let supply = -i(vsupply)*v(vdd)*1e6

* spans about the centre code
let span_low_mv = threshold[64] - threshold[0]
let span_high_mv = threshold[127] - threshold[64]
let span_mv = span_low_mv
if span_high_mv < span_low_mv
  let span_mv = span_high_mv
end

* outer taps, and the reach below and above them at the end codes
let tap_low_mv = 1000*(v(vlow)[64] - v(vmid)[64])
let tap_high_mv = 1000*(v(vhigh)[64] - v(vmid)[64])
let span_upper_low_mv = -upper[0]
let span_upper_high_mv = upper[127]
let span_lower_low_mv = -lower[0]
let span_lower_high_mv = lower[127]

* steps, segment boundaries every 16 codes
let max_step_mv = -1e9
let min_step_mv = 1e9
let boundary_max_mv = -1e9
let boundary_min_mv = 1e9
let nonmonotonic_steps = 0
let max_step_upper_mv = -1e9
let nonmonotonic_steps_upper = 0
let max_step_lower_mv = -1e9
let nonmonotonic_steps_lower = 0
let code = 1
while code < 128
  let step = threshold[code] - threshold[code - 1]
  if step > max_step_mv
    let max_step_mv = step
  end
  if step < min_step_mv
    let min_step_mv = step
  end
  if step <= 0
    let nonmonotonic_steps = nonmonotonic_steps + 1
  end
  if code - 16*floor(code/16) = 0
    if step > boundary_max_mv
      let boundary_max_mv = step
    end
    if step < boundary_min_mv
      let boundary_min_mv = step
    end
  end
  let step = upper[code] - upper[code - 1]
  if step > max_step_upper_mv
    let max_step_upper_mv = step
  end
  if step <= 0
    let nonmonotonic_steps_upper = nonmonotonic_steps_upper + 1
  end
  let step = lower[code] - lower[code - 1]
  if step > max_step_lower_mv
    let max_step_lower_mv = step
  end
  if step <= 0
    let nonmonotonic_steps_lower = nonmonotonic_steps_lower + 1
  end
  let code = code + 1
end
let vmid_v = v(vmid)[64]
let power_uw = vecmax(supply)

echo "span_mv = $&span_mv"
echo "max_step_mv = $&max_step_mv"
echo "nonmonotonic_steps = $&nonmonotonic_steps"
echo "span_low_mv = $&span_low_mv"
echo "span_high_mv = $&span_high_mv"
echo "min_step_mv = $&min_step_mv"
echo "boundary_max_step_mv = $&boundary_max_mv"
echo "boundary_min_step_mv = $&boundary_min_mv"
echo "tap_low_mv = $&tap_low_mv"
echo "tap_high_mv = $&tap_high_mv"
echo "span_upper_low_mv = $&span_upper_low_mv"
echo "span_upper_high_mv = $&span_upper_high_mv"
echo "max_step_upper_mv = $&max_step_upper_mv"
echo "nonmonotonic_steps_upper = $&nonmonotonic_steps_upper"
echo "span_lower_low_mv = $&span_lower_low_mv"
echo "span_lower_high_mv = $&span_lower_high_mv"
echo "max_step_lower_mv = $&max_step_lower_mv"
echo "nonmonotonic_steps_lower = $&nonmonotonic_steps_lower"
echo "vmid_v = $&vmid_v"
echo "power_uw = $&power_uw"
.endc
.end
