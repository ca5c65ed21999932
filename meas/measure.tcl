namespace eval ::meas {}

# INPUT CHECKS

# Tcl's own double parser also takes nan, inf, hex and octal forms, so a
# number is matched as a plain decimal first.
proc ::meas::to_number {value what} {
    set text [string trim $value]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$what: \"$value\" is not a number"
    }
    scan $text %g number
    if {abs($number) > 1.7976931348623157e308} {
        error "$what: \"$value\" is out of range"
    }
    return $number
}

proc ::meas::to_numbers {values what} {
    set numbers {}
    set index 0
    foreach value $values {
        lappend numbers [to_number $value "$what, item $index"]
        incr index
    }
    return $numbers
}

proc ::meas::to_code {value what} {
    if {![regexp {^(0|[1-9][0-9]{0,2})$} $value] || $value > 127} {
        error "$what: \"$value\" is not a code in 0..127"
    }
    return $value
}

# WRDATA TABLES

proc ::meas::read_table {path} {
    if {![file isfile $path]} {
        error "read_table: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trimright $text] \n]
    if {[string trim $text] eq ""} {
        error "read_table: $path is empty"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] == 0 || [string is double -strict [lindex $names 0]]} {
        error "read_table: $path has no header line of vector names (wr_vecnames not set)"
    }
    if {[llength $lines] < 2} {
        error "read_table: $path has a header but no data"
    }

    # Column layout
    # ngspice writes a complex vector as two adjacent columns under one name
    # (real, then imaginary). Any other repeat of a name is ambiguous.
    set width [llength $names]
    set columns {}
    set seen [dict create]
    for {set index 0} {$index < $width} {incr index} {
        set name [lindex $names $index]
        set positions [lsearch -all -exact $names $name]
        if {[dict exists $seen $name]} {
            continue
        }
        dict set seen $name 1
        if {[llength $positions] == 1} {
            lappend columns [list $name real $index]
        } elseif {[llength $positions] == 2 && $index > 0
                  && [lindex $positions 1] == $index + 1} {
            lappend columns [list $name complex $index]
        } elseif {[llength $positions] == 2} {
            lassign $positions first second
            error "read_table: $path names \"$name\" in columns [incr first] and [incr second]"
        } else {
            error "read_table: $path names \"$name\" in [llength $positions] columns, which cannot be told apart as complex pairs"
        }
    }

    # Data rows
    set data [lrepeat $width {}]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set cells [regexp -all -inline {\S+} $line]
        if {[llength $cells] == 0} {
            error "read_table: $path line $line_number is blank inside the data (more than one sweep?)"
        }
        if {[llength $cells] != $width} {
            error "read_table: $path line $line_number has [llength $cells] cells, the header has $width"
        }
        for {set index 0} {$index < $width} {incr index} {
            set value [to_number [lindex $cells $index] \
                "read_table: $path line $line_number column [expr {$index + 1}]"]
            lset data $index end+1 $value
        }
    }

    # Result
    set table [dict create]
    foreach column $columns {
        lassign $column name kind index
        if {$kind eq "real"} {
            set keys [list $name]
            set lists [list [lindex $data $index]]
        } else {
            set real [lindex $data $index]
            set imaginary [lindex $data $index+1]
            if {$real eq $imaginary && [lsearch -not -exact -real $real 0.0] >= 0} {
                error "read_table: $path repeats column \"$name\" with equal values, not a complex pair"
            }
            set magnitude {}
            foreach re $real im $imaginary {
                lappend magnitude [expr {hypot($re, $im)}]
            }
            set keys [list $name re($name) im($name)]
            set lists [list $magnitude $real $imaginary]
        }
        foreach key $keys values $lists {
            if {[dict exists $table $key]} {
                error "read_table: $path gives \"$key\" twice"
            }
            dict set table $key $values
        }
    }
    return $table
}

# PASSBAND

proc ::meas::passband {freqs mags} {
    if {[llength $freqs] != [llength $mags]} {
        error "passband: [llength $freqs] frequencies but [llength $mags] magnitudes"
    }
    if {[llength $freqs] < 3} {
        error "passband: needs at least 3 points, got [llength $freqs]"
    }
    set freqs [to_numbers $freqs "passband: frequency"]
    set mags [to_numbers $mags "passband: magnitude"]
    set count [llength $freqs]
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $freqs $index] <= [lindex $freqs $index-1]} {
            error "passband: frequencies are not ascending at item $index"
        }
    }
    set decibels {}
    set index 0
    foreach mag $mags {
        if {$mag <= 0} {
            error "passband: magnitude $mag at item $index is not positive"
        }
        lappend decibels [expr {20.0 * log10($mag)}]
        incr index
    }

    # Peak
    set peak_index 0
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $mags $index] > [lindex $mags $peak_index]} {
            set peak_index $index
        }
    }
    set peak [lindex $mags $peak_index]
    set threshold [expr {[lindex $decibels $peak_index] - 10.0 * log10(2.0)}]

    # Edges
    set edges {}
    foreach step {-1 1} {
        set edge ""
        for {set index [expr {$peak_index + $step}]} {$index >= 0 && $index < $count} {incr index $step} {
            set below [lindex $decibels $index]
            if {$below < $threshold} {
                set inner [expr {$index - $step}]
                set above [lindex $decibels $inner]
                set f_below [lindex $freqs $index]
                set f_inner [lindex $freqs $inner]
                set edge [expr {$f_below + ($f_inner - $f_below) * ($threshold - $below) / ($above - $below)}]
                break
            }
        }
        lappend edges $edge
    }
    lassign $edges low high

    set band [dict create peak_hz [lindex $freqs $peak_index] peak $peak \
        low_hz $low high_hz $high centre_hz "" bandwidth_hz "" missing 1]
    if {$low ne "" && $high ne ""} {
        dict set band centre_hz [expr {($low + $high) / 2.0}]
        dict set band bandwidth_hz [expr {$high - $low}]
        dict set band missing 0
    }
    return $band
}

proc ::meas::centre_error_pct {band target_hz} {
    set target [to_number $target_hz "centre_error_pct: target"]
    if {$target <= 0} {
        error "centre_error_pct: target $target_hz Hz is not positive"
    }
    foreach key {missing centre_hz} {
        if {![dict exists $band $key]} {
            error "centre_error_pct: band has no $key (not a passband result)"
        }
    }
    if {[dict get $band missing]} {
        return 100.0
    }
    set centre [to_number [dict get $band centre_hz] "centre_error_pct: centre"]
    return [expr {abs($centre - $target) / $target * 100.0}]
}

# REJECTION AND NOISE

proc ::meas::rejection_db {wanted_i image_i wanted_q image_q} {
    set ratios {}
    foreach {wanted image} [list $wanted_i $image_i $wanted_q $image_q] branch {I Q} {
        set wanted [to_number $wanted "rejection_db: $branch wanted amplitude"]
        set image [to_number $image "rejection_db: $branch image amplitude"]
        if {$wanted <= 0 || $image <= 0} {
            error "rejection_db: $branch amplitudes must be positive (wanted $wanted, image $image)"
        }
        lappend ratios [expr {20.0 * log10($wanted / $image)}]
    }
    return [worst $ratios min]
}

proc ::meas::input_noise_nv {out_density gain} {
    set density [to_number $out_density "input_noise_nv: output density"]
    set gain [to_number $gain "input_noise_nv: gain"]
    if {$gain <= 0} {
        error "input_noise_nv: gain $gain is not positive"
    }
    if {$density < 0} {
        error "input_noise_nv: output density $density is negative"
    }
    return [expr {sqrt(2.0) * $density / $gain * 1e9}]
}

# TONES

# Integrates over whole periods of period_hz that end at the last sample.
# The start of the window falls between samples, so the trapezoid begins
# with an interpolated value there to avoid a half-sample window error.
proc ::meas::amplitudes {times values freqs period_hz caller} {
    if {[llength $times] != [llength $values]} {
        error "$caller: [llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 3} {
        error "$caller: needs at least 3 samples, got [llength $times]"
    }
    set times [to_numbers $times "$caller: time"]
    set values [to_numbers $values "$caller: value"]
    set count [llength $times]
    set first [lindex $times 0]
    set last [lindex $times end]
    set step [expr {($last - $first) / ($count - 1)}]
    if {$step <= 0} {
        error "$caller: times are not ascending"
    }

    # Uniform samples
    set tolerance [expr {0.01 * $step + 1e-8 * max(abs($first), abs($last))}]
    for {set index 0} {$index < $count} {incr index} {
        set deviation [expr {[lindex $times $index] - $first - $index * $step}]
        if {abs($deviation) > $tolerance} {
            error "$caller: samples are not uniform (sample $index is [format %.3g [expr {$deviation / $step}]] steps off; linearize the record first)"
        }
    }

    # Window of whole periods
    set period [expr {1.0 / $period_hz}]
    set periods [expr {int(floor(($last - $first) / $period * (1.0 + 1e-9)))}]
    if {$periods < 1} {
        error "$caller: the record ([format %.4g [expr {$last - $first}]] s) holds less than one period of $period_hz Hz"
    }
    set span [expr {$periods * $period}]
    set start [expr {$last - $span}]
    set index [expr {max(0, int(floor(($start - $first) / $step)))}]
    while {$index < $count - 1 && [lindex $times $index] < $start} {
        incr index
    }
    if {$index > 0 && [lindex $times $index] > $start} {
        set t0 [lindex $times $index-1]
        set v0 [lindex $values $index-1]
        set t1 [lindex $times $index]
        set v1 [lindex $values $index]
        set start_value [expr {$v0 + ($v1 - $v0) * ($start - $t0) / ($t1 - $t0)}]
        set window_times [linsert [lrange $times $index end] 0 $start]
        set window_values [linsert [lrange $values $index end] 0 $start_value]
    } else {
        set window_times [lrange $times $index end]
        set window_values [lrange $values $index end]
    }

    # Single-bin transforms
    # A Hann weight keeps a strong tone that is not a harmonic (and a slow
    # settling tail) out of the bin of a weak one. It needs two periods, since
    # with one the offset falls on the first side lobe, so a one-period window
    # stays unweighted. Both weights are exact for the offset and harmonics.
    set pi [expr {acos(-1.0)}]
    set hann [expr {$periods >= 2}]
    set result {}
    foreach freq $freqs {
        set omega [expr {2.0 * $pi * $freq}]
        set cosine 0.0
        set sine 0.0
        set previous_t ""
        foreach t $window_times v $window_values {
            set phase [expr {$t - $start}]
            if {$hann} {
                set v [expr {$v * (1.0 - cos(2.0 * $pi * $phase / $span))}]
            }
            set c [expr {$v * cos($omega * $phase)}]
            set s [expr {$v * sin($omega * $phase)}]
            if {$previous_t ne ""} {
                set width [expr {$t - $previous_t}]
                set cosine [expr {$cosine + 0.5 * $width * ($c + $previous_c)}]
                set sine [expr {$sine + 0.5 * $width * ($s + $previous_s)}]
            }
            set previous_t $t
            set previous_c $c
            set previous_s $s
        }
        lappend result [expr {2.0 / $span * hypot($cosine, $sine)}]
    }
    return $result
}

proc ::meas::tone {times values freq} {
    set freq [to_number $freq "tone: frequency"]
    if {$freq <= 0} {
        error "tone: frequency $freq is not positive"
    }
    return [lindex [amplitudes $times $values [list $freq] $freq tone] 0]
}

proc ::meas::hd3_dbc {times values f0} {
    set f0 [to_number $f0 "hd3_dbc: frequency"]
    if {$f0 <= 0} {
        error "hd3_dbc: frequency $f0 is not positive"
    }
    lassign [amplitudes $times $values [list $f0 [expr {3.0 * $f0}]] $f0 hd3_dbc] first third
    if {$first <= 0 || $third <= 0} {
        error "hd3_dbc: no component at [expr {$first <= 0 ? $f0 : 3.0 * $f0}] Hz"
    }
    return [expr {20.0 * log10($third / $first)}]
}

# WORST CASE

proc ::meas::worst {values kind} {
    if {$kind ni {max min}} {
        error "worst: kind must be max or min, not \"$kind\""
    }
    if {[llength $values] == 0} {
        error "worst: no values"
    }
    set numbers [to_numbers $values "worst: value"]
    return [tcl::mathfunc::$kind {*}$numbers]
}

# TRIM SEARCH

# The oscillator count over the 32 us window, f_osc * 32 us, from the first,
# second and last rising edge seen in a stretch of transient. The second
# edge gives the period, so the number of whole periods between the first
# and the last edge needs no edge counter.
proc ::meas::window_count {first second last} {
    set first [to_number $first "window_count: first edge"]
    set second [to_number $second "window_count: second edge"]
    set last [to_number $last "window_count: last edge"]
    if {!($second > $first) || $last < $second} {
        error "window_count: edges out of order ($first, $second, $last)"
    }
    set periods [expr {round(($last - $first) / ($second - $first))}]
    if {$periods < 4} {
        error "window_count: only $periods periods between the first and the last edge"
    }
    return [expr {$periods / ($last - $first) * 32e-6}]
}

# The count over the 32 us window from two rising edges a known number of
# periods apart
proc ::meas::span_count {first last periods} {
    set first [to_number $first "span_count: first edge"]
    set last [to_number $last "span_count: last edge"]
    if {![string is integer -strict $periods] || $periods < 1} {
        error "span_count: periods \"$periods\" is not a positive integer"
    }
    if {!($last > $first)} {
        error "span_count: edges out of order ($first, $last)"
    }
    return [expr {$periods / ($last - $first) * 32e-6}]
}

proc ::meas::locked_codes {counts} {
    if {[catch {dict size $counts} size] || $size == 0} {
        error "locked_codes: expects a non-empty dict code -> count"
    }
    set inside {}
    set below {}
    set above {}
    dict for {code count} $counts {
        set code [to_code $code "locked_codes: code"]
        set count [to_number $count "locked_codes: count of code $code"]
        if {$count < 127} {
            lappend below [list $code $count]
        } elseif {$count > 129} {
            lappend above [list $code $count]
        } else {
            lappend inside $code
        }
    }
    if {[llength $inside] > 0} {
        return [lsort -integer -unique $inside]
    }

    # Clamps
    if {[llength $below] == 0} {
        if {[dict exists $counts 0]} {
            return {0}
        }
        error "locked_codes: every count is above 129 and code 0 was not run"
    }
    if {[llength $above] == 0} {
        if {[dict exists $counts 127]} {
            return {127}
        }
        error "locked_codes: every count is below 127 and code 127 was not run"
    }

    # Nearest code on each side of 128
    set low [lindex [lsort -real -index 1 [lsort -integer -index 0 $below]] end 0]
    set high [lindex [lsort -real -index 1 [lsort -integer -index 0 $above]] 0 0]
    return [lsort -integer -unique [list $low $high]]
}

proc ::meas::count_at {counts_name count_cmd code} {
    upvar 1 $counts_name counts
    if {![dict exists $counts $code]} {
        set result [{*}$count_cmd $code]
        dict set counts $code [to_number $result "search_locked: count of code $code"]
    }
    return [dict get $counts $code]
}

# The count is close to exponential in the code (about 0.75% a code), so
# each guess follows the log-linear secant through the nearest counts on
# both sides of 128, and a bisection of the bracket takes over when a
# guess has already been run.
proc ::meas::search_locked {count_cmd {known {}} {widen both}} {
    if {[llength $count_cmd] == 0} {
        error "search_locked: empty count command"
    }
    if {$widen ni {both down none}} {
        error "search_locked: widen must be both, down or none, not \"$widen\""
    }
    set counts [dict create]
    dict for {code count} $known {
        dict set counts [to_code $code "search_locked: known code"] \
            [to_number $count "search_locked: known count of code $code"]
    }
    if {[dict size $counts] == 0} {
        count_at counts $count_cmd 64
    }

    set slope 0.0075
    for {set step 0} {$step < 40} {incr step} {
        set below {}
        set above {}
        set inside 0
        dict for {code count} $counts {
            if {$count < 127} {
                lappend below $code
            } elseif {$count > 129} {
                lappend above $code
            } else {
                set inside 1
            }
        }
        if {$inside} {
            break
        }
        set low [expr {[llength $below] ? [tcl::mathfunc::max {*}$below] : -1}]
        set high [expr {[llength $above] ? [tcl::mathfunc::min {*}$above] : 128}]
        if {$high == $low + 1} {
            break
        }
        if {$low == 127 || $high == 0} {
            break
        }

        if {$low >= 0 && $high <= 127} {
            set rate [expr {log([dict get $counts $high] / [dict get $counts $low]) / ($high - $low)}]
            if {$rate > 0} {
                set slope $rate
            }
            set anchor $low
        } elseif {$low >= 0} {
            set anchor $low
        } else {
            set anchor $high
        }
        set guess [expr {$anchor + round(log(128.0 / [dict get $counts $anchor]) / $slope)}]
        set guess [expr {max($low + 1, min($high - 1, $guess))}]
        if {[dict exists $counts $guess]} {
            set guess [expr {($low + $high) / 2}]
        }
        count_at counts $count_cmd $guess
    }

    # Widen to the neighbours of the codes inside 127..129: both sides for
    # every locked code, down only for the lowest, or not at all where one
    # locked code is all that is needed
    set inside {}
    dict for {code count} $counts {
        if {$count >= 127 && $count <= 129} {
            lappend inside $code
        }
    }
    if {[llength $inside] > 0 && $widen eq "both"} {
        set code [tcl::mathfunc::max {*}$inside]
        while {$code < 127} {
            incr code
            set count [count_at counts $count_cmd $code]
            if {$count < 127 || $count > 129} {
                break
            }
        }
    }
    if {[llength $inside] > 0 && $widen ne "none"} {
        set code [tcl::mathfunc::min {*}$inside]
        while {$code > 0} {
            incr code -1
            set count [count_at counts $count_cmd $code]
            if {$count < 127 || $count > 129} {
                break
            }
        }
    }

    return [dict create codes [locked_codes $counts] counts $counts]
}

# LOOP TRACE

proc ::meas::lock_trace {windows} {
    if {[llength $windows] == 0} {
        error "lock_trace: no windows"
    }
    set codes {}
    set first_lock -1
    set index 0
    foreach window $windows {
        if {[llength $window] != 2} {
            error "lock_trace: window $index is \"$window\", expected {code lock}"
        }
        lassign $window code lock
        lappend codes [to_code $code "lock_trace: window $index code"]
        if {$lock ni {0 1}} {
            error "lock_trace: window $index lock \"$lock\" is not 0 or 1"
        }
        if {$lock == 1 && $first_lock < 0} {
            set first_lock $index
        }
        incr index
    }

    if {$first_lock < 0} {
        return [dict create lock_windows [llength $windows] hold_codes 0 locked 0]
    }
    set reference [lindex $codes $first_lock]
    set hold 0
    foreach code [lrange $codes $first_lock+1 end] {
        set hold [expr {max($hold, abs($code - $reference))}]
    }
    return [dict create lock_windows [expr {$first_lock + 1}] hold_codes $hold locked 1]
}
