v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sitcrl control NAND2} -400 -340 0 0 0.5 0.5 {}
C {ipin.sym} -380 -200 0 0 {name=p1 lab=A}
C {ipin.sym} -380 -170 0 0 {name=p2 lab=B}
C {opin.sym} -320 -140 0 0 {name=p3 lab=Y}
C {iopin.sym} -380 -110 0 0 {name=p4 lab=VDD}
C {iopin.sym} -380 -80 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -380 -50 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -140 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series N as wide as P: the stack is two long} 30 60 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -140 0 0 {name=l1 lab=A}
C {lab_pin.sym} 140 -140 0 0 {name=l2 lab=B}
C {lab_pin.sym} -20 20 0 0 {name=l3 lab=B}
C {lab_pin.sym} -20 120 0 0 {name=l4 lab=A}
C {lab_pin.sym} 20 -170 0 0 {name=l5 lab=VDDP}
C {lab_pin.sym} 180 -170 0 0 {name=l6 lab=VDDP}
C {lab_pin.sym} 20 -140 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 180 -140 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 20 -110 0 0 {name=l9 lab=Y}
C {lab_pin.sym} 180 -110 0 0 {name=l10 lab=Y}
C {lab_pin.sym} 20 -10 0 0 {name=l11 lab=Y}
C {lab_pin.sym} 20 50 0 0 {name=l12 lab=STACK}
C {lab_pin.sym} 20 90 0 0 {name=l13 lab=STACK}
C {lab_pin.sym} 20 150 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 20 20 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l16 lab=VSS}
