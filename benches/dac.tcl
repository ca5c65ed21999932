source [file join [file dirname [info script]] lib macro.tcl]
source [file join $::bench::root meas steps.tcl]

# LAW OF THE DAC

# The bias block and the DAC with the filter's tails on vbn, their drains
# held where the OTAs hold them. A replica finger gives the tail current at
# each code. Every bias output but the DAC's sinks into a fixed voltage.
proc law_deck {} {
    set deck "* dac: tail current at every code\n"
    append deck ".include [bench::get header]\n.include [bench::get netlist]\n"
    append deck [bench::supplies steady] [bench::code_drivers 0]
    append deck {
xbias iref ibdac ibvcm ibcmp ladbot ladtop vdd 0 nelif_bias
xdac vbn code0 code1 code2 code3 code4 code5 code6 ibdac vdd 0 nelif_dac
vload_vcm ibvcm 0 0.7
vload_cmp ibcmp 0 0.35
vload_ladder_sink ladbot 0 0.65
vload_ladder_source ladtop 0 0.75
* The tails sit at 0.2 V at 1.08 V and -40 C and at 0.3 V elsewhere. A B-source picks the
* level, since .param cannot read the temperature.
btail tail 0 v={vdd}<1.1 && temper<0 ? 0.2 : 0.3
xtails tail vbn 0 0 sg13_lv_nmos w=520u l=3u ng=260
xwire_vbn vbn 0 cparasitic c=200f
vreplica replica tail 0
xreplica replica vbn 0 0 sg13_lv_nmos w=2u l=3u ng=1
}
    return $deck
}

proc measure_law {dir} {
    set session [meas::spice_open $dir [law_deck] dac_law]
    meas::spice_cmd $session "optran 1 1 1 20n 40u 0"
    set levels {}
    for {set code 0} {$code < 128} {incr code} {
        set text [meas::spice_cmd $session \
            "[bench::code_alters $code]\nop\nlet tail_current = -i(vreplica)\nprint tail_current\nprint v(vbn)"]
        set current [meas::printed_value $text tail_current]
        if {$current <= 0 || [meas::printed_value $text v(vbn)] <= 0.05} {
            meas::spice_close $session
            error "dac: no operating point of the DAC at code $code"
        }
        lappend levels $current
    }
    meas::spice_close $session
    return $levels
}

# CENTRE OF ONE CODE

# Wanted-tone gain at the I output, 500 points a decade (0.46% a point)
# over the band given.
proc sweep_gain {session name band} {
    lassign $band low high
    set path [file join [bench::get dir] $name.txt]
    bench::analysis $session [join [list "ac dec 500 $low $high" \
        "let gain_i = mag(v(out_ip,out_in))" \
        "set wr_singlescale" "set wr_vecnames" "wrdata $path gain_i"] \n]
    set table [meas::read_table $path]
    return [list [dict get $table frequency] [dict get $table gain_i]]
}

proc largest {values} {
    return [tcl::mathfunc::max {*}$values]
}

# A failed operating point leaves the macro near 0 V with no error line and
# a gain near 1e-16, where the image response alone is about 0.1. gmin
# stepping comes first because it is 15% faster than the plain Newton
# start where both work. Returns nothing when neither finds the point.
proc checked_sweep {session name band} {
    foreach setting {1 0} {
        if {[catch {meas::spice_cmd $session "option noopiter=$setting"
                set sweep [sweep_gain $session $name $band]}]} {
            continue
        }
        if {[largest [lindex $sweep 1]] > 1e-3} {
            meas::spice_cmd $session "option noopiter=1"
            return $sweep
        }
    }
    return {}
}

# Sweeps one code, and if that fails, again in a new session that starts
# from the operating point of the neighbouring code, after the commands in
# setup. The session in use may change, so it is passed by name.
proc robust_sweep {session_name code name band {setup ""}} {
    upvar 1 $session_name session
    global deck dir
    set sweep [checked_sweep $session $name $band]
    if {[llength $sweep] > 0} {
        return $sweep
    }
    set neighbour [expr {$code > 0 ? $code - 1 : 1}]
    bench::note "code $code: no operating point; solving it again from that of code $neighbour"
    catch {meas::spice_close $session}
    set session [bench::seeded_session $dir $deck dac $code $neighbour]
    if {$setup ne ""} {
        meas::spice_cmd $session $setup
    }
    if {[catch {sweep_gain $session $name $band} sweep] || [largest [lindex $sweep 1]] <= 1e-3} {
        error "dac: no operating point at code $code"
    }
    meas::spice_cmd $session "option noopiter=1"
    return $sweep
}

# The band is centred on a guess from the two measured codes nearest in tail
# current (the centre goes about as the current to the power 0.5 to 0.7),
# wide enough for both -3 dB edges with the guess 15% off. The full band is
# swept when nothing is measured yet or an edge falls outside. The band's
# ends lie on the full sweep's grid.
proc measure_centre {session_name code} {
    upvar 1 $session_name session
    global centres levels failures
    set full {0.4e6 8e6}
    set band $full
    if {[dict size $centres] > 0} {
        set level [lindex $levels $code]
        set nearest [lsort -real -index 0 [lmap other [dict keys $centres] {
            list [expr {abs(log($level / [lindex $levels $other]))}] $other
        }]]
        set first [lindex $nearest 0 1]
        set exponent 0.6
        if {[llength $nearest] > 1} {
            set second [lindex $nearest 1 1]
            set span [expr {log([lindex $levels $second] / [lindex $levels $first])}]
            if {abs($span) > 0.02} {
                set exponent [expr {log([dict get $centres $second] / [dict get $centres $first]) / $span}]
                set exponent [expr {min(0.8, max(0.4, $exponent))}]
            }
        }
        set guess [expr {[dict get $centres $first] * pow($level / [lindex $levels $first], $exponent)}]
        set band [list [meas::grid_point [expr {$guess / 1.6}] 0.4e6 500 down] \
            [meas::grid_point [expr {$guess * 1.6}] 0.4e6 500 up]]
    }
    lassign [robust_sweep session $code wanted $band] frequencies gains
    set result [meas::passband $frequencies $gains]
    if {[dict get $result missing] && $band ne $full} {
        bench::note "code $code: an edge lies outside [join $band { to }] Hz; sweeping the full band"
        lassign [robust_sweep session $code wanted $full] frequencies gains
        set result [meas::passband $frequencies $gains]
    }
    if {[dict get $result missing]} {
        lappend failures "code $code has no -3 dB edge [expr {[dict get $result low_hz] eq "" ? "below" : "above"}] its peak at [format %.3f [expr {[dict get $result peak_hz] / 1e6}]] MHz"
        return ""
    }
    dict set centres $code [dict get $result centre_hz]
    return $gains
}

# Only the wanted side is swept at most codes. At codes 0, 64 and 127 the
# image tone is swept as well, to show that the peak lies at positive
# frequencies.
proc check_image {session_name code wanted_gains} {
    upvar 1 $session_name session
    global failures
    set image "alter vsqp acphase = 90\nalter vsqn acphase = 270"
    meas::spice_cmd $session $image
    set image_gains [lindex [robust_sweep session $code image {0.4e6 8e6} $image] 1]
    meas::spice_cmd $session "alter vsqp acphase = -90\nalter vsqn acphase = 90"
    set wanted_peak [largest $wanted_gains]
    set image_peak [largest $image_gains]
    bench::note "code $code: wanted peak [format %.3f $wanted_peak], image peak [format %.3f $image_peak]"
    if {$image_peak >= $wanted_peak} {
        lappend failures "code $code peaks at negative frequencies (image [format %.3f $image_peak] against wanted [format %.3f $wanted_peak])"
    }
}

proc visit {session_name code} {
    upvar 1 $session_name session
    global centres
    meas::spice_cmd $session [bench::code_alters $code]
    set gains [measure_centre session $code]
    if {$code in {0 64 127} && $gains ne ""} {
        check_image session $code $gains
    }
    if {[dict exists $centres $code]} {
        bench::note "code $code: centre [format %.4f [expr {[dict get $centres $code] / 1e6}]] MHz"
    }
}

bench::setup
set dir [bench::get dir]
set started [clock milliseconds]

# LAW AT EVERY CODE
set levels [measure_law $dir]
bench::note "law: tail current [format %.4f [expr {[lindex $levels 0] * 1e6}]] uA at code 0, [format %.4f [expr {[lindex $levels 127] * 1e6}]] uA at code 127, in [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s"

# MACRO WITH ITS OSCILLATOR HELD
set deck [bench::head "dac: centre frequency against the code" held]
append deck [bench::supplies steady] [bench::code_drivers 0] [bench::macro] \
    [bench::source_ac] [bench::limiter]
set session [bench::held_session $dir $deck dac]

# CENTRES ON THE BASE CODES
set centres [dict create]
set failures {}
set base {0 16 32 48 64 80 96 112 127}
foreach code {64 0 127 16 32 48 80 96 112} {
    visit session $code
}

# STEPS NOT YET BOUNDED
# Every step whose bound reaches the largest measured step gets both ends
# measured, three steps a round, until the measured steps hold the largest.
set result ""
while {[llength $failures] == 0} {
    set result [meas::step_bounds $levels $centres $base]
    set open [dict get $result open]
    if {[llength $open] == 0} {
        break
    }
    foreach step [lrange $open 0 2] {
        foreach code [list $step [expr {$step + 1}]] {
            if {![dict exists $centres $code]} {
                visit session $code
            }
        }
    }
}
meas::spice_close $session
bench::note "[dict size $centres] codes simulated, in [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s in all"

# FIGURES
if {[llength $failures] > 0} {
    foreach failure $failures {
        bench::note "dac: $failure"
    }
    bench::note "dac: the law is not measured, so both figures are printed as failing"
    bench::figure max_step_pct 100
    bench::figure range_margin_pct -100
    exit 0
}
set reversals [dict get $result reversals]
if {[llength $reversals] > 0} {
    bench::note "dac: the tail current falls from code to code + 1 at codes $reversals"
}
bench::note "dac: exponent of the centre against the tail current, stretch by stretch: [join [lmap value [dict get $result exponents] {format %.3f $value}] { }]"
bench::note "dac: largest measured step from code [dict get $result measured_code], largest bound of a step not measured [format %.1f [dict get $result bound_hz]] Hz (from code [dict get $result bound_code])"
set largest_step [expr {max([dict get $result measured_hz], [dict get $result bound_hz])}]
set low [dict get $centres 0]
set high [dict get $centres 127]
bench::figure max_step_pct [expr {$largest_step / 2e6 * 100}]
bench::figure range_margin_pct [expr {min(2e6 - $low, $high - 2e6) / 2e6 * 100}]
bench::figure f0_mhz [expr {$low / 1e6}]
bench::figure f127_mhz [expr {$high / 1e6}]
