source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# COMPLEX HELPERS

proc c_mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc c_div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]
}

proc c_add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

# T0 over a product of real poles, sampled 40 points a decade
proc pole_loop {gain poles {first 10.0} {last 1e9}} {
    set freqs {}
    set gains {}
    for {set point 0} {1} {incr point} {
        set f [expr {$first * pow(10.0, $point / 40.0)}]
        if {$f > $last * (1 + 1e-9)} {
            break
        }
        set value [list $gain 0.0]
        foreach pole $poles {
            set value [c_div $value [list 1.0 [expr {$f / $pole}]]]
        }
        lappend freqs $f
        lappend gains $value
    }
    return [list $freqs $gains]
}

# Exact crossing and margin of such a loop: bisection of |T| = 1 in log
# frequency
proc pole_crossing {gain poles} {
    set low 1.0
    set high 1e12
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set size $gain
        foreach pole $poles {
            set size [expr {$size / hypot(1.0, $middle / $pole)}]
        }
        if {$size > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc pole_margin {gain poles} {
    set low [pole_crossing $gain $poles]
    set phase 0.0
    foreach pole $poles {
        set phase [expr {$phase - atan($low / $pole) * 180.0 / acos(-1.0)}]
    }
    return [expr {180.0 + $phase}]
}

# A gain given as {frequency dB degrees} rows
proc table_loop {rows} {
    set freqs {}
    set gains {}
    foreach row $rows {
        lassign $row f decibels degrees
        set size [expr {pow(10.0, $decibels / 20.0)}]
        set angle [expr {$degrees * acos(-1.0) / 180.0}]
        lappend freqs $f
        lappend gains [list [expr {$size * cos($angle)}] [expr {$size * sin($angle)}]]
    }
    return [list $freqs $gains]
}

# MIDDLEBROOK COMBINATION

# With source impedance Zs and load impedance Zl at the split, the voltage
# and current ratios are tv = T (1 + r) + r and ti = T (1 + 1/r) + 1/r,
# r = Zs/Zl. The combination must return T for any r.
proc injected_ratios {loop ratio} {
    set one {1.0 0.0}
    set inverse [c_div $one $ratio]
    set tv [c_add [c_mul $loop [c_add $one $ratio]] $ratio]
    set ti [c_add [c_mul $loop [c_add $one $inverse]] $inverse]
    list $tv $ti
}

test loop-1.1 {combination returns T for large and complex r} -body {
    set errors {}
    foreach loop {{10.0 0.0} {0.5 -2.0} {-0.3 -0.9}} ratio {{0.01 0.0} {2.0 1.5} {0.3 -4.0}} {
        lassign [injected_ratios $loop $ratio] tv ti
        lassign [lindex [bench::loop_gain [list $tv] [list $ti]] 0] re im
        lappend errors [expr {hypot($re - [lindex $loop 0], $im - [lindex $loop 1]) < 1e-12}]
    }
    set errors
} -result {1 1 1}

test loop-1.2 {the voltage ratio alone is wrong when r is not small} -body {
    lassign [injected_ratios {0.5 -2.0} {2.0 1.5}] tv ti
    expr {hypot([lindex $tv 0] - 0.5, [lindex $tv 1] + 2.0) > 1.0}
} -result 1

test loop-1.3 {lists of unequal length are refused} -body {
    bench::loop_gain {{1 0} {2 0}} {{1 0}}
} -returnCodes error -result {loop_gain: 2 voltage and 1 current ratios}

test loop-1.4 {a point that is not a pair is refused} -body {
    bench::loop_gain {{1 0} {2}} {{1 0} {2 0}}
} -returnCodes error -result {loop_gain: point 1 is not a pair {re im}}

test loop-1.5 {a garbled ratio is refused} -body {
    bench::loop_gain {{1 0} {2 x}} {{1 0} {2 0}}
} -returnCodes error -match glob -result {*voltage ratio 1*not a number}

# PHASE MARGIN

test margin-1.1 {one pole: 180 - atan(sqrt(T0^2 - 1))} -body {
    dict get [bench::phase_margin {*}[pole_loop 100.0 {1e4}]] margin_deg
} -match absolute -result [list [expr {180.0 - atan(sqrt(9999.0)) * 180.0 / acos(-1.0)}] 0.05]

test margin-1.2 {two poles} -body {
    set result [bench::phase_margin {*}[pole_loop 10.0 {1.59e6 1.167e6}]]
    list [dict get $result status] [format %.1f [dict get $result margin_deg]]
} -result [list ok [format %.1f [pole_margin 10.0 {1.59e6 1.167e6}]]]

test margin-1.3 {three poles past -180 degrees give a negative margin} -body {
    dict get [bench::phase_margin {*}[pole_loop 100.0 {1e5 1e5 1e5}]] margin_deg
} -match absolute -result [list [pole_margin 100.0 {1e5 1e5 1e5}] 0.1]

test margin-1.4 {crossing frequency of the two-pole loop} -body {
    lindex [dict get [bench::phase_margin {*}[pole_loop 10.0 {1e6 1e7}]] crossings] 0 0
} -match relative -result [list [pole_crossing 10.0 {1e6 1e7}] 0.002]

test margin-2.1 {three crossings, worst one last} -body {
    set result [bench::phase_margin {*}[table_loop {
        {1e3 20 0} {1e4 10 -60} {1e5 -5 -100} {1e6 5 -150} {1e7 -10 -170} {1e8 -30 -200}}]]
    list [dict get $result status] [llength [dict get $result crossings]] \
        [format %.2f [dict get $result margin_deg]]
} -result {multiple 3 23.33}

test margin-2.2 {three crossings, worst one first} -body {
    set result [bench::phase_margin {*}[table_loop {
        {1e3 20 0} {1e4 10 -150} {1e5 -5 -170} {1e6 5 -100} {1e7 -10 -60} {1e8 -30 -90}}]]
    list [dict get $result status] [format %.2f [dict get $result margin_deg]]
} -result {multiple 16.67}

test margin-3.1 {a loop that never reaches 1 gets 0} -body {
    set result [bench::phase_margin {*}[pole_loop 0.5 {1e6}]]
    list [dict get $result status] [dict get $result margin_deg] [dict get $result crossings]
} -result {no_gain 0.0 {}}

test margin-3.2 {a loop still above 1 at the end of the sweep gets 0} -body {
    set result [bench::phase_margin {*}[pole_loop 1e4 {1e6} 10.0 1e7]]
    list [dict get $result status] [dict get $result margin_deg]
} -result {above_sweep 0.0}

test margin-3.3 {positive feedback at low frequency gets 0} -body {
    set result [bench::phase_margin {*}[pole_loop -10.0 {1e6}]]
    list [dict get $result status] [dict get $result margin_deg]
} -result {positive_feedback 0.0}

# 10 over a pole at 100 kHz and a pole pair at 1 MHz in the right half
# plane, whose phase rises through the pair instead of falling
proc unstable_loop {} {
    set freqs {}
    set gains {}
    for {set point 0} {$point <= 320} {incr point} {
        set f [expr {10.0 * pow(10.0, $point / 40.0)}]
        set x [expr {$f / 1e6}]
        set value [c_div {10.0 0.0} [list [expr {1.0 - $x * $x}] [expr {-0.4 * $x}]]]
        lappend freqs $f
        lappend gains [c_div $value [list 1.0 [expr {$f / 1e5}]]]
    }
    return [list $freqs $gains]
}

test margin-3.4 {right-half-plane poles in T give 0} -body {
    set result [bench::phase_margin {*}[unstable_loop]]
    list [dict get $result status] [dict get $result margin_deg] [expr {[llength [dict get $result crossings]] > 0}]
} -result {phase_lead 0.0 1}

test margin-3.5 {a margin above 180 degrees gives 0} -body {
    set result [bench::phase_margin {*}[table_loop {{1e3 20 0} {1e4 10 20} {1e5 -10 40} {1e6 -20 40}}]]
    list [dict get $result status] [dict get $result margin_deg]
} -result {phase_lead 0.0}

test margin-4.1 {descending frequencies are refused} -body {
    bench::phase_margin {1e3 1e2 1e4} {{1 0} {1 0} {1 0}}
} -returnCodes error -match glob -result {*not positive and ascending at item 1}

test margin-4.2 {a garbled frequency is refused} -body {
    bench::phase_margin {1e3 1e4x 1e5} {{1 0} {1 0} {1 0}}
} -returnCodes error -match glob -result {*not a number}

test margin-4.3 {lists of unequal length are refused} -body {
    bench::phase_margin {1e3 1e4 1e5} {{1 0} {1 0}}
} -returnCodes error -result {phase_margin: 3 frequencies but 2 gains}

# INJECTION IN NGSPICE

# A two-stage loop opened between node y (driven, 100 kOhm and 0.5 pF) and
# node x (load, 1 MOhm and 1 pF). Its loop gain is g1 Z1 g2 (Zy || Zx),
# with Z1 = 100 kOhm || 1 pF. The load impedance is close to the source
# impedance near the crossing, where the voltage ratio alone is far off.
set loop_deck {two-stage loop
g1 0 m x 0 100u
r1 m 0 100k
c1 m 0 1p
g2 y 0 m 0 11u
ry y 0 100k
cy y 0 0.5p
rx x 0 1meg
cx x 0 1p
}

proc loop_margin {} {
    set parallel [expr {1e6 * 1e5 / (1e6 + 1e5)}]
    set pi [expr {acos(-1.0)}]
    pole_margin [expr {100e-6 * 1e5 * 11e-6 * $parallel}] \
        [list [expr {1.0 / (2 * $pi * 1e5 * 1e-12)}] [expr {1.0 / (2 * $pi * $parallel * 1.5e-12)}]]
}

proc injected_margin {name driven load} {
    set dir [run_dir $name]
    bench_env $dir
    set session [meas::spice_open $dir "$::loop_deck[bench::injection $driven $load].end\n" loop]
    try {
        set loop [bench::measure_loop $session $driven $load "dec 40 10 1g" loop]
    } finally {
        meas::spice_close $session
    }
    bench::phase_margin [dict get $loop frequency] [dict get $loop gain]
}

test inject-1.1 {double injection gives the known margin} -body {
    dict get [injected_margin inject y x] margin_deg
} -match absolute -result [list [loop_margin] 0.3]

test inject-1.2 {injection swapped end for end does not pass as the loop} -body {
    set result [injected_margin inject_swapped x y]
    expr {[dict get $result status] ne "ok" || abs([dict get $result margin_deg] - [loop_margin]) > 5}
} -result 1

# NETLIST VARIANTS

set detector [bench::read_spice nelif_cmd]

test netlist-1.1 {continuations, comments and braces} -body {
    bench::logical_lines "* title\nxa n1 n2 cell w={n * 1u} l=2u ; note\n+ m=2\n\n.ends"
} -result {{xa n1 n2 cell {w={n * 1u}} l=2u m=2} .ends}

test netlist-1.2 {a continuation with nothing to continue is refused} -body {
    bench::logical_lines "+ m=2"
} -returnCodes error -match glob -result {*has no line to continue}

test netlist-2.1 {subcircuit found by name} -body {
    set lines [bench::subckt_lines $detector nelif_cmd]
    list [lindex $lines 0] [lindex $lines end] [llength $lines]
} -result {{.subckt nelif_cmd outp outn vcm vbn vcas vdd vss} {.ends nelif_cmd} 14}

test netlist-2.2 {a missing subcircuit is refused} -body {
    bench::subckt_lines $detector nelif_cmd2
} -returnCodes error -result {netlist: no subcircuit nelif_cmd2}

test netlist-2.3 {a subcircuit defined twice is refused} -body {
    bench::subckt_lines "$detector\n$detector" nelif_cmd
} -returnCodes error -result {netlist: subcircuit nelif_cmd is defined twice}

test netlist-2.4 {a subcircuit without .ends is refused} -body {
    bench::subckt_lines ".subckt a p q\nr1 p q 1k\n" a
} -returnCodes error -result {netlist: subcircuit a has no .ends}

# The detector split as the bench does it
proc split_detector {lines} {
    bench::split_net $lines feedback driven load \
        {{xref 0} {xdiode 0} {xdiode 1}} {{xtrim1 1} {xtrim2 1}}
}

test netlist-3.1 {feedback node split between the diode and the trim gates} -body {
    set lines [split_detector [bench::subckt_lines $detector nelif_cmd]]
    set found {}
    foreach words $lines {
        if {[lindex $words 0] in {xref xdiode xtrim1 xtrim2}} {
            lappend found [lrange $words 0 3]
        }
    }
    list $found [string first feedback [bench::lines_text $lines]]
} -result {{{xref driven vcm tail} {xdiode driven driven vdd} {xtrim1 outp load vdd} {xtrim2 outn load vdd}} -1}

test netlist-3.2 {a terminal on the net that is not listed is refused} -body {
    bench::split_net [bench::subckt_lines $detector nelif_cmd] feedback driven load \
        {{xdiode 0} {xdiode 1}} {{xtrim1 1} {xtrim2 1}}
} -returnCodes error -result {netlist: node 0 of xref is on feedback but on neither side of the split}

test netlist-3.3 {a listed terminal that is not on the net is refused} -body {
    bench::split_net [bench::subckt_lines $detector nelif_cmd] feedback driven load \
        {{xref 0} {xdiode 0} {xdiode 1}} {{xtrim1 1} {xtrim2 1} {xbleed1 1}}
} -returnCodes error -result {netlist: node 1 of xbleed1 is not on feedback}

test netlist-3.4 {a pin cannot be split} -body {
    bench::split_net [bench::subckt_lines $detector nelif_cmd] vcm driven load {{xref 1}} {}
} -returnCodes error -match glob -result {*vcm is a pin of nelif_cmd*}

test netlist-4.1 {variant pins go after the last pin, before parameters} -body {
    set lines [bench::subckt_lines [bench::read_spice nelif_ota] nelif_ota]
    set lines [bench::subckt_variant $lines nelif_ota_open {extra1 extra2}]
    list [lindex $lines 0] [lindex $lines end]
} -result {{.subckt nelif_ota_open outp outn inp inn vbn vbp vcas vdd vss extra1 extra2 n=4} {.ends nelif_ota_open}}

test netlist-4.2 {an instance moved to a variant keeps its parameters} -body {
    set lines [bench::subckt_lines [bench::read_spice nelif_biquad] nelif_biquad]
    set lines [bench::swap_instance $lines xgm3i nelif_ota nelif_ota_open {extra1 extra2}]
    lindex $lines [bench::find_instance $lines xgm3i nelif_ota_open]
} -result {xgm3i out_ip out_in n1ip n1in vbn vbp3i vcas vdd vss extra1 extra2 nelif_ota_open n=5}

test netlist-4.3 {an instance of another cell is refused} -body {
    bench::swap_instance [bench::subckt_lines [bench::read_spice nelif_biquad] nelif_biquad] \
        xcmli nelif_cmd nelif_cmd_open {a b}
} -returnCodes error -result {netlist: xcmli is a nelif_cmload, expected a nelif_cmd}

test netlist-4.4 {a missing instance is refused} -body {
    bench::drop_instance [bench::subckt_lines [bench::read_spice nelif_biquad] nelif_biquad] \
        xcmdz nelif_cmd
} -returnCodes error -result {netlist: 0 instances named xcmdz, expected one}

test netlist-4.5 {a node moved only where the old net is} -body {
    set lines [bench::subckt_lines [bench::read_spice nelif_top] nelif_top]
    list [lindex [bench::reconnect $lines xvcm nelif_vcm 4 vcm vcm_sense] [bench::find_instance $lines xvcm nelif_vcm]] \
        [catch {bench::reconnect $lines xvcm nelif_vcm 3 vcm vcm_sense} message] $message
} -result {{xvcm vcm ibvcm vdd vss vcm_sense nelif_vcm} 1 {netlist: node 3 of xvcm is not vcm}}

clean_runs
cleanupTests
