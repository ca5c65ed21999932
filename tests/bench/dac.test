source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# LAWS

# Exponential law of 0.75% a code from 1.25 MHz, the shape of the DAC
proc exponential_law {first ratio} {
    set centres {}
    for {set code 0} {$code < 128} {incr code} {
        lappend centres [expr {$first * pow($ratio, $code)}]
    }
    return $centres
}

# Uniform 10 kHz steps with one step of 30 kHz after the given code
proc law_with_bump {code} {
    set centres {}
    set centre 1.3e6
    for {set index 0} {$index < 128} {incr index} {
        lappend centres $centre
        set centre [expr {$centre + ($index == $code ? 30e3 : 10e3)}]
    }
    return $centres
}

# STEP AND RANGE

test dac-1.1 {largest step of an exponential law is the last one} -body {
    set result [bench::dac_figures [exponential_law 1.25e6 1.0075] 2e6]
    list [dict get $result largest_step_code] \
        [format %.4f [dict get $result max_step_pct]]
} -result [list 126 [format %.4f [expr {1.25e6 * pow(1.0075, 126) * 0.0075 / 2e6 * 100}]]]

test dac-1.2 {range margin of an exponential law is set by code 0} -body {
    dict get [bench::dac_figures [exponential_law 1.25e6 1.0075] 2e6] range_margin_pct
} -match relative -result [list [expr {min(2e6 - 1.25e6, 1.25e6 * pow(1.0075, 127) - 2e6) / 2e6 * 100}] 1e-9]

test dac-2.1 {largest step early in the law} -body {
    set result [bench::dac_figures [law_with_bump 10] 2e6]
    list [dict get $result largest_step_code] [format %.3f [dict get $result max_step_pct]]
} -result {10 1.500}

test dac-2.2 {largest step late in the law} -body {
    set result [bench::dac_figures [law_with_bump 120] 2e6]
    list [dict get $result largest_step_code] [format %.3f [dict get $result max_step_pct]]
} -result {120 1.500}

test dac-3.1 {range margin set by code 0} -body {
    set centres [lreplace [law_with_bump 200] 127 127 2.8e6]
    dict get [bench::dac_figures $centres 2e6] range_margin_pct
} -match relative -result {35.0 1e-9}

test dac-3.2 {range margin set by code 127} -body {
    set centres [lreplace [law_with_bump 200] 0 0 1.0e6]
    set centres [lreplace $centres 127 127 2.1e6]
    dict get [bench::dac_figures $centres 2e6] range_margin_pct
} -match relative -result {5.0 1e-9}

test dac-3.3 {a law that misses the target has a negative margin} -body {
    set centres [lreplace [law_with_bump 200] 127 127 1.9e6]
    dict get [bench::dac_figures $centres 2e6] range_margin_pct
} -match relative -result {-5.0 1e-9}

test dac-4.1 {a falling step is counted by its size and listed} -body {
    set centres {}
    foreach centre [law_with_bump 200] {
        lappend centres [expr {[llength $centres] > 50 ? $centre - 35e3 : $centre}]
    }
    set result [bench::dac_figures $centres 2e6]
    list [dict get $result reversals] [dict get $result largest_step_code] \
        [format %.3f [dict get $result max_step_pct]]
} -result {50 50 1.250}

# UNDEFINED CENTRES

test dac-5.1 {a code without a centre gives the failing pair} -body {
    set centres [lreplace [exponential_law 1.25e6 1.0075] 40 40 ""]
    set result [bench::dac_figures $centres 2e6]
    list [dict get $result max_step_pct] [dict get $result range_margin_pct] [dict get $result missing]
} -result {100.0 -100.0 40}

test dac-5.2 {codes 0 and 127 without a centre} -body {
    set centres [lreplace [exponential_law 1.25e6 1.0075] 0 0 ""]
    set centres [lreplace $centres 127 127 ""]
    dict get [bench::dac_figures $centres 2e6] missing
} -result {0 127}

# BAD INPUT

test dac-6.1 {127 centres are refused} -body {
    bench::dac_figures [lrange [exponential_law 1.25e6 1.0075] 1 end] 2e6
} -returnCodes error -result {dac_figures: 127 centres, expected one for each of the 128 codes}

test dac-6.2 {a garbled centre is refused} -body {
    bench::dac_figures [lreplace [exponential_law 1.25e6 1.0075] 7 7 1.9MHz] 2e6
} -returnCodes error -match glob -result {*centre of code 7*not a number}

test dac-6.3 {a negative centre is refused} -body {
    bench::dac_figures [lreplace [exponential_law 1.25e6 1.0075] 7 7 -1e6] 2e6
} -returnCodes error -match glob -result {*centre of code 7 * is not positive}

test dac-6.4 {a zero target is refused} -body {
    bench::dac_figures [exponential_law 1.25e6 1.0075] 0
} -returnCodes error -match glob -result {*not positive}

# SWEEP RESOLUTION

# The bench sweeps 500 points a decade on the grid that starts at 0.4 MHz,
# over the full band to 8 MHz or a band cut from it, and takes the centre
# from the interpolated -3 dB edges. A shifted Butterworth lowpass
# of half-bandwidth 0.265 f has its edges at f -+ 0.265 f, so its centre is f.
# A code step is about 0.75%, so the centre must hold to 0.05%.
proc shifted_response {centre} {
    set half [expr {0.265 * $centre}]
    set freqs {}
    set mags {}
    for {set point 0} {$point <= 650} {incr point} {
        set f [expr {0.4e6 * pow(10.0, $point / 500.0)}]
        if {$f > 8e6 * (1 + 1e-9)} {
            break
        }
        lappend freqs $f
        lappend mags [expr {1.0 / sqrt(1.0 + pow(($f - $centre) / $half, 4))}]
    }
    return [list $freqs $mags]
}

test dac-7.1 {centre on the bench grid within 0.05% from 1 to 4 MHz} -body {
    set worst 0.0
    foreach centre {1.0e6 1.5e6 2.0e6 2.77e6 3.9e6} {
        set band [meas::passband {*}[shifted_response $centre]]
        set worst [expr {max($worst, abs([dict get $band centre_hz] - $centre) / $centre * 100)}]
    }
    expr {$worst < 0.05}
} -result 1

# OPERATING POINT SEEDS

test seed-1.1 {node voltages become nodesets, currents and device nodes do not} -body {
    bench::nodeset_line "op output\nvcm = 6.3e-01\nv(out_ip) = 0.61\nvsupply#branch = -1e-5\nn.x1.nm#gp = 0.2\ni(vinject) = 0\nxmacro.vbn = 0.3"
} -result ".nodeset v(vcm)=0.63 v(out_ip)=0.61 v(xmacro.vbn)=0.3\n"

test seed-1.2 {a node printed twice with one value is kept once} -body {
    bench::nodeset_line "v(vcm) = 0.63\nvcm = 6.3e-01"
} -result ".nodeset v(vcm)=0.63\n"

test seed-1.3 {a node printed twice with two values is refused} -body {
    bench::nodeset_line "v(vcm) = 0.63\nvcm = 0.64"
} -returnCodes error -result {nodeset_line: vcm is printed as 0.63 and 0.64}

test seed-1.4 {an operating point without node voltages is refused} -body {
    bench::nodeset_line "vsupply#branch = -1e-5\nno values here"
} -returnCodes error -result {nodeset_line: no node voltage in the operating point}

test seed-1.5 {a garbled voltage is refused} -body {
    bench::nodeset_line "vcm = 0.6.3"
} -returnCodes error -match glob -result {*nodeset_line: vcm*not a number}

# A divider for vcm and the seven bit sources, each on its own load
set seed_deck "seed test
vsupply vdd 0 1.2
r1 vdd vcm 10k
r2 vcm 0 10k
"
for {set bit 0} {$bit < 7} {incr bit} {
    append seed_deck "vbit$bit bit$bit 0 dc 0\nrbit$bit bit$bit 0 1k\n"
}

test seed-2.1 {a seeded session starts from the neighbour and sits at the code} -setup {
    set dir [run_dir seed]
    bench_env $dir
} -body {
    set session [bench::seeded_session $dir $seed_deck seeded 5 4]
    set text [meas::spice_cmd $session "op\nprint v(vcm) v(bit0) v(bit2)"]
    meas::spice_close $session
    set channel [open [file join $dir seeded.sp]]
    set deck [read $channel]
    close $channel
    list [regexp {\.nodeset [^\n]*v\(bit2\)=1\.2} $deck] [meas::printed_value $text v(vcm)] \
        [meas::printed_value $text v(bit0)] [meas::printed_value $text v(bit2)]
} -result {1 0.6 1.2 1.2}

test seed-2.2 {a neighbour without an operating point is an error} -setup {
    set dir [run_dir seed_bad]
    bench_env $dir
} -body {
    bench::seeded_session $dir [string map {"r2 vcm 0 10k" "r2 vcm 0 10"} $seed_deck] seeded 5 4
} -returnCodes error -result {seeded_session: no operating point at code 4 either}

clean_runs
cleanupTests
