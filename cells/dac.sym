v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -40 -6 0 0 0.3 0.3 {}
T {@name} 135 -92 0 0 0.2 0.2 {}
P 4 5 130 -80 -130 -80 -130 80 130 80 130 -80 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=CODE6 dir=in}
L 4 -150 -60 -130 -60 {}
T {CODE6} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=CODE5 dir=in}
L 4 -150 -40 -130 -40 {}
T {CODE5} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=CODE4 dir=in}
L 4 -150 -20 -130 -20 {}
T {CODE4} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=CODE3 dir=in}
L 4 -150 0 -130 0 {}
T {CODE3} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=CODE2 dir=in}
L 4 -150 20 -130 20 {}
T {CODE2} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=CODE1 dir=in}
L 4 -150 40 -130 40 {}
T {CODE1} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=CODE0 dir=in}
L 4 -150 60 -130 60 {}
T {CODE0} -125 56 0 0 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=VTH dir=out}
L 4 130 -60 150 -60 {}
T {VTH} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=VMID dir=out}
L 4 130 -40 150 -40 {}
T {VMID} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=VLOW dir=out}
L 4 130 -20 150 -20 {}
T {VLOW} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=VHIGH dir=out}
L 4 130 0 150 0 {}
T {VHIGH} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=VDD dir=inout}
L 7 130 20 150 20 {}
T {VDD} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=VSS dir=inout}
L 7 130 40 150 40 {}
T {VSS} 125 36 0 1 0.2 0.2 {}
