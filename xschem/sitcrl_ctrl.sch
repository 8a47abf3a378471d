v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sitcrl control end cell} -400 -420 0 0 0.5 0.5 {}
T {phases gated by READY, and the address buffers, on VDDP} -400 -370 0 0 0.25 0.25 {}
C {ipin.sym} -380 -300 0 0 {name=p1 lab=RDE}
C {ipin.sym} -380 -270 0 0 {name=p2 lab=LBE}
C {ipin.sym} -380 -240 0 0 {name=p3 lab=WRE}
C {ipin.sym} -380 -210 0 0 {name=p4 lab=READY}
C {ipin.sym} -380 -180 0 0 {name=p5 lab=A3}
C {ipin.sym} -380 -150 0 0 {name=p6 lab=A2}
C {ipin.sym} -380 -120 0 0 {name=p7 lab=A1}
C {ipin.sym} -380 -90 0 0 {name=p8 lab=A0}
C {opin.sym} -320 -60 0 0 {name=p9 lab=RDEG}
C {opin.sym} -320 -30 0 0 {name=p10 lab=LBEG}
C {opin.sym} -320 0 0 0 {name=p11 lab=WREG}
C {opin.sym} -320 30 0 0 {name=p12 lab=AB3}
C {opin.sym} -320 60 0 0 {name=p13 lab=AB2}
C {opin.sym} -320 90 0 0 {name=p14 lab=AB1}
C {opin.sym} -320 120 0 0 {name=p15 lab=AB0}
C {iopin.sym} -380 150 0 0 {name=p16 lab=VDD}
C {iopin.sym} -380 180 0 0 {name=p17 lab=VDDP}
C {iopin.sym} -380 210 0 0 {name=p18 lab=VSS}

T {read phase: RDEG drives 16 read NAND3 and the wire up the decoder} 0 -340 0 0 0.2 0.2 {}
C {sitcrl_ctrl_nand2.sym} 40 -280 0 0 {name=xnRDE}
C {lab_pin.sym} 0 -290 0 0 {name=l1 lab=RDE}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=READY}
C {lab_pin.sym} 80 -280 0 1 {name=l3 lab=RDE_N}
C {lab_pin.sym} 30 -310 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 40 -310 0 1 {name=l5 lab=VDDP}
C {lab_pin.sym} 40 -250 0 1 {name=l6 lab=VSS}
C {sitcrl_ctrl_inv.sym} 200 -280 0 0 {name=xRDE_0}
C {lab_pin.sym} 160 -280 0 0 {name=l7 lab=RDE_N}
C {lab_pin.sym} 240 -280 0 1 {name=l8 lab=RDEG}
C {lab_pin.sym} 190 -310 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 200 -310 0 1 {name=l10 lab=VDDP}
C {lab_pin.sym} 200 -250 0 1 {name=l11 lab=VSS}
C {sitcrl_ctrl_inv.sym} 340 -280 0 0 {name=xRDE_1}
C {lab_pin.sym} 300 -280 0 0 {name=l12 lab=RDE_N}
C {lab_pin.sym} 380 -280 0 1 {name=l13 lab=RDEG}
C {lab_pin.sym} 330 -310 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 340 -310 0 1 {name=l15 lab=VDDP}
C {lab_pin.sym} 340 -250 0 1 {name=l16 lab=VSS}
C {sitcrl_ctrl_inv.sym} 480 -280 0 0 {name=xRDE_2}
C {lab_pin.sym} 440 -280 0 0 {name=l17 lab=RDE_N}
C {lab_pin.sym} 520 -280 0 1 {name=l18 lab=RDEG}
C {lab_pin.sym} 470 -310 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 480 -310 0 1 {name=l20 lab=VDDP}
C {lab_pin.sym} 480 -250 0 1 {name=l21 lab=VSS}
C {sitcrl_ctrl_inv.sym} 620 -280 0 0 {name=xRDE_3}
C {lab_pin.sym} 580 -280 0 0 {name=l22 lab=RDE_N}
C {lab_pin.sym} 660 -280 0 1 {name=l23 lab=RDEG}
C {lab_pin.sym} 610 -310 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 620 -310 0 1 {name=l25 lab=VDDP}
C {lab_pin.sym} 620 -250 0 1 {name=l26 lab=VSS}

T {loop-back phase: two NANDs and eight units for the 16 columns' select NAND inputs and 80 um of Metal3; one NAND and four units took 0.43 ns at slow} 0 -190 0 0 0.2 0.2 {}
C {sitcrl_ctrl_nand2.sym} 40 -130 0 0 {name=xnLBE_0}
C {lab_pin.sym} 0 -140 0 0 {name=l27 lab=LBE}
C {lab_pin.sym} 0 -120 0 0 {name=l28 lab=READY}
C {lab_pin.sym} 80 -130 0 1 {name=l29 lab=LBE_N}
C {lab_pin.sym} 30 -160 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 40 -160 0 1 {name=l31 lab=VDDP}
C {lab_pin.sym} 40 -100 0 1 {name=l32 lab=VSS}
C {sitcrl_ctrl_inv.sym} 200 -130 0 0 {name=xLBE_0}
C {lab_pin.sym} 160 -130 0 0 {name=l33 lab=LBE_N}
C {lab_pin.sym} 240 -130 0 1 {name=l34 lab=LBEG}
C {lab_pin.sym} 190 -160 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 200 -160 0 1 {name=l36 lab=VDDP}
C {lab_pin.sym} 200 -100 0 1 {name=l37 lab=VSS}
C {sitcrl_ctrl_inv.sym} 340 -130 0 0 {name=xLBE_1}
C {lab_pin.sym} 300 -130 0 0 {name=l38 lab=LBE_N}
C {lab_pin.sym} 380 -130 0 1 {name=l39 lab=LBEG}
C {lab_pin.sym} 330 -160 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 340 -160 0 1 {name=l41 lab=VDDP}
C {lab_pin.sym} 340 -100 0 1 {name=l42 lab=VSS}
C {sitcrl_ctrl_inv.sym} 480 -130 0 0 {name=xLBE_2}
C {lab_pin.sym} 440 -130 0 0 {name=l43 lab=LBE_N}
C {lab_pin.sym} 520 -130 0 1 {name=l44 lab=LBEG}
C {lab_pin.sym} 470 -160 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 480 -160 0 1 {name=l46 lab=VDDP}
C {lab_pin.sym} 480 -100 0 1 {name=l47 lab=VSS}
C {sitcrl_ctrl_inv.sym} 620 -130 0 0 {name=xLBE_3}
C {lab_pin.sym} 580 -130 0 0 {name=l48 lab=LBE_N}
C {lab_pin.sym} 660 -130 0 1 {name=l49 lab=LBEG}
C {lab_pin.sym} 610 -160 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 620 -160 0 1 {name=l51 lab=VDDP}
C {lab_pin.sym} 620 -100 0 1 {name=l52 lab=VSS}
C {sitcrl_ctrl_nand2.sym} 40 -60 0 0 {name=xnLBE_1}
C {lab_pin.sym} 0 -70 0 0 {name=l139 lab=LBE}
C {lab_pin.sym} 0 -50 0 0 {name=l140 lab=READY}
C {lab_pin.sym} 80 -60 0 1 {name=l141 lab=LBE_N}
C {lab_pin.sym} 30 -90 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 40 -90 0 1 {name=l143 lab=VDDP}
C {lab_pin.sym} 40 -30 0 1 {name=l144 lab=VSS}
C {sitcrl_ctrl_inv.sym} 760 -130 0 0 {name=xLBE_4}
C {lab_pin.sym} 720 -130 0 0 {name=l145 lab=LBE_N}
C {lab_pin.sym} 800 -130 0 1 {name=l146 lab=LBEG}
C {lab_pin.sym} 750 -160 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 760 -160 0 1 {name=l148 lab=VDDP}
C {lab_pin.sym} 760 -100 0 1 {name=l149 lab=VSS}
C {sitcrl_ctrl_inv.sym} 900 -130 0 0 {name=xLBE_5}
C {lab_pin.sym} 860 -130 0 0 {name=l150 lab=LBE_N}
C {lab_pin.sym} 940 -130 0 1 {name=l151 lab=LBEG}
C {lab_pin.sym} 890 -160 0 0 {name=l152 lab=VDD}
C {lab_pin.sym} 900 -160 0 1 {name=l153 lab=VDDP}
C {lab_pin.sym} 900 -100 0 1 {name=l154 lab=VSS}
C {sitcrl_ctrl_inv.sym} 1040 -130 0 0 {name=xLBE_6}
C {lab_pin.sym} 1000 -130 0 0 {name=l155 lab=LBE_N}
C {lab_pin.sym} 1080 -130 0 1 {name=l156 lab=LBEG}
C {lab_pin.sym} 1030 -160 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 1040 -160 0 1 {name=l158 lab=VDDP}
C {lab_pin.sym} 1040 -100 0 1 {name=l159 lab=VSS}
C {sitcrl_ctrl_inv.sym} 1180 -130 0 0 {name=xLBE_7}
C {lab_pin.sym} 1140 -130 0 0 {name=l160 lab=LBE_N}
C {lab_pin.sym} 1220 -130 0 1 {name=l161 lab=LBEG}
C {lab_pin.sym} 1170 -160 0 0 {name=l162 lab=VDD}
C {lab_pin.sym} 1180 -160 0 1 {name=l163 lab=VDDP}
C {lab_pin.sym} 1180 -100 0 1 {name=l164 lab=VSS}

T {write phase: WREG drives 16 write NAND3 and the wire up the decoder} 0 -10 0 0 0.2 0.2 {}
C {sitcrl_ctrl_nand2.sym} 40 20 0 0 {name=xnWRE}
C {lab_pin.sym} 0 10 0 0 {name=l53 lab=WRE}
C {lab_pin.sym} 0 30 0 0 {name=l54 lab=READY}
C {lab_pin.sym} 80 20 0 1 {name=l55 lab=WRE_N}
C {lab_pin.sym} 30 -10 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 40 -10 0 1 {name=l57 lab=VDDP}
C {lab_pin.sym} 40 50 0 1 {name=l58 lab=VSS}
C {sitcrl_ctrl_inv.sym} 200 20 0 0 {name=xWRE_0}
C {lab_pin.sym} 160 20 0 0 {name=l59 lab=WRE_N}
C {lab_pin.sym} 240 20 0 1 {name=l60 lab=WREG}
C {lab_pin.sym} 190 -10 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 200 -10 0 1 {name=l62 lab=VDDP}
C {lab_pin.sym} 200 50 0 1 {name=l63 lab=VSS}
C {sitcrl_ctrl_inv.sym} 340 20 0 0 {name=xWRE_1}
C {lab_pin.sym} 300 20 0 0 {name=l64 lab=WRE_N}
C {lab_pin.sym} 380 20 0 1 {name=l65 lab=WREG}
C {lab_pin.sym} 330 -10 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 340 -10 0 1 {name=l67 lab=VDDP}
C {lab_pin.sym} 340 50 0 1 {name=l68 lab=VSS}
C {sitcrl_ctrl_inv.sym} 480 20 0 0 {name=xWRE_2}
C {lab_pin.sym} 440 20 0 0 {name=l69 lab=WRE_N}
C {lab_pin.sym} 520 20 0 1 {name=l70 lab=WREG}
C {lab_pin.sym} 470 -10 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 480 -10 0 1 {name=l72 lab=VDDP}
C {lab_pin.sym} 480 50 0 1 {name=l73 lab=VSS}
C {sitcrl_ctrl_inv.sym} 620 20 0 0 {name=xWRE_3}
C {lab_pin.sym} 580 20 0 0 {name=l74 lab=WRE_N}
C {lab_pin.sym} 660 20 0 1 {name=l75 lab=WREG}
C {lab_pin.sym} 610 -10 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 620 -10 0 1 {name=l77 lab=VDDP}
C {lab_pin.sym} 620 50 0 1 {name=l78 lab=VSS}

T {address: a first stage, then two units for two predecoder NAND2 and their wire} 0 110 0 0 0.2 0.2 {}
C {sitcrl_ctrl_inv.sym} 40 170 0 0 {name=xa3}
C {lab_pin.sym} 0 170 0 0 {name=l79 lab=A3}
C {lab_pin.sym} 80 170 0 1 {name=l80 lab=A3_N}
C {lab_pin.sym} 30 140 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 40 140 0 1 {name=l82 lab=VDDP}
C {lab_pin.sym} 40 200 0 1 {name=l83 lab=VSS}
C {sitcrl_ctrl_inv.sym} 200 170 0 0 {name=xab3_0}
C {lab_pin.sym} 160 170 0 0 {name=l84 lab=A3_N}
C {lab_pin.sym} 240 170 0 1 {name=l85 lab=AB3}
C {lab_pin.sym} 190 140 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 200 140 0 1 {name=l87 lab=VDDP}
C {lab_pin.sym} 200 200 0 1 {name=l88 lab=VSS}
C {sitcrl_ctrl_inv.sym} 340 170 0 0 {name=xab3_1}
C {lab_pin.sym} 300 170 0 0 {name=l89 lab=A3_N}
C {lab_pin.sym} 380 170 0 1 {name=l90 lab=AB3}
C {lab_pin.sym} 330 140 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 340 140 0 1 {name=l92 lab=VDDP}
C {lab_pin.sym} 340 200 0 1 {name=l93 lab=VSS}

C {sitcrl_ctrl_inv.sym} 40 270 0 0 {name=xa2}
C {lab_pin.sym} 0 270 0 0 {name=l94 lab=A2}
C {lab_pin.sym} 80 270 0 1 {name=l95 lab=A2_N}
C {lab_pin.sym} 30 240 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} 40 240 0 1 {name=l97 lab=VDDP}
C {lab_pin.sym} 40 300 0 1 {name=l98 lab=VSS}
C {sitcrl_ctrl_inv.sym} 200 270 0 0 {name=xab2_0}
C {lab_pin.sym} 160 270 0 0 {name=l99 lab=A2_N}
C {lab_pin.sym} 240 270 0 1 {name=l100 lab=AB2}
C {lab_pin.sym} 190 240 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 200 240 0 1 {name=l102 lab=VDDP}
C {lab_pin.sym} 200 300 0 1 {name=l103 lab=VSS}
C {sitcrl_ctrl_inv.sym} 340 270 0 0 {name=xab2_1}
C {lab_pin.sym} 300 270 0 0 {name=l104 lab=A2_N}
C {lab_pin.sym} 380 270 0 1 {name=l105 lab=AB2}
C {lab_pin.sym} 330 240 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 340 240 0 1 {name=l107 lab=VDDP}
C {lab_pin.sym} 340 300 0 1 {name=l108 lab=VSS}

C {sitcrl_ctrl_inv.sym} 40 370 0 0 {name=xa1}
C {lab_pin.sym} 0 370 0 0 {name=l109 lab=A1}
C {lab_pin.sym} 80 370 0 1 {name=l110 lab=A1_N}
C {lab_pin.sym} 30 340 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 40 340 0 1 {name=l112 lab=VDDP}
C {lab_pin.sym} 40 400 0 1 {name=l113 lab=VSS}
C {sitcrl_ctrl_inv.sym} 200 370 0 0 {name=xab1_0}
C {lab_pin.sym} 160 370 0 0 {name=l114 lab=A1_N}
C {lab_pin.sym} 240 370 0 1 {name=l115 lab=AB1}
C {lab_pin.sym} 190 340 0 0 {name=l116 lab=VDD}
C {lab_pin.sym} 200 340 0 1 {name=l117 lab=VDDP}
C {lab_pin.sym} 200 400 0 1 {name=l118 lab=VSS}
C {sitcrl_ctrl_inv.sym} 340 370 0 0 {name=xab1_1}
C {lab_pin.sym} 300 370 0 0 {name=l119 lab=A1_N}
C {lab_pin.sym} 380 370 0 1 {name=l120 lab=AB1}
C {lab_pin.sym} 330 340 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 340 340 0 1 {name=l122 lab=VDDP}
C {lab_pin.sym} 340 400 0 1 {name=l123 lab=VSS}

C {sitcrl_ctrl_inv.sym} 40 470 0 0 {name=xa0}
C {lab_pin.sym} 0 470 0 0 {name=l124 lab=A0}
C {lab_pin.sym} 80 470 0 1 {name=l125 lab=A0_N}
C {lab_pin.sym} 30 440 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 40 440 0 1 {name=l127 lab=VDDP}
C {lab_pin.sym} 40 500 0 1 {name=l128 lab=VSS}
C {sitcrl_ctrl_inv.sym} 200 470 0 0 {name=xab0_0}
C {lab_pin.sym} 160 470 0 0 {name=l129 lab=A0_N}
C {lab_pin.sym} 240 470 0 1 {name=l130 lab=AB0}
C {lab_pin.sym} 190 440 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 200 440 0 1 {name=l132 lab=VDDP}
C {lab_pin.sym} 200 500 0 1 {name=l133 lab=VSS}
C {sitcrl_ctrl_inv.sym} 340 470 0 0 {name=xab0_1}
C {lab_pin.sym} 300 470 0 0 {name=l134 lab=A0_N}
C {lab_pin.sym} 380 470 0 1 {name=l135 lab=AB0}
C {lab_pin.sym} 330 440 0 0 {name=l136 lab=VDD}
C {lab_pin.sym} 340 440 0 1 {name=l137 lab=VDDP}
C {lab_pin.sym} 340 500 0 1 {name=l138 lab=VSS}
