source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# RESPONSES

# The prototype moved to the centre, on the bench's grid of 25 kHz to 6 MHz
proc shifted {centre f0 q gain {tilt 0.0}} {
    set freqs {}
    set mags {}
    for {set point 1} {$point <= 240} {incr point} {
        set f [expr {$point * 25e3}]
        set w [expr {($f - $centre) / $f0}]
        lappend freqs $f
        lappend mags [expr {$gain * (1.0 + $tilt * $w) / hypot(1.0 - $w * $w, $w / $q)}]
    }
    return [list $freqs $mags]
}


# FIT

proc within {fit expected tolerance} {
    set worst 0.0
    foreach key {centre_hz f0_hz q gain} value $expected {
        set worst [expr {max($worst, abs([dict get $fit $key] / $value - 1))}]
    }
    expr {$worst < $tolerance ? "ok" : "off by [format %.3g $worst]: [lmap key {centre_hz f0_hz q gain} {dict get $fit $key}]"}
}

test fit-1.1 {Butterworth prototype at 2 MHz, within 0.1%} -body {
    within [model::fit {*}[shifted 2e6 0.53e6 0.7071 2.4]] {2e6 0.53e6 0.7071 2.4} 1e-3
} -result ok

test fit-1.2 {peaked prototype at 1.6 MHz: f0 and Q apart} -body {
    within [model::fit {*}[shifted 1.6e6 0.4e6 1.2 1.8]] {1.6e6 0.4e6 1.2 1.8} 1e-3
} -result ok

test fit-1.3 {damped prototype at 3.1 MHz between grid points} -body {
    within [model::fit {*}[shifted 3.1127e6 0.81e6 0.55 3.0]] {3.1127e6 0.81e6 0.55 3.0} 1e-3
} -result ok

test fit-1.4 {a tilted response keeps its centre from the edges and its gain at the centre} -body {
    set response [shifted 2e6 0.53e6 0.7071 2.4 0.05]
    set fit [model::fit {*}$response]
    set band [meas::passband {*}$response]
    list [expr {[dict get $fit centre_hz] == [dict get $band centre_hz]}] \
        [expr {abs([dict get $fit gain] - [model::at_frequency {*}$response [dict get $band centre_hz]]) < 1e-12}] \
        [expr {abs([dict get $fit f0_hz] / 0.53e6 - 1) < 0.05}]
} -result {1 1 1}

test fit-2.1 {a sweep that ends inside the band is refused} -body {
    lassign [shifted 2e6 0.53e6 0.7071 2.4] freqs mags
    model::fit [lrange $freqs 0 89] [lrange $mags 0 89]
} -returnCodes error -match glob -result {fit: the sweep has no -3 dB edge above its peak at *}

test fit-2.2 {too few points within 10 dB of the peak} -body {
    model::fit {1e6 1.5e6 2e6 2.5e6 3e6} {0.1 1.0 2.0 1.0 0.1}
} -returnCodes error -result {fit: only 3 points lie within 10 dB of the peak}

test fit-2.3 {a garbled magnitude is refused} -body {
    lassign [shifted 2e6 0.53e6 0.7071 2.4] freqs mags
    model::fit $freqs [lreplace $mags 10 10 x]
} -returnCodes error -match glob -result {*"x" is not a number}

test fit-2.4 {a skirt that no Q from 0.25 to 4 fits is refused} -body {
    set freqs {}
    set mags {}
    for {set point 0} {$point <= 40} {incr point} {
        set w [expr {($point - 20) / 10.0}]
        lappend freqs [expr {1.5e6 + $point * 25e3}]
        lappend mags [expr {1.0 / sqrt(1.0 + 1.2 * $w * $w - 0.05 * $w ** 4)}]
    }
    model::fit $freqs $mags
} -returnCodes error -result {fit: the skirt's best Q lies at the end of 0.25 to 4 (0.25)}

# BOTH SIDES

test sides-1.1 {the image sweep becomes negative frequencies, ascending} -body {
    model::both_sides {1e6 2e6} {0.5 2.0} {1e6 2e6} {0.1 0.03}
} -result {{-2000000.0 -1000000.0 1e6 2e6} {0.03 0.1 0.5 2.0}}

# AGREEMENT

test agree-1.1 {model centre against the transistor centre} -body {
    model::agreement_pct 2.05e6 2.0e6
} -match relative -result {2.5 1e-9}

test agree-1.2 {the transistor centre is the reference} -body {
    model::agreement_pct 2.0e6 2.05e6
} -match relative -result {2.439024 1e-6}

test agree-2.1 {a zero centre is refused} -body {
    model::agreement_pct 2.0e6 0
} -returnCodes error -result {agreement_pct: centres must be positive (model 2.0e6, transistor 0)}

test agree-2.2 {a garbled centre is refused} -body {
    model::agreement_pct 2.0e6 2.0MHz
} -returnCodes error -result {agreement_pct: transistor centre: "2.0MHz" is not a number}

test pick-1.1 {the model's own code among the locked codes} -body {
    list [model::pick_locked {58 59 60} 59] [model::pick_locked {60 59 58} 59]
} -result {59 59}

test pick-1.2 {the nearest locked code, in both orders} -body {
    list [model::pick_locked {85 88} 87] [model::pick_locked {88 85} 87] \
        [model::pick_locked {85 88} 86] [model::pick_locked {88 85} 86]
} -result {88 88 85 85}

test pick-1.3 {a tie goes to the lower code, in both orders} -body {
    list [model::pick_locked {58 60} 59] [model::pick_locked {60 58} 59]
} -result {58 58}

test pick-2.1 {no locked code} -body {
    model::pick_locked {} 59
} -returnCodes error -result {pick_locked: no transistor locked code}

test pick-2.2 {a code out of range} -body {
    model::pick_locked {58 128} 59
} -returnCodes error -result {pick_locked: locked code: "128" is not a code in 0..127}

# ICARUS OUTPUT

set locked_run "lock_windows 6\nlocked 1\nlocked_code 59\ntone 2125000.0 2.0\ntone 1875000.0 2.1\ntone 2000000.0 2.4\nend\n"

test run-1.1 {a locked run} -body {
    set run [model::parse_run $locked_run]
    list [dict get $run lock_windows] [dict get $run locked] [dict get $run locked_code] [llength [dict get $run tones]]
} -result {6 1 59 3}

test run-1.2 {a run that never locked} -body {
    set run [model::parse_run "lock_windows 128\nlocked 0\nend\n"]
    list [dict get $run lock_windows] [dict get $run locked] [dict exists $run locked_code]
} -result {128 0 0}

test run-2.1 {a run without its end line} -body {
    model::parse_run [string map {end\n ""} $locked_run]
} -returnCodes error -result {parse_run: the run has no end line}

test run-2.2 {a line after the end} -body {
    model::parse_run "${locked_run}tone 1.0 2.0\n"
} -returnCodes error -result {parse_run: line 8 "tone 1.0 2.0" follows the end line}

test run-2.3 {a stray line} -body {
    model::parse_run "VCD info: dumpfile\n$locked_run"
} -returnCodes error -result {parse_run: line 1 "VCD info: dumpfile" is not a line of the model testbench}

test run-2.4 {a garbled gain} -body {
    model::parse_run [string map {"2.4\n" "2,4\n"} $locked_run]
} -returnCodes error -result {parse_run: line 6 gain: "2,4" is not a number}

test run-2.5 {a locked run without its code} -body {
    model::parse_run [string map {"locked_code 59\n" ""} $locked_run]
} -returnCodes error -result {parse_run: the model locked but printed no locked_code}

test run-2.6 {a run without lock_windows} -body {
    model::parse_run "locked 0\nend\n"
} -returnCodes error -result {parse_run: the run printed no lock_windows}

test run-2.7 {lock_windows printed twice} -body {
    model::parse_run "lock_windows 6\n$locked_run"
} -returnCodes error -result {parse_run: lock_windows is printed twice}

# MODEL PASSBAND

proc tones {centre} {
    set result {}
    foreach f {-1e6 1.0e6 1.5e6 1.75e6 2.0e6 2.25e6 2.5e6 3.0e6} {
        set w [expr {($f - $centre) / 0.53e6}]
        lappend result [list $f [expr {2.4 / hypot(1.0 - $w * $w, $w / 0.7071)}]]
    }
    return $result
}

test band-1.1 {tones in any order, with a repeat, give the edges' midpoint} -body {
    set list [tones 2.1e6]
    set shuffled [concat [lrange $list 4 end] [lrange $list 0 3] [list [lindex $list 4]]]
    expr {abs([dict get [model::tone_band $shuffled] centre_hz] - [dict get [model::tone_band $list] centre_hz]) < 1e-6}
} -result 1

test band-1.2 {the centre follows the tones} -body {
    dict get [model::tone_band [tones 2.1e6]] centre_hz
} -match relative -result {2.1e6 0.01}

test band-2.1 {one frequency with two gains} -body {
    model::tone_band [concat [tones 2e6] {{2.0e6 1.0}}]
} -returnCodes error -match glob -result {tone_band: 2000000.0 Hz has two gains, * and 1.0}

test band-2.2 {a tone that is not a pair} -body {
    model::tone_band [concat [tones 2e6] {{2.0e6}}]
} -returnCodes error -result {tone_band: "2.0e6" is not a pair {frequency gain}}

# COUNT FROM TWO EDGES

test span-1.1 {two periods of 250 ns count 128} -body {
    meas::span_count 1.0e-6 1.5e-6 2
} -match relative -result {128 1e-9}

test span-1.2 {the periods scale the count} -body {
    meas::span_count 1.0e-6 1.5e-6 4
} -match relative -result {256 1e-9}

test span-2.1 {edges out of order} -body {
    meas::span_count 1.5e-6 1.0e-6 2
} -returnCodes error -result {span_count: edges out of order (1.5e-6, 1e-6)}

test span-2.2 {periods not a positive integer} -body {
    meas::span_count 1.0e-6 1.5e-6 0
} -returnCodes error -result {span_count: periods "0" is not a positive integer}

test span-2.3 {a garbled edge} -body {
    meas::span_count 1.0e-6 late 2
} -returnCodes error -result {span_count: last edge: "late" is not a number}

cleanupTests
