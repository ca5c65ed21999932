source [file join [file dirname [file normalize [info script]]] helpers.tcl]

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
