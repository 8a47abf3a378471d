v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sitcrl decoder NAND2} -300 -300 0 0 0.4 0.4 {}
C {ipin.sym} -280 -150 0 0 {name=p1 lab=A}
C {ipin.sym} -280 -120 0 0 {name=p2 lab=B}
C {opin.sym} -280 -90 0 0 {name=p3 lab=Y}
C {iopin.sym} -280 -60 0 0 {name=p4 lab=VDD}
C {iopin.sym} -280 -30 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -280 0 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=Y}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {0.7 um P, the three-finger inverter to drive} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M2 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=VDDP}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=B}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=Y}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=Y}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=A}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=N1}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=VSS}
T {stack of two at 0.6 um} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l13 lab=N1}
C {lab_pin.sym} -20 320 0 0 {name=l14 lab=B}
C {lab_pin.sym} 20 350 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 320 0 1 {name=l16 lab=VSS}
