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

.control
* every vector that must outlive an analysis is made here, because a let after an analysis puts a new vector
* into that analysis's plot, where the next analysis no longer sees it
let maxstep = 10p
let supply = 0
let half = 0
let low = vector(3)
let high = vector(3)
let middle = vector(3)
let bottom = vector(3)
let top = vector(3)
let centre = vector(3)
let seen_one = vector(3)
let seen_zero = vector(3)
let flips = vector(6)
let offsets = vector(6)
let staircase = vector(12)
let window = vector(4)
let halvings = vector(2)
let halvings[0] = 10
let halvings[1] = 6
let mid_source = 0
let pad_top = 0
let ctle_offset_v = 0
let failures = 0
let pass = 0
let which = 0
let step = 0
let slicer = 0
let ones = 0
let level = 0
let index = 0
let raw = 0
let residual = 0
let code = 0
let raw_worst = 0
let residual_worst = 0

* supply and logic threshold
op
let supply = v(vdd)
let half = v(vdd) / 2
let pad_top = v(vddq)

* ctle transfer with the signal path closed
* the source level that puts the ctle gate at VREF is the ideal zero, and the ctle's output there is its own offset
dc vsweep 0 1.6 5m
set transfer = $curplot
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
let level = ctle_offset - 16m
meas dc narrow_bottom find v-sweep when diff=$&level > /dev/null
let level = ctle_offset + 16m
meas dc narrow_top find v-sweep when diff=$&level > /dev/null
let window[0] = wide_bottom
let window[1] = wide_top
let window[2] = narrow_bottom
let window[3] = narrow_top
alter vsweep dc = 0

* pass 0 finds the flips at the zero-threshold codes between the outer pad levels, pass 1 trims, pass 2 finds
* the flips at the trimmed codes within 16 mV of the ideal zero
* each flip search halves a window on the pad source, one level a slicer in one transient, and settles each
* level for a clock before the decision that counts
let pass = 0
while pass lt 3
  if pass eq 1

    * trim with the pad held at its mid level, three decisions after a settling clock, ones by majority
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
    let slicer = 0
    while slicer lt 3
      let low[slicer] = 0
      let high[slicer] = 127
      let slicer = slicer + 1
    end
    let step = 0
    while step lt 7
      let slicer = 0
      while slicer lt 3
        let middle[slicer] = floor((low[slicer] + high[slicer]) / 2)
        let slicer = slicer + 1
      end
      alter vcount0 dc = middle[0]
      alter vcount1 dc = middle[1]
      alter vcount2 dc = middle[2]
      tran 1n 4.1n 0 $&maxstep
      linearize v(q0) v(q1) v(q2)
      let slicer = 0
      while slicer lt 3
        set name = q$&slicer
        let ones = (v($name)[2] gt half) + (v($name)[3] gt half) + (v($name)[4] gt half)
        if ones ge 2
          let low[slicer] = middle[slicer] + 1
        else
          let high[slicer] = middle[slicer]
        end
        let slicer = slicer + 1
      end
      let step = step + 1
    end
    alter vtrim dc = 0
    alter vcount0 dc = low[0]
    alter vcount1 dc = low[1]
    alter vcount2 dc = low[2]
  else

    * flip search
    let which = pass / 2
    let slicer = 0
    while slicer lt 3
      let bottom[slicer] = window[2 * which]
      let top[slicer] = window[2 * which + 1]
      let seen_one[slicer] = 0
      let seen_zero[slicer] = 0
      let slicer = slicer + 1
    end
    let step = 0
    while step lt halvings[which]
      let slicer = 0
      while slicer lt 3
        let centre[slicer] = (bottom[slicer] + top[slicer]) / 2
        let staircase[4 * slicer] = 2n * slicer - 0.2n
        let staircase[4 * slicer + 1] = centre[slicer]
        let staircase[4 * slicer + 2] = 2n * slicer + 1.7n
        let staircase[4 * slicer + 3] = centre[slicer]
        let slicer = slicer + 1
      end
      let staircase[0] = 0
      alter @vlevel[pwl] = staircase
      tran 1n 6.1n 0 $&maxstep
      linearize v(q0) v(q1) v(q2)
      let slicer = 0
      while slicer lt 3
        set name = q$&slicer
        if v($name)[2 * slicer + 2] gt half
          let top[slicer] = centre[slicer]
          let seen_one[slicer] = 1
        else
          let bottom[slicer] = centre[slicer]
          let seen_zero[slicer] = 1
        end
        let slicer = slicer + 1
      end
      let step = step + 1
    end
    let slicer = 0
    while slicer lt 3
      if (seen_one[slicer] eq 0) or (seen_zero[slicer] eq 0)
        echo "Error: slicer $&slicer has no flip inside the window of pass $&pass"
        let failures = failures + 1
      end
      let flips[3 * which + slicer] = (bottom[slicer] + top[slicer]) / 2
      let slicer = slicer + 1
    end
  end
  let pass = pass + 1
end

* flips carried to the slicer input through this run's dc transfer, less the ctle's output at the ideal zero,
* so that the ctle's own offset counts against the trim
setplot $transfer
let index = 0
while index lt 6
  let level = flips[index]
  meas dc transferred find diff at=$&level > /dev/null
  let offsets[index] = 1000 * (transferred - ctle_offset_v)
  let index = index + 1
end

if failures eq 0
  let slicer = 0
  while slicer lt 3
    let raw = offsets[slicer]
    let residual = offsets[3 + slicer]
    let code = low[slicer]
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
