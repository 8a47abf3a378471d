sitcrl ctrl: LBE pin to LBEG at the far column tile, and READY_N along the control strip

.include $ROOT/build/stim/ctrl_loads.inc

* end cell and the 16 column tiles, joined as they abut in the macro
xend rde lbe wre ready a3 a2 a1 a0 rdeg lbeg_end wreg ab3 ab2 ab1 ab0 vdd vddp 0 sitcrl_ctrl
xtile0 low low db0 mb0 lbeg0 ready_n0 0 vdd vddp 0 sitcrl_ctrl_col
xtile1 low low db1 mb1 lbeg1 ready_n1 0 vdd vddp 0 sitcrl_ctrl_col
xtile2 low low db2 mb2 lbeg2 ready_n2 0 vdd vddp 0 sitcrl_ctrl_col
xtile3 low low db3 mb3 lbeg3 ready_n3 0 vdd vddp 0 sitcrl_ctrl_col
xtile4 low low db4 mb4 lbeg4 ready_n4 0 vdd vddp 0 sitcrl_ctrl_col
xtile5 low low db5 mb5 lbeg5 ready_n5 0 vdd vddp 0 sitcrl_ctrl_col
xtile6 low low db6 mb6 lbeg6 ready_n6 0 vdd vddp 0 sitcrl_ctrl_col
xtile7 low low db7 mb7 lbeg7 ready_n7 0 vdd vddp 0 sitcrl_ctrl_col
xtile8 low low db8 mb8 lbeg8 ready_n8 0 vdd vddp 0 sitcrl_ctrl_col
xtile9 low low db9 mb9 lbeg9 ready_n9 0 vdd vddp 0 sitcrl_ctrl_col
xtile10 low low db10 mb10 lbeg10 ready_n10 0 vdd vddp 0 sitcrl_ctrl_col
xtile11 low low db11 mb11 lbeg11 ready_n11 0 vdd vddp 0 sitcrl_ctrl_col
xtile12 low low db12 mb12 lbeg12 ready_n12 0 vdd vddp 0 sitcrl_ctrl_col
xtile13 low low db13 mb13 lbeg13 ready_n13 0 vdd vddp 0 sitcrl_ctrl_col
xtile14 low low db14 mb14 lbeg14 ready_n14 0 vdd vddp 0 sitcrl_ctrl_col
xtile15 low low db15 mb15 lbeg15 ready_n15 0 vdd vddp 0 sitcrl_ctrl_col

* Extraction is capacitance only, so the Metal3 tracks' resistance is added here: 0.2 um wide
* at the tech LEF's 0.103 ohm a square, one tile pitch of 4.525 um between tiles, and the
* end cell's 16.1 um from the LBEG riser to its right edge
.param r_tile={0.103 * 4.525 / 0.2}
rlbeg_end lbeg_end lbeg0 {0.103 * 16.1 / 0.2}
rlbeg1 lbeg0 lbeg1 {r_tile}
rlbeg2 lbeg1 lbeg2 {r_tile}
rlbeg3 lbeg2 lbeg3 {r_tile}
rlbeg4 lbeg3 lbeg4 {r_tile}
rlbeg5 lbeg4 lbeg5 {r_tile}
rlbeg6 lbeg5 lbeg6 {r_tile}
rlbeg7 lbeg6 lbeg7 {r_tile}
rlbeg8 lbeg7 lbeg8 {r_tile}
rlbeg9 lbeg8 lbeg9 {r_tile}
rlbeg10 lbeg9 lbeg10 {r_tile}
rlbeg11 lbeg10 lbeg11 {r_tile}
rlbeg12 lbeg11 lbeg12 {r_tile}
rlbeg13 lbeg12 lbeg13 {r_tile}
rlbeg14 lbeg13 lbeg14 {r_tile}
rlbeg15 lbeg14 lbeg15 {r_tile}
rready_n1 ready_n0 ready_n1 {r_tile}
rready_n2 ready_n1 ready_n2 {r_tile}
rready_n3 ready_n2 ready_n3 {r_tile}
rready_n4 ready_n3 ready_n4 {r_tile}
rready_n5 ready_n4 ready_n5 {r_tile}
rready_n6 ready_n5 ready_n6 {r_tile}
rready_n7 ready_n6 ready_n7 {r_tile}
rready_n8 ready_n7 ready_n8 {r_tile}
rready_n9 ready_n8 ready_n9 {r_tile}
rready_n10 ready_n9 ready_n10 {r_tile}
rready_n11 ready_n10 ready_n11 {r_tile}
rready_n12 ready_n11 ready_n12 {r_tile}
rready_n13 ready_n12 ready_n13 {r_tile}
rready_n14 ready_n13 ready_n14 {r_tile}
rready_n15 ready_n14 ready_n15 {r_tile}

* one drawn column's LBE and READY_N on each tile
clbe0 lbeg0 0 {c_col_lbe}
clbe1 lbeg1 0 {c_col_lbe}
clbe2 lbeg2 0 {c_col_lbe}
clbe3 lbeg3 0 {c_col_lbe}
clbe4 lbeg4 0 {c_col_lbe}
clbe5 lbeg5 0 {c_col_lbe}
clbe6 lbeg6 0 {c_col_lbe}
clbe7 lbeg7 0 {c_col_lbe}
clbe8 lbeg8 0 {c_col_lbe}
clbe9 lbeg9 0 {c_col_lbe}
clbe10 lbeg10 0 {c_col_lbe}
clbe11 lbeg11 0 {c_col_lbe}
clbe12 lbeg12 0 {c_col_lbe}
clbe13 lbeg13 0 {c_col_lbe}
clbe14 lbeg14 0 {c_col_lbe}
clbe15 lbeg15 0 {c_col_lbe}
cready_n0 ready_n0 0 {c_col_ready_n}
cready_n1 ready_n1 0 {c_col_ready_n}
cready_n2 ready_n2 0 {c_col_ready_n}
cready_n3 ready_n3 0 {c_col_ready_n}
cready_n4 ready_n4 0 {c_col_ready_n}
cready_n5 ready_n5 0 {c_col_ready_n}
cready_n6 ready_n6 0 {c_col_ready_n}
cready_n7 ready_n7 0 {c_col_ready_n}
cready_n8 ready_n8 0 {c_col_ready_n}
cready_n9 ready_n9 0 {c_col_ready_n}
cready_n10 ready_n10 0 {c_col_ready_n}
cready_n11 ready_n11 0 {c_col_ready_n}
cready_n12 ready_n12 0 {c_col_ready_n}
cready_n13 ready_n13 0 {c_col_ready_n}
cready_n14 ready_n14 0 {c_col_ready_n}
cready_n15 ready_n15 0 {c_col_ready_n}

* READY_N from the sequencer's own output gate, a kit NAND2 as in its netlist, over the
* end cell's 47.6 um on Metal3 (0.2 fF/um, as the top level estimates its wires)
xready_n_gate ready_n_src up high vbench 0 sg13g2_nand2_2
rready_n_end ready_n_src ready_n0 {0.103 * 47.64 / 0.2}
cready_n_end ready_n_src 0 9.5f

* pins through kit buffers on the bench supply, 100 ps edges
xdrv_lbe lbe s_lbe vbench 0 sg13g2_buf_1
xdrv_ready ready high vbench 0 sg13g2_buf_1
xdrv_up up s_up vbench 0 sg13g2_buf_1
xdrv_rde rde low vbench 0 sg13g2_buf_1
xdrv_wre wre low vbench 0 sg13g2_buf_1
xdrv_a3 a3 low vbench 0 sg13g2_buf_1
xdrv_a2 a2 low vbench 0 sg13g2_buf_1
xdrv_a1 a1 low vbench 0 sg13g2_buf_1
xdrv_a0 a0 low vbench 0 sg13g2_buf_1
vs_lbe s_lbe 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0)
vs_up s_up 0 pwl(0 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0)
vhigh high 0 {vdd}
vlow low 0 0

* supplies; VDDP stands for the header's output, switched on
vdd vdd 0 {vdd}
vvddp vddp 0 {vdd}
vbench vbench 0 {vdd}

.csparam vdd_value={vdd}
.save v(lbe) v(lbeg_end) v(lbeg15) v(up) v(ready_n0) v(ready_n15)
.tran 5p 20n

.control
set num_threads=1
run
rusage time
let half = vdd_value / 2
let top = 0.9 * vdd_value
let bottom = 0.1 * vdd_value
* LBE at the end cell's input to LBEG at the far tile, both edges
meas tran lbeg_rise trig v(lbe) val=$&half rise=1 targ v(lbeg15) val=$&half rise=1
meas tran lbeg_fall trig v(lbe) val=$&half fall=1 targ v(lbeg15) val=$&half fall=1
meas tran lbeg_rise_slew trig v(lbeg15) val=$&bottom rise=1 targ v(lbeg15) val=$&top rise=1
meas tran lbeg_fall_slew trig v(lbeg15) val=$&top fall=1 targ v(lbeg15) val=$&bottom fall=1
* READY_N from its gate's input to the far tile, and its edges there
meas tran ready_n_fall trig v(up) val=$&half rise=1 targ v(ready_n15) val=$&half fall=1
meas tran ready_n_rise trig v(up) val=$&half fall=1 targ v(ready_n15) val=$&half rise=1
meas tran ready_n_fall_slew trig v(ready_n15) val=$&top fall=1 targ v(ready_n15) val=$&bottom fall=1
meas tran ready_n_rise_slew trig v(ready_n15) val=$&bottom rise=1 targ v(ready_n15) val=$&top rise=1
let lbeg_rise_ns = lbeg_rise * 1e9
let lbeg_fall_ns = lbeg_fall * 1e9
let lbeg_ns = (lbeg_rise_ns gt lbeg_fall_ns) * lbeg_rise_ns + (lbeg_rise_ns le lbeg_fall_ns) * lbeg_fall_ns
let lbeg_rise_slew_ns = lbeg_rise_slew * 1e9
let lbeg_fall_slew_ns = lbeg_fall_slew * 1e9
let ready_n_fall_ns = ready_n_fall * 1e9
let ready_n_rise_ns = ready_n_rise * 1e9
let ready_n_fall_slew_ns = ready_n_fall_slew * 1e9
let ready_n_rise_slew_ns = ready_n_rise_slew * 1e9
echo "lbeg_rise_ns = $&lbeg_rise_ns"
echo "lbeg_fall_ns = $&lbeg_fall_ns"
echo "lbeg_ns = $&lbeg_ns"
echo "lbeg_rise_slew_ns = $&lbeg_rise_slew_ns"
echo "lbeg_fall_slew_ns = $&lbeg_fall_slew_ns"
echo "ready_n_fall_ns = $&ready_n_fall_ns"
echo "ready_n_rise_ns = $&ready_n_rise_ns"
echo "ready_n_fall_slew_ns = $&ready_n_fall_slew_ns"
echo "ready_n_rise_slew_ns = $&ready_n_rise_slew_ns"
.endc
.end
