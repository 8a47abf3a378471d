v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sitcrl column periphery} -400 -420 0 0 0.5 0.5 {}
C {iopin.sym} -340 -200 0 0 {name=p1 lab=RBL}
C {opin.sym} -340 -160 0 0 {name=p2 lab=WBL}
C {ipin.sym} -340 -120 0 0 {name=p3 lab=D}
C {ipin.sym} -340 -80 0 0 {name=p4 lab=M}
C {ipin.sym} -340 -40 0 0 {name=p5 lab=LBE}
C {ipin.sym} -340 0 0 0 {name=p6 lab=READY_N}
C {opin.sym} -340 40 0 0 {name=p7 lab=Q}
C {iopin.sym} -340 80 0 0 {name=p8 lab=VDD}
C {iopin.sym} -340 120 0 0 {name=p9 lab=VDDP}
C {iopin.sym} -340 160 0 0 {name=p10 lab=VSS}

T {sense inverter RBL to SO} 0 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=RBL}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=SO}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
T {narrow against MN1, trip below mid-rail
favours the weaker cell pull-up} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=SO}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=RBL}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=VSS}
T {wide, trip near 0.45 VDD,
drives 20 fF of keeper gate} 60 40 0 0 0.2 0.2 {}

T {keeper SO to RBL} 300 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l9 lab=VDDP}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=SO}
C {lab_pin.sym} 320 -70 0 0 {name=l11 lab=RBL}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=VDD}
T {long L, 0.1 of the cell
NMOS stack at sf cold} 360 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MN2 l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l13 lab=RBL}
C {lab_pin.sym} 280 60 0 0 {name=l14 lab=SO}
C {lab_pin.sym} 320 90 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 60 0 0 {name=l16 lab=VSS}
T {longer than the PMOS because the
cell pull-up is weaker, 0.2 at fs cold} 360 40 0 0 0.2 0.2 {}

T {loop-back select M and LBE} 600 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l17 lab=VDDP}
C {lab_pin.sym} 580 -100 0 0 {name=l18 lab=M}
C {lab_pin.sym} 620 -70 0 0 {name=l19 lab=SEL_N}
C {lab_pin.sym} 620 -100 0 0 {name=l20 lab=VDD}
T {small, four TG gates} 640 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l21 lab=VDDP}
C {lab_pin.sym} 780 -100 0 0 {name=l22 lab=LBE}
C {lab_pin.sym} 820 -70 0 0 {name=l23 lab=SEL_N}
C {lab_pin.sym} 820 -100 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l25 lab=SEL_N}
C {lab_pin.sym} 580 60 0 0 {name=l26 lab=M}
C {lab_pin.sym} 620 90 0 0 {name=l27 lab=NS}
C {lab_pin.sym} 620 60 0 0 {name=l28 lab=VSS}
T {doubled for the stack} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 0 {name=l29 lab=NS}
C {lab_pin.sym} 580 220 0 0 {name=l30 lab=LBE}
C {lab_pin.sym} 620 250 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 220 0 0 {name=l32 lab=VSS}
T {doubled for the stack} 660 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l33 lab=VDDP}
C {lab_pin.sym} 980 -100 0 0 {name=l34 lab=SEL_N}
C {lab_pin.sym} 1020 -70 0 0 {name=l35 lab=SEL}
C {lab_pin.sym} 1020 -100 0 0 {name=l36 lab=VDD}
T {small, two TG gates} 1060 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l37 lab=SEL}
C {lab_pin.sym} 980 60 0 0 {name=l38 lab=SEL_N}
C {lab_pin.sym} 1020 90 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1020 60 0 0 {name=l40 lab=VSS}
T {minimum} 1060 40 0 0 0.2 0.2 {}

T {mux, SO while SEL = 1, D otherwise} 1300 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -100 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 0 {name=l41 lab=SO}
C {lab_pin.sym} 1280 -100 0 0 {name=l42 lab=SEL}
C {lab_pin.sym} 1320 -70 0 0 {name=l43 lab=WDI}
C {lab_pin.sym} 1320 -100 0 0 {name=l44 lab=VSS}
T {load is one driver gate} 1360 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 60 0 0 {name=MP6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l45 lab=SO}
C {lab_pin.sym} 1280 60 0 0 {name=l46 lab=SEL_N}
C {lab_pin.sym} 1320 90 0 0 {name=l47 lab=WDI}
C {lab_pin.sym} 1320 60 0 0 {name=l48 lab=VDD}
T {load is one driver gate} 1360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=MN7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=l49 lab=D}
C {lab_pin.sym} 1580 -100 0 0 {name=l50 lab=SEL_N}
C {lab_pin.sym} 1620 -70 0 0 {name=l51 lab=WDI}
C {lab_pin.sym} 1620 -100 0 0 {name=l52 lab=VSS}
T {same as the loop-back gate} 1660 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 60 0 0 {name=MP7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l53 lab=D}
C {lab_pin.sym} 1580 60 0 0 {name=l54 lab=SEL}
C {lab_pin.sym} 1620 90 0 0 {name=l55 lab=WDI}
C {lab_pin.sym} 1620 60 0 0 {name=l56 lab=VDD}
T {same as the loop-back gate} 1660 40 0 0 0.2 0.2 {}

T {write driver onto WBL} 1900 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -100 0 0 {name=MP8 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -130 0 0 {name=l57 lab=VDDP}
C {lab_pin.sym} 1920 -70 0 0 {name=l59 lab=WBL}
C {lab_pin.sym} 1880 -100 0 0 {name=l58 lab=WDI}
C {lab_pin.sym} 1920 -100 0 0 {name=l60 lab=VDD}
T {WBL wire and 16 TG drains,
0.3 ns of the 0.5 ns budget at slow} 1960 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 60 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 30 0 0 {name=l61 lab=WBL}
C {lab_pin.sym} 1880 60 0 0 {name=l62 lab=WDI}
C {lab_pin.sym} 1920 90 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1920 60 0 0 {name=l64 lab=VSS}
T {half the PMOS, equal edges} 1960 40 0 0 0.2 0.2 {}

T {output stage, Q gate on VDD} 2200 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -100 0 0 {name=MP9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 0 {name=l65 lab=VDDP}
C {lab_pin.sym} 2180 -100 0 0 {name=l66 lab=SO}
C {lab_pin.sym} 2220 -70 0 0 {name=l67 lab=SO_N}
C {lab_pin.sym} 2220 -100 0 0 {name=l68 lab=VDD}
T {twice minimum, sharpens
the slow SO edge} 2260 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 60 0 0 {name=MN9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 30 0 0 {name=l69 lab=SO_N}
C {lab_pin.sym} 2180 60 0 0 {name=l70 lab=SO}
C {lab_pin.sym} 2220 90 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2220 60 0 0 {name=l72 lab=VSS}
T {half the PMOS} 2260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -260 0 0 {name=MP10 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -290 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 2480 -260 0 0 {name=l74 lab=READY_N}
C {lab_pin.sym} 2520 -230 0 0 {name=l75 lab=QP}
C {lab_pin.sym} 2520 -260 0 0 {name=l76 lab=VDD}
T {stack of two into the
buffer input and 10 fF} 2560 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -100 0 0 {name=MP11 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -130 0 0 {name=l77 lab=QP}
C {lab_pin.sym} 2480 -100 0 0 {name=l78 lab=SO_N}
C {lab_pin.sym} 2520 -70 0 0 {name=l79 lab=Q}
C {lab_pin.sym} 2520 -100 0 0 {name=l80 lab=VDD}
T {stack of two into the
buffer input and 10 fF} 2560 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 60 0 0 {name=MN10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 30 0 0 {name=l81 lab=Q}
C {lab_pin.sym} 2480 60 0 0 {name=l82 lab=SO_N}
C {lab_pin.sym} 2520 90 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 2520 60 0 0 {name=l84 lab=VSS}
T {single, matches the PMOS stack} 2560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 60 0 0 {name=MN11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l85 lab=Q}
C {lab_pin.sym} 2780 60 0 0 {name=l86 lab=READY_N}
C {lab_pin.sym} 2820 90 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 2820 60 0 0 {name=l88 lab=VSS}
T {holds Q low while VDDP is down} 2860 40 0 0 0.2 0.2 {}
