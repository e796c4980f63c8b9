dac settling after code changes, quiet and with the slicers clocked
.param vcm={vdd > 1.23 ? 0.93 : vdd < 1.17 ? 0.76 : 0.86}

* supplies, clock driver kept apart from the dacs
vsupply vdd 0 dc {vdd}
vclksupply vddclk 0 dc {vdd}

* codes 127, 47, 64 and 0 100 ns apart on both buses with the slicers in
* precharge and 127 on the falling bus after them, then one clocked edge steps
* the rising bus from 0 to 127 and the falling bus from 127 to 0, so a single
* window holds both full-scale changes
* 50 ps edges behind the 1k that drove all three dacs, scaled to 1.5k for two
* and 3k for one
vrise6 driverise6 0 pwl(0 0 2n 0 2.05n {vdd} 102n {vdd} 102.05n 0 202n 0 202.05n {vdd} 302n {vdd} 302.05n 0 506n 0 506.05n {vdd})
vrise5 driverise5 0 pwl(0 0 2n 0 2.05n {vdd} 202n {vdd} 202.05n 0 506n 0 506.05n {vdd})
vrise4 driverise4 0 pwl(0 0 2n 0 2.05n {vdd} 102n {vdd} 102.05n 0 506n 0 506.05n {vdd})
vrise3 driverise3 0 pwl(0 0 2n 0 2.05n {vdd} 202n {vdd} 202.05n 0 506n 0 506.05n {vdd})
vrise2 driverise2 0 pwl(0 0 2n 0 2.05n {vdd} 202n {vdd} 202.05n 0 506n 0 506.05n {vdd})
vrise1 driverise1 0 pwl(0 0 2n 0 2.05n {vdd} 202n {vdd} 202.05n 0 506n 0 506.05n {vdd})
vrise0 driverise0 0 pwl(0 0 2n 0 2.05n {vdd} 202n {vdd} 202.05n 0 506n 0 506.05n {vdd})
rrise6 driverise6 coderise6 1.5k
rrise5 driverise5 coderise5 1.5k
rrise4 driverise4 coderise4 1.5k
rrise3 driverise3 coderise3 1.5k
rrise2 driverise2 coderise2 1.5k
rrise1 driverise1 coderise1 1.5k
rrise0 driverise0 coderise0 1.5k

vfall6 drivefall6 0 pwl(0 0 2n 0 2.05n {vdd} 102n {vdd} 102.05n 0 202n 0 202.05n {vdd} 302n {vdd} 302.05n 0 402n 0 402.05n {vdd} 506n {vdd} 506.05n 0)
vfall5 drivefall5 0 pwl(0 0 2n 0 2.05n {vdd} 202n {vdd} 202.05n 0 402n 0 402.05n {vdd} 506n {vdd} 506.05n 0)
vfall4 drivefall4 0 pwl(0 0 2n 0 2.05n {vdd} 102n {vdd} 102.05n 0 402n 0 402.05n {vdd} 506n {vdd} 506.05n 0)
vfall3 drivefall3 0 pwl(0 0 2n 0 2.05n {vdd} 202n {vdd} 202.05n 0 402n 0 402.05n {vdd} 506n {vdd} 506.05n 0)
vfall2 drivefall2 0 pwl(0 0 2n 0 2.05n {vdd} 202n {vdd} 202.05n 0 402n 0 402.05n {vdd} 506n {vdd} 506.05n 0)
vfall1 drivefall1 0 pwl(0 0 2n 0 2.05n {vdd} 202n {vdd} 202.05n 0 402n 0 402.05n {vdd} 506n {vdd} 506.05n 0)
vfall0 drivefall0 0 pwl(0 0 2n 0 2.05n {vdd} 202n {vdd} 202.05n 0 402n 0 402.05n {vdd} 506n {vdd} 506.05n 0)
rfall6 drivefall6 codefall6 3k
rfall5 drivefall5 codefall5 3k
rfall4 drivefall4 codefall4 3k
rfall3 drivefall3 codefall3 3k
rfall2 drivefall2 codefall2 3k
rfall1 drivefall1 codefall1 3k
rfall0 drivefall0 codefall0 3k

* one dac a slicer, every slicer against its centre tap as in the lane
xdaclower codefall6 codefall5 codefall4 codefall3 codefall2 codefall1 codefall0 vthlower vmidlower vlowlower vhighlower vdd 0 dac
xdacmid coderise6 coderise5 coderise4 coderise3 coderise2 coderise1 coderise0 vthmid vmidmid vlowmid vhighmid vdd 0 dac
xdacupper coderise6 coderise5 coderise4 coderise3 coderise2 coderise1 coderise0 vthupper vmidupper vlowupper vhighupper vdd 0 dac

* 1 GHz clock through a kit inverter, about 30 ps 20-80 % at tt, from 502.5 ns on
vclock clocksrc 0 pulse({vdd} 0 502.5n 40p 40p 460p 1n)
xclockp clk clocksrc vddclk vddclk sg13_lv_pmos w=11u l=0.13u ng=4 m=1
xclockn clk clocksrc 0 0 sg13_lv_nmos w=5.5u l=0.13u ng=2 m=1

* data pair at the ctle output common mode behind its rppd load
vdata datasource 0 dc {vcm}
xsourcep datasource inp 0 rppd w=1e-6 l=1.935e-6 m=1 b=0
xsourcen datasource inn 0 rppd w=1e-6 l=1.935e-6 m=1 b=0

xbank inp inn vthupper vthmid vthlower vmidupper vmidmid vmidlower clk q2 q1 q0 vdd 0 slicer_bank

* retiming flip-flop and wire of the demux
xload2 q2 0 cparasitic C=5f
xload1 q1 0 cparasitic C=5f
xload0 q0 0 cparasitic C=5f

* the clock driver's breakpoints keep the clocked steps short, and at tt a
* loose trtol and a 1 ns step ceiling left the figures as they were
.options method=gear trtol=50 klu

.control
save vdd clk vthlower vmidlower vthmid vmidmid vthupper vmidupper
tran 100p 606n 0 1n
let time_axis = time
let index = vector(length(time_axis))
let quiet_window = 100n
let clocked_window = 100n
let clocked_start = 506n
let risinglower = 0
let risingmid = 1
let risingupper = 1

* the clock driver edges are breakpoints, so every cycle has a point where its fall begins
let phase = time_axis - 1n*floor(time_axis/1n)
let samples = (abs(phase - 0.5n) lt 1f)*(time_axis gt 502n)
let clock_high = vecmax(v(clk)*(time_axis ge clocked_start))
if clock_high < 0.9*v(vdd)[0]
  echo "Error: the clock did not run"
end

let differencelower = 1000*(v(vthlower) - v(vmidlower))
let differencemid = 1000*(v(vthmid) - v(vmidmid))
let differenceupper = 1000*(v(vthupper) - v(vmidupper))
let settle_quiet_ns = -1
let settle_ns = -1
let kickback_mv = -1
let kickback_settled_mv = -1
foreach pair lower mid upper
  let difference = difference$pair
  let rising = rising$pair

  * quiet settled values
  let quiet = vector(4)
  let count = 0
  while count < 4
    let finish = 2n + (count + 1)*quiet_window
    let tail = (time_axis ge finish - 20n)*(time_axis lt finish - 0.1n)
    let quiet[count] = mean(tail*difference)/mean(tail)
    let count = count + 1
  end
  let step = (quiet[0] - quiet[3])/127
  if step <= 0
    echo "Error: $pair dac output does not rise with the code"
  end

  * quiet settling to half a step, the crossing interpolated between time points
  let count = 0
  while count < 4
    let start = 2n + count*quiet_window
    let finish = start + quiet_window
    let inside = (time_axis ge start)*(time_axis lt finish - 0.1n)
    let tail = (time_axis ge finish - 20n)*(time_axis lt finish - 0.1n)
    let excess = abs(difference - quiet[count]) - step/2
    let outside = excess gt 0
    if vecmax(tail*outside) > 0
      echo "Error: $pair dac not settled to half a step in quiet window $&count"
    end
    let last = vecmax(inside*outside*index)
    if last > 0
      let before = excess[last]
      let after = excess[last + 1]
      let crossing = time_axis[last] + (time_axis[last + 1] - time_axis[last])*before/(before - after)
      let settle = crossing - start - 25p
      if settle > settle_quiet_ns
        let settle_quiet_ns = settle
      end
    end
    let count = count + 1
  end

  * clocked settling of the full-scale change, judged at one clock phase
  let start = clocked_start
  let finish = start + clocked_window
  let inside = samples*(time_axis ge start)*(time_axis lt finish)
  let tail = samples*(time_axis ge finish - 20n)*(time_axis lt finish)
  let final = mean(tail*difference)/mean(tail)
  let outside = abs(difference - final) gt step/2
  if vecmax(tail*outside) > 0
    echo "Error: $pair dac not settled to half a step in the clocked window"
  end
  let settle = 1n + vecmax(inside*outside*time_axis) - start - 25p
  if vecmax(inside*outside) = 0
    let settle = vecmin(inside*time_axis + (1 - inside)) - start - 25p
  end
  if settle > settle_ns
    let settle_ns = settle
  end

  * ripple over the last clock cycle at each code, before the change and at the window's end
  let ripple = -1
  let count = 0
  while count < 2
    let cycle = (time_axis ge start - 1n + count*clocked_window)*(time_axis lt start + count*clocked_window)
    let peak = vecmax(cycle*difference - (1 - cycle)*1e6)
    let trough = vecmin(cycle*difference + (1 - cycle)*1e6)
    if peak - trough > ripple
      let ripple = peak - trough
    end
    let count = count + 1
  end

  * sampled value against the quiet settled value
  let reference = rising*quiet[0] + (1 - rising)*quiet[3]
  let error = vecmax(tail*abs(difference - reference))
  if error > kickback_settled_mv
    let kickback_settled_mv = error
  end
  if ripple > kickback_mv
    let kickback_mv = ripple
  end
  let kickback$pair = ripple
  let step$pair = step
end
let settle_quiet_ns = settle_quiet_ns*1e9
let settle_ns = settle_ns*1e9

echo "settle_ns = $&settle_ns"
echo "settle_quiet_ns = $&settle_quiet_ns"
echo "kickback_mv = $&kickback_mv"
echo "kickback_settled_mv = $&kickback_settled_mv"
echo "kickback_lower_mv = $&kickbacklower"
echo "kickback_mid_mv = $&kickbackmid"
echo "kickback_upper_mv = $&kickbackupper"
echo "step_mv = $&stepmid"
.endc
.end
