source [file join [file dirname [info script]] lib macro.tcl]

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
    set wanted [bench::live_sweep session $deck $code -1]
    set image [bench::live_sweep session $deck $code 1]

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
