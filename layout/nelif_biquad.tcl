set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
namespace eval netlist {}
source $here/netlist.tcl
source $here/rows.tcl
source $here/mim.tcl

# make layout names the output
if {[info exists env(NELIF_GDS)]} {
    set output $env(NELIF_GDS)
} else {
    set output $root/build/layout/nelif_biquad.raw.gds
}

# NETLISTS
# Sizes, finger counts and connections are read from the schematics, so a
# changed cell is drawn by the next build.
set subckts [dict create]
foreach name {nelif_ota nelif_cmd nelif_cmload nelif_biquad} {
    set subckts [dict merge $subckts [netlist::parse $root/spice/$name.sp]]
}

# TIERS OF EACH CELL
# Far from the channel first, items left to right; each tier is wrapped into
# rows of the block's width. A pair in braces is drawn as four groups of
# fingers, ABBA, around a common centroid.
set plans {
    nelif_ota {
        {xdeg}
        {xtail1 xreptail xtail2}
        {xrep1 xrepcas xrep2}
        {xcas1 {xin1 xin2} xcas2}
        {xload1 xrepload xload2}
    }
    nelif_cmd {
        {xsense1 xsense2}
        {xbleed1 xtail xbleed2}
        {xbleedcas1 {xdetect xref} xbleedcas2}
        {xtrim1 xdiode xtrim2}
    }
    nelif_cmload {
        {xload1 xload2}
    }
}
set blockwidth 40.0

# ROWS OF THE CORE
# I is drawn flipped above the shared channel, Q below it, block for block.
# The capacitors sit in the middle, next to the OTAs with the most fingers.
# Cap rows name the capacitor instances unit by unit, the row next to the
# channel first: each node's two floating pairs and two grounded units form
# a common-centroid block of two rows and three columns.
set rows {
    i {xgm1i xgmqi xgx1i caps_i xgx2i xgm2i xgm3i xcmli xcmdi}
    q {xgm1q xgmqq xgx1q caps_q xgx2q xgm2q xgm3q xcmlq xcmdq}
}
set capblocks {
    caps_i {
        {xg1ip xc1ia xc1ib xg2ip xc2ia xc2ib}
        {xc1ib xc1ia xg1in xc2ib xc2ia xg2in}
    }
    caps_q {
        {xg1qp xc1qa xc1qb xg2qp xc2qa xc2qb}
        {xc1qb xc1qa xg1qn xc2qb xc2qa xg2qn}
    }
}

# Global tracks from the bottom: Q nets next to the Q row, the supplies
# between the branches, I nets next to the I row. A vss shield on the far
# side of every pair gives its + and - tracks the same neighbours.
set channel {
    shield n1qp n1qn shield out_qp out_qn shield in_qp in_qn shield
    vss vcm vbn vcas vdd
    shield in_ip in_in shield out_ip out_in shield n1ip n1in shield
}
set channelpitch 1.2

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
    if {$ng < 2} {
        error "an interleaved pair needs two fingers a side"
    }
    set outer [expr {($ng + 1) / 2}]
    set inner [expr {$ng / 2}]
    return [list \
        [list mos $model $wf $l $outer $nodes] \
        [list mos $model $wf $l $inner $nodes2] \
        [list mos $model $wf $l $outer $nodes2] \
        [list mos $model $wf $l $inner $nodes]]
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
    global blockwidth
    lassign $plan kind tiers ports map
    lassign [core::block $tiers $ports $blockwidth] width height localx
    set portx [dict create]
    dict for {port x} $localx {
        dict lappend portx [dict get $map $port] $x
    }
    return [list $width $height $portx]
}

# DRAWING
load $core::top
set plans_of [dict create]
set ports_of [dict create]
set sizes [dict create]
set core::dry 1
dict for {branch names} $rows {
    foreach name $names {
        set plan [block_plan $name]
        dict set plans_of $name $plan
        lassign [block_draw $plan] width height portx
        dict set sizes $name [list $width $height]
        dict set ports_of $name $portx
    }
}

set globalnets {}
foreach net $channel {
    if {$net eq "shield"} continue
    if {![dict exists $uses $net] || ![global_net $net]} {
        error "channel net $net is not a net between blocks"
    }
    lappend globalnets $net
}
dict for {net count} $uses {
    if {[global_net $net] && $net ni $globalnets} {
        error "net $net between blocks has no channel track"
    }
}
set chanbottom 0.0
set trackstart 2.0
set tracky [dict create]
set shieldy {}
set j 0
foreach net $channel {
    set y [expr {$chanbottom + $trackstart + $j * $channelpitch}]
    if {$net eq "shield"} {
        lappend shieldy $y
    } else {
        dict set tracky $net $y
    }
    incr j
}
set chantop [expr {$chanbottom + 2 * $trackstart + ($j - 1) * $channelpitch}]

set core::dry 0
set spans [dict create]
# Block places. A Q block is moved by half a spine pitch where one of its
# spines would run into the channel beside its mirror image on another net
# (the cross-coupled inputs): I spines come down from the top to their track,
# Q spines up from the bottom, and the two would overlap.
proc spines_clash {iports qports} {
    global tracky
    dict for {inet ixs} $iports {
        dict for {qnet qxs} $qports {
            if {$inet eq $qnet} continue
            if {[dict get $tracky $qnet] < [dict get $tracky $inet]} continue
            foreach ix $ixs {
                foreach qx $qxs {
                    if {abs($ix - $qx) < 0.5} {return 1}
                }
            }
        }
    }
    return 0
}
set gap 3.0
set placex [dict create]
set x 0.0
foreach iname [dict get $rows i] qname [dict get $rows q] {
    if {[dict get $sizes $iname] ne [dict get $sizes $qname]} {
        error "blocks $iname and $qname differ, so I and Q are no mirror images"
    }
    dict set placex $iname $x
    set shift 0.0
    if {[spines_clash [dict get $ports_of $iname] [dict get $ports_of $qname]]} {
        set shift [expr {$core::spinepitch / 2}]
    }
    dict set placex $qname [expr {$x + $shift}]
    set x [expr {$x + [lindex [dict get $sizes $iname] 0] + $gap}]
}

dict for {branch names} $rows {
    foreach name $names {
        lassign [dict get $sizes $name] width height
        set x [dict get $placex $name]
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
    }
}

# Channel tracks, shields and port labels
# The shields and the vss track run the whole channel and meet Metal4
# straps at both ends.
set allx {}
dict for {net xs} $spans {
    lappend allx {*}$xs
}
set left [expr {[tcl::mathfunc::min {*}$allx] - 2.0}]
set right [expr {[tcl::mathfunc::max {*}$allx] + 2.0}]
dict for {net y} $tracky {
    if {![dict exists $spans $net]} {
        error "net $net reaches no block"
    }
    set xs [dict get $spans $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
    if {$net eq "vss"} {
        set x1 [expr {$left - 0.4}]
        set x2 [expr {$right + 0.4}]
    }
    core::rect metal3 $x1 [expr {$y - $core::track / 2}] $x2 [expr {$y + $core::track / 2}]
}
set strapy [concat $shieldy [list [dict get $tracky vss]]]
foreach y $shieldy {
    core::rect metal3 [expr {$left - 0.4}] [expr {$y - $core::track / 2}] [expr {$right + 0.4}] [expr {$y + $core::track / 2}]
}
foreach x [list $left $right] {
    core::rect metal4 [expr {$x - $core::spine / 2}] [expr {[tcl::mathfunc::min {*}$strapy] - 0.2}] \
        [expr {$x + $core::spine / 2}] [expr {[tcl::mathfunc::max {*}$strapy] + 0.2}]
    foreach y $strapy {
        core::square via3 $x $y 0.1
    }
}
set index 1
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
