source [file join [file dirname [info script]] lib macro.tcl]

# Wanted-tone gain at the I output. A log sweep keeps the same relative
# resolution (0.46% a point) from code 0 at the fast corner to code 127 at
# the slow one, and the centre comes from the interpolated -3 dB edges.
proc sweep_gain {session name} {
    set path [file join [bench::get dir] $name.txt]
    meas::spice_cmd $session [join [list "ac dec 500 0.4e6 8e6" \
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
proc checked_sweep {session name} {
    foreach setting {1 0} {
        if {[catch {meas::spice_cmd $session "option noopiter=$setting"
                set sweep [sweep_gain $session $name]}]} {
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
proc robust_sweep {session_name code name {setup ""}} {
    upvar 1 $session_name session
    global deck dir
    set sweep [checked_sweep $session $name]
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
    if {[catch {sweep_gain $session $name} sweep] || [largest [lindex $sweep 1]] <= 1e-3} {
        error "dac: no operating point at code $code"
    }
    meas::spice_cmd $session "option noopiter=1"
    return $sweep
}

bench::setup
set dir [bench::get dir]
set started [clock milliseconds]

# MACRO WITH ITS OSCILLATOR HELD
set deck [bench::head "dac: centre frequency at every code" held]
append deck [bench::supplies steady] [bench::code_drivers 0] [bench::macro] \
    [bench::source_ac] [bench::limiter]
set session [bench::held_session $dir $deck dac]

# CENTRE AT EVERY CODE
# Only the wanted side is swept. At codes 0, 64 and 127 the image tone is
# swept as well, to show that the peak lies at positive frequencies.
set centres {}
set failures {}
for {set code 0} {$code < 128} {incr code} {
    meas::spice_cmd $session [bench::code_alters $code]
    lassign [robust_sweep session $code wanted] frequencies gains
    set band [meas::passband $frequencies $gains]
    if {[dict get $band missing]} {
        lappend centres ""
        lappend failures "code $code has no -3 dB edge [expr {[dict get $band low_hz] eq "" ? "below" : "above"}] its peak at [format %.3f [expr {[dict get $band peak_hz] / 1e6}]] MHz"
    } else {
        lappend centres [dict get $band centre_hz]
    }

    if {$code in {0 64 127}} {
        set image "alter vsqp acphase = 90\nalter vsqn acphase = 270"
        meas::spice_cmd $session $image
        set image_gains [lindex [robust_sweep session $code image $image] 1]
        meas::spice_cmd $session "alter vsqp acphase = -90\nalter vsqn acphase = 90"
        set wanted_peak [largest $gains]
        set image_peak [largest $image_gains]
        bench::note "code $code: wanted peak [format %.3f $wanted_peak], image peak [format %.3f $image_peak]"
        if {$image_peak >= $wanted_peak} {
            lappend failures "code $code peaks at negative frequencies (image [format %.3f $image_peak] against wanted [format %.3f $wanted_peak])"
        }
    }
    if {$code % 16 == 0 || $code == 127} {
        bench::note "code $code: centre [expr {[lindex $centres end] eq "" ? "undefined" : [format %.4f [expr {[lindex $centres end] / 1e6}]]}] MHz"
    }
}
meas::spice_close $session
bench::note "128 codes in [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s"

# FIGURES
set result [bench::dac_figures $centres 2e6]
if {[llength $failures] > 0} {
    foreach failure $failures {
        bench::note "dac: $failure"
    }
    bench::note "dac: the law is not measured, so both figures are printed as failing"
    bench::figure max_step_pct 100
    bench::figure range_margin_pct -100
} else {
    set reversals [dict get $result reversals]
    if {[llength $reversals] > 0} {
        bench::note "dac: the centre falls from code to code + 1 at codes $reversals"
    }
    bench::note "dac: largest step from code [dict get $result largest_step_code]"
    bench::figure max_step_pct [dict get $result max_step_pct]
    bench::figure range_margin_pct [dict get $result range_margin_pct]
}
foreach code {0 127} {
    if {[lindex $centres $code] ne ""} {
        bench::figure f${code}_mhz [expr {[lindex $centres $code] / 1e6}]
    }
}
