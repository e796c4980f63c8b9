v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p0 lab=INP}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=INN}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=IBIAS}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=EN}
C {opin.sym} -400 -240 0 0 {name=p4 lab=CKP}
C {opin.sym} -400 -200 0 0 {name=p5 lab=CKN}
C {iopin.sym} -400 -160 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=VDDQ}
C {iopin.sym} -400 -80 0 0 {name=p8 lab=VSS}
T {enable and bias} -40 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=Menablep l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=ENB}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=Menablen l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mdiode l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
T {50 uA from rx_bias} 110 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mpassn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=IBIAS}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=BIASN}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=Mpassp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l17 lab=IBIAS}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=ENB}
C {lab_pin.sym} 20 370 0 1 {name=l19 lab=BIASN}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mbiasoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l21 lab=BIASN}
C {lab_pin.sym} -20 600 0 0 {name=l22 lab=ENB}
C {lab_pin.sym} 20 630 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l24 lab=VSS}
T {idle, every tail off} 110 580 0 0 0.25 0.25 {}
T {attenuators} 520 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 560 -400 0 0 {name=Rtopp w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -430 0 1 {name=l25 lab=VDDQ}
C {lab_pin.sym} 560 -370 0 1 {name=l26 lab=GATEP}
T {5.2 kohm, light on the termination} 670 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 560 -200 0 0 {name=Rbottomp w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -230 0 1 {name=l27 lab=INP}
C {lab_pin.sym} 560 -170 0 1 {name=l28 lab=GATEP}
T {equal to Rtopp, GATEP = (INP + VDDQ)/2} 670 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 0 {name=Ctopp model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 -30 0 1 {name=l29 lab=VDDQ}
C {lab_pin.sym} 560 30 0 1 {name=l30 lab=GATEP}
C {sg13g2_pr/cap_cmim.sym} 560 200 0 0 {name=Cbottomp model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 170 0 1 {name=l31 lab=INP}
C {lab_pin.sym} 560 230 0 1 {name=l32 lab=GATEP}
T {four times Ctopp, passes about 0.65 at 1 GHz} 670 180 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 560 400 0 0 {name=Rtopn w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 370 0 1 {name=l33 lab=VDDQ}
C {lab_pin.sym} 560 430 0 1 {name=l34 lab=GATEN}
C {sg13g2_pr/rppd.sym} 560 600 0 0 {name=Rbottomn w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 570 0 1 {name=l35 lab=INN}
C {lab_pin.sym} 560 630 0 1 {name=l36 lab=GATEN}
C {sg13g2_pr/cap_cmim.sym} 560 800 0 0 {name=Ctopn model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 770 0 1 {name=l37 lab=VDDQ}
C {lab_pin.sym} 560 830 0 1 {name=l38 lab=GATEN}
C {sg13g2_pr/cap_cmim.sym} 560 1000 0 0 {name=Cbottomn model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 970 0 1 {name=l39 lab=INN}
C {lab_pin.sym} 560 1030 0 1 {name=l40 lab=GATEN}
T {input pair} 1080 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -400 0 0 {name=Minp l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -430 0 1 {name=l41 lab=OUTN}
C {lab_pin.sym} 1100 -400 0 0 {name=l42 lab=GATEP}
C {lab_pin.sym} 1140 -370 0 1 {name=l43 lab=TAIL}
C {lab_pin.sym} 1140 -400 0 1 {name=l44 lab=VSS}
T {wide for gm/I, 100 uA each} 1230 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -200 0 0 {name=Minn l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -230 0 1 {name=l45 lab=OUTP}
C {lab_pin.sym} 1100 -200 0 0 {name=l46 lab=GATEN}
C {lab_pin.sym} 1140 -170 0 1 {name=l47 lab=TAIL}
C {lab_pin.sym} 1140 -200 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=Mtail l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l49 lab=TAIL}
C {lab_pin.sym} 1100 0 0 0 {name=l50 lab=BIASN}
C {lab_pin.sym} 1140 30 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1140 0 0 1 {name=l52 lab=VSS}
T {4 units, 200 uA} 1230 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1120 200 0 0 {name=Rloadp w=0.5e-6 l=4.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 170 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1120 230 0 1 {name=l54 lab=OUTP}
T {2.4 kohm, OUTP near 0.95 V for the converters} 1230 180 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1120 400 0 0 {name=Rloadn w=0.5e-6 l=4.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 370 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1120 430 0 1 {name=l56 lab=OUTN}
C {sg13g2_pr/cap_cpara.sym} 1120 600 0 0 {name=Cwirep model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l57 lab=OUTP}
C {lab_pin.sym} 1120 630 0 1 {name=l58 lab=VSS}
T {to both converters} 1230 580 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1120 800 0 0 {name=Cwiren model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1120 770 0 1 {name=l59 lab=OUTN}
C {lab_pin.sym} 1120 830 0 1 {name=l60 lab=VSS}
T {converter to CKP} 1640 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -400 0 0 {name=Mpairp1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -430 0 1 {name=l61 lab=MIRRORP}
C {lab_pin.sym} 1660 -400 0 0 {name=l62 lab=OUTP}
C {lab_pin.sym} 1700 -370 0 1 {name=l63 lab=TAILP}
C {lab_pin.sym} 1700 -400 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -200 0 0 {name=Mpairp2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -230 0 1 {name=l65 lab=CONVP}
C {lab_pin.sym} 1660 -200 0 0 {name=l66 lab=OUTN}
C {lab_pin.sym} 1700 -170 0 1 {name=l67 lab=TAILP}
C {lab_pin.sym} 1700 -200 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=Mmirrorp1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l69 lab=MIRRORP}
C {lab_pin.sym} 1660 0 0 0 {name=l70 lab=MIRRORP}
C {lab_pin.sym} 1700 -30 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1700 0 0 1 {name=l72 lab=VDD}
T {sets the balance near the inverter trip} 1790 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 200 0 0 {name=Mmirrorp2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l73 lab=CONVP}
C {lab_pin.sym} 1660 200 0 0 {name=l74 lab=MIRRORP}
C {lab_pin.sym} 1700 170 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1700 200 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 400 0 0 {name=Mtailp l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 1 {name=l77 lab=TAILP}
C {lab_pin.sym} 1660 400 0 0 {name=l78 lab=BIASN}
C {lab_pin.sym} 1700 430 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1700 400 0 1 {name=l80 lab=VSS}
T {4 units, 200 uA} 1790 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 600 0 0 {name=Mparkp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 630 0 1 {name=l81 lab=CONVP}
C {lab_pin.sym} 1660 600 0 0 {name=l82 lab=EN}
C {lab_pin.sym} 1700 570 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1700 600 0 1 {name=l84 lab=VDD}
T {idle, CKP parked high} 1790 580 0 0 0.25 0.25 {}
T {converter to CKN} 2200 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -400 0 0 {name=Mpairn1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -430 0 1 {name=l85 lab=MIRRORN}
C {lab_pin.sym} 2220 -400 0 0 {name=l86 lab=OUTN}
C {lab_pin.sym} 2260 -370 0 1 {name=l87 lab=TAILN}
C {lab_pin.sym} 2260 -400 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -200 0 0 {name=Mpairn2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -230 0 1 {name=l89 lab=CONVN}
C {lab_pin.sym} 2220 -200 0 0 {name=l90 lab=OUTP}
C {lab_pin.sym} 2260 -170 0 1 {name=l91 lab=TAILN}
C {lab_pin.sym} 2260 -200 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=Mmirrorn1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 30 0 1 {name=l93 lab=MIRRORN}
C {lab_pin.sym} 2220 0 0 0 {name=l94 lab=MIRRORN}
C {lab_pin.sym} 2260 -30 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 2260 0 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 200 0 0 {name=Mmirrorn2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 230 0 1 {name=l97 lab=CONVN}
C {lab_pin.sym} 2220 200 0 0 {name=l98 lab=MIRRORN}
C {lab_pin.sym} 2260 170 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 2260 200 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 400 0 0 {name=Mtailn l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 370 0 1 {name=l101 lab=TAILN}
C {lab_pin.sym} 2220 400 0 0 {name=l102 lab=BIASN}
C {lab_pin.sym} 2260 430 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2260 400 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 600 0 0 {name=Mparkn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 630 0 1 {name=l105 lab=CONVN}
C {lab_pin.sym} 2220 600 0 0 {name=l106 lab=EN}
C {lab_pin.sym} 2260 570 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 2260 600 0 1 {name=l108 lab=VDD}
T {idle, CKN parked high} 2350 580 0 0 0.25 0.25 {}
T {inverters and latch} 2760 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -400 0 0 {name=Mfirstpp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -370 0 1 {name=l109 lab=INVP}
C {lab_pin.sym} 2780 -400 0 0 {name=l110 lab=CONVP}
C {lab_pin.sym} 2820 -430 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 2820 -400 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -200 0 0 {name=Mfirstpn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 1 {name=l113 lab=INVP}
C {lab_pin.sym} 2780 -200 0 0 {name=l114 lab=CONVP}
C {lab_pin.sym} 2820 -170 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 2820 -200 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=Mfirstnp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l117 lab=INVN}
C {lab_pin.sym} 2780 0 0 0 {name=l118 lab=CONVN}
C {lab_pin.sym} 2820 -30 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 2820 0 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=Mfirstnn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l121 lab=INVN}
C {lab_pin.sym} 2780 200 0 0 {name=l122 lab=CONVN}
C {lab_pin.sym} 2820 230 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 2820 200 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 400 0 0 {name=Mlatchpp l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 430 0 1 {name=l125 lab=INVN}
C {lab_pin.sym} 2780 400 0 0 {name=l126 lab=INVP}
C {lab_pin.sym} 2820 370 0 1 {name=l127 lab=LATCH}
C {lab_pin.sym} 2820 400 0 1 {name=l128 lab=VDD}
T {weak, pulls INVP and INVN into step} 2910 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=Mlatchpn l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l129 lab=INVN}
C {lab_pin.sym} 2780 600 0 0 {name=l130 lab=INVP}
C {lab_pin.sym} 2820 630 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 2820 600 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 800 0 0 {name=Mlatchnp l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 830 0 1 {name=l133 lab=INVP}
C {lab_pin.sym} 2780 800 0 0 {name=l134 lab=INVN}
C {lab_pin.sym} 2820 770 0 1 {name=l135 lab=LATCH}
C {lab_pin.sym} 2820 800 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1000 0 0 {name=Mlatchnn l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 970 0 1 {name=l137 lab=INVP}
C {lab_pin.sym} 2780 1000 0 0 {name=l138 lab=INVN}
C {lab_pin.sym} 2820 1030 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 2820 1000 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=Mheader l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1230 0 1 {name=l141 lab=LATCH}
C {lab_pin.sym} 2780 1200 0 0 {name=l142 lab=ENB}
C {lab_pin.sym} 2820 1170 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 2820 1200 0 1 {name=l144 lab=VDD}
T {idle, latch off against the parked inverters} 2910 1180 0 0 0.25 0.25 {}
T {output drivers} 3320 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 -400 0 0 {name=Moutpp l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 -370 0 1 {name=l145 lab=CKP}
C {lab_pin.sym} 3340 -400 0 0 {name=l146 lab=INVP}
C {lab_pin.sym} 3380 -430 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 3380 -400 0 1 {name=l148 lab=VDD}
T {pmos trimmed for equal rise and fall delay} 3470 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 -200 0 0 {name=Moutpn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 -230 0 1 {name=l149 lab=CKP}
C {lab_pin.sym} 3340 -200 0 0 {name=l150 lab=INVP}
C {lab_pin.sym} 3380 -170 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 3380 -200 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 0 0 0 {name=Moutnp l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 30 0 1 {name=l153 lab=CKN}
C {lab_pin.sym} 3340 0 0 0 {name=l154 lab=INVN}
C {lab_pin.sym} 3380 -30 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 3380 0 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 200 0 0 {name=Moutnn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 170 0 1 {name=l157 lab=CKN}
C {lab_pin.sym} 3340 200 0 0 {name=l158 lab=INVN}
C {lab_pin.sym} 3380 230 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 3380 200 0 1 {name=l160 lab=VSS}
