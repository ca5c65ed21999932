source [file join [file dirname [info script]] lib macro.tcl]

# One sweep of both outputs; sign -1 puts Q behind I (the wanted tone), +1
# ahead of it (the image). The phases are altered in place, so the operating
# point of the code stays the starting guess of the next analysis. Each
# sweep's table stays in the run folder for the datasheet's plots.
proc sweep_plot {session code sign} {
    set name [expr {$sign < 0 ? "wanted" : "image"}]
    set table [file join [bench::get dir] sweep_${code}_$name.txt]
    bench::analysis $session [join [list \
        "alter vsqp acphase = [expr {90 * $sign}]" \
        "alter vsqn acphase = [expr {180 + 90 * $sign}]" \
        "ac lin 240 25k 6e6" \
        "let gain_i = mag(v(out_ip,out_in))" \
        "let gain_q = mag(v(out_qp,out_qn))" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata $table gain_i gain_q"] \n]
    return [meas::read_table $table]
}

# A dead sweep (gains near 1e-16) means that no operating point was found,
# not even by the transient fallback. Such a sweep is solved again in a new
# session from the operating point of the neighbouring code, and fails the
# bench if it is dead again.
proc live_sweep {session_name code sign} {
    upvar 1 $session_name session
    global deck dir
    if {![catch {sweep_plot $session $code $sign} table]
            && [meas::worst [dict get $table gain_i] max] > 1e-3} {
        return $table
    }
    set neighbour [expr {$code > 0 ? $code - 1 : 1}]
    bench::note "code $code: no operating point; solving it again from that of code $neighbour"
    catch {meas::spice_close $session}
    set session [bench::seeded_session $dir $deck filter $code $neighbour]
    set table [sweep_plot $session $code $sign]
    if {[meas::worst [dict get $table gain_i] max] <= 1e-3} {
        error "tuned: no operating point at code $code"
    }
    return $table
}

proc at_frequency {table column frequency} {
    set index 0
    foreach point [dict get $table frequency] {
        if {abs($point - $frequency) < 1.0} {
            return [lindex [dict get $table $column] $index]
        }
        incr index
    }
    error "tuned: $frequency Hz is not a point of the sweep"
}

bench::setup
set dir [bench::get dir]
bench::require_extracted nelif_biquad

# TRIM SEARCH
set codes [bench::locked_codes "tuned: trim search"]

# FILTER AT THE LOCKED CODES
set deck [bench::head "tuned: filter at the locked codes" held]
append deck [bench::supplies steady] [bench::code_drivers [lindex $codes 0]] \
    [bench::macro] [bench::source_ac] [bench::limiter]
set session [bench::held_session $dir $deck filter]

set centre_errors {}
set rejections {}
set noises {}
set bandwidths {}
foreach code $codes {
    meas::spice_cmd $session [bench::code_alters $code]
    set wanted [live_sweep session $code -1]
    set image [live_sweep session $code 1]

    set frequencies {}
    set magnitudes {}
    foreach f [lreverse [dict get $image frequency]] m [lreverse [dict get $image gain_i]] {
        lappend frequencies [expr {-$f}]
        lappend magnitudes $m
    }
    lappend frequencies {*}[dict get $wanted frequency]
    lappend magnitudes {*}[dict get $wanted gain_i]
    set band [meas::passband $frequencies $magnitudes]
    lappend centre_errors [meas::centre_error_pct $band 2e6]
    if {![dict get $band missing]} {
        lappend bandwidths [expr {[dict get $band bandwidth_hz] / 1e6}]
    }

    set wanted_i [at_frequency $wanted gain_i 2e6]
    set wanted_q [at_frequency $wanted gain_q 2e6]
    lappend rejections [meas::rejection_db $wanted_i [at_frequency $image gain_i 2e6] \
        $wanted_q [at_frequency $image gain_q 2e6]]

    set text [bench::analysis $session [join [list \
        "alter vsqp acphase = -90" "alter vsqn acphase = 90" \
        "noise v(out_ip,out_in) vsip lin 1 2e6 2e6" \
        "print onoise_spectrum"] \n]]
    lappend noises [meas::input_noise_nv [meas::printed_value $text onoise_spectrum] $wanted_i]
    bench::note "code $code: centre error [lindex $centre_errors end] %, rejection [lindex $rejections end] dB, noise [lindex $noises end] nV/rtHz"
}
meas::spice_close $session

# FIGURES
bench::figure locked_code [lindex $codes 0] %d
bench::figure centre_error_pct [meas::worst $centre_errors max]
bench::figure image_rejection_db [meas::worst $rejections min]
bench::figure noise_nv_rthz [meas::worst $noises max]
if {[llength $bandwidths] > 0} {
    set worst_bandwidth [lindex [lsort -real -command {apply {{a b} {
        expr {abs($a - 1.06) < abs($b - 1.06) ? -1 : 1}}}} $bandwidths] end]
    bench::figure bandwidth_mhz $worst_bandwidth
} else {
    bench::figure bandwidth_mhz 0
}
