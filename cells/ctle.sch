v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p0 lab=IN}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=VREF}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=BST2}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=BST1}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=BST0}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=TRIM}
C {ipin.sym} -400 -160 0 0 {name=p6 lab=IBIAS}
C {opin.sym} -400 -120 0 0 {name=p7 lab=OUTP}
C {opin.sym} -400 -80 0 0 {name=p8 lab=OUTN}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 0 0 0 {name=p10 lab=VDDQ}
C {iopin.sym} -400 40 0 0 {name=p11 lab=VSS}
T {attenuator} -40 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=Rpad w=1e-6 l=19.075e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 1 {name=l1 lab=IN}
C {lab_pin.sym} 0 -370 0 1 {name=l2 lab=ATT}
T {5 kohm, no load on the 40 ohm termination} 110 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=Rvddq w=1e-6 l=19.075e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l3 lab=VDDQ}
C {lab_pin.sym} 0 -170 0 1 {name=l4 lab=ATT}
T {equal to Rpad, ATT = (IN + VDDQ)/2} 110 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cpad model=cap_cmim w=6.928e-6 l=6.928e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l5 lab=ATT}
C {lab_pin.sym} 0 30 0 1 {name=l6 lab=IN}
T {72 fF, pin sees about half} 110 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=Cvddq model=cap_cmim w=2.708e-6 l=2.708e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l7 lab=ATT}
C {lab_pin.sym} 0 230 0 1 {name=l8 lab=VDDQ}
T {Cpad less the gate and switch load on ATT} 110 180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=Cwirepad model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l9 lab=IN}
C {lab_pin.sym} 0 430 0 1 {name=l10 lab=VSS}
T {wire from the pad} 110 380 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=Cwireatt model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l11 lab=ATT}
C {lab_pin.sym} 0 630 0 1 {name=l12 lab=VSS}
T {offset trim switches} 480 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -400 0 0 {name=Minvp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -370 0 1 {name=l13 lab=TRIMB}
C {lab_pin.sym} 500 -400 0 0 {name=l14 lab=TRIM}
C {lab_pin.sym} 540 -430 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 540 -400 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -200 0 0 {name=Minvn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -230 0 1 {name=l17 lab=TRIMB}
C {lab_pin.sym} 500 -200 0 0 {name=l18 lab=TRIM}
C {lab_pin.sym} 540 -170 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 540 -200 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=Mpassp l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l21 lab=ATT}
C {lab_pin.sym} 500 0 0 0 {name=l22 lab=TRIM}
C {lab_pin.sym} 540 -30 0 1 {name=l23 lab=GATE}
C {lab_pin.sym} 540 0 0 1 {name=l24 lab=VDD}
T {carries 0.8 to 1.26 V, 0.4 kohm} 630 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=Mpassn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l25 lab=ATT}
C {lab_pin.sym} 500 200 0 0 {name=l26 lab=TRIMB}
C {lab_pin.sym} 540 230 0 1 {name=l27 lab=GATE}
C {lab_pin.sym} 540 200 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=Mshortp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 1 {name=l29 lab=GATE}
C {lab_pin.sym} 500 400 0 0 {name=l30 lab=TRIMB}
C {lab_pin.sym} 540 370 0 1 {name=l31 lab=VREF}
C {lab_pin.sym} 540 400 0 1 {name=l32 lab=VDD}
T {small, only holds GATE at VREF} 630 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=Mshortn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l33 lab=GATE}
C {lab_pin.sym} 500 600 0 0 {name=l34 lab=TRIM}
C {lab_pin.sym} 540 630 0 1 {name=l35 lab=VREF}
C {lab_pin.sym} 540 600 0 1 {name=l36 lab=VSS}
T {input pair} 1000 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1040 -400 0 0 {name=Rloadsignal w=1e-6 l=1.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -430 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1040 -370 0 1 {name=l38 lab=MIDN}
T {low drop leaves room for Msignal at VDDQ and for the second stage below} 1150 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1040 -200 0 0 {name=Rloadreference w=1e-6 l=1.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -230 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1040 -170 0 1 {name=l40 lab=MIDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=Msignal l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l41 lab=MIDN}
C {lab_pin.sym} 1020 0 0 0 {name=l42 lab=GATE}
C {lab_pin.sym} 1060 30 0 1 {name=l43 lab=SN}
C {lab_pin.sym} 1060 0 0 1 {name=l44 lab=VSS}
T {gm/I near 12, sized against the pin load} 1150 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=Mreference l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l45 lab=MIDP}
C {lab_pin.sym} 1020 200 0 0 {name=l46 lab=VREF}
C {lab_pin.sym} 1060 230 0 1 {name=l47 lab=SP}
C {lab_pin.sym} 1060 200 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/rppd.sym} 1040 400 0 0 {name=Rdegeneration w=1e-6 l=3.405e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 370 0 1 {name=l49 lab=SN}
C {lab_pin.sym} 1040 430 0 1 {name=l50 lab=SP}
T {gm*R/2 near 3 sets the boost ceiling} 1150 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=Mtailsignal l=0.5u w=16u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l51 lab=SN}
C {lab_pin.sym} 1020 600 0 0 {name=l52 lab=IBIAS}
C {lab_pin.sym} 1060 630 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1060 600 0 1 {name=l54 lab=VSS}
T {9 units, 0.5 mA, keeps the load drop low at ss} 1150 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=Mtailreference l=0.5u w=16u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l55 lab=SP}
C {lab_pin.sym} 1020 800 0 0 {name=l56 lab=IBIAS}
C {lab_pin.sym} 1060 830 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1060 800 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 1000 0 0 {name=Cwiremidn model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1040 970 0 1 {name=l59 lab=MIDN}
C {lab_pin.sym} 1040 1030 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 1200 0 0 {name=Cwiremidp model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1040 1170 0 1 {name=l61 lab=MIDP}
C {lab_pin.sym} 1040 1230 0 1 {name=l62 lab=VSS}
T {boost bank} 1520 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1560 -400 0 0 {name=Cboost0n model=cap_cmim w=8.165e-6 l=8.165e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -430 0 1 {name=l63 lab=BANKN0}
C {lab_pin.sym} 1560 -370 0 1 {name=l64 lab=SN}
T {binary, 200 fF a unit, half in each branch} 1670 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -200 0 0 {name=Mboost0n l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -230 0 1 {name=l65 lab=BANKN0}
C {lab_pin.sym} 1540 -200 0 0 {name=l66 lab=BST0}
C {lab_pin.sym} 1580 -170 0 1 {name=l67 lab=SP}
C {lab_pin.sym} 1580 -200 0 1 {name=l68 lab=VSS}
T {biased from the far source, Ron a fifth of 1/(wC) at 1 GHz} 1670 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=Cboost0p model=cap_cmim w=8.165e-6 l=8.165e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l69 lab=BANKP0}
C {lab_pin.sym} 1560 30 0 1 {name=l70 lab=SP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 0 {name=Mboost0p l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l71 lab=BANKP0}
C {lab_pin.sym} 1540 200 0 0 {name=l72 lab=BST0}
C {lab_pin.sym} 1580 230 0 1 {name=l73 lab=SN}
C {lab_pin.sym} 1580 200 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1560 400 0 0 {name=Cboost1n model=cap_cmim w=11.547e-6 l=11.547e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 370 0 1 {name=l75 lab=BANKN1}
C {lab_pin.sym} 1560 430 0 1 {name=l76 lab=SN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=Mboost1n l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l77 lab=BANKN1}
C {lab_pin.sym} 1540 600 0 0 {name=l78 lab=BST1}
C {lab_pin.sym} 1580 630 0 1 {name=l79 lab=SP}
C {lab_pin.sym} 1580 600 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1560 800 0 0 {name=Cboost1p model=cap_cmim w=11.547e-6 l=11.547e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 770 0 1 {name=l81 lab=BANKP1}
C {lab_pin.sym} 1560 830 0 1 {name=l82 lab=SP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1000 0 0 {name=Mboost1p l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 970 0 1 {name=l83 lab=BANKP1}
C {lab_pin.sym} 1540 1000 0 0 {name=l84 lab=BST1}
C {lab_pin.sym} 1580 1030 0 1 {name=l85 lab=SN}
C {lab_pin.sym} 1580 1000 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1560 1200 0 0 {name=Cboost2n model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1170 0 1 {name=l87 lab=BANKN2}
C {lab_pin.sym} 1560 1230 0 1 {name=l88 lab=SN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1400 0 0 {name=Mboost2n l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 1 {name=l89 lab=BANKN2}
C {lab_pin.sym} 1540 1400 0 0 {name=l90 lab=BST2}
C {lab_pin.sym} 1580 1430 0 1 {name=l91 lab=SP}
C {lab_pin.sym} 1580 1400 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1560 1600 0 0 {name=Cboost2p model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1570 0 1 {name=l93 lab=BANKP2}
C {lab_pin.sym} 1560 1630 0 1 {name=l94 lab=SP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1800 0 0 {name=Mboost2p l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1770 0 1 {name=l95 lab=BANKP2}
C {lab_pin.sym} 1540 1800 0 0 {name=l96 lab=BST2}
C {lab_pin.sym} 1580 1830 0 1 {name=l97 lab=SN}
C {lab_pin.sym} 1580 1800 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1560 2000 0 0 {name=Cflat model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1970 0 1 {name=l99 lab=SN}
C {lab_pin.sym} 1560 2030 0 1 {name=l100 lab=SP}
T {cancels the MIDN, MIDP pole at code 0, cut with the lighter loads to hold the step overshoot under 5 % at tt} 1670 1980 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1560 2200 0 0 {name=Cwiresn model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1560 2170 0 1 {name=l101 lab=SN}
C {lab_pin.sym} 1560 2230 0 1 {name=l102 lab=VSS}
T {bank wiring} 1670 2180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1560 2400 0 0 {name=Cwiresp model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1560 2370 0 1 {name=l103 lab=SP}
C {lab_pin.sym} 1560 2430 0 1 {name=l104 lab=VSS}
T {gain stage} 2040 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 2080 -400 0 0 {name=Routp w=1e-6 l=1.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 -430 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 2080 -370 0 1 {name=l106 lab=OUTP}
T {sets the output common mode, 0.77 V at ss to 0.94 V at ff} 2190 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2080 -200 0 0 {name=Routn w=1e-6 l=1.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 -230 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 2080 -170 0 1 {name=l108 lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=Mgainp l=0.13u w=70u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l109 lab=OUTP}
C {lab_pin.sym} 2060 0 0 0 {name=l110 lab=MIDN}
C {lab_pin.sym} 2100 30 0 1 {name=l111 lab=SN2}
C {lab_pin.sym} 2100 0 0 1 {name=l112 lab=VSS}
T {wide, so that at the lower gain its Miller load on MIDN, MIDP still matches Cflat and SN2 sits higher for the tails} 2190 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 200 0 0 {name=Mgainn l=0.13u w=70u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 170 0 1 {name=l113 lab=OUTN}
C {lab_pin.sym} 2060 200 0 0 {name=l114 lab=MIDP}
C {lab_pin.sym} 2100 230 0 1 {name=l115 lab=SP2}
C {lab_pin.sym} 2100 200 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/rppd.sym} 2080 400 0 0 {name=Rdegenerationgain w=2e-6 l=4.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 370 0 1 {name=l117 lab=SN2}
C {lab_pin.sym} 2080 430 0 1 {name=l118 lab=SP2}
T {590 ohm, sets G near 0.40 from the pad so that every trained threshold and its offset stay inside the DAC} 2190 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 600 0 0 {name=Mtailgainp l=0.5u w=16u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 570 0 1 {name=l119 lab=SN2}
C {lab_pin.sym} 2060 600 0 0 {name=l120 lab=IBIAS}
C {lab_pin.sym} 2100 630 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 2100 600 0 1 {name=l122 lab=VSS}
T {12 units, 0.6 mA} 2190 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 800 0 0 {name=Mtailgainn l=0.5u w=16u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 770 0 1 {name=l123 lab=SP2}
C {lab_pin.sym} 2060 800 0 0 {name=l124 lab=IBIAS}
C {lab_pin.sym} 2100 830 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 2100 800 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2080 1000 0 0 {name=Cwireoutp model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2080 970 0 1 {name=l127 lab=OUTP}
C {lab_pin.sym} 2080 1030 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2080 1200 0 0 {name=Cwireoutn model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2080 1170 0 1 {name=l129 lab=OUTN}
C {lab_pin.sym} 2080 1230 0 1 {name=l130 lab=VSS}
T {bias} 2560 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -400 0 0 {name=Mbias l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -430 0 1 {name=l131 lab=IBIAS}
C {lab_pin.sym} 2580 -400 0 0 {name=l132 lab=IBIAS}
C {lab_pin.sym} 2620 -370 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 2620 -400 0 1 {name=l134 lab=VSS}
T {one unit takes the 50 uA, wide for low tail vdsat} 2710 -420 0 0 0.25 0.25 {}
T {the input pair alone cannot give this gain and 6 dB of boost while it stays saturated
with its gate at VDDQ, so it runs at a gain near 0.7 and this stage adds the rest} 2000 -640 0 0 0.3 0.3 {}
T {bank clear} 1520 2600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2720 0 0 {name=Mbstinvp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2750 0 1 {name=l135 lab=BSTB0}
C {lab_pin.sym} 1540 2720 0 0 {name=l136 lab=BST0}
C {lab_pin.sym} 1580 2690 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 1580 2720 0 1 {name=l138 lab=VDD}
T {bank select inverted} 1670 2700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2920 0 0 {name=Mbstinvn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2890 0 1 {name=l139 lab=BSTB0}
C {lab_pin.sym} 1540 2920 0 0 {name=l140 lab=BST0}
C {lab_pin.sym} 1580 2950 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 1580 2920 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 3120 0 0 {name=Mbstinvp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 3150 0 1 {name=l143 lab=BSTB1}
C {lab_pin.sym} 1540 3120 0 0 {name=l144 lab=BST1}
C {lab_pin.sym} 1580 3090 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 1580 3120 0 1 {name=l146 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3320 0 0 {name=Mbstinvn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3290 0 1 {name=l147 lab=BSTB1}
C {lab_pin.sym} 1540 3320 0 0 {name=l148 lab=BST1}
C {lab_pin.sym} 1580 3350 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 1580 3320 0 1 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 3520 0 0 {name=Mbstinvp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 3550 0 1 {name=l151 lab=BSTB2}
C {lab_pin.sym} 1540 3520 0 0 {name=l152 lab=BST2}
C {lab_pin.sym} 1580 3490 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 1580 3520 0 1 {name=l154 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3720 0 0 {name=Mbstinvn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3690 0 1 {name=l155 lab=BSTB2}
C {lab_pin.sym} 1540 3720 0 0 {name=l156 lab=BST2}
C {lab_pin.sym} 1580 3750 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 1580 3720 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3920 0 0 {name=Mclear0n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3890 0 1 {name=l159 lab=BANKN0}
C {lab_pin.sym} 1540 3920 0 0 {name=l160 lab=BSTB0}
C {lab_pin.sym} 1580 3950 0 1 {name=l161 lab=SN}
C {lab_pin.sym} 1580 3920 0 1 {name=l162 lab=VSS}
T {holds the plate of an off bank at its own source, because the off switch leaves it with no dc path and no operating point at ss -40 C} 1670 3900 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 4120 0 0 {name=Mclear0p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum size, carries no signal} 1670 4100 0 0 0.25 0.25 {}
C {lab_pin.sym} 1580 4090 0 1 {name=l163 lab=BANKP0}
C {lab_pin.sym} 1540 4120 0 0 {name=l164 lab=BSTB0}
C {lab_pin.sym} 1580 4150 0 1 {name=l165 lab=SP}
C {lab_pin.sym} 1580 4120 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 4320 0 0 {name=Mclear1n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 4290 0 1 {name=l167 lab=BANKN1}
C {lab_pin.sym} 1540 4320 0 0 {name=l168 lab=BSTB1}
C {lab_pin.sym} 1580 4350 0 1 {name=l169 lab=SN}
C {lab_pin.sym} 1580 4320 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 4520 0 0 {name=Mclear1p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 4490 0 1 {name=l171 lab=BANKP1}
C {lab_pin.sym} 1540 4520 0 0 {name=l172 lab=BSTB1}
C {lab_pin.sym} 1580 4550 0 1 {name=l173 lab=SP}
C {lab_pin.sym} 1580 4520 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 4720 0 0 {name=Mclear2n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 4690 0 1 {name=l175 lab=BANKN2}
C {lab_pin.sym} 1540 4720 0 0 {name=l176 lab=BSTB2}
C {lab_pin.sym} 1580 4750 0 1 {name=l177 lab=SN}
C {lab_pin.sym} 1580 4720 0 1 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 4920 0 0 {name=Mclear2p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 4890 0 1 {name=l179 lab=BANKP2}
C {lab_pin.sym} 1540 4920 0 0 {name=l180 lab=BSTB2}
C {lab_pin.sym} 1580 4950 0 1 {name=l181 lab=SP}
C {lab_pin.sym} 1580 4920 0 1 {name=l182 lab=VSS}
