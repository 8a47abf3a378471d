sitcrl sequencer: CLK to READY at the release edge, extracted block into its macro loads

* sequencer under test, fed from the bench supply through kit buffers
xseq clk rst_n pd hdr_n clamp clamp_n ready ready_n vdd 0 sitcrl_seq
xdrv_clk clk clk_src vbench 0 sg13g2_buf_1
xdrv_rst_n rst_n rst_n_src vbench 0 sg13g2_buf_1
xdrv_pd pd pd_src vbench 0 sg13g2_buf_1

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* reset until 5 ns with PD low, then a 50 MHz clock whose first rise at 10 ns is E0
* E2, the release edge, is the third rise, at 50 ns
vrst_n rst_n_src 0 pwl(0 0 5n 0 5.1n {vdd})
vpd pd_src 0 0
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)

* header: HDR_N's gate load and the VDDP ramp that follows E0
xhdr hdr_n vdd vddp 0 sitcrl_header
chdr_n hdr_n 0 2f

* CLAMP and CLAMP_N: the 16 extracted clamps of the row slice, two gates on each line a row, idle
* word-line inputs, and 15 fF of wire on each line
xclamp0 0 vdd 0 vdd clamp clamp_n wwl0 wwlb0 rwl0 rwlb0 vdd 0 sitcrl_wlclamp
xclamp1 0 vdd 0 vdd clamp clamp_n wwl1 wwlb1 rwl1 rwlb1 vdd 0 sitcrl_wlclamp
xclamp2 0 vdd 0 vdd clamp clamp_n wwl2 wwlb2 rwl2 rwlb2 vdd 0 sitcrl_wlclamp
xclamp3 0 vdd 0 vdd clamp clamp_n wwl3 wwlb3 rwl3 rwlb3 vdd 0 sitcrl_wlclamp
xclamp4 0 vdd 0 vdd clamp clamp_n wwl4 wwlb4 rwl4 rwlb4 vdd 0 sitcrl_wlclamp
xclamp5 0 vdd 0 vdd clamp clamp_n wwl5 wwlb5 rwl5 rwlb5 vdd 0 sitcrl_wlclamp
xclamp6 0 vdd 0 vdd clamp clamp_n wwl6 wwlb6 rwl6 rwlb6 vdd 0 sitcrl_wlclamp
xclamp7 0 vdd 0 vdd clamp clamp_n wwl7 wwlb7 rwl7 rwlb7 vdd 0 sitcrl_wlclamp
xclamp8 0 vdd 0 vdd clamp clamp_n wwl8 wwlb8 rwl8 rwlb8 vdd 0 sitcrl_wlclamp
xclamp9 0 vdd 0 vdd clamp clamp_n wwl9 wwlb9 rwl9 rwlb9 vdd 0 sitcrl_wlclamp
xclamp10 0 vdd 0 vdd clamp clamp_n wwl10 wwlb10 rwl10 rwlb10 vdd 0 sitcrl_wlclamp
xclamp11 0 vdd 0 vdd clamp clamp_n wwl11 wwlb11 rwl11 rwlb11 vdd 0 sitcrl_wlclamp
xclamp12 0 vdd 0 vdd clamp clamp_n wwl12 wwlb12 rwl12 rwlb12 vdd 0 sitcrl_wlclamp
xclamp13 0 vdd 0 vdd clamp clamp_n wwl13 wwlb13 rwl13 rwlb13 vdd 0 sitcrl_wlclamp
xclamp14 0 vdd 0 vdd clamp clamp_n wwl14 wwlb14 rwl14 rwlb14 vdd 0 sitcrl_wlclamp
xclamp15 0 vdd 0 vdd clamp clamp_n wwl15 wwlb15 rwl15 rwlb15 vdd 0 sitcrl_wlclamp
cclamp clamp 0 15f
cclamp_n clamp_n 0 15f

* word lines held by the clamps, each with a small stand-in for its column load
cwl0 wwl0 0 10f
cwlb0 wwlb0 0 10f
crl0 rwl0 0 10f
crlb0 rwlb0 0 10f
cwl1 wwl1 0 10f
cwlb1 wwlb1 0 10f
crl1 rwl1 0 10f
crlb1 rwlb1 0 10f
cwl2 wwl2 0 10f
cwlb2 wwlb2 0 10f
crl2 rwl2 0 10f
crlb2 rwlb2 0 10f
cwl3 wwl3 0 10f
cwlb3 wwlb3 0 10f
crl3 rwl3 0 10f
crlb3 rwlb3 0 10f
cwl4 wwl4 0 10f
cwlb4 wwlb4 0 10f
crl4 rwl4 0 10f
crlb4 rwlb4 0 10f
cwl5 wwl5 0 10f
cwlb5 wwlb5 0 10f
crl5 rwl5 0 10f
crlb5 rwlb5 0 10f
cwl6 wwl6 0 10f
cwlb6 wwlb6 0 10f
crl6 rwl6 0 10f
crlb6 rwlb6 0 10f
cwl7 wwl7 0 10f
cwlb7 wwlb7 0 10f
crl7 rwl7 0 10f
crlb7 rwlb7 0 10f
cwl8 wwl8 0 10f
cwlb8 wwlb8 0 10f
crl8 rwl8 0 10f
crlb8 rwlb8 0 10f
cwl9 wwl9 0 10f
cwlb9 wwlb9 0 10f
crl9 rwl9 0 10f
crlb9 rwlb9 0 10f
cwl10 wwl10 0 10f
cwlb10 wwlb10 0 10f
crl10 rwl10 0 10f
crlb10 rwlb10 0 10f
cwl11 wwl11 0 10f
cwlb11 wwlb11 0 10f
crl11 rwl11 0 10f
crlb11 rwlb11 0 10f
cwl12 wwl12 0 10f
cwlb12 wwlb12 0 10f
crl12 rwl12 0 10f
crlb12 rwlb12 0 10f
cwl13 wwl13 0 10f
cwlb13 wwlb13 0 10f
crl13 rwl13 0 10f
crlb13 rwlb13 0 10f
cwl14 wwl14 0 10f
cwlb14 wwlb14 0 10f
crl14 rwl14 0 10f
crlb14 rwlb14 0 10f
cwl15 wwl15 0 10f
cwlb15 wwlb15 0 10f
crl15 rwl15 0 10f
crlb15 rwlb15 0 10f

* READY_N: the Q gate of each column, Q = NOR(not SO, READY_N) on VDD, with not SO low and Q
* into a kit buffer input and 10 fF as at the pins; 15 fF of wire
.subckt q_gate ready_n q vdd vss
xmp_ready qp ready_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xmp_so q vss qp vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xmn_ready q ready_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmn_so q vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xload q_out q vdd vss sg13g2_buf_1
cq q vss 10f
.ends
xq0 ready_n q0 vdd 0 q_gate
xq1 ready_n q1 vdd 0 q_gate
xq2 ready_n q2 vdd 0 q_gate
xq3 ready_n q3 vdd 0 q_gate
xq4 ready_n q4 vdd 0 q_gate
xq5 ready_n q5 vdd 0 q_gate
xq6 ready_n q6 vdd 0 q_gate
xq7 ready_n q7 vdd 0 q_gate
xq8 ready_n q8 vdd 0 q_gate
xq9 ready_n q9 vdd 0 q_gate
xq10 ready_n q10 vdd 0 q_gate
xq11 ready_n q11 vdd 0 q_gate
xq12 ready_n q12 vdd 0 q_gate
xq13 ready_n q13 vdd 0 q_gate
xq14 ready_n q14 vdd 0 q_gate
xq15 ready_n q15 vdd 0 q_gate
cready_n ready_n 0 15f

* READY: the three phase gates of the control block (0.6 um each side, RDE, LBE and WRE low),
* 4 fF of wire to them, and the pin's kit buffer and 10 fF
.subckt phase_gate ready vdd vss
xmp out ready vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmn out ready mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xmn_phase mid vss vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ends
xphase_rde ready vdd 0 phase_gate
xphase_lbe ready vdd 0 phase_gate
xphase_wre ready vdd 0 phase_gate
cready_wire ready 0 4f
xload_ready ready_out ready vbench 0 sg13g2_buf_1
cload_ready ready 0 10f

.csparam vdd_value={vdd}
.save v(clk) v(ready) v(ready_n) v(clamp) v(clamp_n) v(hdr_n) v(vddp)
.tran 25p 75n

.control
set num_threads=1
run
rusage time
* the release edge is the third CLK rise; READY must rise once, after it
let half = vdd_value / 2
meas tran clk_e2 when v(clk)=half rise=3
meas tran ready_rise when v(ready)=half rise=1
meas tran ready_n_fall when v(ready_n)=half fall=1
meas tran clamp_fall when v(clamp)=half fall=1
meas tran clamp_n_rise when v(clamp_n)=half rise=1
meas tran hdr_n_fall when v(hdr_n)=half fall=1
meas tran ready_max_early max v(ready) from=0 to=49n
let clk_to_ready_ns = (ready_rise - clk_e2) * 1e9
let clk_to_ready_n_ns = (ready_n_fall - clk_e2) * 1e9
let clk_to_clamp_ns = (clamp_fall - clk_e2) * 1e9
let clk_to_clamp_n_ns = (clamp_n_rise - clk_e2) * 1e9
let ready_early_frac = ready_max_early / vdd_value
let hdr_n_fall_ns = hdr_n_fall * 1e9
echo "clk_to_ready_ns = $&clk_to_ready_ns"
echo "clk_to_ready_n_ns = $&clk_to_ready_n_ns"
echo "clk_to_clamp_ns = $&clk_to_clamp_ns"
echo "clk_to_clamp_n_ns = $&clk_to_clamp_n_ns"
echo "hdr_n_fall_ns = $&hdr_n_fall_ns"
echo "ready_early_frac = $&ready_early_frac"
.endc
.end
