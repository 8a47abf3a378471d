sitcrl header: VDDP droop under 16 write-driver edges at the header and at the farthest column, and the switch's on-resistance

* header, switched on through a kit buffer
xhdr hdr_n vdd vddp 0 sitcrl_header
xdrv_hdr_n hdr_n 0 vbench 0 sg13g2_buf_1
chdr_n hdr_n 0 2f

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* VDDP load of the macro: the strap, the tiles' risers and the columns' rails as resistors
* (spice/sitcrl_vddp.spice, from the drawn widths and lengths), 16 column control tiles with their share of
* the decoupling on the strap, and each column's own VDDP at its rail's end, 38 fF (the
* extracted column's VDDP with its devices, charge of a 0.1 V step at ff, 1.32 V, 125 C)
.include $ROOT/spice/sitcrl_vddp.spice
xpath vddp s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0
+ c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 sitcrl_vddp
xtile0 0 0 db0 mb0 0 vdd q0 vdd s0 0 sitcrl_ctrl_col
xtile1 0 0 db1 mb1 0 vdd q1 vdd s1 0 sitcrl_ctrl_col
xtile2 0 0 db2 mb2 0 vdd q2 vdd s2 0 sitcrl_ctrl_col
xtile3 0 0 db3 mb3 0 vdd q3 vdd s3 0 sitcrl_ctrl_col
xtile4 0 0 db4 mb4 0 vdd q4 vdd s4 0 sitcrl_ctrl_col
xtile5 0 0 db5 mb5 0 vdd q5 vdd s5 0 sitcrl_ctrl_col
xtile6 0 0 db6 mb6 0 vdd q6 vdd s6 0 sitcrl_ctrl_col
xtile7 0 0 db7 mb7 0 vdd q7 vdd s7 0 sitcrl_ctrl_col
xtile8 0 0 db8 mb8 0 vdd q8 vdd s8 0 sitcrl_ctrl_col
xtile9 0 0 db9 mb9 0 vdd q9 vdd s9 0 sitcrl_ctrl_col
xtile10 0 0 db10 mb10 0 vdd q10 vdd s10 0 sitcrl_ctrl_col
xtile11 0 0 db11 mb11 0 vdd q11 vdd s11 0 sitcrl_ctrl_col
xtile12 0 0 db12 mb12 0 vdd q12 vdd s12 0 sitcrl_ctrl_col
xtile13 0 0 db13 mb13 0 vdd q13 vdd s13 0 sitcrl_ctrl_col
xtile14 0 0 db14 mb14 0 vdd q14 vdd s14 0 sitcrl_ctrl_col
xtile15 0 0 db15 mb15 0 vdd q15 vdd s15 0 sitcrl_ctrl_col
ccol0 c0 0 38f
ccol1 c1 0 38f
ccol2 c2 0 38f
ccol3 c3 0 38f
ccol4 c4 0 38f
ccol5 c5 0 38f
ccol6 c6 0 38f
ccol7 c7 0 38f
ccol8 c8 0 38f
ccol9 c9 0 38f
ccol10 c10 0 38f
ccol11 c11 0 38f
ccol12 c12 0 38f
ccol13 c13 0 38f
ccol14 c14 0 38f
ccol15 c15 0 38f

* Write edges of all 16 columns at once, twice, each at its column's write driver: a driver
* pulling its WBL high draws 0.26 mA peak and 28.5 fC from VDDP at ff, 1.32 V, 125 C (extracted
* column, D falling into an unmasked column), a pulse of about 0.22 ns at its base
iedge0 c0 0 pwl(0 0 5n 0 5.1n 0.26m 5.22n 0 25n 0 25.1n 0.26m 25.22n 0)
iedge1 c1 0 pwl(0 0 5n 0 5.1n 0.26m 5.22n 0 25n 0 25.1n 0.26m 25.22n 0)
iedge2 c2 0 pwl(0 0 5n 0 5.1n 0.26m 5.22n 0 25n 0 25.1n 0.26m 25.22n 0)
iedge3 c3 0 pwl(0 0 5n 0 5.1n 0.26m 5.22n 0 25n 0 25.1n 0.26m 25.22n 0)
iedge4 c4 0 pwl(0 0 5n 0 5.1n 0.26m 5.22n 0 25n 0 25.1n 0.26m 25.22n 0)
iedge5 c5 0 pwl(0 0 5n 0 5.1n 0.26m 5.22n 0 25n 0 25.1n 0.26m 25.22n 0)
iedge6 c6 0 pwl(0 0 5n 0 5.1n 0.26m 5.22n 0 25n 0 25.1n 0.26m 25.22n 0)
iedge7 c7 0 pwl(0 0 5n 0 5.1n 0.26m 5.22n 0 25n 0 25.1n 0.26m 25.22n 0)
iedge8 c8 0 pwl(0 0 5n 0 5.1n 0.26m 5.22n 0 25n 0 25.1n 0.26m 25.22n 0)
iedge9 c9 0 pwl(0 0 5n 0 5.1n 0.26m 5.22n 0 25n 0 25.1n 0.26m 25.22n 0)
iedge10 c10 0 pwl(0 0 5n 0 5.1n 0.26m 5.22n 0 25n 0 25.1n 0.26m 25.22n 0)
iedge11 c11 0 pwl(0 0 5n 0 5.1n 0.26m 5.22n 0 25n 0 25.1n 0.26m 25.22n 0)
iedge12 c12 0 pwl(0 0 5n 0 5.1n 0.26m 5.22n 0 25n 0 25.1n 0.26m 25.22n 0)
iedge13 c13 0 pwl(0 0 5n 0 5.1n 0.26m 5.22n 0 25n 0 25.1n 0.26m 25.22n 0)
iedge14 c14 0 pwl(0 0 5n 0 5.1n 0.26m 5.22n 0 25n 0 25.1n 0.26m 25.22n 0)
iedge15 c15 0 pwl(0 0 5n 0 5.1n 0.26m 5.22n 0 25n 0 25.1n 0.26m 25.22n 0)

* a 2 mA step from 40 ns to 60 ns gives the switch's on-resistance
istep vddp 0 pwl(0 0 40n 0 40.1n 2m 60n 2m 60.1n 0)

.options method=gear reltol=1e-4
.csparam vdd_value={vdd}
.save v(vddp) v(c15) v(vdd) v(hdr_n)
.tran 5p 65n

.control
set num_threads=1
run
rusage time
* the lowest VDDP over both edge bursts, against VDD
meas tran vddp_min min v(vddp) from=4n to=39n
meas tran far_min min v(c15) from=4n to=39n
meas tran vddp_idle find v(vddp) at=39n
meas tran vddp_step find v(vddp) at=59n
let droop = (vdd_value - vddp_min) / vdd_value
let droop_mv = (vdd_value - vddp_min) * 1000
let far_droop = (vdd_value - far_min) / vdd_value
let r_on = (vddp_idle - vddp_step) / 2m
echo "vddp_idle_v = $&vddp_idle"
echo "vddp_droop_mv = $&droop_mv"
echo "vddp_droop_frac = $&droop"
echo "far_droop_frac = $&far_droop"
echo "r_on_ohm = $&r_on"
.endc
.end
