# ==============================================================================
# bedsa_mdac.tcl   MDAC core layout, Magic batch script
# ==============================================================================

set root   [file dirname [file dirname [file normalize [info script]]]]
set outdir $root/build/layout
file mkdir $outdir

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Rectangle in the outer channel of a row, d1 and d2 measured outward from the
# row centre (south of row 0, north of row 1)
proc outer {layer x1 d1 x2 d2 row} {
    global row1
    if {$row == 0} {
        rect $layer $x1 -$d2 $x2 -$d1
    } else {
        rect $layer $x1 [expr {$row1 + $d1}] $x2 [expr {$row1 + $d2}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# ==============================================================================
# Capacitor array (cell bedsa_caparray)
# ==============================================================================
# Top plates (XP, XM, T2, T4) leave each row through its outer channel and
# bottom plates through the middle channel, so no bottom-plate line crosses a
# net that joins the summing node.  Top-plate nets meet east of the array and
# bottom-plate nets end at the west edge.

# Unit cell
# It is generated once in a cell that is never written.
load unitgen
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim unit0 w 5.11 l 5.11 doports 0
set unit [lindex [cellname list children unitgen] 0]
load bedsa_caparray

# Grid (um)
set pitch        8.0
set row1        22.0
set halfunit     3.155
set halfplate    2.355
set dummycolumns {-8.0 80.0}
set dummyrows    {-23.5 45.5}

# Unit map
# 2C, 4C and Cf each sit as quads about the centre on both sides.  1Ca and 1Cb
# of one side mirror the other side's through the centre, so a linear gradient
# cancels in the differential residue.
#   column row name  top  bottom
set units {
    0 0 C4AP T4P B4P    1 0 C2AM T2M B2M    2 0 C4BP T4P B4P    3 0 CFAM XM  OM
    4 0 C1AP XP  B1AP   5 0 C1BM XM  B1BM   6 0 CFBP XP  OP     7 0 C4AM T4M B4M
    8 0 C2BP T2P B2P    9 0 C4BM T4M B4M
    0 1 C4CM T4M B4M    1 1 C2AP T2P B2P    2 1 C4DM T4M B4M    3 1 CFAP XP  OP
    4 1 C1BP XP  B1BP   5 1 C1AM XM  B1AM   6 1 CFBM XM  OM     7 1 C4CP T4P B4P
    8 1 C2BM T2M B2M    9 1 C4DP T4P B4P
}

# Metal4 buses
# Bottom plates in the middle channel from row 0 upward, T2 and T4 in each
# outer channel from the row outward.  The P and M pairs of the outer
# channels are kept apart because both join the summing nodes in Phi3.
set bottoms   {B1AP B1AM B1BP B1BM B2P B2M B4P B4M OP OM}
set tops      {T4P T2P T2M T4M}
set busfirst   5.6
set buspitch   1.2
set buswidth   0.6
set buswest  -16.0
set buseast   75.0
set topwest   -1.0
set topeast   85.0
set topgap     3.0
foreach net $bottoms {
    set busline($net) [expr {$busfirst + $buspitch * [lsearch $bottoms $net]}]
}
foreach net $tops {
    set order [lsearch $tops $net]
    set busline($net) [expr {$busfirst + $buspitch * $order + ($order > 1 ? $topgap : 0)}]
    set busend($net)  [expr {$topeast + 1.5 * $order}]
}

# Summing-node buses, outward from the row (um)
set near   {13.3 15.3}
set far    {17.8 19.8}
set xpeast {95.5 97.5}
set xmeast {100.5 102.5}

# Placement
proc place {name x y} {
    global unit halfunit
    set x [expr {$x - $halfunit}]
    set y [expr {$y - $halfunit}]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $unit
    identify $name
}

foreach {column row name top bottom} $units {
    set x [expr {$column * $pitch}]
    place $name $x [expr {$row * $row1}]
    set placed($name) [list $x $row $top $bottom]
}

set index 0
foreach y [list [lindex $dummyrows 0] 0 $row1 [lindex $dummyrows 1]] {
    foreach x $dummycolumns {
        place CD[incr index] $x $y
    }
}
foreach y $dummyrows {
    for {set column 0} {$column < 10} {incr column} {
        place CD[incr index] [expr {$column * $pitch}] $y
    }
}

# Bottom plates
# Row 0 units use the left track of their column and row 1 units the right.
foreach net $bottoms {
    set y $busline($net)
    rect m4 $buswest $y $buseast [expr {$y + $buswidth}]
}

foreach name [array names placed] {
    lassign $placed($name) x row top bottom
    set y1 $busline($bottom)
    set y2 [expr {$y1 + $buswidth}]
    if {$row == 0} {
        set left [expr {$x - 2.6}]
        rect m5 $left $halfunit [expr {$left + 0.62}] $y2
    } else {
        set left [expr {$x + 1.98}]
        rect m5 $left $y1 [expr {$left + 0.62}] [expr {$row1 - $halfunit}]
    }
    rect via4 $left $y1 [expr {$left + 0.62}] $y2
}

# T2 and T4 top plates
# TopMetal1 leaves the plate and drops through TopVia1 clear of the MIM.  Each
# bus turns north at its own column east of the array, the outer buses
# furthest east, so the risers cross no other bus.
foreach row {0 1} {
    foreach net $tops {
        set d $busline($net)
        outer m4 $topwest $d [expr {$busend($net) + $buswidth}] [expr {$d + $buswidth}] $row
    }
}
foreach net $tops {
    set d [expr {$busline($net) + $buswidth}]
    rect m4 $busend($net) -$d [expr {$busend($net) + $buswidth}] [expr {$row1 + $d}]
}

foreach name [array names placed] {
    lassign $placed($name) x row top bottom
    if {[lsearch $tops $top] < 0} continue
    set d [expr {$busline($top) + $buswidth}]
    outer m6   [expr {$x - 0.82}] $halfplate [expr {$x + 0.82}] 5.14 $row
    outer via5 [expr {$x - 0.31}] 4.2 [expr {$x + 0.31}] 4.82 $row
    outer m5   [expr {$x - 0.31}] 4.2 [expr {$x + 0.31}] $d $row
    outer via4 [expr {$x - 0.31}] $busline($top) [expr {$x + 0.31}] $d $row
}

# Summing nodes
# The near bus of each outer channel is TopMetal1 and the far bus TopMetal2.
# Plates of the far net reach TopMetal2 through TopVia2 on the plate.
foreach key {XP,0 XM,0 XP,1 XM,1} {
    set west($key) 99.0
}
foreach name [array names placed] {
    lassign $placed($name) x row top bottom
    if {$top ne "XP" && $top ne "XM"} continue
    set west($top,$row) [expr {min($west($top,$row), $x - 1.0)}]
    if {($row == 0) == ($top eq "XP")} {
        outer m6   [expr {$x - 1.0}] $halfplate [expr {$x + 1.0}] [lindex $near 0] $row
    } else {
        outer via6 [expr {$x - 0.95}] 0.3 [expr {$x + 0.95}] 2.2 $row
        outer m7   [expr {$x - 1.0}] 0.3 [expr {$x + 1.0}] [lindex $far 1] $row
    }
}

# XP south, east and north
lassign $xpeast left right
outer m6   $west(XP,0) [lindex $near 0] $right [lindex $near 1] 0
outer via6 [expr {$left + 0.05}] [expr {[lindex $near 0] + 0.05}] [expr {$right - 0.05}] [expr {[lindex $near 1] - 0.05}] 0
rect  m7   $left -[lindex $near 1] $right [expr {$row1 + [lindex $far 1]}]
outer m7   $west(XP,1) [lindex $far 0] $right [lindex $far 1] 1

# XM south, east and north
lassign $xmeast left right
outer m7   $west(XM,0) [lindex $far 0] $right [lindex $far 1] 0
rect  m7   $left -[lindex $far 1] $right [expr {$row1 + [lindex $near 1]}]
outer m6   $west(XM,1) [lindex $near 0] $right [lindex $near 1] 1
outer via6 [expr {$left + 0.05}] [expr {[lindex $near 0] + 0.05}] [expr {$right - 0.05}] [expr {[lindex $near 1] - 0.05}] 1

# Dummy ring
# Metal5 and TopMetal1 rings tie both plates of every dummy to VSS.  TopVia1
# ties sit on the outer edge of the dummy rows, away from the MIM.  The east
# column is open where the top-plate buses leave, so its middle pair returns
# to the west column through a Metal4 line at the top of the middle channel.
set ringwest  [expr {[lindex $dummycolumns 0] - $halfunit}]
set ringeast  [expr {[lindex $dummycolumns 1] + $halfunit}]
set ringsouth [expr {[lindex $dummyrows 0] - $halfunit}]
set ringnorth [expr {[lindex $dummyrows 1] + $halfunit}]
set tie       2.4

foreach y $dummyrows sign {-1 1} {
    set outside [expr {$y + $sign * ($halfunit + $tie)}]
    set via     [expr {$outside - $sign * 0.73}]
    rect m5 $ringwest [expr {min($y - $halfunit, $outside)}] $ringeast [expr {max($y + $halfunit, $outside)}]
    rect m6 [expr {$ringwest + 0.8}] [expr {min($y - $halfplate, $outside)}] \
        [expr {$ringeast - 0.8}] [expr {max($y + $halfplate, $outside)}]
    for {set column -1} {$column <= 10} {incr column} {
        set x [expr {$column * $pitch}]
        rect via5 [expr {$x - 0.31}] [expr {$via - 0.31}] [expr {$x + 0.31}] [expr {$via + 0.31}]
    }
}

set x [lindex $dummycolumns 0]
rect m5 [expr {$x - $halfunit}] $ringsouth [expr {$x + $halfunit}] $ringnorth
rect m6 [expr {$x - $halfplate}] [expr {$ringsouth + 0.8}] [expr {$x + $halfplate}] [expr {$ringnorth - 0.8}]

set x [lindex $dummycolumns 1]
rect m5   [expr {$x - $halfunit}] -$halfunit [expr {$x + $halfunit}] [expr {$row1 + $halfunit}]
rect m6   [expr {$x - $halfplate}] -$halfplate [expr {$x + $halfplate}] [expr {$row1 + $halfplate}]
rect via5 [expr {$x - 0.31}] 10.7 [expr {$x + 0.31}] 11.32

set y [expr {$busfirst + $buspitch * [llength $bottoms]}]
rect m4 $ringwest $y $ringeast [expr {$y + $buswidth}]
foreach x $dummycolumns {
    rect via4 [expr {$x - 0.31}] $y [expr {$x + 0.31}] [expr {$y + $buswidth}]
}

# Pins
foreach net $bottoms {
    pin $net m4 $buswest $busline($net) [expr {$buswest + 1.0}] [expr {$busline($net) + $buswidth}]
}
foreach net $tops {
    set y [expr {2.0 + 4.0 * [lsearch $tops $net]}]
    pin $net m4 $busend($net) $y [expr {$busend($net) + $buswidth}] [expr {$y + 2.0}]
}
pin XP  m7 [lindex $xpeast 0] 10.0 [lindex $xpeast 1] 12.0
pin XM  m7 [lindex $xmeast 0] 10.0 [lindex $xmeast 1] 12.0
pin VSS m5 $ringwest 10.0 [expr {$ringwest + 1.0}] 12.0

# ==============================================================================
# OTA (placed east of the array, not drawn yet)
# ==============================================================================
# Input pair: PMOS, ABBA common centroid, gates next to the XP/XM risers
# First-stage loads and CMFB mirror: interdigitated ABAB with end dummies
# Tail and bias mirrors: interdigitated, on the far side of the pair
# Second stage and Miller capacitors: east of the loads, P and M mirrored
# Offset storage and SC-CMFB capacitors: cap_cmim units beside the second stage
# OP and OM: outside the south dummy row back to the Cf bus ends in the west

# ==============================================================================
# Switches (not drawn yet)
# ==============================================================================
# Summing-node, T2/T4 and V03 switches: plain NMOS between the risers and the OTA
# Bottom-plate switches: one group at the west end of each bus, P and M mirrored
# Input bootstraps and boosted-line drivers: west of the bottom-plate switches

# ==============================================================================
# MDAC core (cell bedsa_mdac)
# ==============================================================================

load bedsa_mdac
box values 0 0 0 0
getcell bedsa_caparray
identify array

# ==============================================================================
# Output
# ==============================================================================

load bedsa_caparray
gds write $outdir/bedsa_caparray.gds
load bedsa_mdac
gds write $outdir/bedsa_mdac.gds
quit -noprompt
