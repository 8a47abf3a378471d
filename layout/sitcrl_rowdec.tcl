# sitcrl row decoder layout

# Coordinates in nm on the 5 nm grid. Every row is 2820 nm with VSS at local y 0 and VDDP at
# 2820, mirrored on odd rows as the row slice is. Rows 0 to 15 hold the two select NAND3 of
# each word; rows -1 to -6 below them hold the predecoders and the address complements.
set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out_dir
cd $out_dir
# start from nothing: a subcell left from an earlier run would keep its old contents
foreach stale [glob -nocomplain sitcrl_rowdec*.mag] { file delete $stale }

proc r {layer x1 y1 x2 y2} {
  box values [expr {$x1 / 1000.0}]um [expr {$y1 / 1000.0}]um [expr {$x2 / 1000.0}]um [expr {$y2 / 1000.0}]um
  paint $layer
}

proc port_at {name layer index x1 y1 x2 y2} {
  box values [expr {$x1 / 1000.0}]um [expr {$y1 / 1000.0}]um [expr {$x2 / 1000.0}]um [expr {$y2 / 1000.0}]um
  label $name c $layer
  port make $index
}

proc um {v} { return [expr {$v / 1000.0}]um }

proc start_cell {name} {
  load $name -silent
  select top cell
  erase *
  box values 0 0 0 0
}

proc gate {x y1 y2} { r poly [expr {$x - 65}] $y1 [expr {$x + 65}] $y2 }

proc poly_contact {x y} {
  r poly [expr {$x - 150}] [expr {$y - 150}] [expr {$x + 150}] [expr {$y + 150}]
  r pc [expr {$x - 80}] [expr {$y - 80}] [expr {$x + 80}] [expr {$y + 80}]
}

# via1 with a narrow Metal1 pad, so pins 0.45 um apart keep their Metal1 space
proc v1 {x y} {
  r m1 [expr {$x - 125}] [expr {$y - 185}] [expr {$x + 125}] [expr {$y + 185}]
  r via1 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
  r m2 [expr {$x - 100}] [expr {$y - 360}] [expr {$x + 100}] [expr {$y + 360}]
}

# ---------------------------------------------------------------------------
# gate cells: VSS at y 0, VDDP at y 2820, the N-well and ties drawn by the block
# ---------------------------------------------------------------------------

# contact and gate columns 0.31 um apart: 0.135 um from contact to gate, and room for a
# poly contact pad between two gates
set step 310
proc col {k} { global step; return [expr {$step + $k * $step}] }

# N row 0.6 um, P row 0.3 um (0.7 um in the inverter), gate contacts in one band between them;
# the gate ends keep 0.24 um from the mirrored row's across VSS
set n_row {300 900}
set p_bottom 1830
set band_y 1130
# Metal1 bar that joins the outputs under the P row
set bar {1500 1660}

proc n_contact {x} {
  r ndc [expr {$x - 80}] 520 [expr {$x + 80}] 680
  r m1 [expr {$x - 80}] 470 [expr {$x + 80}] 730
}

proc p_contacts {x p_top} {
  global p_bottom
  for {set y [expr {$p_bottom + 70}]} {$y + 160 <= $p_top - 70} {incr y 340} {
    r pdc [expr {$x - 80}] $y [expr {$x + 80}] [expr {$y + 160}]
  }
}

proc to_vss {x} { r m1 [expr {$x - 80}] -110 [expr {$x + 80}] 730 }
proc to_vddp {x} { global p_bottom; r m1 [expr {$x - 80}] [expr {$p_bottom + 20}] [expr {$x + 80}] 2930 }

# input: gate poly joined to a contact pad at pad_x in the band, via1 up to Metal2
proc input {gate_x pad_x} {
  global band_y
  poly_contact $pad_x $band_y
  if {$pad_x != $gate_x} {
    r poly [expr {min($pad_x, $gate_x) - 65}] [expr {$band_y - 65}] [expr {max($pad_x, $gate_x) + 65}] [expr {$band_y + 65}]
  }
  v1 $pad_x $band_y
}

# NAND3: Y = NAND(A, B, C), A next to the output so the enable, the last to arrive, switches
# the top of the stack
#   N: VSS C - B - A Y        P: VDDP C Y B VDDP A Y
proc draw_nand3 {} {
  global n_row p_bottom band_y bar
  start_cell sitcrl_rowdec_nand3
  lassign $n_row n1 n2
  # 0.6 um N in a stack of three against 0.3 um P: the stack's fall keeps up with one P's rise
  set p_top [expr {$p_bottom + 300}]
  r ndiff [expr {[col 0] - 150}] $n1 [expr {[col 6] + 150}] $n2
  r pdiff [expr {[col 0] - 150}] $p_bottom [expr {[col 6] + 150}] $p_top
  n_contact [col 0]
  n_contact [col 6]
  foreach k {0 2 4 6} { p_contacts [col $k] $p_top }
  to_vss [col 0]
  to_vddp [col 0]
  to_vddp [col 4]
  foreach k {1 3 5} { gate [col $k] [expr {$n1 - 180}] [expr {$p_top + 180}] }

  # C and B contacts over their gates, A's pad moved left to clear the output column
  input [col 1] [col 1]
  input [col 3] [col 3]
  input [col 5] [expr {[col 5] - 130}]

  # output: N drain up to the bar, both P drains down to it, via1 on the riser
  r m1 [expr {[col 6] - 80}] 470 [expr {[col 6] + 80}] [lindex $bar 1]
  r m1 [expr {[col 2] - 80}] [lindex $bar 0] [expr {[col 6] + 80}] [lindex $bar 1]
  r m1 [expr {[col 2] - 80}] [lindex $bar 0] [expr {[col 2] + 80}] [expr {$p_top - 20}]
  r m1 [expr {[col 6] - 80}] [lindex $bar 0] [expr {[col 6] + 80}] [expr {$p_top - 20}]
  v1 [col 6] $band_y
  save sitcrl_rowdec_nand3
}

# NAND2: Y = NAND(A, B), A next to the output
#   N: VSS B - A Y        P: VDDP B Y A VDDP
proc draw_nand2 {} {
  global n_row p_bottom band_y bar
  start_cell sitcrl_rowdec_nand2
  lassign $n_row n1 n2
  # 0.6 um N in a stack of two and 0.7 um P: the two-finger inverter is its whole load
  set p_top [expr {$p_bottom + 700}]
  r ndiff [expr {[col 0] - 150}] $n1 [expr {[col 4] + 150}] $n2
  r pdiff [expr {[col 0] - 150}] $p_bottom [expr {[col 4] + 150}] $p_top
  n_contact [col 0]
  n_contact [col 4]
  foreach k {0 2 4} { p_contacts [col $k] $p_top }
  to_vss [col 0]
  to_vddp [col 0]
  to_vddp [col 4]
  foreach k {1 3} { gate [col $k] [expr {$n1 - 180}] [expr {$p_top + 180}] }

  # both pads left of their gates, clear of the output riser
  input [col 1] [expr {[col 1] - 140}]
  input [col 3] [expr {[col 3] - 140}]

  r m1 [expr {[col 4] - 80}] 470 [expr {[col 4] + 80}] [lindex $bar 1]
  r m1 [expr {[col 2] - 80}] [lindex $bar 0] [expr {[col 4] + 80}] [lindex $bar 1]
  r m1 [expr {[col 2] - 80}] [lindex $bar 0] [expr {[col 2] + 80}] [expr {$p_top - 20}]
  v1 [col 4] $band_y
  save sitcrl_rowdec_nand2
}

# inverter: one size for the address complements and the predecode lines, three fingers
#   N: VSS A Y A VSS A Y        P: VDDP A Y A VDDP A Y
proc draw_inv {} {
  global n_row p_bottom band_y bar
  start_cell sitcrl_rowdec_inv
  lassign $n_row n1 n2
  # 1.8 um N and 2.1 um P in three fingers: a predecode line carries eight NAND3 inputs and
  # 50 um of Metal2; a finger wider than 0.7 um would bring the gate end within 0.18 um of
  # the mirrored row's across VDDP
  set p_top [expr {$p_bottom + 700}]
  r ndiff [expr {[col 0] - 150}] $n1 [expr {[col 6] + 150}] $n2
  r pdiff [expr {[col 0] - 150}] $p_bottom [expr {[col 6] + 150}] $p_top
  foreach k {0 2 4 6} { n_contact [col $k]; p_contacts [col $k] $p_top }
  foreach k {0 4} { to_vss [col $k]; to_vddp [col $k] }
  foreach k {1 3 5} { gate [col $k] [expr {$n1 - 180}] [expr {$p_top + 180}] }
  # the fingers joined by a poly bar across the band, under the output risers
  r poly [expr {[col 1] - 65}] [expr {$band_y - 65}] [expr {[col 5] + 65}] [expr {$band_y + 65}]
  input [col 1] [expr {[col 1] - 140}]
  # output risers through the band, joined by the bar under the P row
  foreach k {2 6} { r m1 [expr {[col $k] - 80}] 470 [expr {[col $k] + 80}] [expr {$p_top - 20}] }
  r m1 [expr {[col 2] - 80}] [lindex $bar 0] [expr {[col 6] + 80}] [lindex $bar 1]
  v1 [col 6] $band_y
  save sitcrl_rowdec_inv
}

# cell widths and pin offsets from the cell's origin
set nand3_w 2520
set nand2_w 1860
set inv_w 2480
set pin(nand3) [dict create A [expr {[col 5] - 130}] B [col 3] C [col 1] Y [col 6]]
set pin(nand2) [dict create A [expr {[col 3] - 140}] B [expr {[col 1] - 140}] Y [col 4]]
set pin(inv) [dict create A [expr {[col 1] - 140}] Y [col 6]]

draw_nand3
draw_nand2
draw_inv

# ---------------------------------------------------------------------------
# the decoder
# ---------------------------------------------------------------------------

set row_h 2820
set rows_w 11960
set pre_w 17900

# a local y of row r in the block; odd rows are mirrored
proc gy {row ly} {
  global row_h
  set base [expr {$row * $row_h}]
  if {$row % 2} { return [expr {$base + $row_h - $ly}] }
  return [expr {$base + $ly}]
}

# Metal2 lines up the block; the predecode lines 0.63 um apart to cut their coupling to
# each other
set line_x [dict create VDD 405 VSS 825 VDDP 1245 RDEG 1665 WREG 2085 \
    P0 2505 P1 3135 P2 3765 P3 4395 Q0 5025 Q1 5655 Q2 6285 Q3 6915 \
    A2 2505 A2_N 3135 A3 3765 A3_N 4395 A0 7335 A0_N 7755 A1 8175 A1_N 8595]

# each line's via heights, collected while the rows are drawn
array set line_vias {}

# via2 from a line onto a Metal3 track
proc v2 {x y} {
  r m2 [expr {$x - 100}] [expr {$y - 145}] [expr {$x + 100}] [expr {$y + 145}]
  r via2 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
  r m3 [expr {$x - 100}] [expr {$y - 145}] [expr {$x + 100}] [expr {$y + 145}]
}

proc m2v {x y1 y2} { r m2 [expr {$x - 100}] [expr {min($y1,$y2) - 100}] [expr {$x + 100}] [expr {max($y1,$y2) + 100}] }
proc m3h {y x1 x2} { r m3 [expr {min($x1,$x2) - 100}] [expr {$y - 100}] [expr {max($x1,$x2) + 100}] [expr {$y + 100}] }

# place a gate cell in a row; returns its origin
proc place {cell row x} {
  global row_h
  box values 0 0 0 0
  if {$row % 2} {
    getcell $cell v child 0 0 parent [um $x] [um [expr {$row * $row_h + $row_h}]]
  } else {
    getcell $cell child 0 0 parent [um $x] [um [expr {$row * $row_h}]]
  }
  return $x
}

# a pin of a placed gate onto its net's track: Metal2 from the pin's via to the track
proc pin_to_track {row x y_track} {
  global band_y
  m2v $x [gy $row $band_y] [gy $row $y_track]
  v2 $x [gy $row $y_track]
}

# a net's track from its line to the farthest pin on it
proc track {row net y_track pins} {
  global line_x line_vias
  set lx [dict get $line_x $net]
  v2 $lx [gy $row $y_track]
  lappend line_vias($net) [gy $row $y_track]
  set far $lx
  foreach x $pins {
    pin_to_track $row $x $y_track
    set far [expr {max($far, $x)}]
  }
  m3h [gy $row $y_track] $lx $far
}

# rails, well and ties of one row
proc row_frame {row width} {
  global row_h line_x
  foreach {y1 y2} {-110 110 2710 2930} {
    set a [gy $row $y1]
    set b [gy $row $y2]
    r m1 0 [expr {min($a, $b)}] $width [expr {max($a, $b)}]
  }
  # N-well over the P rows, overlapping the mirrored neighbour's
  set a [gy $row 1520]
  set b [gy $row [expr {$row_h + 440}]]
  r nwell 0 [expr {min($a, $b)}] $width [expr {max($a, $b)}]
  # substrate tie under VSS, sized for the pSD minimum area of 0.25 um2
  set y [gy $row 0]
  r psd 200 [expr {$y - 250}] 700 [expr {$y + 250}]
  r psc 320 [expr {$y - 80}] 480 [expr {$y + 80}]
  # well tie onto the VDD line
  set a [gy $row 2100]
  set b [gy $row 2500]
  r nsd 250 [expr {min($a, $b)}] 560 [expr {max($a, $b)}]
  set a [gy $row 2220]
  set b [gy $row 2380]
  r nsc 320 [expr {min($a, $b)}] 480 [expr {max($a, $b)}]
  set y [gy $row 2300]
  r m1 220 [expr {$y - 125}] 590 [expr {$y + 125}]
  r via1 305 [expr {$y - 100}] 505 [expr {$y + 100}]
  r m2 305 [expr {$y - 145}] 505 [expr {$y + 145}]
  # each rail onto its Metal2 line, which joins the rows
  foreach {net ly} {VSS 0 VDDP 2820} {
    set x [dict get $line_x $net]
    set y [gy $row $ly]
    r m1 [expr {$x - 185}] [expr {$y - 125}] [expr {$x + 185}] [expr {$y + 125}]
    r via1 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
  }
}

start_cell sitcrl_rowdec

# word rows: the read NAND3, then the write NAND3; outputs leave on Metal3 at the heights
# where the word-line driver takes RSEL_N and WSEL_N
array set word_track {RSEL 440 WSEL 1050 P 1750 Q 2380}
set read_x 6760
set write_x [expr {$read_x + $nand3_w}]
for {set row 0} {$row < 16} {incr row} {
  row_frame $row $rows_w
  place sitcrl_rowdec_nand3 $row $read_x
  place sitcrl_rowdec_nand3 $row $write_x
  set p P[expr {$row % 4}]
  set q Q[expr {$row / 4}]
  set read [dict map {k v} $pin(nand3) { expr {$v + $read_x} }]
  set write [dict map {k v} $pin(nand3) { expr {$v + $write_x} }]

  # each enable ends at its gate's A pin, left of the output that takes over its track
  track $row RDEG $word_track(RSEL) [list [dict get $read A]]
  track $row WREG $word_track(WSEL) [list [dict get $write A]]
  track $row $p $word_track(P) [list [dict get $read C] [dict get $write C]]
  track $row $q $word_track(Q) [list [dict get $read B] [dict get $write B]]

  foreach {out cell_pins phase} [list RSEL_N $read RSEL WSEL_N $write WSEL] {
    set x [dict get $cell_pins Y]
    set y [gy $row $word_track($phase)]
    pin_to_track $row $x $word_track($phase)
    m3h $y $x [expr {$rows_w - 100}]
  }
  # the short WSEL_N stub is drawn tall for the Metal3 minimum area
  set y [gy $row $word_track(WSEL)]
  r m3 [expr {[dict get $write Y] - 100}] [expr {$y - 190}] $rows_w [expr {$y + 190}]
}

# predecoder rows: a NAND2 and an inverter for each line, two lines a row, and the address
# complements in the two bottom rows; each net has its own track in its row
set pre_track {270 780 1290 1800 2310}
set gate_x 9010

# one line driver: NAND2 of a and b, inverted onto line
proc driver {row x a b line tracks} {
  global pin nand2_w band_y
  place sitcrl_rowdec_nand2 $row $x
  set inv_x [expr {$x + $nand2_w}]
  place sitcrl_rowdec_inv $row $inv_x
  # NAND2 output to the inverter input in Metal1 across the band
  set y [gy $row $band_y]
  r m1 [expr {$x + [dict get $pin(nand2) Y]}] [expr {$y - 80}] [expr {$inv_x + [dict get $pin(inv) A]}] [expr {$y + 80}]
  dict lappend tracks $a [expr {$x + [dict get $pin(nand2) A]}]
  dict lappend tracks $b [expr {$x + [dict get $pin(nand2) B]}]
  dict lappend tracks $line [expr {$inv_x + [dict get $pin(inv) Y]}]
  return $tracks
}

proc complement {row x net tracks} {
  global pin
  place sitcrl_rowdec_inv $row $x
  dict lappend tracks $net [expr {$x + [dict get $pin(inv) A]}]
  dict lappend tracks ${net}_N [expr {$x + [dict get $pin(inv) Y]}]
  return $tracks
}

# row: first driver (a b line), second driver (a b line)
set predecode {
  -1 {A1_N A0_N P0} {A1_N A0 P1}
  -2 {A1 A0_N P2} {A1 A0 P3}
  -3 {A3_N A2_N Q0} {A3_N A2 Q1}
  -4 {A3 A2_N Q2} {A3 A2 Q3}
}
set second_x [expr {$gate_x + $nand2_w + $inv_w}]
foreach {row first second} $predecode {
  row_frame $row $pre_w
  set tracks [dict create]
  set tracks [driver $row $gate_x {*}$first $tracks]
  set tracks [driver $row $second_x {*}$second $tracks]
  foreach net [dict keys $tracks] y [lrange $pre_track 0 [expr {[dict size $tracks] - 1}]] {
    track $row $net $y [dict get $tracks $net]
  }
}
foreach {row low high} {-5 A2 A3 -6 A0 A1} {
  row_frame $row $pre_w
  set tracks [complement $row $gate_x $low [dict create]]
  set tracks [complement $row [expr {$gate_x + $inv_w}] $high $tracks]
  foreach net [dict keys $tracks] y [lrange $pre_track 0 [expr {[dict size $tracks] - 1}]] {
    track $row $net $y [dict get $tracks $net]
  }
}

# lines: each from its lowest via to its highest; the inputs and VDD run on to the bottom edge
set bottom [expr {-6 * $row_h}]
set top [expr {16 * $row_h}]
foreach net {A0 A1 A2 A3 RDEG WREG} { lappend line_vias($net) [expr {$bottom + 100}] }
foreach net {VDD VDDP} { set line_vias($net) [list [expr {$bottom + 100}] [expr {$top - 100}]] }
# VSS has vias on the end rails, so its line runs past them
set line_vias(VSS) [list [expr {$bottom - 50}] [expr {$top + 50}]]
foreach net [array names line_vias] {
  set ys $line_vias($net)
  m2v [dict get $line_x $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# ports, in the schematic's order: inputs at the bottom edge, selects at the right edge
set index 1
foreach net {A3 A2 A1 A0 RDEG WREG} {
  set x [dict get $line_x $net]
  port_at $net m2 $index [expr {$x - 100}] $bottom [expr {$x + 100}] [expr {$bottom + 400}]
  incr index
}
foreach out {RSEL_N WSEL_N} phase {RSEL WSEL} {
  for {set row 15} {$row >= 0} {incr row -1} {
    set y [gy $row $word_track($phase)]
    port_at $out$row m3 $index [expr {$rows_w - 200}] [expr {$y - 100}] $rows_w [expr {$y + 100}]
    incr index
  }
}
set x [dict get $line_x VDD]
port_at VDD m2 $index [expr {$x - 100}] $bottom [expr {$x + 100}] [expr {$bottom + 400}]
incr index
port_at VDDP m1 $index 0 [expr {$row_h - 110}] $rows_w [expr {$row_h + 110}]
incr index
port_at VSS m1 $index 0 -110 $rows_w 110

# predecode lines labelled for probes
foreach net {P0 P1 P2 P3 Q0 Q1 Q2 Q3} {
  set x [dict get $line_x $net]
  box values [um [expr {$x - 100}]] [um 200] [um [expr {$x + 100}]] [um 600]
  label $net c m2
}

save sitcrl_rowdec
gds write sitcrl_rowdec.gds
quit -noprompt
