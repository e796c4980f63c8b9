strobe_dly stand-in: behavioural delay line with known delays for the strobe_dly deck's control block

.param vdd=1.2
.param period=1n edge=40p
.param hs=0
* halfrate and bits are given by the test, as by the bench's caller
.csparam halfrate={halfrate}
.csparam bits={bits}
.param garble=0

* rising delay in ps: code 0, the bit weights DLY0 to DLY5, DLY5 with DLY4
* less than their sum, falls later than rises, and codes 16 and 63 slower on
* the edges that enter within one and three periods of setting DLY4 and DLY3
.param delay0=1250 weight0=13.1 weight1=26.3 weight2=51.7 weight3=104.9
.param weight4=203.3 weight5=412.7 pair54=-9.7 fall=37 slow=83
.param delay16={delay0 + weight4}
.param delay63={delay0 + weight0 + weight1 + weight2 + weight3 + weight4 + weight5 + pair54}

* the clock falls at time 0 and is high before it, as the inverted source of
* the bench; shifted by its delays it gives the line's output
.func clock(s, shiftrise, shiftfall) {(s - shiftfall < 0) ? vdd :
+ ((s - shiftrise - period*floor((s - shiftrise)/period) < period/4 + shiftfall - shiftrise)
+ ? vdd*min(max(1 - (s - shiftrise - period*floor((s - shiftrise)/period) - shiftfall + shiftrise)/edge, 0), 1)
+ : vdd*min(max((s - shiftrise - period*floor((s - shiftrise)/period) - period/2)/edge, 0), 1))}

vsupply vdd 0 {vdd}
rsupply vdd 0 1k
vss vss 0 0
bclockp ckp_in 0 v = clock(time, 0, 0)
bclockn ckn_in 0 v = vdd - v(ckp_in)

vdly5 bitin5 0 pwl(0 {vdd} 1 {vdd})
vdly4 bitin4 0 pwl(0 {vdd} 1 {vdd})
vdly3 bitin3 0 pwl(0 {vdd} 1 {vdd})
vdly2 bitin2 0 pwl(0 {vdd} 1 {vdd})
vdly1 bitin1 0 pwl(0 {vdd} 1 {vdd})
vdly0 bitin0 0 pwl(0 {vdd} 1 {vdd})
bbit5 dly5 0 v = vdd - v(bitin5)
bbit4 dly4 0 v = vdd - v(bitin4)
bbit3 dly3 0 v = vdd - v(bitin3)
bbit2 dly2 0 v = vdd - v(bitin2)
bbit1 dly1 0 v = vdd - v(bitin1)
bbit0 dly0 0 v = vdd - v(bitin0)
vhs hsel 0 {hs*vdd}

xdelay ckp_in ckn_in dly5 dly4 dly3 dly2 dly1 dly0 hsel ckp ckn vdd vss strobe_dly

.subckt strobe_dly ckp_in ckn_in dly5 dly4 dly3 dly2 dly1 dly0 hs ckp ckn vdd vss

* time since DLY4 and since DLY3 were set, 1 V a ns
bage4 0 age4 i = v(dly4) > vdd/2 ? 1m : -0.1*v(age4)
cage4 age4 0 1p
bage3 0 age3 i = v(dly3) > vdd/2 ? 1m : -0.1*v(age3)
cage3 age3 0 1p

* codes 16 and 63, and their extra delay until 0.95 and 2.95 ns plus their
* delay after the change; the rising delay in ns
bsixteen sixteen 0 v = v(dly4)/vdd*(1 - v(dly5)/vdd)*(1 - v(dly3)/vdd)*(1 - v(dly2)/vdd)
+ *(1 - v(dly1)/vdd)*(1 - v(dly0)/vdd)
btop top 0 v = v(dly5)/vdd*v(dly4)/vdd*v(dly3)/vdd*v(dly2)/vdd*v(dly1)/vdd*v(dly0)/vdd
bdelay delay 0 v = 1e-3*(delay0 + weight0*v(dly0)/vdd + weight1*v(dly1)/vdd + weight2*v(dly2)/vdd
+ + weight3*v(dly3)/vdd + weight4*v(dly4)/vdd + weight5*v(dly5)/vdd
+ + pair54*v(dly5)/vdd*v(dly4)/vdd
+ + slow*v(sixteen)*(v(age4) < 0.95 + 1e-3*delay16 ? 1 : 0)
+ + slow*v(top)*(v(age3) < 2.95 + 1e-3*delay63 ? 1 : 0))

* garble=1 leaves the output low from code 32 on
bckp ckp 0 v = (garble > 0 && v(dly5) > vdd/2) ? 0 : clock(time, 1e-9*v(delay), 1e-9*v(delay) + 1e-12*fall)
bckn ckn 0 v = vdd - v(ckp)
.ends

.save v(ckp_in) v(ckp) v(ckn) v(vdd) i(vsupply)
