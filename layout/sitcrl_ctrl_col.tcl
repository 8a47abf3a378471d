# sitcrl column control tile layout

# Coordinates in nm on the 5 nm grid. The tile sits under one column at its 4.525 um pitch, its
# top edge on the column's bottom edge; tiles join their rails, N-well, tracks and VDDP strap by
# abutment.
set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
set here [file dirname [file normalize [info script]]]
source [file join $here sitcrl_ctrl_gates.tcl]
file mkdir $out_dir
cd $out_dir
foreach stale [glob -nocomplain sitcrl_ctrl_col.mag sitcrl_ctrl_inv.mag] { file delete $stale }

set width 4525
set height 9300

# column ports at the top edge, x as drawn in the column
set col_x(DB) 2990
set col_x(MB) 1100
set col_x(LBEG) 600
set col_x(READY_N) 2100
set col_x(Q) 1620
# the column's VDDP rail, and its bottom end 1.38 um above the column's bottom edge
set vddp_x 4355
set vddp_reach 1500

# Metal3 across the tile: VDDP strap, LBEG and READY_N, then the landing of the Metal2 risers
set strap {5240 7240}
set lbeg_y 7600
set ready_n_y 8100
set landing_y 8700

# power straps continued from the column
set vss_x 550
set vdd_x 2580

draw_inv

start_cell sitcrl_ctrl_col

# M chain left of Q, D chain right of it; each chain runs right to left
foreach {name x} {xm2 0 xm1 1110 xd2 2220 xd1 3330} {
  box values [um $x] 0 [um $x] 0
  getcell sitcrl_ctrl_inv child 0 0 parent [um $x] 0
  identify $name
}
# the N-well runs 0.21 um past both sides, as the column's does, and merges with the next tile's
gate_rails $width 210 210

# first stage to second stage in the band
r m1 815 [expr {$gate_band - 105}] 1450 [expr {$gate_band + 105}]
r m1 3035 [expr {$gate_band - 105}] 3670 [expr {$gate_band + 105}]

# M and D up from the bottom edge to the first-stage inputs
v1 2070 $gate_band
m2v 2070 100 $gate_band
v1 4290 $gate_band
m2v 4290 100 $gate_band

# MB from the left drain, over to the column's M stub
v1 260 1900
m2v 260 1900 2700
m2h 2700 260 $col_x(MB)
m2v $col_x(MB) 2700 $landing_y
v2 $col_x(MB) $landing_y

# DB from its drain, over to the column's D stub
v1 2480 1900
m2h 1900 2480 $col_x(DB)
m2v $col_x(DB) 1900 $landing_y
v2 $col_x(DB) $landing_y

# Q straight through
m2v $col_x(Q) 100 $landing_y
v2 $col_x(Q) $landing_y

# Metal3 stubs up to the column; each is long enough for the Metal3 minimum area alone
foreach net {DB MB Q} {
  r m3 [expr {$col_x($net) - 100}] [expr {$landing_y - 145}] [expr {$col_x($net) + 100}] $height
}

# LBEG hops over READY_N on Metal2
r m3 0 [expr {$lbeg_y - 100}] $width [expr {$lbeg_y + 100}]
r m3 0 [expr {$ready_n_y - 100}] $width [expr {$ready_n_y + 100}]
v2 $col_x(LBEG) $lbeg_y
m2v $col_x(LBEG) $lbeg_y $landing_y
v2 $col_x(LBEG) $landing_y
r m3 [expr {$col_x(LBEG) - 100}] [expr {$landing_y - 145}] [expr {$col_x(LBEG) + 100}] $height
r m3 [expr {$col_x(READY_N) - 100}] $ready_n_y [expr {$col_x(READY_N) + 100}] $height

# VDDP decoupling: two NMOS of W 3.7 um, L 1.7 um, 12.6 um2 of gate or about 190 fF.
# The S/D strips are 0.46 um, a contact and 0.15 um to each gate.
set decap_x {400 4100}
set decap_bottom 4380
set sd 460
set decap_l 1700
lassign $decap_x dx1 dx2
set decap_top [expr {$decap_bottom + 3 * $sd + 2 * $decap_l}]
r ndiff $dx1 $decap_bottom $dx2 $decap_top
for {set k 0} {$k < 3} {incr k} {
  set y [expr {$decap_bottom + $k * ($sd + $decap_l) + $sd / 2}]
  set sd_y($k) $y
  for {set x 600} {$x <= 3900} {incr x 400} {
    r ndc [expr {$x - 80}] [expr {$y - 80}] [expr {$x + 80}] [expr {$y + 80}]
  }
  r m1 $dx1 [expr {$y - 130}] 4000 [expr {$y + 130}]
}
r m1 $dx1 [expr {$sd_y(0) - 130}] 660 [expr {$sd_y(2) + 130}]
# gates run right past the active to contacts under the VDDP line
for {set k 0} {$k < 2} {incr k} {
  set g1 [expr {$decap_bottom + $sd + $k * ($sd + $decap_l)}]
  set g2 [expr {$g1 + $decap_l}]
  r poly 220 $g1 4505 $g2
  for {set y [expr {$g1 + 170}]} {$y + 170 <= $g2} {incr y 400} {
    r pc [expr {$vddp_x - 80}] [expr {$y - 80}] [expr {$vddp_x + 80}] [expr {$y + 80}]
  }
}

# VDDP: gate-row rail, decoupling gates and the Metal3 strap on one Metal1 line that runs on
# up the column's empty lane to its rail
r m1 [expr {$vddp_x - 80}] [expr {$gate_vddp - 110}] [expr {$vddp_x + 80}] [expr {$height + $vddp_reach}]
lassign $strap s1 s2
r m3 0 $s1 $width $s2
# From the strap to the tile's top edge the line is 0.3 um of Metal1 and Metal2 side by side,
# joined by via arrays, so strap to column rail is about 1.8 ohm and not 3.7 ohm of 0.16 um Metal1
r m1 [expr {$vddp_x - 150}] $s1 [expr {$vddp_x + 150}] $height
r m2 [expr {$vddp_x - 150}] $s1 [expr {$vddp_x + 150}] [expr {$height - 150}]
r via2 [expr {$vddp_x - 100}] [expr {$s1 + 100}] [expr {$vddp_x + 100}] [expr {$s2 - 100}]
r via1 [expr {$vddp_x - 100}] [expr {$s1 + 100}] [expr {$vddp_x + 100}] [expr {$height - 250}]

# substrate tie under the VSS rail, well tie in the N-well above the P row
r psd 3600 50 4100 450
r psc 3770 [expr {$gate_vss - 80}] 3930 [expr {$gate_vss + 80}]
set tie_y 3650
r nsd 2300 [expr {$tie_y - 180}] 2660 [expr {$tie_y + 180}]
r nsc 2400 [expr {$tie_y - 80}] 2560 [expr {$tie_y + 80}]

# VSS and VDD on Metal4 over the whole tile, with stacks to the rails and the decoupling
r m4 [expr {$vss_x - 250}] 0 [expr {$vss_x + 250}] $height
r m4 [expr {$vdd_x - 250}] 0 [expr {$vdd_x + 250}] $height
stack14 $vss_x $gate_vss
# fill the notch between the stack's pad and the first source strap
r m1 $vss_x 140 900 460
stack14 $vss_x $sd_y(0)
stack14 2480 $tie_y

# ports
port_at D m2 1 4190 0 4390 300
port_at M m2 2 1970 0 2170 300
port_at DB m3 3 [expr {$col_x(DB) - 100}] [expr {$height - 300}] [expr {$col_x(DB) + 100}] $height
port_at MB m3 4 [expr {$col_x(MB) - 100}] [expr {$height - 300}] [expr {$col_x(MB) + 100}] $height
port_at LBEG m3 5 0 [expr {$lbeg_y - 100}] 200 [expr {$lbeg_y + 100}]
port_at READY_N m3 6 0 [expr {$ready_n_y - 100}] 200 [expr {$ready_n_y + 100}]
port_at Q m2 7 [expr {$col_x(Q) - 100}] 0 [expr {$col_x(Q) + 100}] 300
port_at VDD m4 8 [expr {$vdd_x - 250}] [expr {$height - 500}] [expr {$vdd_x + 250}] $height
port_at VDDP m3 9 0 $s1 200 $s2
port_at VSS m4 10 [expr {$vss_x - 250}] [expr {$height - 500}] [expr {$vss_x + 250}] $height

save sitcrl_ctrl_col
gds write sitcrl_ctrl_col.gds
quit -noprompt
