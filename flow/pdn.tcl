# Power grid of the sequencer block

# Connect cell supplies
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# Define the core domain
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Ring the core and feed the rows from its sides
# The platform's TopMetal straps repeat every 75.6 um and do not fit a core of some 30 um;
# the Metal1 rails reach the TopMetal1 sides of the ring instead.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
  -core_offsets {4.5}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
