v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sitcrl decoder inverter} -300 -300 0 0 0.4 0.4 {}
C {ipin.sym} -280 -150 0 0 {name=p1 lab=A}
C {opin.sym} -280 -120 0 0 {name=p2 lab=Y}
C {iopin.sym} -280 -90 0 0 {name=p3 lab=VDD}
C {iopin.sym} -280 -60 0 0 {name=p4 lab=VDDP}
C {iopin.sym} -280 -30 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=Y}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {2.1 um P in three fingers of 0.7 um, the widest that fit the row} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=Y}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {1.8 um N in three fingers, eight NAND3 inputs and 50 um of line} 40 180 0 0 0.2 0.2 {}
