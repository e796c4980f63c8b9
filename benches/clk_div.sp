clock divider at 1 GHz with six demuxes and the logic on its outputs

.subckt bench_inverter in out supply ground wn=1u wp=2u
xn out in ground ground sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
xp out in supply supply sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
.ends

vsupply vdd 0 {vdd}
vclock clock_supply 0 {vdd}
vdivider divider_supply 0 {vdd}

* clk_buf stand-in
vsource source 0 pulse(0 {vdd} 0.98n 40p 40p 460p 1n)
rsource source clock_in 50
xbuffera clock_in clock_mid clock_supply 0 bench_inverter wn=0.5u wp=1u
xbufferb clock_mid ckd clock_supply 0 bench_inverter wn=1u wp=2u
xload_ckd ckd 0 cparasitic c=10f

* held low over edges 1 and 2, released, then cleared again while ck250 is high, over edges 17 and 18
vreset reset_source 0 pwl(0 0 2.55n 0 2.6n {vdd} 16.75n {vdd} 16.8n 0 18.55n 0 18.6n {vdd})
rreset reset_source rstb 1k

xdivider ckd rstb ck500 ck250 divider_supply 0 clk_div

* clock pins of six demuxes, 2.4 fF each, and the logic's clock input on ck250
xload_ck500 ck500 0 cparasitic c=14.4f
xload_ck250 ck250 0 cparasitic c=24.4f

.save v(vdd) v(ckd) v(rstb) v(ck500) v(ck250) i(vdivider)
.option klu

.control
tran 1p 32n 0 20p
linearize
let half = v(vdd)[0]/2
let dt = time[1] - time[0]

* levels after each ckd edge k, at k ns: ck500 toggles from the first edge after release,
* ck250 on every second one
let reset_errors = 0
foreach moment 0.7 1.7 2.7 17.7 18.5 18.9
  let probe = floor($moment*1n/dt + 0.5)
  let reset_errors = reset_errors + (v(ck500)[$&probe] gt half) + (v(ck250)[$&probe] gt half)
end
let divide_errors = 0
let k = 3
while k lt 31
  let count = k - 3
  if k ge 17
    let count = -1
  end
  if k ge 19
    let count = k - 19
  end
  if count ge 0
    let expect500 = 1 - (count - 2*floor(count/2))
    let pair = floor((count + 1)/2)
    let expect250 = pair - 2*floor(pair/2)
    let probe = floor((k*1n + 700p)/dt + 0.5)
    let divide_errors = divide_errors + ((v(ck500)[$&probe] gt half) ne expect500) + ((v(ck250)[$&probe] gt half) ne expect250)
  end
  let k = k + 1
end

* delays from ckd at edge 8, where both outputs change
let ia = floor(7.9n/dt + 0.5)
let ib = ia + 500
let segment = v(ckd)[$&ia,$&ib]
let clock_edge = (ia + mean(segment lt half)*length(segment))*dt
let ib = ia + 900
let segment = v(ck500)[$&ia,$&ib]
let ck500_fall = (ia + mean(segment gt half)*length(segment))*dt
let segment = v(ck250)[$&ia,$&ib]
let ck250_rise = (ia + mean(segment lt half)*length(segment))*dt
let ck500_delay = (ck500_fall - clock_edge)*1e12
let ck250_delay = (ck250_rise - clock_edge)*1e12
let skew = (ck250_rise - ck500_fall)*1e12

* duty cycles over three ck250 periods
let ia = floor(3.2n/dt + 0.5)
let ib = floor(15.2n/dt + 0.5)
let segment = v(ck500)[$&ia,$&ib]
let duty500 = mean(segment gt half)*100
let segment = v(ck250)[$&ia,$&ib]
let duty250 = mean(segment gt half)*100

* 20 to 80 % rise of ck250 at edge 8
let ia = floor(7.9n/dt + 0.5)
let ib = ia + 900
let segment = v(ck250)[$&ia,$&ib]
let low = mean(segment lt 0.2*v(vdd)[0])*length(segment)
let high = mean(segment lt 0.8*v(vdd)[0])*length(segment)
let rise = (high - low)*dt*1e12

* asynchronous clear, from rstb falling to ck250 falling between edges 16 and 17
let ia = floor(16.7n/dt + 0.5)
let ib = ia + 900
let segment = v(rstb)[$&ia,$&ib]
let reset_edge = (ia + mean(segment gt half)*length(segment))*dt
let segment = v(ck250)[$&ia,$&ib]
let clear = (ia + mean(segment gt half)*length(segment))*dt
let clear = (clear - reset_edge)*1e12

let ia = floor(3.2n/dt + 0.5)
let ib = floor(15.2n/dt + 0.5)
let segment = vdivider#branch[$&ia,$&ib]
let power = -mean(segment)*v(vdd)[0]*1e6

echo "divide_errors = $&divide_errors"
echo "reset_errors = $&reset_errors"
echo "ck500_delay_ps = $&ck500_delay"
echo "ck250_delay_ps = $&ck250_delay"
echo "ck250_after_ck500_ps = $&skew"
echo "ck500_duty_pct = $&duty500"
echo "ck250_duty_pct = $&duty250"
echo "ck250_rise_ps = $&rise"
echo "reset_clear_ps = $&clear"
echo "power_uw = $&power"
.endc
.end
