#------------------------------------------------------------------------------
# colload.tcl  Column load: common-centroid hv nmos mirror
#------------------------------------------------------------------------------

drc off
load colload -silent

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc port_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

#--- geometry -----------------------------------------------------------------
# Stripe and pad positions follow the generator's finger pitch, which is
# l + 0.38 at l = 4. The spines sit where the pixel column expects them.

set width   32.0
set height  21.18
set origin  2.71
set pitch   4.38

set vss_x1  0.6
set vss_x2  2.6
set ibn_x1  15.5
set ibn_x2  16.5
set col_x1  26.4
set col_x2  27.4

proc stripe {k}    { expr {$::origin + 0.15 + $::pitch * $k} }
proc pad_left {k}  { expr {$::origin + 0.45 + $::pitch * $k} }
proc pad_right {k} { expr {$::origin + 4.23 + $::pitch * $k} }

#--- devices ------------------------------------------------------------------
# Two rows of six 10 um fingers share their gates through the middle poly
# contacts. The bottom row reads dummy, MNL, MNL, MNLREF, MNLREF, dummy from
# the left, and the top row swaps the pairs.

box values ${origin}um 0um ${origin}um 0um
magic::gencell sg13g2::sg13_hv_nmos fingers w 10 l 4 nf 6 m 2 poverlap 1 guard 0 \
    conn_gates 0 gate_ring 0 viasrc 0 viadrn 0 viagate 100 doports 0

#--- substrate taps -----------------------------------------------------------
# Taps run down both sides only, to keep the cell short. No N+ point is
# more than 14 um from one of them, well inside LU.b.

set tap_left   [expr {$origin - 0.51}]
set tap_right  [expr {$origin + 26.79}]
foreach x [list $tap_left $tap_right] {
    rect hvpsd  $x                  0.37  [expr {$x + 0.30}]  20.81
    rect hvpsc  [expr {$x + 0.07}]  0.44  [expr {$x + 0.23}]  20.74
    rect m1     [expr {$x + 0.07}]  0.39  [expr {$x + 0.23}]  20.79
}

#--- VSS on metal 1 -----------------------------------------------------------
# The outer diffusions join their taps, and the dummy gate pads join the
# outer diffusions across the gap between the rows.

rect m1  [expr {$tap_left + 0.07}]     0.44   [expr {[stripe 0] + 0.13}]    20.74
rect m1  [expr {[stripe 0] - 0.13}]    10.30  [expr {[pad_left 0] + 0.10}]  10.88
rect m1  [expr {[stripe 6] - 0.13}]    0.44   [expr {$tap_right + 0.23}]    20.74
rect m1  [expr {[pad_right 5] - 0.10}] 10.30  [expr {[stripe 6] + 0.13}]    10.88

#--- metal 2 straps -----------------------------------------------------------

proc strap {x1 y1 x2 y2 stripes} {
    rect m2 $x1 $y1 $x2 $y2
    foreach k $stripes {
        set x [stripe $k]
        rect via1 [expr {$x - 0.10}] [expr {$y1 + 0.05}] [expr {$x + 0.10}] [expr {$y2 - 0.05}]
    }
}

# bottom row
strap  $vss_x1                     1.50   [expr {[stripe 6] + 0.13}]  2.50   {0 1 3 5 6}
strap  [expr {[stripe 2] - 0.15}]  4.50   $col_x2                     5.50   {2}
strap  $ibn_x1                     7.50   [expr {[stripe 4] + 0.15}]  8.50   {4}

# top row
strap  [expr {[stripe 2] - 0.15}]  12.68  $ibn_x2                     13.68  {2}
strap  [expr {[stripe 4] - 0.15}]  15.68  $col_x2                     16.68  {4}
strap  $vss_x1                     18.68  [expr {[stripe 6] + 0.13}]  19.68  {0 1 3 5 6}

# active gates, clear of the dummy pads
rect m2  [pad_left 1]  10.34  [pad_right 4]  10.84

#--- metal 3 spines -----------------------------------------------------------

proc spine {x1 y1 x2 y2 crossings} {
    rect m3 $x1 $y1 $x2 $y2
    foreach span $crossings {
        lassign $span bottom top
        rect via2 [expr {$x1 + 0.05}] [expr {$bottom + 0.05}] [expr {$x2 - 0.05}] [expr {$top - 0.05}]
    }
}

spine  $vss_x1  1.50  $vss_x2  $height  {{1.50 2.50} {18.68 19.68}}
spine  $col_x1  4.50  $col_x2  $height  {{4.50 5.50} {15.68 16.68}}
spine  $ibn_x1  0     $ibn_x2  13.68    {{7.50 8.50} {10.34 10.84} {12.68 13.68}}

#--- ports and outline --------------------------------------------------------

port_label  COL  m3  $col_x1  [expr {$height - 1.0}]  $col_x2  $height
port_label  IBN  m3  $ibn_x1  0                       $ibn_x2  1.0
port_label  VSS  m3  $vss_x1  [expr {$height - 1.0}]  $vss_x2  $height

# FIXED_BBOX is read in internal units, which Magic writes out as prBoundary.
box values 0um 0um ${width}um ${height}um
units internal
property FIXED_BBOX [box values]

gds write colload.gds
quit -noprompt
