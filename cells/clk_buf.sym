v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -54 -86 0 0 0.3 0.3 {}
T {@name} 135 -72 0 0 0.2 0.2 {}
P 4 5 130 -60 -130 -60 -130 60 130 60 130 -60 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=CKP_IN dir=in}
L 4 -150 -40 -130 -40 {}
T {CKP_IN} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=CKN_IN dir=in}
L 4 -150 -20 -130 -20 {}
T {CKN_IN} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=EN dir=in}
L 4 -150 0 -130 0 {}
T {EN} -125 -4 0 0 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=CLK0 dir=out}
L 4 130 -40 150 -40 {}
T {CLK0} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=CLK1 dir=out}
L 4 130 -20 150 -20 {}
T {CLK1} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=CKD dir=out}
L 4 130 0 150 0 {}
T {CKD} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=VDD dir=inout}
L 7 130 20 150 20 {}
T {VDD} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=VSS dir=inout}
L 7 130 40 150 40 {}
T {VSS} 125 36 0 1 0.2 0.2 {}
