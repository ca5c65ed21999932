namespace eval ::meas {
    variable project_root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
    variable sessions [dict create]
    variable session_count 0
    variable ready

    # ngspice reports most failures on its log and still exits with 0, so
    # every run and every session command is checked against these lines.
    variable error_patterns {
        {\m(Error|ERROR)\M}
        {error:}
        {(?i)\mfatal\M}
        {(?i)timestep too small}
        {(?i)singular matrix}
        {\mfailed\M}
        {(?i)no convergence}
        {no such command}
        {not available or has zero length}
        {(?i)no simulations run}
        {Undefined parameter}
    }
}

# HELPERS

# ngspice warns of a singular matrix or a failed gmin step while it is still
# finding the operating point, and goes on to the next method. Such warnings
# are no error: a point that is never found ends in an Error line.
proc ::meas::spice_errors {text} {
    variable error_patterns
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*Warning:} $line] && ![regexp {(?i)timestep too small} $line]} {
            continue
        }
        # When ngspice rejects a time step after d_cosim has passed an event to
        # Icarus, the repeated step reaches Icarus picoseconds in its past and
        # the shim says so. Reversals up to 1 ns are kept out of the errors.
        if {[regexp {time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI} $line -> from to]
                && [string is double -strict $from] && [string is double -strict $to]
                && $from - $to >= 0 && $from - $to < 1e-9} {
            continue
        }
        foreach pattern $error_patterns {
            if {[regexp -- $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    return $found
}

proc ::meas::check_run_name {name caller} {
    if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.-]*$} $name]} {
        error "$caller: run name \"$name\" must be letters, digits, '_', '.' or '-'"
    }
}

proc ::meas::check_run_dir {dir caller} {
    if {![file isfile [file join $dir .spiceinit]]} {
        error "$caller: no .spiceinit in $dir (call meas::spice_init first)"
    }
}

proc ::meas::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    if {![string match *\n $text]} {
        puts $channel ""
    }
    close $channel
}

proc ::meas::error_summary {lines} {
    set shown [lrange $lines 0 19]
    if {[llength $lines] > 20} {
        lappend shown "... [expr {[llength $lines] - 20}] more"
    }
    return [join $shown "\n  "]
}

# Pulls "name = number" from ngspice output (print, meas)
proc ::meas::printed_value {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)} $line -> key value] && $key eq $name} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "printed_value: ngspice printed no value for $name"
    }
    if {[llength $values] > 1} {
        error "printed_value: ngspice printed $name [llength $values] times"
    }
    return [to_number [lindex $values 0] "printed_value: $name"]
}

# START-UP FILE

proc ::meas::spice_init {dir} {
    variable project_root
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "spice_init: PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set models [file join $kit models]
    if {![file isdirectory $models]} {
        error "spice_init: no model folder $models"
    }
    # norefvalue keeps ngspice from printing a line for every time step in
    # a session, which slowed long transients to a third
    set lines {{set num_threads=1} {set ng_nomodcheck} {set norefvalue}}
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        set osdi [file join $kit osdi $model.osdi]
        if {![file isfile $osdi]} {
            error "spice_init: missing OSDI file $osdi"
        }
        lappend lines "osdi $osdi"
    }
    foreach path [list $models $project_root] {
        if {[regexp {\s} $path]} {
            error "spice_init: path \"$path\" holds white space, which the sourcepath list cannot take"
        }
    }
    lappend lines "setcs sourcepath = ( \$sourcepath $models $project_root )"

    file mkdir $dir
    set path [file join $dir .spiceinit]
    write_text $path [join $lines \n]
    return $path
}

# BATCH RUNS

proc ::meas::spice_batch {dir deck_text name} {
    check_run_name $name spice_batch
    check_run_dir $dir spice_batch
    set dir [file normalize $dir]
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    write_text $deck $deck_text
    file delete $log

    # .spiceinit is read from the working folder
    set here [pwd]
    cd $dir
    try {
        set status [catch {exec ngspice -b $name.sp >& $log} message options]
    } finally {
        cd $here
    }

    set exit_note ""
    if {$status} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set exit_note "exit status [lindex $code 2]"}
            CHILDKILLED {set exit_note "killed by [lindex $code 2]"}
            default {error "spice_batch: cannot run ngspice for $name: $message"}
        }
    }
    if {![file isfile $log]} {
        error "spice_batch: ngspice left no log for $name"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel

    set errors [spice_errors $text]
    if {$exit_note ne "" || [llength $errors] > 0} {
        if {$exit_note eq ""} {
            set exit_note "exit status 0"
        }
        error "spice_batch: ngspice run $name failed ($exit_note, log $log):\n  [error_summary $errors]"
    }
    return $text
}

# INTERACTIVE SESSIONS

proc ::meas::spice_open {dir deck_text name} {
    variable sessions
    variable session_count
    check_run_name $name spice_open
    check_run_dir $dir spice_open
    set dir [file normalize $dir]
    write_text [file join $dir $name.sp] $deck_text
    set log [open [file join $dir $name.log] w]
    fconfigure $log -buffering line

    set here [pwd]
    cd $dir
    try {
        set status [catch {open |[list ngspice -p $name.sp 2>@1] r+} pipe]
    } finally {
        cd $here
    }
    if {$status} {
        close $log
        error "spice_open: cannot start ngspice for $name: $pipe"
    }
    fconfigure $pipe -buffering line -blocking 0

    set session ngspice[incr session_count]
    dict set sessions $session [dict create pipe $pipe log $log name $name \
        ended 0 marks 0 pending {} position 0 partial ""]

    # The deck's load messages are checked with the first command
    try {
        spice_cmd $session {set noaskquit}
    } on error {message} {
        catch {spice_close $session}
        error "spice_open: $name: $message"
    }
    return $session
}

# Returns 1 with the next line, or 0 at the end of the output, as gets does.
# ngspice asks "Run Spice anyway? y/n ?" after a parameter error and waits
# for an answer, so the reader answers n and ngspice exits instead of hanging.
# Reading is event driven to catch the question before its newline.
proc ::meas::spice_line {session line_name} {
    variable sessions
    variable ready
    upvar 1 $line_name line
    set pipe [dict get $sessions $session pipe]
    set log [dict get $sessions $session log]
    while {1} {
        set pending [dict get $sessions $session pending]
        set position [dict get $sessions $session position]
        if {$position < [llength $pending]} {
            set line [lindex $pending $position]
            dict set sessions $session position [incr position]
            puts $log $line
            if {[regexp {y/n \?$} $line]} {
                puts $log "> n"
                catch {
                    puts $pipe n
                    flush $pipe
                }
            }
            return 1
        }

        # Output without a newline
        set partial [dict get $sessions $session partial]
        if {[regexp {y/n \?\s*$} $partial] || ($partial ne "" && [eof $pipe])} {
            dict set sessions $session partial ""
            dict set sessions $session pending [list [string trimright $partial]]
            dict set sessions $session position 0
            continue
        }
        if {[eof $pipe]} {
            return 0
        }

        chan event $pipe readable [list set ::meas::ready($session) 1]
        vwait ::meas::ready($session)
        chan event $pipe readable {}
        set pieces [split "$partial[read $pipe]" \n]
        set complete {}
        foreach piece [lrange $pieces 0 end-1] {
            lappend complete [string trimright $piece]
        }
        dict set sessions $session partial [lindex $pieces end]
        dict set sessions $session pending $complete
        dict set sessions $session position 0
    }
}

# may_fail names measures whose failure the caller expects and reads from the
# returned text (a measure that finds no crossing); their error lines, and
# only theirs, are not errors.
proc ::meas::spice_cmd {session commands {may_fail {}}} {
    variable sessions
    if {![dict exists $sessions $session]} {
        error "spice_cmd: no ngspice session \"$session\""
    }
    if {[dict get $sessions $session ended]} {
        error "spice_cmd: ngspice session $session has ended"
    }
    set sent {}
    foreach command [split $commands \n] {
        if {[string trim $command] ne ""} {
            lappend sent [string trim $command]
        }
    }
    if {[llength $sent] == 0} {
        error "spice_cmd: no command for session $session"
    }
    set pipe [dict get $sessions $session pipe]
    set log [dict get $sessions $session log]
    set name [dict get $sessions $session name]
    set marks [expr {[dict get $sessions $session marks] + 1}]
    dict set sessions $session marks $marks
    set marker "nelif_marker_[pid]_${session}_$marks"

    foreach command $sent {
        puts $log "> $command"
    }
    if {[catch {
        puts $pipe [join $sent \n]
        puts $pipe "echo $marker"
        flush $pipe
    } message]} {
        spice_end $session
        error "spice_cmd: ngspice session $session ($name) no longer takes commands: $message"
    }

    # Read up to the marker
    set output {}
    while {1} {
        if {![spice_line $session line]} {
            set shown [spice_errors [join $output \n]]
            if {[llength $shown] == 0} {
                set shown [lrange $output end-9 end]
            }
            spice_end $session
            error "spice_cmd: ngspice session $session ($name) ended during \"[join $sent {; }]\":\n  [error_summary $shown]"
        }
        if {[string match "*echo $marker" $line]} {
            continue
        }
        if {[string match "*$marker" $line]} {
            break
        }
        if {[regexp {^ngspice \d+ -> } $line] || [lsearch -exact $sent [string trim $line]] >= 0} {
            continue
        }
        lappend output $line
    }

    set text [join $output \n]
    set errors {}
    foreach line [spice_errors $text] {
        set expected 0
        foreach measure $may_fail {
            if {[regexp "\\m[string tolower $measure]\\M" [string tolower $line]]} {
                set expected 1
            }
        }
        if {!$expected} {
            lappend errors $line
        }
    }
    if {[llength $errors] > 0} {
        error "spice_cmd: ngspice session $session ($name) reported an error for \"[join $sent {; }]\":\n  [error_summary $errors]"
    }
    return $text
}

proc ::meas::spice_end {session} {
    variable sessions
    set pipe [dict get $sessions $session pipe]
    set log [dict get $sessions $session log]
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    puts $log "# ngspice ended[expr {$status ? ": $message" : ""}]"
    dict set sessions $session ended 1
    return [list $status $message]
}

proc ::meas::spice_close {session} {
    variable sessions
    if {![dict exists $sessions $session]} {
        error "spice_close: no ngspice session \"$session\""
    }
    set log [dict get $sessions $session log]
    set name [dict get $sessions $session name]
    if {[dict get $sessions $session ended]} {
        close $log
        dict unset sessions $session
        return
    }

    # Quit, then drain the pipe so that ngspice can exit
    set pipe [dict get $sessions $session pipe]
    puts $log "> quit"
    catch {
        puts $pipe quit
        flush $pipe
        close $pipe write
    }
    while {[spice_line $session line]} {}
    lassign [spice_end $session] status message
    close $log
    dict unset sessions $session
    if {$status} {
        error "spice_close: ngspice session $session ($name) did not end cleanly: $message"
    }
}
