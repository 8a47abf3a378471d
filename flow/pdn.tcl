# Power grid of the sequencer block

# Connect cell supplies
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# Define the core domain
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Join the row rails to vertical Metal4 straps
# The macro's VDD and VSS are vertical Metal4 straps over its whole height, so the block's own
# straps are its supply pins and run to the die's top and bottom edges, where the macro's
# straps continue them. Nothing is drawn above Metal4.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {0.8} -spacing {2.08} -pitch {12.96} \
  -offset {3.36} -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
