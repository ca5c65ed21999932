namespace eval core {
    variable unitpitch 30.0
    variable lane 3.0
    variable rowpitch 32.0
}

proc core::mim_unit {size topnet bottomnet cx ypt xbottom xtop} {
    set cy [expr {$ypt - 0.6 - $size / 2.0}]
    set cell [generate cap_cmim [list w $size l $size]]
    place $cell $cx $cy

    rect metal5 [expr {$xbottom - 0.5}] [expr {$ypt - 0.3}] [expr {$xbottom + 0.5}] [expr {$ypt + 1.0}]
    square via4 $xbottom [expr {$ypt + 0.6}] 0.1

    rect metal6 [expr {$xtop - 0.9}] [expr {$cy + $size / 2.0 - 1.2}] [expr {$xtop + 0.9}] [expr {$ypt + 3.2}]
    rect metal5 [expr {$xtop - 0.6}] [expr {$ypt + 1.8}] [expr {$xtop + 0.6}] [expr {$ypt + 3.0}]
    square via5 $xtop [expr {$ypt + 2.4}] 0.31
    square via4 $xtop [expr {$ypt + 2.4}] 0.1
    return [list [list $topnet $xtop [expr {$ypt + 2.4}]] [list $bottomnet $xbottom [expr {$ypt + 0.6}]]]
}

# CAPACITOR ARRAYS
# Two rows of unit MIMs, the first next to the channel above the block. Each
# unit takes its bottom plate down from a Metal5 tab and its top plate from a
# TopMetal1 tab onto a Metal5 island, both onto Metal4 lines that rise to the
# block's top. Lines of the far row turn into a lane left of their column, so
# that no line runs under another unit's plates.
# rows: each a list of {size topnet bottomnet}
proc core::mim_block {rows} {
    variable unitpitch
    variable lane
    variable rowpitch
    variable spine
    if {[llength $rows] > 2} {
        error "a capacitor array has at most two rows"
    }
    set largest 0
    set columns 0
    foreach row $rows {
        set columns [expr {max($columns, [llength $row])}]
        foreach unit $row {
            set largest [expr {max($largest, [lindex $unit 0])}]
        }
    }
    set height [expr {4.5 + ([llength $rows] - 1) * $rowpitch + $largest + 1.2 + 1.0}]
    set width [expr {$columns * $unitpitch + $lane}]

    set portx [dict create]
    set r 0
    foreach row $rows {
        set ypt [expr {$height - 4.5 - $r * $rowpitch}]
        set c 0
        foreach unit $row {
            lassign $unit size topnet bottomnet
            set cx [expr {$lane + ($c + 0.5) * $unitpitch}]
            set terminals [mim_unit $size $topnet $bottomnet $cx $ypt [expr {$cx - 11}] [expr {$cx - 8}]]
            set lanex [list [expr {$cx - $unitpitch / 2 - 1.0}] [expr {$cx - $unitpitch / 2 - 2.0}]]
            foreach terminal $terminals x_lane $lanex {
                lassign $terminal net x y
                if {$r > 0} {
                    rect metal4 $x_lane [expr {$y - $spine / 2}] [expr {$x + 0.2}] [expr {$y + $spine / 2}]
                    set x $x_lane
                }
                rect metal4 [expr {$x - $spine / 2}] [expr {$y - 0.2}] [expr {$x + $spine / 2}] $height
                dict lappend portx $net $x
            }
            incr c
        }
        incr r
    }
    return [list $width $height $portx]
}
