# ==============================================================================
# bedsa_mdac.tcl   MDAC core layout, Magic batch script
# ==============================================================================

set root   [file dirname [file dirname [file normalize [info script]]]]
set outdir $root/build/layout
file mkdir $outdir/mag

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Rectangle in the outer channel of an array row, d1 and d2 measured outward
# from the row centre (south of row 0, north of row 1)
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

proc um {value} {
    return [format %.3fum $value]
}

proc via2at {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via3at {x y} {
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via4at {x y} {
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# ==============================================================================
# Kit devices
# ==============================================================================

# Kit device with the lower-left corner of its box at (x, y). The port labels
# of the generated cell give its strips and gate, so its .mag is read back once
# for each size.
proc kitdevice {type name x y params {turn 0}} {
    global outdir current labelcache
    set before [cellname list children $current]
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$params
    set child ""
    foreach cell [cellname list children $current] {
        if {[lsearch $before $cell] < 0} { set child $cell }
    }
    if {$turn} { clockwise 90 }
    lassign [select bbox] x1 y1 x2 y2
    set dx [expr {$x - $x1}]
    set dy [expr {$y - $y1}]
    move e [um $dx]
    move n [um $dy]
    set cx [expr {($x1 + $x2) / 2.0 + $dx}]
    set cy [expr {($y1 + $y2) / 2.0 + $dy}]

    set key "$type $params"
    if {$child ne ""} {
        cellname filepath $child $outdir/mag
        load $child
        save
        load $current
        set offsets {}
        set file [open $outdir/mag/$child.mag]
        foreach line [split [read $file] \n] {
            if {[lindex $line 0] eq "rlabel"} {
                lassign $line - - lx ly - - - text
                lappend offsets $text [expr {$lx * 0.005}] [expr {$ly * 0.005}]
            }
        }
        close $file
        set labelcache($key) $offsets
    }
    set labels {}
    if {[info exists labelcache($key)]} {
        foreach {text lx ly} $labelcache($key) {
            if {$turn} { lassign [list $ly [expr {-$lx}]] lx ly }
            lappend labels $text [expr {$cx + $lx}] [expr {$cy + $ly}]
        }
    }
    return [list $x $y [expr {$x + $x2 - $x1}] [expr {$y + $y2 - $y1}] $cx $cy $labels]
}

# Row spacing, tracks and port stubs (um)
set devicegap  1.0
set trackpitch 0.6
set trackwidth 0.3
set stubpitch  1.2
set capgap     0.3

# ==============================================================================
# Device rows
# ==============================================================================
# One row of transistors and resistors in a cell of its own, each terminal
# ending in a Via2 that a Metal3 riser of the block takes to its track.
# Returns the terminals, the top of the row and its width.

proc subrow {cell devices} {
    global devicegap current
    load $cell
    set current $cell
    set x     0.0
    set top   0.0
    set terms {}
    foreach {name type size nets} $devices {
        switch $type {
            nmos - pmos {
                set fingers [dict get $size ng]
                set w [expr {double([dict get $size w]) / $fingers}]
                set l [dict get $size l]

                # From 0.2 um length the kit's gate Metal2 comes within 0.105 um
                # of full-length strips, so the strip vias cover 75% only.
                # Under 1 um a finger has no room for the kit's Via1 rows, so
                # its strips are taken down and its gate up on own Metal1. The
                # guard ring then keeps contacts on its sides only, moved out
                # so that its implant clears the gate ends.
                set small [expr {$w < 1.0 || [dict exists $size lean]}]
                set vias  [expr {$small ? 0 : 100}]
                set sdvias [expr {$small ? 0 : ($l >= 0.2 ? 75 : 100)}]
                set ring  [expr {$small ? {full_metal 0 gtc 0 gbc 0 set_y_to_guard 1.2} : {}}]
                set r [kitdevice sg13_lv_$type $name $x 0.6 [list w $w l $l nf $fingers \
                    guard 1 topc 1 botc [expr {!$small}] conn_gates 1 doports 1 viagl 100 \
                    viasrc $sdvias viadrn $sdvias viagate $vias {*}$ring]]
                lassign $r x1 y1 x2 y2 cx cy labels
                lassign $nets drain gate source body
                set strips {}
                foreach {text lx ly} $labels {
                    if {[regexp {^[DS][0-9]*$} $text]} { lappend strips [list $lx $ly] }
                    if {$text eq "G"} { set gatex $lx; set gatey $ly }
                    if {$text eq "B"} { set ringy $ly }
                }

                # Strips at a fixed pitch from the first, which the kit does
                # not label alike for odd and even finger counts
                set strips [lsort -real -index 0 $strips]
                lassign [lindex $strips 0] first sy
                set pitch [expr {[llength $strips] > 1 ? [lindex $strips 1 0] - $first : 0}]
                set strips {}
                for {set index 0} {$index <= $fingers} {incr index} {
                    lappend strips [list [expr {$first + $index * $pitch}] $sy]
                }
                set first [lindex $strips 0 0]
                set last  [lindex $strips end 0]

                # Drains and sources alternate
                set index 0
                foreach strip $strips {
                    lassign $strip sx sy
                    if {$small} {
                        set sy [expr {$y1 - 0.1}]
                        rect m1 [expr {$sx - 0.15}] [expr {$sy - 0.15}] [expr {$sx + 0.15}] [lindex $strip 1]
                        rect via1 [expr {$sx - 0.1}] [expr {$sy - 0.1}] [expr {$sx + 0.1}] [expr {$sy + 0.1}]
                        rect m2 [expr {$sx - 0.15}] [expr {$sy - 0.2}] [expr {$sx + 0.15}] [expr {$sy + 0.3}]
                    }
                    via2at $sx $sy
                    lappend terms [list [expr {$index % 2 ? $source : $drain}] $sx $sy]
                    incr index
                }

                # Gate
                set stub [expr {$last + 0.45}]
                if {$small} {
                    set gy [expr {$y2 + 0.1}]
                    rect m1 [expr {$gatex - 0.15}] $gatey [expr {$gatex + 0.15}] [expr {$gy + 0.15}]
                    rect via1 [expr {$gatex - 0.1}] [expr {$gy - 0.1}] [expr {$gatex + 0.1}] [expr {$gy + 0.1}]
                    rect m2 [expr {$gatex - 0.15}] [expr {$gy - 0.15}] [expr {$stub + 0.15}] [expr {$gy + 0.15}]
                    via2at $stub $gy
                    lappend terms [list $gate $stub $gy]
                } else {
                    set lowgate [expr {2 * $cy - $gatey}]
                    rect m2 $last [expr {$gatey - 0.1}] [expr {$last + 0.6}] [expr {$gatey + 0.1}]
                    rect m2 $last [expr {$lowgate - 0.1}] [expr {$last + 0.6}] [expr {$lowgate + 0.1}]
                    via2at $stub $gatey
                    lappend terms [list $gate $stub $gatey]
                }

                # Guard ring, on its west side
                set ringx [expr {$first - 0.51}]
                set ringy [expr {2 * $cy - $ringy - 0.315}]
                via2at $ringx $ringy
                lappend terms [list $body $ringx $ringy]
                set y2 [expr {$y2 + 0.3}]
            }
            rppd {
                set r [kitdevice rppd $name $x 0.6 [list w [dict get $size w] l [dict get $size l] \
                    bar 0 guard 0]]
                lassign $r x1 y1 x2 y2 cx cy labels
                # The lower head turns east on Metal2, so that its riser
                # clears the upper head
                foreach {text lx ly} $labels {
                    if {$text in {R1 R2}} {
                        rect m2 [expr {$lx - 0.18}] [expr {$ly - 0.3}] [expr {$lx + 0.18}] [expr {$ly + 0.3}]
                        if {$ly < $cy} {
                            rect m2 $lx [expr {$ly - 0.18}] [expr {$lx + 0.78}] [expr {$ly + 0.18}]
                            set lx [expr {$lx + 0.6}]
                        }
                        via2at $lx $ly
                        lappend terms [list [lindex $nets [expr {$text eq "R1" ? 0 : 1}]] $lx $ly]
                    }
                }
            }
        }
        set top [expr {max($top, $y2)}]
        set x [expr {$x2 + $devicegap}]
    }
    return [list $terms $top [expr {$x - $devicegap}]]
}

# ==============================================================================
# Blocks
# ==============================================================================
# A block is one device row under a band of Metal4 tracks, or two rows facing
# the band with the upper one flipped, and its capacitors are laid over the
# devices. Port tracks run to the west edge, where the level above lands on
# them through Metal5 stubs at the stub pitch, so no capacitor is placed over
# that strip.

# Capacitor over the block, plate centred at cy. The bottom plate reaches its
# track through a Metal5 tab on the west side, the top plate through TopMetal1
# to a Metal5 island east of the plate.
proc overcap {name w l west cy top bottom} {
    set r [kitdevice cap_cmim $name $west [expr {$cy - $l / 2.0 - 0.6}] [list w $w l $l]]
    lassign $r x1 y1 x2 y2 cx cy
    set east [expr {$x2}]
    set tb [track $bottom]
    set tt [track $top]
    rect m5 [expr {$west - 1.0}] [expr {min($cy, $tb) - 0.35}] [expr {$west + 0.1}] [expr {max($cy, $tb) + 0.35}]
    via4at [expr {$west - 0.7}] $tb
    rect m6 $cx [expr {min($cy, $tt) - 0.82}] [expr {$east + 1.9}] [expr {max($cy, $tt) + 0.82}]
    rect m5 [expr {$east + 0.7}] [expr {$tt - 0.5}] [expr {$east + 1.72}] [expr {$tt + 0.5}]
    rect via5 [expr {$east + 0.9}] [expr {$tt - 0.31}] [expr {$east + 1.52}] [expr {$tt + 0.31}]
    via4at [expr {$east + 1.21}] $tt
    return [list $y1 $y2]
}

proc track {net} {
    upvar #0 blocktrack($net) y
    return $y
}

# Left-edge packing of spans {net a b} into lines; returns net -> line
proc pack {spans gap} {
    set order {}
    dict for {net span} $spans { lappend order [list $net {*}$span] }
    set ends {}
    set lines {}
    foreach item [lsort -real -index 1 $order] {
        lassign $item net a b
        set line 0
        while {$line < [llength $ends] && [lindex $ends $line] > $a - $gap} { incr line }
        if {$line == [llength $ends]} { lappend ends $b } else { lset ends $line $b }
        dict set lines $net $line
    }
    return [list $lines [llength $ends]]
}

proc widen {spansvar net a b} {
    upvar $spansvar spans
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] a0 b0
        dict set spans $net [list [expr {min($a, $a0)}] [expr {max($b, $b0)}]]
    } else {
        dict set spans $net [list $a $b]
    }
}

# Capacitors are given as name {w l} {top bottom}. Nets in wide are supply
# straps, with 1.2 um tracks on lines of their own at the far edge of each
# half of the band and 1 um jumpers.
proc block {cell lower upper caps ports {wide {}}} {
    global trackpitch trackwidth stubpitch capgap current rows blocktrack
    lassign [subrow ${cell}_lower $lower] terms0 top0 width0
    set terms1 {}
    set top1 0.0
    set width1 0.0
    if {[llength $upper]} {
        lassign [subrow ${cell}_upper $upper] terms1 top1 width1
    }
    load $cell
    set current $cell

    # Spans of terminals, capacitors and ports. Each row has its own half of
    # the band, so that risers from above and below never share a column. A
    # net in both halves is joined by a Metal3 jumper at the nearer end of the
    # devices, a port always at the west end.
    set spans {}
    foreach term $terms0 {
        lassign $term net tx
        widen spans $net [expr {$tx - 0.3}] [expr {$tx + 0.3}]
    }
    set strip [expr {0.4 + $stubpitch * [llength $ports] + 0.3}]
    set x [expr {$strip + 1.0}]
    set placed {}
    foreach {name size nets} $caps {
        lassign $size w l
        lassign $nets top bottom
        set plate [expr {$w + 1.2}]
        widen spans $bottom [expr {$x - 1.0}] [expr {$x - 0.4}]
        widen spans $top [expr {$x + $plate + 0.8}] [expr {$x + $plate + 1.6}]
        lappend placed [list $name $w $l $x $top $bottom]
        set x [expr {$x + $plate + 1.9 + $capgap + 1.0}]
    }
    set capend [expr {$x - $capgap - 1.0}]
    set index 0
    foreach net $ports {
        set stub [expr {0.4 + $stubpitch * $index}]
        widen spans $net 0.0 [expr {$stub + 0.5}]
        incr index
    }
    set upperspans {}
    foreach term $terms1 {
        lassign $term net tx
        widen upperspans $net [expr {$tx - 0.3}] [expr {$tx + 0.3}]
    }
    set eastjump [expr {max($width0, $width1) + 0.6}]
    set westjump -0.9
    set jumpers {}
    dict for {net span} $upperspans {
        if {![dict exists $spans $net]} continue
        lassign $span a1 b1
        lassign [dict get $spans $net] a0 b0
        set step [expr {$net in $wide ? 1.4 : 0.6}]
        if {$net in $ports || min($a0, $a1) < $eastjump - max($b0, $b1)} {
            set westjump [expr {$westjump - $step + 0.6}]
            set jx $westjump
            set westjump [expr {$westjump - 0.6}]
        } else {
            set jx $eastjump
            set eastjump [expr {$eastjump + $step}]
        }
        widen spans $net $jx [expr {$jx + 0.3}]
        widen upperspans $net $jx [expr {$jx + 0.3}]
        lappend jumpers $net $jx
    }
    set jumpx $eastjump
    foreach net $ports {
        if {![dict exists $spans $net]} { error "$cell: port $net has no terminal" }
    }

    # Tracks
    set narrow [dict filter $spans script {net span} {expr {$net ni $wide}}]
    set uppernarrow [dict filter $upperspans script {net span} {expr {$net ni $wide}}]
    lassign [pack $narrow 0.4] lines count
    lassign [pack $uppernarrow 0.4] upperlines uppercount
    set base [expr {$top0 + 0.8}]
    array unset blocktrack
    array unset uppertrack
    dict for {net line} $lines {
        set blocktrack($net) [expr {$base + $line * $trackpitch}]
    }
    set y [expr {$base + ($count - 1) * $trackpitch}]
    foreach net $wide {
        if {![dict exists $spans $net]} continue
        set y [expr {$y + ($count == 0 && $y < $base ? 0.75 : 1.05)}]
        set blocktrack($net) $y
        set y [expr {$y + 0.75}]
    }
    set upperbase [expr {$y + $trackpitch}]
    dict for {net line} $upperlines {
        set uppertrack($net) [expr {$upperbase + $line * $trackpitch}]
    }
    set y [expr {$upperbase + ($uppercount - 1) * $trackpitch}]
    foreach net $wide {
        if {![dict exists $upperspans $net]} continue
        set y [expr {$y + 1.05}]
        set uppertrack($net) $y
        set y [expr {$y + 0.75}]
    }
    set last $y
    foreach {band store} {spans blocktrack upperspans uppertrack} {
        dict for {net span} [set $band] {
            lassign $span a b
            set y [set ${store}($net)]
            set half [expr {$net in $wide ? 0.6 : $trackwidth / 2}]
            rect m4 $a [expr {$y - $half}] $b [expr {$y + $half}]
        }
    }
    foreach {net jx} $jumpers {
        set y0 $blocktrack($net)
        set y1 $uppertrack($net)
        if {$net in $wide} {
            rect m3 $jx [expr {$y0 - 0.5}] [expr {$jx + 1.0}] [expr {$y1 + 0.5}]
            foreach dx {0.25 0.75} {
                via3at [expr {$jx + $dx}] $y0
                via3at [expr {$jx + $dx}] $y1
            }
        } else {
            rect m3 $jx [expr {$y0 - 0.15}] [expr {$jx + 0.3}] [expr {$y1 + 0.15}]
            via3at [expr {$jx + 0.15}] $y0
            via3at [expr {$jx + 0.15}] $y1
        }
    }

    # Rows: the upper one is flipped so that its top faces the band
    box values 0 0 0 0
    getcell ${cell}_lower child 0 0
    identify lower
    set flip [expr {$last + 0.8 + $top1}]
    set height [expr {$last + 0.8}]
    if {[llength $upper]} {
        box values 0 0 0 0
        getcell ${cell}_upper child 0 0
        identify upper
        lassign [select bbox] bx1 by1 bx2 by2
        upsidedown
        lassign [select bbox] cx1 cy1
        move n [um [expr {$flip - $by2 - $cy1}]]
        set height [expr {$flip - $by1}]
    }
    foreach term $terms0 {
        lassign $term net tx ty
        set y $blocktrack($net)
        rect m3 [expr {$tx - 0.1}] [expr {$ty - 0.15}] [expr {$tx + 0.1}] [expr {$y + 0.15}]
        via3at $tx $y
    }
    foreach term $terms1 {
        lassign $term net tx ty
        set ty [expr {$flip - $ty}]
        set y $uppertrack($net)
        rect m3 [expr {$tx - 0.1}] [expr {$y - 0.15}] [expr {$tx + 0.1}] [expr {$ty + 0.15}]
        via3at $tx $y
    }

    # Capacitors about the middle of the band
    set middle [expr {($base + $last) / 2.0}]
    set low 0.0
    foreach item $placed {
        lassign $item name w l x top bottom
        lassign [overcap $name $w $l $x $middle $top $bottom] y1 y2
        set low    [expr {min($low, $y1)}]
        set height [expr {max($height, $y2)}]
    }

    # Ports; a supply can be listed more than once for parallel stubs
    set index 1
    set landing {}
    foreach net $ports {
        set y $blocktrack($net)
        if {$net ni [lrange $ports 0 [expr {$index - 2}]]} {
            box values [um 0] [um [expr {$y - 0.15}]] [um 0.3] [um [expr {$y + 0.15}]]
            label $net c m4
            port make $index
        }
        lappend landing $y
        incr index
    }
    set width [expr {max($width0, $width1, $capend, $strip, $jumpx)}]
    set rows($cell) [list $width $height $landing $low [expr {$westjump + 0.3}]]
}

# ==============================================================================
# Capacitor array (cell bedsa_caparray)
# ==============================================================================
# Top plates (XP, XM, T2, T4) leave each row through its outer channel and
# bottom plates through the middle channel, so no bottom-plate line crosses a
# net that joins the summing node.  Top-plate nets and the Cf bottom plates
# (the outputs) leave at the east edge, where the OTA sits, and the sampling
# bottom plates at the west edge, where their switches sit.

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
set xpeast {91.0 93.0}
set xmeast {95.0 97.0}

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
set outwest 20.5
set outeast 84.5
foreach net $bottoms {
    set y $busline($net)
    if {$net in {OP OM}} {
        rect m4 $outwest $y $outeast [expr {$y + $buswidth}]
    } else {
        rect m4 $buswest $y $buseast [expr {$y + $buswidth}]
    }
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
    set x [expr {$net in {OP OM} ? $outeast - 1.0 : $buswest}]
    pin $net m4 $x $busline($net) [expr {$x + 1.0}] [expr {$busline($net) + $buswidth}]
}
foreach net $tops {
    set y [expr {2.0 + 4.0 * [lsearch $tops $net]}]
    pin $net m4 $busend($net) $y [expr {$busend($net) + $buswidth}] [expr {$y + 2.0}]
}
pin XP  m7 [lindex $xpeast 0] 10.0 [lindex $xpeast 1] 12.0
pin XM  m7 [lindex $xmeast 0] 10.0 [lindex $xmeast 1] 12.0
pin VSS m5 $ringwest 10.0 [expr {$ringwest + 1.0}] 12.0


# ==============================================================================
# Switches and boosters
# ==============================================================================
# Sizes are total width, length and fingers of each device, and width and
# length of each capacitor, as in the leaf schematics.

set bsw  {w 8 l 0.13 ng 2}
block bedsa_bsw [subst {
    XM1 nmos {$bsw} {A G B VSS}
}] {} {} {A B G VSS}

# Two switches on one boosted line
block bedsa_bswpair [subst {
    XM1 nmos {$bsw} {A1 G B1 VSS}
    XM2 nmos {$bsw} {A2 G B2 VSS}
}] {} {} {G A1 A2 B1 B2 VSS}

set nsw  {w 2 l 0.13 ng 1}
block bedsa_nsw [subst {
    XM1 nmos {$nsw} {A EN B VSS}
}] {} {} {A B EN VSS}

# Booster
set boost_inp    {w 0.5  l 0.13 ng 1}
set boost_inn    {w 0.15 l 0.13 ng 1}
set boost_n1     {w 2    l 0.13 ng 1}
set boost_n1d    {w 8    l 0.13 ng 2}
set boost_p1     {w 1    l 0.13 ng 1}
set boost_p3     {w 0.5  l 0.13 ng 1}
set boost_n5     {w 1    l 0.13 ng 1}
set boost_p2     {w 4    l 0.13 ng 1}
set boost_n4     {w 3    l 0.13 ng 1}
set boost_n2     {w 1    l 0.13 ng 1}
set boost_n3     {w 1    l 0.13 ng 1}
set boost_cb     {13 13}
set boost_cd     {3  3}
set boost_cy     {2  2}
block bedsa_boost [subst {
    XMP2  pmos {$boost_p2}  {OUT Y TOP TOP}
    XMP1  pmos {$boost_p1}  {TOP OUT VDD TOP}
    XMN4  nmos {$boost_n4}  {VCM OUT BOT VSS}
    XMN2  nmos {$boost_n2}  {OUT VDD MID VSS}
    XMN3  nmos {$boost_n3}  {MID INB VSS VSS}
    XMN1  nmos {$boost_n1}  {BOT INB VSS VSS}
    XMN5  nmos {$boost_n5}  {Y IN BOT VSS}
    XMN1D nmos {$boost_n1d} {BOT INBD VSS VSS}
    XMNI  nmos {$boost_inn} {INBD IN VSS VSS}
    XMPI  pmos {$boost_inp} {INBD IN VDD VDD}
    XMP3  pmos {$boost_p3}  {Y IN VDD VDD}
}] {} [subst {
    XCB {$boost_cb} {TOP BOT}
    XCD {$boost_cd} {INBD VSS}
    XCY {$boost_cy} {Y VSS}
}] {IN INB OUT VCM VDD VSS}

# Input bootstrap
set boot_inp     {w 0.5  l 0.13 ng 1}
set boot_inn     {w 0.15 l 0.13 ng 1}
set boot_h       {w 0.5  l 0.13 ng 1}
set boot_g       {w 0.5  l 0.13 ng 1}
set boot_f       {w 2    l 0.13 ng 1}
set boot_b       {w 1    l 0.13 ng 1}
set boot_a       {w 1    l 0.13 ng 1}
set boot_ad      {w 2    l 0.13 ng 1}
set boot_e       {w 1    l 0.13 ng 1}
set boot_d       {w 1    l 0.13 ng 1}
set boot_c       {w 1    l 0.13 ng 1}
set boot_switch  {w 4    l 0.13 ng 2}
set boot_cb      {9.95 9.95}
set boot_cd      {4    4}
block bedsa_bootsw [subst {
    XMSW  nmos {$boot_switch} {S G D VSS}
    XME   nmos {$boot_e}      {S G CB VSS}
    XMD   nmos {$boot_d}      {G VDD GD VSS}
    XMC   nmos {$boot_c}      {GD ENB VSS VSS}
    XMA   nmos {$boot_a}      {CB ENB VSS VSS}
    XMAD  nmos {$boot_ad}     {CB END VSS VSS}
    XMNI  nmos {$boot_inn}    {END EN VSS VSS}
}] [subst {
    XMG   nmos {$boot_g}      {Y EN CB VSS}
    XMPI  pmos {$boot_inp}    {END EN VDD VDD}
    XMH   pmos {$boot_h}      {Y EN VDD VDD}
    XMF   pmos {$boot_f}      {G Y CT CT}
    XMB   pmos {$boot_b}      {CT G VDD CT}
}] [subst {
    XCB   {$boot_cb}     {CT CB}
    XCD   {$boot_cd}     {END VSS}
}] {S D EN ENB VDD VSS}

# ==============================================================================
# OTA
# ==============================================================================
# The OTA is drawn as five blocks, the input pair and the second stage next to
# the summing nodes and outputs, the rest under the array. Each differential
# pair is split into equal parts placed ABBA in a row, the input pair ABBA over
# BAAB, so both halves of a pair share one centroid. Long resistors are cut
# into series segments standing upright under the capacitors.

# Part of a device split into equal parts. The finger width is rounded to
# 10 nm, which keeps the total width within 0.2%.
proc share {size parts} {
    set w  [expr {[dict get $size w] / double($parts)}]
    set ng [expr {int(ceil([dict get $size ng] / double($parts)))}]
    set finger [expr {round(100.0 * $w / $ng) / 100.0}]
    return [list w [expr {$finger * $ng}] l [dict get $size l] ng $ng]
}

proc segment {size parts} {
    return [list w [dict get $size w] l [expr {[dict get $size l] / double($parts)}]]
}

set ota_pair     {w 24   l 0.25 ng 6}
set ota_tail     {w 40   l 1    ng 20}
set ota_cascode  {w 16   l 0.4  ng 4}
set ota_load     {w 9.8  l 0.2  ng 2}
set ota_hold     {w 3    l 0.13 ng 1}
set ota_dummy    {w 2.2  l 0.13 ng 1}
set ota_slowp    {w 0.3  l 1    ng 1}
set ota_slown    {w 0.3  l 0.13 ng 1}
set ota_holdcap  {14 14}
set ota_cmtail   {w 52   l 1    ng 26}
set ota_cmsense  {w 8    l 0.25 ng 2}
set ota_cmref    {w 8    l 0.5  ng 2}
set ota_refsrc   {w 8    l 1    ng 4}
set ota_refres   {w 1    l 38}
set ota_refcap   {20 20}
set ota_cmswitch {w 1    l 0.13 ng 1}
set ota_cmcap    {5.16 5.16}
set ota_short    {w 10   l 0.13 ng 4}
set ota_driver   {w 30   l 0.2  ng 6}
set ota_outcas   {w 30   l 0.2  ng 6}
set ota_outsrc   {w 50   l 0.5  ng 25}
set ota_biasn    {w 10   l 1    ng 10}
set ota_biasp    {w 10   l 0.5  ng 5}
set ota_biascap  {25.8 25.8}
set ota_zero     {w 1    l 2.8}
set ota_miller   {8.5 8.5}
set ota_cassrc   {w 8    l 1    ng 4}
set ota_casres   {w 2    l 77}
set ota_casdiode {w 2.4  l 0.2  ng 1}
set ota_cascap   {26 26}

# Input pair and tail
set pair [concat [share $ota_pair 4] lean 1]
set tail [share $ota_tail 2]
block bedsa_ota_in [subst {
    XMIPA pmos {$pair} {D1P VIP TAIL TAIL}
    XMIMA pmos {$pair} {D1M VIM TAIL TAIL}
    XMIMB pmos {$pair} {D1M VIM TAIL TAIL}
    XMIPB pmos {$pair} {D1P VIP TAIL TAIL}
    XMTA  pmos {$tail} {TAIL VBP VDD VDD}
}] [subst {
    XMIMC pmos {$pair} {D1M VIM TAIL TAIL}
    XMIPC pmos {$pair} {D1P VIP TAIL TAIL}
    XMIPD pmos {$pair} {D1P VIP TAIL TAIL}
    XMIMD pmos {$pair} {D1M VIM TAIL TAIL}
    XMTB  pmos {$tail} {TAIL VBP VDD VDD}
}] {} {VIP VIM D1P D1M VBP VDD VDD} {VDD}

# Common-mode feedback pair, its tail and the CMC reset switch. The switch sits
# here rather than with the bias so that CMC stays short and off the P1 line,
# whose falling edge would otherwise kick the stored common mode.
set cmref  [share $ota_cmref 2]
set cmtail [share $ota_cmtail 2]
block bedsa_ota_cm [subst {
    XMRPA pmos {$cmref}       {D1P VREF TC TC}
    XMRMA pmos {$cmref}       {D1M VREF TC TC}
    XMCS  pmos {$ota_cmsense} {VSS CMC TC TC}
    XMRMB pmos {$cmref}       {D1M VREF TC TC}
    XMRPB pmos {$cmref}       {D1P VREF TC TC}
}] [subst {
    XSCM  nmos {$ota_cmswitch} {CMC P1 VREF VSS}
    XMTCA pmos {$cmtail}      {TC VBP VDD VDD}
    XMTCB pmos {$cmtail}      {TC VBP VDD VDD}
}] {} {D1P D1M VREF CMC P1 VBP VDD VSS}

# Cascodes, auto-zeroed loads and their hold capacitors
set cascode [share $ota_cascode 2]
set load    [share $ota_load 2]
block bedsa_ota_load [subst {
    XMKPA nmos {$cascode}  {D1P VCAS NP VSS}
    XMKMA nmos {$cascode}  {D1M VCAS NM VSS}
    XMKMB nmos {$cascode}  {D1M VCAS NM VSS}
    XMKPB nmos {$cascode}  {D1P VCAS NP VSS}
}] [subst {
    XMPD  pmos {$ota_slowp} {P1BD P1 VDD VDD}
    XMND  nmos {$ota_slown} {P1BD P1 VSS VSS}
    XSDP  nmos {$ota_dummy} {GP P1BD GP VSS}
    XSLP  nmos {$ota_hold}  {GP P1H D1P VSS}
    XSLM  nmos {$ota_hold}  {GM P1H D1M VSS}
    XSDM  nmos {$ota_dummy} {GM P1BD GM VSS}
    XMLPA nmos {$load}     {NP GP VSS VSS}
    XMLMA nmos {$load}     {NM GM VSS VSS}
    XMLMB nmos {$load}     {NM GM VSS VSS}
    XMLPB nmos {$load}     {NP GP VSS VSS}
}] [subst {
    XCHP {$ota_holdcap} {GP VSS}
    XCHM {$ota_holdcap} {GM VSS}
    XCVC {$ota_cascap}  {VCAS VSS}
}] {D1P D1M VCAS P1H P1 VDD VSS VSS} {VSS}

# Second stage, Miller compensation and common-mode sense capacitors
set outsrc [share $ota_outsrc 2]
set driver [share $ota_driver 2]
set outcas [share $ota_outcas 2]
block bedsa_ota_out [subst {
    XMOPA pmos {$outsrc} {VOP VBPL VDD VDD}
    XMOMA pmos {$outsrc} {VOM VBPL VDD VDD}
    XMOMB pmos {$outsrc} {VOM VBPL VDD VDD}
    XMOPB pmos {$outsrc} {VOP VBPL VDD VDD}
}] [subst {
    XSC2  nmos {$ota_short} {C2P P1 C2M VSS}
    XRZP  rppd {$ota_zero}  {D1P ZP}
    XRZM  rppd {$ota_zero}  {D1M ZM}
    XMDPA nmos {$driver}    {C2P D1P VSS VSS}
    XMDMA nmos {$driver}    {C2M D1M VSS VSS}
    XMDMB nmos {$driver}    {C2M D1M VSS VSS}
    XMDPB nmos {$driver}    {C2P D1P VSS VSS}
    XMCPA nmos {$outcas}    {VOP VCAS C2P VSS}
    XMCMA nmos {$outcas}    {VOM VCAS C2M VSS}
    XMCMB nmos {$outcas}    {VOM VCAS C2M VSS}
    XMCPB nmos {$outcas}    {VOP VCAS C2P VSS}
}] [subst {
    XCCP  {$ota_miller} {ZP VOP}
    XCCM  {$ota_miller} {ZM VOM}
    XCCMP {$ota_cmcap}  {CMC VOP}
    XCCMM {$ota_cmcap}  {CMC VOM}
}] {VOP VOM D1P D1M VBPL VCAS CMC P1 VDD VDD VDD VSS VSS VSS} {VDD VSS}

# Bias: output-stage mirror, references for the common mode and the cascodes
set refres [segment $ota_refres 4]
set casres [segment $ota_casres 7]
block bedsa_ota_bias [subst {
    XMPL  pmos {$ota_biasp}    {VBPL VBPL VDD VDD}
    XMVR  pmos {$ota_refsrc}   {VREF VBP VDD VDD}
    XMVC  pmos {$ota_cassrc}   {VCAS VBP VDD VDD}
    XRVR1 rppd {$refres}       {VREF RV1}
    XRVR2 rppd {$refres}       {RV1 RV2}
    XRVR3 rppd {$refres}       {RV2 RV3}
    XRVR4 rppd {$refres}       {RV3 VSS}
    XRVC1 rppd {$casres}       {VCAS RC1}
    XRVC2 rppd {$casres}       {RC1 RC2}
    XRVC3 rppd {$casres}       {RC2 RC3}
    XRVC4 rppd {$casres}       {RC3 RC4}
    XRVC5 rppd {$casres}       {RC4 RC5}
    XRVC6 rppd {$casres}       {RC5 RC6}
    XRVC7 rppd {$casres}       {RC6 NB}
    XMVD  nmos {$ota_casdiode} {NB NB VSS VSS}
    XMNL  nmos {$ota_biasn}    {VBPL VBN VSS VSS}
}] {} [subst {
    XCVR  {$ota_refcap}  {VREF VSS}
    XCPL  {$ota_biascap} {VDD VBPL}
}] {VBPL VBN VBP VREF VCAS VDD VSS}

# ==============================================================================
# MDAC core (cell bedsa_mdac)
# ==============================================================================
# The array keeps its own coordinates. The sampling bottom plates run on west
# into channel A, with their switches and input bootstraps in the rows on
# either side (AN, AS) and the boosters of those switches one row further out
# (B, C). The outputs, top plates and summing nodes leave east into channel E,
# with the summing-node switches and the OTA in the rows EN, ES and C. Phi1 has
# two boosters: xbp1 under the array for the OTA's hold switches (P1H) and
# xbp1r east of the input pair for the output resets (P1R), because one booster
# could not lift the drawn line far enough at the slow corners. Every
# cell lands on a channel through Metal5 stubs from its port tracks. Channel C
# runs under the array, and Metal5 spines at the west and east ends join the
# nets that use more than one channel.

set ports {
    VDD VSS VINP VINN VCM V03 T6 T10 VBN VBP VOP VOM
    P1E P1 P1B INA INAB IN2 IN2B IN4 IN4B VCMA VCMAB VCM2 VCM2B VCM4 VCM4B
    TS2 TS4 TH2 TH4 D4H D4HB D4L D4LB D2H D2HB D2L D2LB D1H D1HB D1L D1LB D1B D1BB
}

# Rows: first edge (um), direction, cells in order from that edge. Each cell
# gives its nets and, for each port, the channel its stub lands on ("-" for a
# core port used once, which is labelled on its stub).
set rowplan {
    AN -17.0 west {
        xd4h      bedsa_bswpair   {D4HH B4P B4M T10 T6 VSS}        {B A A A A A}
        xin4_p    bedsa_bootsw    {VINP B4P IN4 IN4B VDD VSS}      {A A A A A A}
        xd2h      bedsa_bswpair   {D2HH B2P B2M T10 T6 VSS}        {B A A A A A}
        xin2_p    bedsa_bootsw    {VINP B2P IN2 IN2B VDD VSS}      {A A A A A A}
        xd1h      bedsa_bswpair   {D1HH B1AP B1AM T10 T6 VSS}      {B A A A A A}
        xvca      bedsa_bswpair   {VCMAH B1AP B1AM VCM VCM VSS}    {B A A A A A}
        xina_p    bedsa_bootsw    {VINP B1AP INA INAB VDD VSS}     {A A A A A A}
        xvcb      bedsa_bswpair   {VCMAH B1BM B1BP VCM VCM VSS}    {B A A A A A}
        xd1b      bedsa_bswpair   {D1BH B1BP B1BM T10 T6 VSS}      {B A A A A A}
        xinb_p    bedsa_bootsw    {VINP B1BP INA INAB VDD VSS}     {A A A A A A}
    }
    AS -17.0 west {
        xvc4      bedsa_bswpair   {VCM4H B4P B4M VCM VCM VSS}      {C A A A A A}
        xd4l      bedsa_bswpair   {D4LH B4M B4P T10 T6 VSS}        {C A A A A A}
        xin4_m    bedsa_bootsw    {VINN B4M IN4 IN4B VDD VSS}      {A A A A A A}
        xvc2      bedsa_bswpair   {VCM2H B2P B2M VCM VCM VSS}      {C A A A A A}
        xd2l      bedsa_bswpair   {D2LH B2M B2P T10 T6 VSS}        {C A A A A A}
        xin2_m    bedsa_bootsw    {VINN B2M IN2 IN2B VDD VSS}      {A A A A A A}
        xd1l      bedsa_bswpair   {D1LH B1AM B1AP T10 T6 VSS}      {C A A A A A}
        xina_m    bedsa_bootsw    {VINN B1AM INA INAB VDD VSS}     {A A A A A A}
        xinb_m    bedsa_bootsw    {VINN B1BM INA INAB VDD VSS}     {A A A A A A}
    }
    B -17.0 west {
        xbd4h     bedsa_boost     {D4H D4HB D4HH VCM VDD VSS}      {- - B B B B}
        xbd2h     bedsa_boost     {D2H D2HB D2HH VCM VDD VSS}      {- - B B B B}
        xbd1h     bedsa_boost     {D1H D1HB D1HH VCM VDD VSS}      {- - B B B B}
        xbvcma    bedsa_boost     {VCMA VCMAB VCMAH VCM VDD VSS}   {- - B B B B}
        xbd1b     bedsa_boost     {D1B D1BB D1BH VCM VDD VSS}      {- - B B B B}
    }
    C -17.0 west {
        xbvcm4    bedsa_boost     {VCM4 VCM4B VCM4H VCM VDD VSS}   {- - C C C C}
        xbd4l     bedsa_boost     {D4L D4LB D4LH VCM VDD VSS}      {- - C C C C}
        xbvcm2    bedsa_boost     {VCM2 VCM2B VCM2H VCM VDD VSS}   {- - C C C C}
        xbd2l     bedsa_boost     {D2L D2LB D2LH VCM VDD VSS}      {- - C C C C}
        xbd1l     bedsa_boost     {D1L D1LB D1LH VCM VDD VSS}      {- - C C C C}
    }
    EN 98.5 east {
        xrx_p     bedsa_nsw       {XP V03 P1E VSS}                 {E E E E}
        xrx_m     bedsa_nsw       {XM V03 P1E VSS}                 {E E E E}
        xts2_p    bedsa_nsw       {T2P XP TS2 VSS}                 {E E E E}
        xts2_m    bedsa_nsw       {T2M XM TS2 VSS}                 {E E E E}
        xts4_p    bedsa_nsw       {T4P XP TS4 VSS}                 {E E E E}
        xts4_m    bedsa_nsw       {T4M XM TS4 VSS}                 {E E E E}
        xota_in   bedsa_ota_in    {XM XP D1P D1M VBP VDD VDD}      {E E E E E E E}
        xbp1r     bedsa_boost     {P1 P1B P1R VCM VDD VSS}         {E E E E E E}
    }
    ES 98.5 east {
        xth2_p    bedsa_nsw       {T2P V03 TH2 VSS}                {E E E E}
        xth2_m    bedsa_nsw       {T2M V03 TH2 VSS}                {E E E E}
        xth4_p    bedsa_nsw       {T4P V03 TH4 VSS}                {E E E E}
        xth4_m    bedsa_nsw       {T4M V03 TH4 VSS}                {E E E E}
        xro_p     bedsa_bsw       {VOP VCM P1R VSS}                {E C E C}
        xro_d     bedsa_bsw       {VOP VOM P1R VSS}                {E E E C}
        xro_m     bedsa_bsw       {VOM VCM P1R VSS}                {E C E C}
        xota_out  bedsa_ota_out   {VOP VOM D1P D1M VBPL VCAS CMC P1 VDD VDD VDD VSS VSS VSS}
                                  {E E E E C E C C C C C C C C}
    }
    EC -16.0 east {
        xota_bias bedsa_ota_bias  {VBPL VBN VBP VREF VCAS VDD VSS}
                                  {C - C C C C C}
        xbp1      bedsa_boost     {P1 P1B P1H VCM VDD VSS}         {C C C C C C}
        xota_cm   bedsa_ota_cm    {D1P D1M VREF CMC P1 VBP VDD VSS} {C C C C C C C C}
        xota_load bedsa_ota_load  {D1P D1M VCAS P1H P1 VDD VSS VSS} {C C C C C C C C}
    }
}

# Stubs sit on a 1.2 um grid, offset by half of it in the rows on the other
# side of each channel, so that stubs from both sides never meet
set parity {AN 0.0 AS 0.6 B 0.6 C 0.0 EN 0.0 ES 0.6 EC 0.0}

# Rows north and south of their channels
set rowside {AN north AS south B north C south EN north ES south EC south}

# Channel lines (um): signal lines 0.4 wide at 1.0, supply lines 1.2 wide
set linewidth   0.4
set linepitch   1.0
set supplywidth 1.2
set supplies    {VDD VSS}
set cellgap     0.6

# Boosted gate lines, the Phi1 control and the first-stage outputs keep twice
# the usual space to their neighbours
set quiet {VCMAH VCM2H VCM4H D4HH D4LH D2HH D2LH D1HH D1LH D1BH P1H P1R P1 D1P D1M}

# ------------------------------------------------------------------------------
# Cell positions along the rows
# ------------------------------------------------------------------------------

set layout {}
foreach {row start direction cells} $rowplan {
    set x $start
    set offset [dict get $parity $row]
    foreach {name cell nets chans} $cells {
        lassign $rows($cell) w h tracks low leftedge
        if {$direction eq "west"} {
            set x [expr {floor(($x - $w - $offset) / $stubpitch) * $stubpitch + $offset}]
            lappend layout [list $name $cell $nets $chans $row $x]
            set x [expr {$x + $leftedge - $cellgap}]
        } else {
            set x [expr {ceil(($x - $leftedge - $offset) / $stubpitch) * $stubpitch + $offset}]
            lappend layout [list $name $cell $nets $chans $row $x]
            set x [expr {$x + $w + $cellgap}]
        }
    }
}

# Stubs: net, x, channel, cell; single-use ports are kept apart
set stubs {}
set single {}
set westend 1e9
set eastend -1e9
foreach item $layout {
    lassign $item name cell nets chans row x
    lassign $rows($cell) w h tracks low leftedge
    if {$row in {AN AS}} { set westend [expr {min($westend, $x + $leftedge)}] }
    if {$row in {EN ES}} { set eastend [expr {max($eastend, $x + $w)}] }
    foreach net $nets chan $chans track $tracks index [lsearch -all $nets *] {
        set sx [expr {$x + 0.4 + $stubpitch * $index}]
        if {$chan eq "-"} {
            lappend single [list $net $sx $name $track]
        } else {
            lappend stubs [list $net $sx $chan $name $track]
        }
    }
}

# ------------------------------------------------------------------------------
# Fixed lines from the array
# ------------------------------------------------------------------------------
# Channel A carries the sampling bottom-plate buses on at their own heights.
# Channel E takes the outputs, top plates and summing nodes at fixed heights:
# the outputs and top plates through Metal5 bridges over the top-plate risers,
# the summing nodes through via stacks down their TopMetal2 risers.

set fixed(A) {}
foreach net {B1AP B1AM B1BP B1BM B2P B2M B4P B4M} {
    dict set fixed(A) $net [expr {$busline($net) + $buswidth / 2.0}]
}
set fixed(E) {}
dict set fixed(E) VOM [expr {$busline(OM) + $buswidth / 2.0}]
dict set fixed(E) VOP [expr {$busline(OP) + $buswidth / 2.0}]
set y [expr {$busline(OP) - 0.8}]
foreach net {T4P T2P T2M T4M XP XM} {
    dict set fixed(E) $net $y
    set y [expr {$y - $linepitch - ($net eq "T4M" ? 1.0 : 0.0) - ($net eq "XP" ? 0.4 : 0.0)}]
}
set fixed(B) {}
set fixed(C) {}
set bridgeend 91.0

# The array's dummy ring is its VSS
lappend stubs [list VSS [expr {$ringwest + 0.5}] A array {}]

# ------------------------------------------------------------------------------
# Spines
# ------------------------------------------------------------------------------

set channelsof {}
foreach stub $stubs {
    lassign $stub net sx chan
    if {[dict exists $fixed($chan) $net]} continue
    dict lappend channelsof $net $chan
}
set spines {}
set westspine [expr {$westend - 2.0}]
set eastspine [expr {$eastend + 2.0}]
dict for {net chans} $channelsof {
    set chans [lsort -unique $chans]
    set westchans [lmap c $chans {expr {$c in {A B C} ? $c : [continue]}}]
    set eastchans [lmap c $chans {expr {$c in {E C} ? $c : [continue]}}]
    if {[llength $chans] < 2} continue
    set step [expr {$net in $supplies ? 2.4 : $stubpitch}]
    if {[llength $westchans] >= 2} {
        set westspine [expr {$westspine - $step + $stubpitch}]
        lappend spines $net west $westspine
        foreach chan $westchans { lappend stubs [list $net $westspine $chan spine {}] }
        set westspine [expr {$westspine - $stubpitch}]
    }
    if {"E" in $chans} {
        set eastspine [expr {$eastspine + $step - $stubpitch}]
        lappend spines $net east $eastspine
        foreach chan $eastchans { lappend stubs [list $net $eastspine $chan spine {}] }
        set eastspine [expr {$eastspine + $stubpitch}]
    }
}

# ------------------------------------------------------------------------------
# Channel lines
# ------------------------------------------------------------------------------

proc channellines {chan} {
    global stubs fixed supplies
    set spans {}
    foreach stub $stubs {
        lassign $stub net sx c
        if {$c ne $chan || [dict exists $fixed($chan) $net]} continue
        widen spans $net [expr {$sx - 0.5}] [expr {$sx + 0.5}]
    }
    set order {}
    dict for {net span} $spans { lappend order [list $net {*}$span] }
    set ends {}
    set lines {}
    foreach item [lsort -real -index 1 $order] {
        lassign $item net a b
        if {$net in $supplies} continue
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] > $a - 0.5} { incr index }
        if {$index == [llength $ends]} { lappend ends $b } else { lset ends $index $b }
        dict set lines $net $index
    }
    foreach net $supplies {
        if {[dict exists $spans $net]} {
            lappend ends 1e9
            dict set lines $net [expr {[llength $ends] - 1}]
        }
    }
    return [list $spans $lines [llength $ends]]
}

# Line heights from an edge, going up or down; returns the far edge
proc stacklines {chan edge direction} {
    global linepitch linewidth supplywidth supplies quiet lineinfo liney
    lassign $lineinfo($chan) spans lines count
    set y $edge
    for {set index 0} {$index < $count} {incr index} {
        set width $linewidth
        set gap [expr {$linepitch - $linewidth}]
        dict for {net line} $lines {
            if {$line != $index} continue
            if {$net in $supplies} { set width $supplywidth }
            if {$net in $quiet} { set gap [expr {2 * ($linepitch - $linewidth)}] }
        }
        set y [expr {$y + $direction * ($gap + $width / 2.0)}]
        set at($index) $y
        set y [expr {$y + $direction * ($width / 2.0 + $gap - $linepitch + $linewidth)}]
    }
    dict for {net line} $lines {
        set liney($chan,$net) $at($line)
    }
    return [expr {$y + $direction * 0.4}]
}

foreach chan {A B C E} {
    set lineinfo($chan) [channellines $chan]
    dict for {net y} $fixed($chan) { set liney($chan,$net) $y }
}

# ------------------------------------------------------------------------------
# Heights of rows and channels
# ------------------------------------------------------------------------------

proc rowheight {row} {
    global layout rows
    set high 0.0
    set low 0.0
    foreach item $layout {
        lassign $item name cell nets chans r
        if {$r ne $row} continue
        lassign $rows($cell) w h tracks l
        set high [expr {max($high, $h)}]
        set low  [expr {min($low, $l)}]
    }
    return [list $low $high]
}

# A and E from their fixed lines down
set abottom [stacklines A [expr {[dict get $fixed(A) B1AP] - $buswidth / 2.0 - 1.0}] -1]
set ebottom [stacklines E [expr {[dict get $fixed(E) XM] - $linewidth / 2.0}] -1]
set atop [expr {[dict get $fixed(A) B4M] + $buswidth / 2.0 + 0.8}]
set etop [expr {[dict get $fixed(E) VOM] + $buswidth / 2.0 + 0.8}]

# Rows north of a channel stand on it, rows south of it hang from it
lassign [rowheight AN] low high
set rowbase(AN) [expr {$atop + $cellgap - $low}]
lassign [rowheight EN] low high
set rowbase(EN) [expr {$etop + $cellgap - $low}]
lassign [rowheight AS] low high
set rowtop(AS) [expr {$abottom - $cellgap}]
lassign [rowheight ES] low high
set rowtop(ES) [expr {$ebottom - $cellgap}]

lassign [rowheight AN] low high
set btop [stacklines B [expr {$rowbase(AN) + $high + $cellgap}] 1]
lassign [rowheight B] low high
set rowbase(B) [expr {$btop + $cellgap - $low}]

set arraybottom [expr {$ringsouth - $tie}]
set lowest $arraybottom
foreach row {AS ES} {
    lassign [rowheight $row] low high
    set lowest [expr {min($lowest, $rowtop($row) - $high + $low)}]
}
set cbottom [stacklines C [expr {$lowest - $cellgap}] -1]
set rowtop(C)  [expr {$cbottom - $cellgap}]
set rowtop(EC) $rowtop(C)

# Cell origins: standing rows by their lowest point, hanging rows by their top
foreach item $layout {
    lassign $item name cell nets chans row x
    lassign $rows($cell) w h tracks l
    if {[dict get $rowside $row] eq "north"} {
        set y $rowbase($row)
    } else {
        set y [expr {$rowtop($row) - $h}]
    }
    set origin($name) [list $x $y]
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

load bedsa_mdac
set current bedsa_mdac
box values 0 0 0 0
getcell bedsa_caparray child 0 0
identify array

foreach item $layout {
    lassign $item name cell nets chans row x
    lassign $origin($name) x y
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    identify $name
}

# Lines
foreach chan {A B C E} {
    lassign $lineinfo($chan) spans lines
    dict for {net span} $spans {
        lassign $span a b
        set y $liney($chan,$net)
        set width [expr {$net in $supplies ? $supplywidth : $linewidth}]
        rect m4 $a [expr {$y - $width / 2.0}] $b [expr {$y + $width / 2.0}]
    }
}

# Bottom-plate buses on west to their last stub, thinner than in the array and
# every other one on Metal3, which keeps their coupling down
set lowbuses {B1AM B1BM B2M B4M}
foreach net [dict keys $fixed(A)] {
    set end $buswest
    foreach stub $stubs {
        lassign $stub n sx c
        if {$n eq $net && $c eq "A"} { set end [expr {min($end, $sx - 0.5)}] }
    }
    set y [dict get $fixed(A) $net]
    if {$net in $lowbuses} {
        rect m3 $end [expr {$y - $linewidth / 2.0}] [expr {$buswest + 0.4}] [expr {$y + $linewidth / 2.0}]
        via3at [expr {$buswest + 0.2}] $y
    } else {
        rect m4 $end [expr {$y - $linewidth / 2.0}] $buswest [expr {$y + $linewidth / 2.0}]
    }
}

# Channel E fixed lines from the bridges east to their last stub
foreach net [dict keys $fixed(E)] {
    set east $bridgeend
    foreach stub $stubs {
        lassign $stub n sx c
        if {$n eq $net && $c eq "E"} { set east [expr {max($east, $sx + 0.5)}] }
    }
    set y [dict get $fixed(E) $net]
    set width [expr {$net in {VOP VOM} ? $buswidth : $linewidth}]
    set start [expr {$net in {XP XM} ? [lindex [set [string tolower $net]east] 0] : $bridgeend - 0.4}]
    rect m4 $start [expr {$y - $width / 2.0}] $east [expr {$y + $width / 2.0}]
}

# Output bridges over the top-plate risers
foreach {net bus} {VOP OP VOM OM} {
    set y [dict get $fixed(E) $net]
    rect m5 [expr {$outeast - 0.6}] [expr {$y - 0.15}] $bridgeend [expr {$y + 0.15}]
    via4at [expr {$outeast - 0.3}] $y
    via4at [expr {$bridgeend - 0.2}] $y
}
foreach net $tops {
    set y [dict get $fixed(E) $net]
    set x [expr {$busend($net) + $buswidth / 2.0}]
    rect m5 [expr {$x - 0.15}] [expr {$y - 0.15}] $bridgeend [expr {$y + 0.15}]
    via4at $x $y
    via4at [expr {$bridgeend - 0.2}] $y
}

# Summing nodes down their risers
foreach net {XP XM} {
    lassign [set [string tolower $net]east] left right
    set x [expr {($left + $right) / 2.0}]
    set y [dict get $fixed(E) $net]
    rect m6   [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect m5   [expr {$x - 0.5}] [expr {$y - 0.35}] [expr {$x + 0.5}] [expr {$y + 0.35}]
    via4at $x $y
}

# Stubs
foreach stub $stubs {
    lassign $stub net sx chan name track
    set ly $liney($chan,$net)
    if {$name eq "spine"} continue
    if {$name eq "array"} {
        via4at $sx $ly
        continue
    }
    lassign $origin($name) x y
    set ty [expr {$y + $track}]
    rect m5 [expr {$sx - 0.1}] [expr {min($ty, $ly)}] [expr {$sx + 0.1}] [expr {max($ty, $ly)}]
    foreach y [list $ty $ly] {
        rect m5 [expr {$sx - 0.15}] [expr {$y - 0.2}] [expr {$sx + 0.15}] [expr {$y + 0.2}]
        via4at $sx $y
    }
    if {$chan eq "A" && $net in $lowbuses} {
        rect m4 [expr {$sx - 0.15}] [expr {$ly - 0.25}] [expr {$sx + 0.15}] [expr {$ly + 0.25}]
        via3at $sx $ly
    }
}

# Spines
foreach {net side sx} $spines {
    set ys {}
    set half [expr {$net in $supplies ? $supplywidth / 2.0 : 0.15}]
    foreach stub $stubs {
        lassign $stub n x chan name
        if {$n eq $net && $name eq "spine" && $x == $sx} {
            set y $liney($chan,$net)
            lappend ys $y
            if {$net in $supplies} {
                foreach dx {-0.25 0.25} {
                    foreach dy {-0.25 0.25} { via4at [expr {$sx + $dx}] [expr {$y + $dy}] }
                }
            } else {
                via4at $sx $y
            }
        }
    }
    set ys [lsort -real $ys]
    rect m5 [expr {$sx - $half}] [expr {[lindex $ys 0] - $half}] [expr {$sx + $half}] [expr {[lindex $ys end] + $half}]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# A port in a channel is labelled at the west end of its line, a port used
# once on a short Metal5 stub of its own.

set index 1
foreach net $ports {
    set done 0
    foreach chan {A E B C} {
        if {$done} break
        if {[info exists liney($chan,$net)]} {
            if {[dict exists $fixed($chan) $net]} {
                set a [expr {$chan eq "A" ? $buswest - 1.0 : $bridgeend}]
            } else {
                lassign [dict get [lindex $lineinfo($chan) 0] $net] a b
            }
            set y $liney($chan,$net)
            box values [um $a] [um [expr {$y - 0.15}]] [um [expr {$a + 0.4}]] [um [expr {$y + 0.15}]]
            set layer m4
            set done 1
        }
    }
    if {!$done} {
        foreach item $single {
            lassign $item n sx name track
            if {$n ne $net} continue
            lassign $origin($name) x y
            set ty [expr {$y + $track}]
            rect m5 [expr {$sx - 0.15}] [expr {$ty - 0.3}] [expr {$sx + 0.15}] [expr {$ty + 0.3}]
            via4at $sx $ty
            box values [um [expr {$sx - 0.15}]] [um [expr {$ty - 0.3}]] [um [expr {$sx + 0.15}]] [um [expr {$ty + 0.3}]]
            set layer m5
            set done 1
            break
        }
    }
    if {!$done} { error "port $net is not drawn" }
    label $net c $layer
    port make $index
    incr index
}

# ==============================================================================
# Output
# ==============================================================================

load bedsa_mdac
gds write $outdir/bedsa_mdac.gds
quit -noprompt
