strobe_dly: delay of both strobe phases over all 64 codes, steps, range, duty cycle, power

.param period=1n edge=40p
.param hs=0
* halfrate and bits are given by the caller (-param halfrate=1 -param bits=0
* with sim.tcl): halfrate=0 leaves out the HS part, which the model does not
* read, and bits=1 measures only the codes that the block sets build the
* model's table from and prints their delays alone
.csparam halfrate={halfrate}
.csparam bits={bits}

vsupply vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vbuffer vbuf 0 {vdd}
vss vss 0 0

* complementary clocks through kit inverters and 5 fF of wire, about 35 ps edges
vclockp sourcep 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vclockn sourcen 0 pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
xdrivepp ckp_in sourcep vdrive vdrive sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xdrivepn ckp_in sourcep vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdrivenp ckn_in sourcen vdrive vdrive sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xdrivenn ckn_in sourcen vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xwireinp ckp_in vss cparasitic c=5f
xwireinn ckn_in vss cparasitic c=5f

* code bits through kit inverters, code 0 until the control section steps them
vdly5 bitin5 0 pwl(0 {vdd} 1 {vdd})
vdly4 bitin4 0 pwl(0 {vdd} 1 {vdd})
vdly3 bitin3 0 pwl(0 {vdd} 1 {vdd})
vdly2 bitin2 0 pwl(0 {vdd} 1 {vdd})
vdly1 bitin1 0 pwl(0 {vdd} 1 {vdd})
vdly0 bitin0 0 pwl(0 {vdd} 1 {vdd})
xbitp5 dly5 bitin5 vdrive vdrive sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xbitn5 dly5 bitin5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xbitp4 dly4 bitin4 vdrive vdrive sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xbitn4 dly4 bitin4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xbitp3 dly3 bitin3 vdrive vdrive sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xbitn3 dly3 bitin3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xbitp2 dly2 bitin2 vdrive vdrive sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xbitn2 dly2 bitin2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xbitp1 dly1 bitin1 vdrive vdrive sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xbitn1 dly1 bitin1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xbitp0 dly0 bitin0 vdrive vdrive sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xbitn0 dly0 bitin0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vhs hsel 0 {hs*vdd}

xdelay ckp_in ckn_in dly5 dly4 dly3 dly2 dly1 dly0 hsel ckp ckn vdd vss strobe_dly

* the real load: clk_buf on its own supply, its outputs on the bank clock loads of its bench
xbuffer ckp ckn vbuf clk0 clk1 ckd vbuf vss clk_buf
xbank0 clk0 vss cparasitic c=77f
xbank1 clk1 vss cparasitic c=98f
xdivider ckd vss cparasitic c=5f

* only what the measurements read, the run is long
.save v(ckp_in) v(ckp) v(ckn) v(vdd) i(vsupply)

.control
set noaskquit
set halfratev = $&halfrate
set bitsv = $&bits
if $bitsv > 0
  if $halfratev > 0
    echo "Error: the HS part needs the range of all 64 codes"
    quit 1
  end
* line_codes of the bench library's line.tcl, in the same order
  set codes = ( 0 1 2 4 8 16 32 48 63 )
else
  set codes = ( 0 )
  set ci = 1
  while $ci < 64
    set codes = ( $codes $ci )
    let cn = $ci + 1
    set ci = $&cn
  end
end
set cprev = 0
set smax = 0
set smin = 1000
set nonmono = 0
set duty = 0
set skew = 0
set pmax = 0

* one transient steps through the codes in order. Each code is set 200 ps
* ahead of a clock edge and held until its edges are out. Codes 0 and 63 are
* also held through the power window. Code 0 comes first.
foreach ci $codes
  if $ci = 0
    stop when time > 8n
    tran 10p 1u 0 10p
    meas tran supply find v(vdd) at=1n
    let half = supply/2
    set halfv = $&half
    let dlast = 0
    let dprev = 0
    let fprev = 0
    let nprev = 0
  else

* next code on the bit inputs
* the code is set from the time already run, because a ramp that starts
* behind it would make the bit input jump on resume
    let ready = time[length(time) - 1]
    let tc = ceil((ready + 230p)/0.5n)*0.5n - 200p
    let ta = tc - 20p
    let tb = tc + 20p
    set tav = $&ta
    set tbv = $&tb
    let switched = 0
    foreach k 0 1 2 3 4 5
      let weight = 2^$k
      let bnew = floor($ci/weight) - 2*floor($ci/(2*weight))
      let bold = floor($cprev/weight) - 2*floor($cprev/(2*weight))
      if abs(bnew - bold) > 0.5
        let switched = switched + weight
        let va = (1 - bold)*supply
        let vb = (1 - bnew)*supply
        set vav = $&va
        set vbv = $&vb
        alter vdly$k pwl = [ 0 $vav $tav $vav $tbv $vbv 1 $vbv ]
      end
    end

* a change that switches bits worth eight or more of DLY0 is measured one
* period later, because newly floating plates clamp on their first swing and
* the line takes that long to settle (every eighth code when stepping through
* all 64). Code 63 after 48 is measured three periods later, because at ss
* the edges that enter one and two periods after that change still leave
* 8.4 and 0.7 ps late (Bench cost, Delay line from its bit weights).
    let start = tc
    if switched > 7.5
      let start = tc + 1n
      if $ci = 63
        let start = tc + 3n
      end
    end
    set startv = $&start
    let dlast = dprev
    if fprev > dlast
      let dlast = fprev
    end
    if nprev > dlast
      let dlast = nprev
    end
* first look about 30 ps after the later edge would leave at the delays of the
* code before, then every 10 ps, so that overshoot seldom costs a clock edge
    let ts = start + 0.78n + dlast
    set tsv = $&ts
    delete all
    stop when time > $tsv
    resume
    let tin = -1
    let tinf = -1
    meas tran tin when v(ckp_in)=$halfv rise=1 td=$startv
    meas tran tinf when v(ckp_in)=$halfv fall=1 td=$startv
    let wr = tin + dprev - 0.5e-9
    let wf = tinf + fprev - 0.5e-9
    set wrv = $&wr
    set wfv = $&wf
    let limit = wr + 1.5e-9
    if wf > wr
      let limit = wf + 1.5e-9
    end
  end

* output edges: code 0 at the seventh, once the open plates have pumped up,
* every later code from half a period before the delay of the code before,
* given up a period after it
  let found = 0
  while found < 1
    let n = length(time)
    let nlast = n - 1
    let nfirst = n - 2
    set lastv = $&nlast
    set firstv = $&nfirst
    let now = time[n - 1]
    let below = v(ckp)[0,$firstv] lt $halfv
    let above = v(ckp)[1,$lastv] ge $halfv
    let nbelow = v(ckn)[0,$firstv] lt $halfv
    let nabove = v(ckn)[1,$lastv] ge $halfv
    if $ci = 0
      let rises = mean(below*above)*(n - 1)
      let falls = mean((1 - below)*(1 - above))*(n - 1)
      let nrises = mean(nbelow*nabove)*(n - 1)
      let found = (rises gt 6.5)*(falls gt 6.5)*(nrises gt 6.5)
      let limit = 14e-9
    else
      let rises = mean(below*above*(time[1,$lastv] gt $wrv))*(n - 1)
      let falls = mean((1 - below)*(1 - above)*(time[1,$lastv] gt $wfv))*(n - 1)
      let nrises = mean(nbelow*nabove*(time[1,$lastv] gt $wfv))*(n - 1)
      let found = (rises gt 0.5)*(falls gt 0.5)*(nrises gt 0.5)
    end
    if found < 1
      if now > limit
        break
      end
      let ts = now + 0.25n
      if $ci > 0
        let ts = now + 10p
      end
      set tsv = $&ts
      delete all
      stop when time > $tsv
      resume
    end
  end
  let dr = -1
  let df = -1
  let dn = -1
  if $ci = 0
    meas tran tin when v(ckp_in)=$halfv rise=7
    meas tran tinf when v(ckp_in)=$halfv fall=7
    meas tran dr trig v(ckp_in) val=$halfv rise=7 targ v(ckp) val=$halfv rise=7
    meas tran df trig v(ckp_in) val=$halfv fall=7 targ v(ckp) val=$halfv fall=7
    meas tran dn trig v(ckp_in) val=$halfv fall=7 targ v(ckn) val=$halfv rise=7
  else
    meas tran dr trig v(ckp_in) val=$halfv rise=1 td=$startv targ v(ckp) val=$halfv rise=1 td=$wrv
    meas tran df trig v(ckp_in) val=$halfv fall=1 td=$startv targ v(ckp) val=$halfv fall=1 td=$wfv
    meas tran dn trig v(ckp_in) val=$halfv fall=1 td=$startv targ v(ckn) val=$halfv rise=1 td=$wfv
  end
  if tin < 0 or tinf < 0 or dr < 0 or df < 0 or dn < 0
    echo "Error: code $ci has an edge missing"
    quit 1
  end

* supply power over the period after the last edge of the code before has left
* it is read at codes 0 and 63 only, because with a window at every code the
* power rose with the code at tt and ss, so code 63 has the highest
  if $ci = 0 or $ci = 63
    let dmax = dr
    if df > dmax
      let dmax = df
    end
    if dn > dmax
      let dmax = dn
    end
    if dlast > dmax
      let dmax = dlast
    end
    let first = tin
    if tinf < tin
      let first = tinf
    end
    let ws = first - 0.5e-9 + dmax + 100p
    let we = ws + 1e-9
    let now = time[length(time) - 1]
    if now < we
      set wev = $&we
      delete all
      stop when time > $wev
      resume
    end
  else
* other codes: supply current only checked, over a period already run
    let ws = start
    let we = start + 1n
  end
  set wsv = $&ws
  set wev = $&we
  let isup = 0
  meas tran isup avg i(vsupply) from=$wsv to=$wev
  if isup >= 0
    echo "Error: no supply current at code $ci"
    quit 1
  end
  if $ci = 0 or $ci = 63
    let p = -isup*supply*1000
    if p > $pmax
      set pmax = $&p
    end
  end

  let dps = dr*1e12
  echo "delay_code_{$ci}_ps = $&dps"
  if $ci = 0
    set d0 = $&dps
    set p0 = $&p
  else
    let st = dps - dprev*1e12
    if st > $smax
      set smax = $&st
    end
    if st < $smin
      set smin = $&st
    end
    if st <= 0
      let nm = $nonmono + 1
      set nonmono = $&nm
    end
  end
  let du = abs(dr - df)*1e12
  if du > $duty
    set duty = $&du
  end
  let sk = abs(dn - df)*1e12
  if sk > $skew
    set skew = $&sk
  end
  let dprev = dr
  let fprev = df
  let nprev = dn
  set cprev = $ci
end
if $bitsv = 0
  let range = dprev*1e12 - $d0
  set rangev = $&range
  echo "delay0_ps = $d0"
  echo "range_ps = $rangev"
  echo "step_max_ps = $smax"
  echo "step_min_ps = $smin"
  echo "nonmonotonic_steps = $nonmono"
  echo "duty_error_ps = $duty"
  echo "complement_skew_ps = $skew"
  echo "power_mw = $pmax"
  echo "power_code0_mw = $p0"
end

* half rate: 500 MHz strobe with HS high, codes 0 and 63, each from its own
* operating point and measured at its third input edges. The HS taps settle
* over several periods after a code change, so these two are not stepped.
* a slow line can swallow the first pulses after the start, so no output edge
* is counted: code 0 is sought within half a period of 1.5 times the full-rate
* code 0, code 63 within half a period of code 0 plus twice the full-rate range
if $halfratev > 0
  let estimate = 1.5*$d0*1e-12
  set estimatev = $&estimate
  alterparam period = 2n
  alterparam hs = 1
  set hcode = 0
  set dutyhs = 0
  while $hcode < 2
    let ts = 5.1e-9 + $estimatev
    set tsv = $&ts
    delete all
    reset
    if $hcode = 1
      foreach k 0 1 2 3 4 5
        alter vdly$k pwl = [ 0 0 1 0 ]
      end
    end
    stop when time > $tsv
    tran 10p 1u 0 10p
    meas tran supply find v(vdd) at=1n
    let half = supply/2
    set halfv = $&half
    let tin = -1
    let tinf = -1
    meas tran tin when v(ckp_in)=$halfv rise=3
    meas tran tinf when v(ckp_in)=$halfv fall=3
    let wr = tin + $estimatev - 1e-9
    let wf = tinf + $estimatev - 1e-9
    set wrv = $&wr
    set wfv = $&wf
    let limit = wr + 2e-9
    if wf > wr
      let limit = wf + 2e-9
    end
    let found = 0
    while found < 1
      let n = length(time)
      let nlast = n - 1
      let nfirst = n - 2
      set lastv = $&nlast
      set firstv = $&nfirst
      let now = time[n - 1]
      let below = v(ckp)[0,$firstv] lt $halfv
      let above = v(ckp)[1,$lastv] ge $halfv
      let rises = mean(below*above*(time[1,$lastv] gt $wrv))*(n - 1)
      let falls = mean((1 - below)*(1 - above)*(time[1,$lastv] gt $wfv))*(n - 1)
      let found = (rises gt 0.5)*(falls gt 0.5)
      if found < 1
        if now > limit
          break
        end
        let ts = now + 0.25e-9
        set tsv = $&ts
        delete all
        stop when time > $tsv
        resume
      end
    end
    let dhs = -1
    let dfall = -1
    meas tran dhs trig v(ckp_in) val=$halfv rise=3 targ v(ckp) val=$halfv rise=1 td=$wrv
    meas tran dfall trig v(ckp_in) val=$halfv fall=3 targ v(ckp) val=$halfv fall=1 td=$wfv
    if tin < 0 or tinf < 0 or dhs < 0 or dfall < 0
      echo "Error: HS code $hcode has no edge within a period around $estimatev s"
      quit 1
    end
    set dhsv = $&dhs
    let du = abs(dhs - dfall)*1e12
    if du > $dutyhs
      set dutyhs = $&du
    end
    if $hcode = 0
      set hzero = $dhsv
      let estimate = $hzero + 2*$rangev*1e-12
      set estimatev = $&estimate
    end
    let hn = $hcode + 1
    set hcode = $&hn
  end
  let rhs = ($dhsv - $hzero)*1e12
  let hz = $hzero*1e12
  let ratio = rhs/$rangev
  echo "delay0_hs_ps = $&hz"
  echo "range_hs_ps = $&rhs"
  echo "hs_unit_ratio = $&ratio"
  echo "duty_error_hs_ps = $dutyhs"
end
.endc
.end
