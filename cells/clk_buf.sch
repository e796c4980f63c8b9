v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p0 lab=CKP_IN}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=CKN_IN}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=EN}
C {opin.sym} -400 -280 0 0 {name=p3 lab=CLK0}
C {opin.sym} -400 -240 0 0 {name=p4 lab=CLK1}
C {opin.sym} -400 -200 0 0 {name=p5 lab=CKD}
C {iopin.sym} -400 -160 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=VSS}
T {CLK0 gate} -40 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=Mgate0n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=GATED0}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=CKP_IN}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=STACK0}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VSS}
T {about 5 fF on CKP_IN} 110 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=Menable0n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=STACK0}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=VSS}
T {EN low holds CLK0 low} 110 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mgate0p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=GATED0}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=CKP_IN}
C {lab_pin.sym} 20 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=Menable0p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l13 lab=GATED0}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 20 170 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=VDD}
T {CLK0 driver} 520 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -400 0 0 {name=Mfirst0p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -370 0 1 {name=l17 lab=FIRST0}
C {lab_pin.sym} 540 -400 0 0 {name=l18 lab=GATED0}
C {lab_pin.sym} 580 -430 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 580 -400 0 1 {name=l20 lab=VDD}
T {taper near 2.5 a stage} 670 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -200 0 0 {name=Mfirst0n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -230 0 1 {name=l21 lab=FIRST0}
C {lab_pin.sym} 540 -200 0 0 {name=l22 lab=GATED0}
C {lab_pin.sym} 580 -170 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 580 -200 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=Msecond0p l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 30 0 1 {name=l25 lab=SECOND0}
C {lab_pin.sym} 540 0 0 0 {name=l26 lab=FIRST0}
C {lab_pin.sym} 580 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 580 0 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=Msecond0n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 170 0 1 {name=l29 lab=SECOND0}
C {lab_pin.sym} 540 200 0 0 {name=l30 lab=FIRST0}
C {lab_pin.sym} 580 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 580 200 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 400 0 0 {name=Mout0p l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 430 0 1 {name=l33 lab=CLK0}
C {lab_pin.sym} 540 400 0 0 {name=l34 lab=SECOND0}
C {lab_pin.sym} 580 370 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 580 400 0 1 {name=l36 lab=VDD}
T {20-80 % near 35 ps into 100 fF} 670 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 600 0 0 {name=Mout0n l=0.13u w=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 570 0 1 {name=l37 lab=CLK0}
C {lab_pin.sym} 540 600 0 0 {name=l38 lab=SECOND0}
C {lab_pin.sym} 580 630 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 580 600 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 800 0 0 {name=Mdividerp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 830 0 1 {name=l41 lab=CKD}
C {lab_pin.sym} 540 800 0 0 {name=l42 lab=SECOND0}
C {lab_pin.sym} 580 770 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 580 800 0 1 {name=l44 lab=VDD}
T {small, clk_div input is about 4 fF} 670 780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1000 0 0 {name=Mdividern l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 970 0 1 {name=l45 lab=CKD}
C {lab_pin.sym} 540 1000 0 0 {name=l46 lab=SECOND0}
C {lab_pin.sym} 580 1030 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 580 1000 0 1 {name=l48 lab=VSS}
T {CLK1 gate} 1080 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -400 0 0 {name=Mgate1n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -430 0 1 {name=l49 lab=GATED1}
C {lab_pin.sym} 1100 -400 0 0 {name=l50 lab=CKN_IN}
C {lab_pin.sym} 1140 -370 0 1 {name=l51 lab=STACK1}
C {lab_pin.sym} 1140 -400 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -200 0 0 {name=Menable1n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -230 0 1 {name=l53 lab=STACK1}
C {lab_pin.sym} 1100 -200 0 0 {name=l54 lab=EN}
C {lab_pin.sym} 1140 -170 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1140 -200 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=Mgate1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 30 0 1 {name=l57 lab=GATED1}
C {lab_pin.sym} 1100 0 0 0 {name=l58 lab=CKN_IN}
C {lab_pin.sym} 1140 -30 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1140 0 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 200 0 0 {name=Menable1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 230 0 1 {name=l61 lab=GATED1}
C {lab_pin.sym} 1100 200 0 0 {name=l62 lab=EN}
C {lab_pin.sym} 1140 170 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1140 200 0 1 {name=l64 lab=VDD}
T {CLK1 driver} 1640 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -400 0 0 {name=Mfirst1p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -370 0 1 {name=l65 lab=FIRST1}
C {lab_pin.sym} 1660 -400 0 0 {name=l66 lab=GATED1}
C {lab_pin.sym} 1700 -430 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1700 -400 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -200 0 0 {name=Mfirst1n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -230 0 1 {name=l69 lab=FIRST1}
C {lab_pin.sym} 1660 -200 0 0 {name=l70 lab=GATED1}
C {lab_pin.sym} 1700 -170 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1700 -200 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=Msecond1p l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l73 lab=SECOND1}
C {lab_pin.sym} 1660 0 0 0 {name=l74 lab=FIRST1}
C {lab_pin.sym} 1700 -30 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1700 0 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 200 0 0 {name=Msecond1n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l77 lab=SECOND1}
C {lab_pin.sym} 1660 200 0 0 {name=l78 lab=FIRST1}
C {lab_pin.sym} 1700 230 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1700 200 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 400 0 0 {name=Mout1p l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 430 0 1 {name=l81 lab=CLK1}
C {lab_pin.sym} 1660 400 0 0 {name=l82 lab=SECOND1}
C {lab_pin.sym} 1700 370 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1700 400 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 600 0 0 {name=Mout1n l=0.13u w=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 1 {name=l85 lab=CLK1}
C {lab_pin.sym} 1660 600 0 0 {name=l86 lab=SECOND1}
C {lab_pin.sym} 1700 630 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1700 600 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 800 0 0 {name=Mdummyp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 830 0 1 {name=l89 lab=DUMMY}
C {lab_pin.sym} 1660 800 0 0 {name=l90 lab=SECOND1}
C {lab_pin.sym} 1700 770 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1700 800 0 1 {name=l92 lab=VDD}
T {copy of the CKD tap, so both paths see it} 1790 780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1000 0 0 {name=Mdummyn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 970 0 1 {name=l93 lab=DUMMY}
C {lab_pin.sym} 1660 1000 0 0 {name=l94 lab=SECOND1}
C {lab_pin.sym} 1700 1030 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1700 1000 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1680 1200 0 0 {name=Cdummy model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1680 1170 0 1 {name=l97 lab=DUMMY}
C {lab_pin.sym} 1680 1230 0 1 {name=l98 lab=VSS}
T {stands for the divider input} 1790 1180 0 0 0.25 0.25 {}
T {CLK0 balance load} 2200 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -400 0 0 {name=Mbalancen l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -430 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2220 -400 0 0 {name=l100 lab=CLK0}
C {lab_pin.sym} 2260 -370 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 2260 -400 0 1 {name=l102 lab=VSS}
T {gates like the six demux inputs on CLK1} 2350 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -200 0 0 {name=Mbalancep l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -170 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 2220 -200 0 0 {name=l104 lab=CLK0}
C {lab_pin.sym} 2260 -230 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 2260 -200 0 1 {name=l106 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 2240 0 0 0 {name=Cbalance model=cparasitic C=13f spiceprefix=X}
C {lab_pin.sym} 2240 -30 0 1 {name=l107 lab=CLK0}
C {lab_pin.sym} 2240 30 0 1 {name=l108 lab=VSS}
T {the rest of the CLK1 excess, demux Miller and wire} 2350 -20 0 0 0.25 0.25 {}
