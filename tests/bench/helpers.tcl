package require tcltest 2.5
namespace import ::tcltest::*

set test_dir [file dirname [file normalize [info script]]]
set project_root [file normalize [file join $test_dir .. ..]]
source [file join $project_root benches lib macro.tcl]

# Scratch folders
proc run_dir {name} {
    set dir [file join /tmp nelif_bench tests-[pid] $name]
    file delete -force $dir
    file mkdir $dir
    meas::spice_init $dir
    return $dir
}

proc clean_runs {} {
    file delete -force [file join /tmp nelif_bench tests-[pid]]
}

# The bench procedures read their run folder and supplies from here
proc bench_env {dir} {
    set ::bench::env [dict create dir $dir vdd 1.2 vddd 1.2]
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
