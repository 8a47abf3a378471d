v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sitcrl column control tile} -400 -360 0 0 0.5 0.5 {}
T {one column's data and mask buffers and its share of the VDDP decoupling; LBEG, READY_N and Q pass through} -400 -310 0 0 0.25 0.25 {}
C {ipin.sym} -380 -220 0 0 {name=p1 lab=D}
C {ipin.sym} -380 -190 0 0 {name=p2 lab=M}
C {opin.sym} -320 -160 0 0 {name=p3 lab=DB}
C {opin.sym} -320 -130 0 0 {name=p4 lab=MB}
C {iopin.sym} -380 -100 0 0 {name=p5 lab=LBEG}
C {iopin.sym} -380 -70 0 0 {name=p6 lab=READY_N}
C {iopin.sym} -380 -40 0 0 {name=p7 lab=Q}
C {iopin.sym} -380 -10 0 0 {name=p8 lab=VDD}
C {iopin.sym} -380 20 0 0 {name=p9 lab=VDDP}
C {iopin.sym} -380 50 0 0 {name=p10 lab=VSS}

T {data: two stages, the second drives the mux TG and its wire} 0 -240 0 0 0.2 0.2 {}
C {sitcrl_ctrl_inv.sym} 40 -160 0 0 {name=xd1}
C {lab_pin.sym} 0 -160 0 0 {name=l1 lab=D}
C {lab_pin.sym} 80 -160 0 1 {name=l2 lab=D_N}
C {lab_pin.sym} 30 -190 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 40 -190 0 1 {name=l4 lab=VDDP}
C {lab_pin.sym} 40 -130 0 1 {name=l5 lab=VSS}
C {sitcrl_ctrl_inv.sym} 220 -160 0 0 {name=xd2}
C {lab_pin.sym} 180 -160 0 0 {name=l6 lab=D_N}
C {lab_pin.sym} 260 -160 0 1 {name=l7 lab=DB}
C {lab_pin.sym} 210 -190 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 220 -190 0 1 {name=l9 lab=VDDP}
C {lab_pin.sym} 220 -130 0 1 {name=l10 lab=VSS}

T {mask: two stages, the second drives the select NAND} 0 -60 0 0 0.2 0.2 {}
C {sitcrl_ctrl_inv.sym} 40 20 0 0 {name=xm1}
C {lab_pin.sym} 0 20 0 0 {name=l11 lab=M}
C {lab_pin.sym} 80 20 0 1 {name=l12 lab=M_N}
C {lab_pin.sym} 30 -10 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 40 -10 0 1 {name=l14 lab=VDDP}
C {lab_pin.sym} 40 50 0 1 {name=l15 lab=VSS}
C {sitcrl_ctrl_inv.sym} 220 20 0 0 {name=xm2}
C {lab_pin.sym} 180 20 0 0 {name=l16 lab=M_N}
C {lab_pin.sym} 260 20 0 1 {name=l17 lab=MB}
C {lab_pin.sym} 210 -10 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 220 -10 0 1 {name=l19 lab=VDDP}
C {lab_pin.sym} 220 50 0 1 {name=l20 lab=VSS}

T {VDDP decoupling, about 190 fF: 12.6 um2 of thin gate under the column, so each write driver's edge is fed nearby} 0 120 0 0 0.2 0.2 {}
T {L 1.7 um keeps the channel's series resistance near 0.1 ns with 190 fF} 0 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 240 0 0 {name=M1 l=1.7u w=3.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 240 0 0 {name=l21 lab=VDDP}
C {lab_pin.sym} 60 210 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 60 240 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 60 270 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=M2 l=1.7u w=3.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 240 0 0 {name=l25 lab=VDDP}
C {lab_pin.sym} 220 210 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 220 240 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 220 270 0 1 {name=l28 lab=VSS}
