v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sitcrl row decoder} -400 -400 0 0 0.5 0.5 {}
T {address complements, 2-to-4 predecoders of A[1:0] onto P3..P0 and of A[3:2] onto Q3..Q0, then a NAND3 for each word and phase} -400 -340 0 0 0.25 0.25 {}
C {ipin.sym} -380 -250 0 0 {name=p1 lab=A3}
C {ipin.sym} -380 -230 0 0 {name=p2 lab=A2}
C {ipin.sym} -380 -210 0 0 {name=p3 lab=A1}
C {ipin.sym} -380 -190 0 0 {name=p4 lab=A0}
C {ipin.sym} -380 -170 0 0 {name=p5 lab=RDEG}
C {ipin.sym} -380 -150 0 0 {name=p6 lab=WREG}
C {opin.sym} -380 -130 0 0 {name=p7 lab=RSEL_N15}
C {opin.sym} -380 -110 0 0 {name=p8 lab=RSEL_N14}
C {opin.sym} -380 -90 0 0 {name=p9 lab=RSEL_N13}
C {opin.sym} -380 -70 0 0 {name=p10 lab=RSEL_N12}
C {opin.sym} -380 -50 0 0 {name=p11 lab=RSEL_N11}
C {opin.sym} -380 -30 0 0 {name=p12 lab=RSEL_N10}
C {opin.sym} -380 -10 0 0 {name=p13 lab=RSEL_N9}
C {opin.sym} -380 10 0 0 {name=p14 lab=RSEL_N8}
C {opin.sym} -380 30 0 0 {name=p15 lab=RSEL_N7}
C {opin.sym} -380 50 0 0 {name=p16 lab=RSEL_N6}
C {opin.sym} -380 70 0 0 {name=p17 lab=RSEL_N5}
C {opin.sym} -380 90 0 0 {name=p18 lab=RSEL_N4}
C {opin.sym} -380 110 0 0 {name=p19 lab=RSEL_N3}
C {opin.sym} -380 130 0 0 {name=p20 lab=RSEL_N2}
C {opin.sym} -380 150 0 0 {name=p21 lab=RSEL_N1}
C {opin.sym} -380 170 0 0 {name=p22 lab=RSEL_N0}
C {opin.sym} -380 190 0 0 {name=p23 lab=WSEL_N15}
C {opin.sym} -380 210 0 0 {name=p24 lab=WSEL_N14}
C {opin.sym} -380 230 0 0 {name=p25 lab=WSEL_N13}
C {opin.sym} -380 250 0 0 {name=p26 lab=WSEL_N12}
C {opin.sym} -380 270 0 0 {name=p27 lab=WSEL_N11}
C {opin.sym} -380 290 0 0 {name=p28 lab=WSEL_N10}
C {opin.sym} -380 310 0 0 {name=p29 lab=WSEL_N9}
C {opin.sym} -380 330 0 0 {name=p30 lab=WSEL_N8}
C {opin.sym} -380 350 0 0 {name=p31 lab=WSEL_N7}
C {opin.sym} -380 370 0 0 {name=p32 lab=WSEL_N6}
C {opin.sym} -380 390 0 0 {name=p33 lab=WSEL_N5}
C {opin.sym} -380 410 0 0 {name=p34 lab=WSEL_N4}
C {opin.sym} -380 430 0 0 {name=p35 lab=WSEL_N3}
C {opin.sym} -380 450 0 0 {name=p36 lab=WSEL_N2}
C {opin.sym} -380 470 0 0 {name=p37 lab=WSEL_N1}
C {opin.sym} -380 490 0 0 {name=p38 lab=WSEL_N0}
C {iopin.sym} -380 510 0 0 {name=p39 lab=VDD}
C {iopin.sym} -380 530 0 0 {name=p40 lab=VDDP}
C {iopin.sym} -380 550 0 0 {name=p41 lab=VSS}
C {sitcrl_rowdec_inv.sym} 0 0 0 0 {name=xcomp[3:0]}
C {lab_pin.sym} -60 0 0 0 {name=l1 lab=A3,A2,A1,A0}
C {lab_pin.sym} 60 0 0 1 {name=l2 lab=A3_N,A2_N,A1_N,A0_N}
C {lab_pin.sym} -20 -60 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 0 -60 0 0 {name=l4 lab=VDDP}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=VSS}
T {address complements} -60 80 0 0 0.2 0.2 {}
C {sitcrl_rowdec_nand2.sym} 300 0 0 0 {name=xpre[7:0]}
C {lab_pin.sym} 240 -20 0 0 {name=l6 lab=A3,A3,A3_N,A3_N,A1,A1,A1_N,A1_N}
C {lab_pin.sym} 240 20 0 0 {name=l7 lab=A2,A2_N,A2,A2_N,A0,A0_N,A0,A0_N}
C {lab_pin.sym} 360 0 0 1 {name=l8 lab=Q3_N,Q2_N,Q1_N,Q0_N,P3_N,P2_N,P1_N,P0_N}
C {lab_pin.sym} 280 -60 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 300 -60 0 0 {name=l10 lab=VDDP}
C {lab_pin.sym} 280 60 0 0 {name=l11 lab=VSS}
T {predecode NAND2, the high bit on A} 240 80 0 0 0.2 0.2 {}
C {sitcrl_rowdec_inv.sym} 600 0 0 0 {name=xline[7:0]}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=Q3_N,Q2_N,Q1_N,Q0_N,P3_N,P2_N,P1_N,P0_N}
C {lab_pin.sym} 660 0 0 1 {name=l13 lab=Q3,Q2,Q1,Q0,P3,P2,P1,P0}
C {lab_pin.sym} 580 -60 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 600 -60 0 0 {name=l15 lab=VDDP}
C {lab_pin.sym} 580 60 0 0 {name=l16 lab=VSS}
T {predecode line drivers} 540 80 0 0 0.2 0.2 {}
C {sitcrl_rowdec_nand3.sym} 0 300 0 0 {name=xread[15:0]}
C {lab_pin.sym} -60 280 0 0 {name=l17 lab=RDEG}
C {lab_pin.sym} -60 300 0 0 {name=l18 lab=Q3,Q3,Q3,Q3,Q2,Q2,Q2,Q2,Q1,Q1,Q1,Q1,Q0,Q0,Q0,Q0}
C {lab_pin.sym} -60 320 0 0 {name=l19 lab=P3,P2,P1,P0,P3,P2,P1,P0,P3,P2,P1,P0,P3,P2,P1,P0}
C {lab_pin.sym} 60 300 0 1 {name=l20 lab=RSEL_N15,RSEL_N14,RSEL_N13,RSEL_N12,RSEL_N11,RSEL_N10,RSEL_N9,RSEL_N8,RSEL_N7,RSEL_N6,RSEL_N5,RSEL_N4,RSEL_N3,RSEL_N2,RSEL_N1,RSEL_N0}
C {lab_pin.sym} -20 240 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 0 240 0 0 {name=l22 lab=VDDP}
C {lab_pin.sym} -20 360 0 0 {name=l23 lab=VSS}
T {read selects, word 15 first} -60 380 0 0 0.2 0.2 {}
C {sitcrl_rowdec_nand3.sym} 400 300 0 0 {name=xwrite[15:0]}
C {lab_pin.sym} 340 280 0 0 {name=l24 lab=WREG}
C {lab_pin.sym} 340 300 0 0 {name=l25 lab=Q3,Q3,Q3,Q3,Q2,Q2,Q2,Q2,Q1,Q1,Q1,Q1,Q0,Q0,Q0,Q0}
C {lab_pin.sym} 340 320 0 0 {name=l26 lab=P3,P2,P1,P0,P3,P2,P1,P0,P3,P2,P1,P0,P3,P2,P1,P0}
C {lab_pin.sym} 460 300 0 1 {name=l27 lab=WSEL_N15,WSEL_N14,WSEL_N13,WSEL_N12,WSEL_N11,WSEL_N10,WSEL_N9,WSEL_N8,WSEL_N7,WSEL_N6,WSEL_N5,WSEL_N4,WSEL_N3,WSEL_N2,WSEL_N1,WSEL_N0}
C {lab_pin.sym} 380 240 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 400 240 0 0 {name=l29 lab=VDDP}
C {lab_pin.sym} 380 360 0 0 {name=l30 lab=VSS}
T {write selects, word 15 first} 340 380 0 0 0.2 0.2 {}
