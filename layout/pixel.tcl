#------------------------------------------------------------------------------
# pixel.tcl  SPAD pixel tile for a column of 64, IHP SG13G2
#------------------------------------------------------------------------------

# Cp, width and length of the MIM (um); flat so its island fits the strip
set cp_w 2.6
set cp_l 1.73

#--- tile --------------------------------------------------------------------
set tile_w   32.0
set tile_h   30.7
set rail0    2.0
set pitch    0.42
set track0   [expr {$rail0 - 0.21}]
set internal {weak mid_p set_mid1 set_mid2 mid_r q_stack qn_stack crst_stack
              armed_stack winn_stack winn_top win_req_stack late_stack}

drc off
load pixel -force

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

# Landings inside a stack are stretched to the minimum metal area.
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

proc mark {text layer x y {port 0}} {
  box values [snap $x] [snap $y] [snap $x] [snap $y]
  label $text c $layer
  if {$port} { port make }
}

#--- devices -------------------------------------------------------------------
# (x, y) is the centre of the diffusion; up puts the gate contact above it.
proc device {name kind x y w l {nf 1} {side up} {join 1}} {
  if {$side eq "up"} {set top 1; set bottom 0; set s 1} else {set top 0; set bottom 1; set s -1}
  box values 0 0 0 0
  magic::gencell sg13g2::sg13_hv_${kind}mos $name w $w l $l nf $nf topc $top botc $bottom \
      viasrc 0 viadrn 0 viagate 0 conn_gates [expr {$nf > 1 && $join}] doports 0
  select cell $name
  lassign [box values] x1 y1 x2 y2
  set cy [expr {$kind eq "n" ? $y + $s * 0.095 : $y}]
  move to [snap [expr {$x - ($x2 - $x1) / 2.0}]] [snap [expr {$cy - ($y2 - $y1) / 2.0}]]
  select clear
}

# Devices of one width that share their diffusion contacts, left to right:
# {net {name l gate} net {name l gate} net ...}
proc chain {row kind x w items} {
  global edge sgn rail internal pins
  set s $sgn($row,$kind)
  set cy [expr {$edge($row,$kind) - $s * $w / 2.0}]
  set cx [expr {$x + 0.15}]
  set side [expr {$s > 0 ? "up" : "down"}]
  foreach {net gate} [concat $items {{}}] {
    rect m1 [expr {$cx - 0.15}] [expr {$cy - $s * 0.205}] [expr {$cx + 0.15}] [expr {$cy + $s * 0.105}]
    if {$net in {VSS VDD}} {
      rect m1 [expr {$cx - 0.08}] $cy [expr {$cx + 0.08}] $rail($row,$net)
    } elseif {$net ni $internal} {
      lappend pins($row,$kind,$net) [list $cx $cy]
    }
    if {$gate eq ""} break
    lassign $gate name l net
    set gx [expr {$cx + 0.19 + $l / 2.0}]
    device $name $kind $gx $cy $w $l 1 $side
    if {$net ne "VSS"} {
      set gy [expr {$edge($row,$kind) + $s * 0.245}]
      lappend pins($row,$kind,$net) [list $gx $gy]
      rect m1 [expr {$gx - 0.23}] [expr {$gy - 0.105}] [expr {$gx + 0.23}] [expr {$gy + 0.105}]
    }
    set cx [expr {$cx + $l + 0.38}]
  }
}

#--- wiring --------------------------------------------------------------------
proc track_y {t} { return [expr {$::track0 + $::pitch * $t}] }

# The pins of the net in one half row between x1 and x2 drop to Metal3
# track t, so a net may take two tracks in one half row. Short stubs run on
# away from the gates, short tracks grow about their centre, both to the
# minimum metal area.
proc wire {net row kind t x1 x2} {
  set y [track_y $t]
  foreach pin $::pins($row,$kind,$net) {
    lassign $pin px py
    if {$px < $x1 - 0.2 || $px > $x2 + 0.2} continue
    set lo [expr {min($py, $y)}]; set hi [expr {max($py, $y)}]
    set short [expr {0.4 - ($hi - $lo)}]
    if {$short > 0} {
      if {$::sgn($row,$kind) > 0} {set lo [expr {$lo - $short}]} else {set hi [expr {$hi + $short}]}
    }
    via 1 $px $py
    rect m2 [expr {$px - 0.105}] [expr {$lo - 0.15}] [expr {$px + 0.105}] [expr {$hi + 0.15}]
    via 2 $px $y
  }
  if {![info exists ::at($net)]} { set ::at($net) [list $x1 $y] }
  if {$x2 - $x1 < 0.4} {
    set mid [expr {($x1 + $x2) / 2.0}]
    set x1 [expr {$mid - 0.2}]; set x2 [expr {$mid + 0.2}]
  }
  rect m3 [expr {$x1 - 0.15}] [expr {$y - 0.105}] [expr {$x2 + 0.15}] [expr {$y + 0.105}]
}

proc jumper {net x t1 t2} {
  set y1 [track_y $t1]; set y2 [track_y $t2]
  via 3 $x $y1
  via 3 $x $y2
  rect m4 [expr {$x - 0.105}] [expr {$y1 - 0.15}] [expr {$x + 0.105}] [expr {$y2 + 0.15}]
}

# Metal4 from a track to a point outside the rows
proc riser {x t y} {
  set yt [track_y $t]
  via 3 $x $yt
  rect m4 [expr {$x - 0.105}] [expr {min($y, $yt) - 0.15}] [expr {$x + 0.105}] [expr {max($y, $yt) + 0.15}]
}

#--- rows ----------------------------------------------------------------------
# row: margin from rail to diffusion, widest nmos, widest pmos
set rows {
  {1.0 1.5 1.0}
  {1.0 0.5 0.3}
  {1.2 0.4 0.6}
  {1.0 0.4 1.2}
  {1.0 0.6 1.0}
}
# Row 4 reserves 1 um of pmos height for 0.5 um devices; its tracks rely on it.
set y $rail0
set rails [list [list VDD $y]]
set k 0
foreach row $rows {
  lassign $row m wn wp
  if {$k % 2 == 0} {
    set edge($k,p) [expr {$y + $m + $wp}];       set sgn($k,p) 1
    set edge($k,n) [expr {$edge($k,p) + 1.24}];  set sgn($k,n) -1
    set top [expr {$edge($k,n) + $wn + $m}]
    set rail($k,VDD) $y; set rail($k,VSS) $top
    lappend rails [list VSS $top]
  } else {
    set edge($k,n) [expr {$y + $m + $wn}];       set sgn($k,n) 1
    set edge($k,p) [expr {$edge($k,n) + 1.24}];  set sgn($k,p) -1
    set top [expr {$edge($k,p) + $wp + $m}]
    set rail($k,VSS) $y; set rail($k,VDD) $top
    lappend rails [list VDD $top]
  }
  set y $top
  incr k
}

# Rails with their ties. VSS rails reach the VSS column at the left, VDD rails
# cross the resistor to the VDD column at the right. The top VSS rail stops
# short of the counter to keep it off node b.
foreach r $rails {
  lassign $r net ry
  if {$net eq "VSS"} {
    set end [expr {$r eq [lindex $rails end] ? 14.3 : 17.9}]
    rect m1 0.9 [expr {$ry - 0.15}] $end [expr {$ry + 0.15}]
    rect hvpsd 0.9 [expr {$ry - 0.15}] [expr {$end - 0.2}] [expr {$ry + 0.15}]
    rect hvpsc 0.97 [expr {$ry - 0.08}] [expr {$end - 0.27}] [expr {$ry + 0.08}]
    stack 1 3 1.6 $ry
  } else {
    rect m1 3.0 [expr {$ry - 0.15}] 30.6 [expr {$ry + 0.15}]
    rect hvnsd 3.62 [expr {$ry - 0.15}] 17.28 [expr {$ry + 0.15}]
    rect hvnsc 3.69 [expr {$ry - 0.08}] 17.21 [expr {$ry + 0.08}]
    stack 1 3 30.4 $ry
  }
}

# NWell around each VDD rail and the pmos rows on both sides of it
for {set k 0} {$k < [llength $rows]} {incr k 2} {
  set lower [expr {$k == 0 ? $rail0 - 0.77 : $edge([expr {$k - 1}],p) - 0.62}]
  rect nwell 3.0 $lower 17.9 [expr {$edge($k,p) + 0.62}]
}

#--- quench, shaper ------------------------------------------------------------
# row 0
chain 0 p  3.62 0.3 {VDD {MPQA 0.5 PULSE} mid_p {MPQB 0.5 recharge} start_n {MPQC 0.5 done_n} VDD}
chain 0 p  6.81 1 {PULSE {MPB 0.5 anode_n} VDD}
chain 0 p  8.24 0.3 {anode_n {MPA 0.5 ANODE} VDD}
chain 0 p  9.67 0.3 {VDD {MPW1 6 VSS} weak {MPI1 0.5 sense} arm}
chain 0 n  3.00 0.3 {VSS {MNQC 0.6 done_n} mid_n {MNQA 0.6 PULSE} start_n {MNQB 0.6 recharge} mid_n}
chain 0 n  6.49 0.5 {PULSE {MNB 0.6 anode_n} VSS}
chain 0 n  8.02 0.3 {anode_n {MNA 0.6 ANODE} VSS}
chain 0 n  9.55 1.5 {VSS {MN3 0.6 recharge} ANODE}
chain 0 n 11.08 0.3 {ANODE {MN2 0.6 arm} sense}
chain 0 n 12.61 0.5 {sense {MN1 0.6 sense} VSS}
chain 0 n 14.14 1 {VSS {MNI1 0.6 sense} arm}
# row 1
chain 1 n  3.00 0.5 {delay1 {MND1 0.6 start_n} VSS}
chain 1 n  4.53 0.3 {VSS {MND2 7 delay1} hold_n}
chain 1 n 12.46 0.3 {VSS {MND3 0.6 hold_n} done}
chain 1 n 13.99 0.3 {VSS {MND4 0.6 done} done_n}
chain 1 n 15.52 0.3 {recharge {MNR1 0.6 hold_n} VSS {MNR2 0.6 done} recharge}
chain 1 p  3.62 0.3 {delay1 {MPD1 5 start_n} VDD {MPD2 0.5 delay1} hold_n}
chain 1 p 10.43 0.3 {done {MPD3 3 hold_n} VDD {MPD4 0.5 done} done_n}
# row 2
chain 2 p  3.62 0.3 {pulse_inv {SMP1 0.5 PULSE} VDD {SMP2 1 pulse_inv} pulse_late}
chain 2 p  6.43 0.3 {VDD {SMP3 0.5 pulse_late} pulse_late_n}
chain 2 p  7.86 0.3 {set_n {SMP4 0.5 PULSE} VDD {SMP5 0.5 pulse_late_n} set_n {SMP6 0.5 EXP} VDD}
chain 2 p 11.05 0.3 {VDD {SMP23 0.5 RST_N} rst}
chain 2 p 12.48 0.3 {VDD {SMP22 1 timer} reset_n}
chain 2 p 15.22 0.6 {VDD {MPR1 0.5 hold_n} mid_r {MPR2 0.5 done} recharge}
chain 2 n  3.00 0.3 {pulse_inv {SMN1 1.5 PULSE} VSS {SMN2 0.6 pulse_inv} pulse_late}
chain 2 n  6.41 0.3 {VSS {SMN3 1.5 pulse_late} pulse_late_n}
chain 2 n  8.84 0.4 {VSS {SMN6 0.6 EXP} set_mid2 {SMN5 0.6 pulse_late_n} set_mid1 {SMN4 0.6 PULSE} set_n}
chain 2 n 12.33 0.3 {VSS {SMN24 0.6 RST_N} rst}
chain 2 n 13.86 0.3 {VSS {SMN22 1 timer} reset_n}
# row 3
chain 3 n  3.00 0.3 {q {SMN7 0.6 set_n} q_stack {SMN8 0.6 q_n} VSS}
chain 3 n  5.51 0.3 {q_n {SMN9 0.6 q} qn_stack {SMN10 0.6 reset_n} VSS}
chain 3 n  8.02 0.3 {CRST {SMN11 0.6 q} VSS {SMN12 0.6 win_n_inv} CRST}
chain 3 n 10.53 0.3 {armed {SMN13 0.6 q_n} VSS {SMN14 0.6 CRST} armed}
chain 3 n 13.04 0.3 {timer_top {SMN23 0.6 q_n} VSS}
chain 3 n 14.57 0.4 {VSS {SMN21 0.6 q_n} timer}
chain 3 p  3.62 1   {q {SMP7 0.5 set_n} VDD}
chain 3 p  5.05 0.3 {q {SMP8 0.5 q_n} VDD {SMP9 0.5 q} q_n {SMP10 0.5 reset_n} VDD}
chain 3 p  8.24 0.4 {VDD {SMP11 0.5 q} crst_stack {SMP12 0.5 win_n_inv} CRST}
chain 3 p 10.55 0.3 {VDD {SMP13 0.5 q_n} armed_stack {SMP14 0.5 CRST} armed}
chain 3 p 12.86 1.2 {VDD {SMP25 0.5 rst} timer_src}
chain 3 p 14.29 0.4 {timer_src {SMP21 0.5 WIN_N} timer_top}
# row 4
chain 4 p  3.62 0.5 {VG {SMP20 0.5 win_late_n} WIN}
chain 4 p  5.05 0.3 {win_req_n {SMP18 0.5 q} VDD {SMP19 0.5 win_n_inv} win_req_n}
chain 4 p  7.36 0.3 {VDD {SMP17 0.5 WIN_N} win_n_inv}
chain 4 p  8.79 0.3 {WIN_N {SMP16 0.5 WIN} winn_stack {SMP15 0.5 armed} winn_top {SMP24 0.5 rst} VDD}
chain 4 p 11.98 0.3 {win_req {SMP26 0.5 win_req_n} VDD {SMP27 0.5 win_req} win_late_n {SMP28 0.5 q} VDD}
chain 4 n  3.00 0.6 {VSS {SMN20 0.6 win_req_n} WIN}
chain 4 n  4.53 0.4 {win_req_n {SMN18 0.6 q} win_req_stack {SMN19 0.6 win_n_inv} VSS}
chain 4 n  7.04 0.3 {VSS {SMN17 0.6 WIN_N} win_n_inv}
chain 4 n  8.57 0.3 {WIN_N {SMN16 0.6 WIN} VSS {SMN25 0.6 rst} WIN_N}
chain 4 n 11.08 0.4 {VSS {SMN15 0.6 armed} WIN_N}
chain 4 n 12.61 0.3 {win_req {SMN26 0.6 win_req_n} VSS}
chain 4 n 14.14 0.4 {VSS {SMN29 0.6 q} late_stack {SMN28 0.6 win_req} win_late_n}

#--- row wiring ----------------------------------------------------------------
wire recharge      0 n  8   5.41  12.13
wire done_n        0 n  8   3.64   4.78
wire PULSE         0 n  9   4.62   6.64
wire arm           0 n  9  11.72  15.28
wire start_n       0 n 10   4.15   6.25
wire sense         0 n 10  12.21  14.86
wire ANODE         0 n 10   8.66  11.23
wire anode_n       0 n 11   7.13   8.17
wire mid_n         0 n 11   4.13   6.09
wire start_n       0 p  3   5.53   6.25
wire PULSE         0 p  4   4.21   6.96
wire done_n        0 p  5   4.78   5.97
wire arm           0 p  5  15.28  17.08
wire anode_n       0 p  5   7.40   8.39
wire recharge      0 p  6   5.09   5.41
wire sense         0 p  6  14.86  16.64
wire ANODE         0 p  6   8.77   8.83
wire hold_n        1 n 15  12.06  16.16
wire done          1 n 16  13.59  17.14
wire recharge      1 n 17  12.13  17.63
wire delay1        1 n 17   3.15   8.37
wire done_n        1 n 18   4.78  15.12
wire start_n       1 n 18   3.64   4.15
wire start_n       1 p 20   4.15   6.46
wire done          1 p 20  10.58  16.12
wire done_n        1 p 21  14.84  14.86
wire hold_n        1 p 21  10.03  13.60
wire delay1        1 p 22   3.77   9.59
wire timer         2 n 30  14.65  18.85
wire EXP           2 n 30   9.48  10.03
wire pulse_late    2 n 30   6.01   7.50
wire RST_N         2 n 31  12.97  12.97
wire set_n         2 n 31  10.45  11.93
wire pulse_inv     2 n 31   3.15   5.52
wire rst           2 n 32  12.55  13.46
wire PULSE         2 n 32   4.09  11.44
wire pulse_late_n  2 n 33   8.44  10.46
wire reset_n       2 n 34   7.09  15.39
wire hold_n        2 p 24  13.60  15.81
wire recharge      2 p 26  17.13  17.17
wire reset_n       2 p 26  14.01  15.07
wire EXP           2 p 27  10.03  18.92
wire pulse_late_n  2 p 27   7.46   9.33
wire RST_N         2 p 28  11.64  20.74
wire set_n         2 p 28   7.60  10.45
wire pulse_inv     2 p 28   3.77   5.34
wire pulse_late    2 p 28   6.03   7.02
wire timer         2 p 29  13.32  14.65
wire rst           2 p 29  12.08  12.55
wire PULSE         2 p 29   4.21   8.45
wire done          2 p 29  16.12  16.69
wire q_n           3 n 36   4.62  15.21
wire timer_top     3 n 37  13.19  26.00
wire armed         3 n 37  10.66  12.64
wire timer         3 n 38  15.70  15.70
wire CRST          3 n 38   8.17  12.15
wire reset_n       3 n 38   7.09   7.13
wire set_n         3 n 39   3.64   7.60
wire win_n_inv     3 n 39   9.61   9.64
wire rst           3 p 40  12.13  13.45
wire q_n           3 p 40   6.60   6.96
wire WIN_N         3 p 41  14.10  14.88
wire set_n         3 p 41   4.15   4.21
wire reset_n       3 p 41   7.09   7.40
wire win_n_inv     3 p 41   8.56   9.71
wire CRST          3 p 42  10.15  13.52
wire timer_top     3 p 42  15.28  15.32
wire q             3 p 42   3.15   8.83
wire armed         3 p 43  10.66  12.46
wire timer_src     3 p 43  13.89  14.44
wire rst           4 n 53  10.19  10.87
wire q             4 n 53   4.99   5.17
wire win_n_inv     4 n 53   6.15   8.17
wire armed         4 n 53  11.72  12.55
wire win_req_n     4 n 53  13.08  13.48
wire q             4 n 53  14.78  15.02
wire WIN_N         4 n 54   7.68  18.90
wire win_req_n     4 n 54   3.64   4.68
wire WIN           4 n 55   4.13   9.50
wire win_req       4 n 57   5.10  14.60
wire win_req_n     4 p 44   3.90  12.30
wire win_req_n     4 p 45  12.55  13.08
wire q             4 p 46   4.99  15.02
wire win_late_n    4 p 48   4.21  16.25
wire VG            4 p 49   3.77   5.50
wire win_n_inv     4 p 49   6.52   8.56
wire win_req       4 p 49  12.13  15.76
wire WIN           4 p 50   4.65   9.38
wire armed         4 p 50  10.26  12.55
wire WIN_N         4 p 51   7.95  11.71
wire rst           4 p 52  10.87  12.13

# The last two nmos pins drop on Metal2 straight to p tracks, so that no
# track or jumper of theirs runs up under c.
wire win_req       4 n 49  15.76  15.76
wire win_late_n    4 n 48  16.25  16.25

jumper ANODE           8.77  6 10
jumper CRST           11.08 38 42
jumper EXP            10.03 27 30
jumper PULSE           5.83  4  9
jumper PULSE           5.83  9 29
jumper PULSE           7.09 29 32
jumper RST_N          12.97 28 31
jumper WIN             7.72 50 55
jumper WIN_N          11.71 51 54
jumper anode_n         7.72  5 11
jumper arm            15.28  5  9
jumper armed          10.66 37 43
jumper armed          10.66 43 50
jumper armed          12.55 50 53
jumper delay1          6.25 17 22
jumper done           14.02 16 20
jumper done           16.12 20 29
jumper done_n          4.78  5  8
jumper done_n          4.78  8 18
jumper done_n         14.86 18 21
jumper hold_n         12.55 15 21
jumper hold_n         13.60 21 24
jumper pulse_inv       4.36 28 31
jumper pulse_late      6.67 28 30
jumper pulse_late_n    8.98 27 33
jumper q               4.99 46 53
jumper q               6.04 42 46
jumper q              15.02 46 53
jumper q_n             6.60 36 40
jumper recharge        5.41  6  8
jumper recharge       12.13  8 17
jumper recharge       17.17 17 26
jumper reset_n         7.09 34 38
jumper reset_n         7.09 38 41
jumper reset_n        15.07 26 34
jumper rst            10.87 52 53
jumper rst            12.13 40 52
jumper rst            12.55 29 32
jumper rst            12.55 32 40
jumper sense          14.86  6 10
jumper set_n           4.15 39 41
jumper set_n           7.60 28 39
jumper set_n          10.45 28 31
jumper start_n         4.15 10 18
jumper start_n         4.15 18 20
jumper start_n         6.25  3 10
jumper timer          14.65 29 30
jumper timer          15.70 30 38
jumper timer_top      15.28 37 42
jumper win_n_inv       7.30 49 53
jumper win_n_inv       8.56 41 49
jumper win_n_inv       9.61 39 41
jumper win_req        14.60 49 57
jumper win_req_n       3.90 44 54
jumper win_req_n      12.55 44 45
jumper win_req_n      13.08 45 53

# Latch gates meet across the row 3 gap on Metal1 and the drain of SMN7
# rises on Metal2, so that q needs no nmos track beside q_n.
rect m1 6.22 18.00 6.46 18.85
rect m1 8.62 18.00 8.87 18.85
rect m1 5.53 17.70 5.69 18.80
rect m1 11.05 18.00 11.26 18.85
set y [expr {$edge(3,n) - 0.15}]
via 1 3.15 $y
rect m2 3.045 [expr {$y - 0.15}] 3.255 [expr {[track_y 42] + 0.15}]
via 2 3.15 [track_y 42]

# The SPAD lands on ANODE's Metal4 jumper
mark ANODE m4 8.77 [expr {([track_y 6] + [track_y 10]) / 2.0}] 1

#--- WIN precharge -------------------------------------------------------------
# MN27 sits alone above the top VSS rail, WIN in the middle. Its drains meet
# over the gates and take VDD from the row 3 rail on Metal2; the gate bar
# drops to win_req on track 57.
device SMN27 n 4.13 27.85 2.0 0.6 2 down
rect m1 3.07 28.70 3.23 29.20
rect m1 5.03 28.70 5.19 29.20
rect m1 3.07 29.00 5.19 29.20
via 1 3.15 27.2
via 1 3.15 $rail(3,VDD)
rect m2 3.045 $rail(3,VDD) 3.255 27.2
via 1 4.13 27.2
rect m2 4.025 24.8 4.235 27.2
via 1 5.1 26.63
via 2 5.1 [track_y 57]
rect m2 4.995 [track_y 57] 5.205 26.63

# MPW1 holds its gate at VSS through the rail above row 0
set y [expr {$edge(0,p) + 0.245}]
via 1 15.7 $y
via 1 15.7 $rail(0,VSS)
rect m2 15.595 $y 15.805 $rail(0,VSS)

#--- timing resistor -----------------------------------------------------------
# RT is 14 pieces of 14 um in series; the pieces sit 0.18 um apart. It stands
# right of the rows, clear of the thick-oxide marker, with both ends on top.
set rt_x 18.6
set rt_y 0.6
box values $rt_x $rt_y $rt_x $rt_y
magic::gencell sg13g2::rppd RT w 0.5 l 14 nx 14 bar 0 guard 0 vias 0 res_spacing 0.18 doports 0
set rt_low  [expr {$rt_y + 0.15}]
set rt_high [expr {$rt_y + 14.71}]
for {set i 0} {$i < 13} {incr i} {
  set xa [expr {$rt_x + 0.25 + 0.68 * $i}]
  set yl [expr {$i % 2 ? $rt_high : $rt_low}]
  rect m1 [expr {$xa - 0.23}] [expr {$yl - 0.145}] [expr {$xa + 0.68 + 0.23}] [expr {$yl + 0.145}]
}
property MASKHINTS_EXTBLOCK "[expr {$rt_x - 0.18}] [expr {$rt_y - 0.18}] [expr {$rt_x + 9.52}] [expr {$rt_y + 15.04}]"

# timer at the first piece, up from track 30
set x [expr {$rt_x + 0.25}]
rect m1 [expr {$x - 0.23}] [expr {$rt_high - 0.15}] [expr {$x + 0.23}] [expr {$rt_high + 0.15}]
via 1 $x $rt_high
rect m2 [expr {$x - 0.105}] [track_y 30] [expr {$x + 0.105}] $rt_high
via 2 $x [track_y 30]

# timer_top at the last piece, down from track 37 under the COL line
set x [expr {$rt_x + 0.25 + 0.68 * 13}]
rect m1 [expr {$x - 0.23}] [expr {$rt_high - 0.15}] [expr {$x + 0.23}] [expr {$rt_high + 0.15}]
via 1 $x $rt_high
rect m2 [expr {$x - 0.105}] $rt_high [expr {$x + 0.105}] [expr {[track_y 37] + 0.105}]
rect m2 26.0 [expr {[track_y 37] - 0.105}] [expr {$x + 0.105}] [expr {[track_y 37] + 0.105}]
via 2 26.0 [track_y 37]

#--- row lines -----------------------------------------------------------------
rect m4 0 0.2 $tile_w 0.45
rect m4 0 0.7 $tile_w 0.95
rect m4 0 1.2 $tile_w 1.45
mark RST_N m4 0.3 0.325 1
mark EXP   m4 0.3 0.825 1
mark SEL   m4 0.3 1.325 1

# RST_N and EXP pass under the lines above them on Metal3
via 3 20.74 0.325
rect m3 20.635 0.325 20.845 1.85
via 3 20.74 1.85
via 3 18.92 0.825
rect m3 18.815 0.825 19.025 1.85
via 3 18.92 1.85

#--- risers out of the rows ----------------------------------------------------
riser 18.92 27 1.85
riser 20.74 28 1.85
riser 20.74 28 26.945
riser  5.50 49 28.975
riser  9.50 55 26.875
riser 14.10 41 29.5
via 3 14.10 [track_y 54]
riser 18.90 54 26.945
riser 13.52 42 29.83

# SEL is the top row line, so its riser leaves it directly
rect m4 18.395 1.2 18.605 16.83

#--- follower ------------------------------------------------------------------
device MNSEL n 19.73 18.9 4.0 0.6 2 down
device MNSF  n 19.94 22.8 2.0 2.0 1 up

# SEL to the gate bar below MNSEL
rect m1 18.35 16.6 19.3 16.76
stack 1 4 18.5 16.68

# COL on the outer diffusions, FS between the devices
via 1 18.75 19.5
via 1 20.71 19.5
rect m2 18.645 19.395 20.815 19.605
via 2 20.71 19.5
rect m3 20.56 19.395 26.9 19.605
via 1 18.75 22.3
rect m2 18.645 20.095 18.855 22.45
rect m2 18.645 20.095 19.835 20.305
via 1 19.73 20.2
rect m1 21.05 $rail(4,VDD) 21.21 22.8

#--- counter -------------------------------------------------------------------
# MNT has its gates below, tied by poly, so that c leaves upwards and crosses
# no gate wire; b runs underneath on Metal1.
device MNT   n 16.14 27.57 1.0 1.0 2 down 0
device MNR   n 17.18 29.11 1.0 0.6 1 up
device MPT   p 19.61 26.55 0.3 0.5 1 up
device MPRST p 20.74 26.55 0.3 1.0 1 up
rect poly 15.45 26.70 16.83 27.0

# b: outer diffusions of MNT to MPT
rect m1 14.63 26.15 19.25 26.31
rect m1 14.63 26.15 14.79 27.2
rect m1 17.49 26.15 17.65 27.2
rect m1 19.04 26.15 19.30 26.55

# c: middle of MNT, MNR, up to the Cp stack
rect m1 15.08 28.68 16.77 28.84
via 1 16.14 27.57
via 1 16.14 28.76
rect m2 16.035 27.42 16.245 29.125

# WIN, WIN_N and CRST gates to their risers
via 1 15.45 26.875
rect m2 9.5 26.77 15.45 26.98
stack 2 4 9.5 26.875 v
rect m1 13.4 29.75 17.18 29.91
stack 1 4 13.52 29.83 v
rect m1 18.75 26.84 19.84 27.05
stack 1 4 18.9 26.945
stack 1 4 20.74 26.945

# VC to MNR over the top of the strip, clear of c
rect m4 9.845 30.195 17.775 30.405
stack 2 4 17.67 30.3
rect m2 17.565 28.85 17.775 30.3
via 1 17.67 29.11

# MPT and MPRST well and tie; VDD to the column over the resistor
rect nwell 18.44 25.78 22.12 28.17
rect hvnsd 19.06 27.25 21.5 27.55
rect hvnsc 19.13 27.32 21.43 27.48
rect m1 19.06 27.25 21.5 27.55
rect m1 21.28 26.345 21.58 26.655
via 1 21.43 26.55
rect m2 21.325 26.55 21.535 27.4
via 1 21.4 27.4
rect m2 21.3 27.295 30.5 27.505
via 2 30.4 27.4

# OUT: shared diffusion of MPT and MPRST, gate of MNSF, plate of C
rect m1 19.9 26.345 20.2 26.655
via 1 20.05 26.55
via 1 20.05 24.02
rect m2 19.945 23.87 20.155 27.85
stack 2 5 20.05 27.7

#--- capacitors ----------------------------------------------------------------
# C: 0.85 pF over the transistors, bottom plate VSS on Metal5, top plate OUT
box values 2.5 0.12 2.5 0.12
magic::gencell sg13g2::cap_cmim C w 23.7 l 23.7 doports 0
rect m5 0.3 0.12 31.7 27.12
foreach y {3.0 10.0 20.0} { stack 3 5 1.6 $y }
rect m6 19.23 23.9 20.87 28.33
rect via5 19.74 27.39 20.36 28.01

# Cp: its own Metal5 island on VG beside C, top plate c; the island's right
# edge stays put so that the c landing keeps its place.
set cp_x [expr {15.55 - 0.6 - $cp_w / 2.0}]
set cp_y 28.975
set half_w [expr {$cp_w / 2.0 + 0.6}]
set half_l [expr {$cp_l / 2.0 + 0.6}]
box values [expr {$cp_x - $half_w}] [expr {$cp_y - $half_l}] [expr {$cp_x - $half_w}] [expr {$cp_y - $half_l}]
magic::gencell sg13g2::cap_cmim Cp w $cp_w l $cp_l lmin $cp_l wmin $cp_w doports 0
rect m6 $cp_x [expr {$cp_y - 0.82}] 16.77 [expr {$cp_y + 0.82}]
rect via5 15.83 [expr {$cp_y - 0.31}] 16.45 [expr {$cp_y + 0.31}]
stack 2 5 16.14 $cp_y

#--- column lines --------------------------------------------------------------
rect m3 0.6 0 2.6 $tile_h
rect m3 29.4 0 31.4 $tile_h
rect m3 26.4 0 27.4 $tile_h
rect m7 4.0 0 7.0 $tile_h
rect m7 9.0 0 12.0 $tile_h
mark VSS m3 1.6 15.0 1
mark VDD m3 30.4 15.0 1
mark COL m3 26.9 15.0 1
mark VG m7 5.5 15.0 1
mark VC m7 10.5 15.0 1

# VG and VC come down beside the MIMs
foreach {x y} {5.5 28.975 9.95 28.975} {
  rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
  rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}
via 4 5.5 28.975
rect m4 5.395 28.87 12.655 29.08
via 4 12.55 28.975
rect m5 9.8 28.665 10.1 30.45
via 4 9.95 30.3

#--- marks -----------------------------------------------------------------------
# Nets that the benches probe, under the names of the flattened schematic
foreach {net name} {
  PULSE PULSE  WIN WIN  WIN_N WIN_N  CRST CRST
  q xshaper_q  q_n xshaper_q_n  armed xshaper_armed  win_req_n xshaper_win_req_n
  sense xquench_sense  arm xquench_arm  start_n xquench_start_n  recharge xquench_recharge
  hold_n xquench_hold_n  done_n xquench_done_n  done xquench_done  delay1 xquench_delay1
  anode_n xquench_anode_n
} {
  lassign $at($net) x y
  mark $name m3 $x $y
}
mark OUT m2 20.05 25.0
mark xcounter_b m1 16.0 26.23
mark xcounter_c m2 16.14 28.2

property MASKHINTS_THKOX "0.6 1.2 18.2 30.35 18.2 16.0 22.0 30.35"
property FIXED_BBOX "0 0 $tile_w $tile_h"

gds write pixel
quit -noprompt
