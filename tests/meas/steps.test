source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project_root meas steps.tcl]

# LAWS

# A DAC-like law: 78 + n units in each of four segments scaled by 1.414
proc segmented_law {} {
    set levels {}
    for {set code 0} {$code < 128} {incr code} {
        lappend levels [expr {(78 + ($code & 31)) * pow(1.414, $code >> 5)}]
    }
    return $levels
}

# Centre as the law to a power that falls from 0.7 to about 0.55
proc centre_of {level} {
    set x [expr {log($level / 78.0)}]
    return [expr {1.2e6 * exp((0.7 - 0.06 * $x) * $x)}]
}

proc centres_at {levels codes} {
    set centres [dict create]
    foreach code $codes {
        dict set centres $code [centre_of [lindex $levels $code]]
    }
    return $centres
}

proc all_codes {} {
    set codes {}
    for {set code 0} {$code < 128} {incr code} {
        lappend codes $code
    }
    return $codes
}

set base {0 16 32 48 64 80 96 112 127}

# KNOWN ANSWERS

test steps-1.1 {every code measured: the largest step and its code} -body {
    set levels [segmented_law]
    set result [meas::step_bounds $levels [centres_at $levels [all_codes]] $::base]
    set largest 0.0
    for {set code 0} {$code < 127} {incr code} {
        set step [expr {[centre_of [lindex $levels $code+1]] - [centre_of [lindex $levels $code]]}]
        if {$step > $largest} {
            set largest $step
            set where $code
        }
    }
    list [expr {abs([dict get $result measured_hz] - $largest) < 1e-6}] \
        [expr {[dict get $result measured_code] == $where}] [dict get $result open] \
        [dict size [dict get $result bounds]]
} -result {1 1 {} 0}

test steps-1.2 {an exact power law gives its exponent on every stretch} -body {
    set levels [segmented_law]
    set centres [dict create]
    foreach code $::base {
        dict set centres $code [expr {1e6 * pow([lindex $levels $code], 0.6)}]
    }
    lsort -unique [lmap value [dict get [meas::step_bounds $levels $centres $::base] exponents] {format %.6f $value}]
} -result 0.600000

test steps-1.3 {a bound holds every step it covers and is less than 10% above it} -body {
    set levels [segmented_law]
    set result [meas::step_bounds $levels [centres_at $levels $::base] $::base 0.0]
    set worst_low 1.0
    set worst_high 0.0
    dict for {code bound} [dict get $result bounds] {
        set step [expr {[centre_of [lindex $levels $code+1]] - [centre_of [lindex $levels $code]]}]
        set ratio [expr {$bound / $step}]
        set worst_low [expr {min($worst_low, $ratio)}]
        set worst_high [expr {max($worst_high, $ratio)}]
    }
    list [expr {$worst_low >= 1.0}] [expr {$worst_high < 1.1}] [dict size [dict get $result bounds]]
} -result {1 1 127}

test steps-1.4 {the exact step, not twice it, when both ends are measured} -body {
    set levels [lrepeat 128 1.0]
    for {set code 1} {$code < 128} {incr code} {
        lset levels $code [expr {[lindex $levels $code-1] * 1.01}]
    }
    set centres [dict create 0 1e6 16 [expr {1e6 * pow(1.01, 9.6)}] 17 [expr {1e6 * pow(1.01, 10.2)}] \
        127 [expr {1e6 * pow(1.01, 76.2)}]]
    set result [meas::step_bounds $levels $centres {0 16 127}]
    list [dict get $result measured_code] \
        [format %.2f [dict get $result measured_hz]] \
        [format %.2f [expr {1e6 * pow(1.01, 10.2) - 1e6 * pow(1.01, 9.6)}]]
} -result [list 16 [format %.2f [expr {1e6 * pow(1.01, 10.2) - 1e6 * pow(1.01, 9.6)}]] \
    [format %.2f [expr {1e6 * pow(1.01, 10.2) - 1e6 * pow(1.01, 9.6)}]]]

# WORST STEP EITHER WAY

# A law of 1% steps with one step of 3% early or late
proc bumped_law {bump} {
    set levels {1.0}
    for {set code 1} {$code < 128} {incr code} {
        lappend levels [expr {[lindex $levels end] * ($code - 1 == $bump ? 1.03 : 1.01)}]
    }
    return $levels
}

test steps-2.1 {an unmeasured bump early in the law leads the open steps} -body {
    set levels [bumped_law 20]
    set centres [dict create]
    foreach code $::base {
        dict set centres $code [expr {1e6 * pow([lindex $levels $code], 0.6)}]
    }
    lindex [dict get [meas::step_bounds $levels $centres $::base] open] 0
} -result 20

test steps-2.2 {an unmeasured bump late in the law leads the open steps} -body {
    set levels [bumped_law 110]
    set centres [dict create]
    foreach code $::base {
        dict set centres $code [expr {1e6 * pow([lindex $levels $code], 0.6)}]
    }
    lindex [dict get [meas::step_bounds $levels $centres $::base] open] 0
} -result 110

test steps-2.3 {a measured bump closes every step below it} -body {
    set levels [bumped_law 110]
    set codes [concat $::base {110 111}]
    set centres [dict create]
    foreach code $codes {
        dict set centres $code [expr {1e6 * pow([lindex $levels $code], 0.6)}]
    }
    set result [meas::step_bounds $levels $centres $::base]
    list [dict get $result measured_code] [dict get $result open]
} -result {110 {}}

test steps-2.4 {a falling law step is listed and bounded by its size} -body {
    set levels [bumped_law 200]
    lset levels 40 [expr {[lindex $levels 39] / 1.02}]
    set centres [dict create]
    foreach code $::base {
        dict set centres $code [expr {1e6 * pow([lindex $levels $code], 0.6)}]
    }
    set result [meas::step_bounds $levels $centres $::base]
    set true [expr {1e6 * (pow([lindex $levels 39], 0.6) - pow([lindex $levels 40], 0.6))}]
    list [dict get $result reversals] [expr {[dict get [dict get $result bounds] 39] >= $true}]
} -result {39 1}

# PREMISE

test steps-3.1 {an exponent that turns is refused} -body {
    set levels [bumped_law 200]
    set centres [dict create]
    foreach code $::base {
        dict set centres $code [expr {1e6 * pow([lindex $levels $code], 0.6) * ($code == 64 ? 1.05 : 1.0)}]
    }
    meas::step_bounds $levels $centres $::base
} -returnCodes error -match glob -result {step_bounds: the centre's exponent turns at code *}

test steps-3.2 {a law that falls between base codes is refused} -body {
    set levels [bumped_law 200]
    lset levels 16 [expr {[lindex $levels 0] / 2}]
    meas::step_bounds $levels [dict create 0 1e6 16 1.1e6 127 2e6] {0 16 127}
} -returnCodes error -result {step_bounds: the law does not rise from code 0 to code 16}

# BAD INPUT

test steps-4.1 {127 law values are refused} -body {
    meas::step_bounds [lrange [bumped_law 200] 1 end] {0 1e6 127 2e6} {0 64 127}
} -returnCodes error -result {step_bounds: 127 law values, expected one for each of the 128 codes}

test steps-4.2 {a garbled law value is refused} -body {
    meas::step_bounds [lreplace [bumped_law 200] 5 5 0.4uA] {0 1e6 127 2e6} {0 64 127}
} -returnCodes error -match glob -result {*law at code 5*not a number}

test steps-4.3 {a negative centre is refused} -body {
    meas::step_bounds [bumped_law 200] {0 1e6 64 -1.5e6 127 2e6} {0 64 127}
} -returnCodes error -match glob -result {*centre of code 64 * is not positive}

test steps-4.4 {a base without code 127 is refused} -body {
    meas::step_bounds [bumped_law 200] {0 1e6 64 1.5e6 120 2e6} {0 64 120}
} -returnCodes error -match glob -result {*must hold 0, 127 and at least one more*}

test steps-4.5 {a base code without a centre is refused} -body {
    meas::step_bounds [bumped_law 200] {0 1e6 127 2e6} {0 64 127}
} -returnCodes error -result {step_bounds: base code 64 has no measured centre}

test steps-4.6 {a code out of range is refused} -body {
    meas::step_bounds [bumped_law 200] {0 1e6 64 1.5e6 128 2e6 127 2e6} {0 64 127}
} -returnCodes error -match glob -result {*"128" is not a code in 0..127}

# SWEEP GRID

test grid-1.1 {a point of the grid is its own point both ways} -body {
    set point [expr {0.4e6 * pow(10.0, 213 / 500.0)}]
    list [expr {abs([meas::grid_point $point 0.4e6 500 down] / $point - 1) < 1e-9}] \
        [expr {abs([meas::grid_point $point 0.4e6 500 up] / $point - 1) < 1e-9}]
} -result {1 1}

test grid-1.2 {a frequency between points goes to the points on either side} -body {
    set low [meas::grid_point 1.3e6 0.4e6 500 down]
    set high [meas::grid_point 1.3e6 0.4e6 500 up]
    list [expr {$low < 1.3e6 && $high > 1.3e6}] \
        [expr {abs(500 * log10($high / $low) - 1) < 1e-6}] \
        [expr {abs(500 * log10($low / 0.4e6) - round(500 * log10($low / 0.4e6))) < 1e-6}]
} -result {1 1 1}

test grid-1.3 {below the start the points go on down} -body {
    expr {abs([meas::grid_point 0.39e6 0.4e6 500 down] / (0.4e6 * pow(10.0, -6 / 500.0)) - 1) < 1e-9}
} -result 1

test grid-2.1 {a garbled frequency is refused} -body {
    meas::grid_point 1.3MHz 0.4e6 500 down
} -returnCodes error -match glob -result {grid_point: frequency*not a number}

test grid-2.2 {an unknown direction is refused} -body {
    meas::grid_point 1.3e6 0.4e6 500 nearest
} -returnCodes error -result {grid_point: direction "nearest" is neither down nor up}

test grid-2.3 {a zero start is refused} -body {
    meas::grid_point 1.3e6 0 500 up
} -returnCodes error -result {grid_point: frequency, start and points a decade must be positive}

cleanupTests
