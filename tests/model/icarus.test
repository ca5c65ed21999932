source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# BUILD
# The model and tune_ctrl with the self-test's top, compiled once

set build [run_dir icarus]
set sources [concat [lsort [glob [file join $project_root model *.sv]]] \
    [list [file join $project_root rtl tune_ctrl.sv] [file join $test_dir selftest_tb.sv]]]
exec iverilog -g2012 -Wall -o [file join $build selftest.vvp] {*}$sources

# Returns the exit status and the output of one run
proc run_model {args} {
    set status [catch {exec vvp -n [file join $::build selftest.vvp] {*}$args 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "vvp did not run: $output"
    }
    return [list $status $output]
}

# KNOWN TABLE
# Code 64 is listed (4 MHz, centre 2 MHz, f0 0.5 MHz, Q 0.7071, gain 2),
# code 96 lies between 64 and 127, where the oscillator doubles over 63
# codes, and code 127 has its centre at 4 MHz with a gain of 3.

lassign [run_model +nelif_table=[case model_table_known.txt]] known_status known_output
set measured [dict create]
foreach line [split $known_output \n] {
    switch -- [lindex $line 0] {
        osc {dict set measured osc[lindex $line 1] [lindex $line 2]}
        gain {dict set measured gain[lindex $line 1],[expr {round([lindex $line 2])}] [lindex $line 3]}
    }
}

test selftest-1.1 {the known table runs to its end} -body {
    list $known_status [lindex [split [string trim $known_output] \n] end]
} -result {0 end}

test selftest-1.2 {oscillator at a listed code} -body {
    dict get $measured osc64
} -match relative -result {4.0e6 1e-5}

test selftest-1.3 {oscillator at a code between rows, log-linear} -body {
    dict get $measured osc96
} -match relative -result [list [expr {4.0e6 * 2 ** (32.0 / 63.0)}] 1e-5]

test selftest-1.4 {wanted tone at the centre passes with the gain} -body {
    dict get $measured gain64,2000000
} -match relative -result {2.0 0.005}

test selftest-1.5 {tone at minus the centre is the image} -body {
    dict get $measured gain64,-2000000
} -match relative -result [list [expr {2.0 / hypot(1.0 - 64.0, -8.0 / 0.7071)}] 0.005]

test selftest-1.6 {centre and gain at code 127} -body {
    dict get $measured gain127,4000000
} -match relative -result {3.0 0.005}

# TABLES THAT STOP THE RUN

foreach {name file message} {
    no_code_0 model_table_no_code_0.txt {has no row for code 0}
    no_code_127 model_table_no_code_127.txt {has no row for code 127}
    descending model_table_descending.txt {line 5: code 64 does not follow code 72 in ascending order}
    garbled model_table_garbled.txt {line 4: '2.0.1e6' is not a number}
    fraction model_table_fraction_code.txt {line 4: code '64.5' is not an integer 0..127}
    short model_table_short_row.txt {line 4: too few fields, expected 6}
    no_header model_table_no_header.txt {line 2: expected the column names}
    negative model_table_negative.txt {line 4: '-0.7071' is not a positive value}
    empty model_table_empty.txt {has no line of column names}
} {
    test selftest-2.$name "a bad table stops the run: $name" -body {
        lassign [run_model +nelif_table=[case $file]] status output
        list $status [string match "*FATAL*nelif_table: *$message*" $output] [string match "*\nend*" $output]
    } -result {1 1 0}
}

test selftest-2.missing {a missing table stops the run} -body {
    lassign [run_model +nelif_table=[case model_table_none.txt]] status output
    list $status [string match "*FATAL*nelif_table: cannot open *model_table_none.txt*" $output]
} -result {1 1}

test selftest-2.no_plusarg {a run without a table stops} -body {
    lassign [run_model] status output
    list $status [string match "*FATAL*nelif_table: no table given (+nelif_table=PATH)*" $output]
} -result {1 1}

clean_runs
cleanupTests
