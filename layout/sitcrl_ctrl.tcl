# sitcrl control end cell layout

# Coordinates in nm on the 5 nm grid. The end cell sits left of the first column control tile
# and has its height, so the gate rails, the VDDP strap and the LBEG track join the tile's by
# abutment. Pins A, RDE, LBE, WRE and READY are on Metal2 at the bottom edge, AB, RDEG and WREG
# on Metal2 at the top edge.
set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
set here [file dirname [file normalize [info script]]]
source [file join $here sitcrl_ctrl_gates.tcl]
file mkdir $out_dir
cd $out_dir
foreach stale [glob -nocomplain sitcrl_ctrl.mag sitcrl_ctrl_inv.mag sitcrl_ctrl_nand2.mag] { file delete $stale }

set height 9300
set strap {5240 7240}
set lbeg_y 7600
set ready_y 2250
set out_y 1900
set link_y 2750
set slot_w 1400

draw_inv
draw_nand2

start_cell sitcrl_ctrl

proc place {cell x name} {
  box values [um $x] 0 [um $x] 0
  getcell $cell child 0 0 parent [um $x] 0
  identify $name
}

# tie slot: substrate tie and VSS on the left, well tie and VDD on the right, each with its
# Metal4 strap over the whole height
proc tie_slot {x} {
  global gate_vss height
  r psd [expr {$x + 150}] 50 [expr {$x + 650}] 450
  r psc [expr {$x + 320}] [expr {$gate_vss - 80}] [expr {$x + 480}] [expr {$gate_vss + 80}]
  stack14 [expr {$x + 400}] $gate_vss
  r m4 [expr {$x + 150}] 0 [expr {$x + 650}] $height
  # the well tie sits above the VDDP rail, clear of the P rows' implant
  r nsd [expr {$x + 960}] 3470 [expr {$x + 1320}] 3830
  r nsc [expr {$x + 1060}] 3570 [expr {$x + 1220}] 3730
  stack14 [expr {$x + 1140}] 3650
  # 0.24 um from the VSS strap: both are wider than 0.39 um over the whole height
  r m4 [expr {$x + 890}] 0 [expr {$x + 1390}] $height
}

# address buffer: a first stage, then two units in parallel; returns the AB riser's x
proc address_group {x0 bit} {
  global gate_band out_y
  place sitcrl_ctrl_inv $x0 xab${bit}_0
  place sitcrl_ctrl_inv [expr {$x0 + 1110}] xab${bit}_1
  place sitcrl_ctrl_inv [expr {$x0 + 2220}] xa$bit
  v1 [expr {$x0 + 3180}] $gate_band
  m2v [expr {$x0 + 3180}] 100 $gate_band
  r m1 [expr {$x0 + 1925}] [expr {$gate_band - 105}] [expr {$x0 + 2560}] [expr {$gate_band + 105}]
  v1 [expr {$x0 + 960}] $gate_band
  v1 [expr {$x0 + 2070}] $gate_band
  m2h $gate_band [expr {$x0 + 960}] [expr {$x0 + 2070}]
  v1 [expr {$x0 + 260}] $out_y
  v1 [expr {$x0 + 1370}] $out_y
  m2h $out_y [expr {$x0 + 260}] [expr {$x0 + 1370}]
  return [expr {$x0 + 260}]
}

# gated phase: NAND2 of the phase and READY, then inverter units in parallel; returns the
# output riser's x, the phase input's x, the last READY input's x and the group's width
proc phase_group {x0 name units nands} {
  global gate_band out_y link_y ready_y nand_w
  for {set k 0} {$k < $units} {incr k} {
    place sitcrl_ctrl_inv [expr {$x0 + 1110 * $k}] x${name}_$k
    v1 [expr {$x0 + 960 + 1110 * $k}] $gate_band
    v1 [expr {$x0 + 260 + 1110 * $k}] $out_y
  }
  set last_in [expr {$x0 + 960 + 1110 * ($units - 1)}]
  m2h $gate_band [expr {$x0 + 960}] $last_in
  m2h $out_y [expr {$x0 + 260}] [expr {$x0 + 260 + 1110 * ($units - 1)}]
  m2v $last_in $gate_band $link_y

  # a gap of 0.4 um keeps the last input pad clear of the NAND's A pad, and 0.2 um between
  # two NANDs keeps their input poly pads apart
  set xn [expr {$x0 + 1110 * $units + 400}]
  for {set k 0} {$k < $nands} {incr k} {
    set xk [expr {$xn + $k * ($nand_w + 200)}]
    place sitcrl_ctrl_nand2 $xk xn${name}_$k
    # NAND output over the top of the gate row to the inputs
    m2v [expr {$xk + 1240}] 1950 $link_y
    # phase up from the bottom, READY onto its Metal3 line
    v1 [expr {$xk + 150}] $gate_band
    m2v [expr {$xk + 150}] 100 $gate_band
    v1 [expr {$xk + 2490}] $gate_band
    m2v [expr {$xk + 2490}] $gate_band $ready_y
    v2 [expr {$xk + 2490}] $ready_y
  }
  m2h $link_y $last_in [expr {$xk + 1240}]
  # parallel NANDs share the phase on a Metal2 line under their outputs
  if {$nands > 1} { m2h 400 [expr {$xn + 150}] [expr {$xk + 150}] }
  set width [expr {$xk + $nand_w - $x0}]
  return [list [expr {$x0 + 260}] [expr {$xn + 150}] [expr {$xk + 2490}] $width]
}

# groups from left to right between three tie slots, none farther than 16 um from a tie
set x 0
tie_slot $x
incr x $slot_w
set riser(AB0) [address_group $x 0]
incr x 3330
set riser(AB1) [address_group $x 1]
incr x 3330
set riser(AB2) [address_group $x 2]
incr x 3330
set riser(AB3) [address_group $x 3]
incr x 3330
tie_slot $x
incr x $slot_w
# RDEG and WREG with four units as before; LBEG with eight and two NANDs, because at slow
# four units and one NAND took 0.43 ns from LBE to the far tile
lassign [phase_group $x WRE 4 1] riser(WREG) pin(WRE) ready_first group_w
incr x $group_w
lassign [phase_group $x RDE 4 1] riser(RDEG) pin(RDE) ready_rde group_w
incr x $group_w
lassign [phase_group $x LBE 8 2] riser(LBEG) pin(LBE) ready_last group_w
incr x $group_w
set last_slot $x
tie_slot $x
incr x $slot_w
set width $x

# the N-well runs on under the first tile, as the tile's runs under this cell
gate_rails $width 0 210

# READY along the three NANDs, its pin under the last
m3h $ready_y $ready_first $ready_last
m2v $ready_last 100 $gate_band

# address and gated phases up to the decoder on Metal2
foreach net {AB0 AB1 AB2 AB3 RDEG WREG} { m2v $riser($net) $out_y [expr {$height - 100}] }

# LBEG out to the right on the tiles' track
m2v $riser(LBEG) $out_y $lbeg_y
v2 $riser(LBEG) $lbeg_y
r m3 [expr {$riser(LBEG) - 100}] [expr {$lbeg_y - 100}] $width [expr {$lbeg_y + 100}]

# VDDP strap across, fed from the gate rail in the last slot
lassign $strap s1 s2
r m3 0 $s1 $width $s2
set strap_y [expr {($s1 + $s2) / 2}]
set feed_x [expr {$last_slot + 700}]
r m1 [expr {$feed_x - 80}] [expr {$gate_vddp - 110}] [expr {$feed_x + 80}] [expr {$strap_y + 360}]
v1 $feed_x $strap_y
r m2 [expr {$feed_x - 100}] [expr {$strap_y - 360}] [expr {$feed_x + 100}] [expr {$strap_y + 360}]
r via2 [expr {$feed_x - 100}] [expr {$strap_y - 100}] [expr {$feed_x + 100}] [expr {$strap_y + 100}]

# ports, in the schematic's order
proc bottom_pin {name index x} { port_at $name m2 $index [expr {$x - 100}] 0 [expr {$x + 100}] 300 }
proc top_pin {name index x} {
  global height
  port_at $name m2 $index [expr {$x - 100}] [expr {$height - 300}] [expr {$x + 100}] $height
}
bottom_pin RDE 1 $pin(RDE)
bottom_pin LBE 2 $pin(LBE)
bottom_pin WRE 3 $pin(WRE)
bottom_pin READY 4 $ready_last
bottom_pin A3 5 [expr {$riser(AB3) - 260 + 3180}]
bottom_pin A2 6 [expr {$riser(AB2) - 260 + 3180}]
bottom_pin A1 7 [expr {$riser(AB1) - 260 + 3180}]
bottom_pin A0 8 [expr {$riser(AB0) - 260 + 3180}]
top_pin RDEG 9 $riser(RDEG)
port_at LBEG m3 10 [expr {$width - 200}] [expr {$lbeg_y - 100}] $width [expr {$lbeg_y + 100}]
top_pin WREG 11 $riser(WREG)
top_pin AB3 12 $riser(AB3)
top_pin AB2 13 $riser(AB2)
top_pin AB1 14 $riser(AB1)
top_pin AB0 15 $riser(AB0)
port_at VDD m4 16 [expr {$last_slot + 890}] [expr {$height - 500}] [expr {$last_slot + 1390}] $height
port_at VDDP m3 17 [expr {$width - 200}] $s1 $width $s2
port_at VSS m4 18 [expr {$last_slot + 150}] [expr {$height - 500}] [expr {$last_slot + 650}] $height

save sitcrl_ctrl
gds write sitcrl_ctrl.gds
quit -noprompt
