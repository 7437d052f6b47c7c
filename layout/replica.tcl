#------------------------------------------------------------------------------
# replica.tcl  Column replica bias under its MIM stack, IHP SG13G2
#------------------------------------------------------------------------------

drc off
load replica -force

#--- painting ------------------------------------------------------------------
proc snap {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
  box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
             [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
  paint $layer
}

# Odd metals land horizontally, even metals vertically.
proc landing {metal x y} {
  if {$metal % 2} {
    rect m$metal [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
  } else {
    rect m$metal [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
  }
}

proc via {n x y} {
  landing $n $x $y
  landing [expr {$n + 1}] $x $y
  rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Landings inside a stack are stretched to the minimum metal area, odd metals
# across and even metals along unless dir names one way for all.
proc stack {from to x y {dir ""}} {
  for {set n $from} {$n < $to} {incr n} { via $n $x $y }
  for {set m [expr {$from + 1}]} {$m < $to} {incr m} {
    set d [expr {$dir ne "" ? $dir : ($m % 2 ? "h" : "v")}]
    if {$d eq "h"} {
      rect m$m [expr {$x - 0.345}] [expr {$y - 0.105}] [expr {$x + 0.345}] [expr {$y + 0.105}]
    } else {
      rect m$m [expr {$x - 0.105}] [expr {$y - 0.345}] [expr {$x + 0.105}] [expr {$y + 0.345}]
    }
  }
}

# Wires that cover the landings at both ends
proc hwire {metal x1 x2 y {w 0.21}} {
  rect m$metal [expr {min($x1, $x2) - 0.105}] [expr {$y - $w / 2.0}] \
               [expr {max($x1, $x2) + 0.105}] [expr {$y + $w / 2.0}]
}

proc vwire {metal x y1 y2 {w 0.21}} {
  rect m$metal [expr {$x - $w / 2.0}] [expr {min($y1, $y2) - 0.105}] \
               [expr {$x + $w / 2.0}] [expr {max($y1, $y2) + 0.105}]
}

# TopVia1 and TopVia2, drawn as Magic wants them with their enclosure
proc topvia1 {x y} { rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}] }
proc topvia2 {x y} { rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}] }

# Substrate and well ties
proc tie {kind x1 y1 x2 y2} {
  rect hv${kind}sd $x1 $y1 $x2 $y2
  rect hv${kind}sc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
  if {$x2 - $x1 < $y2 - $y1} {
    rect m1 [expr {$x1 + 0.07}] $y1 [expr {$x2 - 0.07}] $y2
  } else {
    rect m1 $x1 [expr {$y1 + 0.07}] $x2 [expr {$y2 - 0.07}]
  }
}

# Ring of ties by the outer edges of its diffusion
proc ring {kind x1 y1 x2 y2} {
  tie $kind $x1 $y1 [expr {$x1 + 0.3}] $y2
  tie $kind [expr {$x2 - 0.3}] $y1 $x2 $y2
  tie $kind $x1 $y1 $x2 [expr {$y1 + 0.3}]
  tie $kind $x1 [expr {$y2 - 0.3}] $x2 $y2
}

proc port_label {name layer x1 y1 x2 y2} {
  box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
  label $name c $layer
  port make
}

#--- devices -------------------------------------------------------------------
# (x, y) is the generator's origin, the middle of the gates and diffusion
# contacts. rot 90 turns the gate contacts to the right, rot 270 to the left.
# A pmos without a guard ring has its bounding box 0.095 um off the origin,
# away from the gate contacts.
proc device {name type x y rot args} {
  box values 0 0 0 0
  magic::gencell sg13g2::$type $name {*}$args
  select cell $name
  if {$rot != 0} { clockwise $rot }
  select cell $name
  lassign [box values] x1 y1 x2 y2
  set d [expr {[string match *pmos $type] && [dict get $args guard] == 0 ? -0.095 : 0.0}]
  switch $rot {
    0   { set dx 0.0;            set dy $d }
    90  { set dx $d;             set dy 0.0 }
    270 { set dx [expr {-$d}];   set dy 0.0 }
  }
  move to [snap [expr {$x + $dx - ($x2 - $x1) / 2.0}]] [snap [expr {$y + $dy - ($y2 - $y1) / 2.0}]]
  select clear
}

proc hv {w l nf args} {
  return [list w $w l $l nf $nf guard 0 topc 1 botc 0 conn_gates 1 \
               viasrc 0 viadrn 0 viagate 0 doports 0 {*}$args]
}

#--- cell ----------------------------------------------------------------------
set width    32.0
set vss_x    {0.6 2.6}
set vdd_x    {29.4 31.4}
set vg_x     {4.0 7.0}
set vc_x     {9.0 12.0}
set vgd_x    {15.0 18.0}
set vcd_x    {20.0 23.0}
set irep_x   {12.0 13.0}
set vbn_x    {24.6 25.4}

#--- MIM stack -----------------------------------------------------------------
# Rows from the bottom. The 26 x 27 pieces lie on their side (w 27, l 26),
# which saves 23 um of height; LVS compares area and perimeter only.
set rows {}
foreach {prefix count top bottom w l} {
  CZG  9  ZG  VDD  27  26
  CZC  3  ZC  VDD  26  26
  CVG  7  VG  VDD  27  26
  CVC  7  VG  VC   27  26
} {
  for {set k 1} {$k <= $count} {incr k} {
    lappend rows [list $prefix$k $top $bottom $w $l]
  }
}

# Gaps: 0.6 where both plates are shared and bridged, 1.24 between top plates
# of two nets (TopMetal1 space less the 0.2 inset twice), 1.8 between bottom
# plates of two nets. The top row sits 3.2 um further left, so that VC, VGD
# and VCD land at its right.
set mim_x    4.1
set top_x    0.9
set y        0.9
set last     {}
foreach row $rows {
  lassign $row name top bottom w l
  set x [expr {$row eq [lindex $rows end] ? $top_x : $mim_x}]
  if {$last ne ""} {
    lassign $last - last_top last_bottom - - last_x last_w
    set y0 $y
    if {$last_bottom ne $bottom} {
      set y [expr {$y + 1.8}]
    } elseif {$last_top ne $top} {
      set y [expr {$y + 1.24}]
    } else {
      set y [expr {$y + 0.6}]
    }
    set x1 [expr {max($x, $last_x)}]
    set x2 [expr {min($x + $w, $last_x + $last_w)}]
    if {$last_bottom eq $bottom} {
      rect m5 [expr {$x1 - 0.6}] $y0 [expr {$x2 + 0.6}] $y
    }
    if {$last_top eq $top} {
      rect m6 [expr {$x1 + 0.2}] [expr {$y0 - 0.2}] [expr {$x2 - 0.2}] [expr {$y + 0.2}]
    }
  }
  box values [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x - 0.6}] [expr {$y - 0.6}]
  magic::gencell sg13g2::cap_cmim $name w $w l $l doports 0
  lappend extent($top) $y [expr {$y + $l}]
  lappend extent($bottom) $y [expr {$y + $l}]
  set y [expr {$y + $l}]
  set last [concat $row $x $w]
}
foreach net {ZG ZC VG VDD VC} {
  set plate($net) [list [lindex $extent($net) 0] [lindex $extent($net) end]]
}

# Metal5 keeps 0.48 um from the top edge, since the pixel's bottom plate
# starts 0.12 um above it.
set mim_top [snap $y]
set height  [snap [expr {$mim_top + 1.08}]]
puts "replica: $width x $height um"

#--- plate drops -----------------------------------------------------------------
# Top plate to Metal4 through a TopMetal1 tongue into the left margin
proc drop {y} {
  rect m6 0.7 [expr {$y - 0.9}] 4.5 [expr {$y + 0.9}]
  rect m5 0.4 [expr {$y - 0.9}] 2.9 [expr {$y + 0.9}]
  topvia1 1.6 $y
  via 4 2.2 $y
}

#--- column lines --------------------------------------------------------------
foreach span [list $vss_x $vdd_x] {
  lassign $span x1 x2
  rect m3 $x1 0 $x2 $height
}

# VG over its plates
lassign $vg_x x1 x2
rect m7 $x1 [lindex $plate(VG) 0] $x2 $height
for {set y [expr {[lindex $plate(VG) 0] + 2.0}]} {$y < $mim_top - 1.0} {set y [expr {$y + 12.0}]} {
  topvia2 [expr {($x1 + $x2) / 2.0}] $y
}

# VC, VGD and VCD step down into the right margin beside the top row, each
# below the one to its right. VC lands on its own bottom plate, VGD and VCD
# on Metal5 islands over Metal4.
set land_x1  29.34
set land_x2  31.3
set land_xc  [expr {($land_x1 + $land_x2) / 2.0}]
foreach {net step m4_x} {
  VCD   3.0  30.9
  VGD   7.0  29.6
  VC   11.0  {}
} {
  lassign [set [string tolower $net]_x] x1 x2
  set y [expr {$height - $step}]
  rect m7 $x1 [expr {$y - 1.0}] $x2 $height
  rect m7 $x1 [expr {$y - 1.0}] $land_x2 [expr {$y + 1.0}]
  rect m6 $land_x1 [expr {$y - 0.95}] $land_x2 [expr {$y + 0.95}]
  topvia2 $land_xc $y
  topvia1 $land_xc $y
  if {$net eq "VC"} {
    rect m5 [expr {$top_x + 27.0}] [expr {$y - 0.95}] 31.5 [expr {$y + 0.95}]
  } else {
    rect m5 29.1 [expr {$y - 0.95}] 31.5 [expr {$y + 0.95}]
    via 4 $m4_x $y
    set landing($net) [list $m4_x $y]
  }
}

# VDD plate to its line
for {set y 4.0} {$y < [lindex $plate(VDD) 1]} {set y [expr {$y + 20.0}]} {
  stack 3 5 30.4 $y
}

#--- trunks --------------------------------------------------------------------
# Metal3, each from its lowest to its highest tap
foreach {net x1 x2} {
  VC    3.2  4.2
  XG    4.8  5.3
  GREF  5.9  6.4
  PB    7.0  7.5
  XC    8.1  8.6
} {
  set trunk($net) [expr {($x1 + $x2) / 2.0}]
  set trunk_w($net) [expr {$x2 - $x1}]
}

proc tap {net y} {
  via 2 $::trunk($net) $y
  lappend ::reach($net) $y
}

#--- IREP mirror ---------------------------------------------------------------
# Seven islands of two fingers around a shared source, so that every finger
# sees the same diffusion ends. From the top the fingers read
# VC XG VC XG VC REF GT PB REF VC XG VC XG VC, mirrored about the middle,
# with a dummy island at each end.
set n_x      7.095
set n_top    601.0
set n_pitch  17.36
set islands  {{VC XG} {VC XG} {VC IREP} {GREF PB} {IREP VC} {XG VC} {XG VC}}

set n_dummy_top [expr {$n_top - 4.34}]
set y [expr {$n_dummy_top - 4.34 - 0.3 - 8.53}]
set k 0
foreach pair $islands {
  incr k
  device MN$k sg13_hv_nmos $n_x $y 90 {*}[hv 10 8 2]
  lappend n_island $y
  lappend drains [lindex $pair 0] [expr {$y + 8.38}] [lindex $pair 1] [expr {$y - 8.38}]
  set y [expr {$y - $n_pitch}]
}
set n_dummy_bottom [expr {$y + $n_pitch - 8.53 - 0.3 - 4.34}]
set n_bottom [expr {$n_dummy_bottom - 4.34}]
device MNDT sg13_hv_nmos $n_x $n_dummy_top    90 {*}[hv 10 8 1]
device MNDB sg13_hv_nmos $n_x $n_dummy_bottom 90 {*}[hv 10 8 1]

set stripe_x1  [expr {$n_x - 5.025}]
set stripe_x2  [expr {$n_x + 4.835}]
set gate_x1    [expr {$n_x + 5.045}]
set gate_x2    [expr {$n_x + 5.205}]
set tap_x1     [expr {$n_x - 5.825}]
set tap_c      [expr {$tap_x1 + 0.15}]
set tap_m1     [expr {$tap_x1 + 0.07}]

# The tap's implant keeps 0.4 um from the thick-oxide gates (pSD.j1).
tie p $tap_x1 [expr {$n_bottom - 0.5}] [expr {$tap_x1 + 0.3}] [expr {$n_top + 0.5}]
foreach y $n_island {
  rect m1 $tap_m1 [expr {$y - 0.13}] $stripe_x1 [expr {$y + 0.13}]
  stack 1 3 $tap_c [expr {$y + 4.19}]
  stack 1 3 $tap_c [expr {$y - 4.19}]
}

# Dummies: diffusions on the tap, gate on the outer diffusion
foreach {y s} [list $n_dummy_top 1 $n_dummy_bottom -1] {
  foreach side {1 -1} {
    set ys [expr {$y + $side * 4.19}]
    rect m1 $tap_m1 [expr {$ys - 0.13}] $stripe_x1 [expr {$ys + 0.13}]
  }
  set yo [expr {$y + $s * 4.19}]
  rect m1 [expr {$stripe_x2 - 0.1}] [expr {$yo - $s * 0.29}] $gate_x2 [expr {$yo + $s * 0.13}]
  stack 1 3 $tap_c $y
}

# Gate bar, REF drains onto it
rect m1 $gate_x1 [expr {[lindex $n_island end] - 8.38}] $gate_x2 [expr {[lindex $n_island 0] + 8.38}]
foreach {net y} $drains {
  if {$net eq "IREP"} {
    rect m1 $stripe_x2 [expr {$y - 0.13}] $gate_x2 [expr {$y + 0.13}]
  } else {
    stack 1 3 $trunk($net) $y
    lappend reach($net) $y
  }
}

# IREP down to the bottom edge
set y [expr {[lindex $n_island end] - 4.19}]
stack 1 3 [expr {$gate_x1 + 0.08}] $y
lassign $irep_x x1 x2
rect m3 $x1 0 $x2 [expr {$y + 0.105}]

#--- resistors -------------------------------------------------------------------
# Straight bars beside the mirror; returns the upper and lower contact
proc resistor {name x top l} {
  set y [expr {$top - $l / 2.0 - 0.28}]
  device $name rppd $x $y 0 w 0.5 l $l bar 0 guard 0 vias 0 doports 0
  set ends {}
  foreach end {1 -1} {
    set ye [expr {$y + $end * ($l / 2.0 + 0.28)}]
    rect m1 [expr {$x - 0.23}] [expr {$ye - 0.15}] [expr {$x + 0.23}] [expr {$ye + 0.15}]
    lappend ends $ye
  }
  return $ends
}
lassign [resistor RZG 14.5 598.0 30] rzg_top rzg_bottom
lassign [resistor RZC 16.0 596.0 86] rzc_top rzc_bottom
lassign [resistor R1  17.5 598.0 77] r1_top  r1_bottom
set extblock [list 14.07 [expr {$rzc_bottom - 0.33}] 17.93 [expr {$r1_top + 0.33}]]

# XG and XC to their trunks
foreach {net x y} [list XG 14.5 $rzg_top XC 16.0 $rzc_top] {
  stack 1 2 $x $y
  hwire 2 $x $trunk($net) $y
  tap $net $y
}

# ZG and ZC down to their plates
set zg_y  236.0
set zc_y  316.0
foreach {x y1 y2} [list 14.5 $rzg_bottom $zg_y 16.0 $rzc_bottom $zc_y] {
  stack 1 3 $x $y1
  vwire 3 $x $y1 $y2 0.5
  via 3 $x $y2
  hwire 4 2.2 $x $y2 0.5
  drop $y2
}

# R1 to VDD
stack 1 2 17.5 $r1_bottom
hwire 2 17.5 30.4 $r1_bottom 0.5
via 2 30.4 $r1_bottom

#--- VC loop copy --------------------------------------------------------------
# MNC is drawn as the pixel's MNT: 1 um fingers, gates below, upright.
set c_x    20.0
set c_y    606.0
set c_tap  [expr {$c_y + 1.1}]
device MNC   sg13_hv_nmos $c_x $c_y 0 {*}[hv 1 1 6 topc 0 botc 1]
device MNCDL sg13_hv_nmos [expr {$c_x - 5.43}] $c_y 0 {*}[hv 1 1 1 topc 0 botc 1]
device MNCDR sg13_hv_nmos [expr {$c_x + 5.43}] $c_y 0 {*}[hv 1 1 1 topc 0 botc 1]

# Tap above, dummies onto it
tie p [expr {$c_x - 6.5}] $c_tap [expr {$c_x + 6.5}] [expr {$c_tap + 0.3}]
foreach s {-1 1} {
  set xd [expr {$c_x + $s * 5.43}]
  foreach side {-1 1} {
    set xs [expr {$xd + $side * 0.69}]
    rect m1 [expr {$xs - 0.13}] [expr {$c_y + 0.4}] [expr {$xs + 0.13}] [expr {$c_tap + 0.2}]
  }
  set xo [expr {$xd + $s * 0.69}]
  rect m1 [expr {$xo - $s * 0.46}] [expr {$c_y - 0.705}] [expr {$xo + $s * 0.13}] [expr {$c_y - 0.3}]
}
set x [expr {$c_x - 5.43}]
set y [expr {$c_tap + 0.15}]
via 1 $x $y
hwire 2 $x 1.6 $y
via 2 1.6 $y

# VS and XC bars: sources on VS, drains on XC
set vs_bar  [expr {$c_y + 0.35}]
set xc_bar  [expr {$c_y - 0.15}]
for {set k 0} {$k <= 6} {incr k} {
  via 1 [expr {$c_x - 4.14 + 1.38 * $k}] [expr {$k % 2 ? $xc_bar : $vs_bar}]
}
hwire 2 $trunk(XC) [expr {$c_x + 2.76}] $xc_bar
tap XC $xc_bar

# RS lies on its side left of the copies, below their thick oxide: VC
# trunk to its left head, its right head up on Metal1 to the VS bar.
set rs_l   1.3
set rs_y   603.6
set rs_xr  12.5
set rs_xl  [expr {$rs_xr - $rs_l - 0.56}]
device RS rppd [expr {($rs_xl + $rs_xr) / 2.0}] $rs_y 90 w 0.5 l $rs_l bar 0 guard 0 vias 0 doports 0
foreach x [list $rs_xl $rs_xr] {
  rect m1 [expr {$x - 0.15}] [expr {$rs_y - 0.23}] [expr {$x + 0.15}] [expr {$rs_y + 0.23}]
}
via 1 $rs_xl $rs_y
hwire 2 $trunk(VC) $rs_xl $rs_y
tap VC $rs_y
vwire 1 $rs_xr $rs_y $vs_bar 0.26
via 1 $rs_xr $vs_bar
hwire 2 $rs_xr [expr {$c_x + 4.14}] $vs_bar
lappend extblock [expr {$rs_xl - 0.33}] [expr {$rs_y - 0.43}] [expr {$rs_xr + 0.33}] [expr {$rs_y + 0.43}]

# VG from the left margin
set vg_y 603.0
set x [expr {$c_x - 0.69}]
drop $vg_y
hwire 4 2.2 $x $vg_y 0.5
vwire 4 $x $vg_y [expr {$c_y - 0.625}]
stack 1 4 $x [expr {$c_y - 0.625}] h

#--- VG loop level shift ---------------------------------------------------------
# MPS and MPD in wells of their own, each ring of ties being the body. The
# rings stand 0.4 um clear of the gates' implant (pSD.i1).
set s_y    615.5
set mps_x  11.0
set mpd_x  21.5
set ring_y [expr {$s_y - 5.75}]
foreach {name x nf} [list MPS $mps_x 4 MPD $mpd_x 1] {
  device $name sg13_hv_pmos $x $s_y 0 {*}[hv 10 2 $nf]
  set a [expr {(2.38 * $nf + 0.3) / 2.0}]
  ring n [expr {$x - $a - 0.58}] [expr {$s_y - 5.9}] [expr {$x + $a + 0.58}] [expr {$s_y + 5.7}]
  rect nwell [expr {$x - $a - 1.2}] [expr {$s_y - 6.52}] [expr {$x + $a + 1.2}] [expr {$s_y + 6.32}]
}

# MPS sources on the ring, drains to XG, gates to GREF
for {set k 0} {$k <= 4} {incr k} {
  set x [expr {$mps_x - 4.76 + 2.38 * $k}]
  if {$k % 2} {
    via 1 $x [expr {$s_y - 1.0}]
  } else {
    rect m1 [expr {$x - 0.13}] $ring_y [expr {$x + 0.13}] [expr {$s_y - 4.9}]
  }
}
hwire 2 $trunk(XG) [expr {$mps_x + 2.38}] [expr {$s_y - 1.0}]
tap XG [expr {$s_y - 1.0}]
set x [expr {$mps_x + 1.19}]
set y [expr {$s_y + 5.125}]
stack 1 2 $x $y h
hwire 2 $trunk(GREF) $x $y
tap GREF $y

# VG to the MPS ring
stack 1 4 10.0 $ring_y
vwire 4 10.0 $vg_y $ring_y

# MPD source on its ring, drain onto the gate
set x [expr {$mpd_x - 1.19}]
rect m1 [expr {$x - 0.13}] $ring_y [expr {$x + 0.13}] [expr {$s_y - 4.9}]
set x [expr {$mpd_x + 1.19}]
rect m1 [expr {$x - 0.29}] [expr {$s_y + 4.8}] [expr {$x + 0.13}] [expr {$s_y + 5.205}]
via 1 $x $s_y
hwire 2 $trunk(GREF) $x $s_y
tap GREF $s_y

# GT down to R1
stack 1 3 $mpd_x $ring_y
vwire 3 $mpd_x $r1_top $ring_y 0.3
via 2 $mpd_x $r1_top
hwire 2 17.5 $mpd_x $r1_top
via 1 17.5 $r1_top

#--- pmos mirror and outputs -----------------------------------------------------
# MPB and MPC lie turned, sources to the right onto the ring under the VDD
# line, with MPF and MPP above them in the same well. From the bottom:
# dummy MPC MPC | MPB MPC MPC dummy. The break beside MPB's drain keeps MPB
# in the middle; at 0.7 um the two islands' implants neither touch nor
# leave a notch (pSD.b).
set p_x     19.4
set p_gate  [expr {$p_x - 10.205}]
set p_src   29.3
set ring_l  7.9
set ring_r  29.95
set well_y  623.8
set pa_y    [expr {$well_y + 9.44}]
set pb_y    [expr {$pa_y + 19.83}]
set f_y     [expr {$pb_y + 12.63}]
set pp_y    [expr {$f_y + 2.42}]
device MPA sg13_hv_pmos $p_x $pa_y 270 {*}[hv 20 5 3 conn_gates 0]
device MPB sg13_hv_pmos $p_x $pb_y 270 {*}[hv 20 5 4 conn_gates 0]
device MPF sg13_hv_pmos 24.4 $f_y  270 {*}[hv 10 0.5 2]
device MPP sg13_hv_pmos 25.4 $pp_y 270 {*}[hv 8 0.5 1]

# Diffusions from the bottom
set p_stripes {}
foreach {y0 nets} [list $pa_y {VDD VDD XC VDD} $pb_y {PB VDD XC VDD VDD}] {
  set n [llength $nets]
  set k 0
  foreach net $nets {
    lappend p_stripes $net [expr {$y0 - ($n - 1) * 2.69 + 5.38 * $k}]
    incr k
  }
}
lappend p_stripes VDD [expr {$f_y - 0.88}] VCD $f_y VDD [expr {$f_y + 0.88}]
lappend p_stripes VDD [expr {$pp_y - 0.44}] VGD [expr {$pp_y + 0.44}]
foreach {net y} $p_stripes {
  if {$net eq "VDD"} {
    rect m1 $p_src [expr {$y - 0.13}] [expr {$ring_r + 0.23}] [expr {$y + 0.13}]
  }
}

# Ring and well
set ring_b [expr {$well_y + 0.62}]
set ring_t [expr {$pp_y + 0.89}]
ring n $ring_l $ring_b [expr {$ring_r + 0.3}] [expr {$ring_t + 0.3}]
rect nwell [expr {$ring_l - 0.62}] $well_y [expr {$ring_r + 0.92}] [expr {$ring_t + 0.92}]
foreach y [list [expr {$ring_b + 0.15}] $pa_y $pb_y [expr {$ring_t + 0.15}]] {
  stack 1 3 [expr {$ring_r + 0.15}] $y
}

# PB bar, dummy gates onto their outer diffusions
rect m1 8.5 [expr {$pa_y - 2.48}] [expr {$p_gate + 0.16}] [expr {$pb_y + 5.17}]
rect m1 $p_gate [expr {$pb_y - 10.89}] [expr {$p_x - 9.7}] [expr {$pb_y - 10.63}]
rect m1 $p_gate [expr {$pa_y - 8.2}] [expr {$p_gate + 0.45}] [expr {$pa_y - 7.8}]
rect m1 $p_gate [expr {$pb_y + 10.5}] [expr {$p_gate + 0.45}] [expr {$pb_y + 10.89}]
set y [expr {$pa_y - 1.0}]
via 1 8.8 $y
hwire 2 $trunk(PB) 8.8 $y
tap PB $y

# XC drains
set y [expr {$pa_y + 2.69}]
via 1 12.5 $y
via 1 12.5 $pb_y
vwire 2 12.5 $y $pb_y
hwire 2 $trunk(XC) 12.5 $y
tap XC $y

# MPF gate to XC, MPP gate to XG
foreach {net x y} [list XC [expr {24.4 - 5.205}] $f_y XG [expr {25.4 - 4.205}] $pp_y] {
  rect m1 [expr {$x - 0.3}] [expr {$y - 0.105}] [expr {$x + 0.16}] [expr {$y + 0.105}]
  via 1 [expr {$x - 0.15}] $y
  hwire 2 $trunk($net) [expr {$x - 0.15}] $y
  tap $net $y
}

# VGD and VCD to their landings
foreach {net x y1 turn} [list VGD 21.8 [expr {$pp_y + 0.44}] 3.0 VCD 22.5 $f_y 2.0] {
  lassign $landing($net) x2 y2
  set y [expr {$ring_t + $turn}]
  stack 1 4 $x $y1 h
  vwire 4 $x $y1 $y
  hwire 4 $x $x2 $y
  vwire 4 $x2 $y $y2
}

#--- VBN mirror and decoupling ---------------------------------------------------
# Under the MIM pieces below the IREP mirror, from the top: MPVB, the diode
# MNVB and the gate capacitor MCVB. VBN rises to the top edge on its own
# Metal3 track, at the x where the pixel carries it.
lassign $vbn_x x1 x2
set vbn_c  [expr {($x1 + $x2) / 2.0}]

# MPVB lies turned like MPB, two fingers between dummies, sources to the
# right onto the ring under the VDD line. Stripes from the bottom: VDD VDD
# VBN VDD VDD.
set v_x      21.4
set v_y      446.3
set v_gate   [expr {$v_x - 8.205}]
set v_src    [expr {$v_x + 7.9}]
set v_ring_l [expr {$v_gate - 1.295}]
set v_ring_r 29.95
set v_ring_b [expr {$v_y - 11.51}]
set v_ring_t [expr {$v_y + 11.51}]
device MPVB sg13_hv_pmos $v_x $v_y 270 {*}[hv 16 5 4 conn_gates 0]
foreach k {-2 -1 1 2} {
  set y [expr {$v_y + 5.38 * $k}]
  rect m1 $v_src [expr {$y - 0.13}] [expr {$v_ring_r + 0.23}] [expr {$y + 0.13}]
}
ring n $v_ring_l $v_ring_b [expr {$v_ring_r + 0.3}] $v_ring_t
rect nwell [expr {$v_ring_l - 0.62}] [expr {$v_ring_b - 0.62}] \
           [expr {$v_ring_r + 0.92}] [expr {$v_ring_t + 0.62}]
foreach y [list [expr {$v_ring_b + 0.15}] $v_y [expr {$v_ring_t - 0.15}]] {
  stack 1 3 [expr {$v_ring_r + 0.15}] $y
}

# PB bar, dummy gates onto their outer diffusions
rect m1 [expr {$v_ring_l + 0.6}] [expr {$v_y - 5.17}] [expr {$v_gate + 0.16}] [expr {$v_y + 5.17}]
rect m1 $v_gate [expr {$v_y - 10.89}] [expr {$v_gate + 0.45}] [expr {$v_y - 10.5}]
rect m1 $v_gate [expr {$v_y + 10.5}] [expr {$v_gate + 0.45}] [expr {$v_y + 10.89}]
set x [expr {$v_ring_l + 0.9}]
via 1 $x $v_y
hwire 2 $trunk(PB) $x $v_y
tap PB $v_y

# Drain to the VBN track
stack 1 3 $vbn_c $v_y
set vbn_reach [list $v_y]

# MNVB upright in 1 um fingers, gates below, with a dummy at each end.
# Stripes: VSS VBN VSS VBN VSS.
set d_x    16.0
set d_y    430.5
set d_tap  [expr {$d_y + 1.1}]
device MNVB   sg13_hv_nmos $d_x $d_y 0 {*}[hv 1 2 4 topc 0 botc 1]
device MNVBDL sg13_hv_nmos [expr {$d_x - 6.55}] $d_y 0 {*}[hv 1 2 1 topc 0 botc 1]
device MNVBDR sg13_hv_nmos [expr {$d_x + 6.55}] $d_y 0 {*}[hv 1 2 1 topc 0 botc 1]

# Tap above, sources and dummies onto it
tie p [expr {$d_x - 8.1}] $d_tap [expr {$d_x + 8.1}] [expr {$d_tap + 0.3}]
set stripes {}
foreach k {-4.76 0.0 4.76} { lappend stripes [expr {$d_x + $k}] }
foreach s {-1 1} {
  set xd [expr {$d_x + $s * 6.55}]
  lappend stripes [expr {$xd - 1.19}] [expr {$xd + 1.19}]
  set xo [expr {$xd + $s * 1.19}]
  rect m1 [expr {$xo - $s * 0.46}] [expr {$d_y - 0.705}] [expr {$xo + $s * 0.13}] [expr {$d_y - 0.3}]
}
foreach xs $stripes {
  rect m1 [expr {$xs - 0.13}] [expr {$d_y + 0.4}] [expr {$xs + 0.13}] [expr {$d_tap + 0.2}]
}
set x [expr {$d_x - 6.55}]
set y [expr {$d_tap + 0.15}]
via 1 $x $y
hwire 2 $x 1.6 $y
via 2 1.6 $y

# Drains onto the gate bar, one of them to the track
foreach k {-2.38 2.38} {
  set x [expr {$d_x + $k}]
  rect m1 [expr {$x - 0.13}] [expr {$d_y - 0.6}] [expr {$x + 0.13}] [expr {$d_y - 0.3}]
}
set x [expr {$d_x + 2.38}]
set y [expr {$d_y + 0.1}]
via 1 $x $y
hwire 2 $x $vbn_c $y
via 2 $vbn_c $y
lappend vbn_reach $y

# MCVB lies turned like the IREP mirror, 24 fingers of 20 x 5 um in a ring
# of ties, drains and sources onto the left side under the VSS line, gates
# to the right. Five-micron fingers keep the channel's time constant near
# 0.4 ns, short against a window.
set k_x      12.095
set k_y      362.0
set k_n      24
set k_half   [expr {$k_n * 5.38 / 2.0}]
set k_stripe [expr {$k_x - 10.025}]
set k_gate   [expr {$k_x + 10.045}]
set k_tap    [expr {$k_x - 10.825}]
device MCVB sg13_hv_nmos $k_x $k_y 90 {*}[hv 20 5 $k_n]
ring p $k_tap [expr {$k_y - $k_half - 0.95}] [expr {$k_gate + 1.06}] [expr {$k_y + $k_half + 0.95}]
for {set j 0} {$j <= $k_n} {incr j} {
  set y [expr {$k_y + $k_half - 5.38 * $j}]
  rect m1 [expr {$k_tap + 0.07}] [expr {$y - 0.13}] $k_stripe [expr {$y + 0.13}]
  if {$j % 6 == 0} { stack 1 3 [expr {$k_tap + 0.15}] $y }
}

# Gate bar to the VBN track between stripes
for {set j 1} {$j < $k_n} {incr j 4} {
  set y [expr {$k_y + $k_half - 5.38 * $j - 2.69}]
  set x [expr {$k_gate + 0.08}]
  stack 1 2 $x $y
  hwire 2 $x $vbn_c $y
  via 2 $vbn_c $y
  lappend vbn_reach $y
}

# Track from the lowest tap to the top edge
set ys [lsort -real $vbn_reach]
rect m3 [lindex $vbn_x 0] [expr {[lindex $ys 0] - 0.2}] [lindex $vbn_x 1] $height

#--- trunks ----------------------------------------------------------------------
foreach net [array names trunk] {
  set ys [lsort -real $reach($net)]
  set x1 [expr {$trunk($net) - $trunk_w($net) / 2.0}]
  set x2 [expr {$trunk($net) + $trunk_w($net) / 2.0}]
  rect m3 $x1 [expr {[lindex $ys 0] - 0.2}] $x2 [expr {[lindex $ys end] + 0.2}]
}

# VC up to its plate
foreach y {520.0 540.0 560.0 580.0} {
  stack 3 5 $trunk(VC) $y
}

#--- ports and outline ---------------------------------------------------------
set y [expr {$height - 1.0}]
foreach {net layer} {VSS m3 VDD m3 VG m7 VC m7 VGD m7 VCD m7 VBN m3} {
  lassign [set [string tolower $net]_x] x1 x2
  port_label $net $layer $x1 $y $x2 $height
}
lassign $irep_x x1 x2
port_label IREP m3 $x1 0 $x2 1.0

set mirror [list 1.0 [expr {$n_bottom - 1.0}] 12.9 [expr {$n_top + 1.0}]]
set upper  [list 4.2 [expr {$c_y - 1.5}] 31.2 [expr {$ring_t + 1.3}]]
set lower  [list 1.0 [expr {$k_y - $k_half - 1.5}] 31.2 [expr {$v_ring_t + 0.92}]]
property MASKHINTS_THKOX    [concat $lower $mirror $upper]
property MASKHINTS_EXTBLOCK $extblock
property FIXED_BBOX         "0 0 $width $height"

gds write replica
quit -noprompt
