v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=PAD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VTT}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VDDQ}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VSS}
T {the kit bondpad model is empty, so no pad device is placed} -400 -380 0 0 0.2 0.2 {}
T {pad and strap capacitance sit in the channel end capacitor} -400 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevdd_2kv.sym} 0 -100 0 0 {name=D1 model=diodevdd_2kv m=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 1 {name=l5 lab=VDDQ}
C {lab_pin.sym} 0 -70 0 1 {name=l6 lab=PAD}
C {lab_pin.sym} -30 -100 0 0 {name=l7 lab=VSS}
T {2 kV, about 27 fF at 0.9 V} 40 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevss_2kv.sym} 0 100 0 0 {name=D2 model=diodevss_2kv m=1 spiceprefix=X}
C {lab_pin.sym} -30 100 0 0 {name=l8 lab=VDDQ}
C {lab_pin.sym} 0 70 0 1 {name=l9 lab=PAD}
C {lab_pin.sym} 0 130 0 1 {name=l10 lab=VSS}
T {2 kV, about 25 fF at 0.9 V} 40 55 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R1 w=16e-6 l=2.19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l11 lab=PAD}
C {lab_pin.sym} 300 30 0 1 {name=l12 lab=VTT}
T {40 ohm, 16 um wide for 17.5 mA at ff} 340 -45 0 0 0.2 0.2 {}
