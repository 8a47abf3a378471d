v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 0 -40 {}
L 4 -40 40 0 40 {}
L 4 -40 -40 -40 40 {}
A 4 0 0 40 270 180 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 50 0 60 0 {}
A 4 45 0 5 180 360 {}
L 4 -20 -60 -20 -40 {}
L 4 0 -60 0 -40 {}
L 4 -20 40 -20 60 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=B dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=C dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDDP dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=VSS dir=inout}
T {A} -36 -26 0 0 0.15 0.15 {}
T {B} -36 -6 0 0 0.15 0.15 {}
T {C} -36 14 0 0 0.15 0.15 {}
T {@name} -40 -78 0 0 0.2 0.2 {}
T {@symname} -40 64 0 0 0.15 0.15 {}
