* Sequencer power-up without reset, transistor level (outside CI)
* The sequencer's netlist (the flow's final one, over kit cells) starts from the register code ready_q = 1, header_on = 0,
* settle = 0 that power-up with RST_N high can leave, set by .ic on each flop's latch nodes.
* RST_N stays high and PD low; CLK runs at the 20 ns cycle. Pass: CLAMP stays high and READY
* low while HDR_N is high, and READY rises only on the second edge after the edge that turned
* the header on.
* run: make seq-powerup (typical, 1.20 V, 27 C)

.param vdd = 1.20
.temp 27
.lib cornerMOSlv.lib mos_tt
.include $ROOT/build/netlist/sitcrl_seq.spice
.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vrst rst_n 0 {vdd}
vpd pd 0 0
* first rising edge at 10 ns, then every 20 ns
vclk clk 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)

xseq clk rst_n pd hdr_n clamp clamp_n ready ready_n vdd 0 sitcrl_seq

* each pin drives the macro's lumped load: 32 clamp gates and their wire on CLAMP and CLAMP_N
cclamp clamp 0 60f
cclamp_n clamp_n 0 60f
chdr hdr_n 0 100f
cready ready 0 20f
cready_n ready_n 0 40f

* register code ready_q = 1, header_on = 0, settle = 0: slave latch net5 holds Q, master net4
* follows it while CLK is low
.ic v(xseq.xready_reg.net5)={vdd} v(xseq.xready_reg.net2)=0 v(xseq.xready_reg.net4)={vdd} v(xseq.xready_reg.net6)=0
.ic v(xseq.xheader_reg.net5)=0 v(xseq.xheader_reg.net2)={vdd} v(xseq.xheader_reg.net4)=0 v(xseq.xheader_reg.net6)={vdd}
.ic v(xseq.xsettle_reg0.net5)=0 v(xseq.xsettle_reg0.net2)={vdd} v(xseq.xsettle_reg0.net4)=0 v(xseq.xsettle_reg0.net6)={vdd}
.ic v(xseq.xsettle_reg1.net5)=0 v(xseq.xsettle_reg1.net2)={vdd} v(xseq.xsettle_reg1.net4)=0 v(xseq.xsettle_reg1.net6)={vdd}

.control
set num_threads = 1
tran 10p 100n uic
let half = vdd/2
meas tran ready_q_before find v(xseq.ready_q) at=9n
meas tran header_on_before find v(xseq.header_on) at=9n
meas tran clamp_min_before min v(clamp) from=0.2n to=10n
meas tran ready_max_before max v(ready) from=0.2n to=10n
meas tran hdr_n_fall when v(hdr_n)=half fall=1
meas tran clamp_fall when v(clamp)=half fall=1
meas tran ready_rise when v(ready)=half rise=1
meas tran ready_max_early max v(ready) from=0.2n to=50n
echo "ready_q = 1, header_on = 0 at power-up; edges at 10, 30, 50, 70 ns"
print ready_q_before header_on_before clamp_min_before ready_max_before hdr_n_fall clamp_fall ready_rise ready_max_early
wrdata $RUN_DIR/seq_powerup.txt v(clk) v(hdr_n) v(clamp) v(clamp_n) v(ready) v(ready_n)
.endc
.end
