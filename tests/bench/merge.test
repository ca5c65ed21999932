source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project_root scripts merge_fingers.tcl]

# PARALLEL FINGERS

proc read_case {name} {
    set channel [open [file join $::project_root tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc devices {text} {
    set found {}
    foreach line [split $text \n] {
        if {[string match {X* sg13_lv_nmos *} $line]} {
            lappend found $line
        }
    }
    return $found
}

test merge-1.1 {three fingers, one reversed and one on a continuation line, become one device} -body {
    lindex [devices [merge::netlist [read_case fingers_extracted.spice]]] 0
} -result {X0 out inp src vss sg13_lv_nmos w=3e-06 l=1.5e-06 ng=3 ad=5.7e-13 as=8.7e-13 pd=4.14e-06 ps=6.74e-06 pre_layout=0}

test merge-1.2 {another gate or another length stays a device of its own} -body {
    set lines [devices [merge::netlist [read_case fingers_extracted.spice]]]
    list [llength $lines] [lsearch -inline -glob $lines {X3 *}] [lsearch -inline -glob $lines {X4 *}]
} -result {3 {X3 src vbn vss vss sg13_lv_nmos w=2e-06 l=3e-06 ng=1 ad=3.8e-13 as=6.8e-13 pd=2.38e-06 ps=4.68e-06 pre_layout=0} {X4 out inp src vss sg13_lv_nmos w=1e-06 l=5e-07 ng=1 ad=1.9e-13 as=1.9e-13 pd=1.38e-06 ps=1.38e-06 pre_layout=0}}

test merge-1.3 {resistors and capacitances pass through} -body {
    set text [merge::netlist [read_case fingers_extracted.spice]]
    list [regexp -line {^X5 src vss vss rppd l=0.12m w=0.5u$} $text] [regexp -line {^C0 out vss 1.5f$} $text]
} -result {1 1}

test merge-1.4 {whole width and areas are kept whatever the order} -body {
    set lines [split [read_case fingers_extracted.spice] \n]
    set shuffled [concat [lrange $lines 0 1] [lrange $lines 6 6] [lrange $lines 4 5] [lrange $lines 2 3] [lrange $lines 7 end]]
    lindex [devices [merge::netlist [join $shuffled \n]]] 1
} -match glob -result {X2 out inp src vss sg13_lv_nmos w=3e-06 l=1.5e-06 ng=3 ad=5.7e-13 as=8.7e-13 pd=4.14e-06 ps=6.74e-06 pre_layout=0}

test merge-2.1 {a garbled width fails} -body {
    merge::netlist ".subckt a d g s b\nX0 d g s b sg13_lv_nmos w=1x l=1u\n.ends\n"
} -returnCodes error -result {merge_fingers: X0 w "1x" is not a number}

test merge-2.2 {a device with no length fails} -body {
    merge::netlist ".subckt a d g s b\nX0 d g s b sg13_lv_nmos w=1u\n.ends\n"
} -returnCodes error -result {merge_fingers: X0 has no l}

test merge-2.3 {a netlist with no MOS device fails} -body {
    merge::netlist ".subckt a d g\nR1 d g 1k\n.ends\n"
} -returnCodes error -result {merge_fingers: no MOS device found inside a subcircuit}

test merge-2.4 {a subcircuit without .ends fails} -body {
    merge::netlist ".subckt a d g s b\nX0 d g s b sg13_lv_nmos w=1u l=1u\n"
} -returnCodes error -result {merge_fingers: a subcircuit has no .ends}

test merge-2.5 {a missing input fails and writes nothing} -body {
    set out [file join [run_dir merge] out.spice]
    list [catch {merge::main [list /nonexistent/in.spice $out]} message] $message [file exists $out]
} -cleanup clean_runs -result {1 {merge_fingers: no netlist /nonexistent/in.spice} 0}

cleanupTests
