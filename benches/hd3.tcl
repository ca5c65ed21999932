source [file join [file dirname [info script]] lib macro.tcl]

bench::setup
set dir [bench::get dir]

# TRIM SEARCH
set codes [bench::locked_codes "hd3: trim search"]
set code [lindex $codes 0]

# TONE
# 100 mVpp differential on each input from 4 us, after start-up. The DFT
# takes the last 4 us, 8 whole periods, once the filter has settled.
set deck [bench::head "hd3: 100 mVpp wanted tone at the locked code"]
append deck [bench::supplies] [bench::code_drivers $code] [bench::macro] \
    [bench::source_tone 0.1 2e6 -1 4u] [bench::limiter]
set table [file join $dir tone.txt]

# ngspice can stop on 'timestep too small' inside a comparator transition
# (seen at ss_cold and ff_hot), so the run starts again from zero with
# another numerical setting
set done 0
set attempt 0
foreach setting {{} {.option reltol=5e-5} {.option method=trap} {.option reltol=1e-3}} {
    set session [meas::spice_open $dir "$deck$setting\n" tone[incr attempt]]
    try {
        meas::spice_cmd $session [join [list \
            "save v(out_ip) v(out_in)" \
            "tran 2n 12u 0 5n uic" \
            "linearize v(out_ip) v(out_in)" \
            "let out_i = v(out_ip) - v(out_in)" \
            "set wr_singlescale" "set wr_vecnames" \
            "wrdata $table out_i"] \n]
        set done 1
    } trap {} {message} {
        if {![string match -nocase "*timestep too small*" $message]} {
            error $message
        }
        bench::note "tone run stopped by ngspice at a time step; running it again with another numerical setting"
    } finally {
        catch {meas::spice_close $session}
    }
    if {$done} {
        break
    }
}
if {!$done} {
    error "hd3: the tone run failed with every numerical setting"
}

set data [meas::read_table $table]
set times {}
set values {}
foreach time [dict get $data time] value [dict get $data out_i] {
    if {$time >= 8e-6} {
        lappend times $time
        lappend values $value
    }
}
bench::figure locked_code $code %d
bench::figure output_mvpp [expr {2e3 * [meas::tone $times $values 2e6]}]
bench::figure hd3_dbc [meas::hd3_dbc $times $values 2e6]
