slicer bank offset, hysteresis, threshold gain, decision time, power and kickback
.param vmid={0.70*vdd} rdata=1k

* the ctle's output common mode at each corner's supply (ctle bench, out_cm_v),
* until the lane bench hands over its own figure
.param vcm={vdd < 1.17 ? 0.76 : vdd > 1.23 ? 0.93 : 0.86}

* supplies, clock driver kept apart from the bank
vsupply vdd 0 {vdd}
vclksupply vddclk 0 {vdd}

* 1 GHz clock through a kit inverter, about 30 ps 20-80 % at tt
vclock clocksrc 0 pulse({vdd} 0 0.5n 40p 40p 460p 1n)
xclockp clk clocksrc vddclk vddclk sg13_lv_pmos w=11u l=0.13u ng=4 m=1
xclockn clk clocksrc 0 0 sg13_lv_nmos w=5.5u l=0.13u ng=2 m=1

* data around vcm behind the ctle load resistance
vdiff diff 0 pwl(0 0 1n 0)
bdatap sourcep 0 v={vcm}+v(diff)/2
bdatan sourcen 0 v={vcm}-v(diff)/2
vprobe sourcep acsource dc 0 ac 1
rdatap acsource inp {rdata}
rdatan sourcen inn {rdata}

* dac outputs, 5 kohm and 1 pF each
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
let period = 1n
let shift = 0.1n
let ramp = 50p
let preset = 60m
let overdrive = 5m
let gainstep = 110m
let ncycle = 12
let failures = 0

* input capacitance in precharge, per slicer
let inputcap = 0
ac lin 1 1g 1g
let admittance = i(vprobe) / v(inp)
let inputcap = abs(imag(admittance)) / (2 * pi * 1g) / 3 * 1e15
destroy all

* search tests
* group 0 tests slicer t/2 at zero threshold after a forced 1 (even t) or 0 (odd t)
* groups 1 and 2 test slicer t at +110 and -110 mV after a forced 0
let low = vector(12)
let high = vector(12)
let step = 0 * vector(12)
let first = vector(3)
let count = vector(3)
let first[1] = 6
let first[2] = 9
let count[0] = 6
let count[1] = 3
let count[2] = 3
let levels = vector(12)
let pwl = vector(46)
let index = 0
while index lt 12
  if index lt 6
    let low[index] = -19.9m
    let high[index] = 20.1m
  else
    let step[index] = gainstep * (1 - 2 * floor((index - 6) / 3))
    let low[index] = step[index] - 40m
    let high[index] = step[index] + 40m
  end
  let index = index + 1
end

* binary search on the data input, one transient a group and pass
* pass -1 only checks that the bracket ends decide as expected
let pass = -1
while pass lt 9
  let group = 0
  while group lt 3
    alter vthreshold dc = step[first[group]]
    let tests = count[group]
    let test = 0
    while test lt tests
      let index = first[group] + test
      let sign = -1
      if group eq 0
        let sign = 1 - 2 * (test % 2)
      end
      let probe = (low[index] + high[index]) / 2
      if pass lt 0
        if sign gt 0
          let probe = low[index]
        else
          let probe = high[index]
        end
      end
      let levels[2 * test] = step[index] + sign * preset
      let levels[2 * test + 1] = probe
      let test = test + 1
    end
    let cycles = 2 * tests
    let pwl[0] = 0
    let pwl[1] = levels[0]
    let cycle = 1
    while cycle lt 12
      let pwl[4 * cycle - 2] = cycle * period + shift - ramp / 2
      let pwl[4 * cycle - 1] = levels[min(cycle, cycles) - 1]
      let pwl[4 * cycle] = cycle * period + shift + ramp / 2
      let pwl[4 * cycle + 1] = levels[min(cycle, cycles - 1)]
      let cycle = cycle + 1
    end
    alter @vdiff[pwl] = pwl
    let stop = (cycles + 0.5) * period
    tran 1p $&stop 0 5p
    let half = v(vdd)[0] / 2
    let test = 0
    while test lt tests
      let index = first[group] + test
      let slicer = test
      let sign = -1
      if group eq 0
        let slicer = floor(test / 2)
        let sign = 1 - 2 * (test % 2)
      end
      set name = q$&slicer
      let instant = (2 * test + 1) * period + 0.4n
      meas tran forced find v($name) at=$&instant > /dev/null
      let instant = (2 * test + 2) * period + 0.4n
      meas tran answer find v($name) at=$&instant > /dev/null
      if (forced - half) * sign lt 0
        let failures = failures + 1
      end
      let probe = levels[2 * test + 1]
      if pass lt 0
        if (answer gt half) ne (sign lt 0)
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
let worsthysteresis = 0
let worstgain = 1
let worstnegative = 1
let slicer = 0
while slicer lt 3
  let offset = (flip[2 * slicer] + flip[2 * slicer + 1]) / 2
  let hysteresis = 1000 * (flip[2 * slicer] - flip[2 * slicer + 1])
  let positive = (flip[6 + slicer] - offset) / gainstep
  let negative = (offset - flip[9 + slicer]) / gainstep
  if abs(hysteresis) gt abs(worsthysteresis)
    let worsthysteresis = hysteresis
  end
  if abs(positive - 1) gt abs(worstgain - 1)
    let worstgain = positive
  end
  if abs(negative - 1) gt abs(worstnegative - 1)
    let worstnegative = negative
  end
  let offsetmv = 1000 * offset
  if failures eq 0
    echo "offset_mv_$&slicer = $&offsetmv"
    echo "thr_gain_$&slicer = $&positive"
    echo "thr_gain_neg_$&slicer = $&negative"
  end
  let slicer = slicer + 1
end
if failures eq 0
  echo "hysteresis_mv = $&worsthysteresis"
  echo "thr_gain = $&worstgain"
  echo "thr_gain_neg = $&worstnegative"
  echo "resolution_mv = $&resolution"
else
  echo "search: $&failures forced or bracket decisions were wrong"
end

* decision time 5 mV beyond each slicer's own flip point, rising after a 0 and
* falling after a 1
* the last crossing of Q in the cycle counts, so a glitch cannot shorten it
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
let datacm = (v(inp)[0] + v(inn)[0]) / 2
let half = v(vdd)[0] / 2
let low20 = 0.2 * v(vdd)[0]
let high80 = 0.8 * v(vdd)[0]
let points = length(time)
let later = time[1, points - 1]
let worstdelay = 0
let glitches = 0
let case = 0
while case lt 6
  let slicer = floor(case / 2)
  set name = q$&slicer
  let cycle = 4 * slicer + 1 + 2 * (case % 2)
  let start = cycle * period + 0.5n
  let stop = start + 0.95n
  let above = v($name) gt half
  let change = abs(above[1, points - 1] - above[0, points - 2])
  let window = (later gt start) and (later lt stop)
  let crossings = mean(change * window) * (points - 1)
  if crossings lt 0.5
    let failures = failures + 1
  else
    let glitches = glitches + crossings - 1
    let last = vecmax(change * window * later) - 10p
    let begin = cycle * period
    meas tran clockedge when v(clk)=$&half rise=1 td=$&begin > /dev/null
    if case % 2 eq 0
      meas tran outedge when v($name)=$&half rise=1 td=$&last > /dev/null
    else
      meas tran outedge when v($name)=$&half fall=1 td=$&last > /dev/null
    end
    let delay = outedge - clockedge
    if delay gt worstdelay
      let worstdelay = delay
    end
  end
  let instant = (cycle + 1) * period + 0.4n
  meas tran settled find v($name) at=$&instant > /dev/null
  if (settled gt half) eq (case % 2)
    let failures = failures + 1
  end
  let case = case + 1
end
meas tran clock20 when v(clk)=$&low20 rise=2 > /dev/null
meas tran clock80 when v(clk)=$&high80 rise=2 > /dev/null
let decision = worstdelay * 1e12
let clockrise = (clock80 - clock20) * 1e12
if failures eq 0
  echo "decision_ps = $&decision"
  echo "data_cm_v = $&datacm"
  echo "output_glitches = $&glitches"
  echo "clock_rise_ps = $&clockrise"
else
  echo "decision: $&failures failed checks so far"
end
destroy all

* power with the input alternating +-100 mV, every latch toggling each cycle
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
if failures eq 0
  echo "power_uw = $&power"
end
destroy all

* kickback with a static input 2 mV above zero behind 1 kohm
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
  echo "kickback_mv = $&kickback"
  echo "kickback_diff_mv = $&kickdiff"
  echo "input_cap_ff = $&inputcap"
end
.endc
.end
