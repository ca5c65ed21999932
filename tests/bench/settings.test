source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Notes are kept here instead of going to stderr
proc ::bench::note {text} {
    lappend ::notes $text
}

# STAND-IN RUNS
# Each call takes the next outcome from the list: ok, stop or crash.
proc stand_in {setting name} {
    global outcomes calls
    lappend calls [list $setting $name]
    set outcome [lindex $outcomes 0]
    set outcomes [lrange $outcomes 1 end]
    switch -- $outcome {
        ok {return "done with [string trim $setting]"}
        stop {error "doAnalyses: TRAN:  Timestep too small; time = 8.5e-06"}
        crash {error "spice_cmd: no such vector out_i"}
    }
}

proc run_settings {outcomes_in} {
    global outcomes calls
    set outcomes $outcomes_in
    set calls {}
    set ::notes {}
    bench::with_settings "tone run" tone {{} {.option reltol=5e-5} {.option method=trap}} stand_in
}

# TESTS
test settings-1.1 {the first setting that runs is kept} -body {
    list [run_settings {stop ok}] $calls [llength $::notes]
} -result {{done with .option reltol=5e-5} {{{
} tone1} {{.option reltol=5e-5
} tone2}} 1}

test settings-1.2 {a clean first run needs no other setting} -body {
    list [run_settings {ok}] [llength $calls]
} -result {{done with } 1}

test settings-1.3 {an error other than a time-step stop is passed on at once} -body {
    catch {run_settings {crash ok}} message
    list $message [llength $calls]
} -result {{spice_cmd: no such vector out_i} 1}

test settings-1.4 {a stop at every setting fails with a clear message} -body {
    run_settings {stop stop stop}
} -returnCodes error -result {tone run: the run failed with every numerical setting}

cleanupTests
