slicer bank: offset, hysteresis, threshold gain, decision time, power and kickback
.param vcm={0.70*vdd} vmid={0.70*vdd} rdata=1k

* supplies, clock driver kept apart from the bank
vsupply vdd 0 {vdd}
vclksupply vddclk 0 {vdd}

* clock: 1 GHz pulse with 40 ps edges through a kit inverter
vclock clocksrc 0 pulse({vdd} 0 0.5n 40p 40p 460p 1n)
xclockp clk clocksrc vddclk vddclk sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xclockn clk clocksrc 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1

* data: differential level around vcm behind the source resistance of the ctle loads
vdiff diff 0 pwl(0 0 1n 0)
bdatap sourcep 0 v={vcm}+v(diff)/2
bdatan sourcen 0 v={vcm}-v(diff)/2
rdatap sourcep inp {rdata}
rdatan sourcen inn {rdata}

* thresholds: dac outputs, 5 kohm and 1 pF each
vthreshold thresholdstep 0 0
bvth2 th2 0 v={vmid}+v(thresholdstep)
bvth1 th1 0 v={vmid}+v(thresholdstep)
bvth0 th0 0 v={vmid}+v(thresholdstep)
vvmid mid 0 {vmid}
rvth2 th2 vth2 5k
rvth1 th1 vth1 5k
rvth0 th0 vth0 5k
rvmid2 mid vmid2 5k
rvmid1 mid vmid1 5k
rvmid0 mid vmid0 5k
cvth2 vth2 0 1p
cvth1 vth1 0 1p
cvth0 vth0 0 1p
cvmid2 vmid2 0 1p
cvmid1 vmid1 0 1p
cvmid0 vmid0 0 1p

xbank inp inn vth2 vth1 vth0 vmid2 vmid1 vmid0 clk q2 q1 q0 vdd 0 slicer_bank

* retiming flip-flop and wire of the demux
xload2 q2 0 cparasitic C=5f
xload1 q1 0 cparasitic C=5f
xload0 q0 0 cparasitic C=5f

.control
set wr_singlescale
let period = 1n
let shift = 0.1n
let ramp = 50p
let preset = 60m
let overdrive = 5m
let gainstep = 110m
let ncycle = 12

* tests 0-5 at zero threshold, 6-11 at the gain step: slicer (test mod 6)/2,
* even tests after a forced 1, odd tests after a forced 0
let low = vector(12)
let high = vector(12)
let levels = vector(12)
let decided = vector(12)
let pwl = vector(46)
let test = 0
while test lt 6
  let low[test] = -19.9m
  let high[test] = 20.1m
  let low[test + 6] = gainstep - 30m
  let high[test + 6] = gainstep + 30m
  let test = test + 1
end

* binary search on the data input, one transient a group and pass, the first
* pass checks that both bracket ends decide as expected
let pass = -1
let failures = 0
while pass lt 10
  let group = 0
  while group lt 2
    alter vthreshold dc = group * gainstep
    let test = 0
    while test lt 6
      let index = group * 6 + test
      let sign = 1 - 2 * (test % 2)
      let probe = (low[index] + high[index]) / 2
      if pass lt 0
        if test % 2 eq 0
          let probe = low[index]
        else
          let probe = high[index]
        end
      end
      let levels[2 * test] = group * gainstep + sign * preset
      let levels[2 * test + 1] = probe
      let test = test + 1
    end
    let pwl[0] = 0
    let pwl[1] = levels[0]
    let cycle = 1
    while cycle lt ncycle
      let pwl[4 * cycle - 2] = cycle * period + shift - ramp / 2
      let pwl[4 * cycle - 1] = levels[cycle - 1]
      let pwl[4 * cycle] = cycle * period + shift + ramp / 2
      let pwl[4 * cycle + 1] = levels[cycle]
      let cycle = cycle + 1
    end
    alter @vdiff[pwl] = pwl
    tran 1p 12.5n 0 5p
    let half = v(vdd)[0] / 2
    let test = 0
    while test lt 6
      let index = group * 6 + test
      let slicer = floor(test / 2)
      set name = q$&slicer
      let sign = 1 - 2 * (test % 2)
      let instant = (2 * test + 1) * period + 0.4n
      meas tran forced find v($name) at=$&instant > /dev/null
      let instant = (2 * test + 2) * period + 0.4n
      meas tran answer find v($name) at=$&instant > /dev/null
      if (forced - half) * sign lt 0
        let failures = failures + 1
      end
      let probe = levels[2 * test + 1]
      if pass lt 0
        if (answer gt half) ne (test % 2)
          let failures = failures + 1
        end
      else
        if answer gt half
          let high[index] = probe
        else
          let low[index] = probe
        end
      end
      let test = test + 1
    end
    destroy all
    let group = group + 1
  end
  let pass = pass + 1
end

let flip = (low + high) / 2
let resolution = 1000 * vecmax(high - low)
let worsthyst = 0
let worstgain = 1
let slicer = 0
while slicer lt 3
  let after1 = flip[2 * slicer]
  let after0 = flip[2 * slicer + 1]
  let offset = 1000 * (after1 + after0) / 2
  let hyst = 1000 * (after1 - after0)
  let gain = ((flip[2 * slicer + 6] + flip[2 * slicer + 7]) / 2 - offset / 1000) / gainstep
  if abs(hyst) gt abs(worsthyst)
    let worsthyst = hyst
  end
  if abs(gain - 1) gt abs(worstgain - 1)
    let worstgain = gain
  end
  if failures eq 0
    echo "offset_mv_$&slicer = $&offset"
    echo "hysteresis_mv_$&slicer = $&hyst"
    echo "thr_gain_$&slicer = $&gain"
  end
  let slicer = slicer + 1
end
if failures eq 0
  echo "hysteresis_mv = $&worsthyst"
  echo "thr_gain = $&worstgain"
  echo "resolution_mv = $&resolution"
else
  echo "search: $&failures forced or bracket decisions were wrong"
end

* decision time: 5 mV beyond each slicer's own flip point, rising after a 0
* and falling after a 1
alter vthreshold dc = 0
let slicer = 0
while slicer lt 3
  let levels[4 * slicer] = -preset
  let levels[4 * slicer + 1] = flip[2 * slicer + 1] + overdrive
  let levels[4 * slicer + 2] = preset
  let levels[4 * slicer + 3] = flip[2 * slicer] - overdrive
  let slicer = slicer + 1
end
let pwl[0] = 0
let pwl[1] = levels[0]
let cycle = 1
while cycle lt ncycle
  let pwl[4 * cycle - 2] = cycle * period + shift - ramp / 2
  let pwl[4 * cycle - 1] = levels[cycle - 1]
  let pwl[4 * cycle] = cycle * period + shift + ramp / 2
  let pwl[4 * cycle + 1] = levels[cycle]
  let cycle = cycle + 1
end
alter @vdiff[pwl] = pwl
tran 1p 12.5n 0 5p
let half = v(vdd)[0] / 2
let low20 = 0.2 * v(vdd)[0]
let high80 = 0.8 * v(vdd)[0]
let worstdelay = 0
let slicer = 0
while slicer lt 3
  set name = q$&slicer
  let start = (4 * slicer + 1) * period
  meas tran clockedge when v(clk)=$&half rise=1 td=$&start > /dev/null
  meas tran outedge when v($name)=$&half rise=1 td=$&start > /dev/null
  let instant = start + period + 0.4n
  meas tran settled find v($name) at=$&instant > /dev/null
  if settled lt half
    let failures = failures + 1
  end
  let delay = outedge - clockedge
  if delay gt worstdelay
    let worstdelay = delay
  end
  let start = (4 * slicer + 3) * period
  meas tran clockedge when v(clk)=$&half rise=1 td=$&start > /dev/null
  meas tran outedge when v($name)=$&half fall=1 td=$&start > /dev/null
  let instant = start + period + 0.4n
  meas tran settled find v($name) at=$&instant > /dev/null
  if settled gt half
    let failures = failures + 1
  end
  let delay = outedge - clockedge
  if delay gt worstdelay
    let worstdelay = delay
  end
  let slicer = slicer + 1
end
meas tran clock20 when v(clk)=$&low20 rise=2 > /dev/null
meas tran clock80 when v(clk)=$&high80 rise=2 > /dev/null
let decision = worstdelay * 1e12
let clockrise = (clock80 - clock20) * 1e12
if failures eq 0
  echo "decision_ps = $&decision"
  echo "clock_rise_ps = $&clockrise"
else
  echo "decision: $&failures wrong or unsettled decisions"
end
destroy all

* power: input alternating +-100 mV, so every latch toggles each cycle
let cycle = 0
while cycle lt ncycle
  let levels[cycle] = 0.1 * (1 - 2 * (cycle % 2))
  let cycle = cycle + 1
end
let pwl[0] = 0
let pwl[1] = levels[0]
let cycle = 1
while cycle lt ncycle
  let pwl[4 * cycle - 2] = cycle * period + shift - ramp / 2
  let pwl[4 * cycle - 1] = levels[cycle - 1]
  let pwl[4 * cycle] = cycle * period + shift + ramp / 2
  let pwl[4 * cycle + 1] = levels[cycle]
  let cycle = cycle + 1
end
alter @vdiff[pwl] = pwl
tran 1p 12.5n 0 5p
meas tran supply avg i(vsupply) from=2.5n to=10.5n > /dev/null
let power = -supply * v(vdd)[0] / 3 * 1e6
destroy all

* kickback: static input 2 mV above zero, 1 kohm source
alter @vdiff[pwl] = [ 0 2m 1n 2m ]
tran 1p 6.5n 0 5p
let bumpp = v(inp) - v(sourcep)
let bumpd = v(inp) - v(sourcep) - v(inn) + v(sourcen)
meas tran kickmax max bumpp from=2.5n to=6.5n > /dev/null
meas tran kickmin min bumpp from=2.5n to=6.5n > /dev/null
meas tran diffmax max bumpd from=2.5n to=6.5n > /dev/null
meas tran diffmin min bumpd from=2.5n to=6.5n > /dev/null
let kickback = 1000 * max(abs(kickmax), abs(kickmin))
let kickdiff = 1000 * max(abs(diffmax), abs(diffmin))
if failures eq 0
  echo "power_uw = $&power"
  echo "kickback_mv = $&kickback"
  echo "kickback_diff_mv = $&kickdiff"
end
.endc
.end
