source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# FORMS OF THE TOP

proc netlist_env {text} {
    set dir [run_dir forms]
    set path [file join $dir cells.spice]
    meas::write_text $path $text
    set ::bench::env [dict create dir $dir vdd 1.2 vddd 1.2 header [file join $dir header.spice] netlist $path]
}

test forms-1.1 {the search top keeps every instance but the filter, in order} -body {
    set lines [bench::subckt_lines [bench::top_without_filter] nelif_top]
    set names {}
    foreach words [lrange $lines 1 end-1] {
        lappend names [lindex $words 0]
    }
    set top [bench::subckt_lines [bench::read_spice nelif_top] nelif_top]
    set expected {}
    foreach words [lrange $top 1 end-1] {
        if {[lindex $words 0] ne "xfilter"} {
            lappend expected [lindex $words 0]
        }
    }
    list [expr {$names eq $expected}] [expr {"xfilter" in $names}] [expr {"xosc" in $names}]
} -result {1 0 1}

test forms-1.2 {a filter that is not the last instance is refused} -body {
    set text [bench::read_spice nelif_top]
    proc ::bench::read_spice {name} [list return [string map {"xfilter " "xfirst " "xosc " "xfilter "} $text]]
    bench::top_without_filter
} -cleanup {
    unset -nocomplain ::bench::env
    source [file join $project_root benches lib macro.tcl]
} -returnCodes error -match glob -result {*not the last instance*}

test forms-2.1 {a netlist that holds the biquad is not given the schematic too} -body {
    netlist_env ".subckt nelif_ota a b\n.ends\n.SUBCKT nelif_biquad in_ip in_in\n.ends nelif_biquad\n"
    bench::biquad_include
} -cleanup clean_runs -result {}

test forms-2.2 {a netlist without the biquad gets its schematic with the drawn nodes' loads} -body {
    netlist_env ".subckt nelif_biquad_open a b\n.ends\n* .subckt nelif_biquad x\n"
    set text [bench::biquad_include]
    set lines [bench::subckt_lines $text nelif_biquad]
    set loads 0
    foreach words $lines {
        if {[lindex $words 3] eq "cparasitic"} {
            incr loads
        }
    }
    list [lindex $lines end] [lindex $lines end-1] $loads
} -cleanup clean_runs -result {{.ends nelif_biquad} {xwest_vbn vbn vss cparasitic c=1308f} 13}

test forms-4.1 {an extracted core is accepted} -body {
    netlist_env "* The cells of bench tuned\n* nelif_biquad, extracted by the project\n* nelif_biquad\n.subckt nelif_biquad a b\n.ends\n"
    bench::require_extracted nelif_biquad
} -cleanup clean_runs -result {}

test forms-4.2 {a schematic core is refused} -body {
    netlist_env "* nelif_biquad\n.subckt nelif_biquad a b\n.ends\n"
    bench::require_extracted nelif_biquad
} -cleanup clean_runs -returnCodes error -result {bench: the netlist holds no extracted nelif_biquad, and the rows of this bench are bound to it}

test forms-4.3 {a missing core is refused} -body {
    netlist_env "* nelif_biquad, extracted by the project\n.subckt nelif_ota a b\n.ends\n"
    bench::require_extracted nelif_biquad
} -cleanup clean_runs -returnCodes error -match glob -result {bench: the netlist holds no extracted nelif_biquad*}

test forms-3.1 {an unknown form is refused} -body {
    netlist_env ""
    bench::head "title" drawn
} -cleanup clean_runs -returnCodes error -result {bench: unknown form "drawn" of the top}

cleanupTests
