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
* Each code is searched in one transient from the operating point, with the
* dacs settled. The transient pauses at every cycle, and the next cycle's data
* follows the decisions so far: a probe after a 0, or a forced 0 (the preset
* below all that was probed) after a 1 or no decision, since the decision
* before a probe moves its flip. A decision counts for a bracket only after a
* 0. The search ends when every slicer's flip lies between a 0 and a 1 within
* the resolution, 0.5 mV, and the flip is the middle of that bracket.
* The probes are placed by the time at which the StrongARM's outputs part,
* about a - tau*ln of the distance to the flip, so that a probe a few mV off
* places the next within tenths of a mV; that timing only places probes, and
* every figure comes from decisions.

* the plain Newton iteration never converges on this deck's operating point;
* it spent 100 iterations a code before the gmin stepping that finds it
option noopiter

* only the nodes that the search reads are kept (xbank.outp and outn are the
* StrongARM outputs of the slicer_bank schematic), which makes each transient
* and every control statement cheaper; delete all drops the save along with
* the stops, so each delete all is followed by it again
set kept = ( q0 q1 q2 vth0 vth1 vth2 reference0 reference1 reference2 xbank.outp0 xbank.outn0 xbank.outp1 xbank.outn1 xbank.outp2 xbank.outn2 )

let period = 1n
let shift = 0.1n
let ramp = 50p
let preset = 60m
let resolution = 0.5m
let maxcycles = 20
let parted = supply / 4
* the ideal dac: sixteen fine steps to a coarse segment, and the string holds
* 61/3 segments' worth of resistance
let dacstep = supply * 3 / 61 / 16

let failures = 0
let unresolved = 0
let conflicts = 0
let totalcycles = 0
let codes = vector(9) * 16
let codes[8] = 127
let order = vector(9)
let order[0] = 4
let order[1] = 5
let order[2] = 3
let order[3] = 6
let order[4] = 2
let order[5] = 7
let order[6] = 1
let order[7] = 8
let order[8] = 0
let finished = vector(9)
let weights = vector(7)
let flips = vector(27)
let dacs = vector(27)
let intercepts = vector(27)
let predictions = vector(3)
let lows = vector(3)
let highs = vector(3)
let haslow = vector(3)
let hashigh = vector(3)
let valid = vector(3)
let answers = vector(3)
let pendings = vector(3)
let estimates = vector(3)
let uncertainties = vector(3)
let hasestimate = vector(3)
let codeintercepts = vector(3)
let forcedtimes = vector(3)
let hasforcedtime = vector(3)
let done = vector(3)
let levels = vector(maxcycles)
let forcedcycles = vector(maxcycles)
let expected = vector(maxcycles)
let pwl = vector(4 * maxcycles + 2)
let probetimes = vector(3 * maxcycles)
let probeused = vector(3 * maxcycles)
let probeanswers = vector(3 * maxcycles)
let probeestimates = vector(3 * maxcycles)
let near = vector(4)
let tau = 32p
let calibrated = 0
let rho = 0.3
let poolxy = 0
let poolxx = 0
let relmax = 0
let bit = 0
while bit lt 7
  let weights[bit] = 2 ^ bit
  let bit = bit + 1
end
let tstop = maxcycles * period + 0.5n

* scalars of the loops, made before any analysis so that they outlive its plots
let step = 0
let k = 0
let side = 0
let code = 0
let slicer = 0
let level = 0
let cycle = 0
let count = 0
let member = 0
let other = 0
let j = 0
let m = 0
let product = 0
let prediction = 0
let margin = 0
let forced = 0
let lowest = 0
let probe = 0
let answer = 0
let decision = 0
let countable = 0
let apply = 0
let late = 0
let reach = 0
let crossing = 0
let first = 0
let sample = 0
let lastpoint = 0
let before = 0
let after = 0
let kick = 0
let sign = 0
let estimate = 0
let distance = 0
let finishedall = 0
let needforced = 0
let steer = 0
let low = 0
let high = 0
let guess = 0
let guessu = 0
let reference = 0
let x = 0
let y = 0
let n = 0
let sx = 0
let sy = 0
let sxy = 0
let sxx = 0
let trial = 0
let besttau = 0
let bestgap = 0
let gap = 0
let scale = 0
let nexttime = 0
let gallop = 0
let misses = 0
let reached = 0
let lowered = 0
let taups = 0
let value = 0

* codes from the centre (index 4) outward, alternating sides, so that every
* prediction leans on the codes already found around it
while step lt 9
  let k = order[step]
  let code = codes[k]
  let side = 1
  if k lt 4
    let side = -1
  end
  let bit = 0
  while bit lt 7
    let level = supply * (floor(code / weights[bit]) - 2 * floor(code / weights[bit] / 2))
    set name = vbit$&bit
    alter $name dc = $&level
    let bit = bit + 1
  end

  * the forced 0: 20 mV and the preset below the flip that the ideal dac and
  * the nearest codes found suggest. The data stands there from the
  * operating point on
  let forced = 1
  let slicer = 0
  while slicer lt 3
    let prediction = (code - 64) * dacstep
    let j = k - side
    let other = k - 2 * side
    if finished[j] eq 1
      let prediction = flips[3 * j + slicer] + (code - codes[j]) * dacstep
      if (other ge 0) and (other le 8)
        if finished[other] eq 1
          let prediction = flips[3 * j + slicer] + (code - codes[j]) * (flips[3 * j + slicer] - flips[3 * other + slicer]) / (codes[j] - codes[other])
        end
      end
    end
    let forced = min(forced, prediction - 20m - preset)
    let slicer = slicer + 1
  end
  let pwl[0] = 0
  let pwl[1] = forced
  let cycle = 0
  while cycle lt maxcycles
    let levels[cycle] = forced
    let forcedcycles[cycle] = 1
    let pwl[4 * cycle + 2] = cycle * period + shift - ramp / 2
    let pwl[4 * cycle + 3] = forced
    let pwl[4 * cycle + 4] = cycle * period + shift + ramp / 2
    let pwl[4 * cycle + 5] = forced
    let cycle = cycle + 1
  end
  alter @vdiff[pwl] = pwl

  * one transient a code, from the operating point with the dacs settled.
  * It pauses on the data source's breakpoint where each cycle's data begins
  * to move, so that each probe follows the decisions before it
  * the 20 ps step limit stays: at code 0 (tt) it came within 0.2 mV of 5 ps,
  * where 50 ps was 0.4 mV off
  delete all
  save $kept
  let nexttime = shift - ramp / 2 - 1f
  stop when time > $&nexttime
  tran 20p $&tstop 0 20p

  * the dac outputs at this code, and each slicer's flip predicted from them
  * through up to four codes found next to it (from one code, at unit gain)
  let count = 0
  let m = 1
  while m le 4
    let j = k - side * m
    if (j ge 0) and (j le 8)
      if finished[j] eq 1
        let near[count] = j
        let count = count + 1
      end
    end
    let m = m + 1
  end
  let margin = 2m
  if count lt 3
    let margin = 3m
  end
  if count eq 1
    let margin = 4m
  end
  let lowest = 1
  let slicer = 0
  while slicer lt 3
    set threshold = vth$&slicer
    set tap = reference$&slicer
    let dacs[3 * k + slicer] = v($threshold)[0] - v($tap)[0]
    let prediction = dacs[3 * k + slicer]
    if count eq 1
      let j = near[0]
      let prediction = flips[3 * j + slicer] + dacs[3 * k + slicer] - dacs[3 * j + slicer]
    end
    if count gt 1
      let prediction = 0
      let member = 0
      while member lt count
        let j = near[member]
        let product = flips[3 * j + slicer]
        let other = 0
        while other lt count
          if other ne member
            let m = near[other]
            let product = product * (dacs[3 * k + slicer] - dacs[3 * m + slicer]) / (dacs[3 * j + slicer] - dacs[3 * m + slicer])
          end
          let other = other + 1
        end
        let prediction = prediction + product
        let member = member + 1
      end
    end
    let predictions[slicer] = prediction
    let lowest = min(lowest, prediction - margin)
    if count gt 0
      let codeintercepts[slicer] = intercepts[3 * near[0] + slicer]
    end
    let haslow[slicer] = 0
    let hashigh[slicer] = 0
    let hasestimate[slicer] = 0
    let hasforcedtime[slicer] = 0
    let pendings[slicer] = 0
    let valid[slicer] = 0
    let done[slicer] = 0
    let slicer = slicer + 1
  end
  let m = 0
  while m lt 3 * maxcycles
    let probeused[m] = 0
    let probeestimates[m] = 0
    let m = m + 1
  end

  * the first code opens on a forced 0, whose timing anchors the first
  * estimates. Later ones open on a probe below every prediction, which
  * counts for no bracket, since no decision came before it, but sets the 0
  * that the next probe follows, and places the flip by its timing
  let levels[0] = forced
  let forcedcycles[0] = 1
  if calibrated eq 1
    let levels[0] = lowest
    let forcedcycles[0] = 0
  end
  let levels[1] = lowest
  let forcedcycles[1] = 0
  let gallop = margin / 2
  let misses = 0
  let reached = 0
  let lowered = 0
  let m = 0
  while m lt maxcycles
    let expected[m] = 2
    let m = m + 1
  end
  let cycle = 0
  let finishedall = 0
  while (finishedall eq 0) and (cycle lt maxcycles)
    let m = cycle
    while m lt maxcycles
      let pwl[4 * m + 5] = levels[cycle]
      if m gt cycle
        let pwl[4 * m + 3] = levels[cycle]
      end
      let m = m + 1
    end
    alter @vdiff[pwl] = pwl
    delete all
    save $kept
    let nexttime = (cycle + 1) * period + shift - ramp / 2 - 1f
    stop when time > $&nexttime
    resume

    let lastpoint = length(time) - 1
    let sample = vector(length(time))
    let slicer = 0
    while slicer lt 3
      set name = q$&slicer
      set outp = xbank.outp$&slicer
      set outn = xbank.outn$&slicer

      * this cycle's decision, read at the pause: one still between the rails
      * there is read again at the bench's former instant, 1.4 ns after its
      * cycle began, during the forced 0 that follows
      let answer = v($name)[lastpoint]
      let answers[slicer] = 2
      if answer lt 0.25 * supply
        let answers[slicer] = 0
      end
      if answer gt 0.75 * supply
        let answers[slicer] = 1
      end

      * the time after the clock edge at which the StrongARM's outputs part by
      * a quarter of the supply
      let first = (time gt (cycle * period + 0.5n)) * (time lt (cycle * period + 1.0n)) * (abs(v($outp) - v($outn)) gt parted)
      let m = vecmin(sample + (1 - first) * 1e9)
      let crossing = 0
      if m lt 1e8
        let before = abs(v($outp)[m - 1] - v($outn)[m - 1])
        let after = abs(v($outp)[m] - v($outn)[m])
        let crossing = time[m - 1] + (parted - before) / (after - before) * (time[m] - time[m - 1]) - cycle * period - 0.5n
      end

      let apply = 0
      if forcedcycles[cycle] eq 1
        if answers[slicer] ne 0
          let failures = failures + 1
          let lowered = lowered + preset
          echo "search: slicer $&slicer at code $&code left Q at $&answer V on a forced 0"
        end
        if (cycle eq 0) and (crossing gt 0)
          let forcedtimes[slicer] = crossing
          let hasforcedtime[slicer] = 1
        end
        if pendings[slicer] gt 0
          let m = pendings[slicer]
          let probe = levels[m]
          let first = time ge (m * period + 1.4n)
          let answer = v($name)[vecmin(sample + (1 - first) * 1e9)]
          let decision = 2
          if answer lt 0.25 * supply
            let decision = 0
          end
          if answer gt 0.75 * supply
            let decision = 1
          end
          if decision eq 2
            * a probe this close can leave the output latch unresolved: it
            * tells no side, but it places the flip better than any estimate
            let unresolved = unresolved + 1
            echo "search: slicer $&slicer at code $&code left Q at $&answer V, probe left out"
            let estimates[slicer] = probe
            let uncertainties[slicer] = 0.05m
            let hasestimate[slicer] = 1
            if slicer eq steer
              let misses = 0
            end
          else
            let apply = 1
            let late = 1
          end
          let pendings[slicer] = 0
        end
      else
        let probe = levels[cycle]
        let decision = answers[slicer]
        let sign = 1 - 2 * decision
        let countable = valid[slicer]
        if (decision eq 2) and (countable eq 1)
          let pendings[slicer] = cycle
        end
        if decision lt 2
          if countable eq 1
            let apply = 1
            let late = 0
            if (slicer eq steer) and (expected[cycle] lt 2) and (decision ne expected[cycle])
              let misses = misses + 1
            end
          end

          * the outputs part at about a - tau*ln of the distance to the flip
          * in millivolts.
          * The first code's tau makes its two latest 0s and the forced 0
          * agree; later codes carry tau over, and take a from their two
          * latest probes that follow a 0 and decided alike (at slow corners
          * the outputs part at other times towards a 1 than a 0), or else
          * from the code found next to them (then with 0.3 of the distance
          * for its uncertainty)
          if crossing gt 0
            let probetimes[3 * cycle + slicer] = crossing
            let probeused[3 * cycle + slicer] = 1
            let probeanswers[3 * cycle + slicer] = decision
            let count = -1
            let m = 0
            while m lt cycle
              if (probeused[3 * m + slicer] eq 1) and (probeanswers[3 * m + slicer] eq decision)
                let count = m
              end
              let m = m + 1
            end
            let estimate = 0
            if calibrated eq 0
              if (count gt 0) and (decision eq 0) and (hasforcedtime[slicer] eq 1) and (crossing gt forcedtimes[slicer] + 1p)
                let bestgap = 1
                let besttau = tau
                let trial = 8p
                while trial lt 120p
                  let kick = exp(-(crossing - forcedtimes[slicer]) / trial)
                  let x = forced + (probe - forced) / (1 - sign * kick)
                  let kick = exp(-(probetimes[3 * count + slicer] - forcedtimes[slicer]) / trial)
                  let y = forced + (levels[count] - forced) / (1 - (1 - 2 * probeanswers[3 * count + slicer]) * kick)
                  let gap = abs(x - y)
                  if gap lt bestgap
                    let bestgap = gap
                    let besttau = trial
                  end
                  let trial = trial + 1p
                end
                let tau = besttau
                let kick = exp(-(crossing - forcedtimes[slicer]) / tau)
                let estimate = forced + (probe - forced) / (1 - sign * kick)
              end
            else
              if count gt 0
                if abs(crossing - probetimes[3 * count + slicer]) gt 0.3 * tau
                  let scale = (levels[count] - probe) / 1m / (sign * exp(-crossing / tau) - (1 - 2 * probeanswers[3 * count + slicer]) * exp(-probetimes[3 * count + slicer] / tau))
                  if scale gt 0
                    if abs(1m * scale * exp(-crossing / tau)) lt 10m
                      let codeintercepts[slicer] = tau * ln(scale)
                    end
                  end
                end
              end
              let estimate = probe + sign * 1m * exp((codeintercepts[slicer] - crossing) / tau)
            end
            * the timing tells distances of a few mV; an estimate further
            * than 10 mV off its probe is a misfit and is not taken
            if abs(estimate - probe) gt 10m
              let estimate = 0
            end
            if estimate ne 0
              * an estimate that moved further than its predecessor allowed
              * counts as a miss too
              if (slicer eq steer) and (hasestimate[slicer] eq 1) and (abs(estimate - estimates[slicer]) gt uncertainties[slicer])
                let misses = misses + 1
              end
              let estimates[slicer] = estimate
              let uncertainties[slicer] = rho * abs(probe - estimate) + 0.04m
              if cycle eq 0
                let uncertainties[slicer] = 0.3 * abs(probe - estimate) + 0.04m
              end
              let hasestimate[slicer] = 1
              let probeestimates[3 * cycle + slicer] = estimate
            end
          else
            if (calibrated eq 1) and (reached eq 0)
              * outputs that had not parted that far when the clock fell: the
              * flip lies within reach of the probe, once a code;
              * a second such probe gallops, since a slow corner can leave
              * the outputs short of that several mV off
              let reached = 1
              let reach = 1m * exp((codeintercepts[slicer] - 0.5n) / tau)
              let estimates[slicer] = probe + sign * reach / 2
              let uncertainties[slicer] = reach / 2 + 0.04m
              let hasestimate[slicer] = 1
            end
          end
        end
      end

      if apply eq 1
        if decision eq 0
          if (hashigh[slicer] eq 1) and (probe ge highs[slicer])
            let conflicts = conflicts + 1
            let hashigh[slicer] = 0
          end
          if (haslow[slicer] eq 0) or (probe gt lows[slicer])
            let lows[slicer] = probe
            let haslow[slicer] = 1
          end
        else
          if (haslow[slicer] eq 1) and (probe le lows[slicer])
            let conflicts = conflicts + 1
            let haslow[slicer] = 0
          end
          if (hashigh[slicer] eq 0) or (probe lt highs[slicer])
            let highs[slicer] = probe
            let hashigh[slicer] = 1
          end
        end
        if late eq 1
          * a decision that came only after the clock fell lies within reach
          * of the flip: the distance whose outputs part as the clock falls
          let reach = 0.3m
          if calibrated eq 1
            let reach = 1m * exp((codeintercepts[slicer] - 0.5n) / tau)
          end
          let estimates[slicer] = probe + (1 - 2 * decision) * reach / 2
          let uncertainties[slicer] = reach / 2 + 0.04m
          let hasestimate[slicer] = 1
        end
        * an estimate that this decision put outside the bracket is dropped
        if hasestimate[slicer] eq 1
          if (haslow[slicer] eq 1) and (estimates[slicer] le lows[slicer])
            let hasestimate[slicer] = 0
          end
          if (hashigh[slicer] eq 1) and (estimates[slicer] ge highs[slicer])
            let hasestimate[slicer] = 0
          end
        end
      end
      let valid[slicer] = 0
      if answers[slicer] eq 0
        let valid[slicer] = 1
      end
      let slicer = slicer + 1
    end

    * finished when every slicer's bracket is within the resolution
    let finishedall = 1
    let slicer = 0
    while slicer lt 3
      let done[slicer] = 0
      if (haslow[slicer] eq 1) and (hashigh[slicer] eq 1)
        if highs[slicer] - lows[slicer] le resolution * 1.000001
          let done[slicer] = 1
        end
      end
      if done[slicer] eq 0
        let finishedall = 0
      end
      let slicer = slicer + 1
    end

    if finishedall eq 0
      * the next cycle is a forced 0 when a slicer still searching decided 1
      * or nothing yet, since the decision before a probe moves its flip
      let needforced = 0
      let steer = 0
      let slicer = 2
      while slicer ge 0
        if done[slicer] eq 0
          let steer = slicer
          if valid[slicer] eq 0
            let needforced = 1
          end
        end
        let slicer = slicer - 1
      end
      let level = forced - lowered
      let m = 0
      while m le cycle
        if forcedcycles[m] eq 0
          let level = min(level, levels[m] - preset)
        end
        let m = m + 1
      end
      if needforced eq 0
        * the probe steers by the first slicer still searching: where it
        * closes the bracket to the resolution, or else half the resolution
        * below its estimate. Each estimate that missed its side doubles the
        * uncertainty of the next, and after two the estimates are left
        let low = lows[steer]
        let high = highs[steer]
        if (hasestimate[steer] eq 1) and (misses lt 2)
          let guess = estimates[steer]
          let guessu = uncertainties[steer] * 2 ^ misses
          if haslow[steer] eq 1
            let guess = max(guess, low)
          end
          if hashigh[steer] eq 1
            let guess = min(guess, high)
          end
          let level = guess - min(guessu, resolution / 2)
          let expected[cycle + 1] = 0
          if haslow[steer] eq 1
            let level = max(level, low + resolution / 2)
          end
          if hashigh[steer] eq 1
            let level = min(level, high - resolution / 2)
            if guess - guessu ge high - resolution
              let level = max(high - resolution, guess - max(guessu, 0.1m))
            end
          end
          if haslow[steer] eq 1
            if guess + guessu le low + resolution
              let level = min(low + resolution, guess + max(guessu, 0.1m))
              let expected[cycle + 1] = 1
            end
          end
        else
          * no estimate, or two that missed: from the bracket, or doubling
          * steps from one side
          let level = predictions[steer] - margin
          if haslow[steer] eq 1
            let level = low + gallop
            let gallop = 2 * gallop
          end
          if hashigh[steer] eq 1
            let level = high - gallop
            let gallop = 2 * gallop
          end
          if (haslow[steer] eq 1) and (hashigh[steer] eq 1)
            let level = low + 0.4 * (high - low)
          end
        end
      end
      if needforced eq 0
        * no probe further than 40 mV from the prediction: a flip beyond
        * that fails the code rather than sending the search astray
        let level = max(predictions[steer] - 40m, min(predictions[steer] + 40m, level))
      end
      let levels[cycle + 1] = level
      let forcedcycles[cycle + 1] = needforced
      let cycle = cycle + 1
    end
  end
  let totalcycles = totalcycles + cycle + 1

  let slicer = 0
  while slicer lt 3
    if done[slicer] eq 0
      let failures = failures + 1
      echo "search: slicer $&slicer at code $&code did not converge in $&maxcycles cycles"
    end
    let flips[3 * k + slicer] = (lows[slicer] + highs[slicer]) / 2
    let slicer = slicer + 1
  end
  let finished[k] = 1

  * calibration: tau is the slope of the probes' times against ln of their
  * distances to the flip, pooled within each code found (the closest
  * estimate within the bracket stands for the flip); each code's a is their
  * mean, and its estimates' largest relative error sets the next codes' rho
  let slicer = 0
  while slicer lt 3
    let reference = flips[3 * k + slicer]
    if hasestimate[slicer] eq 1
      let reference = max(lows[slicer], min(highs[slicer], estimates[slicer]))
    end
    let n = 0
    let sx = 0
    let sy = 0
    let sxy = 0
    let sxx = 0
    let m = 1
    while m le cycle
      if probeused[3 * m + slicer] eq 1
        let distance = abs(levels[m] - reference)
        if distance ge 0.3m
          let x = -ln(distance / 1m)
          let y = probetimes[3 * m + slicer]
          let n = n + 1
          let sx = sx + x
          let sy = sy + y
          let sxy = sxy + x * y
          let sxx = sxx + x * x
        end
      end
      let m = m + 1
    end
    if n ge 2
      let poolxy = poolxy + sxy - sx * sy / n
      let poolxx = poolxx + sxx - sx * sx / n
    end
    let slicer = slicer + 1
  end
  if (poolxx gt 1) and (poolxy gt 10p * poolxx) and (poolxy lt 150p * poolxx)
    let tau = poolxy / poolxx
  end
  let slicer = 0
  while slicer lt 3
    let reference = flips[3 * k + slicer]
    if hasestimate[slicer] eq 1
      let reference = max(lows[slicer], min(highs[slicer], estimates[slicer]))
    end
    let n = 0
    let sy = 0
    let m = 1
    while m le cycle
      if probeused[3 * m + slicer] eq 1
        let distance = abs(levels[m] - reference)
        if distance ge 0.1m
          let n = n + 1
          let sy = sy + probetimes[3 * m + slicer] + tau * ln(distance / 1m)
        end
        if (distance ge 0.5m) and (probeestimates[3 * m + slicer] ne 0)
          let relmax = max(relmax, abs(probeestimates[3 * m + slicer] - reference) / distance)
        end
      end
      let m = m + 1
    end
    if n gt 0
      let intercepts[3 * k + slicer] = sy / n
    end
    if n eq 0
      let intercepts[3 * k + slicer] = codeintercepts[slicer]
    end
    let slicer = slicer + 1
  end
  let calibrated = 1
  let rho = max(0.05, min(0.5, relmax))
  let taups = tau * 1e12
  echo "search: code $&code found in $&cycle cycles after the first (tau $&taups ps, rho $&rho)"
  destroy all
  let step = step + 1
end
echo "search: $&totalcycles clock cycles in all, $&conflicts decisions against an earlier bracket"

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
