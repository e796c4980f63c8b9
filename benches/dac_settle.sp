dac settling after code changes, quiet and with the slicers clocked
.param vcm={vdd > 1.23 ? 0.93 : vdd < 1.17 ? 0.76 : 0.86}

* supplies, clock driver kept apart from the dacs
vsupply vdd 0 dc {vdd}
vclksupply vddclk 0 dc {vdd}

* codes 127, 47, 64 and 0 100 ns apart with the slicers in precharge,
* then 127 and 0 with the clock running, 50 ps edges behind 1k
vbit6 drive6 0 pwl(0 0 2n 0 2.05n {vdd} 102n {vdd} 102.05n 0 202n 0 202.05n {vdd} 302n {vdd} 302.05n 0 432n 0 432.05n {vdd} 532n {vdd} 532.05n 0)
vbit5 drive5 0 pwl(0 0 2n 0 2.05n {vdd} 202n {vdd} 202.05n 0 432n 0 432.05n {vdd} 532n {vdd} 532.05n 0)
vbit4 drive4 0 pwl(0 0 2n 0 2.05n {vdd} 102n {vdd} 102.05n 0 432n 0 432.05n {vdd} 532n {vdd} 532.05n 0)
vbit3 drive3 0 pwl(0 0 2n 0 2.05n {vdd} 202n {vdd} 202.05n 0 432n 0 432.05n {vdd} 532n {vdd} 532.05n 0)
vbit2 drive2 0 pwl(0 0 2n 0 2.05n {vdd} 202n {vdd} 202.05n 0 432n 0 432.05n {vdd} 532n {vdd} 532.05n 0)
vbit1 drive1 0 pwl(0 0 2n 0 2.05n {vdd} 202n {vdd} 202.05n 0 432n 0 432.05n {vdd} 532n {vdd} 532.05n 0)
vbit0 drive0 0 pwl(0 0 2n 0 2.05n {vdd} 202n {vdd} 202.05n 0 432n 0 432.05n {vdd} 532n {vdd} 532.05n 0)
rsource6 drive6 code6 1k
rsource5 drive5 code5 1k
rsource4 drive4 code4 1k
rsource3 drive3 code3 1k
rsource2 drive2 code2 1k
rsource1 drive1 code1 1k
rsource0 drive0 code0 1k

* one dac a slicer, every slicer against its centre tap as in the lane
xdaclower code6 code5 code4 code3 code2 code1 code0 vthlower vmidlower vlowlower vhighlower vdd 0 dac
xdacmid code6 code5 code4 code3 code2 code1 code0 vthmid vmidmid vlowmid vhighmid vdd 0 dac
xdacupper code6 code5 code4 code3 code2 code1 code0 vthupper vmidupper vlowupper vhighupper vdd 0 dac

* 1 GHz clock through a kit inverter, about 30 ps 20-80 % at tt, from 402 ns on
vclock clocksrc 0 pulse({vdd} 0 402.5n 40p 40p 460p 1n)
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

.options method=gear

.control
save vdd clk vthlower vmidlower vthmid vmidmid vthupper vmidupper
tran 100p 632n
let time_axis = time
let index = vector(length(time_axis))
let quiet_window = 100n
let clocked_window = 100n
let clocked_start = 432n

* the clock driver edges are breakpoints, so every cycle has a point where its fall begins
let phase = time_axis - 1n*floor(time_axis/1n)
let samples = (abs(phase - 0.5n) lt 1f)*(time_axis gt 402n)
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

  * quiet settling to half a step
  let count = 0
  while count < 4
    let start = 2n + count*quiet_window
    let finish = start + quiet_window
    let inside = (time_axis ge start)*(time_axis lt finish - 0.1n)
    let tail = (time_axis ge finish - 20n)*(time_axis lt finish - 0.1n)
    let outside = abs(difference - quiet[count]) gt step/2
    if vecmax(tail*outside) > 0
      echo "Error: $pair dac not settled to half a step in quiet window $&count"
    end
    let settle = time_axis[vecmax(inside*outside*index) + 1] - start - 25p
    if settle > settle_quiet_ns
      let settle_quiet_ns = settle
    end
    let count = count + 1
  end

  * clocked settling of the full-scale change, judged at one clock phase
  let reference = vector(2)
  let reference[0] = quiet[0]
  let reference[1] = quiet[3]
  let ripple = -1
  let count = 0
  while count < 2
    let start = clocked_start + count*clocked_window
    let finish = start + clocked_window
    let inside = samples*(time_axis ge start)*(time_axis lt finish)
    let tail = samples*(time_axis ge finish - 20n)*(time_axis lt finish)
    let final = mean(tail*difference)/mean(tail)
    let outside = abs(difference - final) gt step/2
    if vecmax(tail*outside) > 0
      echo "Error: $pair dac not settled to half a step in clocked window $&count"
    end
    let settle = 1n + vecmax(inside*outside*time_axis) - start - 25p
    if vecmax(inside*outside) = 0
      let settle = vecmin(inside*time_axis + (1 - inside)) - start - 25p
    end
    if settle > settle_ns
      let settle_ns = settle
    end

    * ripple over the last clock cycle of the window
    let cycle = (time_axis ge finish - 1n)*(time_axis lt finish)
    let peak = vecmax(cycle*difference - (1 - cycle)*1e6)
    let trough = vecmin(cycle*difference + (1 - cycle)*1e6)
    if peak - trough > ripple
      let ripple = peak - trough
    end

    * sampled value against the quiet settled value
    let error = vecmax(tail*abs(difference - reference[count]))
    if error > kickback_settled_mv
      let kickback_settled_mv = error
    end
    let count = count + 1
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
