* sitcrl_col, a flat test column
.subckt sitcrl_col WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 WWLB15 WWLB14 WWLB13 WWLB12 WWLB11 WWLB10 WWLB9 WWLB8 WWLB7 WWLB6 WWLB5 WWLB4 WWLB3 WWLB2 WWLB1 WWLB0 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 RWLB15 RWLB14 RWLB13 RWLB12 RWLB11 RWLB10 RWLB9 RWLB8 RWLB7 RWLB6 RWLB5 RWLB4 RWLB3 RWLB2 RWLB1 RWLB0 D M LBE READY_N Q VDD VDDP VSS
X0 xcell0_y xcell0_x VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X1 xcell0_y xcell0_x VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X2 xcell0_lp xcell0_y VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X3 xcell0_x WWL0 xcell0_lp VDD sg13_lv_pmos w=0.15u l=0.13u
X4 xcell0_ln xcell0_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X5 xcell0_x WWLB0 xcell0_ln VSS sg13_lv_nmos w=0.15u l=0.13u
X6 wbl WWL0 xcell0_x VSS sg13_lv_nmos w=0.15u l=0.13u
X7 wbl WWLB0 xcell0_x VDD sg13_lv_pmos w=0.15u l=0.13u
X8 xcell0_rp xcell0_y VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X9 rbl RWLB0 xcell0_rp VDD sg13_lv_pmos w=0.15u l=0.13u
X10 xcell0_rn xcell0_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X11 rbl RWL0 xcell0_rn VSS sg13_lv_nmos w=0.15u l=0.13u
X12 xcell1_y xcell1_x VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X13 xcell1_y xcell1_x VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X14 xcell1_lp xcell1_y VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X15 xcell1_x WWL1 xcell1_lp VDD sg13_lv_pmos w=0.15u l=0.13u
X16 xcell1_ln xcell1_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X17 xcell1_x WWLB1 xcell1_ln VSS sg13_lv_nmos w=0.15u l=0.13u
X18 wbl WWL1 xcell1_x VSS sg13_lv_nmos w=0.15u l=0.13u
X19 wbl WWLB1 xcell1_x VDD sg13_lv_pmos w=0.15u l=0.13u
X20 xcell1_rp xcell1_y VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X21 rbl RWLB1 xcell1_rp VDD sg13_lv_pmos w=0.15u l=0.13u
X22 xcell1_rn xcell1_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X23 rbl RWL1 xcell1_rn VSS sg13_lv_nmos w=0.15u l=0.13u
X24 xcell2_y xcell2_x VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X25 xcell2_y xcell2_x VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X26 xcell2_lp xcell2_y VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X27 xcell2_x WWL2 xcell2_lp VDD sg13_lv_pmos w=0.15u l=0.13u
X28 xcell2_ln xcell2_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X29 xcell2_x WWLB2 xcell2_ln VSS sg13_lv_nmos w=0.15u l=0.13u
X30 wbl WWL2 xcell2_x VSS sg13_lv_nmos w=0.15u l=0.13u
X31 wbl WWLB2 xcell2_x VDD sg13_lv_pmos w=0.15u l=0.13u
X32 xcell2_rp xcell2_y VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X33 rbl RWLB2 xcell2_rp VDD sg13_lv_pmos w=0.15u l=0.13u
X34 xcell2_rn xcell2_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X35 rbl RWL2 xcell2_rn VSS sg13_lv_nmos w=0.15u l=0.13u
X36 xcell3_y xcell3_x VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X37 xcell3_y xcell3_x VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X38 xcell3_lp xcell3_y VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X39 xcell3_x WWL3 xcell3_lp VDD sg13_lv_pmos w=0.15u l=0.13u
X40 xcell3_ln xcell3_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X41 xcell3_x WWLB3 xcell3_ln VSS sg13_lv_nmos w=0.15u l=0.13u
X42 wbl WWL3 xcell3_x VSS sg13_lv_nmos w=0.15u l=0.13u
X43 wbl WWLB3 xcell3_x VDD sg13_lv_pmos w=0.15u l=0.13u
X44 xcell3_rp xcell3_y VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X45 rbl RWLB3 xcell3_rp VDD sg13_lv_pmos w=0.15u l=0.13u
X46 xcell3_rn xcell3_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X47 rbl RWL3 xcell3_rn VSS sg13_lv_nmos w=0.15u l=0.13u
X48 xcell4_y xcell4_x VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X49 xcell4_y xcell4_x VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X50 xcell4_lp xcell4_y VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X51 xcell4_x WWL4 xcell4_lp VDD sg13_lv_pmos w=0.15u l=0.13u
X52 xcell4_ln xcell4_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X53 xcell4_x WWLB4 xcell4_ln VSS sg13_lv_nmos w=0.15u l=0.13u
X54 wbl WWL4 xcell4_x VSS sg13_lv_nmos w=0.15u l=0.13u
X55 wbl WWLB4 xcell4_x VDD sg13_lv_pmos w=0.15u l=0.13u
X56 xcell4_rp xcell4_y VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X57 rbl RWLB4 xcell4_rp VDD sg13_lv_pmos w=0.15u l=0.13u
X58 xcell4_rn xcell4_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X59 rbl RWL4 xcell4_rn VSS sg13_lv_nmos w=0.15u l=0.13u
X60 xcell5_y xcell5_x VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X61 xcell5_y xcell5_x VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X62 xcell5_lp xcell5_y VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X63 xcell5_x WWL5 xcell5_lp VDD sg13_lv_pmos w=0.15u l=0.13u
X64 xcell5_ln xcell5_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X65 xcell5_x WWLB5 xcell5_ln VSS sg13_lv_nmos w=0.15u l=0.13u
X66 wbl WWL5 xcell5_x VSS sg13_lv_nmos w=0.15u l=0.13u
X67 wbl WWLB5 xcell5_x VDD sg13_lv_pmos w=0.15u l=0.13u
X68 xcell5_rp xcell5_y VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X69 rbl RWLB5 xcell5_rp VDD sg13_lv_pmos w=0.15u l=0.13u
X70 xcell5_rn xcell5_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X71 rbl RWL5 xcell5_rn VSS sg13_lv_nmos w=0.15u l=0.13u
X72 xcell6_y xcell6_x VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X73 xcell6_y xcell6_x VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X74 xcell6_lp xcell6_y VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X75 xcell6_x WWL6 xcell6_lp VDD sg13_lv_pmos w=0.15u l=0.13u
X76 xcell6_ln xcell6_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X77 xcell6_x WWLB6 xcell6_ln VSS sg13_lv_nmos w=0.15u l=0.13u
X78 wbl WWL6 xcell6_x VSS sg13_lv_nmos w=0.15u l=0.13u
X79 wbl WWLB6 xcell6_x VDD sg13_lv_pmos w=0.15u l=0.13u
X80 xcell6_rp xcell6_y VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X81 rbl RWLB6 xcell6_rp VDD sg13_lv_pmos w=0.15u l=0.13u
X82 xcell6_rn xcell6_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X83 rbl RWL6 xcell6_rn VSS sg13_lv_nmos w=0.15u l=0.13u
X84 xcell7_y xcell7_x VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X85 xcell7_y xcell7_x VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X86 xcell7_lp xcell7_y VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X87 xcell7_x WWL7 xcell7_lp VDD sg13_lv_pmos w=0.15u l=0.13u
X88 xcell7_ln xcell7_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X89 xcell7_x WWLB7 xcell7_ln VSS sg13_lv_nmos w=0.15u l=0.13u
X90 wbl WWL7 xcell7_x VSS sg13_lv_nmos w=0.15u l=0.13u
X91 wbl WWLB7 xcell7_x VDD sg13_lv_pmos w=0.15u l=0.13u
X92 xcell7_rp xcell7_y VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X93 rbl RWLB7 xcell7_rp VDD sg13_lv_pmos w=0.15u l=0.13u
X94 xcell7_rn xcell7_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X95 rbl RWL7 xcell7_rn VSS sg13_lv_nmos w=0.15u l=0.13u
X96 xcell8_y xcell8_x VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X97 xcell8_y xcell8_x VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X98 xcell8_lp xcell8_y VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X99 xcell8_x WWL8 xcell8_lp VDD sg13_lv_pmos w=0.15u l=0.13u
X100 xcell8_ln xcell8_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X101 xcell8_x WWLB8 xcell8_ln VSS sg13_lv_nmos w=0.15u l=0.13u
X102 wbl WWL8 xcell8_x VSS sg13_lv_nmos w=0.15u l=0.13u
X103 wbl WWLB8 xcell8_x VDD sg13_lv_pmos w=0.15u l=0.13u
X104 xcell8_rp xcell8_y VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X105 rbl RWLB8 xcell8_rp VDD sg13_lv_pmos w=0.15u l=0.13u
X106 xcell8_rn xcell8_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X107 rbl RWL8 xcell8_rn VSS sg13_lv_nmos w=0.15u l=0.13u
X108 xcell9_y xcell9_x VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X109 xcell9_y xcell9_x VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X110 xcell9_lp xcell9_y VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X111 xcell9_x WWL9 xcell9_lp VDD sg13_lv_pmos w=0.15u l=0.13u
X112 xcell9_ln xcell9_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X113 xcell9_x WWLB9 xcell9_ln VSS sg13_lv_nmos w=0.15u l=0.13u
X114 wbl WWL9 xcell9_x VSS sg13_lv_nmos w=0.15u l=0.13u
X115 wbl WWLB9 xcell9_x VDD sg13_lv_pmos w=0.15u l=0.13u
X116 xcell9_rp xcell9_y VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X117 rbl RWLB9 xcell9_rp VDD sg13_lv_pmos w=0.15u l=0.13u
X118 xcell9_rn xcell9_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X119 rbl RWL9 xcell9_rn VSS sg13_lv_nmos w=0.15u l=0.13u
X120 xcell10_y xcell10_x VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X121 xcell10_y xcell10_x VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X122 xcell10_lp xcell10_y VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X123 xcell10_x WWL10 xcell10_lp VDD sg13_lv_pmos w=0.15u l=0.13u
X124 xcell10_ln xcell10_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X125 xcell10_x WWLB10 xcell10_ln VSS sg13_lv_nmos w=0.15u l=0.13u
X126 wbl WWL10 xcell10_x VSS sg13_lv_nmos w=0.15u l=0.13u
X127 wbl WWLB10 xcell10_x VDD sg13_lv_pmos w=0.15u l=0.13u
X128 xcell10_rp xcell10_y VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X129 rbl RWLB10 xcell10_rp VDD sg13_lv_pmos w=0.15u l=0.13u
X130 xcell10_rn xcell10_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X131 rbl RWL10 xcell10_rn VSS sg13_lv_nmos w=0.15u l=0.13u
X132 xcell11_y xcell11_x VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X133 xcell11_y xcell11_x VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X134 xcell11_lp xcell11_y VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X135 xcell11_x WWL11 xcell11_lp VDD sg13_lv_pmos w=0.15u l=0.13u
X136 xcell11_ln xcell11_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X137 xcell11_x WWLB11 xcell11_ln VSS sg13_lv_nmos w=0.15u l=0.13u
X138 wbl WWL11 xcell11_x VSS sg13_lv_nmos w=0.15u l=0.13u
X139 wbl WWLB11 xcell11_x VDD sg13_lv_pmos w=0.15u l=0.13u
X140 xcell11_rp xcell11_y VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X141 rbl RWLB11 xcell11_rp VDD sg13_lv_pmos w=0.15u l=0.13u
X142 xcell11_rn xcell11_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X143 rbl RWL11 xcell11_rn VSS sg13_lv_nmos w=0.15u l=0.13u
X144 xcell12_y xcell12_x VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X145 xcell12_y xcell12_x VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X146 xcell12_lp xcell12_y VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X147 xcell12_x WWL12 xcell12_lp VDD sg13_lv_pmos w=0.15u l=0.13u
X148 xcell12_ln xcell12_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X149 xcell12_x WWLB12 xcell12_ln VSS sg13_lv_nmos w=0.15u l=0.13u
X150 wbl WWL12 xcell12_x VSS sg13_lv_nmos w=0.15u l=0.13u
X151 wbl WWLB12 xcell12_x VDD sg13_lv_pmos w=0.15u l=0.13u
X152 xcell12_rp xcell12_y VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X153 rbl RWLB12 xcell12_rp VDD sg13_lv_pmos w=0.15u l=0.13u
X154 xcell12_rn xcell12_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X155 rbl RWL12 xcell12_rn VSS sg13_lv_nmos w=0.15u l=0.13u
X156 xcell13_y xcell13_x VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X157 xcell13_y xcell13_x VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X158 xcell13_lp xcell13_y VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X159 xcell13_x WWL13 xcell13_lp VDD sg13_lv_pmos w=0.15u l=0.13u
X160 xcell13_ln xcell13_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X161 xcell13_x WWLB13 xcell13_ln VSS sg13_lv_nmos w=0.15u l=0.13u
X162 wbl WWL13 xcell13_x VSS sg13_lv_nmos w=0.15u l=0.13u
X163 wbl WWLB13 xcell13_x VDD sg13_lv_pmos w=0.15u l=0.13u
X164 xcell13_rp xcell13_y VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X165 rbl RWLB13 xcell13_rp VDD sg13_lv_pmos w=0.15u l=0.13u
X166 xcell13_rn xcell13_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X167 rbl RWL13 xcell13_rn VSS sg13_lv_nmos w=0.15u l=0.13u
X168 xcell14_y xcell14_x VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X169 xcell14_y xcell14_x VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X170 xcell14_lp xcell14_y VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X171 xcell14_x WWL14 xcell14_lp VDD sg13_lv_pmos w=0.15u l=0.13u
X172 xcell14_ln xcell14_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X173 xcell14_x WWLB14 xcell14_ln VSS sg13_lv_nmos w=0.15u l=0.13u
X174 wbl WWL14 xcell14_x VSS sg13_lv_nmos w=0.15u l=0.13u
X175 wbl WWLB14 xcell14_x VDD sg13_lv_pmos w=0.15u l=0.13u
X176 xcell14_rp xcell14_y VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X177 rbl RWLB14 xcell14_rp VDD sg13_lv_pmos w=0.15u l=0.13u
X178 xcell14_rn xcell14_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X179 rbl RWL14 xcell14_rn VSS sg13_lv_nmos w=0.15u l=0.13u
X180 xcell15_y xcell15_x VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X181 xcell15_y xcell15_x VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X182 xcell15_lp xcell15_y VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X183 xcell15_x WWL15 xcell15_lp VDD sg13_lv_pmos w=0.15u l=0.13u
X184 xcell15_ln xcell15_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X185 xcell15_x WWLB15 xcell15_ln VSS sg13_lv_nmos w=0.15u l=0.13u
X186 wbl WWL15 xcell15_x VSS sg13_lv_nmos w=0.15u l=0.13u
X187 wbl WWLB15 xcell15_x VDD sg13_lv_pmos w=0.15u l=0.13u
X188 xcell15_rp xcell15_y VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X189 rbl RWLB15 xcell15_rp VDD sg13_lv_pmos w=0.15u l=0.13u
X190 xcell15_rn xcell15_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X191 rbl RWL15 xcell15_rn VSS sg13_lv_nmos w=0.15u l=0.13u
X192 xper_so rbl VDDP VDD sg13_lv_pmos w=0.3u l=0.13u
X193 xper_so rbl VSS VSS sg13_lv_nmos w=1u l=0.13u
X194 rbl xper_so VSS VSS sg13_lv_nmos w=0.15u l=8u
Cw0 rbl VSS 1e-14
Cw1 RWL3 rbl 4f
Cw2 rbl xper_so 0.0005p
Cw3 wbl VSS 7f
Cw4 rbl rbl 1f
.ends sitcrl_col
