# Sequencer pins

# Put the clamp, Q-gate and header lines on the top edge, toward the row slice and the header,
# and the macro-pin lines on the bottom edge, toward the pins under the decoder
# Both groups stay between the first VSS strap and the second VDD strap (x from 8.0 to 17.28 um):
# the strap's via stack on the edge row's rail reaches within 0.2 um of the die edge, and the
# pin placer does not see it.
set_io_pin_constraint -pin_names {CLAMP CLAMP_N READY_N HDR_N} -region top:9.0-16.5
set_io_pin_constraint -pin_names {CLK RST_N PD READY} -region bottom:9.0-16.5
