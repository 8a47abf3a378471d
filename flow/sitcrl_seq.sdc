# sitcrl sequencer constraints

# Clock the sequencer at 50 MHz
set clk_period 20.0
create_clock -name CLK -period $clk_period [get_ports CLK]

# Derate cells and wires by 5% on both paths
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive inputs from a kit buffer
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Load outputs with their gates in the macro
# Gate load at 1.54 fF per um of gate width (kit sg13g2_inv_1, typical), plus 15 fF of wire on each
# long net: CLAMP feeds 16 word-line clamps of 4.4 um, CLAMP_N 16 of 4.8 um, READY_N 16 Q gates of
# 1.1 um, HDR_N the header's input buffer, READY three control gates.
set_load 0.125 [get_ports CLAMP]
set_load 0.135 [get_ports CLAMP_N]
set_load 0.050 [get_ports READY_N]
set_load 0.005 [get_ports HDR_N]
set_load 0.010 [get_ports READY]

# Budget 20% of the period outside on each side
# PD comes from a host register on CLK and READY returns to host logic on CLK, so 60% of the cycle is left to the sequencer.
set_input_delay -max [expr {0.2 * $clk_period}] -clock CLK [get_ports PD]
set_input_delay -min 0.0 -clock CLK [get_ports PD]
set_output_delay -max [expr {0.2 * $clk_period}] -clock CLK [all_outputs]
set_output_delay -min 0.0 -clock CLK [all_outputs]

# Leave the asynchronous reset untimed
# RST_N is released without a synchronizer by design: a release near a CLK edge leaves a mixed
# code for one edge that decodes back into the state table, so no recovery or removal check applies.
set_input_delay 0.0 -clock CLK [get_ports RST_N]
set_false_path -from [get_ports RST_N]
