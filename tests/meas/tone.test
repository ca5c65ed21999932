source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# RECORDS

# 2 MHz tone of 0.1 V peak on a 0.6 V offset, with a third harmonic at -35 dBc
proc sine_record {start step count} {
    set pi [expr {acos(-1.0)}]
    set third [expr {0.1 * 10.0 ** (-35.0 / 20.0)}]
    set times {}
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set t [expr {$start + $index * $step}]
        lappend times $t
        lappend values [expr {0.6 + 0.1 * sin(2.0 * $pi * 2.0e6 * $t + 0.3)
                              + $third * sin(2.0 * $pi * 6.0e6 * $t + 1.1)}]
    }
    return [list $times $values]
}

# 5.3 us at 1 ns holds 10.6 periods of 2 MHz
set fractional [sine_record 0.0 1e-9 5301]
set whole [sine_record 0.0 1e-9 5001]
set late [sine_record 20e-6 0.5e-9 4001]

# TONE

test tone-1.1 {fundamental peak amplitude, fractional record} -body {
    meas::tone {*}$fractional 2.0e6
} -match relative -result {0.1 1e-3}

test tone-1.2 {fundamental, whole periods} -body {
    meas::tone {*}$whole 2.0e6
} -match relative -result {0.1 1e-3}

test tone-1.3 {third harmonic amplitude} -body {
    meas::tone {*}$fractional 6.0e6
} -match relative -result [list [expr {0.1 * 10.0 ** (-35.0 / 20.0)}] 1e-2]

test tone-1.4 {record that starts late, finer step} -body {
    meas::tone {*}$late 2.0e6
} -match relative -result {0.1 1e-3}

test tone-1.5 {no component at 4 MHz, 60 dB below the fundamental} -body {
    meas::tone {*}$fractional 4.0e6
} -match absolute -result {0.0 1e-4}

test tone-1.6 {one period only} -body {
    meas::tone {*}[sine_record 0.0 1e-9 700] 2.0e6
} -match relative -result {0.1 1e-3}

# HD3

test hd3-1.1 {-35 dBc, fractional record} -body {
    meas::hd3_dbc {*}$fractional 2.0e6
} -match absolute -result {-35.0 0.05}

test hd3-1.2 {-35 dBc, whole periods} -body {
    meas::hd3_dbc {*}$whole 2.0e6
} -match absolute -result {-35.0 0.05}

test hd3-1.3 {-35 dBc, late record} -body {
    meas::hd3_dbc {*}$late 2.0e6
} -match absolute -result {-35.0 0.05}

test hd3-1.4 {-35 dBc, one period only} -body {
    meas::hd3_dbc {*}[sine_record 0.0 1e-9 700] 2.0e6
} -match absolute -result {-35.0 0.05}

# BAD RECORDS

test tone-2.1 {adaptive time steps} -body {
    lassign $fractional times values
    lset times 100 [expr {[lindex $times 100] + 0.4e-9}]
    meas::tone $times $values 2.0e6
} -returnCodes error -match glob -result {tone: samples are not uniform (sample 100 is 0.4 steps off*}

test tone-2.2 {less than one period} -body {
    meas::tone {*}[sine_record 0.0 1e-9 400] 2.0e6
} -returnCodes error -match glob -result {tone: the record (3.99e-07 s) holds less than one period of 2000000.0 Hz}

test tone-2.3 {hd3 needs one period of the fundamental} -body {
    meas::hd3_dbc {*}[sine_record 0.0 1e-9 400] 2.0e6
} -returnCodes error -match glob -result {hd3_dbc: the record * less than one period of 2000000.0 Hz}

test tone-2.4 {unequal lengths} -body {
    meas::tone {0 1e-9 2e-9} {0.1 0.2} 2.0e6
} -returnCodes error -result {tone: 3 times but 2 values}

test tone-2.5 {garbled value} -body {
    lassign $whole times values
    lset values 7 0.6.1
    meas::hd3_dbc $times $values 2.0e6
} -returnCodes error -result {hd3_dbc: value, item 7: "0.6.1" is not a number}

test tone-2.6 {times descending} -body {
    meas::tone {3e-9 2e-9 1e-9 0} {0 1 0 -1} 2.0e6
} -returnCodes error -result {tone: times are not ascending}

test tone-2.7 {zero frequency} -body {
    meas::tone {*}$whole 0
} -returnCodes error -result {tone: frequency 0.0 is not positive}

cleanupTests
