# sitcrl word-line driver layout

# Coordinates in nm on the 5 nm grid, in the unmirrored row: VSS rail at y 0, VDDP rail at
# y 2820. The N-well is VDD, tied here and carried on a Metal2 line over the row.
set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out_dir
cd $out_dir
file delete -force sitcrl_wldrv.mag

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
set pitch 280

# output tracks at the heights where the clamp takes them, select inputs beside them
array set track {RE_N 440 WE_N 1050 WE 1750 RE 2380 RSEL_N 440 WSEL_N 1050 D 1750}

# N row, gate band and P row
set n_row {500 800}
set p_bottom 1420
set band_y 1085
set band {960 1210}
set n_contact {570 730}
set p_contact {1490 1650}

proc gate {x y1 y2} { r poly [expr {$x - 65}] $y1 [expr {$x + 65}] $y2 }

proc poly_contact {x y} {
  r poly [expr {$x - 150}] [expr {$y - 150}] [expr {$x + 150}] [expr {$y + 150}]
  r pc [expr {$x - 80}] [expr {$y - 80}] [expr {$x + 80}] [expr {$y + 80}]
}

# a diffusion row from x1 to x2 with a contact at each x in contacts
proc diff_row {type x1 x2 y1 y2 contacts} {
  global n_contact p_contact
  r $type $x1 $y1 $x2 $y2
  set cont [expr {$type eq "ndiff" ? "ndc" : "pdc"}]
  lassign [expr {$type eq "ndiff" ? $n_contact : $p_contact}] c1 c2
  foreach x $contacts {
    r $cont [expr {$x - 80}] $c1 [expr {$x + 80}] $c2
    r m1 [expr {$x - 80}] [expr {$c1 - 50}] [expr {$x + 80}] [expr {$c2 + 50}]
  }
}

proc to_vss {x} { r m1 [expr {$x - 80}] -110 [expr {$x + 80}] 780 }
proc to_vddp {x} { r m1 [expr {$x - 80}] 1440 [expr {$x + 80}] 2930 }

# one select: RSEL_N gives RE_N through two inverters and RE through the on TG and an
# inverter, so both outputs are two stages deep
proc select_block {c0 sel comp true} {
  global pitch n_row p_bottom band band_y track row_h
  lassign $n_row n1 n2

  # first inverter: supply, gate, B
  set c2 [expr {$c0 + 2 * $pitch}]
  set g1 [expr {$c0 + $pitch}]
  diff_row ndiff [expr {$c0 - 150}] [expr {$c2 + 150}] $n1 $n2 [list $c0 $c2]
  diff_row pdiff [expr {$c0 - 150}] [expr {$c2 + 150}] $p_bottom [expr {$p_bottom + 450}] [list $c0 $c2]
  to_vss $c0
  to_vddp $c0
  gate $g1 [expr {$n1 - 180}] [expr {$p_bottom + 450 + 180}]
  # select contact left of the supply column, joined to the gate across the gap
  set sel_x [expr {$c0 - 140}]
  poly_contact $sel_x $band_y
  r poly $sel_x [expr {$band_y - 65}] [expr {$g1 + 65}] [expr {$band_y + 65}]
  v1 $sel_x $band_y
  m2v $sel_x $band_y $track($sel)
  v2 $sel_x $track($sel)
  # B joins its two drains straight through the gap
  r m1 [expr {$c2 - 80}] 520 [expr {$c2 + 80}] 1700

  # on TG: the N half left, the P half right, so each gate can reach its rail
  # gate to contact 0.29 um here, which keeps each gate 75 nm from the other half's diffusion
  set t [expr {$c2 + 510}]
  set d [expr {$t + 580}]
  set ts [expr {$t + 1160}]
  diff_row ndiff [expr {$t - 150}] [expr {$d + 150}] $n1 [expr {$n1 + 300}] [list $t $d]
  diff_row pdiff [expr {$d - 150}] [expr {$ts + 150}] $p_bottom [expr {$p_bottom + 300}] [list $d $ts]
  # N gate up to a contact on the VDDP rail
  gate [expr {$t + 290}] [expr {$n1 - 180}] 2680
  poly_contact [expr {$t + 145}] 2530
  r m1 [expr {$t + 15}] 2450 [expr {$t + 275}] 2930
  # P gate down to a contact on the VSS rail
  gate [expr {$t + 870}] 140 [expr {$p_bottom + 300 + 180}]
  poly_contact [expr {$t + 1015}] 290
  r m1 [expr {$t + 885}] -110 [expr {$t + 1145}] 370
  # select into both halves, D out on its track
  foreach {x y} [list $t 650 $ts 1570] {
    v1 $x $y
    m2v $x $y $track($sel)
    v2 $x $track($sel)
  }
  v1 $d 650
  v1 $d 1570
  m2v $d 650 $track(D)
  v2 $d $track(D)

  # second and third inverters share their middle supply column:
  #   supply B comp B supply D true D supply
  set x [expr {$ts + 550}]
  for {set k 0} {$k <= 8} {incr k} { set c($k) [expr {$x + $k * $pitch}] }
  # N fingers 0.3 um and P fingers 0.6 um, two of each: 0.6 and 1.2 um as in the schematic
  diff_row ndiff [expr {$c(0) - 150}] [expr {$c(8) + 150}] $n1 $n2 [list $c(0) $c(2) $c(4) $c(6) $c(8)]
  diff_row pdiff [expr {$c(0) - 150}] [expr {$c(8) + 150}] $p_bottom [expr {$p_bottom + 600}] \
      [list $c(0) $c(2) $c(4) $c(6) $c(8)]
  foreach k {0 4 8} { to_vss $c($k); to_vddp $c($k) }
  foreach k {1 3 5 7} { gate $c($k) [expr {$n1 - 180}] [expr {$p_bottom + 600 + 180}] }
  # B: fingers joined by a bar in the gap, contact over the supply column
  r poly [expr {$c(0) - 150}] [expr {$band_y - 150}] [expr {$c(3) + 65}] [expr {$band_y + 150}]
  poly_contact $c(0) $band_y
  r m1 [expr {$c2 - 80}] [lindex $band 0] [expr {$c(0) + 185}] [lindex $band 1]
  # D: fingers joined by a bar, contact over the last supply column, fed from its track
  r poly [expr {$c(5) - 65}] [expr {$band_y - 150}] [expr {$c(8) + 150}] [expr {$band_y + 150}]
  poly_contact $c(8) $band_y
  v1 $c(8) $band_y
  m2v $c(8) $band_y $track(D)
  v2 $c(8) $track(D)
  # outputs up to their tracks
  foreach {k net} [list 2 $comp 6 $true] {
    v1 $c($k) 650
    v1 $c($k) 1570
    m2v $c($k) 650 1570
  }
  m2v $c(2) 650 $track($comp)
  v2 $c(2) $track($comp)
  if {$track($true) > 2000} {
    m2v $c(6) 650 $track($true)
    v2 $c(6) $track($true)
    set out_x $c(6)
  } else {
    # WE shares its track with D, so it leaves right of D's contact; Magic reads via cuts
    # closer than about 0.23 um as one array, so the two via2 cuts stay 0.26 um apart
    set out_x [expr {$c(8) + 460}]
    m2v $c(6) 650 2380
    r m2 [expr {$c(6) - 100}] 2280 [expr {$out_x + 100}] 2480
    m2v $out_x 2380 $track($true)
    v2 $out_x $track($true)
  }

  return [dict create sel_end $ts d_start $d d_end $c(8) comp_start $c(2) true_start $out_x last $c(8)]
}

load sitcrl_wldrv -silent
select top cell
erase *

set read [select_block 1000 RSEL_N RE_N RE]
set write [select_block 6720 WSEL_N WE_N WE]

# N-well over the P rows
r nwell 0 1110 $width [expr {$row_h + 440}]

# substrate tie under the VSS rail, well tie on the VDD line
# the tie is sized for the pSD minimum area of 0.25 um2
r psd 200 -250 700 250
r psc 320 -80 480 80
r nsd 250 2100 560 2500
r nsc 320 2220 480 2380
v1 405 2300
r m2 305 0 505 $row_h

# rails: VDDP stops 0.1 um short of the right edge, where the clamp's VDD rail begins
r m1 0 -110 $width 110
r m1 0 [expr {$row_h - 110}] [expr {$width - 100}] [expr {$row_h + 110}]

# tracks
proc m3h {y x1 x2} { r m3 $x1 [expr {$y - 100}] $x2 [expr {$y + 100}] }
global track
m3h $track(RSEL_N) 0 [expr {[dict get $read sel_end] + 100}]
m3h $track(RE_N) [expr {[dict get $read comp_start] - 100}] $width
m3h $track(RE) [expr {[dict get $read true_start] - 100}] $width
m3h $track(D) [expr {[dict get $read d_start] - 100}] [expr {[dict get $read d_end] + 100}]
m3h $track(WSEL_N) 0 [expr {[dict get $write sel_end] + 100}]
m3h $track(WE_N) [expr {[dict get $write comp_start] - 100}] $width
m3h $track(D) [expr {[dict get $write d_start] - 100}] [expr {[dict get $write d_end] + 100}]
m3h $track(WE) [expr {[dict get $write true_start] - 100}] $width
# the short WE stub is drawn tall for the Metal3 minimum area
r m3 [expr {[dict get $write true_start] - 100}] [expr {$track(WE) - 190}] $width [expr {$track(WE) + 190}]

# ports, in the schematic's order
port_at RSEL_N m3 1 0 [expr {$track(RSEL_N) - 100}] 200 [expr {$track(RSEL_N) + 100}]
port_at WSEL_N m3 2 0 [expr {$track(WSEL_N) - 100}] 200 [expr {$track(WSEL_N) + 100}]
set index 3
foreach name {RE RE_N WE WE_N} {
  port_at $name m3 $index [expr {$width - 200}] [expr {$track($name) - 100}] $width [expr {$track($name) + 100}]
  incr index
}
port_at VDD m2 7 305 0 505 $row_h
port_at VDDP m1 8 0 [expr {$row_h - 110}] [expr {$width - 100}] [expr {$row_h + 110}]
port_at VSS m1 9 0 -110 $width 110

save sitcrl_wldrv
gds write sitcrl_wldrv.gds
quit -noprompt
