strobe_dly: delay of both strobe phases over all 64 codes, steps, range, duty cycle, power

.param period=1n edge=40p
.param hs=0
* halfrate is given by the caller (-param halfrate=1 with sim.tcl): 0 leaves
* out the HS part, which the model does not read
.csparam halfrate={halfrate}
.param bit5=0 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0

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

vdly5 dly5 0 {bit5*vdd}
vdly4 dly4 0 {bit4*vdd}
vdly3 dly3 0 {bit3*vdd}
vdly2 dly2 0 {bit2*vdd}
vdly1 dly1 0 {bit1*vdd}
vdly0 dly0 0 {bit0*vdd}
vhs hsel 0 {hs*vdd}

xdelay ckp_in ckn_in dly5 dly4 dly3 dly2 dly1 dly0 hsel ckp ckn vdd vss strobe_dly

* the real load: clk_buf on its own supply, its outputs on the bank clock loads of its bench
xbuffer ckp ckn vbuf clk0 clk1 ckd vbuf vss clk_buf
xbank0 clk0 vss cparasitic c=77f
xbank1 clk1 vss cparasitic c=98f
xdivider ckd vss cparasitic c=5f

.control
set noaskquit
set halfratev = $&halfrate
set ci = 0
set dprev = 0
set fprev = 0
set smax = 0
set smin = 1000
set nonmono = 0
set duty = 0
set skew = 0
set pmax = 0
while $ci < 64
  let b5 = floor($ci/32)
  let b4 = floor($ci/16) - 2*floor($ci/32)
  let b3 = floor($ci/8) - 2*floor($ci/16)
  let b2 = floor($ci/4) - 2*floor($ci/8)
  let b1 = floor($ci/2) - 2*floor($ci/4)
  let b0 = $ci - 2*floor($ci/2)
  set s5 = $&b5
  set s4 = $&b4
  set s3 = $&b3
  set s2 = $&b2
  set s1 = $&b1
  set s0 = $&b0
  alterparam bit5 = $s5
  alterparam bit4 = $s4
  alterparam bit3 = $s3
  alterparam bit2 = $s2
  alterparam bit1 = $s1
  alterparam bit0 = $s0
  reset

* third edges, after two periods of toggling
* code 0 by edge count within 10 ns, every later code within half a period of the code before it
  if $ci = 0
    let tstop = 10e-9
  else
    let tstop = 3.5e-9 + $dprev
  end
  set tstopv = $&tstop
  tran 10p $tstopv
  meas tran supply find v(vdd) at=1n
  let half = supply/2
  set halfv = $&half
  let tin = -1
  let tinf = -1
  let tout = -1
  let toutf = -1
  let tnr = -1
  meas tran tin when v(ckp_in)=$halfv rise=3
  meas tran tinf when v(ckp_in)=$halfv fall=3
  if $ci = 0
    meas tran tout when v(ckp)=$halfv rise=3
    meas tran toutf when v(ckp)=$halfv fall=3
    meas tran tnr when v(ckn)=$halfv rise=3
  else
    let wr = tin + $dprev - 0.5e-9
    let wf = tinf + $fprev - 0.5e-9
    set wrv = $&wr
    set wfv = $&wf
    meas tran tout when v(ckp)=$halfv rise=1 td=$wrv
    meas tran toutf when v(ckp)=$halfv fall=1 td=$wfv
    meas tran tnr when v(ckn)=$halfv rise=1 td=$wfv
  end
  if tin < 0 or tinf < 0 or tout < 0 or toutf < 0 or tnr < 0
    echo "Error: code $ci has an edge missing within $tstopv s"
    quit 1
  end
  let dr = tout - tin
  let df = toutf - tinf

* supply power over the last period, when every stage toggles
  let pstart = tstop - 1e-9
  set pstartv = $&pstart
  let isup = 0
  meas tran isup avg i(vsupply) from=$pstartv to=$tstopv
  if isup >= 0
    echo "Error: no supply current at code $ci"
    quit 1
  end
  let p = -isup*supply*1000
  if p > $pmax
    set pmax = $&p
  end

  let dps = dr*1e12
  echo "delay_code_{$ci}_ps = $&dps"
  if $ci = 0
    set d0 = $&dps
    set p0 = $&p
  else
    let st = dps - $dprev*1e12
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
  let sk = abs(tnr - toutf)*1e12
  if sk > $skew
    set skew = $&sk
  end
  set dprev = $&dr
  set fprev = $&df
  destroy all
  let cn = $ci + 1
  set ci = $&cn
end
let range = $dprev*1e12 - $d0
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

* half rate: 500 MHz strobe with HS high, codes 0 and 63, third edges
* a slow line can swallow the first pulses after the start, so no edge is counted here
* code 0 is sought within half a period of 1.5 times the full-rate code 0, code 63 of code 0 plus twice the full-rate range
if $halfratev > 0
  alterparam period = 2n
  alterparam hs = 1
  set hcode = 0
  set hzero = 0
  set dutyhs = 0
  while $hcode < 2
    let bit = $hcode
    set sb = $&bit
    alterparam bit5 = $sb
    alterparam bit4 = $sb
    alterparam bit3 = $sb
    alterparam bit2 = $sb
    alterparam bit1 = $sb
    alterparam bit0 = $sb
    if $hcode = 0
      let estimate = 1.5*$d0*1e-12
    else
      let estimate = $hzero + 2*$rangev*1e-12
    end
    set estimatev = $&estimate
    let tstop = 6e-9 + estimate
    set tstopv = $&tstop
    reset
    tran 10p $tstopv
    meas tran supply find v(vdd) at=1n
    let half = supply/2
    set halfv = $&half
    let tin = -1
    let tout = -1
    let tinf = -1
    let toutf = -1
    meas tran tin when v(ckp_in)=$halfv rise=3
    meas tran tinf when v(ckp_in)=$halfv fall=3
    let wr = tin + $estimatev - 1e-9
    let wf = tinf + $estimatev - 1e-9
    set wrv = $&wr
    set wfv = $&wf
    meas tran tout when v(ckp)=$halfv rise=1 td=$wrv
    meas tran toutf when v(ckp)=$halfv fall=1 td=$wfv
    if tin < 0 or tout < 0 or tinf < 0 or toutf < 0
      echo "Error: HS code $hcode has no edge within a period around $estimatev s"
      quit 1
    end
    let dhs = tout - tin
    set dhsv = $&dhs
    let du = abs(dhs - toutf + tinf)*1e12
    if du > $dutyhs
      set dutyhs = $&du
    end
    if $hcode = 0
      set hzero = $dhsv
    end
    destroy all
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
