v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sitcrl decoder NAND3} -300 -300 0 0 0.4 0.4 {}
T {A sits at the top of the stack: the enable, the last input to arrive, switches next to Y} -300 -250 0 0 0.2 0.2 {}
C {ipin.sym} -280 -150 0 0 {name=p1 lab=A}
C {ipin.sym} -280 -120 0 0 {name=p2 lab=B}
C {ipin.sym} -280 -90 0 0 {name=p3 lab=C}
C {opin.sym} -280 -60 0 0 {name=p4 lab=Y}
C {iopin.sym} -280 -30 0 0 {name=p5 lab=VDD}
C {iopin.sym} -280 0 0 0 {name=p6 lab=VDDP}
C {iopin.sym} -280 30 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=Y}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {0.3 um P, one load of the word-line driver} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=VDDP}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=B}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=Y}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=VDDP}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=C}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=Y}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=Y}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=A}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=N1}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=VSS}
T {stack of three at 0.6 um, the fall keeps up with one P} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l17 lab=N1}
C {lab_pin.sym} -20 320 0 0 {name=l18 lab=B}
C {lab_pin.sym} 20 350 0 1 {name=l19 lab=N2}
C {lab_pin.sym} 20 320 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l21 lab=N2}
C {lab_pin.sym} -20 440 0 0 {name=l22 lab=C}
C {lab_pin.sym} 20 470 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 440 0 1 {name=l24 lab=VSS}
