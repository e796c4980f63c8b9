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

* retiming flip-flop and wire of the demux
xload2 q2 0 cparasitic C=5f
xload1 q1 0 cparasitic C=5f
xload0 q0 0 cparasitic C=5f

.control
let first = 1n
let period = 1n
let swing = 0.3
let ramp = 150p
let failures = 0

* four tests on the mid slicer: a rising and a falling ramp, each after a
* decision for the old value and after one for the new, since at ss the
* last decision moves the sampling instant by several ps
* test t is on clock edge 2t + 1, its preset on edge 2t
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

* probe offsets after the clock source edge, bracketed at the source and at the pins
let early = -40p * (1 + 0 * direction)
let late = 200p * (1 + 0 * direction)
let earlypin = 0 * direction
let latepin = 0 * direction
let probe = 0 * direction
let pwl = vector(50)

* passes -2 and -1 check that the bracket ends decide as expected
let pass = -2
while pass lt 9
  if pass eq -2
    let probe = early
  end
  if pass eq -1
    let probe = late
  end
  if pass ge 0
    let probe = (early + late) / 2
  end

  let pwl[0] = 0
  let pwl[1] = history[0] * direction[0] * swing / 2
  let test = 0
  while test lt 4
    let preset = first + 2 * test * period
    let edge = preset + period
    let base = 2 + 12 * test
    let held = history[test] * direction[test] * swing / 2
    let pwl[base] = preset - 0.55n
    let pwl[base + 1] = pwl[base - 1]
    let pwl[base + 2] = preset - 0.51n
    let pwl[base + 3] = held
    let pwl[base + 4] = preset + 0.45n
    let pwl[base + 5] = held
    let pwl[base + 6] = preset + 0.49n
    let pwl[base + 7] = -direction[test] * swing / 2
    let pwl[base + 8] = edge + probe[test] - ramp / 2
    let pwl[base + 9] = -direction[test] * swing / 2
    let pwl[base + 10] = edge + probe[test] + ramp / 2
    let pwl[base + 11] = direction[test] * swing / 2
    let test = test + 1
  end
  alter @vdiff[pwl] = pwl
  let stop = first + 7 * period + 0.45n
  tran 1p $&stop 0 2p
  let half = v(vdd)[0] / 2
  let vin = v(inp) - v(inn)

* a decision that already follows the ramp means the crossing came before the sampling instant
  let test = 0
  while test lt 4
    let preset = first + 2 * test * period
    let edge = preset + period
    let count = 2 * test + 2
    let clock = -1
    let crossing = -1
    meas tran clock when v(clk)=$&half rise=$&count > /dev/null
    let window = edge - 0.4n
    meas tran crossing when vin=0 cross=1 td=$&window > /dev/null
    if clock lt 0 or crossing lt 0
      echo "Error: clock edge or ramp crossing of test $&test missing in pass $&pass"
      quit 1
    end
    let instant = preset + 0.4n
    meas tran presetq find v(q1) at=$&instant > /dev/null
    let instant = edge + 0.4n
    meas tran answer find v(q1) at=$&instant > /dev/null
    if (presetq - half) * history[test] * direction[test] lt 0
      let failures = failures + 1
    end
    let before = (answer - half) * direction[test] gt 0
    if pass eq -2 and before eq 0
      let failures = failures + 1
    end
    if pass eq -1 and before eq 1
      let failures = failures + 1
    end
    if before eq 1
      let early[test] = probe[test]
      let earlypin[test] = crossing - clock
    else
      let late[test] = probe[test]
      let latepin[test] = crossing - clock
    end
    let test = test + 1
  end
  destroy all
  let pass = pass + 1
end

if failures gt 0
  echo "Error: $&failures preset or bracket decisions went the wrong way"
  quit 1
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
