v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sitcrl control inverter} -400 -300 0 0 0.5 0.5 {}
T {one unit; a stronger stage places several in parallel} -400 -250 0 0 0.25 0.25 {}
C {ipin.sym} -380 -160 0 0 {name=p1 lab=A}
C {opin.sym} -320 -130 0 0 {name=p2 lab=Y}
C {iopin.sym} -380 -100 0 0 {name=p3 lab=VDD}
C {iopin.sym} -380 -70 0 0 {name=p4 lab=VDDP}
C {iopin.sym} -380 -40 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {P twice N for near-equal edges} 30 -170 0 0 0.2 0.2 {}
N -20 -100 -20 20 {lab=A}
N 20 -70 20 -10 {lab=Y}
C {lab_pin.sym} -20 -40 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -40 0 1 {name=l2 lab=Y}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=VDDP}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 20 50 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 20 20 0 1 {name=l6 lab=VSS}
