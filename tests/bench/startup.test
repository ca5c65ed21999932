source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# DECK AROUND A STAND-IN MACRO

# The deck's own measurements run on a stand-in for the macro: ideal
# sources drive every net that the deck measures, with known settling.
# The three include lines of the upper levels give way to it.
set deck_path [file join $project_root benches startup.sp]

proc step {time value} {
    return "pwl(0 0 ${time}u 0 [expr {$time + 0.001}]u $value)"
}

proc clock_edges {start stop} {
    set points "0 0"
    for {set time $start} {$time < $stop - 1e-9} {set time [expr {$time + 0.25}]} {
        append points " ${time}u 0 [expr {$time + 0.001}]u 1.2 [expr {$time + 0.125}]u 1.2 [expr {$time + 0.126}]u 0"
    }
    return "pwl($points)"
}

proc stand_in {vcm node1_i node1_q node2_i node2_q osc} {
    return "
.subckt nelif_top in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn vcm iref
+ code0 code1 code2 code3 code4 code5 code6 osc vdd vss
vvcm vcm vss $vcm
vout_ip out_ip vss $node2_i
vout_in out_in vss $node2_i
vout_qp out_qp vss $node2_q
vout_qn out_qn vss $node2_q
vosc osc vss $osc
xfilter vss stand_in_filter
.ends nelif_top

.subckt stand_in_filter vss
vn1ip n1ip vss $node1_i
vn1in n1in vss $node1_i
vn1qp n1qp vss $node1_q
vn1qn n1qn vss $node1_q
.ends stand_in_filter
"
}

proc run_deck {name macro} {
    set channel [open $::deck_path]
    set lines [split [read $channel] \n]
    close $channel

    set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set text "[lindex $lines 0]\n.lib cornerMOSlv.lib mos_tt\n.include $cells\n"
    append text ".option seed=1 method=gear reltol=1e-4\n.param vdd=1.2\n.param vddd=1.2\n"
    set replaced 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include spice/nelif_(biquad|osc|top)\.sp$} $line]} {
            if {[incr replaced] == 1} {
                append text $macro
            }
        } else {
            append text $line\n
        }
    }
    if {$replaced != 3} {
        error "startup deck: $replaced of the three include lines of the upper levels found"
    }
    return [meas::spice_batch [run_dir $name] $text startup]
}

proc figures {text names} {
    set values {}
    foreach name $names {
        lappend values [format %.2f [meas::printed_value $text $name]]
    }
    return $values
}

set parts {vcm_settle_us node1_settle_us node2_settle_us osc_fifth_rise_us settle_us}

# WHICHEVER COMES LAST

test startup-1.1 {oscillator last: its fifth rising edge} -body {
    figures [run_deck osc_last [stand_in [step 2 0.7] [step 3 0.69] [step 3.5 0.69] \
        [step 4 0.68] [step 4 0.68] [clock_edges 6 15]]] $parts
} -result {2.00 3.50 4.00 7.00 7.00}

test startup-1.2 {node 2 of the Q branch last} -body {
    figures [run_deck node2_last [stand_in [step 2 0.7] [step 3 0.69] [step 3.5 0.69] \
        [step 4 0.68] [step 9 0.68] [clock_edges 6 15]]] $parts
} -result {2.00 3.50 9.00 7.00 9.00}

test startup-1.3 {vcm last} -body {
    figures [run_deck vcm_last [stand_in [step 8.5 0.7] [step 3 0.69] [step 3.5 0.69] \
        [step 4 0.68] [step 4 0.68] [clock_edges 6 15]]] $parts
} -result {8.50 3.50 4.00 7.00 8.50}

test startup-1.4 {node 1 of the I branch last} -body {
    figures [run_deck node1_last [stand_in [step 2 0.7] [step 9.5 0.69] [step 3.5 0.69] \
        [step 4 0.68] [step 4 0.68] [clock_edges 6 15]]] $parts
} -result {2.00 9.50 4.00 7.00 9.50}

test startup-1.5 {a 9 mV step stays inside the node band} -body {
    figures [run_deck small_step [stand_in [step 2 0.7] \
        "pwl(0 0 3u 0.681 9u 0.681 9.001u 0.69)" [step 3.5 0.69] \
        [step 4 0.68] [step 4 0.68] [clock_edges 6 15]]] $parts
} -result {2.00 3.50 4.00 7.00 7.00}

# NEVER SETTLED

test startup-2.1 {node 2 ringing to the end fails} -body {
    set text [run_deck ringing [stand_in [step 2 0.7] [step 3 0.69] [step 3.5 0.69] \
        "sin(0.68 0.02 3.7meg 4u)" [step 4 0.68] [clock_edges 6 15]]]
    list [figures $text settle_us] [string match "*common mode still leaves*" $text]
} -result {100.00 1}

test startup-2.2 {an oscillator that stops fails} -body {
    set text [run_deck stopped [stand_in [step 2 0.7] [step 3 0.69] [step 3.5 0.69] \
        [step 4 0.68] [step 4 0.68] [clock_edges 6 10]]]
    list [figures $text settle_us] [string match "*oscillator does not run*" $text]
} -result {100.00 1}

test startup-2.3 {fewer than five edges fail} -body {
    figures [run_deck late_start [stand_in [step 2 0.7] [step 3 0.69] [step 3.5 0.69] \
        [step 4 0.68] [step 4 0.68] [clock_edges 14.2 15]]] {osc_fifth_rise_us settle_us}
} -result {100.00 100.00}

test startup-2.4 {an oscillator that never starts fails} -body {
    figures [run_deck no_clock [stand_in [step 2 0.7] [step 3 0.69] [step 3.5 0.69] \
        [step 4 0.68] [step 4 0.68] "dc 0"]] {osc_fifth_rise_us settle_us}
} -result {100.00 100.00}

clean_runs
cleanupTests
