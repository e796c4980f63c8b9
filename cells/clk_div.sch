v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=CKD}
C {ipin.sym} -600 -560 0 0 {name=p2 lab=RSTB}
C {opin.sym} -600 -520 0 0 {name=p3 lab=CK500}
C {opin.sym} -600 -480 0 0 {name=p4 lab=CK250}
C {iopin.sym} -600 -440 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=VSS}
T {clock phases and reset} -260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p7 lab=clock_n}
C {lab_pin.sym} 20 -90 0 1 {name=p8 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=p9 lab=CKD}
C {lab_pin.sym} 20 -60 0 1 {name=p10 lab=VDD}
T {fast phases, ck500 delay sets the demux timing} 60 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=p11 lab=clock_n}
C {lab_pin.sym} 20 90 0 1 {name=p12 lab=VSS}
C {lab_pin.sym} -20 60 0 0 {name=p13 lab=CKD}
C {lab_pin.sym} 20 60 0 1 {name=p14 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=M3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=p15 lab=clock}
C {lab_pin.sym} 220 -90 0 1 {name=p16 lab=VDD}
C {lab_pin.sym} 180 -60 0 0 {name=p17 lab=clock_n}
C {lab_pin.sym} 220 -60 0 1 {name=p18 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=p19 lab=clock}
C {lab_pin.sym} 220 90 0 1 {name=p20 lab=VSS}
C {lab_pin.sym} 180 60 0 0 {name=p21 lab=clock_n}
C {lab_pin.sym} 220 60 0 1 {name=p22 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=p23 lab=reset}
C {lab_pin.sym} 420 -90 0 1 {name=p24 lab=VDD}
C {lab_pin.sym} 380 -60 0 0 {name=p25 lab=RSTB}
C {lab_pin.sym} 420 -60 0 1 {name=p26 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=p27 lab=reset}
C {lab_pin.sym} 420 90 0 1 {name=p28 lab=VSS}
C {lab_pin.sym} 380 60 0 0 {name=p29 lab=RSTB}
C {lab_pin.sym} 420 60 0 1 {name=p30 lab=VSS}
T {divide by 2} -260 340.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240.0 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270.0 0 1 {name=p31 lab=half_master_input_up}
C {lab_pin.sym} 20 210.0 0 1 {name=p32 lab=VDD}
C {lab_pin.sym} -20 240.0 0 0 {name=p33 lab=half_slave_n}
C {lab_pin.sym} 20 240.0 0 1 {name=p34 lab=VDD}
T {0.3/0.5 input, minimum keeper} 60 230.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320.0 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350.0 0 1 {name=p35 lab=half_master_n}
C {lab_pin.sym} 20 290.0 0 1 {name=p36 lab=half_master_input_up}
C {lab_pin.sym} -20 320.0 0 0 {name=p37 lab=clock}
C {lab_pin.sym} 20 320.0 0 1 {name=p38 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400.0 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370.0 0 1 {name=p39 lab=half_master_n}
C {lab_pin.sym} 20 430.0 0 1 {name=p40 lab=half_master_input_down}
C {lab_pin.sym} -20 400.0 0 0 {name=p41 lab=clock_n}
C {lab_pin.sym} 20 400.0 0 1 {name=p42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480.0 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450.0 0 1 {name=p43 lab=half_master_input_down}
C {lab_pin.sym} 20 510.0 0 1 {name=p44 lab=VSS}
C {lab_pin.sym} -20 480.0 0 0 {name=p45 lab=half_slave_n}
C {lab_pin.sym} 20 480.0 0 1 {name=p46 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 240.0 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270.0 0 1 {name=p47 lab=half_master_forward_up}
C {lab_pin.sym} 220 210.0 0 1 {name=p48 lab=VDD}
C {lab_pin.sym} 180 240.0 0 0 {name=p49 lab=reset}
C {lab_pin.sym} 220 240.0 0 1 {name=p50 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320.0 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 350.0 0 1 {name=p51 lab=half_master}
C {lab_pin.sym} 220 290.0 0 1 {name=p52 lab=half_master_forward_up}
C {lab_pin.sym} 180 320.0 0 0 {name=p53 lab=half_master_n}
C {lab_pin.sym} 220 320.0 0 1 {name=p54 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400.0 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370.0 0 1 {name=p55 lab=half_master}
C {lab_pin.sym} 220 430.0 0 1 {name=p56 lab=VSS}
C {lab_pin.sym} 180 400.0 0 0 {name=p57 lab=half_master_n}
C {lab_pin.sym} 220 400.0 0 1 {name=p58 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400.0 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370.0 0 1 {name=p59 lab=half_master}
C {lab_pin.sym} 420 430.0 0 1 {name=p60 lab=VSS}
C {lab_pin.sym} 380 400.0 0 0 {name=p61 lab=reset}
C {lab_pin.sym} 420 400.0 0 1 {name=p62 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 240.0 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270.0 0 1 {name=p63 lab=half_master_keep_up}
C {lab_pin.sym} 620 210.0 0 1 {name=p64 lab=VDD}
C {lab_pin.sym} 580 240.0 0 0 {name=p65 lab=half_master}
C {lab_pin.sym} 620 240.0 0 1 {name=p66 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 320.0 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 350.0 0 1 {name=p67 lab=half_master_n}
C {lab_pin.sym} 620 290.0 0 1 {name=p68 lab=half_master_keep_up}
C {lab_pin.sym} 580 320.0 0 0 {name=p69 lab=clock_n}
C {lab_pin.sym} 620 320.0 0 1 {name=p70 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400.0 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370.0 0 1 {name=p71 lab=half_master_n}
C {lab_pin.sym} 620 430.0 0 1 {name=p72 lab=half_master_keep_down}
C {lab_pin.sym} 580 400.0 0 0 {name=p73 lab=clock}
C {lab_pin.sym} 620 400.0 0 1 {name=p74 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 480.0 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 450.0 0 1 {name=p75 lab=half_master_keep_down}
C {lab_pin.sym} 620 510.0 0 1 {name=p76 lab=VSS}
C {lab_pin.sym} 580 480.0 0 0 {name=p77 lab=half_master}
C {lab_pin.sym} 620 480.0 0 1 {name=p78 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 240.0 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270.0 0 1 {name=p79 lab=half_slave_input_up}
C {lab_pin.sym} 820 210.0 0 1 {name=p80 lab=VDD}
C {lab_pin.sym} 780 240.0 0 0 {name=p81 lab=half_master}
C {lab_pin.sym} 820 240.0 0 1 {name=p82 lab=VDD}
T {0.6/1.0 input drives the output inverter} 860 230.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320.0 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 350.0 0 1 {name=p83 lab=half_slave_n}
C {lab_pin.sym} 820 290.0 0 1 {name=p84 lab=half_slave_input_up}
C {lab_pin.sym} 780 320.0 0 0 {name=p85 lab=clock_n}
C {lab_pin.sym} 820 320.0 0 1 {name=p86 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400.0 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370.0 0 1 {name=p87 lab=half_slave_n}
C {lab_pin.sym} 820 430.0 0 1 {name=p88 lab=half_slave_input_down}
C {lab_pin.sym} 780 400.0 0 0 {name=p89 lab=clock}
C {lab_pin.sym} 820 400.0 0 1 {name=p90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 480.0 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 450.0 0 1 {name=p91 lab=half_slave_input_down}
C {lab_pin.sym} 820 510.0 0 1 {name=p92 lab=VSS}
C {lab_pin.sym} 780 480.0 0 0 {name=p93 lab=half_master}
C {lab_pin.sym} 820 480.0 0 1 {name=p94 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 240.0 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270.0 0 1 {name=p95 lab=half_slave_forward_up}
C {lab_pin.sym} 1020 210.0 0 1 {name=p96 lab=VDD}
C {lab_pin.sym} 980 240.0 0 0 {name=p97 lab=reset}
C {lab_pin.sym} 1020 240.0 0 1 {name=p98 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 320.0 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 350.0 0 1 {name=p99 lab=half_slave}
C {lab_pin.sym} 1020 290.0 0 1 {name=p100 lab=half_slave_forward_up}
C {lab_pin.sym} 980 320.0 0 0 {name=p101 lab=half_slave_n}
C {lab_pin.sym} 1020 320.0 0 1 {name=p102 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400.0 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370.0 0 1 {name=p103 lab=half_slave}
C {lab_pin.sym} 1020 430.0 0 1 {name=p104 lab=VSS}
C {lab_pin.sym} 980 400.0 0 0 {name=p105 lab=half_slave_n}
C {lab_pin.sym} 1020 400.0 0 1 {name=p106 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400.0 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370.0 0 1 {name=p107 lab=half_slave}
C {lab_pin.sym} 1220 430.0 0 1 {name=p108 lab=VSS}
C {lab_pin.sym} 1180 400.0 0 0 {name=p109 lab=reset}
C {lab_pin.sym} 1220 400.0 0 1 {name=p110 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 240.0 0 0 {name=M27 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 270.0 0 1 {name=p111 lab=half_slave_keep_up}
C {lab_pin.sym} 1420 210.0 0 1 {name=p112 lab=VDD}
C {lab_pin.sym} 1380 240.0 0 0 {name=p113 lab=half_slave}
C {lab_pin.sym} 1420 240.0 0 1 {name=p114 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 320.0 0 0 {name=M28 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 350.0 0 1 {name=p115 lab=half_slave_n}
C {lab_pin.sym} 1420 290.0 0 1 {name=p116 lab=half_slave_keep_up}
C {lab_pin.sym} 1380 320.0 0 0 {name=p117 lab=clock}
C {lab_pin.sym} 1420 320.0 0 1 {name=p118 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400.0 0 0 {name=M29 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370.0 0 1 {name=p119 lab=half_slave_n}
C {lab_pin.sym} 1420 430.0 0 1 {name=p120 lab=half_slave_keep_down}
C {lab_pin.sym} 1380 400.0 0 0 {name=p121 lab=clock_n}
C {lab_pin.sym} 1420 400.0 0 1 {name=p122 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 480.0 0 0 {name=M30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 450.0 0 1 {name=p123 lab=half_slave_keep_down}
C {lab_pin.sym} 1420 510.0 0 1 {name=p124 lab=VSS}
C {lab_pin.sym} 1380 480.0 0 0 {name=p125 lab=half_slave}
C {lab_pin.sym} 1420 480.0 0 1 {name=p126 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300.0 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330.0 0 1 {name=p127 lab=half_slave_n}
C {lab_pin.sym} 1620 270.0 0 1 {name=p128 lab=VDD}
C {lab_pin.sym} 1580 300.0 0 0 {name=p129 lab=RSTB}
C {lab_pin.sym} 1620 300.0 0 1 {name=p130 lab=VDD}
T {direct clear, fast in either clock phase} 1660 290.0 0 0 0.2 0.2 {}
T {divide by 4, toggles when half is high} -260 700.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780.0 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750.0 0 1 {name=p131 lab=quarter_next}
C {lab_pin.sym} 20 810.0 0 1 {name=p132 lab=quarter_slave_n}
C {lab_pin.sym} -20 780.0 0 0 {name=p133 lab=half_slave}
C {lab_pin.sym} 20 780.0 0 1 {name=p134 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660.0 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690.0 0 1 {name=p135 lab=quarter_next}
C {lab_pin.sym} 20 630.0 0 1 {name=p136 lab=quarter_slave_n}
C {lab_pin.sym} -20 660.0 0 0 {name=p137 lab=half_slave_n}
C {lab_pin.sym} 20 660.0 0 1 {name=p138 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 780.0 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 750.0 0 1 {name=p139 lab=quarter_next}
C {lab_pin.sym} 220 810.0 0 1 {name=p140 lab=quarter_slave}
C {lab_pin.sym} 180 780.0 0 0 {name=p141 lab=half_slave_n}
C {lab_pin.sym} 220 780.0 0 1 {name=p142 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 660.0 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 690.0 0 1 {name=p143 lab=quarter_next}
C {lab_pin.sym} 220 630.0 0 1 {name=p144 lab=quarter_slave}
C {lab_pin.sym} 180 660.0 0 0 {name=p145 lab=half_slave}
C {lab_pin.sym} 220 660.0 0 1 {name=p146 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600.0 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630.0 0 1 {name=p147 lab=quarter_master_input_up}
C {lab_pin.sym} 420 570.0 0 1 {name=p148 lab=VDD}
C {lab_pin.sym} 380 600.0 0 0 {name=p149 lab=quarter_next}
C {lab_pin.sym} 420 600.0 0 1 {name=p150 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 680.0 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 710.0 0 1 {name=p151 lab=quarter_master_n}
C {lab_pin.sym} 420 650.0 0 1 {name=p152 lab=quarter_master_input_up}
C {lab_pin.sym} 380 680.0 0 0 {name=p153 lab=clock}
C {lab_pin.sym} 420 680.0 0 1 {name=p154 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 760.0 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 730.0 0 1 {name=p155 lab=quarter_master_n}
C {lab_pin.sym} 420 790.0 0 1 {name=p156 lab=quarter_master_input_down}
C {lab_pin.sym} 380 760.0 0 0 {name=p157 lab=clock_n}
C {lab_pin.sym} 420 760.0 0 1 {name=p158 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 840.0 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 810.0 0 1 {name=p159 lab=quarter_master_input_down}
C {lab_pin.sym} 420 870.0 0 1 {name=p160 lab=VSS}
C {lab_pin.sym} 380 840.0 0 0 {name=p161 lab=quarter_next}
C {lab_pin.sym} 420 840.0 0 1 {name=p162 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600.0 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630.0 0 1 {name=p163 lab=quarter_master_forward_up}
C {lab_pin.sym} 620 570.0 0 1 {name=p164 lab=VDD}
C {lab_pin.sym} 580 600.0 0 0 {name=p165 lab=reset}
C {lab_pin.sym} 620 600.0 0 1 {name=p166 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 680.0 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 710.0 0 1 {name=p167 lab=quarter_master}
C {lab_pin.sym} 620 650.0 0 1 {name=p168 lab=quarter_master_forward_up}
C {lab_pin.sym} 580 680.0 0 0 {name=p169 lab=quarter_master_n}
C {lab_pin.sym} 620 680.0 0 1 {name=p170 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 760.0 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 730.0 0 1 {name=p171 lab=quarter_master}
C {lab_pin.sym} 620 790.0 0 1 {name=p172 lab=VSS}
C {lab_pin.sym} 580 760.0 0 0 {name=p173 lab=quarter_master_n}
C {lab_pin.sym} 620 760.0 0 1 {name=p174 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 760.0 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 730.0 0 1 {name=p175 lab=quarter_master}
C {lab_pin.sym} 820 790.0 0 1 {name=p176 lab=VSS}
C {lab_pin.sym} 780 760.0 0 0 {name=p177 lab=reset}
C {lab_pin.sym} 820 760.0 0 1 {name=p178 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600.0 0 0 {name=M44 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 630.0 0 1 {name=p179 lab=quarter_master_keep_up}
C {lab_pin.sym} 1020 570.0 0 1 {name=p180 lab=VDD}
C {lab_pin.sym} 980 600.0 0 0 {name=p181 lab=quarter_master}
C {lab_pin.sym} 1020 600.0 0 1 {name=p182 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 680.0 0 0 {name=M45 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 710.0 0 1 {name=p183 lab=quarter_master_n}
C {lab_pin.sym} 1020 650.0 0 1 {name=p184 lab=quarter_master_keep_up}
C {lab_pin.sym} 980 680.0 0 0 {name=p185 lab=clock_n}
C {lab_pin.sym} 1020 680.0 0 1 {name=p186 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 760.0 0 0 {name=M46 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 730.0 0 1 {name=p187 lab=quarter_master_n}
C {lab_pin.sym} 1020 790.0 0 1 {name=p188 lab=quarter_master_keep_down}
C {lab_pin.sym} 980 760.0 0 0 {name=p189 lab=clock}
C {lab_pin.sym} 1020 760.0 0 1 {name=p190 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 840.0 0 0 {name=M47 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 810.0 0 1 {name=p191 lab=quarter_master_keep_down}
C {lab_pin.sym} 1020 870.0 0 1 {name=p192 lab=VSS}
C {lab_pin.sym} 980 840.0 0 0 {name=p193 lab=quarter_master}
C {lab_pin.sym} 1020 840.0 0 1 {name=p194 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600.0 0 0 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630.0 0 1 {name=p195 lab=quarter_slave_input_up}
C {lab_pin.sym} 1220 570.0 0 1 {name=p196 lab=VDD}
C {lab_pin.sym} 1180 600.0 0 0 {name=p197 lab=quarter_master}
C {lab_pin.sym} 1220 600.0 0 1 {name=p198 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 680.0 0 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 710.0 0 1 {name=p199 lab=quarter_slave_n}
C {lab_pin.sym} 1220 650.0 0 1 {name=p200 lab=quarter_slave_input_up}
C {lab_pin.sym} 1180 680.0 0 0 {name=p201 lab=clock_n}
C {lab_pin.sym} 1220 680.0 0 1 {name=p202 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 760.0 0 0 {name=M50 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 730.0 0 1 {name=p203 lab=quarter_slave_n}
C {lab_pin.sym} 1220 790.0 0 1 {name=p204 lab=quarter_slave_input_down}
C {lab_pin.sym} 1180 760.0 0 0 {name=p205 lab=clock}
C {lab_pin.sym} 1220 760.0 0 1 {name=p206 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 840.0 0 0 {name=M51 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 810.0 0 1 {name=p207 lab=quarter_slave_input_down}
C {lab_pin.sym} 1220 870.0 0 1 {name=p208 lab=VSS}
C {lab_pin.sym} 1180 840.0 0 0 {name=p209 lab=quarter_master}
C {lab_pin.sym} 1220 840.0 0 1 {name=p210 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600.0 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 630.0 0 1 {name=p211 lab=quarter_slave_forward_up}
C {lab_pin.sym} 1420 570.0 0 1 {name=p212 lab=VDD}
C {lab_pin.sym} 1380 600.0 0 0 {name=p213 lab=reset}
C {lab_pin.sym} 1420 600.0 0 1 {name=p214 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 680.0 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 710.0 0 1 {name=p215 lab=quarter_slave}
C {lab_pin.sym} 1420 650.0 0 1 {name=p216 lab=quarter_slave_forward_up}
C {lab_pin.sym} 1380 680.0 0 0 {name=p217 lab=quarter_slave_n}
C {lab_pin.sym} 1420 680.0 0 1 {name=p218 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 760.0 0 0 {name=M54 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 730.0 0 1 {name=p219 lab=quarter_slave}
C {lab_pin.sym} 1420 790.0 0 1 {name=p220 lab=VSS}
C {lab_pin.sym} 1380 760.0 0 0 {name=p221 lab=quarter_slave_n}
C {lab_pin.sym} 1420 760.0 0 1 {name=p222 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 760.0 0 0 {name=M55 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 730.0 0 1 {name=p223 lab=quarter_slave}
C {lab_pin.sym} 1620 790.0 0 1 {name=p224 lab=VSS}
C {lab_pin.sym} 1580 760.0 0 0 {name=p225 lab=reset}
C {lab_pin.sym} 1620 760.0 0 1 {name=p226 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600.0 0 0 {name=M56 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630.0 0 1 {name=p227 lab=quarter_slave_keep_up}
C {lab_pin.sym} 1820 570.0 0 1 {name=p228 lab=VDD}
C {lab_pin.sym} 1780 600.0 0 0 {name=p229 lab=quarter_slave}
C {lab_pin.sym} 1820 600.0 0 1 {name=p230 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 680.0 0 0 {name=M57 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 710.0 0 1 {name=p231 lab=quarter_slave_n}
C {lab_pin.sym} 1820 650.0 0 1 {name=p232 lab=quarter_slave_keep_up}
C {lab_pin.sym} 1780 680.0 0 0 {name=p233 lab=clock}
C {lab_pin.sym} 1820 680.0 0 1 {name=p234 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 760.0 0 0 {name=M58 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 730.0 0 1 {name=p235 lab=quarter_slave_n}
C {lab_pin.sym} 1820 790.0 0 1 {name=p236 lab=quarter_slave_keep_down}
C {lab_pin.sym} 1780 760.0 0 0 {name=p237 lab=clock_n}
C {lab_pin.sym} 1820 760.0 0 1 {name=p238 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 840.0 0 0 {name=M59 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 810.0 0 1 {name=p239 lab=quarter_slave_keep_down}
C {lab_pin.sym} 1820 870.0 0 1 {name=p240 lab=VSS}
C {lab_pin.sym} 1780 840.0 0 0 {name=p241 lab=quarter_slave}
C {lab_pin.sym} 1820 840.0 0 1 {name=p242 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 660.0 0 0 {name=M60 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 690.0 0 1 {name=p243 lab=quarter_slave_n}
C {lab_pin.sym} 2020 630.0 0 1 {name=p244 lab=VDD}
C {lab_pin.sym} 1980 660.0 0 0 {name=p245 lab=RSTB}
C {lab_pin.sym} 2020 660.0 0 1 {name=p246 lab=VDD}
T {output drivers} -260 1060.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1020.0 0 0 {name=M61 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1050.0 0 1 {name=p247 lab=CK500}
C {lab_pin.sym} 20 990.0 0 1 {name=p248 lab=VDD}
C {lab_pin.sym} -20 1020.0 0 0 {name=p249 lab=half_slave_n}
C {lab_pin.sym} 20 1020.0 0 1 {name=p250 lab=VDD}
T {one stage from the storage node, six demuxes plus route} 60 1010.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1140.0 0 0 {name=M62 l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1110.0 0 1 {name=p251 lab=CK500}
C {lab_pin.sym} 20 1170.0 0 1 {name=p252 lab=VSS}
C {lab_pin.sym} -20 1140.0 0 0 {name=p253 lab=half_slave_n}
C {lab_pin.sym} 20 1140.0 0 1 {name=p254 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1020.0 0 0 {name=M63 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1050.0 0 1 {name=p255 lab=CK250}
C {lab_pin.sym} 220 990.0 0 1 {name=p256 lab=VDD}
C {lab_pin.sym} 180 1020.0 0 0 {name=p257 lab=quarter_slave_n}
C {lab_pin.sym} 220 1020.0 0 1 {name=p258 lab=VDD}
T {same driver keeps ck500 and ck250 aligned} 260 1010.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1140.0 0 0 {name=M64 l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1110.0 0 1 {name=p259 lab=CK250}
C {lab_pin.sym} 220 1170.0 0 1 {name=p260 lab=VSS}
C {lab_pin.sym} 180 1140.0 0 0 {name=p261 lab=quarter_slave_n}
C {lab_pin.sym} 220 1140.0 0 1 {name=p262 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 1080.0 0 0 {name=C1 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 500 1050.0 0 1 {name=p263 lab=CK500}
C {lab_pin.sym} 500 1110.0 0 1 {name=p264 lab=VSS}
T {route to six demuxes} 540 1070.0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 1080.0 0 0 {name=C2 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 700 1050.0 0 1 {name=p265 lab=CK250}
C {lab_pin.sym} 700 1110.0 0 1 {name=p266 lab=VSS}
T {rstb low clears both stages, the first ckd rise after release raises ck500, the second raises ck250} -260 1340.0 0 0 0.2 0.2 {}
