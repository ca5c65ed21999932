# CAPACITOR ARRAYS
# Rows of unit MIMs, the first row next to the channel above the block. Each
# unit takes its bottom plate down from a Metal5 tab and its top plate from a
# TopMetal1 tab onto a Metal5 island, both onto Metal4 lines that rise to the
# block's top. Units in farther rows use other line slots, so their lines pass
# under the nearer units without a via.

namespace eval core {
    variable unitpitch 28.5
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

# rows: list of rows, each a list of {size topnet bottomnet}
proc core::mim_block {rows} {
    variable unitpitch
    variable rowpitch
    variable spine
    set largest 0
    set columns 0
    foreach row $rows {
        set columns [expr {max($columns, [llength $row])}]
        foreach unit $row {
            set largest [expr {max($largest, [lindex $unit 0])}]
        }
    }
    set height [expr {4.5 + ([llength $rows] - 1) * $rowpitch + $largest + 1.2 + 1.0}]
    set width [expr {$columns * $unitpitch + 1.0}]

    set portx [dict create]
    set r 0
    foreach row $rows {
        set ypt [expr {$height - 4.5 - $r * $rowpitch}]
        set c 0
        foreach unit $row {
            lassign $unit size topnet bottomnet
            set cx [expr {0.5 + ($c + 0.5) * $unitpitch}]
            set xbottom [expr {$cx - 11 + 6 * $r}]
            set xtop [expr {$cx - 8 + 6 * $r}]
            foreach terminal [mim_unit $size $topnet $bottomnet $cx $ypt $xbottom $xtop] {
                lassign $terminal net x y
                rect metal4 [expr {$x - $spine / 2}] [expr {$y - 0.2}] [expr {$x + $spine / 2}] $height
                dict lappend portx $net $x
            }
            incr c
        }
        incr r
    }
    return [list $width $height $portx]
}
