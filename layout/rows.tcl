namespace eval core {
    variable dry 1
    variable ox 0.0
    variable oy 0.0
    variable sy 1
    variable generated [dict create]
    variable top nelif_biquad

    # Track and stub geometry
    variable stub 0.2
    variable track 0.3
    variable pitch 0.8
    variable spine 0.3
    variable spinepitch 1.2
}

proc core::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc core::rect {layer x1 y1 x2 y2} {
    variable dry
    variable ox
    variable oy
    variable sy
    if {$dry} return
    set gx1 [snap [expr {$ox + min($x1, $x2)}]]
    set gx2 [snap [expr {$ox + max($x1, $x2)}]]
    set gy1 [snap [expr {$oy + $sy * $y1}]]
    set gy2 [snap [expr {$oy + $sy * $y2}]]
    if {$gy1 > $gy2} {
        lassign [list $gy1 $gy2] gy2 gy1
    }
    box values ${gx1}um ${gy1}um ${gx2}um ${gy2}um
    paint $layer
}

proc core::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# DEVICE CELLS
# Generator cells are made once for each parameter set. Magic's w is the
# width of one finger.
proc core::generate {device parameters} {
    variable generated
    variable top
    set key [list $device $parameters]
    if {[dict exists $generated $key]} {
        return [dict get $generated $key]
    }
    set values [magic::gencell_defaults $device sg13g2 $parameters]
    set values [sg13g2::${device}_check $values]
    set cell [magic::gencell_makecell sg13g2::$device {*}$values]
    load $top
    dict set generated $key $cell
    return $cell
}

proc core::place {cell x y} {
    variable dry
    variable ox
    variable oy
    variable sy
    if {$dry} return
    set gx [snap [expr {$ox + $x}]]
    set gy [snap [expr {$oy + $sy * $y}]]
    if {$sy > 0} {
        getcell $cell child 0 0 parent ${gx}um ${gy}um
    } else {
        getcell $cell v child 0 0 parent ${gx}um ${gy}um
    }
}

proc core::mos_shape {model wf l nf} {
    set fingerpitch [expr {$l + 0.38}]
    if {$model eq "sg13_lv_pmos"} {
        set halfwidth [expr {$nf * $fingerpitch / 2.0 + 0.97}]
        set halfheight [expr {$wf / 2.0 + 1.05}]
    } else {
        set halfwidth [expr {$nf * $fingerpitch / 2.0 + 0.69}]
        set halfheight [expr {$wf / 2.0 + 0.77}]
    }
    return [list $halfwidth $halfheight $fingerpitch]
}

# A MOS unit of nf fingers at (cx, cy). Strips alternate drain and source
# from the left; one via on the top gate bar serves all fingers. The bottom
# gate contacts are drawn too: without them the implant edge of the guard
# ring comes within 0.3 um of the gate (pSD.i, pSD.j).
proc core::mos {model wf l nf nets cx cy} {
    lassign $nets drain gate source bulk
    lassign [mos_shape $model $wf $l $nf] halfwidth halfheight fingerpitch
    set cell [generate $model [list w $wf l $l nf $nf m 1 guard 1 topc 1 botc 1 \
        conn_gates 1 viasrc 0 viadrn 0 viagate 0 full_metal 1]]
    place $cell $cx $cy

    set first [expr {$cx - $nf * $fingerpitch / 2.0}]
    set ysd $cy
    set terminals {}
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 == 0 ? $drain : $source}]
        lappend terminals [list $net [expr {$first + $k * $fingerpitch}] $ysd strip]
    }
    lappend terminals [list $gate [expr {$first + $fingerpitch / 2.0}] \
        [expr {$cy + $wf / 2.0 + 0.22}] gate]
    lappend terminals [list $bulk [expr {$first - 0.51}] $ysd ring]
    return $terminals
}

proc core::res_shape {nx l} {
    return [list [expr {$nx * 0.49 + 0.5}] [expr {$l / 2.0 + 1.17}]]
}

# nx parallel resistors of one cell at (cx, cy), heads joined on Metal2.
# The first node leaves from the top heads, the second from the bottom ones
# on a stub right of the bank, the substrate ring from its left side.
proc core::res_bank {model l nx nets cx cy} {
    lassign $nets first second bulk
    set cell [generate $model [list w 0.5 l $l m 1 nx $nx bar 0 guard 1]]
    place $cell $cx $cy
    set x0 [expr {$cx - ($nx - 1) * 0.49}]
    set xn [expr {$cx + ($nx - 1) * 0.49}]
    set ytop [expr {$cy + $l / 2.0 + 0.24}]
    set ybottom [expr {$cy - $l / 2.0 - 0.24}]
    rect metal2 [expr {$x0 - 0.18}] [expr {$ytop - 0.185}] [expr {$xn + 0.18}] [expr {$ytop + 0.185}]
    rect metal2 [expr {$x0 - 0.18}] [expr {$ybottom - 0.185}] [expr {$xn + 0.7}] [expr {$ybottom + 0.185}]
    return [list \
        [list $first $x0 $ytop metal2] \
        [list $second [expr {$xn + 0.6}] $ybottom metal2] \
        [list $bulk [expr {$x0 - 0.81}] $cy ring]]
}

# One long resistor as segments in series, joined head to head on Metal2,
# so that no part of the block is taller than the degeneration resistors.
proc core::res_chain {model l segments nets cx cy spacing} {
    lassign $nets first second bulk
    set length [snap [expr {$l / $segments}]]
    set last [snap [expr {$l - ($segments - 1) * $length}]]
    set ytop [expr {$cy + $length / 2.0 + 0.24}]
    set ybottom [expr {$cy - $length / 2.0 - 0.24}]
    set terminals {}
    for {set s 0} {$s < $segments} {incr s} {
        set x [expr {$cx + $s * $spacing}]
        set l_s [expr {$s == $segments - 1 ? $last : $length}]
        set cell [generate $model [list w 0.5 l $l_s m 1 nx 1 bar 0 guard 1]]
        place $cell $x $cy
        if {$s > 0} {
            set y [expr {$s % 2 == 1 ? $ybottom : $ytop}]
            rect metal2 [expr {$x - $spacing - 0.18}] [expr {$y - 0.185}] [expr {$x + 0.18}] [expr {$y + 0.185}]
        }
    }
    lappend terminals [list $first $cx $ytop metal2]
    lappend terminals [list $bulk [expr {$cx - 0.81}] $cy ring]
    set x [expr {$cx + ($segments - 1) * $spacing}]
    if {$segments % 2 == 0} {
        lappend terminals [list $second $x $ytop metal2]
    } else {
        rect metal2 [expr {$x - 0.18}] [expr {$ybottom - 0.185}] [expr {$x + 0.7}] [expr {$ybottom + 0.185}]
        lappend terminals [list $second [expr {$x + 0.6}] $ybottom metal2]
    }
    return $terminals
}

# ITEMS
# An item is one thing placed in a tier: {mos model wf l nf nets},
# {bank model l nx nets} or {chain model l segments nets}.
proc core::item_size {item} {
    switch -- [lindex $item 0] {
        mos {
            lassign $item kind model wf l nf
            lassign [mos_shape $model $wf $l $nf] halfwidth halfheight
            set gap [expr {$model eq "sg13_lv_pmos" ? 1.0 : 0.6}]
        }
        bank {
            lassign $item kind model l nx
            lassign [res_shape $nx $l] halfwidth halfheight
            set gap 0.6
        }
        chain {
            lassign $item kind model l segments
            lassign [res_shape 1 [expr {$l / $segments}]] halfwidth halfheight
            set halfwidth [expr {$halfwidth + ($segments - 1) * 2.6 / 2.0}]
            set gap 0.6
        }
    }
    return [list $halfwidth $halfheight $gap]
}

proc core::item_draw {item cx cy} {
    switch -- [lindex $item 0] {
        mos {
            lassign $item kind model wf l nf nets
            return [mos $model $wf $l $nf $nets $cx $cy]
        }
        bank {
            lassign $item kind model l nx nets
            return [res_bank $model $l $nx $nets $cx $cy]
        }
        chain {
            lassign $item kind model l segments nets
            set x0 [expr {$cx - ($segments - 1) * 2.6 / 2.0}]
            return [res_chain $model $l $segments $nets $x0 $cy 2.6]
        }
    }
}

# Metal1 pads under the stub vias: strips already enclose a via, the gate bar
# and the guard ring are narrower than Via1 with its enclosure.
proc core::terminal_via {kind x y} {
    switch -- $kind {
        strip {
            square via1 $x $y 0.1
        }
        gate {
            rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
            square via1 $x $y 0.1
        }
        ring {
            rect metal1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
            square via1 $x $y 0.1
        }
    }
}

proc core::split {item width} {
    lassign $item kind model wf l nf nets
    if {$kind ne "mos"} {
        return [list $item]
    }
    lassign [item_size $item] halfwidth
    set parts [expr {min($nf, int(ceil(2 * $halfwidth / $width)))}]
    set pieces {}
    for {set part 0} {$part < $parts} {incr part} {
        set fingers [expr {($nf * ($part + 1)) / $parts - ($nf * $part) / $parts}]
        lappend pieces [list mos $model $wf $l $fingers $nets]
    }
    return $pieces
}

# Each tier's items are wrapped into rows no wider than width, so that a
# block stays narrow along the channel it feeds. A MOS wider than the row is
# drawn as parallel parts.
proc core::wrap {tiers width} {
    set rows {}
    foreach tier $tiers {
        set row {}
        set used 0
        set pieces {}
        foreach item $tier {
            lappend pieces {*}[split $item $width]
        }
        foreach item $pieces {
            lassign [item_size $item] halfwidth halfheight gap
            set size [expr {2 * $halfwidth + $gap}]
            if {[llength $row] > 0 && $used + $size > $width} {
                lappend rows $row
                set row {}
                set used 0
            }
            lappend row $item
            set used [expr {$used + $size}]
        }
        if {[llength $row] > 0} {lappend rows $row}
    }
    return $rows
}

# The other side of a differential net (outp, inn, drain1, src2), or none.
# A track and its complement span the same length of their channel.
proc core::complement {net} {
    foreach {a b} {p n n p 1 2 2 1} {
        if {[regexp "^(.+)$a\$" $net -> stem]} {
            return $stem$b
        }
    }
    return ""
}

# BLOCK
# Each row of devices has a channel above it: every terminal rises on its own
# Metal2 stub to a Metal3 track of its net. Nets that reach more than one
# channel, and the block's ports, run on Metal4 spines at the block's left
# edge. tiers: lists of items, the bottom one first. Returns the width, the
# height and the spine x of every port.
proc core::block {tiers ports {width 0}} {
    if {$width > 0} {
        set tiers [wrap $tiers $width]
    }
    variable stub
    variable track
    variable pitch
    variable spine
    variable spinepitch

    # Nets of each tier, and nets that need a spine
    set tiernets {}
    set count [dict create]
    foreach tier $tiers {
        set nets {}
        foreach item $tier {
            foreach net [lindex $item end] {
                if {$net ni $nets} {lappend nets $net}
            }
        }
        lappend tiernets $nets
        foreach net $nets {dict incr count $net}
    }
    set spines {}
    foreach net $ports {
        lappend spines $net
    }
    dict for {net times} $count {
        if {$times > 1 && $net ni $spines} {lappend spines $net}
    }
    set spinex [dict create]
    set j 0
    foreach net $spines {
        dict set spinex $net [expr {0.6 + $j * $spinepitch}]
        incr j
    }
    set left [expr {1.2 + [llength $spines] * $spinepitch}]

    set ybase 0.5
    set width $left
    set spanlow [dict create]
    set spanhigh [dict create]
    foreach tier $tiers nets $tiernets {
        set tallest 0
        foreach item $tier {
            lassign [item_size $item] halfwidth halfheight
            set tallest [expr {max($tallest, 2 * $halfheight)}]
        }
        set tiertop [expr {$ybase + $tallest}]

        set x $left
        set terminals {}
        foreach item $tier {
            lassign [item_size $item] halfwidth halfheight gap
            set cx [expr {$x + $halfwidth}]
            set cy [expr {$tiertop - $halfheight}]
            lappend terminals {*}[item_draw $item [snap $cx] [snap $cy]]
            set x [expr {$x + 2 * $halfwidth + $gap}]
        }
        set width [expr {max($width, $x)}]

        # Channel
        set trackof [dict create]
        set j 0
        foreach net $nets {
            dict set trackof $net [expr {$tiertop + 1.2 + $j * $pitch}]
            incr j
        }
        set low [dict create]
        set high [dict create]
        foreach terminal $terminals {
            lassign $terminal net x y kind
            set ytrack [dict get $trackof $net]
            terminal_via $kind $x $y
            set ystart [expr {$kind eq "metal2" ? $y : $y - 0.145}]
            rect metal2 [expr {$x - $stub / 2}] $ystart [expr {$x + $stub / 2}] [expr {$ytrack + 0.145}]
            square via2 $x $ytrack 0.1
            if {![dict exists $low $net]} {
                dict set low $net $x
                dict set high $net $x
            }
            dict set low $net [expr {min([dict get $low $net], $x)}]
            dict set high $net [expr {max([dict get $high $net], $x)}]
        }
        dict for {net ytrack} $trackof {
            set x1 [dict get $low $net]
            set x2 [dict get $high $net]
            set other [complement $net]
            if {[dict exists $low $other]} {
                set x1 [expr {min($x1, [dict get $low $other])}]
                set x2 [expr {max($x2, [dict get $high $other])}]
            }
            if {[dict exists $spinex $net]} {
                set xs [dict get $spinex $net]
                set x1 [expr {min($x1, $xs)}]
                square via3 $xs $ytrack 0.1
                if {![dict exists $spanlow $net]} {
                    dict set spanlow $net $ytrack
                    dict set spanhigh $net $ytrack
                }
                dict set spanhigh $net $ytrack
            }
            rect metal3 [expr {$x1 - 0.2}] [expr {$ytrack - $track / 2}] [expr {$x2 + 0.2}] [expr {$ytrack + $track / 2}]
        }
        set ybase [expr {$tiertop + 1.2 + [llength $nets] * $pitch + 0.8}]
    }
    set height $ybase

    dict for {net xs} $spinex {
        if {![dict exists $spanlow $net]} {
            error "port $net of a block has no terminal"
        }
        set y1 [expr {[dict get $spanlow $net] - 0.2}]
        set y2 [expr {$net in $ports ? $height : [dict get $spanhigh $net] + 0.2}]
        rect metal4 [expr {$xs - $spine / 2}] $y1 [expr {$xs + $spine / 2}] $y2
    }
    set portx [dict create]
    foreach net $ports {
        dict set portx $net [dict get $spinex $net]
    }
    return [list $width $height $portx]
}
