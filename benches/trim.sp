trim: slicer offsets before and after the threshold trim, one bank and its dacs behind the ctle

* supplies, clock driver kept apart
vsupply vdd 0 {vdd}
vsupplyq vddq 0 {vddq}
vclocksupply vddclock 0 {vdd}
vtt vtt 0 {vddq}
ven en 0 {vdd}

* bias
xbias en ibias ibias_stb vref vdd vddq 0 rx_bias
xstb_diode ibias_stb ibias_stb 0 0 sg13_lv_nmos w=16u l=0.5u ng=1 m=1

* pad: 40 ohm source into pad_rx, a dc level and a staircase on top
vbase drive_base 0 {vddq - 1.5}
vsweep drive_sweep drive_base dc 0.9
vlevel drive drive_sweep dc 0 pwl(0 0 1n 0)
rsource drive in 40
xpad in vtt vddq 0 pad_rx

* ctle at boost code 0
vbst2 bst2 0 0
vbst1 bst1 0 0
vbst0 bst0 0 0
vtrim trim 0 0
xctle in vref bst2 bst1 bst0 trim ibias outp outn vdd vddq 0 ctle

* the other bank, its clock parked low, and the wire
vparked parked 0 0
vother other 0 {0.7*vdd}
xother outp outn other other other other other other parked p2 p1 p0 vdd 0 slicer_bank
xwirep outp 0 cparasitic c=12f
xwiren outn 0 cparasitic c=12f

* 1 GHz clock through a kit inverter
* the edges rise about 60 ps after each whole nanosecond, so that a 1 ns grid reads every decision just
* before the next edge
vclock clocksrc 0 pulse({vdd} 0 30p 40p 40p 460p 1n)
xclockp clk clocksrc vddclock vddclock sg13_lv_pmos w=11u l=0.13u ng=4 m=1
xclockn clk clocksrc 0 0 sg13_lv_nmos w=5.5u l=0.13u ng=2 m=1

* code bits from a count, each behind 1k
.subckt code_source count b6 b5 b4 b3 b2 b1 b0 vdd
bbit6 d6 0 v = v(vdd)*(floor((v(count) + 0.5)/64) - 2*floor((v(count) + 0.5)/128))
bbit5 d5 0 v = v(vdd)*(floor((v(count) + 0.5)/32) - 2*floor((v(count) + 0.5)/64))
bbit4 d4 0 v = v(vdd)*(floor((v(count) + 0.5)/16) - 2*floor((v(count) + 0.5)/32))
bbit3 d3 0 v = v(vdd)*(floor((v(count) + 0.5)/8) - 2*floor((v(count) + 0.5)/16))
bbit2 d2 0 v = v(vdd)*(floor((v(count) + 0.5)/4) - 2*floor((v(count) + 0.5)/8))
bbit1 d1 0 v = v(vdd)*(floor((v(count) + 0.5)/2) - 2*floor((v(count) + 0.5)/4))
bbit0 d0 0 v = v(vdd)*(floor(v(count) + 0.5) - 2*floor((v(count) + 0.5)/2))
r6 d6 b6 1k
r5 d5 b5 1k
r4 d4 b4 1k
r3 d3 b3 1k
r2 d2 b2 1k
r1 d1 b1 1k
r0 d0 b0 1k
.ends

* dacs and slicer references
* every slicer is referred to its dac's centre tap, as in the lane
vcount0 count0 0 dc 64
vcount1 count1 0 dc 64
vcount2 count2 0 dc 64
xcode0 count0 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 vdd code_source
xcode1 count1 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 vdd code_source
xcode2 count2 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 vdd code_source
xdac0 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 vth0 ref0 low0 high0 vdd 0 dac
xdac1 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 vth1 ref1 low1 high1 vdd 0 dac
xdac2 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 vth2 ref2 low2 high2 vdd 0 dac

xbank outp outn vth2 vth1 vth0 ref2 ref1 ref0 clk q2 q1 q0 vdd 0 slicer_bank

* retiming flip-flop and wire of the demux
xloadq2 q2 0 cparasitic c=5f
xloadq1 q1 0 cparasitic c=5f
xloadq0 q0 0 cparasitic c=5f

.save v(vdd) v(vddq) v(in) v(outp) v(outn) v(vref) v(xctle.gate) v(q0) v(q1) v(q2)
.save v(xbank.outp0) v(xbank.outn0) v(xbank.outp1) v(xbank.outn1) v(xbank.outp2) v(xbank.outn2)

.control
* every vector that must outlive an analysis is made here, because a let after an analysis puts a new vector
* into that analysis's plot, where the next analysis no longer sees it
* levels are x, in mV of ctle output (outp - outn) from its output at the ideal zero; they reach the pad source
* through this run's dc transfer
let maxstep = 10p

* a decision's regeneration time, from the whole nanosecond before its clock edge to the bank's latch nodes 0.6 V
* apart, is about 380 ps at 1 mV from the flip and 37 ps shorter for every factor e beyond (36.9 ps, 1.2 ps rms,
* fitted to the decisions within 3 mV of their flips in two samples), so that each decision also says how far its
* flip is: the searches aim with it and need a few tests where halvings needed ten
let slope = 37
let a_univ = 380

* the slot transient reads slicer s right after slot s - 1 at slicer s - 1's level, with about 2 % of that step
* still settling at the decision (1.0 and 1.2 mV on slicer 2 in samples 1 and 2), so its search starts that far
* off the first estimate
let lag_gain = 0.019
let lsb = 3.5
let big = 1000
let half = 0
let pad_top = 0
let supply = 0
let mid_source = 0
let ctle_offset_v = 0
let x_min = 0
let x_max = 0
let level = 0
let target = 0
let source = 0
let xq = 0
let index = 0
let slicer = 0
let s = 0
let k = 0
let r = 0
let est = 0
let worst = 0
let pick = 0
let ntest = 0
let phase = 0
let round = 0
let again = 0
let failures = 0
let tc0 = 0
let tc1 = 0
let a0 = 0
let a1 = 0
let dv = 0
let base = 0
let dist = 0
let code = 0
let step = 0
let raw = 0
let residual = 0
let raw_worst = 0
let residual_worst = 0
let ctle_offset_mv = 0
let staircase = vector(12)
let wbase = vector(3)
let rt = vector(3)
let rdec = vector(3)
let rmeta = vector(3)
let qdec = vector(3)
let lo_x = vector(3)
let lo_t = vector(3)
let lo2_x = vector(3)
let lo2_t = vector(3)
let hi_x = vector(3)
let hi_t = vector(3)
let hi2_x = vector(3)
let hi2_t = vector(3)
let flip = vector(3)
let spread = vector(3)
let acal = vector(3)
let ncal = vector(3)
let hx = vector(16)
let ht = vector(48)
let x2 = vector(3)
let raws = vector(3)
let codes = vector(3)
let zero_code = vector(3)
let one_code = vector(3)
let trim_done = vector(3)
let residuals = vector(3)

* ctle transfer with the signal path closed
* the source level that puts the ctle gate at VREF is the ideal zero, and the ctle's output there is its own offset
dc vsweep 0.2 1.6 5m
set transfer = $curplot
let supply = v(vdd)[0]
let half = supply / 2
let pad_top = v(vddq)[0]
let diff = v(outp) - v(outn)
let gate_error = v(xctle.gate) - v(vref)
meas dc ctle_offset find diff when gate_error=0 > /dev/null
meas dc zero_source find v-sweep when gate_error=0 > /dev/null
let ctle_offset_v = ctle_offset
let mid_source = zero_source
let level = pad_top - 0.6
meas dc wide_bottom find v-sweep when v(in)=$&level > /dev/null
let level = pad_top
meas dc wide_top find v-sweep when v(in)=$&level > /dev/null
meas dc diff_bottom find diff at=wide_bottom > /dev/null
meas dc diff_top find diff at=wide_top > /dev/null
let x_min = 1000 * (diff_bottom - ctle_offset_v)
let x_max = 1000 * (diff_top - ctle_offset_v)
alter vsweep dc = 0
let slicer = 0
while slicer lt 3
  let acal[slicer] = a_univ
  let wbase[slicer] = 0
  let slicer = slicer + 1
end

* phase 0 finds the flips at the zero-threshold codes between the outer pad levels, then three-slot transients
* take them over and the trim follows; phase 1 finds the flips at the trimmed codes
* a test holds the pad at one level from the operating point on and reads all three slicers at the first clock
* edge, where they are as freshly precharged as at every later one; each flip is held between the lowest level
* that reads 1 (hi) and the highest that reads 0 (lo), and the next test aims at the flip that those decisions'
* regeneration times put there, a little beyond it while only one side is known
let phase = 0
while phase lt 2
  let slicer = 0
  while slicer lt 3
    let lo_x[slicer] = -big
    let hi_x[slicer] = big
    let lo2_x[slicer] = -big
    let hi2_x[slicer] = big
    let lo_t[slicer] = 0
    let hi_t[slicer] = 0
    let lo2_t[slicer] = 0
    let hi2_t[slicer] = 0
    let spread[slicer] = big
    let slicer = slicer + 1
  end
  let index = 0
  while index lt 6
    let staircase[2 * index] = 1n * index
    let index = index + 1
  end
  let xq = 0
  let ntest = 0
  let again = 1
  while again eq 1
    setplot $transfer
    let target = ctle_offset_v + xq / 1000
    meas dc lv find v-sweep when diff=$&target > /dev/null
    let source = lv
    let index = 0
    while index lt 6
      let staircase[2 * index + 1] = source
      let index = index + 1
    end
    alter @vlevel[pwl] = staircase
    tran 0.1n 0.53n 0 $&maxstep

    * regeneration times and decisions: a slicer reads 1 when its latch node on the outp side falls
    let s = 0
    while s lt 3
      set pa = xbank.outp$&s
      set pb = xbank.outn$&s
      let base = wbase[s]
      let dd = v($pa) - v($pb)
      let win = (time gt (base + 0.03n)) * (time lt (base + 0.53n))
      let part = win * (abs(dd) gt 0.6)
      let tc1 = vecmin(time + (1 - part))
      if tc1 lt 1
        let tc0 = vecmax(time * win * (time lt tc1))
        let a1 = vecmax(abs(dd) * (abs(time - tc1) lt 1e-18))
        let a0 = vecmax(abs(dd) * (abs(time - tc0) lt 1e-18))
        let rt[s] = 1e12 * (tc0 + (0.6 - a0) * (tc1 - tc0) / (a1 - a0) - base)
        let dv = vecmax(dd * (abs(time - tc1) lt 1e-18)) + vecmin(dd * (abs(time - tc1) lt 1e-18))
        let rdec[s] = dv lt 0
        let rmeta[s] = 0
      else
        let rt[s] = 600
        let rmeta[s] = 1
      end
      let s = s + 1
    end
    let hx[ntest] = xq
    let s = 0
    while s lt 3
      let ht[3 * ntest + s] = rt[s]
      if rmeta[s] eq 1
        let lo_x[s] = xq
        let hi_x[s] = xq
        let lo_t[s] = rt[s]
        let hi_t[s] = rt[s]
      else
        if rdec[s] eq 1
          if xq lt hi_x[s]
            let hi2_x[s] = hi_x[s]
            let hi2_t[s] = hi_t[s]
            let hi_x[s] = xq
            let hi_t[s] = rt[s]
          end
        else
          if xq gt lo_x[s]
            let lo2_x[s] = lo_x[s]
            let lo2_t[s] = lo_t[s]
            let lo_x[s] = xq
            let lo_t[s] = rt[s]
          end
        end
      end
      let s = s + 1
    end
    let ntest = ntest + 1
    echo "trim: phase $&phase test $&ntest at $&xq mV reads $&rdec in $&rt ps"

    * estimates; a flip counts as held once a decision on each side is known and the nearer one is within
    * 1.5 mV, where the estimate is good to about 0.2 mV; the least held flip aims the next test
    let worst = 0
    let pick = -1
    let s = 0
    while s lt 3
      if (lo_x[s] gt -big) and (hi_x[s] lt big)
        if lo_x[s] ge hi_x[s]
          let est = (lo_x[s] + hi_x[s]) / 2
        else
          let r = exp((hi_t[s] - lo_t[s]) / slope)
          let est = (lo_x[s] + r * hi_x[s]) / (1 + r)
        end
        let xq = est
        let spread[s] = 2 * (est - lo_x[s])
        if hi_x[s] - est lt est - lo_x[s]
          let spread[s] = 2 * (hi_x[s] - est)
        end
      else
        if hi_x[s] lt big
          let est = hi_x[s] - exp((acal[s] - hi_t[s]) / slope)
          if hi2_x[s] lt big
            let r = exp((hi2_t[s] - hi_t[s]) / slope)
            if r lt 0.9
              let est = (hi_x[s] - r * hi2_x[s]) / (1 - r)
            end
          end
          let xq = est - 0.2 * (hi_x[s] - est) - 0.1
        else
          let est = lo_x[s] + exp((acal[s] - lo_t[s]) / slope)
          if lo2_x[s] gt -big
            let r = exp((lo2_t[s] - lo_t[s]) / slope)
            if r lt 0.9
              let est = (lo_x[s] - r * lo2_x[s]) / (1 - r)
            end
          end
          let xq = est + 0.2 * (est - lo_x[s]) + 0.1
        end
        let spread[s] = big
      end
      let flip[s] = est
      if (spread[s] gt 3) and (spread[s] gt worst)
        let worst = spread[s]
        let pick = s
        let level = xq
      end
      let s = s + 1
    end
    let again = 0
    if pick ge 0
      let again = 1
      let xq = level
      if xq lt x_min
        let xq = x_min
      end
      if xq gt x_max
        let xq = x_max
      end
      if ntest ge 16
        echo "Error: a flip of phase $&phase is not held after 16 tests"
        let failures = failures + 1
        let again = 0
      end
    end
  end

  if phase eq 0
    let slicer = 0
    while slicer lt 3
      if (flip[slicer] lt x_min) or (flip[slicer] gt x_max)
        echo "Error: slicer $&slicer has no flip between the outer pad levels"
        let failures = failures + 1
      end
      let slicer = slicer + 1
    end

    * each slicer's regeneration time at 1 mV, from its own decisions 0.4 to 8 mV from its flip
    let s = 0
    while s lt 3
      let acal[s] = 0
      let ncal[s] = 0
      let k = 0
      while k lt ntest
        let dist = abs(hx[k] - flip[s])
        if (dist gt 0.4) and (dist lt 8)
          let acal[s] = acal[s] + ht[3 * k + s] + slope * ln(dist)
          let ncal[s] = ncal[s] + 1
        end
        let k = k + 1
      end
      if ncal[s] gt 0
        let acal[s] = acal[s] / ncal[s]
      else
        let acal[s] = a_univ
      end
      let s = s + 1
    end
    echo "trim: flips $&flip regeneration at 1 mV $&acal ps"

    * the raw offsets in three-slot transients: slicer s decides at 2s + 1 ns on a level held from 2s - 0.2 ns,
    * after slot s - 1 at slicer s - 1's level; the slots first aim at the flips less the expected lag, and a slot
    * whose decision and regeneration time put its flip more than 0.15 mV away runs again half as far beyond that
    * flip, so that its flip ends between two slot decisions whose regeneration times divide the gap
    let s = 0
    while s lt 3
      let lo_x[s] = -big
      let hi_x[s] = big
      let lo_t[s] = 0
      let hi_t[s] = 0
      let s = s + 1
    end
    let x2[0] = flip[0]
    let x2[1] = flip[1] - lag_gain * (flip[0] - flip[1])
    let x2[2] = flip[2] - lag_gain * (x2[1] - flip[2])
    let round = 0
    let again = 1
    while again eq 1
      setplot $transfer
      let s = 0
      while s lt 3
        if x2[s] lt x_min
          let x2[s] = x_min
        end
        if x2[s] gt x_max
          let x2[s] = x_max
        end
        let target = ctle_offset_v + x2[s] / 1000
        meas dc lv find v-sweep when diff=$&target > /dev/null
        let staircase[4 * s] = 2n * s - 0.2n
        let staircase[4 * s + 1] = lv
        let staircase[4 * s + 2] = 2n * s + 1.7n
        let staircase[4 * s + 3] = lv
        let wbase[s] = 2n * s + 1n
        let s = s + 1
      end
      let staircase[0] = 0
      alter @vlevel[pwl] = staircase
      tran 1n 6.1n 0 $&maxstep
      let s = 0
      while s lt 3
        set pa = xbank.outp$&s
        set pb = xbank.outn$&s
        let base = wbase[s]
        let dd = v($pa) - v($pb)
        let win = (time gt (base + 0.03n)) * (time lt (base + 0.53n))
        let part = win * (abs(dd) gt 0.6)
        let tc1 = vecmin(time + (1 - part))
        if tc1 lt 1
          let tc0 = vecmax(time * win * (time lt tc1))
          let a1 = vecmax(abs(dd) * (abs(time - tc1) lt 1e-18))
          let a0 = vecmax(abs(dd) * (abs(time - tc0) lt 1e-18))
          let rt[s] = 1e12 * (tc0 + (0.6 - a0) * (tc1 - tc0) / (a1 - a0) - base)
          let dv = vecmax(dd * (abs(time - tc1) lt 1e-18)) + vecmin(dd * (abs(time - tc1) lt 1e-18))
          let rdec[s] = dv lt 0
          let rmeta[s] = 0
        else
          let rt[s] = 600
          let rmeta[s] = 1
        end
        let s = s + 1
      end
      linearize v(q0) v(q1) v(q2)
      let s = 0
      while s lt 3
        set name = q$&s
        let qdec[s] = v($name)[2 * s + 2] gt half
        if (rmeta[s] eq 1) or (qdec[s] ne rdec[s])
          let lo_x[s] = x2[s]
          let hi_x[s] = x2[s]
          let lo_t[s] = 600
          let hi_t[s] = 600
        else
          if qdec[s] eq 1
            if x2[s] lt hi_x[s]
              let hi_x[s] = x2[s]
              let hi_t[s] = rt[s]
            end
          else
            if x2[s] gt lo_x[s]
              let lo_x[s] = x2[s]
              let lo_t[s] = rt[s]
            end
          end
        end
        let s = s + 1
      end
      echo "trim: slots at $&x2 mV read $&qdec in $&rt ps"
      let round = round + 1
      let again = 0
      let s = 0
      while s lt 3
        if (lo_x[s] gt -big) and (hi_x[s] lt big)
          if lo_x[s] ge hi_x[s]
            let est = (lo_x[s] + hi_x[s]) / 2
          else
            let r = exp((hi_t[s] - lo_t[s]) / slope)
            let est = (lo_x[s] + r * hi_x[s]) / (1 + r)
          end
          let xq = est
          let dist = 0
        else
          if hi_x[s] lt big
            let dist = exp((acal[s] - hi_t[s]) / slope)
            let est = hi_x[s] - dist
            let xq = est - 0.5 * dist - 0.05
          else
            let dist = exp((acal[s] - lo_t[s]) / slope)
            let est = lo_x[s] + dist
            let xq = est + 0.5 * dist + 0.05
          end
        end
        let raws[s] = est
        if dist gt 0.15
          let x2[s] = xq
          let again = 1
        end
        let s = s + 1
      end
      if round ge 3
        let again = 0
      end
    end
    let s = 0
    while s lt 3
      let wbase[s] = 0
      let s = s + 1
    end

    * trim with the ctle's input shorted to VREF: each slicer's code moves to where its decision changes, aimed by
    * the regeneration time at a DAC step of about 3.5 mV, until the code reads 0 and the code below it reads 1
    alter vtrim dc = supply
    let index = 0
    while index lt 12
      let staircase[index] = mid_source
      let index = index + 1
    end
    let index = 0
    while index lt 6
      let staircase[2 * index] = 1n * index
      let index = index + 1
    end
    alter @vlevel[pwl] = staircase
    let s = 0
    while s lt 3
      let codes[s] = 64 - floor(flip[s] / lsb + 0.5)
      if codes[s] lt 1
        let codes[s] = 1
      end
      if codes[s] gt 127
        let codes[s] = 127
      end
      let zero_code[s] = 128
      let one_code[s] = -1
      let trim_done[s] = 0
      let s = s + 1
    end
    let round = 0
    let again = 1
    while again eq 1
      alter vcount0 dc = codes[0]
      alter vcount1 dc = codes[1]
      alter vcount2 dc = codes[2]
      tran 0.1n 0.53n 0 $&maxstep
      let s = 0
      while s lt 3
        set pa = xbank.outp$&s
        set pb = xbank.outn$&s
        let dd = v($pa) - v($pb)
        let win = (time gt 0.03n) * (time lt 0.53n)
        let part = win * (abs(dd) gt 0.6)
        let tc1 = vecmin(time + (1 - part))
        if tc1 lt 1
          let tc0 = vecmax(time * win * (time lt tc1))
          let a1 = vecmax(abs(dd) * (abs(time - tc1) lt 1e-18))
          let a0 = vecmax(abs(dd) * (abs(time - tc0) lt 1e-18))
          let rt[s] = 1e12 * (tc0 + (0.6 - a0) * (tc1 - tc0) / (a1 - a0))
          let dv = vecmax(dd * (abs(time - tc1) lt 1e-18)) + vecmin(dd * (abs(time - tc1) lt 1e-18))
          let rdec[s] = dv lt 0
        else
          let rt[s] = 600
          let rdec[s] = 0
        end
        let s = s + 1
      end
      echo "trim: trim codes $&codes read $&rdec in $&rt ps"
      let again = 0
      let s = 0
      while s lt 3
        if trim_done[s] eq 0
          let code = codes[s]
          let dist = exp((acal[s] - rt[s]) / slope)
          if rdec[s] eq 1
            let one_code[s] = code
            let step = floor(dist / lsb + 0.7)
            if step lt 1
              let step = 1
            end
            let code = code + step
          else
            let zero_code[s] = code
            let code = code - floor(dist / lsb + 0.3)
          end
          if code ge zero_code[s]
            let code = zero_code[s] - 1
          end
          if code le one_code[s]
            let code = one_code[s] + 1
          end
          if (zero_code[s] eq one_code[s] + 1) or (zero_code[s] eq 0) or (one_code[s] eq 127)
            let trim_done[s] = 1
          else
            let codes[s] = code
            let again = 1
          end
        end
        let s = s + 1
      end
      let round = round + 1
      if (again eq 1) and (round ge 8)
        echo "Error: the trim has not settled after 8 tests"
        let failures = failures + 1
        let again = 0
      end
    end
    alter vtrim dc = 0
    let s = 0
    while s lt 3
      let codes[s] = zero_code[s]
      if codes[s] gt 127
        let codes[s] = 127
      end
      let s = s + 1
    end
    alter vcount0 dc = codes[0]
    alter vcount1 dc = codes[1]
    alter vcount2 dc = codes[2]
  else
    let s = 0
    while s lt 3
      let residuals[s] = flip[s]
      if abs(flip[s]) gt 16
        echo "Error: slicer $&s has no flip within 16 mV of the ideal zero at its trimmed code"
        let failures = failures + 1
      end
      let s = s + 1
    end
  end
  let phase = phase + 1
end

if failures eq 0
  let slicer = 0
  while slicer lt 3
    let raw = raws[slicer]
    let residual = residuals[slicer]
    let code = codes[slicer]
    echo "raw_offset_mv_$&slicer = $&raw"
    echo "trim_code_$&slicer = $&code"
    echo "residual_offset_mv_$&slicer = $&residual"
    if abs(raw) gt raw_worst
      let raw_worst = abs(raw)
    end
    if abs(residual) gt residual_worst
      let residual_worst = abs(residual)
    end
    let slicer = slicer + 1
  end
  let ctle_offset_mv = 1000 * ctle_offset_v
  echo "ctle_offset_mv = $&ctle_offset_mv"
  echo "raw_offset_mv = $&raw_worst"
  echo "residual_offset_mv = $&residual_worst"
end
.endc
.end
