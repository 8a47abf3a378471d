* A column periphery cut down by hand from the extracted sitcrl_col, for the port-load tests
.subckt sitcrl_col D M LBE READY_N Q VDD VDDP VSS
X31 VSS LBE xper_ns VSS sg13_lv_nmos ad=84.375f pd=0.95u as=97.5f ps=0.95u w=0.3u l=0.13u pre_layout=0
X202 VDDP LBE xper_sel_n VDD sg13_lv_pmos ad=97.5f pd=0.95u as=97.5f ps=0.95u w=0.3u l=0.13u pre_layout=0
X51 xper_qp READY_N VDD VDD sg13_lv_pmos w=0.8u l=0.13u pre_layout=0
X98 Q READY_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X99 Q D VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
Cw0 D LBE 0.5f
Cw1 LBE VSS 1f
Cw2 LBE LBE 7f
Cw3 READY_N VDD 2f
Cw4 M VSS 3f
.ends
