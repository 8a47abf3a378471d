v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sitcrl periphery header} -200 -420 0 0 0.5 0.5 {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=HDR_N}
C {iopin.sym} -200 260 0 0 {name=p2 lab=VDD}
C {iopin.sym} -200 300 0 0 {name=p3 lab=VDDP}
C {iopin.sym} -200 340 0 0 {name=p4 lab=VSS}
T {HDR_N = 1 turns the switch off and, once its gate is high, the VDDP pull-down on} -200 -380 0 0 0.3 0.3 {}

T {input buffer} -20 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -100 2 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 100 2 0 {name=l4 lab=VSS}
N -120 0 -20 0 {lab=HDR_N}
N -20 -100 -20 0 {lab=HDR_N}
N -20 0 -20 100 {lab=HDR_N}
N 20 -70 20 0 {lab=EN}
N 20 0 20 70 {lab=EN}
N 20 0 280 0 {lab=EN}
C {lab_pin.sym} 280 0 2 1 {name=l44 lab=EN}
T {EN = 1 turns the periphery on,
one gate's load} -20 180 0 0 0.2 0.2 {}

T {switch gate driver} 280 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M4 l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 320 -100 2 0 {name=l6 lab=VDD}
C {lab_pin.sym} 320 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 100 2 0 {name=l8 lab=VSS}
N 280 -100 280 0 {lab=EN}
N 280 0 280 100 {lab=EN}
N 320 -70 320 0 {lab=HG}
N 320 0 320 70 {lab=HG}
N 320 0 500 0 {lab=HG}
C {lab_pin.sym} 500 0 2 1 {name=l45 lab=HG}
T {fast pull-up turns the switch off at once} 340 -160 0 0 0.2 0.2 {}
T {weak long-L pull-down, the switch gate
falls over about 10 ns against in-rush} 340 150 0 0 0.2 0.2 {}

T {switch} 580 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M5 l=0.13u w=80.0u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 620 -200 2 0 {name=l10 lab=VDD}
C {lab_pin.sym} 620 -170 2 0 {name=l11 lab=VDDP}
N 500 -200 500 0 {lab=HG}
N 500 -200 580 -200 {lab=HG}
N 500 0 500 200 {lab=HG}
N 500 200 580 200 {lab=HG}
T {16 fingers of 5 um; 40 um left 5.7% VDDP droop
at fast, 60 um 5.2% at the far column} 640 -250 0 0 0.2 0.2 {}

T {switch gate sense} 580 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=M6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 620 100 2 0 {name=l13 lab=VDD}
C {lab_pin.sym} 620 330 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 620 300 2 0 {name=l15 lab=VSS}
N 580 100 580 200 {lab=HG}
N 580 200 580 300 {lab=HG}
N 620 130 620 200 {lab=HG_N}
N 620 200 620 270 {lab=HG_N}
N 620 200 760 200 {lab=HG_N}
C {lab_pin.sym} 760 200 2 0 {name=l16 lab=HG_N}
T {strong PMOS, weak NMOS: HG_N falls
only once HG is near VDD} 640 340 0 0 0.2 0.2 {}

T {break-before-make NOR} 880 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 920 -100 2 0 {name=l18 lab=VDD}
C {lab_pin.sym} 920 0 2 0 {name=l19 lab=VDD}
C {lab_pin.sym} 880 -100 0 0 {name=l20 lab=EN}
C {lab_pin.sym} 880 0 0 0 {name=l21 lab=HG_N}
C {lab_pin.sym} 880 150 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 980 150 0 0 {name=l23 lab=HG_N}
C {lab_pin.sym} 920 180 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 920 150 2 0 {name=l25 lab=VSS}
C {lab_pin.sym} 1020 180 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1020 150 2 0 {name=l27 lab=VSS}
N 920 -70 920 -30 {lab=PG_p}
C {lab_pin.sym} 920 -30 0 1 {name=l47 lab=PG_p}
N 920 30 920 80 {lab=PG}
N 920 80 920 120 {lab=PG}
N 920 80 1020 80 {lab=PG}
N 1020 80 1020 120 {lab=PG}
N 1020 80 1180 80 {lab=PG}
C {lab_pin.sym} 1180 80 2 1 {name=l46 lab=PG}
T {PG = 1 only with EN = 0 and HG high} 880 220 0 0 0.2 0.2 {}

T {VDDP pull-down} 1160 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=M12 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 2 0 {name=l28 lab=VDDP}
C {lab_pin.sym} 1220 180 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1220 150 2 0 {name=l30 lab=VSS}
N 1180 80 1180 150 {lab=PG}
T {empties the rail within tens of ns} 1160 220 0 0 0.2 0.2 {}

