namespace eval ::model {
    variable columns {code osc_hz centre_hz f0_hz q gain}
}

source [file join [file dirname [file normalize [info script]]] .. .. meas measure.tcl]

# TABLE

# Rows are {code osc_hz centre_hz f0_hz q gain}, codes ascending, with 0
# and 127 among them.
proc ::model::check_rows {rows what} {
    set last -1
    set index 0
    foreach row $rows {
        if {[llength $row] != 6} {
            error "$what: row $index has [llength $row] fields, expected 6"
        }
        set code [meas::to_code [lindex $row 0] "$what: row $index code"]
        if {$code <= $last} {
            error "$what: code $code does not follow code $last in ascending order"
        }
        foreach value [lrange $row 1 end] name [lrange $::model::columns 1 end] {
            set number [meas::to_number $value "$what: code $code $name"]
            if {$number <= 0} {
                error "$what: code $code $name is $value, not positive"
            }
        }
        set last $code
        incr index
    }
    if {[llength $rows] == 0 || [lindex $rows 0 0] != 0} {
        error "$what: no row for code 0"
    }
    if {$last != 127} {
        error "$what: no row for code 127"
    }
}

# The table is checked before the file is opened, and written under a
# temporary name first, so that bad rows leave no file behind.
proc ::model::write_table {path comments rows} {
    if {[llength $comments] == 0} {
        error "write_table: the table needs a first comment line saying what generated it"
    }
    check_rows $rows write_table
    set text ""
    foreach line $comments {
        if {[string first \n $line] >= 0} {
            error "write_table: comment \"$line\" holds a line break"
        }
        append text "# $line\n"
    }
    append text "$::model::columns\n"
    foreach row $rows {
        lassign $row code osc centre f0 q gain
        append text [format "%d %.7g %.7g %.7g %.5f %.5f\n" $code $osc $centre $f0 $q $gain]
    }
    set temporary $path.partial
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
    return $path
}

# Returns a dict: comments (the text after each '#') and rows
proc ::model::read_table {path} {
    if {![file isfile $path]} {
        error "read_table: no table $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set comments {}
    set rows {}
    set header 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[string index [lindex $words 0] 0] eq "#"} {
            lappend comments [string trim [string range [string trimleft $line] 1 end]]
            continue
        }
        if {!$header} {
            if {$words ne $::model::columns} {
                error "read_table: $path line $number: expected the column names \"$::model::columns\""
            }
            set header 1
            continue
        }
        if {[llength $words] != 6} {
            error "read_table: $path line $number has [llength $words] fields, expected 6"
        }
        lappend rows $words
    }
    if {!$header} {
        error "read_table: $path has no line of column names"
    }
    check_rows $rows "read_table: $path"
    return [dict create comments $comments rows $rows]
}

# FIT OF THE FILTER

# The model is the lowpass prototype G w0^2 / (s^2 + s w0/Q + w0^2) moved
# up to the centre. The centre and the half-width B come from the -3 dB
# edges and G from the sweep at the centre, so that the model's own band
# is the measured one. Q is then the one whose skirt fits the points down
# to 10 dB below the peak best, in dB (golden-section search over Q from
# 0.25 to 4), and f0 follows from Q and B.
proc ::model::fit {freqs mags} {
    set band [meas::passband $freqs $mags]
    if {[dict get $band missing]} {
        error "fit: the sweep has no -3 dB edge [expr {[dict get $band low_hz] eq "" ? "below" : "above"}] its peak at [dict get $band peak_hz] Hz"
    }
    set centre [dict get $band centre_hz]
    set freqs [meas::to_numbers $freqs "fit: frequency"]
    set mags [meas::to_numbers $mags "fit: magnitude"]
    set gain [at_frequency $freqs $mags $centre]
    set half [expr {[dict get $band bandwidth_hz] / 2.0}]

    # Points down to 10 dB on either side of the peak
    set peak_index [lsearch -exact -real $freqs [dict get $band peak_hz]]
    set floor [expr {[dict get $band peak] / sqrt(10.0)}]
    set first $peak_index
    while {$first > 0 && [lindex $mags $first-1] >= $floor} {
        incr first -1
    }
    set last $peak_index
    while {$last < [llength $mags] - 1 && [lindex $mags $last+1] >= $floor} {
        incr last
    }
    if {$last - $first < 4} {
        error "fit: only [expr {$last - $first + 1}] points lie within 10 dB of the peak"
    }
    set offsets {}
    set levels {}
    foreach f [lrange $freqs $first $last] m [lrange $mags $first $last] {
        lappend offsets [expr {($f - $centre) / $half}]
        lappend levels [expr {20.0 * log10($m / $gain)}]
    }

    # Golden section over ln Q
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set low [expr {log(0.25)}]
    set high [expr {log(4.0)}]
    set inner [expr {$high - $ratio * ($high - $low)}]
    set outer [expr {$low + $ratio * ($high - $low)}]
    set inner_error [skirt_error [expr {exp($inner)}] $offsets $levels]
    set outer_error [skirt_error [expr {exp($outer)}] $offsets $levels]
    for {set round 0} {$round < 80} {incr round} {
        if {$inner_error <= $outer_error} {
            set high $outer
            set outer $inner
            set outer_error $inner_error
            set inner [expr {$high - $ratio * ($high - $low)}]
            set inner_error [skirt_error [expr {exp($inner)}] $offsets $levels]
        } else {
            set low $inner
            set inner $outer
            set inner_error $outer_error
            set outer [expr {$low + $ratio * ($high - $low)}]
            set outer_error [skirt_error [expr {exp($outer)}] $offsets $levels]
        }
    }
    set q [expr {exp(($low + $high) / 2.0)}]
    if {$q < 0.2501 || $q > 3.999} {
        error "fit: the skirt's best Q lies at the end of 0.25 to 4 ([format %.4g $q])"
    }
    return [dict create centre_hz $centre f0_hz [expr {$half / [edge_ratio $q]}] \
        q $q gain $gain band $band]
}

# The -3 dB edge of the prototype in units of f0, 3 dB below its own peak,
# which is the gain at the centre for Q up to 0.707 and above it higher
proc ::model::edge_ratio {q} {
    set inverse [expr {1.0 / ($q * $q)}]
    set lowest [expr {$inverse < 2.0 ? $inverse * (1.0 - $inverse / 4.0) : 1.0}]
    set linear [expr {2.0 - $inverse}]
    return [expr {sqrt(($linear + sqrt($linear * $linear - 4.0 * (1.0 - 2.0 * $lowest))) / 2.0)}]
}

# Sum of squared dB errors of the prototype with this Q against the points,
# whose offsets from the centre are in units of the half-width
proc ::model::skirt_error {q offsets levels} {
    set edge [edge_ratio $q]
    set inverse [expr {1.0 / ($q * $q)}]
    set sum 0.0
    foreach offset $offsets level $levels {
        set x2 [expr {pow($offset * $edge, 2)}]
        set model [expr {-10.0 * log10((1.0 - $x2) ** 2 + $x2 * $inverse)}]
        set sum [expr {$sum + ($model - $level) ** 2}]
    }
    return $sum
}

# Linear interpolation of a sweep at one frequency inside it
proc ::model::at_frequency {freqs values frequency} {
    set index 0
    foreach f $freqs {
        if {$f >= $frequency} {
            break
        }
        incr index
    }
    if {$index == 0 || $index >= [llength $freqs]} {
        if {$index < [llength $freqs] && [lindex $freqs $index] == $frequency} {
            return [lindex $values $index]
        }
        error "at_frequency: $frequency Hz lies outside the sweep"
    }
    set f0 [lindex $freqs $index-1]
    set f1 [lindex $freqs $index]
    set v0 [lindex $values $index-1]
    set v1 [lindex $values $index]
    return [expr {$v0 + ($v1 - $v0) * ($frequency - $f0) / ($f1 - $f0)}]
}

# The wanted sweep on positive frequencies and the image sweep, whose
# frequencies count as negative, as one ascending response
proc ::model::both_sides {wanted_freqs wanted_mags image_freqs image_mags} {
    set freqs {}
    set mags {}
    foreach f [lreverse $image_freqs] m [lreverse $image_mags] {
        lappend freqs [expr {-$f}]
        lappend mags $m
    }
    lappend freqs {*}$wanted_freqs
    lappend mags {*}$wanted_mags
    return [list $freqs $mags]
}

# AGREEMENT

# Both loops stop anywhere in the count band, so the transistor's locked
# code that the model locked at, or else the nearest, compares the filters
# rather than the dead band. A tie goes to the lower code.
proc ::model::pick_locked {codes model_code} {
    if {[llength $codes] == 0} {
        error "pick_locked: no transistor locked code"
    }
    set model_code [meas::to_code $model_code "pick_locked: model code"]
    set best ""
    foreach code [lsort -integer [lmap code $codes {meas::to_code $code "pick_locked: locked code"}]] {
        if {$best eq "" || abs($code - $model_code) < abs($best - $model_code)} {
            set best $code
        }
    }
    return $best
}

proc ::model::agreement_pct {model_hz transistor_hz} {
    set model [meas::to_number $model_hz "agreement_pct: model centre"]
    set transistor [meas::to_number $transistor_hz "agreement_pct: transistor centre"]
    if {$model <= 0 || $transistor <= 0} {
        error "agreement_pct: centres must be positive (model $model_hz, transistor $transistor_hz)"
    }
    return [expr {abs($model - $transistor) / $transistor * 100.0}]
}

# ICARUS RUN

# The testbench prints lock_windows, locked, locked_code (when locked),
# one 'tone HZ GAIN' line a tone and 'end'. Anything else is an error.
proc ::model::parse_run {text} {
    set result [dict create tones {}]
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {$ended} {
            error "parse_run: line $number \"$line\" follows the end line"
        }
        switch -- [lindex $words 0] {
            lock_windows - locked - locked_code {
                if {[llength $words] != 2 || ![regexp {^[0-9]+$} [lindex $words 1]]} {
                    error "parse_run: line $number \"$line\" is not '[lindex $words 0] INTEGER'"
                }
                set key [lindex $words 0]
                if {[dict exists $result $key]} {
                    error "parse_run: $key is printed twice"
                }
                dict set result $key [scan [lindex $words 1] %d]
            }
            tone {
                if {[llength $words] != 3} {
                    error "parse_run: line $number \"$line\" is not 'tone HZ GAIN'"
                }
                dict lappend result tones [list \
                    [meas::to_number [lindex $words 1] "parse_run: line $number frequency"] \
                    [meas::to_number [lindex $words 2] "parse_run: line $number gain"]]
            }
            end {
                set ended 1
            }
            default {
                error "parse_run: line $number \"$line\" is not a line of the model testbench"
            }
        }
    }
    if {!$ended} {
        error "parse_run: the run has no end line"
    }
    foreach key {lock_windows locked} {
        if {![dict exists $result $key]} {
            error "parse_run: the run printed no $key"
        }
    }
    if {[dict get $result locked] ni {0 1}} {
        error "parse_run: locked is [dict get $result locked], not 0 or 1"
    }
    if {[dict get $result locked]} {
        if {![dict exists $result locked_code]} {
            error "parse_run: the model locked but printed no locked_code"
        }
        meas::to_code [dict get $result locked_code] "parse_run: locked_code"
        if {[llength [dict get $result tones]] < 3} {
            error "parse_run: the model locked but the run holds [llength [dict get $result tones]] tones"
        }
    }
    return $result
}

# The passband of the model's tones, which come coarse and fine in any
# order and may repeat a frequency with the same gain
proc ::model::tone_band {tones} {
    set gains [dict create]
    foreach tone $tones {
        if {[llength $tone] != 2} {
            error "tone_band: \"$tone\" is not a pair {frequency gain}"
        }
        lassign [meas::to_numbers $tone "tone_band: tone"] frequency gain
        set frequency [expr {double($frequency)}]
        if {[dict exists $gains $frequency] && [dict get $gains $frequency] != $gain} {
            error "tone_band: $frequency Hz has two gains, [dict get $gains $frequency] and $gain"
        }
        dict set gains $frequency $gain
    }
    set freqs [lsort -real [dict keys $gains]]
    return [meas::passband $freqs [lmap f $freqs {dict get $gains $f}]]
}
