source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# DECKS

set rc_deck {rc divider
v1 in 0 dc 1 pulse(0 1 0 1n 1n 1 2)
r1 in out 1k
c1 out 0 1u
r2 out 0 1k
.tran 10u 2m
.meas tran settled find v(out) at=1.9m
.meas tran half when v(out)=0.25 rise=1
.end
}

set session_deck {rc divider for a session
.param rtop=1k
v1 in 0 dc 1
r1 in out {rtop}
r2 out 0 1k
.end
}

# The kit draws its mismatch the same way, with agauss per instance at load
set mismatch_deck {rc divider with a drawn resistor
.option seed=7
.param scale=1
.param rdraw=agauss(1k, 100, 1)
v1 in 0 dc 1
r1 in out {rdraw*scale}
r2 out 0 1k
.end
}

proc with_env {name value script} {
    set saved [array get ::env $name]
    if {$value eq ""} {
        unset -nocomplain ::env($name)
    } else {
        set ::env($name) $value
    }
    try {
        uplevel 1 $script
    } finally {
        unset -nocomplain ::env($name)
        array set ::env $saved
    }
}

# START-UP FILE

test init-1.1 {start-up file lines} -body {
    set dir [run_dir init]
    set channel [open [meas::spice_init $dir] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    expr {$lines eq [list {set num_threads=1} {set ng_nomodcheck} {set norefvalue} \
        "osdi $osdi/psp103.osdi" "osdi $osdi/psp103_nqs.osdi" "osdi $osdi/r3_cmc.osdi" \
        "osdi $osdi/mosvar.osdi" "setcs sourcepath = ( \$sourcepath $models $project_root )"]}
} -result 1

test init-1.2 {project root does not follow the working folder} -body {
    set dir [run_dir init_cwd]
    set here [pwd]
    cd /
    try {
        set path [meas::spice_init $dir]
    } finally {
        cd $here
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    string match "* $project_root )*" $text
} -result 1

test init-1.3 {kit devices load through the start-up file} -body {
    set dir [run_dir init_kit]
    meas::spice_init $dir
    set log [meas::spice_batch $dir {kit nmos
.lib cornerMOSlv.lib mos_tt
vd d 0 0.6
vg g 0 0.6
xm d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.control
op
print -i(vd)
.endc
.end
} kit]
    set current [meas::printed_value $log -i(vd)]
    expr {$current > 1e-6 && $current < 1e-3}
} -result 1

test init-1.4 {project files found through sourcepath} -body {
    set dir [run_dir init_source]
    meas::spice_init $dir
    set log [meas::spice_batch $dir {include from the project
.include tests/cases/rc_cell.spice
v1 in 0 dc 1
x1 in out rc_cell
r2 out 0 1k
.control
op
print v(out)
.endc
.end
} include]
    meas::printed_value $log v(out)
} -match relative -result {0.5 1e-6}

test init-2.1 {PDK_ROOT unset} -body {
    with_env PDK_ROOT "" {
        meas::spice_init [run_dir init_unset]
    }
} -returnCodes error -result {spice_init: PDK_ROOT is not set}

test init-2.2 {PDK_ROOT without the kit} -body {
    with_env PDK_ROOT /tmp/nokit {
        meas::spice_init [run_dir init_nokit]
    }
} -returnCodes error -result {spice_init: no model folder /tmp/nokit/ihp-sg13g2/libs.tech/ngspice/models}

# BATCH RUNS

test batch-1.1 {measures from the log} -body {
    set dir [run_dir batch]
    meas::spice_init $dir
    set log [meas::spice_batch $dir $rc_deck rc]
    list [format %.4f [meas::printed_value $log settled]] \
        [format %.3e [meas::printed_value $log half]] \
        [file isfile [file join $dir rc.sp]] [file isfile [file join $dir rc.log]]
} -result {0.4888 3.466e-04 1 1}

test batch-2.1 {failed measure} -body {
    set dir [run_dir batch_meas]
    meas::spice_init $dir
    meas::spice_batch $dir [string map {v(out)=0.25 v(out)=0.75} $rc_deck] rc
} -returnCodes error -match glob -result {spice_batch: ngspice run rc failed (exit status 0, log *rc.log):*half when v(out)=0.75 rise=1 failed!*}

test batch-2.2 {missing include file} -body {
    set dir [run_dir batch_include]
    meas::spice_init $dir
    meas::spice_batch $dir "include error\n.include no_such_cell.spice\n$rc_deck" bad
} -returnCodes error -match glob -result {spice_batch: ngspice run bad failed*no_such_cell.spice*}

test batch-2.3 {deck without analysis exits non-zero} -body {
    set dir [run_dir batch_empty]
    meas::spice_init $dir
    meas::spice_batch $dir "nothing to run\nr1 a 0 1k\n.end\n" empty
} -returnCodes error -match glob -result {spice_batch: ngspice run empty failed (exit status 1,*}

test batch-2.4 {undefined parameter} -body {
    set dir [run_dir batch_param]
    meas::spice_init $dir
    meas::spice_batch $dir [string map {{r1 in out 1k} {r1 in out {rmissing}}} $rc_deck] param
} -returnCodes error -match glob -result {spice_batch: ngspice run param failed*rmissing*}

test batch-2.5 {no start-up file} -body {
    meas::spice_batch [run_dir batch_init] $rc_deck rc
} -returnCodes error -match glob -result {spice_batch: no .spiceinit in * (call meas::spice_init first)}

test batch-2.6 {run name with a path in it} -body {
    set dir [run_dir batch_name]
    meas::spice_init $dir
    meas::spice_batch $dir $rc_deck ../rc
} -returnCodes error -result {spice_batch: run name "../rc" must be letters, digits, '_', '.' or '-'}

test batch-3.1 {error lines} -body {
    meas::spice_errors "Note: fine\nError: no such vector x\nWarning: singular matrix:  check node a\ntimestep too small\nv(out) = 0.5"
} -result {{Error: no such vector x} {timestep too small}}

test batch-3.4 {a warning that ngspice recovers from is no error, an Error line is} -body {
    meas::spice_errors "Warning: Dynamic gmin stepping failed\nNote: Transient op finished successfully\nError: The operating point could not be simulated successfully."
} -result {{Error: The operating point could not be simulated successfully.}}

test batch-3.5 {a time reversal of picoseconds in the Icarus shim is no error, one of a microsecond is} -body {
    meas::spice_errors "Error: time reversal (5.681928e-06->5.681921802e-06) in Icarus Shim VPI!\nError: time reversal (6e-06->5e-06) in Icarus Shim VPI!"
} -result {{Error: time reversal (6e-06->5e-06) in Icarus Shim VPI!}}

test batch-3.2 {value printed twice} -body {
    meas::printed_value "v(out) = 1.0\nv(out) = 2.0" v(out)
} -returnCodes error -result {printed_value: ngspice printed v(out) 2 times}

test batch-3.3 {value not printed} -body {
    meas::printed_value "v(in) = 1.0" v(out)
} -returnCodes error -result {printed_value: ngspice printed no value for v(out)}

# SESSIONS

test session-1.1 {alterparam and reset inside one process} -body {
    set dir [run_dir session]
    meas::spice_init $dir
    set session [meas::spice_open $dir $session_deck divider]
    try {
        set first [meas::printed_value [meas::spice_cmd $session "op\nprint v(out)"] v(out)]
        meas::spice_cmd $session "alterparam rtop=3k\nreset"
        set second [meas::printed_value [meas::spice_cmd $session "op\nprint v(out)"] v(out)]
    } finally {
        meas::spice_close $session
    }
    list $first $second
} -result {0.5 0.25}

test session-1.3 {a measure named as expected to fail does not raise, and its miss shows} -body {
    set dir [run_dir session_may_fail]
    meas::spice_init $dir
    set session [meas::spice_open $dir $session_deck may_fail]
    try {
        meas::spice_cmd $session "op\ndc v1 0 1 0.5"
        set text [meas::spice_cmd $session "meas dc far when v(out)=5" {far}]
    } finally {
        meas::spice_close $session
    }
    regexp {far.*failed} $text
} -result 1

test session-1.4 {a measure not named fails the command} -body {
    set dir [run_dir session_may_fail_other]
    meas::spice_init $dir
    set session [meas::spice_open $dir $session_deck may_fail_other]
    try {
        meas::spice_cmd $session "op\ndc v1 0 1 0.5"
        meas::spice_cmd $session "meas dc near when v(out)=5\nmeas dc far when v(out)=6" {far}
    } finally {
        meas::spice_close $session
    }
} -returnCodes error -match glob -result {*near*}

test session-1.2 {drawn values are kept across alterparam and reset with a fixed seed} -body {
    set dir [run_dir session_draw]
    meas::spice_init $dir
    set session [meas::spice_open $dir $mismatch_deck draw]
    try {
        set first [meas::printed_value [meas::spice_cmd $session "op\nprint v(out)"] v(out)]
        meas::spice_cmd $session "alterparam scale=2\nreset\nop"
        set scaled [meas::printed_value [meas::spice_cmd $session "print v(out)"] v(out)]
        meas::spice_cmd $session "alterparam scale=1\nreset\nop"
        set again [meas::printed_value [meas::spice_cmd $session "print v(out)"] v(out)]
    } finally {
        meas::spice_close $session
    }
    set drawn [expr {1e3 * (1.0 / $first - 1.0)}]
    set drawn_scaled [expr {1e3 * (1.0 / $scaled - 1.0) / 2.0}]
    list [expr {$again == $first}] [expr {abs($drawn_scaled / $drawn - 1.0) < 1e-5}] \
        [expr {abs($drawn - 1e3) > 1.0}]
} -result {1 1 1}

test session-1.3 {each session has its own log} -body {
    set dir [run_dir session_log]
    meas::spice_init $dir
    set first [meas::spice_open $dir $session_deck one]
    set second [meas::spice_open $dir $session_deck two]
    meas::spice_cmd $first "op\nprint v(out)"
    meas::spice_close $first
    meas::spice_close $second
    set channel [open [file join $dir one.log] r]
    set text [read $channel]
    close $channel
    list [file isfile [file join $dir two.log]] [string match "*> print v(out)*v(out) = 5.000000e-01*" $text]
} -result {1 1}

test session-2.1 {error line from a command} -body {
    set dir [run_dir session_error]
    meas::spice_init $dir
    set session [meas::spice_open $dir $session_deck divider]
    try {
        meas::spice_cmd $session "op\nprint v(nothere)"
    } finally {
        meas::spice_close $session
    }
} -returnCodes error -match glob -result {spice_cmd: ngspice session * (divider) reported an error for "op; print v(nothere)":*vector nothere is not available*}

test session-2.2 {session still answers after an error} -body {
    set dir [run_dir session_recover]
    meas::spice_init $dir
    set session [meas::spice_open $dir $session_deck divider]
    try {
        catch {meas::spice_cmd $session "nosuchcommand"}
        meas::printed_value [meas::spice_cmd $session "op\nprint v(out)"] v(out)
    } finally {
        meas::spice_close $session
    }
} -result 0.5

test session-2.3 {ngspice that ends is seen at end of file} -body {
    set dir [run_dir session_quit]
    meas::spice_init $dir
    set session [meas::spice_open $dir $session_deck divider]
    set status [catch {meas::spice_cmd $session quit} message]
    set again [catch {meas::spice_cmd $session op} message_again]
    meas::spice_close $session
    list $status [string match "*ended during \"quit\"*" $message] $again $message_again
} -match glob -result {1 1 1 {spice_cmd: ngspice session * has ended}}

test session-2.4 {deck that does not load} -body {
    set dir [run_dir session_deck]
    meas::spice_init $dir
    meas::spice_open $dir [string map {{r1 in out {rtop}} {r1 in out {rmissing}}} $session_deck] broken
} -returnCodes error -match glob -result {spice_open: broken: spice_cmd: *rmissing*}

test session-2.5 {unknown session} -body {
    meas::spice_close nosession
} -returnCodes error -result {spice_close: no ngspice session "nosession"}

test session-2.6 {empty command} -body {
    set dir [run_dir session_empty]
    meas::spice_init $dir
    set session [meas::spice_open $dir $session_deck divider]
    try {
        meas::spice_cmd $session "\n  \n"
    } finally {
        meas::spice_close $session
    }
} -returnCodes error -match glob -result {spice_cmd: no command for session *}

test session-2.7 {no start-up file} -body {
    meas::spice_open [run_dir session_init] $session_deck divider
} -returnCodes error -match glob -result {spice_open: no .spiceinit in * (call meas::spice_init first)}

clean_runs
cleanupTests
