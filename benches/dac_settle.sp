dac settling after code changes

* supply
vsupply vdd 0 dc {vdd}

* codes 0, 127, 0, 64, 47 with 50 ps edges behind 1k, 500 ns apart
vbit6 drive6 0 pwl(0 0 2n 0 2.05n {vdd} 502n {vdd} 502.05n 0 1002n 0 1002.05n {vdd} 1502n {vdd} 1502.05n 0)
vbit5 drive5 0 pwl(0 0 2n 0 2.05n {vdd} 502n {vdd} 502.05n 0 1002n 0 1002.05n 0 1502n 0 1502.05n {vdd})
vbit4 drive4 0 pwl(0 0 2n 0 2.05n {vdd} 502n {vdd} 502.05n 0 1002n 0 1002.05n 0 1502n 0 1502.05n 0)
vbit3 drive3 0 pwl(0 0 2n 0 2.05n {vdd} 502n {vdd} 502.05n 0 1002n 0 1002.05n 0 1502n 0 1502.05n {vdd})
vbit2 drive2 0 pwl(0 0 2n 0 2.05n {vdd} 502n {vdd} 502.05n 0 1002n 0 1002.05n 0 1502n 0 1502.05n {vdd})
vbit1 drive1 0 pwl(0 0 2n 0 2.05n {vdd} 502n {vdd} 502.05n 0 1002n 0 1002.05n 0 1502n 0 1502.05n {vdd})
vbit0 drive0 0 pwl(0 0 2n 0 2.05n {vdd} 502n {vdd} 502.05n 0 1002n 0 1002.05n 0 1502n 0 1502.05n {vdd})
rsource6 drive6 code6 1k
rsource5 drive5 code5 1k
rsource4 drive4 code4 1k
rsource3 drive3 code3 1k
rsource2 drive2 code2 1k
rsource1 drive1 code1 1k
rsource0 drive0 code0 1k

xdac code6 code5 code4 code3 code2 code1 code0 vth vmid vdd 0 dac

* slicer threshold pair gates, estimated
xgate0 vth 0 cparasitic c=10f
xgate1 vmid 0 cparasitic c=10f

.options method=gear

.control
tran 100p 2002n
let difference = 1000*(v(vth) - v(vmid))

* settled values at the end of each window
meas tran final0 avg difference from=482n to=501.9n
meas tran final1 avg difference from=982n to=1001.9n
meas tran final2 avg difference from=1482n to=1501.9n
meas tran final3 avg difference from=1982n to=2001.9n
let step_mv = (final0 - final1)/127

* last time the error leaves one step, from each code change
let error0 = abs(difference - final0) - step_mv
meas tran last0 when error0=0 fall=last from=2n to=501.9n
meas tran tail0 max error0 from=482n to=501.9n
if tail0 > -step_mv/2
  echo "Error: code change at 2 ns not settled within its window"
end
let settle_rise_ns = (last0 - 2.025e-9)*1e9
let error1 = abs(difference - final1) - step_mv
meas tran last1 when error1=0 fall=last from=502n to=1001.9n
meas tran tail1 max error1 from=982n to=1001.9n
if tail1 > -step_mv/2
  echo "Error: code change at 502 ns not settled within its window"
end
let settle_fall_ns = (last1 - 502.025e-9)*1e9
let error2 = abs(difference - final2) - step_mv
meas tran last2 when error2=0 fall=last from=1002n to=1501.9n
meas tran tail2 max error2 from=1482n to=1501.9n
if tail2 > -step_mv/2
  echo "Error: code change at 1002 ns not settled within its window"
end
let settle_half_ns = (last2 - 1002.025e-9)*1e9
let error3 = abs(difference - final3) - step_mv
meas tran last3 when error3=0 fall=last from=1502n to=2001.9n
meas tran tail3 max error3 from=1982n to=2001.9n
if tail3 > -step_mv/2
  echo "Error: code change at 1502 ns not settled within its window"
end
let settle_segment_ns = (last3 - 1502.025e-9)*1e9
let settle_ns = settle_rise_ns
if settle_fall_ns > settle_ns
  let settle_ns = settle_fall_ns
end
if settle_half_ns > settle_ns
  let settle_ns = settle_half_ns
end
if settle_segment_ns > settle_ns
  let settle_ns = settle_segment_ns
end

echo "settle_ns = $&settle_ns"
echo "settle_rise_ns = $&settle_rise_ns"
echo "settle_fall_ns = $&settle_fall_ns"
echo "settle_half_ns = $&settle_half_ns"
echo "settle_segment_ns = $&settle_segment_ns"
echo "step_mv = $&step_mv"
.endc
.end
