# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/nelif_biquad.tcl
# Writes the GDS named by NELIF_GDS (default build/layout/nelif_biquad.raw.gds).

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
namespace eval netlist {}
source $here/netlist.tcl
source $here/rows.tcl
source $here/mim.tcl

if {[info exists env(NELIF_GDS)]} {
    set output $env(NELIF_GDS)
} else {
    set output $root/build/layout/nelif_biquad.raw.gds
}

# NETLISTS
set subckts [dict create]
foreach name {nelif_ota nelif_cmd nelif_cmload nelif_biquad} {
    set subckts [dict merge $subckts [netlist::parse $root/spice/$name.sp]]
}

# TIERS OF EACH CELL
# Bottom tier first, items left to right. A pair in braces is drawn as single
# fingers in ABBA order around a common centroid.
set plans {
    nelif_ota {
        {xreptail xtail1 xdeg xtail2}
        {xcas1 xrep1 {xin1 xin2} xrep2 xcas2 xrepcas}
        {xload1 xrepload xload2}
    }
    nelif_cmd {
        {xsense1 xtail xbleed1 xbleed2 xsense2}
        {xbleedcas1 {xdetect xref} xbleedcas2}
        {xtrim1 xdiode xtrim2}
    }
    nelif_cmload {
        {xload1 xload2}
    }
}

# ROWS OF THE CORE
# I is drawn flipped above the shared channel, Q below it, block for block.
# Cap rows name the capacitor instances unit by unit, the row next to the
# channel first.
set rows {
    i {xgm1i xgmqi xgm2i xgm3i xgx1i xgx2i xcmli xcmdi caps_i}
    q {xgm1q xgmqq xgm2q xgm3q xgx1q xgx2q xcmlq xcmdq caps_q}
}
set capblocks {
    caps_i {
        {xg1ip xc1ia xc1ib xc1ib xc1ia xg1in}
        {xg2ip xc2ia xc2ib xc2ib xc2ia xg2in}
    }
    caps_q {
        {xg1qp xc1qa xc1qb xc1qb xc1qa xg1qn}
        {xg2qp xc2qa xc2qb xc2qb xc2qa xg2qn}
    }
}

# Resistors longer than this are drawn as segments in series
set longest 125.0

# ITEMS FROM THE NETLIST
proc device_item {instance scope} {
    global longest
    set model [dict get $instance model]
    set nodes [dict get $instance nodes]
    set params [dict get $instance params]
    set name [dict get $instance name]
    switch -- $model {
        sg13_lv_nmos - sg13_lv_pmos {
            set w [netlist::value [dict get $params w] $scope]
            set l [netlist::value [dict get $params l] $scope]
            set ng [expr {int(round([netlist::value [dict get $params ng] $scope]))}]
            return [list mos $model [core::snap [expr {$w / $ng}]] $l $ng $nodes]
        }
        rppd - rhigh {
            set w [netlist::value [dict get $params w] $scope]
            set l [netlist::value [dict get $params l] $scope]
            set m 1
            if {[dict exists $params m]} {
                set m [expr {int(round([netlist::value [dict get $params m] $scope]))}]
            }
            if {abs($w - 0.5) > 1e-6} {
                error "$name: only w = 0.5 um resistors are drawn"
            }
            if {$l <= $longest} {
                return [list bank $model $l $m $nodes]
            }
            if {$m != 1} {
                error "$name: a long resistor with m > 1 is not drawn"
            }
            return [list chain $model $l [expr {int(ceil($l / $longest))}] $nodes]
        }
    }
    error "$name: no drawing for model $model"
}

proc interleaved {first second} {
    lassign $first kind model wf l ng nodes
    lassign $second kind2 model2 wf2 l2 ng2 nodes2
    if {$kind ne "mos" || $model ne $model2 || $wf != $wf2 || $l != $l2 || $ng != $ng2} {
        error "an interleaved pair must be two equal MOS devices"
    }
    set items {}
    for {set k 0} {$k < 2 * $ng} {incr k} {
        if {$k % 4 == 0 || $k % 4 == 3} {
            lappend items [list mos $model $wf $l 1 $nodes]
        } else {
            lappend items [list mos $model $wf $l 1 $nodes2]
        }
    }
    return $items
}

proc cell_tiers {cell scope} {
    global subckts plans
    set instances [dict get $subckts $cell instances]
    set names {}
    foreach instance $instances {
        lappend names [dict get $instance name]
    }
    set drawn {}
    set tiers {}
    foreach plan [dict get $plans $cell] {
        set items {}
        foreach entry $plan {
            if {[llength $entry] == 2} {
                set pair {}
                foreach name $entry {
                    lappend pair [device_item [netlist::instance $subckts $cell $name] $scope]
                    lappend drawn $name
                }
                lappend items {*}[interleaved {*}$pair]
            } else {
                lappend items [device_item [netlist::instance $subckts $cell $entry] $scope]
                lappend drawn $entry
            }
        }
        lappend tiers $items
    }
    foreach name $names {
        if {[llength [lsearch -all -exact $drawn $name]] != 1} {
            error "$cell: $name must be placed exactly once"
        }
    }
    return $tiers
}

# NETS OF THE CORE
set biquad [dict get $subckts nelif_biquad]
set biquadports [dict get $biquad ports]
set uses [dict create]
foreach instance [dict get $biquad instances] {
    foreach node [lsort -unique [dict get $instance nodes]] {
        dict incr uses $node
    }
}
proc global_net {net} {
    global uses biquadports
    return [expr {$net in $biquadports || [dict get $uses $net] > 1}]
}

# A block of the core: its drawing and the global net of each port spine
proc block_plan {name} {
    global subckts capblocks
    if {[dict exists $capblocks $name]} {
        set rows {}
        set left [dict create]
        foreach row [dict get $capblocks $name] {
            set units {}
            foreach instname $row {
                set instance [netlist::instance $subckts nelif_biquad $instname]
                set params [dict get $instance params]
                set size [netlist::value [dict get $params w] {}]
                if {abs($size - [netlist::value [dict get $params l] {}]) > 1e-6} {
                    error "$instname: unit MIMs are square"
                }
                if {![dict exists $left $instname]} {
                    set m 1
                    if {[dict exists $params m]} {set m [dict get $params m]}
                    dict set left $instname $m
                }
                dict incr left $instname -1
                lassign [dict get $instance nodes] topnet bottomnet
                lappend units [list [core::snap $size] $topnet $bottomnet]
            }
            lappend rows $units
        }
        dict for {instname count} $left {
            if {$count != 0} {
                error "$instname: the array draws [expr {$count < 0 ? "more" : "fewer"}] units than its m"
            }
        }
        return [list mim $rows]
    }
    set instance [netlist::instance $subckts nelif_biquad $name]
    set cell [dict get $instance model]
    set scope [dict merge [dict get $subckts $cell defaults] [dict get $instance params]]
    dict for {key value} $scope {
        dict set scope $key [netlist::value $value {}]
    }
    set ports {}
    set map [dict create]
    foreach port [dict get $subckts $cell ports] node [dict get $instance nodes] {
        if {[global_net $node]} {
            lappend ports $port
            dict set map $port $node
        }
    }
    return [list rows [cell_tiers $cell $scope] $ports $map]
}

proc block_draw {plan} {
    if {[lindex $plan 0] eq "mim"} {
        lassign [core::mim_block [lindex $plan 1]] width height portx
        return [list $width $height $portx]
    }
    lassign $plan kind tiers ports map
    lassign [core::block $tiers $ports] width height localx
    set portx [dict create]
    dict for {port x} $localx {
        dict lappend portx [dict get $map $port] $x
    }
    return [list $width $height $portx]
}

# DRAWING
load $core::top
set plans_of [dict create]
set sizes [dict create]
set core::dry 1
dict for {branch names} $rows {
    foreach name $names {
        set plan [block_plan $name]
        dict set plans_of $name $plan
        dict set sizes $name [lrange [block_draw $plan] 0 1]
    }
}

set globalnets {}
foreach net $biquadports {
    lappend globalnets $net
}
dict for {net count} $uses {
    if {[global_net $net] && $net ni $globalnets} {lappend globalnets $net}
}
set chanbottom 0.0
set trackstart 2.0
set tracky [dict create]
set j 0
foreach net $globalnets {
    dict set tracky $net [expr {$chanbottom + $trackstart + $j * $core::pitch}]
    incr j
}
set chantop [expr {$chanbottom + 2 * $trackstart + ($j - 1) * $core::pitch}]

set core::dry 0
set spans [dict create]
# Q is moved by half a spine pitch, so that a spine entering the channel from
# one side never overlaps its mirror image entering from the other.
set gap 3.0
dict for {branch names} $rows {
    set x [expr {$branch eq "i" ? 0.0 : $core::spinepitch / 2}]
    foreach name $names {
        lassign [dict get $sizes $name] width height
        set core::ox $x
        if {$branch eq "i"} {
            set core::sy -1
            set core::oy [expr {$chantop + $height}]
            set edge $chantop
        } else {
            set core::sy 1
            set core::oy [expr {$chanbottom - $height}]
            set edge $chanbottom
        }
        lassign [block_draw [dict get $plans_of $name]] width height portx

        # Spines into the channel
        set core::ox 0.0
        set core::oy 0.0
        set core::sy 1
        dict for {net xs} $portx {
            set y [dict get $tracky $net]
            foreach localx $xs {
                set gx [expr {$x + $localx}]
                set y1 [expr {$branch eq "i" ? $y - 0.2 : $edge}]
                set y2 [expr {$branch eq "i" ? $edge : $y + 0.2}]
                core::rect metal4 [expr {$gx - $core::spine / 2}] $y1 [expr {$gx + $core::spine / 2}] $y2
                core::square via3 $gx $y 0.1
                dict lappend spans $net $gx
            }
        }
        set x [expr {$x + $width + $gap}]
    }
}

# Channel tracks and port labels
set index 1
dict for {net y} $tracky {
    if {![dict exists $spans $net]} {
        error "net $net reaches no block"
    }
    set xs [dict get $spans $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
    core::rect metal3 $x1 [expr {$y - $core::track / 2}] $x2 [expr {$y + $core::track / 2}]
}
foreach net $biquadports {
    set y [dict get $tracky $net]
    set x1 [expr {[tcl::mathfunc::min {*}[dict get $spans $net]] - 0.4}]
    box values ${x1}um [expr {$y - 0.15}]um [expr {$x1 + 0.3}]um [expr {$y + 0.15}]um
    label $net c metal3
    port make $index
    incr index
}

file mkdir [file dirname $output]
gds write $output
puts "wrote $output"
quit -noprompt
