sitcrl row_slice: one word-line driver and clamp into the four lines of a row, far-column edges and skew

.include $ROOT/build/stim/line_loads.inc

* row slice under test, header on and clamps released
xdrv rsel_n wsel_n re re_n we we_n vdd vddp 0 sitcrl_wldrv
xclamp re re_n we we_n clamp clamp_n wwl0 wwlb0 rwl0 rwlb0 vdd 0 sitcrl_wlclamp

* supplies; VDDP stands for the header's output, switched on
vdd vdd 0 {vdd}
vvddp vddp 0 {vdd}

* Metal3 word line over one column: 0.2 um wide and 4.525 um long is 22.6 squares, and at
* the kit's 0.088 ohm a square that is 1.99 ohm
.param r_col={0.088 * 4.525 / 0.2}

.subckt line_section a b c_col=1f
r1 a b {r_col}
c1 b 0 {c_col}
.ends

* WWL across the 16 columns
xwwl1 wwl0 wwl1 line_section c_col={c_wwl_col}
xwwl2 wwl1 wwl2 line_section c_col={c_wwl_col}
xwwl3 wwl2 wwl3 line_section c_col={c_wwl_col}
xwwl4 wwl3 wwl4 line_section c_col={c_wwl_col}
xwwl5 wwl4 wwl5 line_section c_col={c_wwl_col}
xwwl6 wwl5 wwl6 line_section c_col={c_wwl_col}
xwwl7 wwl6 wwl7 line_section c_col={c_wwl_col}
xwwl8 wwl7 wwl8 line_section c_col={c_wwl_col}
xwwl9 wwl8 wwl9 line_section c_col={c_wwl_col}
xwwl10 wwl9 wwl10 line_section c_col={c_wwl_col}
xwwl11 wwl10 wwl11 line_section c_col={c_wwl_col}
xwwl12 wwl11 wwl12 line_section c_col={c_wwl_col}
xwwl13 wwl12 wwl13 line_section c_col={c_wwl_col}
xwwl14 wwl13 wwl14 line_section c_col={c_wwl_col}
xwwl15 wwl14 wwl15 line_section c_col={c_wwl_col}
xwwl16 wwl15 wwl16 line_section c_col={c_wwl_col}

* WWLB across the 16 columns
xwwlb1 wwlb0 wwlb1 line_section c_col={c_wwlb_col}
xwwlb2 wwlb1 wwlb2 line_section c_col={c_wwlb_col}
xwwlb3 wwlb2 wwlb3 line_section c_col={c_wwlb_col}
xwwlb4 wwlb3 wwlb4 line_section c_col={c_wwlb_col}
xwwlb5 wwlb4 wwlb5 line_section c_col={c_wwlb_col}
xwwlb6 wwlb5 wwlb6 line_section c_col={c_wwlb_col}
xwwlb7 wwlb6 wwlb7 line_section c_col={c_wwlb_col}
xwwlb8 wwlb7 wwlb8 line_section c_col={c_wwlb_col}
xwwlb9 wwlb8 wwlb9 line_section c_col={c_wwlb_col}
xwwlb10 wwlb9 wwlb10 line_section c_col={c_wwlb_col}
xwwlb11 wwlb10 wwlb11 line_section c_col={c_wwlb_col}
xwwlb12 wwlb11 wwlb12 line_section c_col={c_wwlb_col}
xwwlb13 wwlb12 wwlb13 line_section c_col={c_wwlb_col}
xwwlb14 wwlb13 wwlb14 line_section c_col={c_wwlb_col}
xwwlb15 wwlb14 wwlb15 line_section c_col={c_wwlb_col}
xwwlb16 wwlb15 wwlb16 line_section c_col={c_wwlb_col}

* RWL across the 16 columns
xrwl1 rwl0 rwl1 line_section c_col={c_rwl_col}
xrwl2 rwl1 rwl2 line_section c_col={c_rwl_col}
xrwl3 rwl2 rwl3 line_section c_col={c_rwl_col}
xrwl4 rwl3 rwl4 line_section c_col={c_rwl_col}
xrwl5 rwl4 rwl5 line_section c_col={c_rwl_col}
xrwl6 rwl5 rwl6 line_section c_col={c_rwl_col}
xrwl7 rwl6 rwl7 line_section c_col={c_rwl_col}
xrwl8 rwl7 rwl8 line_section c_col={c_rwl_col}
xrwl9 rwl8 rwl9 line_section c_col={c_rwl_col}
xrwl10 rwl9 rwl10 line_section c_col={c_rwl_col}
xrwl11 rwl10 rwl11 line_section c_col={c_rwl_col}
xrwl12 rwl11 rwl12 line_section c_col={c_rwl_col}
xrwl13 rwl12 rwl13 line_section c_col={c_rwl_col}
xrwl14 rwl13 rwl14 line_section c_col={c_rwl_col}
xrwl15 rwl14 rwl15 line_section c_col={c_rwl_col}
xrwl16 rwl15 rwl16 line_section c_col={c_rwl_col}

* RWLB across the 16 columns
xrwlb1 rwlb0 rwlb1 line_section c_col={c_rwlb_col}
xrwlb2 rwlb1 rwlb2 line_section c_col={c_rwlb_col}
xrwlb3 rwlb2 rwlb3 line_section c_col={c_rwlb_col}
xrwlb4 rwlb3 rwlb4 line_section c_col={c_rwlb_col}
xrwlb5 rwlb4 rwlb5 line_section c_col={c_rwlb_col}
xrwlb6 rwlb5 rwlb6 line_section c_col={c_rwlb_col}
xrwlb7 rwlb6 rwlb7 line_section c_col={c_rwlb_col}
xrwlb8 rwlb7 rwlb8 line_section c_col={c_rwlb_col}
xrwlb9 rwlb8 rwlb9 line_section c_col={c_rwlb_col}
xrwlb10 rwlb9 rwlb10 line_section c_col={c_rwlb_col}
xrwlb11 rwlb10 rwlb11 line_section c_col={c_rwlb_col}
xrwlb12 rwlb11 rwlb12 line_section c_col={c_rwlb_col}
xrwlb13 rwlb12 rwlb13 line_section c_col={c_rwlb_col}
xrwlb14 rwlb13 rwlb14 line_section c_col={c_rwlb_col}
xrwlb15 rwlb14 rwlb15 line_section c_col={c_rwlb_col}
xrwlb16 rwlb15 rwlb16 line_section c_col={c_rwlb_col}

* selects from the decoder's NAND3 for this row, the address already decoded; the phases
* of one write cycle: RDE 1.0 ns to 19.0 ns, WRE 9.0 ns to 16.0 ns
vrdeg rdeg 0 pwl(0 0 1.0n 0 1.1n {vdd} 19.0n {vdd} 19.1n 0)
vwreg wreg 0 pwl(0 0 9.0n 0 9.1n {vdd} 16.0n {vdd} 16.1n 0)
vaddr addr 0 {vdd}
xnand_r rsel_n addr addr rdeg vddp 0 sg13g2_nand3_1
xnand_w wsel_n addr addr wreg vddp 0 sg13g2_nand3_1

* clamps released by the sequencer's buffers
vclamp clamp_in 0 0
xclamp_buf clamp clamp_in vdd 0 sg13g2_buf_1
xclamp_n_buf clamp_n clamp vdd 0 sg13g2_inv_1

.options method=gear reltol=1e-4
.csparam vdd_value={vdd}
.save v(wwl16) v(wwlb16) v(rwl16) v(rwlb16) v(wwl0) v(wwlb0) v(rsel_n) v(wsel_n)
.tran 5p 22n

.control
set num_threads=1
run
rusage time
let lo = 0.1 * vdd_value
let hi = 0.9 * vdd_value
* loop open: WWL past 90% rising against WWLB past 90% falling (below 0.1 x VDD)
meas tran t_wwl_open when v(wwl16)=$&hi rise=1 td=8n
meas tran t_wwlb_open when v(wwlb16)=$&lo fall=1 td=8n
* release: WWL back below 90% against WWLB back above 0.1 x VDD
meas tran t_wwl_close when v(wwl16)=$&hi fall=1 td=15n
meas tran t_wwlb_close when v(wwlb16)=$&lo rise=1 td=15n
* far-column 10-90 edges
meas tran wwl_rise trig v(wwl16) val=$&lo rise=1 td=8n targ v(wwl16) val=$&hi rise=1 td=8n
meas tran wwl_fall trig v(wwl16) val=$&hi fall=1 td=15n targ v(wwl16) val=$&lo fall=1 td=15n
meas tran wwlb_fall trig v(wwlb16) val=$&hi fall=1 td=8n targ v(wwlb16) val=$&lo fall=1 td=8n
meas tran wwlb_rise trig v(wwlb16) val=$&lo rise=1 td=15n targ v(wwlb16) val=$&hi rise=1 td=15n
meas tran rwl_rise trig v(rwl16) val=$&lo rise=1 targ v(rwl16) val=$&hi rise=1
meas tran rwl_fall trig v(rwl16) val=$&hi fall=1 td=18n targ v(rwl16) val=$&lo fall=1 td=18n
meas tran rwlb_fall trig v(rwlb16) val=$&hi fall=1 targ v(rwlb16) val=$&lo fall=1
meas tran rwlb_rise trig v(rwlb16) val=$&lo rise=1 td=18n targ v(rwlb16) val=$&hi rise=1 td=18n
let skew_open_ps = abs(t_wwl_open - t_wwlb_open) * 1e12
let skew_release_ps = abs(t_wwl_close - t_wwlb_close) * 1e12
let skew_ps = skew_open_ps
if skew_release_ps > skew_open_ps
  let skew_ps = skew_release_ps
end
echo "skew_open_ps = $&skew_open_ps"
echo "skew_release_ps = $&skew_release_ps"
echo "skew_ps = $&skew_ps"
let wwl_rise_ps = wwl_rise * 1e12
let wwl_fall_ps = wwl_fall * 1e12
let wwlb_fall_ps = wwlb_fall * 1e12
let wwlb_rise_ps = wwlb_rise * 1e12
let rwl_rise_ps = rwl_rise * 1e12
let rwl_fall_ps = rwl_fall * 1e12
let rwlb_fall_ps = rwlb_fall * 1e12
let rwlb_rise_ps = rwlb_rise * 1e12
echo "wwl_rise_ps = $&wwl_rise_ps"
echo "wwl_fall_ps = $&wwl_fall_ps"
echo "wwlb_fall_ps = $&wwlb_fall_ps"
echo "wwlb_rise_ps = $&wwlb_rise_ps"
echo "rwl_rise_ps = $&rwl_rise_ps"
echo "rwl_fall_ps = $&rwl_fall_ps"
echo "rwlb_fall_ps = $&rwlb_fall_ps"
echo "rwlb_rise_ps = $&rwlb_rise_ps"
.endc
.end
