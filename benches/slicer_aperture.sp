slicer bank sampling instant after the clock edge
* the header names no corner, so the CTLE output common mode is picked by the supply
.param vcm={vdd < 1.17 ? 0.76 : (vdd > 1.23 ? 0.93 : 0.86)} vmid={0.70*vdd} rdata=300

* supplies, clock driver kept apart from the bank
vsupply vdd 0 {vdd}
vclksupply vddclk 0 {vdd}

* 1 GHz clock through a kit inverter and its wire
vclock clocksrc 0 pulse({vdd} 0 1n 40p 40p 460p 1n)
xclockp clkraw clocksrc vddclk vddclk sg13_lv_pmos w=11u l=0.13u ng=4 m=1
xclockn clkraw clocksrc 0 0 sg13_lv_nmos w=5.5u l=0.13u ng=2 m=1
rclk clkraw clk 1
xwireclk clk 0 cparasitic c=15f

* data around the ctle output common mode behind its output resistance
vdiff diff 0 pwl(0 0 1n 0)
bdatap sourcep 0 v={vcm}+v(diff)/2
bdatan sourcen 0 v={vcm}-v(diff)/2
rdatap sourcep inp {rdata}
rdatan sourcen inn {rdata}
xwirep inp 0 cparasitic c=12f
xwiren inn 0 cparasitic c=12f

* zero thresholds behind the dac outputs, 5 kohm and 1 pF each
vvmid mid 0 {vmid}
rvth2 mid vth2 5k
rvth1 mid vth1 5k
rvth0 mid vth0 5k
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

* time step pacer: a 30 GHz sine on its own capacitor, left off until the
* control script turns it on around each probed clock edge for steps of about
* 5 ps
vpace pace 0 sin(0 0 30g)
cpace pace 0 1p

* demux clocks on their own supply: the retiming clock is the bank clock's
* complement, and the divider's clocks follow the bank clock's rise by 287 ps
* (ck500) and 278 ps (ck250, with every second fall of ck500)
* sine sources behind the divider's inverter pairs add no breakpoints, so they
* cost no time steps, and the pairs still give edges of 66 and 86 ps
vloadsupply vddload 0 {vdd}
vretime retimesrc 0 pulse(0 {vdd} 1n 40p 40p 460p 1n)
xretimep rck retimesrc vddload vddload sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xretimen rck retimesrc 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
vpair pairsrc 0 sin({vdd/2+16m} {vdd/2} 500meg 0 0 -204.4)
xpairap pairmid pairsrc vddload vddload sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpairan pairmid pairsrc 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpairbp ck500 pairmid vddload vddload sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xpairbn ck500 pairmid 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vword wordsrc 0 sin({vdd/2+18m} {vdd/2} 250meg 0 0 -185.1)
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
set kept = ( vdd clk q1 pace inp inn )

let first = 1n
let period = 1n
let swing = 0.3
let ramp = 150p
let passes = 8
* steps longer than 50 ps into a regeneration can fail to converge
let maxstep = 50p
let failures = 0

* four tests on the mid slicer: a rising and a falling ramp, each after a
* decision for the old value and after one for the new, since at ss the
* last decision moves the sampling instant by several ps
let direction = vector(4)
let direction[0] = 1
let direction[1] = -1
let direction[2] = 1
let direction[3] = -1
let history = vector(4)
let history[0] = -1
let history[1] = -1
let history[2] = 1
let history[3] = 1
let need = (history * direction) gt 0

* probe offsets after the clock source edge, bracketed at the source and at the pins
let early = -40p * (1 + 0 * direction)
let late = 200p * (1 + 0 * direction)
let earlyseen = 0 * direction
let lateseen = 0 * direction
let earlyedge = -1 + 0 * direction
let lateedge = -1 + 0 * direction
let target = (late[0] - early[0]) / 2 ^ passes

* one transient, paused 0.7 ns after each clock edge to read the mid slicer's
* decision and choose the next test: a test whose history matches that
* decision is probed on the next edge, else the next edge is a preset
* each probe sits at the middle of its test's bracket, and a bracket end that
* no decision has confirmed is probed at the end itself
* the input moves to the ramp's start level 0.25 ns before the probed edge
let maxedges = 100
let pwl = vector(8 * maxedges + 8)
let edge = 0
let corners = 0
let started = 0
let lastq = -1
let lastkind = 0
let forcedto = 0
let current = -1
let currentkind = 0
let probe = 0
let breaktime = 0
let searching = 1
let waiting = 1
while searching
  * decision of the last edge
  if edge gt 0
    let last = length(time) - 1
    if time[last] lt breaktime - 0.1p or time[last] gt breaktime + 50p
      echo "Error: transient paused at the wrong time after edge $&edge"
      quit 1
    end
    let half = v(vdd)[0] / 2
    let sample = v(q1)
    let lastq = sample[last] gt half
    if lastkind eq 1
      if lastq ne forcedto
        let failures = failures + 1
      end
    end
    if lastkind eq 2
      let before = (2 * lastq - 1) * direction[current] gt 0
      if currentkind eq 0
        if before
          let early[current] = probe
          let earlyseen[current] = 1
          let earlyedge[current] = edge - 1
        else
          let late[current] = probe
          let lateseen[current] = 1
          let lateedge[current] = edge - 1
        end
      end
      * an end that fails widens the bracket to the first test's limits, and
      * only a failing limit is an error
      if currentkind eq 1
        if before
          let earlyseen[current] = 1
          let earlyedge[current] = edge - 1
        else
          if early[current] le -40p
            let failures = failures + 1
            let earlyseen[current] = 1
            let earlyedge[current] = edge - 1
          else
            let late[current] = early[current]
            let lateseen[current] = 1
            let lateedge[current] = edge - 1
            let early[current] = -40p
          end
        end
      end
      if currentkind eq 2
        if before eq 0
          let lateseen[current] = 1
          let lateedge[current] = edge - 1
        else
          if late[current] ge 200p
            let failures = failures + 1
            let lateseen[current] = 1
            let lateedge[current] = edge - 1
          else
            let early[current] = late[current]
            let earlyseen[current] = 1
            let earlyedge[current] = edge - 1
            let late[current] = 200p
          end
        end
      end
    end
  end

  * next test, preset or the end
  * the first test runs alone, and the other three start from a bracket of
  * eight resolution steps around its result
  let wide = (late - early) gt target * 1.001
  let open = 1 - (1 - wide) * earlyseen * lateseen
  if (open[0] eq 0) * waiting
    let waiting = 0
    let centre = (early[0] + late[0]) / 2
    let test = 1
    while test lt 4
      let early[test] = centre - 4 * target
      let late[test] = centre + 4 * target
      let test = test + 1
    end
    let wide = (late - early) gt target * 1.001
    let open = 1 - (1 - wide) * earlyseen * lateseen
  end
  let open = open * (1 - waiting * (vector(4) gt 0))
  let current = -1
  let pending = -1
  let test = 0
  while test lt 4
    if open[test]
      if pending lt 0
        let pending = test
      end
      if current lt 0 and need[test] eq lastq
        let current = test
      end
    end
    let test = test + 1
  end
  if pending lt 0
    let searching = 0
  end
  if edge ge maxedges - 4
    echo "Error: the aperture search found no end after $&edge clock edges"
    quit 1
  end

  if searching
    let moment = first + edge * period
    if current ge 0
      let lastkind = 2
      let currentkind = 0
      let probe = (early[current] + late[current]) / 2
      if wide[current] eq 0
        let currentkind = 1 + earlyseen[current]
        let probe = early[current]
        if earlyseen[current]
          let probe = late[current]
        end
      end
      let start = -direction[current] * swing / 2
      let finish = direction[current] * swing / 2
    else
      let lastkind = 1
      let forcedto = need[pending]
      let start = (2 * forcedto - 1) * swing / 2
      let finish = start
    end
    if edge eq 0
      let pwl[0] = 0
      let pwl[1] = start
      let corners = 2
    else
      if start ne pwl[corners - 1]
        let pwl[corners] = moment - 0.25n
        let pwl[corners + 1] = pwl[corners - 1]
        let pwl[corners + 2] = moment - 0.21n
        let pwl[corners + 3] = start
        let corners = corners + 4
      end
    end
    if lastkind eq 2
      let pwl[corners] = moment + probe - ramp / 2
      let pwl[corners + 1] = start
      let pwl[corners + 2] = moment + probe + ramp / 2
      let pwl[corners + 3] = finish
      let corners = corners + 4
    end
    let shape = pwl[0, corners - 1]
    alter @vdiff[pwl] = shape

    * fine steps from 0.1 ns before a probed edge to 0.2 ns after it, the
    * pacer starting and stopping at its present value so that it never jumps
    if lastkind eq 2
      let breaktime = moment - 0.1n
      delete all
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
      let last = length(time) - 1
      let pacing = vector(4)
      let pacing[0] = v(pace)[last]
      let pacing[1] = 1
      let pacing[2] = 30g
      let pacing[3] = time[last]
      alter @vpace[sin] = pacing
      let breaktime = moment + 0.2n
      delete all
      let latest = breaktime + 1p
      stop when time = $&breaktime
      stop when time ge $&latest
      resume
      let last = length(time) - 1
      let pacing[0] = v(pace)[last]
      let pacing[1] = 0
      alter @vpace[sin] = pacing
    end
    let edge = edge + 1
    let breaktime = moment + 0.7n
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

if failures gt 0
  echo "Error: $&failures preset or bracket decisions went the wrong way"
  quit 1
end

* crossing of the ramp at the pins against the clock, at each bracket end
let half = v(vdd)[0] / 2
let vin = v(inp) - v(inn)
let earlypin = 0 * direction
let latepin = 0 * direction
let test = 0
while test lt 4
  let side = 0
  while side lt 2
    let mark = earlyedge[test]
    if side
      let mark = lateedge[test]
    end
    let clock = -1
    let crossing = -1
    let window = first + mark * period - 0.15n
    meas tran clock when v(clk)=$&half rise=1 td=$&window > /dev/null
    meas tran crossing when vin=0 cross=1 td=$&window > /dev/null
    if clock lt 0 or crossing lt 0
      echo "Error: clock edge or ramp crossing of test $&test missing"
      quit 1
    end
    if side
      let latepin[test] = crossing - clock
    else
      let earlypin[test] = crossing - clock
    end
    let side = side + 1
  end
  let test = test + 1
end

let instants = 1e12 * (earlypin + latepin) / 2
let resolution = 1e12 * vecmax(latepin - earlypin)
if resolution gt 2 or resolution le 0
  echo "Error: the sampling instant is bracketed to $&resolution ps at the pins"
  quit 1
end
let rise = (instants[0] + instants[2]) / 2
let fall = (instants[1] + instants[3]) / 2
let memory = (instants[2] + instants[3] - instants[0] - instants[1]) / 2
let aperture = mean(instants)
echo "aperture_rise_ps = $&rise"
echo "aperture_fall_ps = $&fall"
echo "aperture_history_ps = $&memory"
echo "aperture_ps = $&aperture"
echo "aperture_resolution_ps = $&resolution"
.endc
.end
