sitcrl keeper: keeper current against one cell's read current, both directions

* the cell and the column periphery from their schematics
.include $ROOT/build/netlist/sitcrl_cell.spice
.include $ROOT/build/netlist/sitcrl_colper.spice

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* each cell's read stack on a supply of its own, so its current is measured alone
vcell_up vdd_up 0 {vdd}
vcell_down vss_down 0 0

* VDDP from the header, switched on
xdrv_hdr_n hdr_n 0 vbench 0 sg13g2_buf_1
xhdr hdr_n vdd vddp 0 sitcrl_header

* one row open through its driver and clamp
* The write word lines are open too, so each write driver sets its cell's X and the operating
* point is unique: with the loop closed, gmin stepping settled the pull-up cell at X = 0 at
* -40 C. The read stack sees the same Y either way.
xtie_rsel_n rsel_n 0 vbench 0 sg13g2_buf_1
xtie_wsel_n wsel_n 0 vbench 0 sg13g2_buf_1
xtie_clamp clamp 0 vbench 0 sg13g2_buf_1
xtie_clamp_n clamp_n vbench vbench 0 sg13g2_buf_1
xwldrv rsel_n wsel_n re re_n we we_n vdd vddp 0 sitcrl_wldrv
xwlclamp re re_n we we_n clamp clamp_n wwl wwlb rwl rwlb vdd 0 sitcrl_wlclamp

* periphery pins: unmasked, D = 0 writes X = 1 and D = 1 writes X = 0
xtie_d_up d_up 0 vbench 0 sg13g2_buf_1
xtie_d_down d_down vbench vbench 0 sg13g2_buf_1
xtie_m m 0 vbench 0 sg13g2_buf_1
xtie_lbe lbe 0 vbench 0 sg13g2_buf_1
xtie_ready_n ready_n 0 vbench 0 sg13g2_buf_1

* pulling up: the cell holds X = 1 and drives RBL against the keeper NMOS
xcell_up wbl_up rbl_up wwl wwlb rwl rwlb vdd_up 0 sitcrl_cell
xper_up rbl_up wbl_up d_up m lbe ready_n q_up vdd vddp 0 sitcrl_colper
xload_q_up load_q_up q_up vbench 0 sg13g2_buf_1
cload_q_up q_up 0 10f
vforce_up sweep rbl_up 0

* pulling down: the cell holds X = 0 and drives RBL against the keeper PMOS
xcell_down wbl_down rbl_down wwl wwlb rwl rwlb vdd vss_down sitcrl_cell
xper_down rbl_down wbl_down d_down m lbe ready_n q_down vdd vddp 0 sitcrl_colper
xload_q_down load_q_down q_down vbench 0 sg13g2_buf_1
cload_q_down q_down 0 10f
vforce_down sweep rbl_down 0

* RBL of both held by one swept source through the ammeters above
vsweep sweep 0 0
.csparam vdd_sweep={vdd}

.control
set num_threads=1
dc vsweep 0 $&vdd_sweep 2m
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata keeper.txt v(vddp) v(xper_up.so) i(vforce_up) i(vcell_up) i(vforce_down) i(vcell_down) v(xcell_up.x) v(xcell_down.x)
.endc
.end
