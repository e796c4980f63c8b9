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
C {sg13g2_pr/cap_cpara.sym} -200 -380 0 0 {name=Cinn model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -200 -410 0 1 {name=l19 lab=INN}
C {lab_pin.sym} -200 -350 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -200 -260 0 0 {name=Cclk model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -200 -290 0 1 {name=l22 lab=CLK}
C {lab_pin.sym} -200 -230 0 1 {name=l23 lab=VSS}
T {bias} -200 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} -200 0 0 0 {name=Rbias w=0.5e-6 l=18e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -30 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} -200 30 0 1 {name=l27 lab=VBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 140 0 0 {name=Mbias l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -240 140 0 0 {name=l29 lab=VBIAS}
C {lab_pin.sym} -200 110 0 1 {name=l30 lab=VBIAS}
C {lab_pin.sym} -200 170 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} -200 140 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -200 280 0 0 {name=Cbias model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 250 0 1 {name=l34 lab=VBIAS}
C {lab_pin.sym} -200 310 0 1 {name=l35 lab=VSS}
T {slicer 0} 600 -720 0 0 0.4 0.4 {}
T {precharge} 600 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -560 0 0 {name=Mprechargeoutp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -560 0 0 {name=l39 lab=CLK}
C {lab_pin.sym} 620 -530 0 1 {name=l40 lab=outp0}
C {lab_pin.sym} 620 -590 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 620 -560 0 1 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -560 0 0 {name=Mprechargeoutn0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -560 0 0 {name=l44 lab=CLK}
C {lab_pin.sym} 1320 -530 0 1 {name=l45 lab=outn0}
C {lab_pin.sym} 1320 -590 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1320 -560 0 1 {name=l47 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -420 0 0 {name=Mprechargeintp0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -420 0 0 {name=l49 lab=CLK}
C {lab_pin.sym} 620 -390 0 1 {name=l50 lab=intp0}
C {lab_pin.sym} 620 -450 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 620 -420 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -420 0 0 {name=Mprechargeintn0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -420 0 0 {name=l54 lab=CLK}
C {lab_pin.sym} 1320 -390 0 1 {name=l55 lab=intn0}
C {lab_pin.sym} 1320 -450 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 1320 -420 0 1 {name=l57 lab=VDD}
T {latch} 600 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -260 0 0 {name=Mlatchpp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -260 0 0 {name=l60 lab=outn0}
C {lab_pin.sym} 620 -230 0 1 {name=l61 lab=outp0}
C {lab_pin.sym} 620 -290 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 620 -260 0 1 {name=l63 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -260 0 0 {name=Mlatchpn0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -260 0 0 {name=l65 lab=outp0}
C {lab_pin.sym} 1320 -230 0 1 {name=l66 lab=outn0}
C {lab_pin.sym} 1320 -290 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1320 -260 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -120 0 0 {name=Mlatchnp0 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -120 0 0 {name=l70 lab=outn0}
C {lab_pin.sym} 620 -150 0 1 {name=l71 lab=outp0}
C {lab_pin.sym} 620 -90 0 1 {name=l72 lab=intp0}
C {lab_pin.sym} 620 -120 0 1 {name=l73 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -120 0 0 {name=Mlatchnn0 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -120 0 0 {name=l75 lab=outp0}
C {lab_pin.sym} 1320 -150 0 1 {name=l76 lab=outn0}
C {lab_pin.sym} 1320 -90 0 1 {name=l77 lab=intn0}
C {lab_pin.sym} 1320 -120 0 1 {name=l78 lab=VSS}
T {input pairs} 600 110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 180 0 0 {name=Mdatap0 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 180 0 0 {name=l81 lab=INP}
C {lab_pin.sym} 620 150 0 1 {name=l82 lab=intp0}
C {lab_pin.sym} 620 210 0 1 {name=l83 lab=datatail0}
C {lab_pin.sym} 620 180 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 180 0 0 {name=Mdatan0 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 180 0 0 {name=l86 lab=INN}
C {lab_pin.sym} 920 150 0 1 {name=l87 lab=intn0}
C {lab_pin.sym} 920 210 0 1 {name=l88 lab=datatail0}
C {lab_pin.sym} 920 180 0 1 {name=l89 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 180 0 0 {name=Mvmid0 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 180 0 0 {name=l91 lab=VMID0}
C {lab_pin.sym} 1320 150 0 1 {name=l92 lab=intp0}
C {lab_pin.sym} 1320 210 0 1 {name=l93 lab=thresholdtail0}
C {lab_pin.sym} 1320 180 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 180 0 0 {name=Mvth0 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 180 0 0 {name=l96 lab=VTH0}
C {lab_pin.sym} 1620 150 0 1 {name=l97 lab=intn0}
C {lab_pin.sym} 1620 210 0 1 {name=l98 lab=thresholdtail0}
C {lab_pin.sym} 1620 180 0 1 {name=l99 lab=VSS}
T {tails} 600 250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 320 0 0 {name=Mtaildata0 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 320 0 0 {name=l102 lab=CLK}
C {lab_pin.sym} 620 290 0 1 {name=l103 lab=datatail0}
C {lab_pin.sym} 620 350 0 1 {name=l104 lab=datafoot0}
C {lab_pin.sym} 620 320 0 1 {name=l105 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 320 0 0 {name=Mtailthreshold0 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 320 0 0 {name=l107 lab=CLK}
C {lab_pin.sym} 1320 290 0 1 {name=l108 lab=thresholdtail0}
C {lab_pin.sym} 1320 350 0 1 {name=l109 lab=thresholdfoot0}
C {lab_pin.sym} 1320 320 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 460 0 0 {name=Msourcedata0 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 460 0 0 {name=l112 lab=VBIAS}
C {lab_pin.sym} 620 430 0 1 {name=l113 lab=datafoot0}
C {lab_pin.sym} 620 490 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 620 460 0 1 {name=l115 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 460 0 0 {name=Msourcethreshold0 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 460 0 0 {name=l117 lab=VBIAS}
C {lab_pin.sym} 1320 430 0 1 {name=l118 lab=thresholdfoot0}
C {lab_pin.sym} 1320 490 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1320 460 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 320 0 0 {name=Mtailthreshold0 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 320 0 0 {name=l122 lab=CLK}
C {lab_pin.sym} 1320 290 0 1 {name=l123 lab=thresholdtail0}
C {lab_pin.sym} 1320 350 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 1320 320 0 1 {name=l125 lab=VSS}
T {buffers} 600 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 700 0 0 {name=Mbufferpp0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 700 0 0 {name=l128 lab=outp0}
C {lab_pin.sym} 620 730 0 1 {name=l129 lab=bufferp0}
C {lab_pin.sym} 620 670 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 620 700 0 1 {name=l131 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 840 0 0 {name=Mbufferpn0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 840 0 0 {name=l133 lab=outp0}
C {lab_pin.sym} 620 810 0 1 {name=l134 lab=bufferp0}
C {lab_pin.sym} 620 870 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 620 840 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 700 0 0 {name=Mdriverpp0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 700 0 0 {name=l138 lab=bufferp0}
C {lab_pin.sym} 920 730 0 1 {name=l139 lab=setbar0}
C {lab_pin.sym} 920 670 0 1 {name=l140 lab=VDD}
C {lab_pin.sym} 920 700 0 1 {name=l141 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 840 0 0 {name=Mdriverpn0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 840 0 0 {name=l143 lab=bufferp0}
C {lab_pin.sym} 920 810 0 1 {name=l144 lab=setbar0}
C {lab_pin.sym} 920 870 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 920 840 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 700 0 0 {name=Mbuffernp0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 700 0 0 {name=l148 lab=outn0}
C {lab_pin.sym} 1320 730 0 1 {name=l149 lab=buffern0}
C {lab_pin.sym} 1320 670 0 1 {name=l150 lab=VDD}
C {lab_pin.sym} 1320 700 0 1 {name=l151 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 840 0 0 {name=Mbuffernn0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 840 0 0 {name=l153 lab=outn0}
C {lab_pin.sym} 1320 810 0 1 {name=l154 lab=buffern0}
C {lab_pin.sym} 1320 870 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 1320 840 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 700 0 0 {name=Mdrivernp0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 700 0 0 {name=l158 lab=buffern0}
C {lab_pin.sym} 1620 730 0 1 {name=l159 lab=resetbar0}
C {lab_pin.sym} 1620 670 0 1 {name=l160 lab=VDD}
C {lab_pin.sym} 1620 700 0 1 {name=l161 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 840 0 0 {name=Mdrivernn0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 840 0 0 {name=l163 lab=buffern0}
C {lab_pin.sym} 1620 810 0 1 {name=l164 lab=resetbar0}
C {lab_pin.sym} 1620 870 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 1620 840 0 1 {name=l166 lab=VSS}
T {output latch} 600 940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1020 0 0 {name=Msetp0 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1020 0 0 {name=l169 lab=setbar0}
C {lab_pin.sym} 620 1050 0 1 {name=l170 lab=Q0}
C {lab_pin.sym} 620 990 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 620 1020 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1020 0 0 {name=Mholdp0 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1020 0 0 {name=l174 lab=qbar0}
C {lab_pin.sym} 920 1050 0 1 {name=l175 lab=Q0}
C {lab_pin.sym} 920 990 0 1 {name=l176 lab=VDD}
C {lab_pin.sym} 920 1020 0 1 {name=l177 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1160 0 0 {name=Mholdn0 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1160 0 0 {name=l179 lab=qbar0}
C {lab_pin.sym} 620 1130 0 1 {name=l180 lab=Q0}
C {lab_pin.sym} 620 1190 0 1 {name=l181 lab=stackp0}
C {lab_pin.sym} 620 1160 0 1 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=Msetn0 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1300 0 0 {name=l184 lab=setbar0}
C {lab_pin.sym} 620 1270 0 1 {name=l185 lab=stackp0}
C {lab_pin.sym} 620 1330 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 620 1300 0 1 {name=l187 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1020 0 0 {name=Mresetp0 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1020 0 0 {name=l189 lab=resetbar0}
C {lab_pin.sym} 1320 1050 0 1 {name=l190 lab=qbar0}
C {lab_pin.sym} 1320 990 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} 1320 1020 0 1 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1020 0 0 {name=Mholdbp0 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1020 0 0 {name=l194 lab=Q0}
C {lab_pin.sym} 1620 1050 0 1 {name=l195 lab=qbar0}
C {lab_pin.sym} 1620 990 0 1 {name=l196 lab=VDD}
C {lab_pin.sym} 1620 1020 0 1 {name=l197 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1160 0 0 {name=Mholdbn0 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1160 0 0 {name=l199 lab=Q0}
C {lab_pin.sym} 1320 1130 0 1 {name=l200 lab=qbar0}
C {lab_pin.sym} 1320 1190 0 1 {name=l201 lab=stackn0}
C {lab_pin.sym} 1320 1160 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1300 0 0 {name=Mresetn0 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1300 0 0 {name=l204 lab=resetbar0}
C {lab_pin.sym} 1320 1270 0 1 {name=l205 lab=stackn0}
C {lab_pin.sym} 1320 1330 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 1320 1300 0 1 {name=l207 lab=VSS}
T {slicer 1} 2000 -720 0 0 0.4 0.4 {}
T {precharge} 2000 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -560 0 0 {name=Mprechargeoutp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -560 0 0 {name=l211 lab=CLK}
C {lab_pin.sym} 2020 -530 0 1 {name=l212 lab=outp1}
C {lab_pin.sym} 2020 -590 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 2020 -560 0 1 {name=l214 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -560 0 0 {name=Mprechargeoutn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -560 0 0 {name=l216 lab=CLK}
C {lab_pin.sym} 2720 -530 0 1 {name=l217 lab=outn1}
C {lab_pin.sym} 2720 -590 0 1 {name=l218 lab=VDD}
C {lab_pin.sym} 2720 -560 0 1 {name=l219 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -420 0 0 {name=Mprechargeintp1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -420 0 0 {name=l221 lab=CLK}
C {lab_pin.sym} 2020 -390 0 1 {name=l222 lab=intp1}
C {lab_pin.sym} 2020 -450 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 2020 -420 0 1 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -420 0 0 {name=Mprechargeintn1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -420 0 0 {name=l226 lab=CLK}
C {lab_pin.sym} 2720 -390 0 1 {name=l227 lab=intn1}
C {lab_pin.sym} 2720 -450 0 1 {name=l228 lab=VDD}
C {lab_pin.sym} 2720 -420 0 1 {name=l229 lab=VDD}
T {latch} 2000 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -260 0 0 {name=Mlatchpp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -260 0 0 {name=l232 lab=outn1}
C {lab_pin.sym} 2020 -230 0 1 {name=l233 lab=outp1}
C {lab_pin.sym} 2020 -290 0 1 {name=l234 lab=VDD}
C {lab_pin.sym} 2020 -260 0 1 {name=l235 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -260 0 0 {name=Mlatchpn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -260 0 0 {name=l237 lab=outp1}
C {lab_pin.sym} 2720 -230 0 1 {name=l238 lab=outn1}
C {lab_pin.sym} 2720 -290 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 2720 -260 0 1 {name=l240 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -120 0 0 {name=Mlatchnp1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -120 0 0 {name=l242 lab=outn1}
C {lab_pin.sym} 2020 -150 0 1 {name=l243 lab=outp1}
C {lab_pin.sym} 2020 -90 0 1 {name=l244 lab=intp1}
C {lab_pin.sym} 2020 -120 0 1 {name=l245 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -120 0 0 {name=Mlatchnn1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 -120 0 0 {name=l247 lab=outp1}
C {lab_pin.sym} 2720 -150 0 1 {name=l248 lab=outn1}
C {lab_pin.sym} 2720 -90 0 1 {name=l249 lab=intn1}
C {lab_pin.sym} 2720 -120 0 1 {name=l250 lab=VSS}
T {input pairs} 2000 110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 180 0 0 {name=Mdatap1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 180 0 0 {name=l253 lab=INP}
C {lab_pin.sym} 2020 150 0 1 {name=l254 lab=intp1}
C {lab_pin.sym} 2020 210 0 1 {name=l255 lab=datatail1}
C {lab_pin.sym} 2020 180 0 1 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 180 0 0 {name=Mdatan1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 180 0 0 {name=l258 lab=INN}
C {lab_pin.sym} 2320 150 0 1 {name=l259 lab=intn1}
C {lab_pin.sym} 2320 210 0 1 {name=l260 lab=datatail1}
C {lab_pin.sym} 2320 180 0 1 {name=l261 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 180 0 0 {name=Mvmid1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 180 0 0 {name=l263 lab=VMID1}
C {lab_pin.sym} 2720 150 0 1 {name=l264 lab=intp1}
C {lab_pin.sym} 2720 210 0 1 {name=l265 lab=thresholdtail1}
C {lab_pin.sym} 2720 180 0 1 {name=l266 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 180 0 0 {name=Mvth1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 180 0 0 {name=l268 lab=VTH1}
C {lab_pin.sym} 3020 150 0 1 {name=l269 lab=intn1}
C {lab_pin.sym} 3020 210 0 1 {name=l270 lab=thresholdtail1}
C {lab_pin.sym} 3020 180 0 1 {name=l271 lab=VSS}
T {tails} 2000 250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 320 0 0 {name=Mtaildata1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 320 0 0 {name=l274 lab=CLK}
C {lab_pin.sym} 2020 290 0 1 {name=l275 lab=datatail1}
C {lab_pin.sym} 2020 350 0 1 {name=l276 lab=datafoot1}
C {lab_pin.sym} 2020 320 0 1 {name=l277 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 320 0 0 {name=Mtailthreshold1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 320 0 0 {name=l279 lab=CLK}
C {lab_pin.sym} 2720 290 0 1 {name=l280 lab=thresholdtail1}
C {lab_pin.sym} 2720 350 0 1 {name=l281 lab=thresholdfoot1}
C {lab_pin.sym} 2720 320 0 1 {name=l282 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 460 0 0 {name=Msourcedata1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 460 0 0 {name=l284 lab=VBIAS}
C {lab_pin.sym} 2020 430 0 1 {name=l285 lab=datafoot1}
C {lab_pin.sym} 2020 490 0 1 {name=l286 lab=VSS}
C {lab_pin.sym} 2020 460 0 1 {name=l287 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 460 0 0 {name=Msourcethreshold1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 460 0 0 {name=l289 lab=VBIAS}
C {lab_pin.sym} 2720 430 0 1 {name=l290 lab=thresholdfoot1}
C {lab_pin.sym} 2720 490 0 1 {name=l291 lab=VSS}
C {lab_pin.sym} 2720 460 0 1 {name=l292 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 320 0 0 {name=Mtailthreshold1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 320 0 0 {name=l294 lab=CLK}
C {lab_pin.sym} 2720 290 0 1 {name=l295 lab=thresholdtail1}
C {lab_pin.sym} 2720 350 0 1 {name=l296 lab=VSS}
C {lab_pin.sym} 2720 320 0 1 {name=l297 lab=VSS}
T {buffers} 2000 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 700 0 0 {name=Mbufferpp1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 700 0 0 {name=l300 lab=outp1}
C {lab_pin.sym} 2020 730 0 1 {name=l301 lab=bufferp1}
C {lab_pin.sym} 2020 670 0 1 {name=l302 lab=VDD}
C {lab_pin.sym} 2020 700 0 1 {name=l303 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 840 0 0 {name=Mbufferpn1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 840 0 0 {name=l305 lab=outp1}
C {lab_pin.sym} 2020 810 0 1 {name=l306 lab=bufferp1}
C {lab_pin.sym} 2020 870 0 1 {name=l307 lab=VSS}
C {lab_pin.sym} 2020 840 0 1 {name=l308 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 700 0 0 {name=Mdriverpp1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 700 0 0 {name=l310 lab=bufferp1}
C {lab_pin.sym} 2320 730 0 1 {name=l311 lab=setbar1}
C {lab_pin.sym} 2320 670 0 1 {name=l312 lab=VDD}
C {lab_pin.sym} 2320 700 0 1 {name=l313 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 840 0 0 {name=Mdriverpn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 840 0 0 {name=l315 lab=bufferp1}
C {lab_pin.sym} 2320 810 0 1 {name=l316 lab=setbar1}
C {lab_pin.sym} 2320 870 0 1 {name=l317 lab=VSS}
C {lab_pin.sym} 2320 840 0 1 {name=l318 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 700 0 0 {name=Mbuffernp1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 700 0 0 {name=l320 lab=outn1}
C {lab_pin.sym} 2720 730 0 1 {name=l321 lab=buffern1}
C {lab_pin.sym} 2720 670 0 1 {name=l322 lab=VDD}
C {lab_pin.sym} 2720 700 0 1 {name=l323 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 840 0 0 {name=Mbuffernn1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 840 0 0 {name=l325 lab=outn1}
C {lab_pin.sym} 2720 810 0 1 {name=l326 lab=buffern1}
C {lab_pin.sym} 2720 870 0 1 {name=l327 lab=VSS}
C {lab_pin.sym} 2720 840 0 1 {name=l328 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 700 0 0 {name=Mdrivernp1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 700 0 0 {name=l330 lab=buffern1}
C {lab_pin.sym} 3020 730 0 1 {name=l331 lab=resetbar1}
C {lab_pin.sym} 3020 670 0 1 {name=l332 lab=VDD}
C {lab_pin.sym} 3020 700 0 1 {name=l333 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 840 0 0 {name=Mdrivernn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 840 0 0 {name=l335 lab=buffern1}
C {lab_pin.sym} 3020 810 0 1 {name=l336 lab=resetbar1}
C {lab_pin.sym} 3020 870 0 1 {name=l337 lab=VSS}
C {lab_pin.sym} 3020 840 0 1 {name=l338 lab=VSS}
T {output latch} 2000 940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1020 0 0 {name=Msetp1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1020 0 0 {name=l341 lab=setbar1}
C {lab_pin.sym} 2020 1050 0 1 {name=l342 lab=Q1}
C {lab_pin.sym} 2020 990 0 1 {name=l343 lab=VDD}
C {lab_pin.sym} 2020 1020 0 1 {name=l344 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1020 0 0 {name=Mholdp1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 1020 0 0 {name=l346 lab=qbar1}
C {lab_pin.sym} 2320 1050 0 1 {name=l347 lab=Q1}
C {lab_pin.sym} 2320 990 0 1 {name=l348 lab=VDD}
C {lab_pin.sym} 2320 1020 0 1 {name=l349 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1160 0 0 {name=Mholdn1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1160 0 0 {name=l351 lab=qbar1}
C {lab_pin.sym} 2020 1130 0 1 {name=l352 lab=Q1}
C {lab_pin.sym} 2020 1190 0 1 {name=l353 lab=stackp1}
C {lab_pin.sym} 2020 1160 0 1 {name=l354 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1300 0 0 {name=Msetn1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1300 0 0 {name=l356 lab=setbar1}
C {lab_pin.sym} 2020 1270 0 1 {name=l357 lab=stackp1}
C {lab_pin.sym} 2020 1330 0 1 {name=l358 lab=VSS}
C {lab_pin.sym} 2020 1300 0 1 {name=l359 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1020 0 0 {name=Mresetp1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 1020 0 0 {name=l361 lab=resetbar1}
C {lab_pin.sym} 2720 1050 0 1 {name=l362 lab=qbar1}
C {lab_pin.sym} 2720 990 0 1 {name=l363 lab=VDD}
C {lab_pin.sym} 2720 1020 0 1 {name=l364 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1020 0 0 {name=Mholdbp1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 1020 0 0 {name=l366 lab=Q1}
C {lab_pin.sym} 3020 1050 0 1 {name=l367 lab=qbar1}
C {lab_pin.sym} 3020 990 0 1 {name=l368 lab=VDD}
C {lab_pin.sym} 3020 1020 0 1 {name=l369 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1160 0 0 {name=Mholdbn1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 1160 0 0 {name=l371 lab=Q1}
C {lab_pin.sym} 2720 1130 0 1 {name=l372 lab=qbar1}
C {lab_pin.sym} 2720 1190 0 1 {name=l373 lab=stackn1}
C {lab_pin.sym} 2720 1160 0 1 {name=l374 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1300 0 0 {name=Mresetn1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 1300 0 0 {name=l376 lab=resetbar1}
C {lab_pin.sym} 2720 1270 0 1 {name=l377 lab=stackn1}
C {lab_pin.sym} 2720 1330 0 1 {name=l378 lab=VSS}
C {lab_pin.sym} 2720 1300 0 1 {name=l379 lab=VSS}
T {slicer 2} 3400 -720 0 0 0.4 0.4 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -420 0 0 {name=Mprechargeintp2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 -420 0 0 {name=l393 lab=CLK}
C {lab_pin.sym} 3420 -390 0 1 {name=l394 lab=intp2}
C {lab_pin.sym} 3420 -450 0 1 {name=l395 lab=VDD}
C {lab_pin.sym} 3420 -420 0 1 {name=l396 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -420 0 0 {name=Mprechargeintn2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
T {input pairs} 3400 110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 180 0 0 {name=Mdatap2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 180 0 0 {name=l425 lab=INP}
C {lab_pin.sym} 3420 150 0 1 {name=l426 lab=intp2}
C {lab_pin.sym} 3420 210 0 1 {name=l427 lab=datatail2}
C {lab_pin.sym} 3420 180 0 1 {name=l428 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 180 0 0 {name=Mdatan2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 180 0 0 {name=l430 lab=INN}
C {lab_pin.sym} 3720 150 0 1 {name=l431 lab=intn2}
C {lab_pin.sym} 3720 210 0 1 {name=l432 lab=datatail2}
C {lab_pin.sym} 3720 180 0 1 {name=l433 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 180 0 0 {name=Mvmid2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 180 0 0 {name=l435 lab=VMID2}
C {lab_pin.sym} 4120 150 0 1 {name=l436 lab=intp2}
C {lab_pin.sym} 4120 210 0 1 {name=l437 lab=thresholdtail2}
C {lab_pin.sym} 4120 180 0 1 {name=l438 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 180 0 0 {name=Mvth2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 180 0 0 {name=l440 lab=VTH2}
C {lab_pin.sym} 4420 150 0 1 {name=l441 lab=intn2}
C {lab_pin.sym} 4420 210 0 1 {name=l442 lab=thresholdtail2}
C {lab_pin.sym} 4420 180 0 1 {name=l443 lab=VSS}
T {tails} 3400 250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 320 0 0 {name=Mtaildata2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 320 0 0 {name=l446 lab=CLK}
C {lab_pin.sym} 3420 290 0 1 {name=l447 lab=datatail2}
C {lab_pin.sym} 3420 350 0 1 {name=l448 lab=datafoot2}
C {lab_pin.sym} 3420 320 0 1 {name=l449 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 320 0 0 {name=Mtailthreshold2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 320 0 0 {name=l451 lab=CLK}
C {lab_pin.sym} 4120 290 0 1 {name=l452 lab=thresholdtail2}
C {lab_pin.sym} 4120 350 0 1 {name=l453 lab=thresholdfoot2}
C {lab_pin.sym} 4120 320 0 1 {name=l454 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 460 0 0 {name=Msourcedata2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 460 0 0 {name=l456 lab=VBIAS}
C {lab_pin.sym} 3420 430 0 1 {name=l457 lab=datafoot2}
C {lab_pin.sym} 3420 490 0 1 {name=l458 lab=VSS}
C {lab_pin.sym} 3420 460 0 1 {name=l459 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 460 0 0 {name=Msourcethreshold2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 460 0 0 {name=l461 lab=VBIAS}
C {lab_pin.sym} 4120 430 0 1 {name=l462 lab=thresholdfoot2}
C {lab_pin.sym} 4120 490 0 1 {name=l463 lab=VSS}
C {lab_pin.sym} 4120 460 0 1 {name=l464 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 320 0 0 {name=Mtailthreshold2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 320 0 0 {name=l466 lab=CLK}
C {lab_pin.sym} 4120 290 0 1 {name=l467 lab=thresholdtail2}
C {lab_pin.sym} 4120 350 0 1 {name=l468 lab=VSS}
C {lab_pin.sym} 4120 320 0 1 {name=l469 lab=VSS}
T {buffers} 3400 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 700 0 0 {name=Mbufferpp2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 700 0 0 {name=l472 lab=outp2}
C {lab_pin.sym} 3420 730 0 1 {name=l473 lab=bufferp2}
C {lab_pin.sym} 3420 670 0 1 {name=l474 lab=VDD}
C {lab_pin.sym} 3420 700 0 1 {name=l475 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 840 0 0 {name=Mbufferpn2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 840 0 0 {name=l477 lab=outp2}
C {lab_pin.sym} 3420 810 0 1 {name=l478 lab=bufferp2}
C {lab_pin.sym} 3420 870 0 1 {name=l479 lab=VSS}
C {lab_pin.sym} 3420 840 0 1 {name=l480 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 700 0 0 {name=Mdriverpp2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 700 0 0 {name=l482 lab=bufferp2}
C {lab_pin.sym} 3720 730 0 1 {name=l483 lab=setbar2}
C {lab_pin.sym} 3720 670 0 1 {name=l484 lab=VDD}
C {lab_pin.sym} 3720 700 0 1 {name=l485 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 840 0 0 {name=Mdriverpn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 840 0 0 {name=l487 lab=bufferp2}
C {lab_pin.sym} 3720 810 0 1 {name=l488 lab=setbar2}
C {lab_pin.sym} 3720 870 0 1 {name=l489 lab=VSS}
C {lab_pin.sym} 3720 840 0 1 {name=l490 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 700 0 0 {name=Mbuffernp2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4080 700 0 0 {name=l492 lab=outn2}
C {lab_pin.sym} 4120 730 0 1 {name=l493 lab=buffern2}
C {lab_pin.sym} 4120 670 0 1 {name=l494 lab=VDD}
C {lab_pin.sym} 4120 700 0 1 {name=l495 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 840 0 0 {name=Mbuffernn2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 840 0 0 {name=l497 lab=outn2}
C {lab_pin.sym} 4120 810 0 1 {name=l498 lab=buffern2}
C {lab_pin.sym} 4120 870 0 1 {name=l499 lab=VSS}
C {lab_pin.sym} 4120 840 0 1 {name=l500 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 700 0 0 {name=Mdrivernp2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4380 700 0 0 {name=l502 lab=buffern2}
C {lab_pin.sym} 4420 730 0 1 {name=l503 lab=resetbar2}
C {lab_pin.sym} 4420 670 0 1 {name=l504 lab=VDD}
C {lab_pin.sym} 4420 700 0 1 {name=l505 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 840 0 0 {name=Mdrivernn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 840 0 0 {name=l507 lab=buffern2}
C {lab_pin.sym} 4420 810 0 1 {name=l508 lab=resetbar2}
C {lab_pin.sym} 4420 870 0 1 {name=l509 lab=VSS}
C {lab_pin.sym} 4420 840 0 1 {name=l510 lab=VSS}
T {output latch} 3400 940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 1020 0 0 {name=Msetp2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 1020 0 0 {name=l513 lab=setbar2}
C {lab_pin.sym} 3420 1050 0 1 {name=l514 lab=Q2}
C {lab_pin.sym} 3420 990 0 1 {name=l515 lab=VDD}
C {lab_pin.sym} 3420 1020 0 1 {name=l516 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 1020 0 0 {name=Mholdp2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 1020 0 0 {name=l518 lab=qbar2}
C {lab_pin.sym} 3720 1050 0 1 {name=l519 lab=Q2}
C {lab_pin.sym} 3720 990 0 1 {name=l520 lab=VDD}
C {lab_pin.sym} 3720 1020 0 1 {name=l521 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1160 0 0 {name=Mholdn2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 1160 0 0 {name=l523 lab=qbar2}
C {lab_pin.sym} 3420 1130 0 1 {name=l524 lab=Q2}
C {lab_pin.sym} 3420 1190 0 1 {name=l525 lab=stackp2}
C {lab_pin.sym} 3420 1160 0 1 {name=l526 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1300 0 0 {name=Msetn2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 1300 0 0 {name=l528 lab=setbar2}
C {lab_pin.sym} 3420 1270 0 1 {name=l529 lab=stackp2}
C {lab_pin.sym} 3420 1330 0 1 {name=l530 lab=VSS}
C {lab_pin.sym} 3420 1300 0 1 {name=l531 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 1020 0 0 {name=Mresetp2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4080 1020 0 0 {name=l533 lab=resetbar2}
C {lab_pin.sym} 4120 1050 0 1 {name=l534 lab=qbar2}
C {lab_pin.sym} 4120 990 0 1 {name=l535 lab=VDD}
C {lab_pin.sym} 4120 1020 0 1 {name=l536 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 1020 0 0 {name=Mholdbp2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4380 1020 0 0 {name=l538 lab=Q2}
C {lab_pin.sym} 4420 1050 0 1 {name=l539 lab=qbar2}
C {lab_pin.sym} 4420 990 0 1 {name=l540 lab=VDD}
C {lab_pin.sym} 4420 1020 0 1 {name=l541 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 1160 0 0 {name=Mholdbn2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 1160 0 0 {name=l543 lab=Q2}
C {lab_pin.sym} 4120 1130 0 1 {name=l544 lab=qbar2}
C {lab_pin.sym} 4120 1190 0 1 {name=l545 lab=stackn2}
C {lab_pin.sym} 4120 1160 0 1 {name=l546 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 1300 0 0 {name=Mresetn2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 1300 0 0 {name=l548 lab=resetbar2}
C {lab_pin.sym} 4120 1270 0 1 {name=l549 lab=stackn2}
C {lab_pin.sym} 4120 1330 0 1 {name=l550 lab=VSS}
C {lab_pin.sym} 4120 1300 0 1 {name=l551 lab=VSS}
