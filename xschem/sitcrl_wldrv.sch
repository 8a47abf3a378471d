v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sitcrl word-line driver} -400 -460 0 0 0.5 0.5 {}
T {each select gives a true and a complement of equal depth: two inverters, against an on TG and an inverter} -400 -400 0 0 0.25 0.25 {}
C {ipin.sym} -380 -200 0 0 {name=p1 lab=RSEL_N}
C {ipin.sym} -380 -170 0 0 {name=p2 lab=WSEL_N}
C {opin.sym} -320 -140 0 0 {name=p3 lab=RE}
C {opin.sym} -320 -110 0 0 {name=p4 lab=RE_N}
C {opin.sym} -320 -80 0 0 {name=p5 lab=WE}
C {opin.sym} -320 -50 0 0 {name=p6 lab=WE_N}
C {iopin.sym} -380 -20 0 0 {name=p7 lab=VDD}
C {iopin.sym} -380 10 0 0 {name=p8 lab=VDDP}
C {iopin.sym} -380 40 0 0 {name=p9 lab=VSS}

T {read select} 0 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {first stage, one NAND3 load} -60 -180 0 0 0.2 0.2 {}
N -20 -100 -20 -40 {lab=RSEL_N}
N -20 -40 -20 20 {lab=RSEL_N}
N 20 -70 20 -40 {lab=RSEL_N_B}
N 20 -40 20 -10 {lab=RSEL_N_B}
N 20 -40 180 -40 {lab=RSEL_N_B}
C {lab_pin.sym} -20 -40 0 0 {name=l1 lab=RSEL_N}
C {lab_pin.sym} 20 -130 0 0 {name=l2 lab=VDDP}
C {lab_pin.sym} 20 50 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 20 20 0 0 {name=l5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 20 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {complement into two NOR inputs of the clamp} 160 -180 0 0 0.2 0.2 {}
N 180 -100 180 -40 {lab=RSEL_N_B}
N 180 -40 180 20 {lab=RSEL_N_B}
N 220 -70 220 -10 {lab=RE_N}
C {lab_pin.sym} 220 -40 0 1 {name=l6 lab=RE_N}
C {lab_pin.sym} 220 -130 0 0 {name=l7 lab=VDDP}
C {lab_pin.sym} 220 50 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 220 -100 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 220 20 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -100 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 20 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 460 -70 460 -10 {lab=RSEL_N}
N 460 -130 500 -130 {lab=RSEL_N_D}
N 500 -130 500 50 {lab=RSEL_N_D}
N 460 50 500 50 {lab=RSEL_N_D}
C {lab_pin.sym} 460 -40 0 0 {name=l11 lab=RSEL_N}
C {lab_pin.sym} 500 -40 0 1 {name=l12 lab=RSEL_N_D}
C {lab_pin.sym} 420 -100 0 0 {name=l13 lab=VDDP}
C {lab_pin.sym} 460 -100 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 420 20 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 460 20 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 20 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {true into two NAND inputs of the clamp} 560 -180 0 0 0.2 0.2 {}
N 580 -100 580 -40 {lab=RSEL_N_D}
N 580 -40 580 20 {lab=RSEL_N_D}
N 620 -70 620 -10 {lab=RE}
C {lab_pin.sym} 580 -40 0 0 {name=l19 lab=RSEL_N_D}
C {lab_pin.sym} 620 -40 0 1 {name=l20 lab=RE}
C {lab_pin.sym} 620 -130 0 0 {name=l21 lab=VDDP}
C {lab_pin.sym} 620 50 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 620 -100 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 620 20 0 0 {name=l24 lab=VSS}

T {write select, the same stages} 0 180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M9 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 400 -20 460 {lab=WSEL_N}
N -20 460 -20 520 {lab=WSEL_N}
N 20 430 20 460 {lab=WSEL_N_B}
N 20 460 20 490 {lab=WSEL_N_B}
N 20 460 180 460 {lab=WSEL_N_B}
C {lab_pin.sym} -20 460 0 0 {name=l25 lab=WSEL_N}
C {lab_pin.sym} 20 370 0 0 {name=l26 lab=VDDP}
C {lab_pin.sym} 20 550 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 20 520 0 0 {name=l29 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M11 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 400 180 460 {lab=WSEL_N_B}
N 180 460 180 520 {lab=WSEL_N_B}
N 220 430 220 490 {lab=WE_N}
C {lab_pin.sym} 220 460 0 1 {name=l30 lab=WE_N}
C {lab_pin.sym} 220 370 0 0 {name=l31 lab=VDDP}
C {lab_pin.sym} 220 550 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 220 520 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 400 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 520 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 460 430 460 490 {lab=WSEL_N}
N 460 370 500 370 {lab=WSEL_N_D}
N 500 370 500 550 {lab=WSEL_N_D}
N 460 550 500 550 {lab=WSEL_N_D}
C {lab_pin.sym} 460 460 0 0 {name=l35 lab=WSEL_N}
C {lab_pin.sym} 500 460 0 1 {name=l36 lab=WSEL_N_D}
C {lab_pin.sym} 420 400 0 0 {name=l37 lab=VDDP}
C {lab_pin.sym} 460 400 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 420 520 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 460 520 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M15 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 400 580 460 {lab=WSEL_N_D}
N 580 460 580 520 {lab=WSEL_N_D}
N 620 430 620 490 {lab=WE}
C {lab_pin.sym} 580 460 0 0 {name=l43 lab=WSEL_N_D}
C {lab_pin.sym} 620 460 0 1 {name=l44 lab=WE}
C {lab_pin.sym} 620 370 0 0 {name=l45 lab=VDDP}
C {lab_pin.sym} 620 550 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 620 520 0 0 {name=l48 lab=VSS}
