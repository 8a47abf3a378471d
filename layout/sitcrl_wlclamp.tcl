# sitcrl word-line clamp layout

# Coordinates in nm on the 5 nm grid, in the unmirrored row: VSS rail at y 0, VDD rail at
# y 2820, as in the bit cell, so the clamp abuts column 0 and mirrors with its row.
set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out_dir
cd $out_dir
file delete -force sitcrl_wlclamp.mag

proc r {layer x1 y1 x2 y2} {
  box values [expr {$x1 / 1000.0}]um [expr {$y1 / 1000.0}]um [expr {$x2 / 1000.0}]um [expr {$y2 / 1000.0}]um
  paint $layer
}

proc port_at {name layer index x1 y1 x2 y2} {
  box values [expr {$x1 / 1000.0}]um [expr {$y1 / 1000.0}]um [expr {$x2 / 1000.0}]um [expr {$y2 / 1000.0}]um
  label $name c $layer
  port make $index
}

# via pads large enough for the Metal1 and Metal2 minimum areas
proc v1 {x y} {
  r m1 [expr {$x - 185}] [expr {$y - 125}] [expr {$x + 185}] [expr {$y + 125}]
  r via1 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
  r m2 [expr {$x - 100}] [expr {$y - 360}] [expr {$x + 100}] [expr {$y + 360}]
}

proc v2 {x y} {
  r m2 [expr {$x - 100}] [expr {$y - 145}] [expr {$x + 100}] [expr {$y + 145}]
  r via2 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
  r m3 [expr {$x - 100}] [expr {$y - 145}] [expr {$x + 100}] [expr {$y + 145}]
}

proc m2v {x y1 y2} { r m2 [expr {$x - 100}] [expr {min($y1,$y2) - 100}] [expr {$x + 100}] [expr {max($y1,$y2) + 100}] }

set row_h 2820
set width 12500

# contact and gate pitch; a contact column sits at every even step
set pitch 280

# word-line tracks of the column's cells (centres)
array set track {RWL 440 WWL 1050 WWLB 1750 RWLB 2380}

# poly bar that joins the outer fingers, under the VSS rail
set bar {200 330}
set n_bottom 690
# gate contacts and the input wiring run in one band between the N and P rows
set band_y 1510
set band {1385 1635}

proc column_x {x0 k} { global pitch; return [expr {$x0 + $k * $pitch}] }

# one diffusion row: nets at the even steps 0..8 ("-" leaves the node uncontacted),
# contacts from y c1 to c2
proc diff_row {type x0 y1 y2 nets contacts} {
  set cont [expr {$type eq "ndiff" ? "ndc" : "pdc"}]
  r $type [expr {[column_x $x0 0] - 150}] $y1 [expr {[column_x $x0 8] + 150}] $y2
  foreach net $nets k {0 2 4 6 8} {
    if {$net eq "-"} continue
    set x [column_x $x0 $k]
    foreach {c1 c2} [dict get $contacts $net] {
      r $cont [expr {$x - 80}] $c1 [expr {$x + 80}] $c2
      r m1 [expr {$x - 80}] [expr {$c1 - 50}] [expr {$x + 80}] [expr {$c2 + 50}]
    }
  }
}

proc gate {x y1 y2} { r poly [expr {$x - 65}] $y1 [expr {$x + 65}] $y2 }

proc poly_contact {x y} {
  r poly [expr {$x - 150}] [expr {$y - 150}] [expr {$x + 150}] [expr {$y + 150}]
  r pc [expr {$x - 80}] [expr {$y - 80}] [expr {$x + 80}] [expr {$y + 80}]
}

# NOR: WWL = NOR(A, C) with the series PMOS stack folded in two
#   P: VDD A - C OUT C - A VDD     N: VSS A OUT C VSS
proc nor_gate {x0 a c out} {
  global bar n_bottom band band_y track row_h
  set n_top [expr {$n_bottom + 300}]
  set p_bottom 1730
  set p_top 2530

  # one N finger of 0.3 um for each input, so WWL falls no sooner than WWLB rises at release
  r ndiff [expr {[column_x $x0 0] - 150}] $n_bottom [expr {[column_x $x0 4] + 150}] $n_top
  foreach k {0 2 4} {
    set x [column_x $x0 $k]
    r ndc [expr {$x - 80}] 760 [expr {$x + 80}] 920
    r m1 [expr {$x - 80}] 710 [expr {$x + 80}] 970
  }
  # P stacks 0.8 um each, two in parallel for the 1.6 um series pair
  diff_row pdiff $x0 $p_bottom $p_top {VDD - OUT - VDD} \
      [dict create VDD {1870 2030 2210 2370} OUT {1870 2030 2210 2370}]
  r nwell [expr {[column_x $x0 0] - 460}] [expr {$p_bottom - 310}] [expr {[column_x $x0 8] + 460}] [expr {$row_h + 440}]

  # rail straps
  foreach k {0 4} { set x [column_x $x0 $k]; r m1 [expr {$x - 80}] -110 [expr {$x + 80}] 970 }
  foreach k {0 8} { set x [column_x $x0 $k]; r m1 [expr {$x - 80}] 1820 [expr {$x + 80}] 2930 }

  # outer fingers (A) joined under the VSS rail, contact on the first
  foreach k {1 7} { gate [column_x $x0 $k] [lindex $bar 0] [expr {$p_top + 180}] }
  r poly [expr {[column_x $x0 1] - 65}] [lindex $bar 0] [expr {[column_x $x0 7] + 65}] [lindex $bar 1]
  poly_contact [column_x $x0 1] $band_y
  # inner fingers (C) joined by a bar in the gap; the second is a P finger only
  gate [column_x $x0 3] [expr {$n_bottom - 180}] [expr {$p_top + 180}]
  gate [column_x $x0 5] [expr {$band_y - 150}] [expr {$p_top + 180}]
  r poly [expr {[column_x $x0 3] - 65}] [expr {$band_y - 150}] [expr {[column_x $x0 5] + 65}] [expr {$band_y + 150}]
  poly_contact [column_x $x0 4] $band_y

  # A from its track at the left, C to its line over step 8
  r m1 [expr {[column_x $x0 0] - 145}] [lindex $band 0] [expr {[column_x $x0 1] + 130}] [lindex $band 1]
  v1 [column_x $x0 0] $band_y
  m2v [column_x $x0 0] $band_y $track($a)
  v2 [column_x $x0 0] $track($a)
  r m1 [expr {[column_x $x0 4] - 130}] [lindex $band 0] [expr {[column_x $x0 8] + 145}] [lindex $band 1]
  v1 [column_x $x0 8] $band_y

  # output onto its word-line track
  set x [column_x $x0 2]
  v1 $x 840
  m2v $x 840 $track($out)
  v2 $x $track($out)
  set x [column_x $x0 4]
  v1 $x 2100
  m2v $x 2100 $track($out)
  v2 $x $track($out)
}

# NAND: WWLB = NAND(A, C) with the series NMOS stack folded in two
#   P: VDD C OUT A VDD A OUT C VDD     N: VSS C - A OUT A - C VSS
proc nand_gate {x0 a c out} {
  global bar n_bottom band band_y track row_h
  set n_top [expr {$n_bottom + 400}]
  set p_bottom 1760
  set p_top 2510

  # N stacks 0.4 um each, two in parallel, and P fingers 0.75 um, two for each input: the
  # sizes that bring the WWLB edges onto the WWL edges at slow
  diff_row ndiff $x0 $n_bottom $n_top {VSS - OUT - VSS} \
      [dict create VSS {760 920} OUT {860 1020}]
  diff_row pdiff $x0 $p_bottom $p_top {VDD OUT VDD OUT VDD} \
      [dict create VDD {2280 2440} OUT {2100 2260}]
  r nwell [expr {[column_x $x0 0] - 460}] [expr {$p_bottom - 310}] [expr {[column_x $x0 8] + 460}] [expr {$row_h + 440}]

  # rail straps
  foreach k {0 8} { set x [column_x $x0 $k]; r m1 [expr {$x - 80}] -110 [expr {$x + 80}] 970 }
  foreach k {0 4 8} { set x [column_x $x0 $k]; r m1 [expr {$x - 80}] 2230 [expr {$x + 80}] 2930 }

  # outer fingers (C) joined under the VSS rail, contact on the last
  foreach k {1 7} { gate [column_x $x0 $k] [lindex $bar 0] [expr {$p_top + 180}] }
  r poly [expr {[column_x $x0 1] - 65}] [lindex $bar 0] [expr {[column_x $x0 7] + 65}] [lindex $bar 1]
  poly_contact [column_x $x0 7] $band_y
  # inner fingers (A) joined by a bar in the gap
  foreach k {3 5} { gate [column_x $x0 $k] [expr {$n_bottom - 180}] [expr {$p_top + 180}] }
  r poly [expr {[column_x $x0 3] - 65}] [expr {$band_y - 150}] [expr {[column_x $x0 5] + 65}] [expr {$band_y + 150}]
  poly_contact [column_x $x0 4] $band_y

  # A from its track at the left, C to its line over step 8
  r m1 [expr {[column_x $x0 0] - 145}] [lindex $band 0] [expr {[column_x $x0 4] + 130}] [lindex $band 1]
  v1 [column_x $x0 0] $band_y
  m2v [column_x $x0 0] $band_y $track($a)
  v2 [column_x $x0 0] $track($a)
  r m1 [expr {[column_x $x0 7] - 130}] [lindex $band 0] [expr {[column_x $x0 8] + 145}] [lindex $band 1]
  v1 [column_x $x0 8] $band_y

  # output onto its word-line track
  set x [column_x $x0 4]
  v1 $x 940
  m2v $x 940 $track($out)
  v2 $x $track($out)
  foreach k {2 6} {
    set x [column_x $x0 $k]
    v1 $x 2180
    m2v $x 2180 $track($out)
    v2 $x $track($out)
  }
}

load sitcrl_wlclamp -silent
select top cell
erase *

# gates from left to right; each input arrives on its output's track and stops short of
# the gate's first output contact, so the four tracks never cross
# the NOR-to-NAND step is wider: the NOR's deeper N-well keeps 0.31 um from the NAND's N row
set x0 {1000 3790 6950 9740}
nor_gate [lindex $x0 0] RWL CLAMP RWL
nor_gate [lindex $x0 1] WWL CLAMP WWL
nand_gate [lindex $x0 2] WWLB CLAMP_N WWLB
nand_gate [lindex $x0 3] RWLB CLAMP_N RWLB

# the N-well runs the whole width above the NAND rows, so the ties and the row merge
r nwell 0 1600 $width [expr {$row_h + 440}]

# substrate and well ties, shared with the mirrored neighbour as in the cell
# the tie is sized for the pSD minimum area of 0.25 um2
r psd 200 -250 700 250
r psc 320 -80 480 80
r nsd 250 [expr {$row_h - 200}] 560 [expr {$row_h + 200}]
r nsc 320 [expr {$row_h - 80}] 480 [expr {$row_h + 80}]

# rails: VSS runs the whole width; VDD stops 0.1 um short of the left edge, where the
# driver's VDDP rail ends 0.1 um short of its right edge
r m1 0 -110 $width 110
r m1 100 [expr {$row_h - 110}] $width [expr {$row_h + 110}]

# CLAMP and CLAMP_N lines run the full row height and join the next row's
foreach k {0 1 2 3} {
  set x [column_x [lindex $x0 $k] 8]
  r m2 [expr {$x - 100}] 0 [expr {$x + 100}] $row_h
}
# the second line of each pair joins the first under the word lines
r m2 [expr {[column_x [lindex $x0 0] 8] - 100}] 0 [expr {[column_x [lindex $x0 1] 8] + 100}] 200
r m2 [expr {[column_x [lindex $x0 2] 8] - 100}] 0 [expr {[column_x [lindex $x0 3] 8] + 100}] 200

# word lines: inputs from the left edge to their gate, outputs from the gate to the right edge
set input_end [dict create RWL [lindex $x0 0] WWL [lindex $x0 1] WWLB [lindex $x0 2] RWLB [lindex $x0 3]]
set output_start [dict create RWL [column_x [lindex $x0 0] 2] WWL [column_x [lindex $x0 1] 2] \
    WWLB [column_x [lindex $x0 2] 2] RWLB [column_x [lindex $x0 3] 2]]
foreach line {RWL WWL WWLB RWLB} {
  set y $track($line)
  r m3 0 [expr {$y - 100}] [expr {[dict get $input_end $line] + 100}] [expr {$y + 100}]
  r m3 [expr {[dict get $output_start $line] - 100}] [expr {$y - 100}] $width [expr {$y + 100}]
}

# ports, in the schematic's order
set index 1
foreach {name line} {RE RWLB RE_N RWL WE WWLB WE_N WWL} {
  set y $track($line)
  port_at $name m3 $index 0 [expr {$y - 100}] 200 [expr {$y + 100}]
  incr index
}
set x [column_x [lindex $x0 0] 8]
port_at CLAMP m2 $index [expr {$x - 100}] 1800 [expr {$x + 100}] 2200
incr index
set x [column_x [lindex $x0 2] 8]
port_at CLAMP_N m2 $index [expr {$x - 100}] 1800 [expr {$x + 100}] 2200
incr index
foreach line {WWL WWLB RWL RWLB} {
  set y $track($line)
  port_at $line m3 $index [expr {$width - 200}] [expr {$y - 100}] $width [expr {$y + 100}]
  incr index
}
port_at VDD m1 $index 100 [expr {$row_h - 110}] $width [expr {$row_h + 110}]
incr index
port_at VSS m1 $index 0 -110 $width 110

save sitcrl_wlclamp
gds write sitcrl_wlclamp.gds
quit -noprompt
