slicer bank thresholds over the dac codes, three dacs on transistors
.param rdata=600

* the ctle's output common mode at each corner's supply (ctle bench, out_cm_v),
* until the lane bench hands over its own figure
.param vcm={vdd < 1.17 ? 0.76 : vdd > 1.23 ? 0.93 : 0.86}

* supplies
vsupply vdd 0 {vdd}
vclksupply vddclk 0 {vdd}

* 1 GHz clock through a kit inverter
vclock clocksrc 0 pulse({vdd} 0 0.5n 40p 40p 460p 1n)
xclockp clk clocksrc vddclk vddclk sg13_lv_pmos w=11u l=0.13u ng=4 m=1
xclockn clk clocksrc 0 0 sg13_lv_nmos w=5.5u l=0.13u ng=2 m=1

* data around vcm behind about the ctle's output resistance
vdiff diff 0 pwl(0 0 1n 0)
bdatap sourcep 0 v={vcm}+v(diff)/2
bdatan sourcen 0 v={vcm}-v(diff)/2
rdatap sourcep inp {rdata}
rdatan sourcen inn {rdata}

* code bits, one source each for all three dacs, 200 ohm apiece
* the code is static within a run, so each run starts from an operating point
* with every dac settled; dac_settle covers the code steps
vbit6 bit6 0 0
vbit5 bit5 0 0
vbit4 bit4 0 0
vbit3 bit3 0 0
vbit2 bit2 0 0
vbit1 bit1 0 0
vbit0 bit0 0 0
rcode06 bit6 code06 200
rcode05 bit5 code05 200
rcode04 bit4 code04 200
rcode03 bit3 code03 200
rcode02 bit2 code02 200
rcode01 bit1 code01 200
rcode00 bit0 code00 200
rcode16 bit6 code16 200
rcode15 bit5 code15 200
rcode14 bit4 code14 200
rcode13 bit3 code13 200
rcode12 bit2 code12 200
rcode11 bit1 code11 200
rcode10 bit0 code10 200
rcode26 bit6 code26 200
rcode25 bit5 code25 200
rcode24 bit4 code24 200
rcode23 bit3 code23 200
rcode22 bit2 code22 200
rcode21 bit1 code21 200
rcode20 bit0 code20 200

* dacs and references
* every slicer against its dac's centre tap, as in the lane
xdac0 code06 code05 code04 code03 code02 code01 code00 vth0 vmid0 vlow0 vhigh0 vdd 0 dac
xdac1 code16 code15 code14 code13 code12 code11 code10 vth1 vmid1 vlow1 vhigh1 vdd 0 dac
xdac2 code26 code25 code24 code23 code22 code21 code20 vth2 vmid2 vlow2 vhigh2 vdd 0 dac
vreference0 vmid0 reference0 0
vreference1 vmid1 reference1 0
vreference2 vmid2 reference2 0

xbank inp inn vth2 vth1 vth0 reference2 reference1 reference0 clk q2 q1 q0 vdd 0 slicer_bank

* retiming flip-flop and wire of the demux
xload2 q2 0 cparasitic C=5f
xload1 q1 0 cparasitic C=5f
xload0 q0 0 cparasitic C=5f

.csparam supply={vdd}

.control
let period = 1n
let shift = 0.1n
let ramp = 50p
let preset = 60m
let resolution = 0.5m
let maxpasses = 5
let failures = 0
let unresolved = 0
let codes = vector(9) * 16
let codes[8] = 127
let weights = vector(7)
let flips = vector(27)
let dacs = vector(27)
let low = vector(3)
let high = vector(3)
let start = vector(3)
let stop = vector(3)
let levels = vector(6)
let pwl = vector(22)
let bit = 0
while bit lt 7
  let weights[bit] = 2 ^ bit
  let bit = bit + 1
end
let half = supply / 2

* codes from the centre (index 4) up to 127, then down to 0, so that every
* bracket can lean on the codes already found on its own side
let step = 0
while step lt 9
  let k = 8 - step
  let side = -1
  if step lt 5
    let k = 4 + step
    let side = 1
  end
  let code = codes[k]
  let bit = 0
  while bit lt 7
    let level = supply * (floor(code / weights[bit]) - 2 * floor(code / weights[bit] / 2))
    set name = vbit$&bit
    alter $name dc = $&level
    let bit = bit + 1
  end

  * dac outputs at this code
  op
  let slicer = 0
  while slicer lt 3
    set threshold = vth$&slicer
    set reference = reference$&slicer
    let dacs[3 * k + slicer] = v($threshold) - v($reference)
    let slicer = slicer + 1
  end
  destroy all

  * brackets
  * the centre code's bracket allows a gain 15 % off unity. The others follow
  * the slope of the two codes before them (unity next to the centre) and
  * allow it to change by 0.3, because the gain falls off fast towards code 0
  let slicer = 0
  while slicer lt 3
    let dac = dacs[3 * k + slicer]
    let expected = dac
    let margin = 10m + 0.15 * abs(dac)
    if k ne 4
      let near = k - side
      let nearflip = flips[3 * near + slicer]
      let neardac = dacs[3 * near + slicer]
      let expected = nearflip + dac - neardac
      let margin = 8m + 0.3 * abs(dac - neardac)
      if near ne 4
        let far = near - side
        let slope = (nearflip - flips[3 * far + slicer]) / (neardac - dacs[3 * far + slicer])
        let expected = nearflip + slope * (dac - neardac)
      end
    end
    let start[slicer] = expected - margin
    let stop[slicer] = expected + margin
    let low[slicer] = start[slicer]
    let high[slicer] = stop[slicer]
    let slicer = slicer + 1
  end

  * search on the quarters of the brackets' span, three probes a transient,
  * each read on every slicer
  * every probe follows a forced 0, because the decision before a probe
  * moves the flip by the slicer's hysteresis
  let pass = 0
  while (vecmax(high - low) gt resolution) and (pass lt maxpasses)
    let bottom = vecmin(low)
    let top = vecmax(high)
    let test = 0
    while test lt 3
      let levels[2 * test] = bottom - preset
      let levels[2 * test + 1] = bottom + (test + 1) * (top - bottom) / 4
      let test = test + 1
    end
    let pwl[0] = 0
    let pwl[1] = levels[0]
    let cycle = 1
    while cycle lt 6
      let pwl[4 * cycle - 2] = cycle * period + shift - ramp / 2
      let pwl[4 * cycle - 1] = levels[cycle - 1]
      let pwl[4 * cycle] = cycle * period + shift + ramp / 2
      let pwl[4 * cycle + 1] = levels[cycle]
      let cycle = cycle + 1
    end
    alter @vdiff[pwl] = pwl

    * a 20 ps step limit gave the same flips as 5 ps at codes 0 and 127 (ss)
    tran 20p 6.5n 0 20p
    let test = 0
    while test lt 3
      let probe = levels[2 * test + 1]
      let slicer = 0
      while slicer lt 3
        set name = q$&slicer
        let forced = half
        let answer = half
        let instant = (2 * test + 1) * period + 0.4n
        meas tran forced find v($name) at=$&instant > /dev/null
        let instant = (2 * test + 2) * period + 0.4n
        meas tran answer find v($name) at=$&instant > /dev/null
        if forced gt 0.25 * supply
          let failures = failures + 1
          echo "search: slicer $&slicer at code $&code left Q at $&forced V on a forced 0"
        end

        * a probe within a fraction of a millivolt of the flip can leave the
        * output latch unresolved at the read; it tells neither side, so it is
        * left out and the bracket must converge without it
        if abs(answer - half) lt 0.25 * supply
          let unresolved = unresolved + 1
          echo "search: slicer $&slicer at code $&code left Q at $&answer V, probe left out"
        else
          if answer gt half
            let high[slicer] = min(high[slicer], probe)
          else
            let low[slicer] = max(low[slicer], probe)
          end
        end
        let slicer = slicer + 1
      end
      let test = test + 1
    end
    destroy all
    let pass = pass + 1
  end

  * a flip at a bracket end means the bracket missed it
  let slicer = 0
  while slicer lt 3
    let flip = (low[slicer] + high[slicer]) / 2
    if high[slicer] lt low[slicer]
      let failures = failures + 1
      echo "search: slicer $&slicer at code $&code decided 0 above a probe that gave 1"
    end
    if high[slicer] - low[slicer] gt resolution
      let failures = failures + 1
      echo "search: slicer $&slicer at code $&code did not converge"
    end
    if (flip - start[slicer] lt resolution) or (stop[slicer] - flip lt resolution)
      let failures = failures + 1
      echo "search: slicer $&slicer at code $&code flipped at $&flip V, outside its bracket"
    end
    let flips[3 * k + slicer] = flip
    let slicer = slicer + 1
  end
  let step = step + 1
end

if failures gt 0
  echo "Error: $&failures threshold searches failed or missed their brackets"
else
  echo "unresolved_probes = $&unresolved"
  let k = 0
  while k lt 9
    let code = codes[k]
    set suffix = _$&code
    let slicer = 0
    while slicer lt 3
      let value = 1000 * flips[3 * k + slicer]
      echo "thr_mv_$&slicer$suffix = $&value"
      let slicer = slicer + 1
    end
    let k = k + 1
  end
end

* gains through each slicer's own centre, fitted on either side of it
let sumpositive = 0
let sumnegative = 0
let squarepositive = 0
let squarenegative = 0
let centres = 0
let slicer = 0
while slicer lt 3
  let centre = 0
  let found = 0
  let k = 1
  while k lt 9
    let before = dacs[3 * (k - 1) + slicer]
    let after = dacs[3 * k + slicer]
    if (found eq 0) and (before le 0) and (after gt 0)
      let fraction = -before / (after - before)
      let centre = flips[3 * (k - 1) + slicer] + fraction * (flips[3 * k + slicer] - flips[3 * (k - 1) + slicer])
      let found = 1
    end
    let k = k + 1
  end
  if found eq 0
    echo "Error: slicer $&slicer has no dac code on either side of its centre"
  else
    let positive = 0
    let negative = 0
    let positivesquare = 0
    let negativesquare = 0
    let k = 0
    while k lt 9
      let dac = dacs[3 * k + slicer]
      let shifted = flips[3 * k + slicer] - centre
      if dac gt 0
        let positive = positive + shifted * dac
        let positivesquare = positivesquare + dac * dac
      else
        let negative = negative + shifted * dac
        let negativesquare = negativesquare + dac * dac
      end
      let k = k + 1
    end
    let sumpositive = sumpositive + positive
    let squarepositive = squarepositive + positivesquare
    let sumnegative = sumnegative + negative
    let squarenegative = squarenegative + negativesquare
    let gainpositive = positive / positivesquare
    let gainnegative = negative / negativesquare
    let centremv = 1000 * centre
    if failures eq 0
      echo "thr_centre_mv_$&slicer = $&centremv"
      echo "thr_gain_pos_$&slicer = $&gainpositive"
      echo "thr_gain_neg_$&slicer = $&gainnegative"
    end
    let centres = centres + 1
  end
  let slicer = slicer + 1
end
if (failures eq 0) and (centres eq 3)
  let gainpositive = sumpositive / squarepositive
  let gainnegative = sumnegative / squarenegative
  echo "thr_gain_pos = $&gainpositive"
  echo "thr_gain_neg = $&gainnegative"
end
.endc
.end
