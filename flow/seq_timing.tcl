# Sequencer timing on the routed layout

# Read the flow's final layout
set results $::env(SEQ_RESULTS_DIR)
read_db $results/6_final.odb

# Check the RTL's kit cells survived with their masters
set rtl_cells {
  header_reg sg13g2_dfrbp_1  ready_reg sg13g2_dfrbp_1
  hdr_buf sg13g2_buf_2  clamp_buf sg13g2_buf_4  clamp_n_buf sg13g2_buf_4
  ready_n_gate sg13g2_nand2_2
  ready_buf1 sg13g2_buf_1  ready_buf2 sg13g2_buf_1  ready_buf3 sg13g2_buf_4
}
foreach {name master} $rtl_cells {
  set instance [[ord::get_db_block] findInst $name]
  if { $instance == "NULL" } {
    error "seq_timing: kit cell $name is missing from the final layout"
  }
  if { [[$instance getMaster] getName] != $master } {
    error "seq_timing: $name is [[$instance getMaster] getName], not $master"
  }
}
puts "seq_flow: [expr {[llength $rtl_cells] / 2}] kit cells of the RTL kept with their masters"

# Check every cell's supplies are joined
# The flow routes and times a cell whose VDD and VSS stayed open without a word.
foreach instance [[ord::get_db_block] getInsts] {
  foreach iterm [$instance getITerms] {
    if { [[$iterm getMTerm] getSigType] in {POWER GROUND} && [$iterm getNet] == "NULL" } {
      error "seq_timing: [$instance getName] [[$iterm getMTerm] getName] is open"
    }
  }
}
puts "seq_flow: supplies of [llength [[ord::get_db_block] getInsts]] cells joined"

# Load both Liberty corners
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILE)
read_liberty -corner fast $::env(FAST_LIB_FILE)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Report each corner
# An unconstrained design reports an infinite slack, which is no figure.
foreach corner {slow fast} {
  foreach min_max {max min} {
    set slack($min_max) [sta::worst_slack -$min_max -corner $corner]
    if { ![string is double -strict $slack($min_max)] || abs($slack($min_max)) > 1e6 } {
      error "seq_timing: no $min_max path timed at corner $corner (slack $slack($min_max))"
    }
  }
  puts [format "seq_flow: corner %s setup slack %.4f ns, hold slack %.4f ns" $corner $slack(max) $slack(min)]
}
