v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -700 0 0 {name=p0 lab=INP}
C {ipin.sym} -400 -660 0 0 {name=p1 lab=INN}
C {ipin.sym} -400 -620 0 0 {name=p2 lab=VTH2}
C {ipin.sym} -400 -580 0 0 {name=p3 lab=VTH1}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=VTH0}
C {ipin.sym} -400 -500 0 0 {name=p5 lab=VMID2}
C {ipin.sym} -400 -460 0 0 {name=p6 lab=VMID1}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=VMID0}
C {ipin.sym} -400 -380 0 0 {name=p8 lab=CLK}
C {opin.sym} -400 -340 0 0 {name=p9 lab=Q2}
C {opin.sym} -400 -300 0 0 {name=p10 lab=Q1}
C {opin.sym} -400 -260 0 0 {name=p11 lab=Q0}
C {iopin.sym} -400 -220 0 0 {name=p12 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p13 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -200 -500 0 0 {name=Cinp model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -200 -530 0 1 {name=l16 lab=INP}
C {lab_pin.sym} -200 -470 0 1 {name=l17 lab=VSS}
T {data wire across three slicers} -160 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -200 -380 0 0 {name=Cinn model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -200 -410 0 1 {name=l20 lab=INN}
C {lab_pin.sym} -200 -350 0 1 {name=l21 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -200 -260 0 0 {name=Cclk model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -200 -290 0 1 {name=l23 lab=CLK}
C {lab_pin.sym} -200 -230 0 1 {name=l24 lab=VSS}
T {clock wire across three slicers} -160 -270 0 0 0.2 0.2 {}
T {slicer 0, lower threshold} 600 -720 0 0 0.4 0.4 {}
T {precharge} 600 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -560 0 0 {name=Mprechargeoutp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -560 0 0 {name=l29 lab=CLK}
C {lab_pin.sym} 620 -530 0 1 {name=l30 lab=outp0}
C {lab_pin.sym} 620 -590 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 620 -560 0 1 {name=l32 lab=VDD}
T {precharge out within the reset half period at ss} 570 -520 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -560 0 0 {name=Mprechargeoutn0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -560 0 0 {name=l35 lab=CLK}
C {lab_pin.sym} 1320 -530 0 1 {name=l36 lab=outn0}
C {lab_pin.sym} 1320 -590 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1320 -560 0 1 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -420 0 0 {name=Mprechargeintp0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -420 0 0 {name=l40 lab=CLK}
C {lab_pin.sym} 620 -390 0 1 {name=l41 lab=intp0}
C {lab_pin.sym} 620 -450 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 620 -420 0 1 {name=l43 lab=VDD}
T {clears int so no decision is remembered} 570 -380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -420 0 0 {name=Mprechargeintn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -420 0 0 {name=l46 lab=CLK}
C {lab_pin.sym} 1320 -390 0 1 {name=l47 lab=intn0}
C {lab_pin.sym} 1320 -450 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 1320 -420 0 1 {name=l49 lab=VDD}
T {latch} 600 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -260 0 0 {name=Mlatchpp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -260 0 0 {name=l52 lab=outn0}
C {lab_pin.sym} 620 -230 0 1 {name=l53 lab=outp0}
C {lab_pin.sym} 620 -290 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 620 -260 0 1 {name=l55 lab=VDD}
T {restores the losing out} 570 -220 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -260 0 0 {name=Mlatchpn0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -260 0 0 {name=l58 lab=outp0}
C {lab_pin.sym} 1320 -230 0 1 {name=l59 lab=outn0}
C {lab_pin.sym} 1320 -290 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 1320 -260 0 1 {name=l61 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -120 0 0 {name=Mlatchnp0 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -120 0 0 {name=l63 lab=outn0}
C {lab_pin.sym} 620 -150 0 1 {name=l64 lab=outp0}
C {lab_pin.sym} 620 -90 0 1 {name=l65 lab=intp0}
C {lab_pin.sym} 620 -120 0 1 {name=l66 lab=VSS}
T {regeneration, twice the pmos} 570 -80 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -120 0 0 {name=Mlatchnn0 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -120 0 0 {name=l69 lab=outp0}
C {lab_pin.sym} 1320 -150 0 1 {name=l70 lab=outn0}
C {lab_pin.sym} 1320 -90 0 1 {name=l71 lab=intn0}
C {lab_pin.sym} 1320 -120 0 1 {name=l72 lab=VSS}
T {clocked switches} 600 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 40 0 0 {name=Mswitchp0 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 40 0 0 {name=l75 lab=CLK}
C {lab_pin.sym} 620 10 0 1 {name=l76 lab=intp0}
C {lab_pin.sym} 620 70 0 1 {name=l77 lab=sinkp0}
C {lab_pin.sym} 620 40 0 1 {name=l78 lab=VSS}
T {strong clock switch, the input devices set the current} 570 80 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 40 0 0 {name=Mswitchn0 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 40 0 0 {name=l81 lab=CLK}
C {lab_pin.sym} 1320 10 0 1 {name=l82 lab=intn0}
C {lab_pin.sym} 1320 70 0 1 {name=l83 lab=sinkn0}
C {lab_pin.sym} 1320 40 0 1 {name=l84 lab=VSS}
T {input pairs} 600 110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 180 0 0 {name=Mdatap0 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 180 0 0 {name=l87 lab=INP}
C {lab_pin.sym} 620 150 0 1 {name=l88 lab=sinkp0}
C {lab_pin.sym} 620 210 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 620 180 0 1 {name=l90 lab=VSS}
T {3u for speed at the ss common mode, about 5 fF per input} 570 220 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 180 0 0 {name=Mdatan0 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 180 0 0 {name=l93 lab=INN}
C {lab_pin.sym} 920 150 0 1 {name=l94 lab=sinkn0}
C {lab_pin.sym} 920 210 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 920 180 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 180 0 0 {name=Mvmid0 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 180 0 0 {name=l98 lab=VMID0}
C {lab_pin.sym} 1320 150 0 1 {name=l99 lab=sinkp0}
C {lab_pin.sym} 1320 210 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 1320 180 0 1 {name=l101 lab=VSS}
T {same as data, threshold gain near 1} 1270 220 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 180 0 0 {name=Mvth0 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 180 0 0 {name=l104 lab=VTH0}
C {lab_pin.sym} 1620 150 0 1 {name=l105 lab=sinkn0}
C {lab_pin.sym} 1620 210 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 1620 180 0 1 {name=l107 lab=VSS}
T {buffers} 600 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 700 0 0 {name=Mbufferpp0 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 700 0 0 {name=l110 lab=outp0}
C {lab_pin.sym} 620 730 0 1 {name=l111 lab=bufferp0}
C {lab_pin.sym} 620 670 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 620 700 0 1 {name=l113 lab=VDD}
T {threshold just under the level where both outs hang near metastability, so it amplifies while they part} 570 740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 840 0 0 {name=Mbufferpn0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 840 0 0 {name=l116 lab=outp0}
C {lab_pin.sym} 620 810 0 1 {name=l117 lab=bufferp0}
C {lab_pin.sym} 620 870 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 620 840 0 1 {name=l119 lab=VSS}
T {weak, keeps the loser from switching} 570 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 700 0 0 {name=Mdriverpp0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 700 0 0 {name=l122 lab=bufferp0}
C {lab_pin.sym} 920 730 0 1 {name=l123 lab=setbar0}
C {lab_pin.sym} 920 670 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 920 700 0 1 {name=l125 lab=VDD}
T {drives setbar, low threshold} 870 740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 840 0 0 {name=Mdriverpn0 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 840 0 0 {name=l128 lab=bufferp0}
C {lab_pin.sym} 920 810 0 1 {name=l129 lab=setbar0}
C {lab_pin.sym} 920 870 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 920 840 0 1 {name=l131 lab=VSS}
T {fast setbar fall} 870 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 700 0 0 {name=Mbuffernp0 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 700 0 0 {name=l134 lab=outn0}
C {lab_pin.sym} 1320 730 0 1 {name=l135 lab=buffern0}
C {lab_pin.sym} 1320 670 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 1320 700 0 1 {name=l137 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 840 0 0 {name=Mbuffernn0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 840 0 0 {name=l139 lab=outn0}
C {lab_pin.sym} 1320 810 0 1 {name=l140 lab=buffern0}
C {lab_pin.sym} 1320 870 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 1320 840 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 700 0 0 {name=Mdrivernp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 700 0 0 {name=l144 lab=buffern0}
C {lab_pin.sym} 1620 730 0 1 {name=l145 lab=resetbar0}
C {lab_pin.sym} 1620 670 0 1 {name=l146 lab=VDD}
C {lab_pin.sym} 1620 700 0 1 {name=l147 lab=VDD}
T {drives resetbar} 1570 740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 840 0 0 {name=Mdrivernn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 840 0 0 {name=l150 lab=buffern0}
C {lab_pin.sym} 1620 810 0 1 {name=l151 lab=resetbar0}
C {lab_pin.sym} 1620 870 0 1 {name=l152 lab=VSS}
C {lab_pin.sym} 1620 840 0 1 {name=l153 lab=VSS}
T {resetbar pull-down} 1570 880 0 0 0.18 0.18 {}
T {output latch} 600 940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1020 0 0 {name=Msetp0 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1020 0 0 {name=l157 lab=setbar0}
C {lab_pin.sym} 620 1050 0 1 {name=l158 lab=Q0}
C {lab_pin.sym} 620 990 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 620 1020 0 1 {name=l160 lab=VDD}
T {drives Q and the demux input} 570 1060 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1020 0 0 {name=Mholdp0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1020 0 0 {name=l163 lab=qbar0}
C {lab_pin.sym} 920 1050 0 1 {name=l164 lab=Q0}
C {lab_pin.sym} 920 990 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 920 1020 0 1 {name=l166 lab=VDD}
T {weak hold, the reset assist overrides it} 870 1060 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1160 0 0 {name=Mholdn0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1160 0 0 {name=l169 lab=qbar0}
C {lab_pin.sym} 620 1130 0 1 {name=l170 lab=Q0}
C {lab_pin.sym} 620 1190 0 1 {name=l171 lab=stackp0}
C {lab_pin.sym} 620 1160 0 1 {name=l172 lab=VSS}
T {stacked Q pull-down} 570 1200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=Msetn0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1300 0 0 {name=l175 lab=setbar0}
C {lab_pin.sym} 620 1270 0 1 {name=l176 lab=stackp0}
C {lab_pin.sym} 620 1330 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 620 1300 0 1 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1020 0 0 {name=Mresetp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1020 0 0 {name=l180 lab=resetbar0}
C {lab_pin.sym} 1320 1050 0 1 {name=l181 lab=qbar0}
C {lab_pin.sym} 1320 990 0 1 {name=l182 lab=VDD}
C {lab_pin.sym} 1320 1020 0 1 {name=l183 lab=VDD}
T {internal qbar only} 1270 1060 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1020 0 0 {name=Mholdbp0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1020 0 0 {name=l186 lab=Q0}
C {lab_pin.sym} 1620 1050 0 1 {name=l187 lab=qbar0}
C {lab_pin.sym} 1620 990 0 1 {name=l188 lab=VDD}
C {lab_pin.sym} 1620 1020 0 1 {name=l189 lab=VDD}
T {weak hold, the set assist overrides it} 1570 1060 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1160 0 0 {name=Mholdbn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1160 0 0 {name=l192 lab=Q0}
C {lab_pin.sym} 1320 1130 0 1 {name=l193 lab=qbar0}
C {lab_pin.sym} 1320 1190 0 1 {name=l194 lab=stackn0}
C {lab_pin.sym} 1320 1160 0 1 {name=l195 lab=VSS}
T {stacked qbar pull-down} 1270 1200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1300 0 0 {name=Mresetn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1300 0 0 {name=l198 lab=resetbar0}
C {lab_pin.sym} 1320 1270 0 1 {name=l199 lab=stackn0}
C {lab_pin.sym} 1320 1330 0 1 {name=l200 lab=VSS}
C {lab_pin.sym} 1320 1300 0 1 {name=l201 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=Massistq0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1300 0 0 {name=l203 lab=buffern0}
C {lab_pin.sym} 920 1270 0 1 {name=l204 lab=Q0}
C {lab_pin.sym} 920 1330 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 920 1300 0 1 {name=l206 lab=VSS}
T {pulls Q or qbar low one gate after the buffer} 870 1340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=Massistqbar0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1300 0 0 {name=l209 lab=bufferp0}
C {lab_pin.sym} 1620 1270 0 1 {name=l210 lab=qbar0}
C {lab_pin.sym} 1620 1330 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 1620 1300 0 1 {name=l212 lab=VSS}
T {slicer 1, mid threshold} 2000 -720 0 0 0.4 0.4 {}
T {precharge} 2000 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -560 0 0 {name=Mprechargeoutp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -560 0 0 {name=l216 lab=CLK}
C {lab_pin.sym} 2020 -530 0 1 {name=l217 lab=outp1}
C {lab_pin.sym} 2020 -590 0 1 {name=l218 lab=VDD}
C {lab_pin.sym} 2020 -560 0 1 {name=l219 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -560 0 0 {name=Mprechargeoutn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -560 0 0 {name=l221 lab=CLK}
C {lab_pin.sym} 2720 -530 0 1 {name=l222 lab=outn1}
C {lab_pin.sym} 2720 -590 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 2720 -560 0 1 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -420 0 0 {name=Mprechargeintp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -420 0 0 {name=l226 lab=CLK}
C {lab_pin.sym} 2020 -390 0 1 {name=l227 lab=intp1}
C {lab_pin.sym} 2020 -450 0 1 {name=l228 lab=VDD}
C {lab_pin.sym} 2020 -420 0 1 {name=l229 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -420 0 0 {name=Mprechargeintn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -420 0 0 {name=l231 lab=CLK}
C {lab_pin.sym} 2720 -390 0 1 {name=l232 lab=intn1}
C {lab_pin.sym} 2720 -450 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 2720 -420 0 1 {name=l234 lab=VDD}
T {latch} 2000 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -260 0 0 {name=Mlatchpp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -260 0 0 {name=l237 lab=outn1}
C {lab_pin.sym} 2020 -230 0 1 {name=l238 lab=outp1}
C {lab_pin.sym} 2020 -290 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 2020 -260 0 1 {name=l240 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -260 0 0 {name=Mlatchpn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -260 0 0 {name=l242 lab=outp1}
C {lab_pin.sym} 2720 -230 0 1 {name=l243 lab=outn1}
C {lab_pin.sym} 2720 -290 0 1 {name=l244 lab=VDD}
C {lab_pin.sym} 2720 -260 0 1 {name=l245 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -120 0 0 {name=Mlatchnp1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -120 0 0 {name=l247 lab=outn1}
C {lab_pin.sym} 2020 -150 0 1 {name=l248 lab=outp1}
C {lab_pin.sym} 2020 -90 0 1 {name=l249 lab=intp1}
C {lab_pin.sym} 2020 -120 0 1 {name=l250 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -120 0 0 {name=Mlatchnn1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 -120 0 0 {name=l252 lab=outp1}
C {lab_pin.sym} 2720 -150 0 1 {name=l253 lab=outn1}
C {lab_pin.sym} 2720 -90 0 1 {name=l254 lab=intn1}
C {lab_pin.sym} 2720 -120 0 1 {name=l255 lab=VSS}
T {clocked switches} 2000 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 40 0 0 {name=Mswitchp1 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 40 0 0 {name=l258 lab=CLK}
C {lab_pin.sym} 2020 10 0 1 {name=l259 lab=intp1}
C {lab_pin.sym} 2020 70 0 1 {name=l260 lab=sinkp1}
C {lab_pin.sym} 2020 40 0 1 {name=l261 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 40 0 0 {name=Mswitchn1 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 40 0 0 {name=l263 lab=CLK}
C {lab_pin.sym} 2720 10 0 1 {name=l264 lab=intn1}
C {lab_pin.sym} 2720 70 0 1 {name=l265 lab=sinkn1}
C {lab_pin.sym} 2720 40 0 1 {name=l266 lab=VSS}
T {input pairs} 2000 110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 180 0 0 {name=Mdatap1 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 180 0 0 {name=l269 lab=INP}
C {lab_pin.sym} 2020 150 0 1 {name=l270 lab=sinkp1}
C {lab_pin.sym} 2020 210 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 2020 180 0 1 {name=l272 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 180 0 0 {name=Mdatan1 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 180 0 0 {name=l274 lab=INN}
C {lab_pin.sym} 2320 150 0 1 {name=l275 lab=sinkn1}
C {lab_pin.sym} 2320 210 0 1 {name=l276 lab=VSS}
C {lab_pin.sym} 2320 180 0 1 {name=l277 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 180 0 0 {name=Mvmid1 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 180 0 0 {name=l279 lab=VMID1}
C {lab_pin.sym} 2720 150 0 1 {name=l280 lab=sinkp1}
C {lab_pin.sym} 2720 210 0 1 {name=l281 lab=VSS}
C {lab_pin.sym} 2720 180 0 1 {name=l282 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 180 0 0 {name=Mvth1 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 180 0 0 {name=l284 lab=VTH1}
C {lab_pin.sym} 3020 150 0 1 {name=l285 lab=sinkn1}
C {lab_pin.sym} 3020 210 0 1 {name=l286 lab=VSS}
C {lab_pin.sym} 3020 180 0 1 {name=l287 lab=VSS}
T {buffers} 2000 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 700 0 0 {name=Mbufferpp1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 700 0 0 {name=l290 lab=outp1}
C {lab_pin.sym} 2020 730 0 1 {name=l291 lab=bufferp1}
C {lab_pin.sym} 2020 670 0 1 {name=l292 lab=VDD}
C {lab_pin.sym} 2020 700 0 1 {name=l293 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 840 0 0 {name=Mbufferpn1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 840 0 0 {name=l295 lab=outp1}
C {lab_pin.sym} 2020 810 0 1 {name=l296 lab=bufferp1}
C {lab_pin.sym} 2020 870 0 1 {name=l297 lab=VSS}
C {lab_pin.sym} 2020 840 0 1 {name=l298 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 700 0 0 {name=Mdriverpp1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 700 0 0 {name=l300 lab=bufferp1}
C {lab_pin.sym} 2320 730 0 1 {name=l301 lab=setbar1}
C {lab_pin.sym} 2320 670 0 1 {name=l302 lab=VDD}
C {lab_pin.sym} 2320 700 0 1 {name=l303 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 840 0 0 {name=Mdriverpn1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 840 0 0 {name=l305 lab=bufferp1}
C {lab_pin.sym} 2320 810 0 1 {name=l306 lab=setbar1}
C {lab_pin.sym} 2320 870 0 1 {name=l307 lab=VSS}
C {lab_pin.sym} 2320 840 0 1 {name=l308 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 700 0 0 {name=Mbuffernp1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 700 0 0 {name=l310 lab=outn1}
C {lab_pin.sym} 2720 730 0 1 {name=l311 lab=buffern1}
C {lab_pin.sym} 2720 670 0 1 {name=l312 lab=VDD}
C {lab_pin.sym} 2720 700 0 1 {name=l313 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 840 0 0 {name=Mbuffernn1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 840 0 0 {name=l315 lab=outn1}
C {lab_pin.sym} 2720 810 0 1 {name=l316 lab=buffern1}
C {lab_pin.sym} 2720 870 0 1 {name=l317 lab=VSS}
C {lab_pin.sym} 2720 840 0 1 {name=l318 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 700 0 0 {name=Mdrivernp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 700 0 0 {name=l320 lab=buffern1}
C {lab_pin.sym} 3020 730 0 1 {name=l321 lab=resetbar1}
C {lab_pin.sym} 3020 670 0 1 {name=l322 lab=VDD}
C {lab_pin.sym} 3020 700 0 1 {name=l323 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 840 0 0 {name=Mdrivernn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 840 0 0 {name=l325 lab=buffern1}
C {lab_pin.sym} 3020 810 0 1 {name=l326 lab=resetbar1}
C {lab_pin.sym} 3020 870 0 1 {name=l327 lab=VSS}
C {lab_pin.sym} 3020 840 0 1 {name=l328 lab=VSS}
T {output latch} 2000 940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1020 0 0 {name=Msetp1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1020 0 0 {name=l331 lab=setbar1}
C {lab_pin.sym} 2020 1050 0 1 {name=l332 lab=Q1}
C {lab_pin.sym} 2020 990 0 1 {name=l333 lab=VDD}
C {lab_pin.sym} 2020 1020 0 1 {name=l334 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1020 0 0 {name=Mholdp1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 1020 0 0 {name=l336 lab=qbar1}
C {lab_pin.sym} 2320 1050 0 1 {name=l337 lab=Q1}
C {lab_pin.sym} 2320 990 0 1 {name=l338 lab=VDD}
C {lab_pin.sym} 2320 1020 0 1 {name=l339 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1160 0 0 {name=Mholdn1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1160 0 0 {name=l341 lab=qbar1}
C {lab_pin.sym} 2020 1130 0 1 {name=l342 lab=Q1}
C {lab_pin.sym} 2020 1190 0 1 {name=l343 lab=stackp1}
C {lab_pin.sym} 2020 1160 0 1 {name=l344 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1300 0 0 {name=Msetn1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1300 0 0 {name=l346 lab=setbar1}
C {lab_pin.sym} 2020 1270 0 1 {name=l347 lab=stackp1}
C {lab_pin.sym} 2020 1330 0 1 {name=l348 lab=VSS}
C {lab_pin.sym} 2020 1300 0 1 {name=l349 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1020 0 0 {name=Mresetp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 1020 0 0 {name=l351 lab=resetbar1}
C {lab_pin.sym} 2720 1050 0 1 {name=l352 lab=qbar1}
C {lab_pin.sym} 2720 990 0 1 {name=l353 lab=VDD}
C {lab_pin.sym} 2720 1020 0 1 {name=l354 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1020 0 0 {name=Mholdbp1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 1020 0 0 {name=l356 lab=Q1}
C {lab_pin.sym} 3020 1050 0 1 {name=l357 lab=qbar1}
C {lab_pin.sym} 3020 990 0 1 {name=l358 lab=VDD}
C {lab_pin.sym} 3020 1020 0 1 {name=l359 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1160 0 0 {name=Mholdbn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 1160 0 0 {name=l361 lab=Q1}
C {lab_pin.sym} 2720 1130 0 1 {name=l362 lab=qbar1}
C {lab_pin.sym} 2720 1190 0 1 {name=l363 lab=stackn1}
C {lab_pin.sym} 2720 1160 0 1 {name=l364 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1300 0 0 {name=Mresetn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 1300 0 0 {name=l366 lab=resetbar1}
C {lab_pin.sym} 2720 1270 0 1 {name=l367 lab=stackn1}
C {lab_pin.sym} 2720 1330 0 1 {name=l368 lab=VSS}
C {lab_pin.sym} 2720 1300 0 1 {name=l369 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1300 0 0 {name=Massistq1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 1300 0 0 {name=l371 lab=buffern1}
C {lab_pin.sym} 2320 1270 0 1 {name=l372 lab=Q1}
C {lab_pin.sym} 2320 1330 0 1 {name=l373 lab=VSS}
C {lab_pin.sym} 2320 1300 0 1 {name=l374 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1300 0 0 {name=Massistqbar1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 1300 0 0 {name=l376 lab=bufferp1}
C {lab_pin.sym} 3020 1270 0 1 {name=l377 lab=qbar1}
C {lab_pin.sym} 3020 1330 0 1 {name=l378 lab=VSS}
C {lab_pin.sym} 3020 1300 0 1 {name=l379 lab=VSS}
T {slicer 2, upper threshold} 3400 -720 0 0 0.4 0.4 {}
T {precharge} 3400 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -560 0 0 {name=Mprechargeoutp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 -560 0 0 {name=l383 lab=CLK}
C {lab_pin.sym} 3420 -530 0 1 {name=l384 lab=outp2}
C {lab_pin.sym} 3420 -590 0 1 {name=l385 lab=VDD}
C {lab_pin.sym} 3420 -560 0 1 {name=l386 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -560 0 0 {name=Mprechargeoutn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4080 -560 0 0 {name=l388 lab=CLK}
C {lab_pin.sym} 4120 -530 0 1 {name=l389 lab=outn2}
C {lab_pin.sym} 4120 -590 0 1 {name=l390 lab=VDD}
C {lab_pin.sym} 4120 -560 0 1 {name=l391 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -420 0 0 {name=Mprechargeintp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 -420 0 0 {name=l393 lab=CLK}
C {lab_pin.sym} 3420 -390 0 1 {name=l394 lab=intp2}
C {lab_pin.sym} 3420 -450 0 1 {name=l395 lab=VDD}
C {lab_pin.sym} 3420 -420 0 1 {name=l396 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -420 0 0 {name=Mprechargeintn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4080 -420 0 0 {name=l398 lab=CLK}
C {lab_pin.sym} 4120 -390 0 1 {name=l399 lab=intn2}
C {lab_pin.sym} 4120 -450 0 1 {name=l400 lab=VDD}
C {lab_pin.sym} 4120 -420 0 1 {name=l401 lab=VDD}
T {latch} 3400 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -260 0 0 {name=Mlatchpp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 -260 0 0 {name=l404 lab=outn2}
C {lab_pin.sym} 3420 -230 0 1 {name=l405 lab=outp2}
C {lab_pin.sym} 3420 -290 0 1 {name=l406 lab=VDD}
C {lab_pin.sym} 3420 -260 0 1 {name=l407 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -260 0 0 {name=Mlatchpn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4080 -260 0 0 {name=l409 lab=outp2}
C {lab_pin.sym} 4120 -230 0 1 {name=l410 lab=outn2}
C {lab_pin.sym} 4120 -290 0 1 {name=l411 lab=VDD}
C {lab_pin.sym} 4120 -260 0 1 {name=l412 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -120 0 0 {name=Mlatchnp2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 -120 0 0 {name=l414 lab=outn2}
C {lab_pin.sym} 3420 -150 0 1 {name=l415 lab=outp2}
C {lab_pin.sym} 3420 -90 0 1 {name=l416 lab=intp2}
C {lab_pin.sym} 3420 -120 0 1 {name=l417 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 -120 0 0 {name=Mlatchnn2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 -120 0 0 {name=l419 lab=outp2}
C {lab_pin.sym} 4120 -150 0 1 {name=l420 lab=outn2}
C {lab_pin.sym} 4120 -90 0 1 {name=l421 lab=intn2}
C {lab_pin.sym} 4120 -120 0 1 {name=l422 lab=VSS}
T {clocked switches} 3400 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 40 0 0 {name=Mswitchp2 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 40 0 0 {name=l425 lab=CLK}
C {lab_pin.sym} 3420 10 0 1 {name=l426 lab=intp2}
C {lab_pin.sym} 3420 70 0 1 {name=l427 lab=sinkp2}
C {lab_pin.sym} 3420 40 0 1 {name=l428 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 40 0 0 {name=Mswitchn2 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 40 0 0 {name=l430 lab=CLK}
C {lab_pin.sym} 4120 10 0 1 {name=l431 lab=intn2}
C {lab_pin.sym} 4120 70 0 1 {name=l432 lab=sinkn2}
C {lab_pin.sym} 4120 40 0 1 {name=l433 lab=VSS}
T {input pairs} 3400 110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 180 0 0 {name=Mdatap2 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 180 0 0 {name=l436 lab=INP}
C {lab_pin.sym} 3420 150 0 1 {name=l437 lab=sinkp2}
C {lab_pin.sym} 3420 210 0 1 {name=l438 lab=VSS}
C {lab_pin.sym} 3420 180 0 1 {name=l439 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 180 0 0 {name=Mdatan2 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 180 0 0 {name=l441 lab=INN}
C {lab_pin.sym} 3720 150 0 1 {name=l442 lab=sinkn2}
C {lab_pin.sym} 3720 210 0 1 {name=l443 lab=VSS}
C {lab_pin.sym} 3720 180 0 1 {name=l444 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 180 0 0 {name=Mvmid2 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 180 0 0 {name=l446 lab=VMID2}
C {lab_pin.sym} 4120 150 0 1 {name=l447 lab=sinkp2}
C {lab_pin.sym} 4120 210 0 1 {name=l448 lab=VSS}
C {lab_pin.sym} 4120 180 0 1 {name=l449 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 180 0 0 {name=Mvth2 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 180 0 0 {name=l451 lab=VTH2}
C {lab_pin.sym} 4420 150 0 1 {name=l452 lab=sinkn2}
C {lab_pin.sym} 4420 210 0 1 {name=l453 lab=VSS}
C {lab_pin.sym} 4420 180 0 1 {name=l454 lab=VSS}
T {buffers} 3400 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 700 0 0 {name=Mbufferpp2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 700 0 0 {name=l457 lab=outp2}
C {lab_pin.sym} 3420 730 0 1 {name=l458 lab=bufferp2}
C {lab_pin.sym} 3420 670 0 1 {name=l459 lab=VDD}
C {lab_pin.sym} 3420 700 0 1 {name=l460 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 840 0 0 {name=Mbufferpn2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 840 0 0 {name=l462 lab=outp2}
C {lab_pin.sym} 3420 810 0 1 {name=l463 lab=bufferp2}
C {lab_pin.sym} 3420 870 0 1 {name=l464 lab=VSS}
C {lab_pin.sym} 3420 840 0 1 {name=l465 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 700 0 0 {name=Mdriverpp2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 700 0 0 {name=l467 lab=bufferp2}
C {lab_pin.sym} 3720 730 0 1 {name=l468 lab=setbar2}
C {lab_pin.sym} 3720 670 0 1 {name=l469 lab=VDD}
C {lab_pin.sym} 3720 700 0 1 {name=l470 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 840 0 0 {name=Mdriverpn2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 840 0 0 {name=l472 lab=bufferp2}
C {lab_pin.sym} 3720 810 0 1 {name=l473 lab=setbar2}
C {lab_pin.sym} 3720 870 0 1 {name=l474 lab=VSS}
C {lab_pin.sym} 3720 840 0 1 {name=l475 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 700 0 0 {name=Mbuffernp2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4080 700 0 0 {name=l477 lab=outn2}
C {lab_pin.sym} 4120 730 0 1 {name=l478 lab=buffern2}
C {lab_pin.sym} 4120 670 0 1 {name=l479 lab=VDD}
C {lab_pin.sym} 4120 700 0 1 {name=l480 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 840 0 0 {name=Mbuffernn2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 840 0 0 {name=l482 lab=outn2}
C {lab_pin.sym} 4120 810 0 1 {name=l483 lab=buffern2}
C {lab_pin.sym} 4120 870 0 1 {name=l484 lab=VSS}
C {lab_pin.sym} 4120 840 0 1 {name=l485 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 700 0 0 {name=Mdrivernp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4380 700 0 0 {name=l487 lab=buffern2}
C {lab_pin.sym} 4420 730 0 1 {name=l488 lab=resetbar2}
C {lab_pin.sym} 4420 670 0 1 {name=l489 lab=VDD}
C {lab_pin.sym} 4420 700 0 1 {name=l490 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 840 0 0 {name=Mdrivernn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 840 0 0 {name=l492 lab=buffern2}
C {lab_pin.sym} 4420 810 0 1 {name=l493 lab=resetbar2}
C {lab_pin.sym} 4420 870 0 1 {name=l494 lab=VSS}
C {lab_pin.sym} 4420 840 0 1 {name=l495 lab=VSS}
T {output latch} 3400 940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 1020 0 0 {name=Msetp2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 1020 0 0 {name=l498 lab=setbar2}
C {lab_pin.sym} 3420 1050 0 1 {name=l499 lab=Q2}
C {lab_pin.sym} 3420 990 0 1 {name=l500 lab=VDD}
C {lab_pin.sym} 3420 1020 0 1 {name=l501 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 1020 0 0 {name=Mholdp2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 1020 0 0 {name=l503 lab=qbar2}
C {lab_pin.sym} 3720 1050 0 1 {name=l504 lab=Q2}
C {lab_pin.sym} 3720 990 0 1 {name=l505 lab=VDD}
C {lab_pin.sym} 3720 1020 0 1 {name=l506 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1160 0 0 {name=Mholdn2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 1160 0 0 {name=l508 lab=qbar2}
C {lab_pin.sym} 3420 1130 0 1 {name=l509 lab=Q2}
C {lab_pin.sym} 3420 1190 0 1 {name=l510 lab=stackp2}
C {lab_pin.sym} 3420 1160 0 1 {name=l511 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1300 0 0 {name=Msetn2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 1300 0 0 {name=l513 lab=setbar2}
C {lab_pin.sym} 3420 1270 0 1 {name=l514 lab=stackp2}
C {lab_pin.sym} 3420 1330 0 1 {name=l515 lab=VSS}
C {lab_pin.sym} 3420 1300 0 1 {name=l516 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 1020 0 0 {name=Mresetp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4080 1020 0 0 {name=l518 lab=resetbar2}
C {lab_pin.sym} 4120 1050 0 1 {name=l519 lab=qbar2}
C {lab_pin.sym} 4120 990 0 1 {name=l520 lab=VDD}
C {lab_pin.sym} 4120 1020 0 1 {name=l521 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 1020 0 0 {name=Mholdbp2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4380 1020 0 0 {name=l523 lab=Q2}
C {lab_pin.sym} 4420 1050 0 1 {name=l524 lab=qbar2}
C {lab_pin.sym} 4420 990 0 1 {name=l525 lab=VDD}
C {lab_pin.sym} 4420 1020 0 1 {name=l526 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 1160 0 0 {name=Mholdbn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 1160 0 0 {name=l528 lab=Q2}
C {lab_pin.sym} 4120 1130 0 1 {name=l529 lab=qbar2}
C {lab_pin.sym} 4120 1190 0 1 {name=l530 lab=stackn2}
C {lab_pin.sym} 4120 1160 0 1 {name=l531 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 1300 0 0 {name=Mresetn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 1300 0 0 {name=l533 lab=resetbar2}
C {lab_pin.sym} 4120 1270 0 1 {name=l534 lab=stackn2}
C {lab_pin.sym} 4120 1330 0 1 {name=l535 lab=VSS}
C {lab_pin.sym} 4120 1300 0 1 {name=l536 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1300 0 0 {name=Massistq2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 1300 0 0 {name=l538 lab=buffern2}
C {lab_pin.sym} 3720 1270 0 1 {name=l539 lab=Q2}
C {lab_pin.sym} 3720 1330 0 1 {name=l540 lab=VSS}
C {lab_pin.sym} 3720 1300 0 1 {name=l541 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1300 0 0 {name=Massistqbar2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 1300 0 0 {name=l543 lab=bufferp2}
C {lab_pin.sym} 4420 1270 0 1 {name=l544 lab=qbar2}
C {lab_pin.sym} 4420 1330 0 1 {name=l545 lab=VSS}
C {lab_pin.sym} 4420 1300 0 1 {name=l546 lab=VSS}
