strobe_dly: delay of both strobe phases over all 64 codes, steps, range, duty cycle, power

.param period=1n edge=40p
.param hs=0 icbias=0
.param bit5=0 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0

vsupply vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vbuffer vbuf 0 {vdd}
vss vss 0 0

* complementary 1 GHz clocks through kit inverters and 5 fF of wire, about 35 ps edges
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

* every code run starts the loop at its locked voltage, found by the first run
.ic v(xdelay.bias_n)={icbias}

.control
set noaskquit
let half = vdd/2
set halfv = $&half

* lock from power-up at code 0; the loop must hold still over the last 10 ns
tran 10p 120n
meas tran vlock avg v(xdelay.bias_n) from=110n to=120n
meas tran vearly avg v(xdelay.bias_n) from=100n to=110n
meas tran tlock when v(xdelay.bias_n)=vlock-0.005 rise=1
let drift = abs(vlock - vearly)*1000
if drift > 1
  echo "Error: delay loop not locked, drift $&drift mV"
end
let lockns = tlock*1e9
echo "lock_ns = $&lockns"
echo "lock_mv = $&vlock"
set vlockv = $&vlock

* before the replicas answer, the pump runs down for half a nanosecond;
* each code run therefore starts that much above the locked voltage
alterparam icbias = $vlockv
reset
tran 10p 4n
meas tran vstart avg v(xdelay.bias_n) from=1n to=3n
let icset = 2*$vlockv - vstart
set icv = $&icset
alterparam icbias = $icv

set ci = 0
set dprev = 1.8e-9
set smax = 0
set smin = 1
set nonmono = 0
set duty = 0
set skew = 0
set pmax = 0
set biaserr = 0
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
  let tstop = 2.6e-9 + $dprev
  set tstopv = $&tstop
  tran 5p $tstopv
  meas tran dr trig v(ckp_in) val=$halfv rise=2 targ v(ckp) val=$halfv rise=2
  meas tran df trig v(ckp_in) val=$halfv fall=2 targ v(ckp) val=$halfv fall=2
  meas tran tpf when v(ckp)=$halfv fall=2
  meas tran tnr when v(ckn)=$halfv rise=2
  meas tran isup avg i(vsupply) from=1n to=2n
  meas tran vbias avg v(xdelay.bias_n) from=1n to=2n
  let dps = dr*1e12
  echo "delay_code_{$ci}_ps = $&dps"
  let p = -isup*vdd*1000
  if p > $pmax
    set pmax = $&p
  end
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
  let sk = abs(tnr - tpf)*1e12
  if sk > $skew
    set skew = $&sk
  end
  let be = abs(vbias - $vlockv)*1000
  if be > $biaserr
    set biaserr = $&be
  end
  set dprev = $&dr
  let cn = $ci + 1
  set ci = $&cn
end
let range = $dprev*1e12 - $d0
echo "delay0_ps = $d0"
echo "range_ps = $&range"
echo "step_max_ps = $smax"
echo "step_min_ps = $smin"
echo "nonmonotonic_steps = $nonmono"
echo "duty_error_ps = $duty"
echo "complement_skew_ps = $skew"
echo "power_mw = $pmax"
echo "power_code0_mw = $p0"
echo "bias_error_mv = $biaserr"
.endc
.end
