source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# RESPONSES

# Second-order bandpass with its -3 dB edges at 1.47 and 2.53 MHz. The edges
# are not symmetric about f0, so a swapped edge shows up in low_hz and high_hz.
proc bandpass_response {first step last} {
    set f0 [expr {sqrt(1.47e6 * 2.53e6)}]
    set q [expr {$f0 / 1.06e6}]
    set freqs {}
    set mags {}
    for {set f $first} {$f <= $last} {set f [expr {$f + $step}]} {
        lappend freqs $f
        lappend mags [expr {1.0 / sqrt(1.0 + $q * $q * ($f / $f0 - $f0 / $f) ** 2)}]
    }
    return [list $freqs $mags]
}

# First-order lowpass shifted to +2 MHz, with a smaller image lobe at -2 MHz
proc complex_response {first step last} {
    set freqs {}
    set mags {}
    for {set f $first} {$f <= $last} {set f [expr {$f + $step}]} {
        set wanted [expr {1.0 / sqrt(1.0 + (($f - 2.0e6) / 0.53e6) ** 2)}]
        set image [expr {0.3 / sqrt(1.0 + (($f + 2.0e6) / 0.53e6) ** 2)}]
        lappend freqs $f
        lappend mags [expr {max($wanted, $image)}]
    }
    return [list $freqs $mags]
}

# PASSBAND

test passband-1.1 {bandpass centre is the midpoint of the edges} -body {
    dict get [meas::passband {*}[bandpass_response 0.1e6 13e3 6e6]] centre_hz
} -match relative -result {2.0e6 1e-3}

test passband-1.2 {bandpass bandwidth} -body {
    dict get [meas::passband {*}[bandpass_response 0.1e6 13e3 6e6]] bandwidth_hz
} -match relative -result {1.06e6 1e-3}

test passband-1.3 {lower edge below the peak} -body {
    dict get [meas::passband {*}[bandpass_response 0.1e6 13e3 6e6]] low_hz
} -match relative -result {1.47e6 1e-3}

test passband-1.4 {upper edge above the peak} -body {
    dict get [meas::passband {*}[bandpass_response 0.1e6 13e3 6e6]] high_hz
} -match relative -result {2.53e6 1e-3}

test passband-1.5 {peak frequency and value} -body {
    set band [meas::passband {*}[bandpass_response 0.1e6 13e3 6e6]]
    list [expr {abs([dict get $band peak_hz] - sqrt(1.47e6 * 2.53e6)) < 13e3}] \
        [format %.4f [dict get $band peak]] [dict get $band missing]
} -result {1 1.0000 0}

test passband-2.1 {complex response over -6 to +6 MHz picks the wanted side} -body {
    set band [meas::passband {*}[complex_response -6e6 13e3 6e6]]
    list [expr {[dict get $band peak_hz] > 0}] [dict get $band missing]
} -result {1 0}

test passband-2.2 {complex response centre} -body {
    dict get [meas::passband {*}[complex_response -6e6 13e3 6e6]] centre_hz
} -match relative -result {2.0e6 1e-3}

test passband-2.3 {complex response bandwidth} -body {
    dict get [meas::passband {*}[complex_response -6e6 13e3 6e6]] bandwidth_hz
} -match relative -result {1.06e6 1e-3}

test passband-3.1 {sweep that starts inside the band has no lower edge} -body {
    set band [meas::passband {*}[bandpass_response 1.6e6 13e3 6e6]]
    list [dict get $band missing] [dict get $band low_hz] [dict get $band centre_hz] \
        [dict get $band bandwidth_hz] [expr {abs([dict get $band high_hz] - 2.53e6) < 2.53e3}]
} -result {1 {} {} {} 1}

test passband-3.2 {sweep that ends inside the band has no upper edge} -body {
    set band [meas::passband {*}[bandpass_response 0.1e6 13e3 2.2e6]]
    list [dict get $band missing] [dict get $band high_hz] \
        [expr {abs([dict get $band low_hz] - 1.47e6) < 1.47e3}]
} -result {1 {} 1}

test passband-4.1 {unequal list lengths} -body {
    meas::passband {1 2 3} {1 2}
} -returnCodes error -result {passband: 3 frequencies but 2 magnitudes}

test passband-4.2 {too few points} -body {
    meas::passband {1 2} {1 2}
} -returnCodes error -result {passband: needs at least 3 points, got 2}

test passband-4.3 {frequencies not ascending} -body {
    meas::passband {1 3 2 4} {1 2 1 0.5}
} -returnCodes error -result {passband: frequencies are not ascending at item 2}

test passband-4.4 {zero magnitude} -body {
    meas::passband {1 2 3} {0.5 1 0}
} -returnCodes error -result {passband: magnitude 0.0 at item 2 is not positive}

test passband-4.5 {text in place of a magnitude} -body {
    meas::passband {1 2 3} {0.5 one 0.2}
} -returnCodes error -result {passband: magnitude, item 1: "one" is not a number}

# CENTRE ERROR

test centre-1.1 {centre above target} -body {
    meas::centre_error_pct {missing 0 centre_hz 2.08e6} 2.0e6
} -match relative -result {4.0 1e-9}

test centre-1.2 {centre below target gives the same size} -body {
    meas::centre_error_pct {missing 0 centre_hz 1.92e6} 2.0e6
} -match relative -result {4.0 1e-9}

test centre-1.3 {missing edge gives exactly 100} -body {
    meas::centre_error_pct [meas::passband {*}[bandpass_response 1.6e6 13e3 6e6]] 2.0e6
} -result 100.0

test centre-1.4 {measured bandpass} -body {
    meas::centre_error_pct [meas::passband {*}[bandpass_response 0.1e6 13e3 6e6]] 2.0e6
} -match absolute -result {0.0 0.1}

test centre-2.1 {not a passband result} -body {
    meas::centre_error_pct {peak 1} 2.0e6
} -returnCodes error -result {centre_error_pct: band has no missing (not a passband result)}

test centre-2.2 {zero target} -body {
    meas::centre_error_pct {missing 0 centre_hz 2.0e6} 0
} -returnCodes error -result {centre_error_pct: target 0 Hz is not positive}

# REJECTION

test rejection-1.1 {I branch worse} -body {
    meas::rejection_db 1.0 0.05 1.0 0.02
} -match relative -result {26.0206 1e-5}

test rejection-1.2 {Q branch worse} -body {
    meas::rejection_db 1.0 0.02 1.0 0.05
} -match relative -result {26.0206 1e-5}

test rejection-1.3 {amplitude ratio in dB (20 log10)} -body {
    meas::rejection_db 0.5 0.05 0.8 0.08
} -match relative -result {20.0 1e-9}

test rejection-1.4 {image larger than wanted is negative} -body {
    meas::rejection_db 0.1 0.2 1.0 0.01
} -match relative -result {-6.0206 1e-5}

test rejection-2.1 {zero image amplitude} -body {
    meas::rejection_db 1.0 0 1.0 0.02
} -returnCodes error -result {rejection_db: I amplitudes must be positive (wanted 1.0, image 0.0)}

test rejection-2.2 {negative Q amplitude} -body {
    meas::rejection_db 1.0 0.01 -1.0 0.02
} -returnCodes error -result {rejection_db: Q amplitudes must be positive (wanted -1.0, image 0.02)}

test rejection-2.3 {text amplitude} -body {
    meas::rejection_db 1.0 0.01 1.0 low
} -returnCodes error -result {rejection_db: Q image amplitude: "low" is not a number}

# WORST

test worst-1.1 {max, largest last} -body {
    meas::worst {1.5 -2 3.25} max
} -result 3.25

test worst-1.2 {max, largest first} -body {
    meas::worst {3.25 -2 1.5} max
} -result 3.25

test worst-1.3 {min, smallest last} -body {
    meas::worst {1.5 3.25 -2} min
} -result -2.0

test worst-1.4 {min, smallest first} -body {
    meas::worst {-2 3.25 1.5} min
} -result -2.0

test worst-2.1 {empty list} -body {
    meas::worst {} max
} -returnCodes error -result {worst: no values}

test worst-2.2 {non-number} -body {
    meas::worst {1.0 nan 2.0} min
} -returnCodes error -result {worst: value, item 1: "nan" is not a number}

test worst-2.3 {unknown kind} -body {
    meas::worst {1.0 2.0} mean
} -returnCodes error -result {worst: kind must be max or min, not "mean"}

cleanupTests
