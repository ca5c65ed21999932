source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# COUNT LAWS

# Stand-in for the oscillator bench, logging every code asked for
proc law_count {law code} {
    lappend ::asked $code
    return [expr [string map [list @code $code] $law]]
}

proc all_counts {law} {
    set counts [dict create]
    for {set code 0} {$code < 128} {incr code} {
        dict set counts $code [expr [string map [list @code $code] $law]]
    }
    return $counts
}

# Search result, agreement with all 128 codes, repeated runs, run count in bounds
proc search_check {law} {
    set ::asked {}
    set result [meas::search_locked [list law_count $law]]
    set full [meas::locked_codes [all_counts $law]]
    set repeats [expr {[llength $::asked] - [llength [lsort -unique $::asked]]}]
    list [dict get $result codes] [expr {[dict get $result codes] eq $full}] \
        $repeats [expr {[llength $::asked] <= 14}]
}

set rising {90.0 * 1.006 ** @code}

# LOCKED CODES

test locked-1.1 {codes inside 127 to 129} -body {
    meas::locked_codes {60 126.5 61 127.4 62 128.2 63 129.0 64 130.1}
} -result {61 62 63}

test locked-1.2 {no code inside, nearest on each side} -body {
    meas::locked_codes {40 120.5 42 126.5 43 129.5 45 135.5}
} -result {42 43}

test locked-1.3 {clamp at 0} -body {
    meas::locked_codes {0 131.0 1 132.0 64 190.0}
} -result 0

test locked-1.4 {clamp at 127} -body {
    meas::locked_codes {127 120.0 126 119.0 64 80.0}
} -result 127

test locked-1.5 {code order in the dict does not matter} -body {
    meas::locked_codes {43 129.5 45 135.5 40 120.5 42 126.5}
} -result {42 43}

test locked-2.1 {every count above 129 without code 0} -body {
    meas::locked_codes {5 131.0 64 190.0}
} -returnCodes error -result {locked_codes: every count is above 129 and code 0 was not run}

test locked-2.2 {every count below 127 without code 127} -body {
    meas::locked_codes {64 80.0 100 120.0}
} -returnCodes error -result {locked_codes: every count is below 127 and code 127 was not run}

test locked-2.3 {code out of range} -body {
    meas::locked_codes {128 127.5}
} -returnCodes error -result {locked_codes: code: "128" is not a code in 0..127}

test locked-2.4 {garbled count} -body {
    meas::locked_codes {64 12x}
} -returnCodes error -result {locked_codes: count of code 64: "12x" is not a number}

test locked-2.5 {empty dict} -body {
    meas::locked_codes {}
} -returnCodes error -result {locked_codes: expects a non-empty dict code -> count}

test locked-2.6 {code with a leading zero} -body {
    meas::locked_codes {064 128.0}
} -returnCodes error -result {locked_codes: code: "064" is not a code in 0..127}

# SEARCH

test search-1.1 {rising law, codes inside the window} -body {
    search_check $rising
} -result {{58 59 60} 1 0 1}

test search-1.2 {neighbours outside the window were run} -body {
    set ::asked {}
    set counts [dict get [meas::search_locked [list law_count $rising]] counts]
    list [expr {[dict get $counts 57] < 127}] [expr {[dict get $counts 61] > 129}]
} -result {1 1}

test search-1.3 {steep law with no code inside} -body {
    search_check {3.0 * @code + 0.5}
} -result {{42 43} 1 0 1}

test search-1.4 {clamp at 0} -body {
    search_check "$rising + 45.0"
} -result {0 1 0 1}

test search-1.5 {clamp at 127} -body {
    search_check "$rising - 80.0"
} -result {127 1 0 1}

test search-1.6 {window that starts at code 0} -body {
    search_check "$rising + 38.0"
} -result {{0 1} 1 0 1}

test search-1.7 {window that ends at code 127} -body {
    search_check "$rising - 63.5"
} -result {{126 127} 1 0 1}

test search-1.8 {slow law, four codes up to 127} -body {
    search_check {70.0 + 0.46 * @code}
} -result {{124 125 126 127} 1 0 1}

test search-1.9 {widening down only finds the lowest locked code and its lower neighbour} -body {
    set ::asked {}
    set result [meas::search_locked [list law_count $rising] {} down]
    set counts [dict get $result counts]
    list [lindex [dict get $result codes] 0] [expr {[dict get $counts 57] < 127}] [dict exists $counts 61]
} -result {58 1 0}

test search-1.10 {no widening stops at the first locked code} -body {
    set ::asked {}
    set result [meas::search_locked [list law_count $rising] {} none]
    set codes [dict get $result codes]
    list [llength $codes] [expr {[lindex $codes 0] in {58 59 60}}] [dict exists [dict get $result counts] 57]
} -result {1 1 0}

test search-1.11 {no widening keeps a bracket with no code inside} -body {
    dict get [meas::search_locked [list law_count {3.0 * @code + 0.5}] {} none] codes
} -result {42 43}

test search-2.1 {count command that returns text} -body {
    meas::search_locked [list apply {{code} {return "timestep too small"}}]
} -returnCodes error -result {search_locked: count of code 64: "timestep too small" is not a number}

test search-2.2 {count command that fails} -body {
    meas::search_locked [list apply {{code} {error "oscillator did not start"}}]
} -returnCodes error -result {oscillator did not start}

test search-2.3 {empty command} -body {
    meas::search_locked {}
} -returnCodes error -result {search_locked: empty count command}

test search-2.4 {unknown widening} -body {
    meas::search_locked [list law_count $rising] {} up
} -returnCodes error -result {search_locked: widen must be both, down or none, not "up"}

# LOCK TRACE

test trace-1.1 {lock in the third window, then one code of dither} -body {
    meas::lock_trace {{63 0} {64 0} {65 1} {64 1} {65 1} {66 1}}
} -result {lock_windows 3 hold_codes 1 locked 1}

test trace-1.2 {largest drift above the lock code} -body {
    meas::lock_trace {{60 1} {61 1} {62 1} {59 1}}
} -result {lock_windows 1 hold_codes 2 locked 1}

test trace-1.3 {largest drift below the lock code} -body {
    meas::lock_trace {{60 1} {59 1} {58 1} {61 1}}
} -result {lock_windows 1 hold_codes 2 locked 1}

test trace-1.4 {never locks} -body {
    meas::lock_trace {{10 0} {11 0} {12 0} {13 0}}
} -result {lock_windows 4 hold_codes 0 locked 0}

test trace-1.5 {locks in the last window} -body {
    meas::lock_trace {{62 0} {63 0} {64 1}}
} -result {lock_windows 3 hold_codes 0 locked 1}

test trace-1.6 {lock that drops later still counts from the first lock} -body {
    meas::lock_trace {{62 0} {63 1} {64 0} {65 0} {66 1}}
} -result {lock_windows 2 hold_codes 3 locked 1}

test trace-2.1 {no windows} -body {
    meas::lock_trace {}
} -returnCodes error -result {lock_trace: no windows}

test trace-2.2 {window without a lock bit} -body {
    meas::lock_trace {{63 0} {64}}
} -returnCodes error -result {lock_trace: window 1 is "64", expected {code lock}}

test trace-2.3 {lock bit that is not 0 or 1} -body {
    meas::lock_trace {{63 0} {64 x}}
} -returnCodes error -result {lock_trace: window 1 lock "x" is not 0 or 1}

test trace-2.4 {code out of range} -body {
    meas::lock_trace {{130 0}}
} -returnCodes error -result {lock_trace: window 0 code: "130" is not a code in 0..127}


# WINDOW COUNT

test count-1.1 {4 MHz over 8 periods counts 128} -body {
    format %.6f [meas::window_count 1.0e-6 1.25e-6 3.0e-6]
} -result 128.000000

test count-1.2 {a slower oscillator counts less, not more} -body {
    expr {[meas::window_count 1.0e-6 1.3e-6 3.4e-6] < 128}
} -result 1

# The second edge may be off by less than half a period over the stretch,
# 6% here, which is far more than the oscillator's jitter
test count-1.3 {a second edge off by 2% still gives whole periods} -body {
    format %.3f [meas::window_count 1.0e-6 1.255e-6 3.0e-6]
} -result 128.000

test count-1.4 {edges out of order fail} -body {
    meas::window_count 2.0e-6 1.5e-6 3.0e-6
} -returnCodes error -match glob -result {window_count: edges out of order*}

test count-1.5 {fewer than four periods fail} -body {
    meas::window_count 1.0e-6 1.25e-6 1.5e-6
} -returnCodes error -match glob -result {window_count: only 2 periods*}

test count-1.6 {a garbled edge fails} -body {
    meas::window_count 1.0e-6 abc 3.0e-6
} -returnCodes error -match glob -result {window_count: second edge*}

# SEARCH COST

test search-cost-1.1 {the secant search runs far fewer codes than all 128} -body {
    set ::asked {}
    meas::search_locked [list law_count {100.0 * 1.0075 ** @code}]
    expr {[llength $::asked] <= 8}
} -result 1

test search-cost-1.2 {known counts are not run again} -body {
    set ::asked {}
    set known [dict create 64 [expr {100.0 * 1.0075 ** 64}]]
    meas::search_locked [list law_count {100.0 * 1.0075 ** @code}] $known
    expr {64 ni $::asked}
} -result 1

cleanupTests
