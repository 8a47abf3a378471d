# sitcrl column layout

# All coordinates are in nm on the 5 nm grid.
set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out_dir
cd $out_dir
# start from nothing: a cell of the column left from an earlier run would keep its instances
foreach stale [glob -nocomplain sitcrl_col*.mag sitcrl_cell*.mag sitcrl_colper*.mag] { file delete $stale }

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

# ---------------------------------------------------------------------------
# bit cell
# ---------------------------------------------------------------------------

# cell pitch and the rows; the P row is the N row mirrored about the middle
# P rows stay 0.335 um inside the side edges, so the pSD of abutting columns keeps its
# 0.31 um space
set cell_w 4525
set cell_h 2820
proc my {y} { global cell_h; return [expr {$cell_h - $y}] }

# contact and gate columns
set c0 485;  set g0 825;  set c1 1110
set c2 1710; set g1 1995; set g2 2305; set c3 2590; set g3 2875
set g4 3185; set c4 3470; set g5 3755; set c5 4040
set rbl_x 1520; set wbl_x 4240

proc cell_row {diff fet cont} {
  # one transistor row between y 700 and 1000, drawn in the lower half
  global c0 g0 c1 c2 g1 g2 c3 g3 g4 c4 g5 c5
  r $diff [expr {$c0 - 150}] 775 [expr {$c1 + 150}] 925
  r $diff [expr {$c2 - 150}] 775 [expr {$c5 + 150}] 925
  foreach c [list $c0 $c1 $c2 $c3 $c4 $c5] {
    r $diff [expr {$c - 150}] 700 [expr {$c + 150}] 1000
    r $cont [expr {$c - 80}] 770 [expr {$c + 80}] 930
  }
  foreach g [list $g0 $g1 $g2 $g3 $g4 $g5] {
    r $fet [expr {$g - 65}] 775 [expr {$g + 65}] 925
  }
}

proc mirror_rect {layer x1 y1 x2 y2} {
  r $layer $x1 [my $y2] $x2 [my $y1]
}

proc draw_cell {} {
  global cell_w cell_h c0 g0 c1 c2 g1 g2 c3 g3 g4 c4 g5 c5 rbl_x wbl_x
  start_cell sitcrl_cell

  # n-well over the P row, past the side edges so that columns merge
  r nwell -210 1510 [expr {$cell_w + 210}] [expr {$cell_h + 440}]

  # transistor rows: N below, P above (mirror image of the N row)
  cell_row ndiff nfet ndc
  r pdiff [expr {$c0 - 150}] [my 925] [expr {$c1 + 150}] [my 775]
  r pdiff [expr {$c2 - 150}] [my 925] [expr {$c5 + 150}] [my 775]
  foreach c [list $c0 $c1 $c2 $c3 $c4 $c5] {
    mirror_rect pdiff [expr {$c - 150}] 700 [expr {$c + 150}] 1000
    mirror_rect pdc [expr {$c - 80}] 770 [expr {$c + 80}] 930
  }
  foreach g [list $g0 $g1 $g2 $g3 $g4 $g5] {
    mirror_rect pfet [expr {$g - 65}] 775 [expr {$g + 65}] 925
  }

  # substrate and well ties, shared with the mirrored neighbour
  r psd [expr {$c3 - 300}] -200 [expr {$c3 + 300}] 200
  r psc [expr {$c3 - 80}] -80 [expr {$c3 + 80}] 80
  r nsd [expr {$c3 - 300}] [expr {$cell_h - 200}] [expr {$c3 + 300}] [expr {$cell_h + 200}]
  r nsc [expr {$c3 - 80}] [expr {$cell_h - 80}] [expr {$c3 + 80}] [expr {$cell_h + 80}]

  # rails
  r m1 0 -110 $cell_w 110
  r m1 0 [expr {$cell_h - 110}] $cell_w [expr {$cell_h + 110}]

  # inverter gate X, straight through both rows, contact on the X track
  r poly [expr {$g0 - 65}] 595 [expr {$g0 + 65}] 2225
  r poly [expr {$g0 - 100}] 1430 [expr {$g0 + 200}] 1730
  r pc [expr {$g0 - 30}] 1500 [expr {$g0 + 130}] 1660

  # Y gates of the loop and read stacks, joined by a block in the gap
  foreach g [list $g2 $g3] { r poly [expr {$g - 65}] 595 [expr {$g + 65}] 2225 }
  r poly [expr {$g2 - 65}] 1090 [expr {$g3 + 65}] 1390
  r pc [expr {$c3 - 80}] 1160 [expr {$c3 + 80}] 1320

  # split gates with their contacts below the N row (and above the P row)
  # pads sit off their gates, clear of the Y gate ends beside them
  foreach {g pad via side} [list $g1 -85 -60 n $g4 85 85 n $g5 0 0 n $g1 -85 -60 p $g5 0 0 p] {
    set proc_name [expr {$side eq "n" ? "r" : "mirror_rect"}]
    set p [expr {$g + $pad}]
    set v [expr {$g + $via}]
    $proc_name poly [expr {$p - 150}] 290 [expr {$p + 150}] 590
    $proc_name pc [expr {$p - 80}] 360 [expr {$p + 80}] 520
    $proc_name m1 [expr {$p - 150}] 290 [expr {$p + 150}] 590
    $proc_name via1 [expr {$v - 100}] 340 [expr {$v + 100}] 540
  }
  # RWL (N g1) and RWLB (P g1)
  r poly [expr {$g1 - 65}] 290 [expr {$g1 + 65}] 1105
  mirror_rect poly [expr {$g1 - 65}] 290 [expr {$g1 + 65}] 1105
  # WWLB: N g4 and P g5
  r poly [expr {$g4 - 65}] 290 [expr {$g4 + 65}] 1105
  mirror_rect poly [expr {$g5 - 65}] 290 [expr {$g5 + 65}] 1105
  # WWL: N g5 jogs over to P g4
  r poly [expr {$g5 - 65}] 290 [expr {$g5 + 65}] 1415
  r poly [expr {$g4 - 65}] 1285 [expr {$g5 + 65}] 1415
  r poly [expr {$g4 - 65}] 1285 [expr {$g4 + 65}] 2225

  # Y: output contacts joined at c0, track to the Y gate contact
  r m1 [expr {$c0 - 80}] 770 [expr {$c0 + 80}] [my 770]
  r m1 [expr {$c0 - 80}] 1160 [expr {$c3 + 130}] 1320
  # X: contacts joined at c4, track to the inverter gate contact
  r m1 [expr {$c4 - 80}] 770 [expr {$c4 + 80}] [my 770]
  foreach c [list $c0 $c4] {
    r m1 [expr {$c - 130}] 770 [expr {$c + 130}] 930
    mirror_rect m1 [expr {$c - 130}] 770 [expr {$c + 130}] 930
  }
  r m1 [expr {$g0 - 80}] 1500 [expr {$c4 + 80}] 1660

  # sources to the rails
  foreach c [list $c1 $c3] {
    r m1 [expr {$c - 80}] -110 [expr {$c + 80}] 980
    r m1 [expr {$c - 80}] [my 980] [expr {$c + 80}] [expr {$cell_h + 110}]
  }

  # bit lines on Metal2, tapped from both rows
  r m2 [expr {$rbl_x - 100}] 0 [expr {$rbl_x + 100}] $cell_h
  r m2 [expr {$wbl_x - 100}] 0 [expr {$wbl_x + 100}] $cell_h
  foreach {x1 x2 vx} [list [expr {$rbl_x - 145}] [expr {$c2 + 130}] $rbl_x \
                           [expr {$c5 - 130}] [expr {$wbl_x + 145}] $wbl_x] {
    r m1 $x1 770 $x2 980
    r via1 [expr {$vx - 100}] 775 [expr {$vx + 100}] 975
    mirror_rect m1 $x1 770 $x2 980
    mirror_rect via1 [expr {$vx - 100}] 775 [expr {$vx + 100}] 975
  }

  # word-line contacts up to Metal3
  r m2 [expr {$g1 - 165}] 200 [expr {$g1 + 65}] 830
  r via2 [expr {$g1 - 160}] 340 [expr {$g1 + 40}] 540
  mirror_rect m2 [expr {$g1 - 165}] 200 [expr {$g1 + 65}] 830
  mirror_rect via2 [expr {$g1 - 160}] 340 [expr {$g1 + 40}] 540
  r m2 [expr {$g4 - 15}] 290 [expr {$g4 + 185}] 1900
  r via2 [expr {$g4 - 15}] 1650 [expr {$g4 + 185}] 1850
  r m2 [expr {$g5 - 100}] 290 [expr {$g5 + 100}] 1200
  r via2 [expr {$g5 - 100}] 950 [expr {$g5 + 100}] 1150
  r m2 [expr {$g5 - 100}] 1600 [expr {$g5 + 100}] [my 290]
  r via2 [expr {$g5 - 100}] 1650 [expr {$g5 + 100}] 1850

  # word lines on Metal3
  r m3 0 340 $cell_w 540
  r m3 0 950 $cell_w 1150
  r m3 0 1650 $cell_w 1850
  r m3 0 [my 540] $cell_w [my 340]

  # labels
  port_at WBL m2 1 [expr {$wbl_x - 100}] 0 [expr {$wbl_x + 100}] $cell_h
  port_at RBL m2 2 [expr {$rbl_x - 100}] 0 [expr {$rbl_x + 100}] $cell_h
  port_at WWL m3 3 0 950 $cell_w 1150
  port_at WWLB m3 4 0 1650 $cell_w 1850
  port_at RWL m3 5 0 340 $cell_w 540
  port_at RWLB m3 6 0 [my 540] $cell_w [my 340]
  port_at VDD m1 7 0 [expr {$cell_h - 110}] $cell_w [expr {$cell_h + 110}]
  port_at VSS m1 8 0 -110 $cell_w 110
  label_at X m1 [expr {$c1 + 120}] 1500 [expr {$c1 + 320}] 1660
  label_at Y m1 [expr {$c1 + 120}] 1160 [expr {$c1 + 320}] 1320
}

# ---------------------------------------------------------------------------
# column periphery
# ---------------------------------------------------------------------------

# N devices right-aligned on x 1400, P devices left-aligned on x 2800, gate
# contacts in the channel between them, gates horizontal
set n_edge 1400
set p_edge 2800
set pc_n 1620; set pc_m 2100; set pc_p 2580

# slots from the top: contact {c name n_width p_width}, gate {g name n_width p_width length}
# a width of 0 leaves that side empty, u marks a node without a contact
proc place_slots {y_top slots} {
  global Y
  set y $y_top
  set previous ""
  foreach slot $slots {
    set kind [lindex $slot 0]
    set name [lindex $slot 1]
    if {$kind eq "c"} {
      if {$previous eq ""} {
        set y [expr {$y - 150}]
      } elseif {[lindex $previous 0] eq "g"} {
        set y [expr {$y - [lindex $previous 4] / 2 - 325}]
      } else {
        set y [expr {$y - 510}]
      }
    } else {
      set length [lindex $slot 4]
      if {[lindex $previous 0] eq "c"} {
        set y [expr {$y - 325 - $length / 2}]
      } else {
        set y [expr {$y - [lindex $previous 4] / 2 - 180 - $length / 2}]
      }
    }
    set Y($name) $y
    set previous $slot
  }
}

proc draw_slots {slots} {
  global Y n_edge p_edge
  set count [llength $slots]
  for {set i 0} {$i < $count} {incr i} {
    set slot [lindex $slots $i]
    set y $Y([lindex $slot 1])
    set wn [lindex $slot 2]
    set wp [lindex $slot 3]
    if {[lindex $slot 0] eq "c"} {
      # a node without a contact keeps the diffusion running to its neighbours
      if {$wn eq "u" || $wp eq "u"} {
        set above $Y([lindex [lindex $slots [expr {$i - 1}]] 1])
        set below $Y([lindex [lindex $slots [expr {$i + 1}]] 1])
        if {$wn eq "u"} { r ndiff [expr {$n_edge - 300}] $below $n_edge $above }
        if {$wp eq "u"} { r pdiff $p_edge $below [expr {$p_edge + 300}] $above }
      }
      if {$wn ne "u" && $wn > 0} {
        r ndiff [expr {$n_edge - $wn}] [expr {$y - 150}] $n_edge [expr {$y + 150}]
        r ndc [expr {$n_edge - 230}] [expr {$y - 80}] [expr {$n_edge - 70}] [expr {$y + 80}]
      }
      if {$wp ne "u" && $wp > 0} {
        r pdiff $p_edge [expr {$y - 150}] [expr {$p_edge + $wp}] [expr {$y + 150}]
        r pdc [expr {$p_edge + 70}] [expr {$y - 80}] [expr {$p_edge + 230}] [expr {$y + 80}]
      }
    } else {
      set half [expr {[lindex $slot 4] / 2}]
      set above $Y([lindex [lindex $slots [expr {$i - 1}]] 1])
      set below $Y([lindex [lindex $slots [expr {$i + 1}]] 1])
      if {$wn > 0} {
        r ndiff [expr {$n_edge - $wn}] $below $n_edge $above
        r nfet [expr {$n_edge - $wn}] [expr {$y - $half}] $n_edge [expr {$y + $half}]
      }
      if {$wp > 0} {
        r pdiff $p_edge $below [expr {$p_edge + $wp}] $above
        r pfet $p_edge [expr {$y - $half}] [expr {$p_edge + $wp}] [expr {$y + $half}]
      }
    }
  }
}

# gate poly: shared across the channel, or one side only
proc gate_poly {name x1 x2 {length 130}} {
  global Y
  set half [expr {$length / 2}]
  r poly $x1 [expr {$Y($name) - $half}] $x2 [expr {$Y($name) + $half}]
}

# poly contact in the channel, with a pad sized for a via above it
proc gate_contact {x y} {
  global pc_n pc_p
  r poly [expr {$x - 150}] [expr {$y - 150}] [expr {$x + 150}] [expr {$y + 150}]
  r pc [expr {$x - 80}] [expr {$y - 80}] [expr {$x + 80}] [expr {$y + 80}]
  # pads grow away from the channel centre to reach the Metal1 area
  set left [expr {$x == $pc_n ? 280 : ($x == $pc_p ? 150 : 215)}]
  set right [expr {$x == $pc_p ? 280 : ($x == $pc_n ? 150 : 215)}]
  r m1 [expr {$x - $left}] [expr {$y - 105}] [expr {$x + $right}] [expr {$y + 105}]
}

proc v1 {x y} {
  r m1 [expr {$x - 145}] [expr {$y - 105}] [expr {$x + 145}] [expr {$y + 105}]
  r via1 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
  r m2 [expr {$x - 100}] [expr {$y - 145}] [expr {$x + 100}] [expr {$y + 145}]
}

# via stack to Metal3 with a Metal2 pad of legal area
proc v12 {x y {pad_w 200} {pad_h 720}} {
  v1 $x $y
  r m2 [expr {$x - $pad_w / 2}] [expr {$y - $pad_h / 2}] [expr {$x + $pad_w / 2}] [expr {$y + $pad_h / 2}]
  r via2 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
  r m3 [expr {$x - 100}] [expr {$y - 145}] [expr {$x + 100}] [expr {$y + 145}]
}

proc m2v {x y1 y2} { r m2 [expr {$x - 100}] [expr {min($y1,$y2) - 100}] [expr {$x + 100}] [expr {max($y1,$y2) + 100}] }
proc m3v {x y1 y2} { r m3 [expr {$x - 100}] [expr {min($y1,$y2) - 100}] [expr {$x + 100}] [expr {max($y1,$y2) + 100}] }
proc m3h {y x1 x2} { r m3 [expr {min($x1,$x2) - 100}] [expr {$y - 100}] [expr {max($x1,$x2) + 100}] [expr {$y + 100}] }
proc m2h {y x1 x2} { r m2 [expr {min($x1,$x2) - 100}] [expr {$y - 100}] [expr {max($x1,$x2) + 100}] [expr {$y + 100}] }
proc m1h {y x1 x2} { r m1 $x1 [expr {$y - 80}] $x2 [expr {$y + 80}] }

set vss_rail {90 250}
set vddp_rail [list [expr {$cell_w - 250}] [expr {$cell_w - 90}]]
set array_y 800

proc draw_periphery {} {
  global Y n_edge p_edge pc_n pc_m pc_p vss_rail vddp_rail array_y cell_w cell_h rbl_x wbl_x
  start_cell sitcrl_colper

  # write driver, sense inverter and the two transmission gates
  set chain1 {
    {c C1 500 1000} {g G1 500 1000 130} {c C2 1000 1000} {g G2 1000 300 130}
    {c C3 1000 300} {g G3 300 300 130} {c C4 300 300} {g G4 300 300 130} {c C5 300 300}
  }
  # loop-back select NAND and its inverter
  set chain2 {
    {c K1 300 300} {g K2 150 300 130} {c K3 300 300} {g K4 300 300 130}
    {c K5 u 300} {g K6 300 300 130} {c K7 300 300}
  }
  # SO_N inverter and the Q gate on VDD
  set chain3 {
    {c J1 300 600} {g J2 300 600 130} {c J3 300 600} {c J4 u 800} {g J5 300 800 130}
    {c J6 300 u} {g J7 300 800 130} {c J8 300 800}
  }
  # keeper PMOS, long L
  set chain4 {{c P1 0 300} {g P2 0 150 2000} {c P3 0 300}}

  place_slots 0 $chain1
  place_slots [expr {$Y(C5) - 450}] $chain2
  place_slots [expr {$Y(K7) - 450}] $chain3
  place_slots [expr {$Y(J8) - 450}] $chain4

  # n-well over the P devices and the well tie
  set tap_y [expr {$Y(P3) - 660}]
  set bottom [expr {$tap_y - 700}]
  r nwell [expr {$p_edge - 310}] [expr {$tap_y - 450}] [expr {$cell_w}] 310
  r nsd $p_edge [expr {$tap_y - 200}] [expr {$p_edge + 500}] [expr {$tap_y + 200}]
  r nsc [expr {$p_edge + 70}] [expr {$tap_y - 80}] [expr {$p_edge + 230}] [expr {$tap_y + 80}]

  foreach chain [list $chain1 $chain2 $chain3 $chain4] { draw_slots $chain }

  # keeper NMOS, L = 8 um, beside chains 2 and 3
  set keeper_top $Y(G4)
  set keeper_gate [expr {$keeper_top - 325 - 4000}]
  set keeper_bottom [expr {$keeper_top - 8650}]
  r ndiff 385 $keeper_bottom 535 $keeper_top
  r nfet 385 [expr {$keeper_gate - 4000}] 535 [expr {$keeper_gate + 4000}]
  r poly 205 [expr {$keeper_gate - 4000}] 715 [expr {$keeper_gate + 4000}]
  # the drain contact sits off centre, clear of the VSS rail
  r ndiff 310 [expr {$keeper_top - 150}] 680 [expr {$keeper_top + 150}]
  r ndc 450 [expr {$keeper_top - 80}] 610 [expr {$keeper_top + 80}]
  r ndiff 310 [expr {$keeper_bottom - 150}] 610 [expr {$keeper_bottom + 150}]
  r ndc 380 [expr {$keeper_bottom - 80}] 540 [expr {$keeper_bottom + 80}]

  # gate polys
  gate_poly G1 [expr {$n_edge - 680}] [expr {$p_edge + 1180}]
  gate_poly G2 [expr {$n_edge - 1180}] [expr {$p_edge + 480}]
  gate_poly G3 [expr {$n_edge - 480}] $pc_n
  gate_poly G3 $pc_p [expr {$p_edge + 480}]
  gate_poly G4 [expr {$n_edge - 480}] $pc_n
  gate_poly G4 $pc_p [expr {$p_edge + 480}]
  gate_poly K2 [expr {$n_edge - 330}] [expr {$p_edge + 480}]
  gate_poly K4 [expr {$n_edge - 480}] [expr {$p_edge + 480}]
  gate_poly K6 [expr {$n_edge - 480}] [expr {$p_edge + 480}]
  # SO gate runs on into the keeper gate
  gate_poly J2 600 [expr {$p_edge + 780}]
  gate_poly J5 [expr {$n_edge - 480}] [expr {$p_edge + 980}]
  gate_poly J7 [expr {$n_edge - 480}] [expr {$p_edge + 980}]
  gate_poly P2 $pc_p [expr {$p_edge + 330}] 2000

  # rails: VSS on the left, VDDP on the right
  r m1 [lindex $vss_rail 0] $keeper_bottom [lindex $vss_rail 1] [expr {$array_y + 110}]
  r m1 [lindex $vddp_rail 0] [expr {$Y(P3) - 80}] [lindex $vddp_rail 1] [expr {$Y(C2) + 80}]
  foreach name {C2 K3 J3 J8} { m1h $Y($name) [lindex $vss_rail 0] [expr {$n_edge - 20}] }
  m1h $keeper_bottom [lindex $vss_rail 0] 590
  foreach name {C2 K3 K7 J3 P3} { m1h $Y($name) [expr {$p_edge + 20}] [lindex $vddp_rail 1] }

  # WBL: from the array, down to the driver output
  m2v $wbl_x $array_y 450
  m2h 450 3600 $wbl_x
  m2v 3600 450 $Y(C1)
  m1h $Y(C1) [expr {$n_edge - 280}] 3745
  v1 3600 $Y(C1)

  # WDI: mux output to the driver gate
  gate_contact $pc_p $Y(G1)
  m1h $Y(G1) $pc_p 3135
  v1 2990 $Y(G1)
  m2v 2990 $Y(G1) $Y(C4)
  m1h $Y(C4) [expr {$n_edge - 280}] 3135
  v1 2990 $Y(C4)

  # RBL: from the array to the sense gate, both keeper drains
  m2v $rbl_x $array_y 450
  m2h 450 1000 $rbl_x
  m2v 1000 450 $Y(P1)
  gate_contact $pc_n $Y(G2)
  v1 $pc_n $Y(G2)
  m2h $Y(G2) 1000 $pc_n
  r m1 450 [expr {$keeper_top - 130}] 610 [expr {$keeper_top + 130}]
  m1h $keeper_top 450 1145
  v1 1000 $keeper_top
  m1h $Y(P1) 855 [expr {$p_edge + 280}]
  v1 1000 $Y(P1)

  # SO: sense output to the mux, the SO_N gate and both keeper gates
  m1h $Y(C3) [expr {$n_edge - 280}] 3545
  v1 3400 $Y(C3)
  m2v 3400 $Y(C3) $Y(P2)
  gate_contact $pc_p $Y(J2)
  m1h $Y(J2) $pc_p 3545
  v1 3400 $Y(J2)
  gate_contact $pc_p $Y(P2)
  m1h $Y(P2) $pc_p 3545
  v1 3400 $Y(P2)

  # SEL and SEL_N to the transmission gates
  gate_contact $pc_n $Y(G3)
  gate_contact $pc_p $Y(G3)
  gate_contact $pc_n $Y(G4)
  gate_contact $pc_p $Y(G4)
  m1h $Y(G3) $pc_n 2245
  v1 $pc_m $Y(G3)
  m1h $Y(G4) 1955 $pc_p
  v1 $pc_m $Y(G4)
  m2v $pc_m $Y(G3) $Y(K1)
  m1h $Y(K1) [expr {$n_edge - 280}] [expr {$p_edge + 280}]
  v1 $pc_m $Y(K1)
  v1 $pc_p $Y(G3)
  m2v $pc_p $Y(G3) $Y(K5)
  v1 $pc_n $Y(G4)
  m2v $pc_n $Y(G4) $Y(K7)
  gate_contact $pc_n $Y(K2)
  v1 $pc_n $Y(K2)
  m1h $Y(K5) 1475 [expr {$p_edge + 280}]
  v1 $pc_n $Y(K5)
  v1 $pc_p $Y(K5)
  m1h $Y(K7) [expr {$n_edge - 280}] 1765
  v1 $pc_n $Y(K7)

  # D, LBE, M, READY_N and Q on Metal3 to the bottom edge
  m1h $Y(C5) [expr {$n_edge - 280}] 3135
  v12 2990 $Y(C5)
  m3v 2990 $Y(C5) $bottom
  gate_contact $pc_m $Y(K4)
  v12 $pc_m $Y(K4) 340 430
  m3h $Y(K4) 600 $pc_m
  m3v 600 $Y(K4) $bottom
  gate_contact $pc_m $Y(K6)
  v12 $pc_m $Y(K6) 340 430
  m3h $Y(K6) 1100 $pc_m
  m3v 1100 $Y(K6) $bottom
  gate_contact $pc_m $Y(J7)
  v12 $pc_m $Y(J7) 340 430
  m3v $pc_m $Y(J7) $bottom
  m1h $Y(J4) 1475 [expr {$p_edge + 280}]
  v1 $pc_n $Y(J4)
  m2v $pc_n $Y(J4) $Y(J6)
  m1h $Y(J6) [expr {$n_edge - 280}] 1765
  v12 $pc_n $Y(J6)
  m3v $pc_n $Y(J6) $bottom

  # SO_N
  m1h $Y(J1) [expr {$n_edge - 280}] [expr {$p_edge + 280}]
  v1 $pc_p $Y(J1)
  gate_contact $pc_p $Y(J5)
  v1 $pc_p $Y(J5)
  m2v $pc_p $Y(J1) $Y(J5)

  # VDD from the array rail to the Q gate source and the well tie
  m2v $pc_p 450 [expr {$array_y + $cell_h}]
  r m2 [expr {$pc_p - 100}] 305 [expr {$pc_p + 100}] 450
  r via2 [expr {$pc_p - 100}] 350 [expr {$pc_p + 100}] 550
  m3v $pc_p 495 $tap_y
  m1h $Y(J8) 2435 [expr {$p_edge + 280}]
  v12 $pc_p $Y(J8)
  m1h $tap_y 2435 [expr {$p_edge + 280}]
  v12 $pc_p $tap_y

  set ::periphery_bottom $bottom
  set ::keeper_top $keeper_top
}

# ---------------------------------------------------------------------------
# column: 16 cells above the periphery, mirrored about the shared rails
# ---------------------------------------------------------------------------

proc um {v} { return [expr {$v / 1000.0}]um }

# via stack from a Metal1 rail up to a Metal4 strap; the Metal3 pad stays
# between the word lines on either side of the rail
proc rail_stack {x y} {
  r via1 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
  r m2 [expr {$x - 100}] [expr {$y - 360}] [expr {$x + 100}] [expr {$y + 360}]
  r via2 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
  r m3 [expr {$x - 280}] [expr {$y - 130}] [expr {$x + 280}] [expr {$y + 130}]
  r via3 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
}

proc draw_column {} {
  global cell_w cell_h array_y periphery_bottom vss_rail vddp_rail c1 c3 rbl_x wbl_x g0
  start_cell sitcrl_col

  box values 0 0 0 0
  getcell sitcrl_colper child 0 0 parent 0 0
  identify xper
  for {set k 0} {$k < 16} {incr k} {
    set y0 [expr {$array_y + $k * $cell_h}]
    if {$k % 2 == 0} {
      getcell sitcrl_cell child 0 0 parent 0 [um $y0]
    } else {
      getcell sitcrl_cell v child 0 0 parent 0 [um [expr {$y0 + $cell_h}]]
    }
    identify xcell$k
  }
  set top [expr {$array_y + 16 * $cell_h}]

  # power straps on Metal4 join every rail of the array
  set vss_x 550
  set vdd_x 2580
  for {set k 0} {$k <= 16} {incr k} {
    set y [expr {$array_y + $k * $cell_h}]
    if {$k % 2 == 0} { rail_stack $vss_x $y } else { rail_stack $vdd_x $y }
  }
  r m4 [expr {$vss_x - 250}] [expr {$array_y - 250}] [expr {$vss_x + 250}] [expr {$top + 250}]
  r m4 [expr {$vdd_x - 250}] [expr {$array_y + $cell_h - 250}] [expr {$vdd_x + 250}] [expr {$top - $cell_h + 250}]
  # VDD down to the periphery riser
  r via1 [expr {$vdd_x - 100}] [expr {$array_y + $cell_h - 100}] [expr {$vdd_x + 100}] [expr {$array_y + $cell_h + 100}]

  # ports on metal in this cell
  set width 200
  for {set k 0} {$k < 16} {incr k} {
    set y0 [expr {$array_y + $k * $cell_h}]
    foreach {name y1 y2} {RWL 340 540 WWL 950 1150 WWLB 1650 1850 RWLB 2280 2480} {
      if {$k % 2 == 1} { set y1 [expr {$cell_h - $y1}]; set y2 [expr {$cell_h - $y2}] }
      set lo [expr {$y0 + min($y1, $y2)}]
      set hi [expr {$y0 + max($y1, $y2)}]
      r m3 0 $lo $width $hi
      port_at $name$k m3 [expr {[lsearch {WWL WWLB RWL RWLB} $name] * 16 + 16 - $k}] 0 $lo $width $hi
    }
    # the cell's latch nodes, for probes and initial conditions
    foreach {net y1 y2} {X 1500 1660 Y 1160 1320} {
      if {$k % 2 == 1} { set a [expr {$cell_h - $y2}]; set y2 [expr {$cell_h - $y1}]; set y1 $a }
      r m1 [expr {$c1 + 120}] [expr {$y0 + $y1}] [expr {$c1 + 320}] [expr {$y0 + $y2}]
      label_at xcell${k}_$net m1 [expr {$c1 + 120}] [expr {$y0 + $y1}] [expr {$c1 + 320}] [expr {$y0 + $y2}]
    }
  }
  set bottom $periphery_bottom
  foreach {name x index} {D 2990 65 M 1100 66 LBE 600 67 READY_N 2100 68 Q 1620 69} {
    r m3 [expr {$x - 100}] $bottom [expr {$x + 100}] [expr {$bottom + 300}]
    port_at $name m3 $index [expr {$x - 100}] $bottom [expr {$x + 100}] [expr {$bottom + 300}]
  }
  r m4 [expr {$vdd_x - 250}] [expr {$top - 600}] [expr {$vdd_x + 250}] [expr {$top - $cell_h + 250}]
  port_at VDD m4 70 [expr {$vdd_x - 250}] [expr {$top - 600}] [expr {$vdd_x + 250}] [expr {$top - $cell_h + 250}]
  r m1 [lindex $vddp_rail 0] [expr {$bottom + 3000}] [lindex $vddp_rail 1] [expr {$bottom + 3400}]
  port_at VDDP m1 71 [lindex $vddp_rail 0] [expr {$bottom + 3000}] [lindex $vddp_rail 1] [expr {$bottom + 3400}]
  r m4 [expr {$vss_x - 250}] [expr {$top - 200}] [expr {$vss_x + 250}] [expr {$top + 250}]
  port_at VSS m4 72 [expr {$vss_x - 250}] [expr {$top - 200}] [expr {$vss_x + 250}] [expr {$top + 250}]

  # bit lines and the sense output, for probes
  r m2 [expr {$rbl_x - 100}] [expr {$array_y + 1000}] [expr {$rbl_x + 100}] [expr {$array_y + 1300}]
  label_at RBL m2 [expr {$rbl_x - 100}] [expr {$array_y + 1000}] [expr {$rbl_x + 100}] [expr {$array_y + 1300}]
  r m2 [expr {$wbl_x - 100}] [expr {$array_y + 1000}] [expr {$wbl_x + 100}] [expr {$array_y + 1300}]
  label_at WBL m2 [expr {$wbl_x - 100}] [expr {$array_y + 1000}] [expr {$wbl_x + 100}] [expr {$array_y + 1300}]
  global Y
  r m1 1200 [expr {$Y(C3) - 80}] 1400 [expr {$Y(C3) + 80}]
  label_at xper_SO m1 1200 [expr {$Y(C3) - 80}] 1400 [expr {$Y(C3) + 80}]
}

draw_cell
save sitcrl_cell
draw_periphery
save sitcrl_colper
draw_column
save sitcrl_col

# GDS of the whole column
gds write sitcrl_col.gds
quit -noprompt
