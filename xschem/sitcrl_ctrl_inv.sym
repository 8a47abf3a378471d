v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 30 0 40 0 {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
L 4 0 -30 0 -10 {}
L 4 0 10 0 30 {}
A 4 25 0 5 180 360 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
B 5 -12.5 -32.5 -7.5 -27.5 {name=VDD dir=inout}
B 5 -2.5 -32.5 2.5 -27.5 {name=VDDP dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=VSS dir=inout}
T {@symname} -30 34 0 0 0.2 0.2 {}
T {@name} -30 -48 0 0 0.2 0.2 {}
T {A} -38 -12 0 0 0.15 0.15 {}
T {Y} 32 -12 0 0 0.15 0.15 {}
