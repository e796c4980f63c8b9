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

xdac code6 code5 code4 code3 code2 code1 code0 vth vmid vdd 0 dac

* steps of 3.7 mV need node voltages to well under 1 uV
.options reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
dc vcount 0 127 1
if length(v(vth)) < 128
  echo "Error: dc sweep stopped before code 127"
end
let threshold = 1000*(v(vth) - v(vmid))
let supply = -i(vsupply)*v(vdd)*1e6

* spans about the centre code
let span_low_mv = threshold[64] - threshold[0]
let span_high_mv = threshold[127] - threshold[64]
let span_mv = span_low_mv
if span_high_mv < span_low_mv
  let span_mv = span_high_mv
end

* steps, segment boundaries every 16 codes
let max_step_mv = -1e9
let min_step_mv = 1e9
let boundary_max_mv = -1e9
let boundary_min_mv = 1e9
let nonmonotonic_steps = 0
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
echo "vmid_v = $&vmid_v"
echo "power_uw = $&power_uw"
.endc
.end
