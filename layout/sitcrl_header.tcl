# sitcrl header layout

# All coordinates are in nm on the 5 nm grid.
set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out_dir
cd $out_dir
foreach stale [glob -nocomplain sitcrl_header*.mag] { file delete $stale }

proc r {layer x1 y1 x2 y2} {
  box values [expr {$x1 / 1000.0}]um [expr {$y1 / 1000.0}]um [expr {$x2 / 1000.0}]um [expr {$y2 / 1000.0}]um
  paint $layer
}

proc port_at {name layer index x1 y1 x2 y2} {
  box values [expr {$x1 / 1000.0}]um [expr {$y1 / 1000.0}]um [expr {$x2 / 1000.0}]um [expr {$y2 / 1000.0}]um
  label $name c $layer
  port make $index
}

proc v1 {x y} {
  r m1 [expr {$x - 145}] [expr {$y - 105}] [expr {$x + 145}] [expr {$y + 105}]
  r via1 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
  r m2 [expr {$x - 100}] [expr {$y - 145}] [expr {$x + 100}] [expr {$y + 145}]
}

# poly contact pad with its Metal1
proc gate_pad {x y} {
  r poly [expr {$x - 150}] [expr {$y - 150}] [expr {$x + 150}] [expr {$y + 150}]
  r pc [expr {$x - 80}] [expr {$y - 80}] [expr {$x + 80}] [expr {$y + 80}]
  r m1 [expr {$x - 150}] [expr {$y - 150}] [expr {$x + 150}] [expr {$y + 150}]
}

load sitcrl_header -silent
select top cell
erase *

# source and drain stripes are 460 wide: a 160 contact and 150 to each gate
set stripe 460
set vss_top 480
set diff_bottom 900

# ---------------------------------------------------------------------------
# gate drivers: an NMOS row on VSS and a PMOS row on VDD with shared gates
# ---------------------------------------------------------------------------

# x grid of the driver rows from its left edge; the VDDP decoupling is in the column control
# strip, under the columns, so the header holds none
set xr 400
set y_n $diff_bottom
set y_p 3950
set track_a 2300
set track_b 2900
set track_c 3500

# slots: {c name n_height p_height} or {g name n_width p_width n_length width};
# a contact height of 0 leaves that side uncontacted
set slots {
  {c S0 300 450} {g G1 300 450 130 130} {c S2 300 2000} {g G3 150 2000 1000 1000} {c S4 300 2000}
  {x GAP 0 0} {c S5 300 1200} {g G6 150 1200 130 130} {c S7 300 1200} {g G8 300 600 130 130}
  {c S9 300 0} {g G10 300 600 130 130} {c S11 1000 600} {g G12 1000 0 130 130} {c S13 1000 0}
}
set x $xr
foreach slot $slots {
  set name [lindex $slot 1]
  switch [lindex $slot 0] {
    c { set width $stripe }
    g { set width [lindex $slot 5] }
    x { set width 300 }
  }
  set X($name) [expr {$x + $width / 2}]
  set LEFT($name) $x
  set x [expr {$x + $width}]
}
set driver_right $x

# diffusion: each gate reaches 80 past its edges, each contact has its own 300 wide pad
set previous ""
foreach slot $slots {
  set name [lindex $slot 1]
  set kind [lindex $slot 0]
  if {$kind eq "g"} {
    set half [expr {[lindex $slot 5] / 2}]
    foreach {diff y0 w} [list ndiff $y_n [lindex $slot 2] pdiff $y_p [lindex $slot 3]] {
      if {$w > 0} {
        r $diff [expr {$X($name) - $half - 80}] $y0 [expr {$X($name) + $half + 80}] [expr {$y0 + $w}]
      }
    }
  } elseif {$kind eq "c"} {
    foreach {diff cont y0 h} [list ndiff ndc $y_n [lindex $slot 2] pdiff pdc $y_p [lindex $slot 3]] {
      if {$h > 0} {
        r $diff [expr {$X($name) - 150}] $y0 [expr {$X($name) + 150}] [expr {$y0 + $h}]
        r $cont [expr {$X($name) - 80}] [expr {$y0 + 70}] [expr {$X($name) + 80}] [expr {$y0 + $h - 70}]
      }
    }
  }
}
# the series node of the NOR's PMOS stack needs no contact
r pdiff [expr {$X(G8) + 65}] $y_p [expr {$X(G10) - 65}] [expr {$y_p + 600}]

# gate lines from below the NMOS row to above the PMOS row; M4's 1 um length on the NMOS side only
r poly [expr {$X(G1) - 65}] [expr {$y_n - 180}] [expr {$X(G1) + 65}] [expr {$y_p + 450 + 180}]
r poly [expr {$X(G3) - 500}] [expr {$y_n - 180}] [expr {$X(G3) + 500}] [expr {$y_n + 150 + 180}]
r poly [expr {$X(G3) - 65}] [expr {$y_n + 150}] [expr {$X(G3) + 65}] [expr {$y_p + 2000 + 180}]
r poly [expr {$X(G6) - 65}] [expr {$y_n - 180}] [expr {$X(G6) + 65}] [expr {$y_p + 1200 + 180}]
r poly [expr {$X(G8) - 65}] [expr {$y_n - 180}] [expr {$X(G8) + 65}] [expr {$y_p + 600 + 180}]
r poly [expr {$X(G10) - 65}] [expr {$y_n - 180}] [expr {$X(G10) + 65}] [expr {$y_p + 600 + 180}]
r poly [expr {$X(G12) - 65}] [expr {$y_n - 180}] [expr {$X(G12) + 65}] [expr {$track_a + 150}]

# gate pads in the channel, moved off the stripes that cross it
gate_pad [expr {$X(G1) + 200}] $track_a
gate_pad $X(G3) $track_b
gate_pad [expr {$X(G6) + 175}] $track_a
gate_pad $X(G8) $track_b
gate_pad [expr {$X(G10) - 175}] $track_c
gate_pad $X(G12) $track_a

# VSS and VDD stripes, and the stripes that cross the channel
proc stripe {x y1 y2} { r m1 [expr {$x - 130}] $y1 [expr {$x + 130}] $y2 }
stripe $X(S0) [expr {$y_n + 20}] [expr {$y_p + 430}]
stripe $X(S2) 0 [expr {$y_n + 280}]
stripe $X(S2) [expr {$y_p + 20}] 6700
stripe $X(S4) [expr {$y_n + 20}] [expr {$y_p + 1980}]
stripe $X(S5) [expr {$y_n + 20}] [expr {$y_p + 1180}]
stripe $X(S7) 0 [expr {$y_n + 280}]
stripe $X(S7) [expr {$y_p + 20}] 6700
stripe $X(S9) [expr {$y_n + 20}] [expr {$track_a + 100}]
stripe $X(S11) 0 [expr {$y_n + 980}]
stripe $X(S11) [expr {$track_a - 100}] [expr {$y_p + 580}]

# PG: NOR output to the pull-down gate
r m1 [expr {$X(S9) - 130}] [expr {$track_a - 150}] [expr {$X(G12) + 150}] [expr {$track_a + 150}]
# HG_N: inverter output to the NOR's second input
r m1 [expr {$X(S5) - 130}] [expr {$track_c - 100}] [expr {$X(G10) - 25}] [expr {$track_c + 100}]
# EN: input inverter output to both EN gates on Metal2
v1 $X(S0) $track_b
v1 $X(G3) $track_b
v1 $X(G8) $track_b
r m2 [expr {$X(S0) - 100}] [expr {$track_b - 100}] [expr {$X(G8) + 100}] [expr {$track_b + 100}]
# HDR_N down to the bottom edge on Metal2
set hdr_x [expr {$X(G1) + 200}]
v1 $hdr_x $track_a
r m2 [expr {$hdr_x - 100}] 0 [expr {$hdr_x + 100}] $track_a

# ---------------------------------------------------------------------------
# header switch: PMOS fingers of 5 um above the drivers, one n-well with them
# ---------------------------------------------------------------------------

set switch_bottom 7420
set switch_top 12420
set pitch [expr {$stripe + 130}]
# 16 fingers (80 um): with 40 um the droop row read 5.7% at fast, and with 60 um and the
# decoupling spread under the columns the far column read 5.2%
set fingers 16
set switch_right [expr {$xr + $fingers * $pitch + $stripe}]
r pdiff $xr $switch_bottom $switch_right $switch_top
for {set k 0} {$k <= $fingers} {incr k} {
  set sx [expr {$xr + $k * $pitch + $stripe / 2}]
  r pdc [expr {$sx - 80}] [expr {$switch_bottom + 100}] [expr {$sx + 80}] [expr {$switch_top - 100}]
  if {$k % 2 == 0} {
    stripe $sx 6500 [expr {$switch_top - 50}]
  } else {
    stripe $sx [expr {$switch_bottom + 50}] [expr {$switch_top - 50}]
    r via1 [expr {$sx - 100}] 11160 [expr {$sx + 100}] 11360
  }
}
for {set k 0} {$k < $fingers} {incr k} {
  set gx [expr {$xr + $k * $pitch + $stripe}]
  r poly $gx 6880 [expr {$gx + 130}] [expr {$switch_top + 180}]
}
# gate bar below the fingers, contacted under the last drain stripe
r poly [expr {$xr + $stripe}] 6780 [expr {$switch_right - $stripe}] 7240
set hg_x [expr {$xr + 7 * $pitch + $stripe / 2}]
gate_pad $hg_x 7060
v1 $hg_x 7060

# HG: driver output, inverter gate and switch gate bar on Metal2
v1 $X(S4) $track_a
v1 [expr {$X(G6) + 175}] $track_a
r m2 [expr {$X(S4) - 100}] [expr {$track_a - 100}] [expr {$hg_x + 100}] [expr {$track_a + 100}]
r m2 [expr {$hg_x - 100}] [expr {$track_a - 100}] [expr {$hg_x + 100}] 7060

# n-well over the PMOS row and the switch, tied under the VDD rail
r nwell [expr {$xr - 310}] [expr {$y_p - 310}] [expr {$switch_right + 310}] [expr {$switch_top + 310}]
r nsd $xr 6330 $switch_right 6670
r nsc [expr {$xr + 100}] 6420 [expr {$switch_right - 100}] 6580

# ---------------------------------------------------------------------------
# rails and the VDDP output
# ---------------------------------------------------------------------------

# VSS rail along the bottom with the substrate tie under it; it stops short of the VDDP edge
set vss_right [expr {$X(S11) + 240}]
r psd 0 80 $vss_right 400
r psc 100 160 [expr {$vss_right - 100}] 320
r m1 0 0 $vss_right $vss_top
r m1 [expr {$xr - 100}] 6300 [expr {$switch_right + 100}] 6700

# VDDP leaves on the right edge, 800 wide on Metal1 and Metal2 over the whole height of the
# switch, so the strap along the column bottoms can meet it at any height
set edge_left [expr {max($driver_right, $switch_right) + 300}]
set edge_right [expr {$edge_left + 800}]
r m1 [expr {$X(S13) - 130}] [expr {$y_n + 20}] $edge_left [expr {$y_n + 980}]
r m1 $edge_left 700 $edge_right $switch_top
r m2 $edge_left 700 $edge_right $switch_top
for {set y 1000} {$y < $switch_top - 300} {incr y 600} {
  r via1 [expr {$edge_left + 300}] $y [expr {$edge_left + 500}] [expr {$y + 200}]
}
# the switch drains join it on a Metal2 strap
r m2 $xr 11050 $edge_right 11470

# ports
port_at HDR_N m2 1 [expr {$hdr_x - 100}] 0 [expr {$hdr_x + 100}] 300
port_at VDD m1 2 [expr {$xr - 100}] 6300 [expr {$switch_right + 100}] 6700
port_at VDDP m2 3 $edge_left 700 $edge_right $switch_top
port_at VSS m1 4 0 0 $vss_right $vss_top

save sitcrl_header
gds write sitcrl_header.gds
quit -noprompt
