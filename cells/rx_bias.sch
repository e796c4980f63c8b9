v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p0 lab=EN}
C {opin.sym} -400 -360 0 0 {name=p1 lab=IBIAS_CTLE}
C {opin.sym} -400 -320 0 0 {name=p2 lab=IBIAS_STB}
C {opin.sym} -400 -280 0 0 {name=p3 lab=VREF}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=VDDQ}
C {iopin.sym} -400 -160 0 0 {name=p6 lab=VSS}
T {enable} -40 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=Minvp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=ENB}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=Minvn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Midlep l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=P1}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 20 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VDD}
T {idle, every mirror off} 110 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Midlen l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=N1}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=VSS}
T {beta multiplier} 480 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -400 0 0 {name=Mp1 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -370 0 1 {name=l17 lab=P1}
C {lab_pin.sym} 500 -400 0 0 {name=l18 lab=P1}
C {lab_pin.sym} 540 -430 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 540 -400 0 1 {name=l20 lab=VDD}
T {long for mirror accuracy} 630 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -200 0 0 {name=Mp2 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -170 0 1 {name=l21 lab=N1}
C {lab_pin.sym} 500 -200 0 0 {name=l22 lab=P1}
C {lab_pin.sym} 540 -230 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 540 -200 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=Mn1 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l25 lab=N1}
C {lab_pin.sym} 500 0 0 0 {name=l26 lab=N1}
C {lab_pin.sym} 540 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l28 lab=VSS}
T {moderate inversion, current rises when hot to hold the receivers gm} 630 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=Mn2 l=0.5u w=5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l29 lab=P1}
C {lab_pin.sym} 500 200 0 0 {name=l30 lab=N1}
C {lab_pin.sym} 540 230 0 1 {name=l31 lab=NS}
C {lab_pin.sym} 540 200 0 1 {name=l32 lab=VSS}
T {4 times Mn1} 630 180 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 520 400 0 0 {name=Rref w=1e-6 l=12.169e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 370 0 1 {name=l33 lab=NS}
C {lab_pin.sym} 520 430 0 1 {name=l34 lab=VSS}
T {25 uA, rppd like the receiver loads} 630 380 0 0 0.25 0.25 {}
T {start-up} 1000 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -400 0 0 {name=Mpullup l=8u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -370 0 1 {name=l35 lab=ST}
C {lab_pin.sym} 1020 -400 0 0 {name=l36 lab=ENB}
C {lab_pin.sym} 1060 -430 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1060 -400 0 1 {name=l38 lab=VDD}
T {weak, about 1 uA} 1150 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -200 0 0 {name=Msense l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -230 0 1 {name=l39 lab=ST}
C {lab_pin.sym} 1020 -200 0 0 {name=l40 lab=N1}
C {lab_pin.sym} 1060 -170 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1060 -200 0 1 {name=l42 lab=VSS}
T {copy of Mn1 overrides the pull-up} 1150 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=Mkick l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l43 lab=P1}
C {lab_pin.sym} 1020 0 0 0 {name=l44 lab=ST}
C {lab_pin.sym} 1060 30 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l46 lab=VSS}
T {pulls P1 low from the zero state} 1150 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=Mhold l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l47 lab=ST}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=ENB}
C {lab_pin.sym} 1060 230 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1060 200 0 1 {name=l50 lab=VSS}
T {bias outputs} 1520 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -400 0 0 {name=Mctle l=1u w=6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -370 0 1 {name=l51 lab=IBIAS_CTLE}
C {lab_pin.sym} 1540 -400 0 0 {name=l52 lab=P1}
C {lab_pin.sym} 1580 -430 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1580 -400 0 1 {name=l54 lab=VDD}
T {2 units, 50 uA} 1670 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -200 0 0 {name=Mstb l=1u w=6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -170 0 1 {name=l55 lab=IBIAS_STB}
C {lab_pin.sym} 1540 -200 0 0 {name=l56 lab=P1}
C {lab_pin.sym} 1580 -230 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1580 -200 0 1 {name=l58 lab=VDD}
T {2 units, 50 uA} 1670 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1560 0 0 0 {name=Cwirectle model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l59 lab=IBIAS_CTLE}
C {lab_pin.sym} 1560 30 0 1 {name=l60 lab=VSS}
T {route to the receiver} 1670 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1560 200 0 0 {name=Cwirestb model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1560 170 0 1 {name=l61 lab=IBIAS_STB}
C {lab_pin.sym} 1560 230 0 1 {name=l62 lab=VSS}
T {reference divider} 2040 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 2080 -400 0 0 {name=Rdiv0 w=1e-6 l=10.475e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 -430 0 1 {name=l63 lab=VDDQ}
C {lab_pin.sym} 2080 -370 0 1 {name=l64 lab=VREF}
T {one unit above VREF, seven below, 10 uA} 2190 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 2080 -200 0 0 {name=Rdiv1 w=1e-6 l=10.475e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 -230 0 1 {name=l65 lab=VREF}
C {lab_pin.sym} 2080 -170 0 1 {name=l66 lab=DIV1}
C {sg13g2_pr/rhigh.sym} 2080 0 0 0 {name=Rdiv2 w=1e-6 l=10.475e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 -30 0 1 {name=l67 lab=DIV1}
C {lab_pin.sym} 2080 30 0 1 {name=l68 lab=DIV2}
C {sg13g2_pr/rhigh.sym} 2080 200 0 0 {name=Rdiv3 w=1e-6 l=10.475e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 170 0 1 {name=l69 lab=DIV2}
C {lab_pin.sym} 2080 230 0 1 {name=l70 lab=DIV3}
C {sg13g2_pr/rhigh.sym} 2080 400 0 0 {name=Rdiv4 w=1e-6 l=10.475e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 370 0 1 {name=l71 lab=DIV3}
C {lab_pin.sym} 2080 430 0 1 {name=l72 lab=DIV4}
C {sg13g2_pr/rhigh.sym} 2080 600 0 0 {name=Rdiv5 w=1e-6 l=10.475e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 570 0 1 {name=l73 lab=DIV4}
C {lab_pin.sym} 2080 630 0 1 {name=l74 lab=DIV5}
C {sg13g2_pr/rhigh.sym} 2080 800 0 0 {name=Rdiv6 w=1e-6 l=10.475e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 770 0 1 {name=l75 lab=DIV5}
C {lab_pin.sym} 2080 830 0 1 {name=l76 lab=DIV6}
C {sg13g2_pr/rhigh.sym} 2080 1000 0 0 {name=Rdiv7 w=1e-6 l=10.475e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 970 0 1 {name=l77 lab=DIV6}
C {lab_pin.sym} 2080 1030 0 1 {name=l78 lab=DIVB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1200 0 0 {name=Mdivider l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 1 {name=l79 lab=DIVB}
C {lab_pin.sym} 2060 1200 0 0 {name=l80 lab=EN}
C {lab_pin.sym} 2100 1230 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 2100 1200 0 1 {name=l82 lab=VSS}
T {wide, VREF stays within 0.2 mV} 2190 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2080 1400 0 0 {name=Cvref model=cap_cmim w=36.515e-6 l=36.515e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 1370 0 1 {name=l83 lab=VREF}
C {lab_pin.sym} 2080 1430 0 1 {name=l84 lab=VSS}
T {2 pF holds VREF against kickback} 2190 1380 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2080 1600 0 0 {name=Cwirevref model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2080 1570 0 1 {name=l85 lab=VREF}
C {lab_pin.sym} 2080 1630 0 1 {name=l86 lab=VSS}
