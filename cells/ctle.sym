v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -54 -106 0 0 0.3 0.3 {}
T {@name} 135 -92 0 0 0.2 0.2 {}
P 4 5 130 -80 -130 -80 -130 80 130 80 130 -80 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=IN dir=in}
L 4 -150 -60 -130 -60 {}
T {IN} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=VREF dir=in}
L 4 -150 -40 -130 -40 {}
T {VREF} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=BST2 dir=in}
L 4 -150 -20 -130 -20 {}
T {BST2} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=BST1 dir=in}
L 4 -150 0 -130 0 {}
T {BST1} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=BST0 dir=in}
L 4 -150 20 -130 20 {}
T {BST0} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=TRIM dir=in}
L 4 -150 40 -130 40 {}
T {TRIM} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=IBIAS dir=in}
L 4 -150 60 -130 60 {}
T {IBIAS} -125 56 0 0 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=OUTP dir=out}
L 4 130 -60 150 -60 {}
T {OUTP} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=OUTN dir=out}
L 4 130 -40 150 -40 {}
T {OUTN} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=VDD dir=inout}
L 7 130 -20 150 -20 {}
T {VDD} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=VDDQ dir=inout}
L 7 130 0 150 0 {}
T {VDDQ} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=VSS dir=inout}
L 7 130 20 150 20 {}
T {VSS} 125 16 0 1 0.2 0.2 {}
