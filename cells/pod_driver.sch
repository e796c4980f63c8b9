v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1400 -900 0 0 {name=p1 lab=D2}
C {ipin.sym} -1400 -870 0 0 {name=p2 lab=D1}
C {ipin.sym} -1400 -840 0 0 {name=p3 lab=D0}
C {opin.sym} -1400 -810 0 0 {name=p4 lab=OUT}
C {iopin.sym} -1400 -780 0 0 {name=p5 lab=VDDQ}
C {iopin.sym} -1400 -750 0 0 {name=p6 lab=VSS}
T {back termination} -1400 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1300 -560 0 0 {name=RT w=16e-6 l=2.19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1300 -590 0 1 {name=l7 lab=VDDQ}
C {lab_pin.sym} -1300 -530 0 1 {name=l8 lab=OUT}
T {40 ohm, 16 um wide for 15 mA} -1260 -605 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -1100 -560 0 0 {name=CO model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} -1100 -590 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} -1100 -530 0 1 {name=l10 lab=VSS}
T {output bus} -1060 -605 0 0 0.2 0.2 {}
T {replica bias} -1400 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1300 -300 0 0 {name=RR1 w=0.795e-6 l=2.19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1300 -330 0 1 {name=l11 lab=VDDQ}
C {lab_pin.sym} -1300 -270 0 1 {name=l12 lab=REPLICA_MID}
T {20 x 40 ohm} -1260 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1300 -160 0 0 {name=RR2 w=1.595e-6 l=2.19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1300 -190 0 1 {name=l13 lab=REPLICA_MID}
C {lab_pin.sym} -1300 -130 0 1 {name=l14 lab=REPLICA}
T {20 x 20 ohm, with RR1 the level 0 load at 1/20} -1260 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 0 0 0 {name=MSR l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1280 -30 0 1 {name=l15 lab=REPLICA}
C {lab_pin.sym} -1320 0 0 0 {name=l16 lab=VDDQ}
C {lab_pin.sym} -1280 30 0 1 {name=l17 lab=REPLICA_COMMON}
C {lab_pin.sym} -1280 0 0 1 {name=l18 lab=VSS}
T {1/20 switch, held on} -1260 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 140 0 0 {name=MKR l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1280 110 0 1 {name=l19 lab=REPLICA_COMMON}
C {lab_pin.sym} -1320 140 0 0 {name=l20 lab=BIAS}
C {lab_pin.sym} -1280 170 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} -1280 140 0 1 {name=l22 lab=VSS}
T {1/20 sink} -1260 95 0 0 0.2 0.2 {}
T {level 0 target} -1000 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -900 -300 0 0 {name=RA w=0.5e-6 l=5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -330 0 1 {name=l23 lab=VDDQ}
C {lab_pin.sym} -900 -270 0 1 {name=l24 lab=TARGET}
C {sg13g2_pr/rhigh.sym} -900 -160 0 0 {name=RB w=0.5e-6 l=5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -190 0 1 {name=l25 lab=TARGET}
C {lab_pin.sym} -900 -130 0 1 {name=l26 lab=VSS}
T {vddq/2} -860 -205 0 0 0.2 0.2 {}
T {bias amplifier} -700 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -600 -300 0 0 {name=RI w=1e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -330 0 1 {name=l27 lab=VDDQ}
C {lab_pin.sym} -600 -270 0 1 {name=l28 lab=REFERENCE}
T {about 100 uA} -560 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -140 0 0 {name=MI l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -170 0 1 {name=l29 lab=REFERENCE}
C {lab_pin.sym} -620 -140 0 0 {name=l30 lab=REFERENCE}
C {lab_pin.sym} -580 -110 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} -580 -140 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -140 0 0 {name=MT l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -170 0 1 {name=l33 lab=TAIL}
C {lab_pin.sym} -420 -140 0 0 {name=l34 lab=REFERENCE}
C {lab_pin.sym} -380 -110 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} -380 -140 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 40 0 0 {name=MA1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 10 0 1 {name=l37 lab=MIRROR}
C {lab_pin.sym} -620 40 0 0 {name=l38 lab=REPLICA}
C {lab_pin.sym} -580 70 0 1 {name=l39 lab=TAIL}
C {lab_pin.sym} -580 40 0 1 {name=l40 lab=VSS}
T {weak inversion near 0.6 V} -560 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 40 0 0 {name=MA2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 10 0 1 {name=l41 lab=BIAS}
C {lab_pin.sym} -420 40 0 0 {name=l42 lab=TARGET}
C {lab_pin.sym} -380 70 0 1 {name=l43 lab=TAIL}
C {lab_pin.sym} -380 40 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 200 0 0 {name=MA3 l=0.5u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 230 0 1 {name=l45 lab=MIRROR}
C {lab_pin.sym} -620 200 0 0 {name=l46 lab=MIRROR}
C {lab_pin.sym} -580 170 0 1 {name=l47 lab=VDDQ}
C {lab_pin.sym} -580 200 0 1 {name=l48 lab=VDDQ}
T {mirror near the bias voltage} -560 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 200 0 0 {name=MA4 l=0.5u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 230 0 1 {name=l49 lab=BIAS}
C {lab_pin.sym} -420 200 0 0 {name=l50 lab=MIRROR}
C {lab_pin.sym} -380 170 0 1 {name=l51 lab=VDDQ}
C {lab_pin.sym} -380 200 0 1 {name=l52 lab=VDDQ}
C {sg13g2_pr/cap_cmim.sym} -200 40 0 0 {name=CB model=cap_cmim w=70e-6 l=70e-6 m=4 spiceprefix=X}
C {lab_pin.sym} -200 10 0 1 {name=l53 lab=BIAS}
C {lab_pin.sym} -200 70 0 1 {name=l54 lab=VSS}
T {29 pF holds the sinks against kickback} -160 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -200 200 0 0 {name=CBW model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -200 170 0 1 {name=l55 lab=BIAS}
C {lab_pin.sym} -200 230 0 1 {name=l56 lab=VSS}
T {bias line} -160 155 0 0 0.2 0.2 {}
T {segment 2} 200 -980 0 0 0.2 0.2 {}
T {6u/3u, DATA_N rises with DATA_P} 240 -945 0 0 0.2 0.2 {}
T {pass gate matches the DATA_N inverter, so both sides of the interlock start together} 240 -665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -620 0 0 {name=MNP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -650 0 1 {name=l401 lab=DATA_P2}
C {lab_pin.sym} 180 -620 0 0 {name=l402 lab=VDDQ}
C {lab_pin.sym} 220 -590 0 1 {name=l403 lab=D2}
C {lab_pin.sym} 220 -620 0 1 {name=l404 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -480 0 0 {name=MPP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -450 0 1 {name=l405 lab=DATA_P2}
C {lab_pin.sym} 180 -480 0 0 {name=l406 lab=VSS}
C {lab_pin.sym} 220 -510 0 1 {name=l407 lab=D2}
C {lab_pin.sym} 220 -480 0 1 {name=l408 lab=VDDQ}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -900 0 0 {name=MPI2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -870 0 1 {name=l57 lab=DATA_N2}
C {lab_pin.sym} 180 -900 0 0 {name=l58 lab=D2}
C {lab_pin.sym} 220 -930 0 1 {name=l59 lab=VDDQ}
C {lab_pin.sym} 220 -900 0 1 {name=l60 lab=VDDQ}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -760 0 0 {name=MNI2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -790 0 1 {name=l61 lab=DATA_N2}
C {lab_pin.sym} 180 -760 0 0 {name=l62 lab=D2}
C {lab_pin.sym} 220 -730 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 220 -760 0 1 {name=l64 lab=VSS}
T {make before break} 400 -980 0 0 0.2 0.2 {}
T {12u/3u, short tail on the nor outputs} 440 -945 0 0 0.2 0.2 {}
T {the interlock comes from the other nor output, so a side releases its gate one nor after the other side is told to turn on} 440 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -900 0 0 {name=MPA1_2 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -870 0 1 {name=l65 lab=OUT_STACK2}
C {lab_pin.sym} 380 -900 0 0 {name=l66 lab=DATA_P2}
C {lab_pin.sym} 420 -930 0 1 {name=l67 lab=VDDQ}
C {lab_pin.sym} 420 -900 0 1 {name=l68 lab=VDDQ}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -760 0 0 {name=MPA2_2 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -730 0 1 {name=l69 lab=OUT_PRE2}
C {lab_pin.sym} 380 -760 0 0 {name=l70 lab=DUMMY_PRE2}
C {lab_pin.sym} 420 -790 0 1 {name=l71 lab=OUT_STACK2}
C {lab_pin.sym} 420 -760 0 1 {name=l72 lab=VDDQ}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -620 0 0 {name=MNA1_2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -650 0 1 {name=l73 lab=OUT_PRE2}
C {lab_pin.sym} 380 -620 0 0 {name=l74 lab=DATA_P2}
C {lab_pin.sym} 420 -590 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 420 -620 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -480 0 0 {name=MNA2_2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -510 0 1 {name=l77 lab=OUT_PRE2}
C {lab_pin.sym} 380 -480 0 0 {name=l78 lab=DUMMY_PRE2}
C {lab_pin.sym} 420 -450 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 420 -480 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -900 0 0 {name=MPB1_2 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -870 0 1 {name=l81 lab=DUMMY_STACK2}
C {lab_pin.sym} 580 -900 0 0 {name=l82 lab=DATA_N2}
C {lab_pin.sym} 620 -930 0 1 {name=l83 lab=VDDQ}
C {lab_pin.sym} 620 -900 0 1 {name=l84 lab=VDDQ}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -760 0 0 {name=MPB2_2 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -730 0 1 {name=l85 lab=DUMMY_PRE2}
C {lab_pin.sym} 580 -760 0 0 {name=l86 lab=OUT_PRE2}
C {lab_pin.sym} 620 -790 0 1 {name=l87 lab=DUMMY_STACK2}
C {lab_pin.sym} 620 -760 0 1 {name=l88 lab=VDDQ}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -620 0 0 {name=MNB1_2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -650 0 1 {name=l89 lab=DUMMY_PRE2}
C {lab_pin.sym} 580 -620 0 0 {name=l90 lab=DATA_N2}
C {lab_pin.sym} 620 -590 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 620 -620 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -480 0 0 {name=MNB2_2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -510 0 1 {name=l93 lab=DUMMY_PRE2}
C {lab_pin.sym} 580 -480 0 0 {name=l94 lab=OUT_PRE2}
C {lab_pin.sym} 620 -450 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 620 -480 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -900 0 0 {name=MPGO2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -870 0 1 {name=l113 lab=OUT_GATE2}
C {lab_pin.sym} 980 -900 0 0 {name=l114 lab=OUT_PRE2}
C {lab_pin.sym} 1020 -930 0 1 {name=l115 lab=VDDQ}
C {lab_pin.sym} 1020 -900 0 1 {name=l116 lab=VDDQ}
T {strong pull-up, the gate is high before the other side breaks} 1040 -945 0 0 0.2 0.2 {}
T {weak pull-down sets the 20-80 edge} 1040 -805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -760 0 0 {name=MNGO2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -790 0 1 {name=l117 lab=OUT_GATE2}
C {lab_pin.sym} 980 -760 0 0 {name=l118 lab=OUT_PRE2}
C {lab_pin.sym} 1020 -730 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1020 -760 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=MPGD2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -570 0 1 {name=l121 lab=DUMMY_GATE2}
C {lab_pin.sym} 980 -600 0 0 {name=l122 lab=DUMMY_PRE2}
C {lab_pin.sym} 1020 -630 0 1 {name=l123 lab=VDDQ}
C {lab_pin.sym} 1020 -600 0 1 {name=l124 lab=VDDQ}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -460 0 0 {name=MNGD2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -490 0 1 {name=l125 lab=DUMMY_GATE2}
C {lab_pin.sym} 980 -460 0 0 {name=l126 lab=DUMMY_PRE2}
C {lab_pin.sym} 1020 -430 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1020 -460 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 -300 0 0 {name=CGO2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 -330 0 1 {name=l129 lab=OUT_GATE2}
C {lab_pin.sym} 1000 -270 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 -300 0 0 {name=CGD2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 1 {name=l131 lab=DUMMY_GATE2}
C {lab_pin.sym} 1100 -270 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MSO2 l=0.13u w=160u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l133 lab=OUT}
C {lab_pin.sym} 380 -200 0 0 {name=l134 lab=OUT_GATE2}
C {lab_pin.sym} 420 -170 0 1 {name=l135 lab=COMMON2}
C {lab_pin.sym} 420 -200 0 1 {name=l136 lab=VSS}
T {wider adds output capacitance, narrower compresses level 0} 440 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=MSD2 l=0.13u w=160u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l137 lab=DUMMY2}
C {lab_pin.sym} 680 -200 0 0 {name=l138 lab=DUMMY_GATE2}
C {lab_pin.sym} 720 -170 0 1 {name=l139 lab=COMMON2}
C {lab_pin.sym} 720 -200 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/rppd.sym} 700 -340 0 0 {name=RD2 w=16e-6 l=2.19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -370 0 1 {name=l141 lab=VDDQ}
C {lab_pin.sym} 700 -310 0 1 {name=l142 lab=DUMMY2}
T {dummy load keeps the common node still} 740 -385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MK2 l=0.5u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l143 lab=COMMON2}
C {lab_pin.sym} 380 0 0 0 {name=l144 lab=BIAS}
C {lab_pin.sym} 420 30 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l146 lab=VSS}
T {10 mA sink, within 3 % from 0.6 V down to 0.45 V} 440 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=CC2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l147 lab=COMMON2}
C {lab_pin.sym} 600 30 0 1 {name=l148 lab=VSS}
T {segment 1, as segment 2} 1200 -980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -620 0 0 {name=MNP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -650 0 1 {name=l409 lab=DATA_P1}
C {lab_pin.sym} 1180 -620 0 0 {name=l410 lab=VDDQ}
C {lab_pin.sym} 1220 -590 0 1 {name=l411 lab=D1}
C {lab_pin.sym} 1220 -620 0 1 {name=l412 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -480 0 0 {name=MPP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -450 0 1 {name=l413 lab=DATA_P1}
C {lab_pin.sym} 1180 -480 0 0 {name=l414 lab=VSS}
C {lab_pin.sym} 1220 -510 0 1 {name=l415 lab=D1}
C {lab_pin.sym} 1220 -480 0 1 {name=l416 lab=VDDQ}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -900 0 0 {name=MPI1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -870 0 1 {name=l149 lab=DATA_N1}
C {lab_pin.sym} 1180 -900 0 0 {name=l150 lab=D1}
C {lab_pin.sym} 1220 -930 0 1 {name=l151 lab=VDDQ}
C {lab_pin.sym} 1220 -900 0 1 {name=l152 lab=VDDQ}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -760 0 0 {name=MNI1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -790 0 1 {name=l153 lab=DATA_N1}
C {lab_pin.sym} 1180 -760 0 0 {name=l154 lab=D1}
C {lab_pin.sym} 1220 -730 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 1220 -760 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -900 0 0 {name=MPA1_1 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -870 0 1 {name=l157 lab=OUT_STACK1}
C {lab_pin.sym} 1380 -900 0 0 {name=l158 lab=DATA_P1}
C {lab_pin.sym} 1420 -930 0 1 {name=l159 lab=VDDQ}
C {lab_pin.sym} 1420 -900 0 1 {name=l160 lab=VDDQ}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -760 0 0 {name=MPA2_1 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -730 0 1 {name=l161 lab=OUT_PRE1}
C {lab_pin.sym} 1380 -760 0 0 {name=l162 lab=DUMMY_PRE1}
C {lab_pin.sym} 1420 -790 0 1 {name=l163 lab=OUT_STACK1}
C {lab_pin.sym} 1420 -760 0 1 {name=l164 lab=VDDQ}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -620 0 0 {name=MNA1_1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -650 0 1 {name=l165 lab=OUT_PRE1}
C {lab_pin.sym} 1380 -620 0 0 {name=l166 lab=DATA_P1}
C {lab_pin.sym} 1420 -590 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 1420 -620 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -480 0 0 {name=MNA2_1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -510 0 1 {name=l169 lab=OUT_PRE1}
C {lab_pin.sym} 1380 -480 0 0 {name=l170 lab=DUMMY_PRE1}
C {lab_pin.sym} 1420 -450 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 1420 -480 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -900 0 0 {name=MPB1_1 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -870 0 1 {name=l173 lab=DUMMY_STACK1}
C {lab_pin.sym} 1580 -900 0 0 {name=l174 lab=DATA_N1}
C {lab_pin.sym} 1620 -930 0 1 {name=l175 lab=VDDQ}
C {lab_pin.sym} 1620 -900 0 1 {name=l176 lab=VDDQ}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -760 0 0 {name=MPB2_1 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -730 0 1 {name=l177 lab=DUMMY_PRE1}
C {lab_pin.sym} 1580 -760 0 0 {name=l178 lab=OUT_PRE1}
C {lab_pin.sym} 1620 -790 0 1 {name=l179 lab=DUMMY_STACK1}
C {lab_pin.sym} 1620 -760 0 1 {name=l180 lab=VDDQ}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -620 0 0 {name=MNB1_1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -650 0 1 {name=l181 lab=DUMMY_PRE1}
C {lab_pin.sym} 1580 -620 0 0 {name=l182 lab=DATA_N1}
C {lab_pin.sym} 1620 -590 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1620 -620 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -480 0 0 {name=MNB2_1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -510 0 1 {name=l185 lab=DUMMY_PRE1}
C {lab_pin.sym} 1580 -480 0 0 {name=l186 lab=OUT_PRE1}
C {lab_pin.sym} 1620 -450 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 1620 -480 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -900 0 0 {name=MPGO1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -870 0 1 {name=l205 lab=OUT_GATE1}
C {lab_pin.sym} 1980 -900 0 0 {name=l206 lab=OUT_PRE1}
C {lab_pin.sym} 2020 -930 0 1 {name=l207 lab=VDDQ}
C {lab_pin.sym} 2020 -900 0 1 {name=l208 lab=VDDQ}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -760 0 0 {name=MNGO1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -790 0 1 {name=l209 lab=OUT_GATE1}
C {lab_pin.sym} 1980 -760 0 0 {name=l210 lab=OUT_PRE1}
C {lab_pin.sym} 2020 -730 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 2020 -760 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -600 0 0 {name=MPGD1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -570 0 1 {name=l213 lab=DUMMY_GATE1}
C {lab_pin.sym} 1980 -600 0 0 {name=l214 lab=DUMMY_PRE1}
C {lab_pin.sym} 2020 -630 0 1 {name=l215 lab=VDDQ}
C {lab_pin.sym} 2020 -600 0 1 {name=l216 lab=VDDQ}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -460 0 0 {name=MNGD1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -490 0 1 {name=l217 lab=DUMMY_GATE1}
C {lab_pin.sym} 1980 -460 0 0 {name=l218 lab=DUMMY_PRE1}
C {lab_pin.sym} 2020 -430 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 2020 -460 0 1 {name=l220 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 -300 0 0 {name=CGO1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 -330 0 1 {name=l221 lab=OUT_GATE1}
C {lab_pin.sym} 2000 -270 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 -300 0 0 {name=CGD1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 -330 0 1 {name=l223 lab=DUMMY_GATE1}
C {lab_pin.sym} 2100 -270 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=MSO1 l=0.13u w=160u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l225 lab=OUT}
C {lab_pin.sym} 1380 -200 0 0 {name=l226 lab=OUT_GATE1}
C {lab_pin.sym} 1420 -170 0 1 {name=l227 lab=COMMON1}
C {lab_pin.sym} 1420 -200 0 1 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -200 0 0 {name=MSD1 l=0.13u w=160u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 1 {name=l229 lab=DUMMY1}
C {lab_pin.sym} 1680 -200 0 0 {name=l230 lab=DUMMY_GATE1}
C {lab_pin.sym} 1720 -170 0 1 {name=l231 lab=COMMON1}
C {lab_pin.sym} 1720 -200 0 1 {name=l232 lab=VSS}
C {sg13g2_pr/rppd.sym} 1700 -340 0 0 {name=RD1 w=16e-6 l=2.19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -370 0 1 {name=l233 lab=VDDQ}
C {lab_pin.sym} 1700 -310 0 1 {name=l234 lab=DUMMY1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MK1 l=0.5u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l235 lab=COMMON1}
C {lab_pin.sym} 1380 0 0 0 {name=l236 lab=BIAS}
C {lab_pin.sym} 1420 30 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l238 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=CC1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l239 lab=COMMON1}
C {lab_pin.sym} 1600 30 0 1 {name=l240 lab=VSS}
T {segment 0, as segment 2} 2200 -980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -620 0 0 {name=MNP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -650 0 1 {name=l417 lab=DATA_P0}
C {lab_pin.sym} 2180 -620 0 0 {name=l418 lab=VDDQ}
C {lab_pin.sym} 2220 -590 0 1 {name=l419 lab=D0}
C {lab_pin.sym} 2220 -620 0 1 {name=l420 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -480 0 0 {name=MPP0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -450 0 1 {name=l421 lab=DATA_P0}
C {lab_pin.sym} 2180 -480 0 0 {name=l422 lab=VSS}
C {lab_pin.sym} 2220 -510 0 1 {name=l423 lab=D0}
C {lab_pin.sym} 2220 -480 0 1 {name=l424 lab=VDDQ}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -900 0 0 {name=MPI0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -870 0 1 {name=l241 lab=DATA_N0}
C {lab_pin.sym} 2180 -900 0 0 {name=l242 lab=D0}
C {lab_pin.sym} 2220 -930 0 1 {name=l243 lab=VDDQ}
C {lab_pin.sym} 2220 -900 0 1 {name=l244 lab=VDDQ}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -760 0 0 {name=MNI0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -790 0 1 {name=l245 lab=DATA_N0}
C {lab_pin.sym} 2180 -760 0 0 {name=l246 lab=D0}
C {lab_pin.sym} 2220 -730 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 2220 -760 0 1 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -900 0 0 {name=MPA1_0 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -870 0 1 {name=l249 lab=OUT_STACK0}
C {lab_pin.sym} 2380 -900 0 0 {name=l250 lab=DATA_P0}
C {lab_pin.sym} 2420 -930 0 1 {name=l251 lab=VDDQ}
C {lab_pin.sym} 2420 -900 0 1 {name=l252 lab=VDDQ}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -760 0 0 {name=MPA2_0 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -730 0 1 {name=l253 lab=OUT_PRE0}
C {lab_pin.sym} 2380 -760 0 0 {name=l254 lab=DUMMY_PRE0}
C {lab_pin.sym} 2420 -790 0 1 {name=l255 lab=OUT_STACK0}
C {lab_pin.sym} 2420 -760 0 1 {name=l256 lab=VDDQ}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -620 0 0 {name=MNA1_0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -650 0 1 {name=l257 lab=OUT_PRE0}
C {lab_pin.sym} 2380 -620 0 0 {name=l258 lab=DATA_P0}
C {lab_pin.sym} 2420 -590 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 2420 -620 0 1 {name=l260 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -480 0 0 {name=MNA2_0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -510 0 1 {name=l261 lab=OUT_PRE0}
C {lab_pin.sym} 2380 -480 0 0 {name=l262 lab=DUMMY_PRE0}
C {lab_pin.sym} 2420 -450 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 2420 -480 0 1 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -900 0 0 {name=MPB1_0 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -870 0 1 {name=l265 lab=DUMMY_STACK0}
C {lab_pin.sym} 2580 -900 0 0 {name=l266 lab=DATA_N0}
C {lab_pin.sym} 2620 -930 0 1 {name=l267 lab=VDDQ}
C {lab_pin.sym} 2620 -900 0 1 {name=l268 lab=VDDQ}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -760 0 0 {name=MPB2_0 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -730 0 1 {name=l269 lab=DUMMY_PRE0}
C {lab_pin.sym} 2580 -760 0 0 {name=l270 lab=OUT_PRE0}
C {lab_pin.sym} 2620 -790 0 1 {name=l271 lab=DUMMY_STACK0}
C {lab_pin.sym} 2620 -760 0 1 {name=l272 lab=VDDQ}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -620 0 0 {name=MNB1_0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -650 0 1 {name=l273 lab=DUMMY_PRE0}
C {lab_pin.sym} 2580 -620 0 0 {name=l274 lab=DATA_N0}
C {lab_pin.sym} 2620 -590 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 2620 -620 0 1 {name=l276 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -480 0 0 {name=MNB2_0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -510 0 1 {name=l277 lab=DUMMY_PRE0}
C {lab_pin.sym} 2580 -480 0 0 {name=l278 lab=OUT_PRE0}
C {lab_pin.sym} 2620 -450 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 2620 -480 0 1 {name=l280 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -900 0 0 {name=MPGO0 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -870 0 1 {name=l297 lab=OUT_GATE0}
C {lab_pin.sym} 2980 -900 0 0 {name=l298 lab=OUT_PRE0}
C {lab_pin.sym} 3020 -930 0 1 {name=l299 lab=VDDQ}
C {lab_pin.sym} 3020 -900 0 1 {name=l300 lab=VDDQ}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -760 0 0 {name=MNGO0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -790 0 1 {name=l301 lab=OUT_GATE0}
C {lab_pin.sym} 2980 -760 0 0 {name=l302 lab=OUT_PRE0}
C {lab_pin.sym} 3020 -730 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 3020 -760 0 1 {name=l304 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -600 0 0 {name=MPGD0 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -570 0 1 {name=l305 lab=DUMMY_GATE0}
C {lab_pin.sym} 2980 -600 0 0 {name=l306 lab=DUMMY_PRE0}
C {lab_pin.sym} 3020 -630 0 1 {name=l307 lab=VDDQ}
C {lab_pin.sym} 3020 -600 0 1 {name=l308 lab=VDDQ}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -460 0 0 {name=MNGD0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -490 0 1 {name=l309 lab=DUMMY_GATE0}
C {lab_pin.sym} 2980 -460 0 0 {name=l310 lab=DUMMY_PRE0}
C {lab_pin.sym} 3020 -430 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 3020 -460 0 1 {name=l312 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3000 -300 0 0 {name=CGO0 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3000 -330 0 1 {name=l313 lab=OUT_GATE0}
C {lab_pin.sym} 3000 -270 0 1 {name=l314 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3100 -300 0 0 {name=CGD0 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3100 -330 0 1 {name=l315 lab=DUMMY_GATE0}
C {lab_pin.sym} 3100 -270 0 1 {name=l316 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -200 0 0 {name=MSO0 l=0.13u w=160u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 1 {name=l317 lab=OUT}
C {lab_pin.sym} 2380 -200 0 0 {name=l318 lab=OUT_GATE0}
C {lab_pin.sym} 2420 -170 0 1 {name=l319 lab=COMMON0}
C {lab_pin.sym} 2420 -200 0 1 {name=l320 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -200 0 0 {name=MSD0 l=0.13u w=160u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -230 0 1 {name=l321 lab=DUMMY0}
C {lab_pin.sym} 2680 -200 0 0 {name=l322 lab=DUMMY_GATE0}
C {lab_pin.sym} 2720 -170 0 1 {name=l323 lab=COMMON0}
C {lab_pin.sym} 2720 -200 0 1 {name=l324 lab=VSS}
C {sg13g2_pr/rppd.sym} 2700 -340 0 0 {name=RD0 w=16e-6 l=2.19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 -370 0 1 {name=l325 lab=VDDQ}
C {lab_pin.sym} 2700 -310 0 1 {name=l326 lab=DUMMY0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MK0 l=0.5u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l327 lab=COMMON0}
C {lab_pin.sym} 2380 0 0 0 {name=l328 lab=BIAS}
C {lab_pin.sym} 2420 30 0 1 {name=l329 lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l330 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2600 0 0 0 {name=CC0 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 1 {name=l331 lab=COMMON0}
C {lab_pin.sym} 2600 30 0 1 {name=l332 lab=VSS}
