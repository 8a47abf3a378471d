v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sitcrl word-line clamp} -400 -460 0 0 0.5 0.5 {}
T {last word-line stage on VDD and the isolation clamp: WWL = NOR(WE_N, CLAMP), WWLB = NAND(WE, CLAMP_N)} -400 -400 0 0 0.25 0.25 {}
T {each line carries 16 cells and the Metal3 line over the array} -400 -370 0 0 0.25 0.25 {}
C {ipin.sym} -380 -200 0 0 {name=p1 lab=RE}
C {ipin.sym} -380 -170 0 0 {name=p2 lab=RE_N}
C {ipin.sym} -380 -140 0 0 {name=p3 lab=WE}
C {ipin.sym} -380 -110 0 0 {name=p4 lab=WE_N}
C {ipin.sym} -380 -80 0 0 {name=p5 lab=CLAMP}
C {ipin.sym} -380 -50 0 0 {name=p6 lab=CLAMP_N}
C {opin.sym} -320 -20 0 0 {name=p7 lab=WWL}
C {opin.sym} -320 10 0 0 {name=p8 lab=WWLB}
C {opin.sym} -320 40 0 0 {name=p9 lab=RWL}
C {opin.sym} -320 70 0 0 {name=p10 lab=RWLB}
C {iopin.sym} -380 100 0 0 {name=p11 lab=VDD}
C {iopin.sym} -380 130 0 0 {name=p12 lab=VSS}

T {WWL = NOR(WE_N, CLAMP)} 0 -320 0 0 0.3 0.3 {}
T {the 1.6 um series pair is two 0.8 um stacks in parallel, so it folds into the 2.82 um row} 0 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series PMOS, 1.6 um a stack so the rise matches the WWLB fall} 240 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 20 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {parallel NMOS 0.3 um (was 0.6): WWL falls no sooner than WWLB rises at release, 58 ps of skew at slow before} 240 50 0 0 0.2 0.2 {}
N 20 -170 20 -130 {lab=WWL_P1}
N 220 -170 220 -130 {lab=WWL_P2}
N 20 -70 20 -40 {lab=WWL}
N 20 -40 20 -10 {lab=WWL}
N 220 -70 220 -40 {lab=WWL}
N 220 -40 220 -10 {lab=WWL}
N 20 -40 220 -40 {lab=WWL}
N 20 50 220 50 {lab=VSS}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 220 -230 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=WE_N}
C {lab_pin.sym} -20 -100 0 0 {name=l4 lab=CLAMP}
C {lab_pin.sym} 180 -200 0 0 {name=l5 lab=WE_N}
C {lab_pin.sym} 180 -100 0 0 {name=l6 lab=CLAMP}
C {lab_pin.sym} 20 -200 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 220 -200 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 220 -100 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} -20 20 0 0 {name=l11 lab=WE_N}
C {lab_pin.sym} 180 20 0 0 {name=l12 lab=CLAMP}
C {lab_pin.sym} 20 20 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 220 20 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 120 50 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 120 -40 0 0 {name=l16 lab=WWL}

T {WWLB = NAND(WE, CLAMP_N)} 600 -320 0 0 0.3 0.3 {}
T {the series pair is two stacks in parallel, so it folds into the 2.82 um row} 600 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parallel PMOS 1.5 um (was 1.2): the WWLB rise meets the WWL fall at release} 840 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 20 0 0 {name=M9 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=M10 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 20 0 0 {name=M11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=M12 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series NMOS 0.4 um a stack (was 0.6): the WWLB fall waits for the slower WWL rise, 191 ps of skew at slow before} 840 140 0 0 0.2 0.2 {}
N 620 -70 620 -40 {lab=WWLB}
N 620 -40 620 -10 {lab=WWLB}
N 820 -70 820 -40 {lab=WWLB}
N 820 -40 820 -10 {lab=WWLB}
N 620 -40 820 -40 {lab=WWLB}
N 620 50 620 90 {lab=WWLB_N1}
N 820 50 820 90 {lab=WWLB_N2}
N 620 -130 820 -130 {lab=VDD}
N 620 150 820 150 {lab=VSS}
C {lab_pin.sym} 720 -130 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 720 150 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 720 -40 0 0 {name=l19 lab=WWLB}
C {lab_pin.sym} 580 -100 0 0 {name=l20 lab=WE}
C {lab_pin.sym} 780 -100 0 0 {name=l21 lab=CLAMP_N}
C {lab_pin.sym} 620 -100 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 820 -100 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 580 20 0 0 {name=l24 lab=WE}
C {lab_pin.sym} 580 120 0 0 {name=l25 lab=CLAMP_N}
C {lab_pin.sym} 780 20 0 0 {name=l26 lab=WE}
C {lab_pin.sym} 780 120 0 0 {name=l27 lab=CLAMP_N}
C {lab_pin.sym} 620 20 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 620 120 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 820 20 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 820 120 0 0 {name=l31 lab=VSS}

T {RWL = NOR(RE_N, CLAMP), the same load as WWL} 0 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=M14 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M15 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=M16 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 620 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 430 20 470 {lab=RWL_P1}
N 220 430 220 470 {lab=RWL_P2}
N 20 530 20 560 {lab=RWL}
N 20 560 20 590 {lab=RWL}
N 220 530 220 560 {lab=RWL}
N 220 560 220 590 {lab=RWL}
N 20 560 220 560 {lab=RWL}
N 20 650 220 650 {lab=VSS}
C {lab_pin.sym} 20 370 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 220 370 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=RE_N}
C {lab_pin.sym} -20 500 0 0 {name=l35 lab=CLAMP}
C {lab_pin.sym} 180 400 0 0 {name=l36 lab=RE_N}
C {lab_pin.sym} 180 500 0 0 {name=l37 lab=CLAMP}
C {lab_pin.sym} 20 400 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 20 500 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 220 400 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 220 500 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} -20 620 0 0 {name=l42 lab=RE_N}
C {lab_pin.sym} 180 620 0 0 {name=l43 lab=CLAMP}
C {lab_pin.sym} 20 620 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 220 620 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 120 650 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 120 560 0 0 {name=l47 lab=RWL}

T {RWLB = NAND(RE, CLAMP_N)} 600 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=M19 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=M20 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 620 0 0 {name=M21 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 720 0 0 {name=M22 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 620 0 0 {name=M23 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 720 0 0 {name=M24 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 530 620 560 {lab=RWLB}
N 620 560 620 590 {lab=RWLB}
N 820 530 820 560 {lab=RWLB}
N 820 560 820 590 {lab=RWLB}
N 620 560 820 560 {lab=RWLB}
N 620 650 620 690 {lab=RWLB_N1}
N 820 650 820 690 {lab=RWLB_N2}
N 620 470 820 470 {lab=VDD}
N 620 750 820 750 {lab=VSS}
C {lab_pin.sym} 720 470 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 720 750 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 720 560 0 0 {name=l50 lab=RWLB}
C {lab_pin.sym} 580 500 0 0 {name=l51 lab=RE}
C {lab_pin.sym} 780 500 0 0 {name=l52 lab=CLAMP_N}
C {lab_pin.sym} 620 500 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 820 500 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 580 620 0 0 {name=l55 lab=RE}
C {lab_pin.sym} 580 720 0 0 {name=l56 lab=CLAMP_N}
C {lab_pin.sym} 780 620 0 0 {name=l57 lab=RE}
C {lab_pin.sym} 780 720 0 0 {name=l58 lab=CLAMP_N}
C {lab_pin.sym} 620 620 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 620 720 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 820 620 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 820 720 0 0 {name=l62 lab=VSS}
