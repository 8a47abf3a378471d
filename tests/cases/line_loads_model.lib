* Oxide and overlap entries of the kit's sg13_lv cards, in round figures, for the line-load tests
.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ toxo          =  '2e-09*sg13g2_lv_nmos_toxo'   epsroxo       =  4.0
+ toxovo        =  '2e-09*sg13g2_lv_nmos_toxovo'
+ lov           =  '3e-08 -((1-pre_layout)*1e-08 )'   lovd = 0.0
.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ toxo          =  '1e-09*sg13g2_lv_pmos_toxo'   epsroxo       =  4.0
+ toxovo        =  '1e-09*sg13g2_lv_pmos_toxovo'
+ lov           =  '2e-08 -((1-pre_layout)*1e-08 ) '   lovd = 0.0
