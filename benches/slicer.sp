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

* time step pacer: a sine on its own capacitor, left off until the control
* script turns it on around the clock edges that need fine steps, at 30 GHz for
* steps of about 5 ps and at 20 GHz for about 7 ps
vpace pace 0 sin(0 0 20g)
cpace pace 0 1p

* demux clocks on their own supply: the retiming clock is the bank clock's
* complement, and the divider's clocks follow the bank clock's rise by 287 ps
* (ck500) and 278 ps (ck250, with every second fall of ck500)
* sine sources behind the divider's inverter pairs add no breakpoints, so they
* cost no time steps, and the pairs still give edges of 66 and 86 ps
vloadsupply vddload 0 {vdd}
vretime retimesrc 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
xretimep rck retimesrc vddload vddload sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xretimen rck retimesrc 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
vpair pairsrc 0 sin({vdd/2+16m} {vdd/2} 500meg 0 0 -114.4)
xpairap pairmid pairsrc vddload vddload sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpairan pairmid pairsrc 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpairbp ck500 pairmid vddload vddload sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xpairbn ck500 pairmid 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vword wordsrc 0 sin({vdd/2+18m} {vdd/2} 250meg 0 0 -140.1)
xwordap wordmid wordsrc vddload vddload sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xwordan wordmid wordsrc 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xwordbp ck250 wordmid vddload vddload sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xwordbn ck250 wordmid 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xwirerck rck 0 cparasitic C=10f
xwireck500 ck500 0 cparasitic C=15f
xwireck250 ck250 0 cparasitic C=20f

* demux of each slicer and the logic's flip-flops behind it
xdemux2 q2 rck ck500 ck250 word2_3 word2_2 word2_1 word2_0 vddload 0 demux
xdemux1 q1 rck ck500 ck250 word1_3 word1_2 word1_1 word1_0 vddload 0 demux
xdemux0 q0 rck ck500 ck250 word0_3 word0_2 word0_1 word0_0 vddload 0 demux
xlogic2_3 word2_3 0 cparasitic C=2f
xlogic2_2 word2_2 0 cparasitic C=2f
xlogic2_1 word2_1 0 cparasitic C=2f
xlogic2_0 word2_0 0 cparasitic C=2f
xlogic1_3 word1_3 0 cparasitic C=2f
xlogic1_2 word1_2 0 cparasitic C=2f
xlogic1_1 word1_1 0 cparasitic C=2f
xlogic1_0 word1_0 0 cparasitic C=2f
xlogic0_3 word0_3 0 cparasitic C=2f
xlogic0_2 word0_2 0 cparasitic C=2f
xlogic0_1 word0_1 0 cparasitic C=2f
xlogic0_0 word0_0 0 cparasitic C=2f

.option noopiter

.control
* only what the measurements read, saved just before the transient starts
* because delete all drops the saves along with the stops
set kept = ( vdd clk q0 q1 q2 pace inp inn sourcep sourcen i(vsupply) )

let period = 1n
let shift = 0.25n
let ramp = 50p
let preset = 60m
let overdrive = 5m
let gainstep = 110m
let passes = 6
let gainpasses = 5
* steps longer than 50 ps into a regeneration can fail to converge
let maxstep = 50p
let failures = 0
let searchfailures = 0
let broken = 0
let decision = 0
let datacm = 0
let glitches = 0
let clockrise = 0
let power = 0
let kickback = 0
let kickdiff = 0

* input capacitance in precharge, per slicer
let inputcap = 0
save inp i(vprobe)
ac lin 1 1g 1g
let admittance = i(vprobe) / v(inp)
let inputcap = abs(imag(admittance)) / (2 * pi * 1g) / 3 * 1e15
destroy all

* search tests
* group 0 tests slicer t/2 at zero threshold after a 1 (even t) or a 0 (odd t),
* groups 1 and 2 test slicer t-6 and t-9 at +110 and -110 mV after a 0
let low = vector(12)
let high = vector(12)
let step = 0 * vector(12)
let need = 0 * vector(12)
let owner = 0 * vector(12)
let family = 0 * vector(12)
let lowseen = 0 * vector(12)
let highseen = 0 * vector(12)
let index = 0
while index lt 12
  if index lt 6
    let owner[index] = floor(index / 2)
    let need[index] = 1 - index % 2
    let low[index] = -19.9m
    let high[index] = 20.1m
  else
    let family[index] = 1 + floor((index - 6) / 3)
    let owner[index] = index - 3 * family[index] - 3
    let step[index] = gainstep * (3 - 2 * family[index])
    let low[index] = step[index] - 40m
    let high[index] = step[index] + 40m
  end
  let index = index + 1
end
let target = high - low
let pass = 0
while pass lt passes
  let target = target / 2
  let pass = pass + 1
end
let target = target * (1 + (family gt 0) * (2 ^ (passes - gainpasses) - 1))

* one transient for all groups and the decision, power and kickback cycles
* it pauses 0.65 ns after each clock edge to read the decision, and the next
* input level moves 0.25 ns after the falling clock edge, after the pause
* a probe sits at the middle of its bracket and serves every slicer with the
* same bracket, and a slicer whose last decision is not the history its test
* needs gets a preset cycle first
* a bracket end that no decision has confirmed is probed at the end itself
* a new threshold settles through 5 ohm in place of 5 kohm for the 200 ps after
* a pause, so that the dac outputs need no 50 ns of settling
let maxedges = 150
let answers = vector(3 * maxedges)
let edgeof = vector(3 * maxedges)
let pwl = vector(4 * maxedges + 40)
let checked = 0
let edge = 0
let corners = 0
let started = 0
let breaktime = 0
let lastkind = 0
let forcedto = 0
let probe = 0
let level = 0
let served = 0 * vector(12)
let servedkind = 0 * vector(12)
let history = -1 + 0 * vector(3)
let group = 0
while group lt 4
  let switching = group gt 0
  let searching = (group lt 3) * (1 - broken)
  let fresh = 1
  let history = -1 + 0 * vector(3)
  while searching
    if fresh eq 0
      let last = length(time) - 1
      if time[last] lt breaktime - 0.1p or time[last] gt breaktime + 50p
        let tnow = time[last]
        echo "search: transient paused at $&tnow in place of $&breaktime"
        let searchfailures = searchfailures + 1
        let broken = 1
        break
      end
      let half = v(vdd)[0] / 2
      let slicer = 0
      while slicer lt 3
        set name = q$&slicer
        let sample = v($name)
        let decided = sample[last] gt half
        let answers[checked] = decided
        let edgeof[checked] = edge - 1
        let checked = checked + 1
        if lastkind eq 1
          if decided ne forcedto
            let searchfailures = searchfailures + 1
          end
        end
        let history[slicer] = decided
        let slicer = slicer + 1
      end
      if lastkind eq 2
        let index = 0
        while index lt 12
          if served[index]
            let decided = history[owner[index]]
            if servedkind[index] eq 0
              if decided
                let high[index] = probe
                let highseen[index] = 1
              else
                let low[index] = probe
                let lowseen[index] = 1
              end
            end
            if servedkind[index] eq 1
              if decided
                let searchfailures = searchfailures + 1
              end
              let lowseen[index] = 1
            end
            if servedkind[index] eq 2
              if decided eq 0
                let searchfailures = searchfailures + 1
              end
              let highseen[index] = 1
            end
          end
          let index = index + 1
        end
      end
    end
    let fresh = 0

    * next level: a probe, a preset or the end of the group
    let wide = (high - low) gt target * 1.001
    let kind = (1 - wide) * (1 + lowseen)
    let point = wide * (low + high) / 2 + (1 - wide) * ((1 - lowseen) * low + lowseen * high)
    let open = (family eq group) * (1 - (1 - wide) * lowseen * highseen)
    let served = 0 * vector(12)
    let leader = -1
    let pending = -1
    let index = 0
    while index lt 12
      if open[index]
        if pending lt 0
          let pending = index
        end
        if history[owner[index]] eq need[index]
          if leader lt 0
            let leader = index
            let probe = point[index]
          end
          if point[index] eq probe
            let served[index] = 1
            let servedkind[index] = kind[index]
          end
        end
      end
      let index = index + 1
    end
    if leader ge 0
      let level = probe
      let lastkind = 2
    end
    if leader lt 0 and pending ge 0
      let forcedto = need[pending]
      let level = step[pending] + preset * (2 * forcedto - 1)
      let lastkind = 1
    end
    if pending lt 0
      let searching = 0
    end
    if edge ge maxedges - 20
      echo "search: no end after $&edge clock edges"
      let searchfailures = searchfailures + 1
      let broken = 1
      let searching = 0
    end

    if searching
      if edge eq 0
        let pwl[0] = 0
        let pwl[1] = level
        let corners = 2
      else
        if level ne pwl[corners - 1]
          let pwl[corners] = edge * period + shift - ramp / 2
          let pwl[corners + 1] = pwl[corners - 1]
          let pwl[corners + 2] = edge * period + shift + ramp / 2
          let pwl[corners + 3] = level
          let corners = corners + 4
        end
      end
      let shape = pwl[0, corners - 1]
      alter @vdiff[pwl] = shape
      if switching
        let thresholdlevel = gainstep * (group eq 1) - gainstep * (group eq 2)
        alter vthreshold dc = thresholdlevel
        alter rvth2 r = 5
        alter rvth1 r = 5
        alter rvth0 r = 5
        let breaktime = edge * period + 0.4n
        delete all
        let latest = breaktime + 1p
        stop when time = $&breaktime
        stop when time ge $&latest
        resume
        alter rvth2 r = 5k
        alter rvth1 r = 5k
        alter rvth0 r = 5k
        let switching = 0
      end
      let edge = edge + 1
      let breaktime = edge * period + 0.15n
      delete all
      * a stop is stepped over at times, so a second one follows 1 ps later
      let latest = breaktime + 1p
      stop when time = $&breaktime
      stop when time ge $&latest
      if started
        resume
      else
        let started = 1
        save $kept
        tran 1p 300n 0 $&maxstep
      end
    end
  end
  let group = group + 1
end

* decision time 5 mV beyond each slicer's own flip point, rising after a 0
* and falling after a 1, slicers with equal flips decided on the same edge
* power with the input alternating +-100 mV, every latch toggling each cycle
* kickback with a static input 2 mV above zero behind 1 kohm
let flip = (low + high) / 2
let riseedge = vector(3)
let falledge = vector(3)
let poweredge = 0
let kickedge = 0
if broken eq 0
  let plan = vector(20)
  let planned = 0
  let slicer = 0
  while slicer lt 3
    let riseedge[slicer] = -1
    let falledge[slicer] = -1
    let other = 0
    while other lt slicer
      if flip[2 * other + 1] eq flip[2 * slicer + 1]
        let riseedge[slicer] = riseedge[other]
      end
      if flip[2 * other] eq flip[2 * slicer]
        let falledge[slicer] = falledge[other]
      end
      let other = other + 1
    end
    if riseedge[slicer] lt 0
      let plan[planned] = -preset
      let plan[planned + 1] = flip[2 * slicer + 1] + overdrive
      let riseedge[slicer] = edge + planned + 1
      let planned = planned + 2
    end
    if falledge[slicer] lt 0
      let plan[planned] = preset
      let plan[planned + 1] = flip[2 * slicer] - overdrive
      let falledge[slicer] = edge + planned + 1
      let planned = planned + 2
    end
    let slicer = slicer + 1
  end
  let poweredge = edge + planned + 1
  let plan[planned] = 0.1
  let plan[planned + 1] = -0.1
  let plan[planned + 2] = 0.1
  let kickedge = edge + planned + 3
  let plan[planned + 3] = 2m
  let planned = planned + 4
  let cycle = 0
  while cycle lt planned
    let level = plan[cycle]
    let moment = (edge + cycle) * period
    if level ne pwl[corners - 1]
      let pwl[corners] = moment + shift - ramp / 2
      let pwl[corners + 1] = pwl[corners - 1]
      let pwl[corners + 2] = moment + shift + ramp / 2
      let pwl[corners + 3] = level
      let corners = corners + 4
    end
    let cycle = cycle + 1
  end
  let shape = pwl[0, corners - 1]
  alter @vdiff[pwl] = shape
  alter vthreshold dc = 0
  alter rvth2 r = 5
  alter rvth1 r = 5
  alter rvth0 r = 5
  let breaktime = edge * period + 0.4n
  delete all
  let latest = breaktime + 1p
  stop when time = $&breaktime
  stop when time ge $&latest
  resume
  alter rvth2 r = 5k
  alter rvth1 r = 5k
  alter rvth0 r = 5k

  * fine time steps from just before each measured clock edge, through the
  * decision, and for power and kickback through the precharge edge too
  * the pacer starts and stops at its present value, so that it never jumps
  let winstart = vector(10)
  let winend = vector(10)
  let windows = 0
  let slicer = 0
  while slicer lt 6
    let cycle = riseedge[slicer % 3]
    if slicer gt 2
      let cycle = falledge[slicer % 3]
    end
    let seen = 0
    let other = 0
    while other lt windows
      let seen = seen + (winstart[other] eq cycle * period + 0.45n)
      let other = other + 1
    end
    if seen eq 0
      let winstart[windows] = cycle * period + 0.45n
      let winend[windows] = cycle * period + 0.95n
      let windows = windows + 1
    end
    let slicer = slicer + 1
  end
  let finewindows = windows
  let winstart[windows] = poweredge * period + 0.45n
  let winend[windows] = poweredge * period + 1.15n
  let winstart[windows + 1] = poweredge * period + 1.45n
  let winend[windows + 1] = poweredge * period + 2.15n
  let winstart[windows + 2] = kickedge * period + 0.45n
  let winend[windows + 2] = kickedge * period + 1.15n
  let windows = windows + 3
  let pacing = vector(4)
  let stage = 0
  while stage lt windows
    let breaktime = winstart[stage]
    delete all
    let latest = breaktime + 1p
    stop when time = $&breaktime
    stop when time ge $&latest
    resume
    let last = length(time) - 1
    let pacing[0] = v(pace)[last]
    let pacing[1] = 1
    let pacing[2] = 20g + 10g * (stage lt finewindows)
    let pacing[3] = time[last]
    alter @vpace[sin] = pacing
    let breaktime = winend[stage]
    delete all
    let latest = breaktime + 1p
    stop when time = $&breaktime
    stop when time ge $&latest
    resume
    let last = length(time) - 1
    let pacing[0] = v(pace)[last]
    let pacing[1] = 0
    alter @vpace[sin] = pacing
    let stage = stage + 1
  end
  let breaktime = kickedge * period + 1.55n
  delete all
  let latest = breaktime + 1p
  stop when time = $&breaktime
  stop when time ge $&latest
  resume
end

* every decision read at a pause must still stand 0.9 ns after its edge
if broken eq 0
  let half = v(vdd)[0] / 2
  let index = 0
  while index lt checked
    let slicer = index % 3
    set name = q$&slicer
    let instant = edgeof[index] * period + 1.4n
    meas tran late find v($name) at=$&instant > /dev/null
    if (late gt half) ne answers[index]
      let searchfailures = searchfailures + 1
    end
    let index = index + 1
  end
end

if broken eq 0
  let datacm = (v(inp)[0] + v(inn)[0]) / 2
  let low20 = 0.2 * v(vdd)[0]
  let high80 = 0.8 * v(vdd)[0]
  let points = length(time)
  let earlier = time[0, points - 2]
  let later = time[1, points - 1]
  let worstdelay = 0
  let case = 0
  while case lt 6
    let slicer = floor(case / 2)
    set name = q$&slicer
    let cycle = riseedge[slicer]
    if case % 2
      let cycle = falledge[slicer]
    end
    let start = cycle * period + 0.5n
    let finish = start + 0.95n
    let above = v($name) gt half
    let change = abs(above[1, points - 1] - above[0, points - 2])
    let window = (later gt start) and (later lt finish)
    let crossings = mean(change * window) * (points - 1)
    if crossings lt 0.5
      let failures = failures + 1
    else
      let glitches = glitches + crossings - 1
      let last = vecmax(change * window * earlier) - 1p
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
  let begin = riseedge[0] * period
  meas tran clock20 when v(clk)=$&low20 rise=1 td=$&begin > /dev/null
  meas tran clock80 when v(clk)=$&high80 rise=1 td=$&begin > /dev/null
  let decision = worstdelay * 1e12
  let clockrise = (clock80 - clock20) * 1e12

  let from = poweredge * period + 0.5n
  let to = from + 2 * period
  meas tran supply avg i(vsupply) from=$&from to=$&to > /dev/null
  let power = -supply * v(vdd)[0] / 3 * 1e6

  let from = kickedge * period + 0.5n
  let to = from + period
  let bumpp = v(inp) - v(sourcep)
  let bumpd = v(inp) - v(sourcep) - v(inn) + v(sourcen)
  meas tran kickmax max bumpp from=$&from to=$&to > /dev/null
  meas tran kickmin min bumpp from=$&from to=$&to > /dev/null
  meas tran diffmax max bumpd from=$&from to=$&to > /dev/null
  meas tran diffmin min bumpd from=$&from to=$&to > /dev/null
  let kickback = 1000 * max(abs(kickmax), abs(kickmin))
  let kickdiff = 1000 * max(abs(diffmax), abs(diffmin))
end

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
  if searchfailures eq 0
    echo "offset_mv_$&slicer = $&offsetmv"
    echo "thr_gain_$&slicer = $&positive"
    echo "thr_gain_neg_$&slicer = $&negative"
  end
  let slicer = slicer + 1
end
if searchfailures eq 0
  echo "hysteresis_mv = $&worsthysteresis"
  echo "thr_gain = $&worstgain"
  echo "thr_gain_neg = $&worstnegative"
  echo "resolution_mv = $&resolution"
else
  echo "search: $&searchfailures forced or bracket decisions were wrong"
end
let failures = failures + searchfailures
if failures eq 0
  echo "decision_ps = $&decision"
  echo "data_cm_v = $&datacm"
  echo "output_glitches = $&glitches"
  echo "clock_rise_ps = $&clockrise"
  echo "power_uw = $&power"
  echo "kickback_mv = $&kickback"
  echo "kickback_diff_mv = $&kickdiff"
  echo "input_cap_ff = $&inputcap"
else
  echo "decision: $&failures failed checks so far"
end
.endc
.end
