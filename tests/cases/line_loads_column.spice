* A two-row column cut down by hand from the extracted sitcrl_col, for the line-load tests
.subckt sitcrl_col WWL1 WWL0 WWLB1 WWLB0 RWL1 RWL0 RWLB1 RWLB0 VDD VSS
X0 wbl WWL0 xcell0_x VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X1 xcell0_x WWL0 xcell0_lp VDD sg13_lv_pmos ad=55.5f pd=0.74u as=13.5f ps=0.33u w=0.15u l=0.13u pre_layout=0
X2 wbl WWLB0 xcell0_x VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X3 xcell0_x WWLB0 xcell0_ln VSS sg13_lv_nmos ad=55.5f pd=0.74u as=13.5f ps=0.33u w=0.15u l=0.13u pre_layout=0
X4 xcell0_rn RWL0 rbl VSS sg13_lv_nmos ad=13.5f pd=0.33u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X5 xcell0_rp RWLB0 rbl VDD sg13_lv_pmos ad=13.5f pd=0.33u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X6 wbl WWL1 xcell1_x VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X7 xcell1_x WWL1 xcell1_lp VDD sg13_lv_pmos w=0.15u l=0.13u pre_layout=0
X8 wbl WWLB1 xcell1_x VDD sg13_lv_pmos w=0.15u l=0.13u pre_layout=0
X9 xcell1_x WWLB1 xcell1_ln VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X10 xcell1_rn RWL1 rbl VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X11 xcell1_rp RWLB1 rbl VDD sg13_lv_pmos w=0.15u l=0.13u pre_layout=0
Cw1 WWL0 VSS 1f
Cw2 WWL0 WWLB0 0.5f
Cw3 WWLB0 VDD 1e-15
Cw4 RWL0 VSS 0.8f
Cw5 RWLB0 VSS 0.6f
Cw6 RWL0 RWLB0 0.2f
Cw7 WWL1 VSS 2f
Cw8 WWLB1 VSS 1.5f
Cw9 RWL1 VSS 0.5f
Cw10 RWLB1 VSS 0.5f
Cw11 rbl VSS 20f
.ends
