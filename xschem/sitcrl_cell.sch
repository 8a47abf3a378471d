v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sitcrl ratio-less 12T cell} -400 -360 0 0 0.5 0.5 {}
C {iopin.sym} -340 -160 0 0 {name=p1 lab=WBL}
C {opin.sym} -340 -120 0 0 {name=p2 lab=RBL}
C {ipin.sym} -340 -80 0 0 {name=p3 lab=WWL}
C {ipin.sym} -340 -40 0 0 {name=p4 lab=WWLB}
C {ipin.sym} -340 0 0 0 {name=p5 lab=RWL}
C {ipin.sym} -340 40 0 0 {name=p6 lab=RWLB}
C {iopin.sym} -340 80 0 0 {name=p7 lab=VDD}
C {iopin.sym} -340 120 0 0 {name=p8 lab=VSS}

T {write transfer gate} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=WBL}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=WWL}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=X}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VSS}
T {minimum, loop is open while written} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=MP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=WBL}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=WWLB}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=X}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=VDD}
T {minimum, passes the high level} 60 40 0 0 0.2 0.2 {}

T {latch inverter X to Y} 300 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=X}
C {lab_pin.sym} 320 -70 0 0 {name=l11 lab=Y}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=VDD}
T {minimum, drives four gates} 360 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 280 60 0 0 {name=l14 lab=X}
C {lab_pin.sym} 320 90 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 60 0 0 {name=l16 lab=VSS}
T {minimum, drives four gates} 360 40 0 0 0.2 0.2 {}

T {loop tri-state inverter Y to X, on while WWL = 0} 600 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -260 0 0 {name=MP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -290 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 580 -260 0 0 {name=l18 lab=Y}
C {lab_pin.sym} 620 -230 0 0 {name=l19 lab=LP}
C {lab_pin.sym} 620 -260 0 0 {name=l20 lab=VDD}
T {minimum, only holds X} 660 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l21 lab=LP}
C {lab_pin.sym} 580 -100 0 0 {name=l22 lab=WWL}
C {lab_pin.sym} 620 -70 0 0 {name=l23 lab=X}
C {lab_pin.sym} 620 -100 0 0 {name=l24 lab=VDD}
T {minimum, enable beside X} 660 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l25 lab=X}
C {lab_pin.sym} 580 60 0 0 {name=l26 lab=WWLB}
C {lab_pin.sym} 620 90 0 0 {name=l27 lab=LN}
C {lab_pin.sym} 620 60 0 0 {name=l28 lab=VSS}
T {minimum, enable beside X} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 0 {name=l29 lab=LN}
C {lab_pin.sym} 580 220 0 0 {name=l30 lab=Y}
C {lab_pin.sym} 620 250 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 220 0 0 {name=l32 lab=VSS}
T {minimum, only holds X} 660 200 0 0 0.2 0.2 {}

T {read tri-state inverter Y to RBL, on while RWL = 1} 1000 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -260 0 0 {name=MP5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -290 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 980 -260 0 0 {name=l34 lab=Y}
C {lab_pin.sym} 1020 -230 0 0 {name=l35 lab=RP}
C {lab_pin.sym} 1020 -260 0 0 {name=l36 lab=VDD}
T {minimum, sets the read current,
keeper is sized against it} 1060 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MP6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l37 lab=RP}
C {lab_pin.sym} 980 -100 0 0 {name=l38 lab=RWLB}
C {lab_pin.sym} 1020 -70 0 0 {name=l39 lab=RBL}
C {lab_pin.sym} 1020 -100 0 0 {name=l40 lab=VDD}
T {minimum, enable beside RBL} 1060 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l41 lab=RBL}
C {lab_pin.sym} 980 60 0 0 {name=l42 lab=RWL}
C {lab_pin.sym} 1020 90 0 0 {name=l43 lab=RN}
C {lab_pin.sym} 1020 60 0 0 {name=l44 lab=VSS}
T {minimum, enable beside RBL} 1060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 220 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 190 0 0 {name=l45 lab=RN}
C {lab_pin.sym} 980 220 0 0 {name=l46 lab=Y}
C {lab_pin.sym} 1020 250 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 220 0 0 {name=l48 lab=VSS}
T {minimum, sets the read current} 1060 200 0 0 0.2 0.2 {}
