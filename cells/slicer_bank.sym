v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -60 -6 0 0 0.3 0.3 {}
T {@name} 135 -202 0 0 0.2 0.2 {}
P 4 5 130 -190 -130 -190 -130 190 130 190 130 -190 {}
B 5 -152.5 -162.5 -147.5 -157.5 {name=INP dir=in}
L 4 -150 -160 -130 -160 {}
T {INP} -125 -164 0 0 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=INN dir=in}
L 4 -150 -120 -130 -120 {}
T {INN} -125 -124 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=VTH2 dir=in}
L 4 -150 -80 -130 -80 {}
T {VTH2} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=VTH1 dir=in}
L 4 -150 -40 -130 -40 {}
T {VTH1} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=VTH0 dir=in}
L 4 -150 0 -130 0 {}
T {VTH0} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=VMID2 dir=in}
L 4 -150 40 -130 40 {}
T {VMID2} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=VMID1 dir=in}
L 4 -150 80 -130 80 {}
T {VMID1} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=VMID0 dir=in}
L 4 -150 120 -130 120 {}
T {VMID0} -125 116 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=CLK dir=in}
L 4 -150 160 -130 160 {}
T {CLK} -125 156 0 0 0.2 0.2 {}
B 5 147.5 -162.5 152.5 -157.5 {name=Q2 dir=out}
L 4 130 -160 150 -160 {}
T {Q2} 125 -164 0 1 0.2 0.2 {}
B 5 147.5 -122.5 152.5 -117.5 {name=Q1 dir=out}
L 4 130 -120 150 -120 {}
T {Q1} 125 -124 0 1 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=Q0 dir=out}
L 4 130 -80 150 -80 {}
T {Q0} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=VDD dir=inout}
L 7 130 120 150 120 {}
T {VDD} 125 116 0 1 0.2 0.2 {}
B 5 147.5 157.5 152.5 162.5 {name=VSS dir=inout}
L 7 130 160 150 160 {}
T {VSS} 125 156 0 1 0.2 0.2 {}
