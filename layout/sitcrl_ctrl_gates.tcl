# sitcrl control gates

# Shared by sitcrl_ctrl_col.tcl and sitcrl_ctrl.tcl, so both GDS hold the same two subcells.
# Coordinates in nm on the 5 nm grid. A gate row has its VSS rail at y 300 and its VDDP rail at
# y 3120; the N-well over the P row is VDD and is tied by the cell that places the gates.

proc r {layer x1 y1 x2 y2} {
  box values [expr {$x1 / 1000.0}]um [expr {$y1 / 1000.0}]um [expr {$x2 / 1000.0}]um [expr {$y2 / 1000.0}]um
  paint $layer
}

proc label_at {name layer x1 y1 x2 y2} {
  box values [expr {$x1 / 1000.0}]um [expr {$y1 / 1000.0}]um [expr {$x2 / 1000.0}]um [expr {$y2 / 1000.0}]um
  label $name c $layer
}

proc port_at {name layer index x1 y1 x2 y2} {
  label_at $name $layer $x1 $y1 $x2 $y2
  port make $index
}

proc start_cell {name} {
  load $name -silent
  select top cell
  erase *
  box values 0 0 0 0
}

proc um {v} { return [expr {$v / 1000.0}]um }

# row heights
set gate_vss 300
set gate_vddp 3120
set gate_n {800 1100}
set gate_p {1720 2320}
set gate_band 1385
set gate_nwell {1410 4070}
# input pads are 0.38 um tall for the Metal1 minimum area; the P contacts sit high in their
# row to leave that room
set pad_y {1260 1640}
set inv_w 1110
set nand_w 2740

# via pads large enough for the Metal1 and Metal2 minimum areas
proc v1 {x y} {
  r m1 [expr {$x - 145}] [expr {$y - 105}] [expr {$x + 145}] [expr {$y + 105}]
  r via1 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
  r m2 [expr {$x - 100}] [expr {$y - 145}] [expr {$x + 100}] [expr {$y + 145}]
}

proc v2 {x y} {
  r m2 [expr {$x - 100}] [expr {$y - 145}] [expr {$x + 100}] [expr {$y + 145}]
  r via2 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
  r m3 [expr {$x - 100}] [expr {$y - 145}] [expr {$x + 100}] [expr {$y + 145}]
}

# Metal1 up to Metal4, with Metal2 and Metal3 pads of legal area
proc stack14 {x y} {
  r m1 [expr {$x - 145}] [expr {$y - 160}] [expr {$x + 145}] [expr {$y + 160}]
  r via1 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
  r m2 [expr {$x - 190}] [expr {$y - 200}] [expr {$x + 190}] [expr {$y + 200}]
  r via2 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
  r m3 [expr {$x - 280}] [expr {$y - 130}] [expr {$x + 280}] [expr {$y + 130}]
  r via3 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
}

proc m2v {x y1 y2} { r m2 [expr {$x - 100}] [expr {min($y1,$y2) - 100}] [expr {$x + 100}] [expr {max($y1,$y2) + 100}] }
proc m2h {y x1 x2} { r m2 [expr {min($x1,$x2) - 100}] [expr {$y - 100}] [expr {max($x1,$x2) + 100}] [expr {$y + 100}] }
proc m3v {x y1 y2} { r m3 [expr {$x - 100}] [expr {min($y1,$y2) - 100}] [expr {$x + 100}] [expr {max($y1,$y2) + 100}] }
proc m3h {y x1 x2} { r m3 [expr {min($x1,$x2) - 100}] [expr {$y - 100}] [expr {max($x1,$x2) + 100}] [expr {$y + 100}] }

proc poly_contact {x y} {
  r poly [expr {$x - 150}] [expr {$y - 150}] [expr {$x + 150}] [expr {$y + 150}]
  r pc [expr {$x - 80}] [expr {$y - 80}] [expr {$x + 80}] [expr {$y + 80}]
}

proc diff_contact {type x y1 y2} {
  set cont [expr {$type eq "ndiff" ? "ndc" : "pdc"}]
  r $cont [expr {$x - 80}] $y1 [expr {$x + 80}] $y2
  r m1 [expr {$x - 80}] [expr {$y1 - 50}] [expr {$x + 80}] [expr {$y2 + 50}]
}

# rails, and the N-well over the P row, across a gate cell of width w
proc gate_rails {w {well_left 0} {well_right 0}} {
  global gate_vss gate_vddp gate_nwell
  r m1 0 [expr {$gate_vss - 110}] $w [expr {$gate_vss + 110}]
  r m1 0 [expr {$gate_vddp - 110}] $w [expr {$gate_vddp + 110}]
  r nwell [expr {-$well_left}] [lindex $gate_nwell 0] [expr {$w + $well_right}] [lindex $gate_nwell 1]
}

proc input_pad {x} {
  global pad_y
  r m1 [expr {$x - 145}] [lindex $pad_y 0] [expr {$x + 145}] [lindex $pad_y 1]
}

# Inverter, N 0.3 um and P 0.6 um at L 0.13 um: one unit, placed in parallel where a stage
# must be stronger. The input A is a Metal1 pad in the band at the right, the output Y the
# drain strap at the left, so a chain runs from right to left.
proc draw_inv {} {
  global gate_vss gate_vddp gate_n gate_p gate_band inv_w pad_y
  start_cell sitcrl_ctrl_inv
  lassign $gate_n n1 n2
  lassign $gate_p p1 p2
  set drain 260
  set gate 540
  set source 820
  set pad 960

  r ndiff 110 $n1 970 $n2
  r pdiff 110 $p1 970 [expr {$p1 + 600}]
  foreach x [list $drain $source] {
    diff_contact ndiff $x [expr {$n1 + 70}] [expr {$n1 + 230}]
    diff_contact pdiff $x [expr {$p1 + 150}] [expr {$p1 + 310}]
  }
  r poly [expr {$gate - 65}] [expr {$n1 - 180}] [expr {$gate + 65}] [expr {$p2 + 180}]

  # input contact right of the source column, on a poly bar across the band
  poly_contact $pad $gate_band
  r poly [expr {$gate - 65}] [expr {$gate_band - 65}] $pad [expr {$gate_band + 65}]
  input_pad $pad

  # source to the rails, drains joined through the band
  r m1 [expr {$source - 80}] [expr {$gate_vss - 110}] [expr {$source + 80}] [expr {$n1 + 280}]
  r m1 [expr {$source - 80}] [expr {$p1 + 100}] [expr {$source + 80}] [expr {$gate_vddp + 110}]
  r m1 [expr {$drain - 80}] [expr {$n1 + 20}] [expr {$drain + 80}] [expr {$p1 + 360}]

  gate_rails $inv_w
  label_at A m1 [expr {$pad - 145}] [lindex $pad_y 0] [expr {$pad + 145}] [lindex $pad_y 1]
  label_at Y m1 [expr {$drain - 80}] [expr {$n1 + 20}] [expr {$drain + 80}] [expr {$p1 + 360}]
  label_at VSS m1 0 [expr {$gate_vss - 110}] $inv_w [expr {$gate_vss + 110}]
  label_at VDDP m1 0 [expr {$gate_vddp - 110}] $inv_w [expr {$gate_vddp + 110}]
  save sitcrl_ctrl_inv
}

# NAND2, N 0.6 um in series and P 0.6 um in parallel at L 0.13 um. A is a Metal1 pad left of
# the gates and B one right of them. Y leaves on Metal2 from the middle P drain, because both
# input bars cross the band. Contacts sit 0.4 um from each gate to keep the via pads clear of
# the supply straps.
proc draw_nand2 {} {
  global gate_vss gate_vddp gate_n gate_p gate_band nand_w pad_y
  start_cell sitcrl_ctrl_nand2
  lassign $gate_n n1 n2
  lassign $gate_p p1 p2
  set left 440
  set gate_a 840
  set middle 1240
  set gate_b 1640
  set right 2040
  set n_top [expr {$n1 + 600}]
  set p_top [expr {$p1 + 600}]
  # the series stack is 0.6 um wide, so the N row grows down from the gate row's top
  set n_bottom [expr {$n2 - 600}]

  r ndiff [expr {$left - 150}] $n_bottom [expr {$right + 150}] $n2
  r pdiff [expr {$left - 150}] $p1 [expr {$right + 150}] $p_top
  diff_contact ndiff $left [expr {$n_bottom + 70}] [expr {$n_bottom + 230}]
  diff_contact ndiff $right [expr {$n2 - 230}] [expr {$n2 - 70}]
  foreach x [list $left $middle $right] { diff_contact pdiff $x [expr {$p1 + 150}] [expr {$p1 + 310}] }
  foreach x [list $gate_a $gate_b] {
    r poly [expr {$x - 65}] [expr {$n_bottom - 180}] [expr {$x + 65}] [expr {$p_top + 180}]
  }

  # input bars across the band to pads outside the supply columns
  set pad_a [expr {$left - 290}]
  # B sits clear of Y's Metal2, so its own Metal2 can pass Y's row
  set pad_b [expr {$right + 450}]
  poly_contact $pad_a $gate_band
  r poly $pad_a [expr {$gate_band - 65}] [expr {$gate_a + 65}] [expr {$gate_band + 65}]
  poly_contact $pad_b $gate_band
  r poly [expr {$gate_b - 65}] [expr {$gate_band - 65}] $pad_b [expr {$gate_band + 65}]
  input_pad $pad_a
  input_pad $pad_b

  # VSS at the left N contact, VDDP at the outer P contacts
  r m1 [expr {$left - 80}] [expr {$gate_vss - 110}] [expr {$left + 80}] [expr {$n_bottom + 280}]
  foreach x [list $left $right] {
    r m1 [expr {$x - 80}] [expr {$p1 + 100}] [expr {$x + 80}] [expr {$gate_vddp + 110}]
  }

  # Y: right N contact and middle P contact on Metal2, their Metal1 drawn long for its area
  set y_n [expr {$n2 - 150}]
  set y_p [expr {$p1 + 230}]
  r m1 [expr {$right - 80}] 600 [expr {$right + 80}] [expr {$n2 - 20}]
  r m1 [expr {$middle - 80}] [expr {$p1 + 100}] [expr {$middle + 80}] [expr {$p1 + 700}]
  v1 $right $y_n
  v1 $middle $y_p
  m2h $y_n $middle $right
  m2v $middle $y_n $y_p

  gate_rails $nand_w
  label_at A m1 [expr {$pad_a - 145}] [lindex $pad_y 0] [expr {$pad_a + 145}] [lindex $pad_y 1]
  label_at B m1 [expr {$pad_b - 145}] [lindex $pad_y 0] [expr {$pad_b + 145}] [lindex $pad_y 1]
  label_at Y m2 [expr {$middle - 100}] [expr {$y_n - 100}] [expr {$middle + 100}] [expr {$y_p + 100}]
  label_at VSS m1 0 [expr {$gate_vss - 110}] $nand_w [expr {$gate_vss + 110}]
  label_at VDDP m1 0 [expr {$gate_vddp - 110}] $nand_w [expr {$gate_vddp + 110}]
  save sitcrl_ctrl_nand2
}
