package require tcltest 2.5
namespace import ::tcltest::*

set test_dir [file dirname [file normalize [info script]]]
set project_root [file normalize [file join $test_dir .. ..]]
set case_dir [file join $project_root tests cases]
source [file join $project_root benches lib model.tcl]

# Scratch folders
proc run_dir {name} {
    set dir [file join /tmp nelif_model tests-[pid] $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

proc clean_runs {} {
    file delete -force [file join /tmp nelif_model tests-[pid]]
}

proc case {name} {
    return [file join $::case_dir $name]
}

# Matches against {value tolerance}
customMatch relative [list apply {{expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance * abs($value)}
}}]
customMatch absolute [list apply {{expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}}]
