# Hand-placed kit cells of the sequencer

# Connect cell supplies first
# Global connection skips a dont_touch instance (ODB-0383), so its VDD and VSS would stay open.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# Protect the RTL's own gates from buffer removal and resizing
# Their drive strengths and the two-stage lag of READY behind READY_N are part of the power sequence.
# The two kit flops stay free: the tree builder must reconnect their CLK pins (ODB-0370 on a
# dont_touch one), and the platform's dont-use list leaves sg13g2_dfrbp_1 no other size.
set kept_instances {up_gate up_inv hdr_buf clamp_buf clamp_n_buf ready_n_gate ready_buf1 ready_buf2 ready_buf3}
foreach name $kept_instances {
  if { [[ord::get_db_block] findInst $name] == "NULL" } {
    error "keep_cells: instance $name is missing from the synthesised netlist"
  }
  set_dont_touch [get_cells $name]
}
puts "keep_cells: [llength $kept_instances] kit gates set dont_touch"
