demux and clock divider at 1 GHz, both banks
.param delay_bank0=240p delay_bank1=240p
.csparam nominal0={delay_bank0} nominal1={delay_bank1}

.subckt bench_inverter in out supply ground wn=1u wp=2u
xn out in ground ground sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
xp out in supply supply sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
.ends

* supplies
vsupply vdd 0 {vdd}
vclock clock_supply 0 {vdd}
vdata data_supply 0 {vdd}
vdivider divider_supply 0 {vdd}
vbank0 bank0_supply 0 {vdd}
vbank1 bank1_supply 0 {vdd}

* clk_buf stand-in
vsource0 source0 0 pulse(0 {vdd} 0.98n 40p 40p 460p 1n)
vsource1 source1 0 pulse({vdd} 0 0.98n 40p 40p 460p 1n)
rsource0 source0 clock0_in 50
rsource1 source1 clock1_in 50
xclock0a clock0_in clock0_mid clock_supply 0 bench_inverter wn=1u wp=2u
xclock0b clock0_mid clk0 clock_supply 0 bench_inverter wn=2u wp=4u
xclock1a clock1_in clock1_mid clock_supply 0 bench_inverter wn=1u wp=2u
xclock1b clock1_mid clk1 clock_supply 0 bench_inverter wn=2u wp=4u
xdividera clock0_in divider_mid clock_supply 0 bench_inverter wn=0.5u wp=1u
xdividerb divider_mid ckd clock_supply 0 bench_inverter wn=1u wp=2u
xbalance clock1_in balance clock_supply 0 bench_inverter wn=0.5u wp=1u

* clock loads
* slicers and route on each bank clock
xload_clk0 clk0 0 cparasitic c=30f
xload_clk1 clk1 0 cparasitic c=30f
* four more demuxes (rck pin 1.8 fF, ck500 and ck250 pins 2.4 fF) and 20 fF of route on
* clk1, matched on clk0 so that the bank clocks stay exact complements
xload_rck clk1 0 cparasitic c=27.2f
xload_match clk0 0 cparasitic c=27.2f
xload_ck500 ck500 0 cparasitic c=9.6f
* the same plus the logic's clock input, 10 fF
xload_ck250 ck250 0 cparasitic c=19.6f
xload_ckd ckd 0 cparasitic c=10f

* reset released before clk0 edge 0
vreset reset_source 0 pwl(0 0 0.55n 0 0.6n {vdd})
rreset reset_source rstb 1k

xdivider ckd rstb ck500 ck250 divider_supply 0 clk_div
xbank0 bank0_d clk1 ck500 ck250 bank0_q3 bank0_q2 bank0_q1 bank0_q0 bank0_supply 0 demux
xbank1 bank1_d clk1 ck500 ck250 bank1_q3 bank1_q2 bank1_q1 bank1_q0 bank1_supply 0 demux

* logic flip-flop inputs
xload_bank0_q3 bank0_q3 0 cparasitic c=2f
xload_bank0_q2 bank0_q2 0 cparasitic c=2f
xload_bank0_q1 bank0_q1 0 cparasitic c=2f
xload_bank0_q0 bank0_q0 0 cparasitic c=2f
xload_bank1_q3 bank1_q3 0 cparasitic c=2f
xload_bank1_q2 bank1_q2 0 cparasitic c=2f
xload_bank1_q1 bank1_q1 0 cparasitic c=2f
xload_bank1_q0 bank1_q0 0 cparasitic c=2f

* decisions, one a clock period, k-th decision centred at its bank's k-th edge plus delay
vdecision0 decision0 0
+ pwl(0 {vdd} 1.98n {vdd} 2.02n 0 3.98n 0 4.02n {vdd} 7.98n {vdd} 8.02n 0 8.98n 0 9.02n {vdd} 
+ 9.98n {vdd} 10.02n 0 10.98n 0 11.02n {vdd} 13.98n {vdd} 14.02n 0 17.98n 0 18.02n {vdd} 
+ 19.98n {vdd} 20.02n 0 20.98n 0 21.02n {vdd} 23.98n {vdd} 24.02n 0 24.98n 0 25.02n {vdd} 
+ 25.98n {vdd} 26.02n 0 27.98n 0 28.02n {vdd} 29.98n {vdd} 30.02n 0 32.98n 0 33.02n {vdd} 
+ 33.98n {vdd} 34.02n 0 34.98n 0 35.02n {vdd} 35.98n {vdd} 36.02n 0 36.98n 0 37.02n {vdd} 
+ 38.98n {vdd} 39.02n 0)
+ td={1n+delay_bank0}
vdecision1 decision1 0
+ pwl(0 {vdd} 2.98n {vdd} 3.02n 0 5.98n 0 6.02n {vdd} 8.98n {vdd} 9.02n 0 9.98n 0 10.02n {vdd} 
+ 11.98n {vdd} 12.02n 0 12.98n 0 13.02n {vdd} 14.98n {vdd} 15.02n 0 16.98n 0 17.02n {vdd} 
+ 17.98n {vdd} 18.02n 0 19.98n 0 20.02n {vdd} 20.98n {vdd} 21.02n 0 21.98n 0 22.02n {vdd} 
+ 22.98n {vdd} 23.02n 0 24.98n 0 25.02n {vdd} 25.98n {vdd} 26.02n 0 29.98n 0 30.02n {vdd} 
+ 30.98n {vdd} 31.02n 0 32.98n 0 33.02n {vdd} 35.98n {vdd} 36.02n 0 37.98n 0 38.02n {vdd} 
+ 38.98n {vdd} 39.02n 0)
+ td={1.5n+delay_bank1}
* slicer latch output stand-in and route
xdrive0 decision0 bank0_d data_supply 0 bench_inverter wn=0.5u wp=1u
xdrive1 decision1 bank1_d data_supply 0 bench_inverter wn=0.5u wp=1u
xwire0 bank0_d 0 cparasitic c=5f
xwire1 bank1_d 0 cparasitic c=5f

.save v(vdd) v(clk0) v(clk1) v(ck500) v(ck250) v(bank0_d) v(bank1_d)
.save v(bank0_q3) v(bank0_q2) v(bank0_q1) v(bank0_q0) v(bank1_q3) v(bank1_q2) v(bank1_q1) v(bank1_q0)
.save i(vdivider) i(vbank0) i(vbank1)

.option klu

.control
* setup margin = latest passing decision delay - 400 ps, hold margin = 80 ps - earliest passing
* decision delay, each delay taken from the bank's own clock to D at the demux, both at half supply
compose pattern0 values 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1
compose pattern1 values 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1
let words = 8
let first_word = 9
let steps = 7
let jobs = 3 + steps
let early = -620p
let late = 1100p
let offset0 = 0
let offset1 = 0
let errors0 = 0
let errors1 = 0
let unbracketed0 = 0
let unbracketed1 = 0
let unmeasured = 0
let job = 0

* a search run moves the decision edges of its first word by the setup target and those of
* later words by the hold target. Decisions 5 and 6 of bank 0 (4 and 5 of bank 1) are equal,
* so the jump falls on no edge and each checked decision keeps its own timing.
let junction0 = 6n
let junction1 = 5n
let base0 = @vdecision0[pwl]
let base1 = @vdecision1[pwl]
if vecmin(abs(base0 - junction0)) lt 500p
  echo "Error: a bank 0 decision edge lies at the search junction"
end
if vecmin(abs(base1 - junction1)) lt 500p
  echo "Error: a bank 1 decision edge lies at the search junction"
end

* run 0 at the window centre, runs 1 and 2 at its ends, then the setup and hold bisections
while job lt jobs
  let setup_target0 = 240p
  let setup_target1 = 240p
  if job eq 1
    let setup_target0 = 80p
    let setup_target1 = 80p
  end
  if job eq 2
    let setup_target0 = 400p
    let setup_target1 = 400p
  end
  if job ge 3
    let setup_target0 = (setup_pass0 + setup_fail0)/2
    let setup_target1 = (setup_pass1 + setup_fail1)/2
  end
  let hold_target0 = setup_target0
  let hold_target1 = setup_target1
  if job ge 3
    let hold_target0 = (hold_pass0 + hold_fail0)/2
    let hold_target1 = (hold_pass1 + hold_fail1)/2
  end
  let target0 = setup_target0
  let target1 = setup_target1
  * two words a search run, the first for setup and the second for hold, eight at the
  * centre, four at the window ends
  let checked = 2
  if job lt 3
    let checked = 4
  end
  if job eq 0
    let checked = words
  end
  let stop = (first_word + 4*checked - 3)*1n + 1.2n
  let set0 = setup_target0 - offset0
  let set1 = setup_target1 - offset1

  * decision edges moved from the netlist delay, so no reset is needed
  let setup_shift = setup_target0 - offset0 - nominal0
  let hold_shift = hold_target0 - offset0 - nominal0
  let points = base0
  let i = 2
  while i lt length(base0)
    if base0[i] lt junction0
      let points[i] = base0[i] + setup_shift
    else
      let points[i] = base0[i] + hold_shift
    end
    let i = i + 2
  end
  alter @vdecision0[pwl] = points
  let setup_shift = setup_target1 - offset1 - nominal1
  let hold_shift = hold_target1 - offset1 - nominal1
  let points = base1
  let i = 2
  while i lt length(base1)
    if base1[i] lt junction1
      let points[i] = base1[i] + setup_shift
    else
      let points[i] = base1[i] + hold_shift
    end
    let i = i + 2
  end
  alter @vdecision1[pwl] = points

  tran 1p $&stop 0 20p
  set simplot = $curplot
  linearize
  set linplot = $curplot
  let half = v(vdd)[0]/2
  let dt = time[1] - time[0]

  * words against the pattern, sampled 1 ns before and 0.3 ns after ck250 rises; at the
  * ck250 rise after clk0 edge m, q3 to q0 hold bank 0 decisions m-4 to m-7 and bank 1
  * decisions m-5 to m-8 (bank 1 decision k follows the clk1 edge half a period after clk0 edge k)
  let wrong0 = 0
  let wrong1 = 0
  let first_wrong0 = 0
  let first_wrong1 = 0
  let bad_clock = 0
  let rises = vector(checked)
  let w = 0
  while w lt checked
    let m = first_word + 4*w
    let ia = floor((m*1n + 1n - 100p)/dt + 0.5)
    let ib = ia + 900
    let segment = v(ck250)[$&ia,$&ib]
    let last = length(segment) - 1
    if segment[0] gt half
      let bad_clock = 1
    end
    if segment[last] lt half
      let bad_clock = 1
    end
    let rise = (ia + mean(segment lt half)*length(segment))*dt
    let rises[w] = rise
    let before = floor((rise - 1n)/dt + 0.5)
    let after = floor((rise + 300p)/dt + 0.5)
    foreach bit 3 2 1 0
      let index0 = m - 7 + $bit
      let index1 = m - 8 + $bit
      let expect0 = pattern0[index0]
      let expect1 = pattern1[index1]
      let sample = v(bank0_q$bit)
      let wrong0 = wrong0 + ((sample[before] gt half) ne expect0) + ((sample[after] gt half) ne expect0)
      let sample = v(bank1_q$bit)
      let wrong1 = wrong1 + ((sample[before] gt half) ne expect1) + ((sample[after] gt half) ne expect1)
    end
    if w eq 0
      let first_wrong0 = wrong0
      let first_wrong1 = wrong1
    end
    let w = w + 1
  end
  let setup_wrong0 = first_wrong0 + bad_clock
  let setup_wrong1 = first_wrong1 + bad_clock
  let hold_wrong0 = wrong0 - first_wrong0 + bad_clock
  let hold_wrong1 = wrong1 - first_wrong1 + bad_clock
  let wrong0 = wrong0 + bad_clock
  let wrong1 = wrong1 + bad_clock

  if job eq 0
    * decision delay offsets from the first decision edge of each bank
    let k = 3
    let previous = k - 1
    while pattern0[k] eq pattern0[previous]
      let k = k + 1
      let previous = k - 1
    end
    let rising = pattern0[k]
    let ia = floor((1n + k*1n + set0 - 100p)/dt + 0.5)
    let ib = ia + 500
    let segment = v(bank0_d)[$&ia,$&ib]
    let count = mean((segment lt half)*rising + (segment gt half)*(1 - rising))*length(segment)
    let data_edge = (ia + count)*dt
    let ia = floor((1n + k*1n - 100p)/dt + 0.5)
    let ib = ia + 400
    let segment = v(clk0)[$&ia,$&ib]
    let clock_edge = (ia + mean(segment lt half)*length(segment))*dt
    let offset0 = data_edge - clock_edge - set0

    let k = 3
    let previous = k - 1
    while pattern1[k] eq pattern1[previous]
      let k = k + 1
      let previous = k - 1
    end
    let rising = pattern1[k]
    let ia = floor((1.5n + k*1n + set1 - 100p)/dt + 0.5)
    let ib = ia + 500
    let segment = v(bank1_d)[$&ia,$&ib]
    let count = mean((segment lt half)*rising + (segment gt half)*(1 - rising))*length(segment)
    let data_edge = (ia + count)*dt
    let ia = floor((1.5n + k*1n - 100p)/dt + 0.5)
    let ib = ia + 400
    let segment = v(clk1)[$&ia,$&ib]
    let clock_edge = (ia + mean(segment lt half)*length(segment))*dt
    let offset1 = data_edge - clock_edge - set1

    * power over seven ck250 periods
    let ia = floor(11n/dt + 0.5)
    let ib = floor(39n/dt + 0.5)
    let segment = vdivider#branch[$&ia,$&ib]
    let divider_power = -mean(segment)*v(vdd)[0]*1e6
    let segment = vbank0#branch[$&ia,$&ib]
    let bank0_power = -mean(segment)*v(vdd)[0]*1e6
    let segment = vbank1#branch[$&ia,$&ib]
    let bank1_power = -mean(segment)*v(vdd)[0]*1e6

    * divider phase after reset and delays from clk0
    let sequence_errors = 0
    let probe = floor(1.7n/dt + 0.5)
    let sequence_errors = sequence_errors + (v(ck500)[$&probe] lt half) + (v(ck250)[$&probe] gt half)
    let probe = floor(2.7n/dt + 0.5)
    let sequence_errors = sequence_errors + (v(ck500)[$&probe] gt half) + (v(ck250)[$&probe] lt half)
    let ia = floor((first_word*1n + 1n - 100p)/dt + 0.5)
    let ib = ia + 400
    let segment = v(clk0)[$&ia,$&ib]
    let clock_edge = (ia + mean(segment lt half)*length(segment))*dt
    let ck250_delay = (rises[0] - clock_edge)*1e12
    let ia = floor((first_word*1n + 2n - 100p)/dt + 0.5)
    let ib = ia + 400
    let segment = v(clk0)[$&ia,$&ib]
    let clock_edge = (ia + mean(segment lt half)*length(segment))*dt
    let ib = ia + 700
    let segment = v(ck500)[$&ia,$&ib]
    let ck500_delay = mean(segment lt half)*length(segment)*dt + ia*dt - clock_edge
    let ck500_delay = ck500_delay*1e12

    * output window around each ck250 rise, from every q change
    let stable_before = 1
    let stable_after = 1
    let unmeasured = 0
    let w = 1
    while w lt words
      let m = first_word + 4*w
      let previous = w - 1
      let rise_previous = rises[previous]
      let rise_now = rises[w]
      let ia = floor((rise_previous + 1.5n)/dt + 0.5)
      let ib = floor((rise_previous + 3.5n)/dt + 0.5)
      foreach bank 0 1
        foreach bit 3 2 1 0
          let index_now = m - 7 - $bank + $bit
          let index_previous = index_now - 4
          if $bank eq 0
            let rising = pattern0[index_now]
            let change = pattern0[index_now] ne pattern0[index_previous]
          else
            let rising = pattern1[index_now]
            let change = pattern1[index_now] ne pattern1[index_previous]
          end
          if change
            if $bank eq 0
              let segment = v(bank0_q$bit)[$&ia,$&ib]
            else
              let segment = v(bank1_q$bit)[$&ia,$&ib]
            end
            let last = length(segment) - 1
            let start_side = segment[0] gt half
            let end_side = segment[last] gt half
            if start_side eq rising
              let unmeasured = 1
            end
            if end_side ne rising
              let unmeasured = 1
            end
            let count = mean((segment lt half)*rising + (segment gt half)*(1 - rising))*length(segment)
            let moment = (ia + count)*dt
            if rise_now - moment lt stable_before
              let stable_before = rise_now - moment
            end
            if moment - rise_previous lt stable_after
              let stable_after = moment - rise_previous
            end
          end
        end
      end
      let w = w + 1
    end
  end

  setplot const
  let wrong0 = {$linplot}.wrong0
  let wrong1 = {$linplot}.wrong1
  let setup_wrong0 = {$linplot}.setup_wrong0
  let setup_wrong1 = {$linplot}.setup_wrong1
  let hold_wrong0 = {$linplot}.hold_wrong0
  let hold_wrong1 = {$linplot}.hold_wrong1
  if job eq 0
    let offset0 = {$linplot}.offset0
    let offset1 = {$linplot}.offset1
    let divider_power = {$linplot}.divider_power
    let bank0_power = {$linplot}.bank0_power
    let bank1_power = {$linplot}.bank1_power
    let sequence_errors = {$linplot}.sequence_errors
    let ck250_delay = {$linplot}.ck250_delay
    let ck500_delay = {$linplot}.ck500_delay
    let stable_before = {$linplot}.stable_before*1e12
    let stable_after = {$linplot}.stable_after*1e12
    let unmeasured = {$linplot}.unmeasured
    let setup_pass0 = 240p + offset0
    let hold_pass0 = setup_pass0
    let setup_pass1 = 240p + offset1
    let hold_pass1 = setup_pass1
    let unbracketed0 = wrong0 ne 0
    let unbracketed1 = wrong1 ne 0
  end
  if job lt 3
    let errors0 = errors0 + wrong0
    let errors1 = errors1 + wrong1
  end
  if job eq 1
    let hold_fail0 = early
    let hold_fail1 = early
    if wrong0 eq 0
      let hold_pass0 = target0
    end
    if wrong1 eq 0
      let hold_pass1 = target1
    end
  end
  if job eq 2
    let setup_fail0 = late
    let setup_fail1 = late
    if wrong0 eq 0
      let setup_pass0 = target0
    end
    if wrong1 eq 0
      let setup_pass1 = target1
    end
  end
  if job ge 3
    if setup_wrong0 eq 0
      let setup_pass0 = setup_target0
    else
      let setup_fail0 = setup_target0
    end
    if setup_wrong1 eq 0
      let setup_pass1 = setup_target1
    else
      let setup_fail1 = setup_target1
    end
    if hold_wrong0 eq 0
      let hold_pass0 = hold_target0
    else
      let hold_fail0 = hold_target0
    end
    if hold_wrong1 eq 0
      let hold_pass1 = hold_target1
    else
      let hold_fail1 = hold_target1
    end
  end
  destroy $simplot $linplot
  let job = job + 1
end

* a search that never failed is not bracketed
if setup_fail0 eq late
  let unbracketed0 = 1
end
if hold_fail0 eq early
  let unbracketed0 = 1
end
if setup_fail1 eq late
  let unbracketed1 = 1
end
if hold_fail1 eq early
  let unbracketed1 = 1
end
* leading space keeps the runner from reading these lines as ngspice errors
echo " errors_bank0 = $&errors0"
echo " errors_bank1 = $&errors1"
if unbracketed0 eq 0
  let margin = (setup_pass0 - 400p)*1e12
  echo "setup_margin_ps_bank0 = $&margin"
  let margin = (80p - hold_pass0)*1e12
  echo "hold_margin_ps_bank0 = $&margin"
else
  echo "bank 0 margins not bracketed"
end
if unbracketed1 eq 0
  let margin = (setup_pass1 - 400p)*1e12
  echo "setup_margin_ps_bank1 = $&margin"
  let margin = (80p - hold_pass1)*1e12
  echo "hold_margin_ps_bank1 = $&margin"
else
  echo "bank 1 margins not bracketed"
end
let power = bank0_power
if bank1_power gt bank0_power
  let power = bank1_power
end
echo "power_uw_demux = $&power"
echo "power_uw_divider = $&divider_power"
echo "divider_sequence_errors = $&sequence_errors"
echo "ck500_delay_ps = $&ck500_delay"
echo "ck250_delay_ps = $&ck250_delay"
if unmeasured eq 0
  echo "q_stable_before_ps = $&stable_before"
  echo "q_stable_after_ps = $&stable_after"
else
  echo "q window not measured"
end
.endc
.end
