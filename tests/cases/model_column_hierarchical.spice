* sitcrl_col, a flat test column
.subckt sitcrl_col WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 WWLB15 WWLB14 WWLB13 WWLB12 WWLB11 WWLB10 WWLB9 WWLB8 WWLB7 WWLB6 WWLB5 WWLB4 WWLB3 WWLB2 WWLB1 WWLB0 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 RWLB15 RWLB14 RWLB13 RWLB12 RWLB11 RWLB10 RWLB9 RWLB8 RWLB7 RWLB6 RWLB5 RWLB4 RWLB3 RWLB2 RWLB1 RWLB0 D M LBE READY_N Q VDD VDDP VSS
xcell0 wbl rbl WWL0 WWLB0 RWL0 RWLB0 VDD VSS sitcrl_cell
xcell1 wbl rbl WWL1 WWLB1 RWL1 RWLB1 VDD VSS sitcrl_cell
xcell2 wbl rbl WWL2 WWLB2 RWL2 RWLB2 VDD VSS sitcrl_cell
xcell3 wbl rbl WWL3 WWLB3 RWL3 RWLB3 VDD VSS sitcrl_cell
xcell4 wbl rbl WWL4 WWLB4 RWL4 RWLB4 VDD VSS sitcrl_cell
xcell5 wbl rbl WWL5 WWLB5 RWL5 RWLB5 VDD VSS sitcrl_cell
xcell6 wbl rbl WWL6 WWLB6 RWL6 RWLB6 VDD VSS sitcrl_cell
xcell7 wbl rbl WWL7 WWLB7 RWL7 RWLB7 VDD VSS sitcrl_cell
xcell8 wbl rbl WWL8 WWLB8 RWL8 RWLB8 VDD VSS sitcrl_cell
xcell9 wbl rbl WWL9 WWLB9 RWL9 RWLB9 VDD VSS sitcrl_cell
xcell10 wbl rbl WWL10 WWLB10 RWL10 RWLB10 VDD VSS sitcrl_cell
xcell11 wbl rbl WWL11 WWLB11 RWL11 RWLB11 VDD VSS sitcrl_cell
xcell12 wbl rbl WWL12 WWLB12 RWL12 RWLB12 VDD VSS sitcrl_cell
xcell13 wbl rbl WWL13 WWLB13 RWL13 RWLB13 VDD VSS sitcrl_cell
xcell14 wbl rbl WWL14 WWLB14 RWL14 RWLB14 VDD VSS sitcrl_cell
xcell15 wbl rbl WWL15 WWLB15 RWL15 RWLB15 VDD VSS sitcrl_cell
Cw0 rbl VSS 1e-14
Cw1 RWL3 rbl 4f
Cw2 rbl xper_so 0.0005p
Cw3 wbl VSS 7f
Cw4 rbl rbl 1f
.ends sitcrl_col
