sitcrl col_access: read word line to Q on the drawn column, both polarities

* column: write word lines closed, read word lines of rows 15 and 14 driven
xcol wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low
+ wl_high wl_high wl_high wl_high wl_high wl_high wl_high wl_high wl_high wl_high wl_high wl_high wl_high wl_high wl_high wl_high
+ rwl15 rwl14 wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low
+ rwlb15 rwlb14 wl_high wl_high wl_high wl_high wl_high wl_high wl_high wl_high wl_high wl_high wl_high wl_high wl_high wl_high
+ d m lbe ready_n q vdd vddp 0 sitcrl_col

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
* VDDP stands for the output of sitcrl_header, switched on; the whole-macro access bench
* runs the real header and its droop
vvddp vddp 0 {vdd}

* read word lines of rows 15 and 14, the two farthest from the periphery, each through a kit
* buffer; each line carries the other 15 columns' share of its wire and read gates, from the
* extracted column
.include $ROOT/build/stim/line_loads.inc
vs_rwl15 s_rwl15 0 pwl(0 0 2n 0 2.1n {vdd} 8n {vdd} 8.1n 0)
vs_rwlb15 s_rwlb15 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 8n 0 8.1n {vdd})
vs_rwl14 s_rwl14 0 pwl(0 0 12n 0 12.1n {vdd} 18n {vdd} 18.1n 0)
vs_rwlb14 s_rwlb14 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 18n 0 18.1n {vdd})
xdrv_rwl15 rwl15 s_rwl15 vbench 0 sg13g2_buf_1
xdrv_rwlb15 rwlb15 s_rwlb15 vbench 0 sg13g2_buf_1
xdrv_rwl14 rwl14 s_rwl14 vbench 0 sg13g2_buf_1
xdrv_rwlb14 rwlb14 s_rwlb14 vbench 0 sg13g2_buf_1
crwl15 rwl15 0 {c_rwl_line}
crwlb15 rwlb15 0 {c_rwlb_line}
crwl14 rwl14 0 {c_rwl_line}
crwlb14 rwlb14 0 {c_rwlb_line}

* the closed word lines, held by kit buffers
xtie_low wl_low 0 vbench 0 sg13g2_buf_1
xtie_high wl_high vbench vbench 0 sg13g2_buf_1

* periphery pins: no write, the macro is up
xtie_d d 0 vbench 0 sg13g2_buf_1
xtie_m m 0 vbench 0 sg13g2_buf_1
xtie_lbe lbe 0 vbench 0 sg13g2_buf_1
xtie_ready_n ready_n 0 vbench 0 sg13g2_buf_1

* Q into the next stage
xload_q load_q q vbench 0 sg13g2_buf_1
cload_q q 0 10f

* row 15 holds X = 1 and row 14 X = 0, the rest alternate; RBL starts at 0 as the keeper
* holds it after a read of X = 0, so both reads swing the bit line fully
.ic v(xcol.xcell15.x)={vdd} v(xcol.xcell15.y)=0 v(xcol.xcell14.x)=0 v(xcol.xcell14.y)={vdd}
.ic v(xcol.xcell13.x)={vdd} v(xcol.xcell13.y)=0 v(xcol.xcell12.x)=0 v(xcol.xcell12.y)={vdd}
.ic v(xcol.xcell11.x)={vdd} v(xcol.xcell11.y)=0 v(xcol.xcell10.x)=0 v(xcol.xcell10.y)={vdd}
.ic v(xcol.xcell9.x)={vdd} v(xcol.xcell9.y)=0 v(xcol.xcell8.x)=0 v(xcol.xcell8.y)={vdd}
.ic v(xcol.xcell7.x)={vdd} v(xcol.xcell7.y)=0 v(xcol.xcell6.x)=0 v(xcol.xcell6.y)={vdd}
.ic v(xcol.xcell5.x)={vdd} v(xcol.xcell5.y)=0 v(xcol.xcell4.x)=0 v(xcol.xcell4.y)={vdd}
.ic v(xcol.xcell3.x)={vdd} v(xcol.xcell3.y)=0 v(xcol.xcell2.x)=0 v(xcol.xcell2.y)={vdd}
.ic v(xcol.xcell1.x)={vdd} v(xcol.xcell1.y)=0 v(xcol.xcell0.x)=0 v(xcol.xcell0.y)={vdd}
.ic v(xcol.rbl)=0 v(xcol.xper.so)={vdd}

.options method=gear reltol=1e-3
.csparam vdd_value={vdd}
.save v(rwl15) v(rwl14) v(q) v(xcol.rbl) v(xcol.xcell15.x) v(xcol.xcell14.x) v(xcol.xcell3.x) v(xcol.xcell3.y)
.tran 0.2n 22n

.control
set num_threads=1
run
rusage time
let half = vdd_value / 2
* X = 1 read: Q falls; X = 0 read: Q rises
meas tran t_fall trig v(rwl15) val=$&half rise=1 targ v(q) val=$&half fall=1 td=2n
meas tran t_rise trig v(rwl14) val=$&half rise=1 targ v(q) val=$&half rise=1 td=12n
let t_fall_ns = t_fall * 1e9
let t_rise_ns = t_rise * 1e9
let t_worst = t_fall_ns
if t_rise_ns > t_fall_ns
  let t_worst = t_rise_ns
end
echo "t_access_fall_ns = $&t_fall_ns"
echo "t_access_rise_ns = $&t_rise_ns"
echo "t_access_ns = $&t_worst"
* the stored bits after both reads are counted by the post script, which refuses a missing vector
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata col_access.txt v(xcol.xcell15.x) v(xcol.xcell14.x) v(xcol.xcell3.x) v(xcol.xcell3.y)
.endc
.end
