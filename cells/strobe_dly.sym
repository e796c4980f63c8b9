v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -60 -6 0 0 0.3 0.3 {}
T {@name} 135 -152 0 0 0.2 0.2 {}
P 4 5 130 -140 -130 -140 -130 140 130 140 130 -140 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=CKP_IN dir=in}
L 4 -150 -120 -130 -120 {}
T {CKP_IN} -125 -124 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=CKN_IN dir=in}
L 4 -150 -90 -130 -90 {}
T {CKN_IN} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=DLY5 dir=in}
L 4 -150 -60 -130 -60 {}
T {DLY5} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=DLY4 dir=in}
L 4 -150 -30 -130 -30 {}
T {DLY4} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=DLY3 dir=in}
L 4 -150 0 -130 0 {}
T {DLY3} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=DLY2 dir=in}
L 4 -150 30 -130 30 {}
T {DLY2} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=DLY1 dir=in}
L 4 -150 60 -130 60 {}
T {DLY1} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=DLY0 dir=in}
L 4 -150 90 -130 90 {}
T {DLY0} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=HS dir=in}
L 4 -150 120 -130 120 {}
T {HS} -125 116 0 0 0.2 0.2 {}
B 5 147.5 -122.5 152.5 -117.5 {name=CKP dir=out}
L 4 130 -120 150 -120 {}
T {CKP} 125 -124 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=CKN dir=out}
L 4 130 -90 150 -90 {}
T {CKN} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=VDD dir=inout}
L 7 130 -60 150 -60 {}
T {VDD} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=VSS dir=inout}
L 7 130 -30 150 -30 {}
T {VSS} 125 -34 0 1 0.2 0.2 {}
