source [file join [file dirname [info script]] lib macro.tcl]

bench::setup
set dir [bench::get dir]

# TRIM SEARCH
set codes [bench::locked_codes "hd3: trim search" none]
set code [lindex $codes 0]

# TONE
# 100 mVpp differential on each input from 4 us, after start-up. The DFT
# takes the last 4 us, 8 whole periods, once the filter has settled.
set deck [bench::head "hd3: 100 mVpp wanted tone at the locked code"]
append deck [bench::supplies] [bench::code_drivers $code] [bench::macro] \
    [bench::source_tone 0.1 2e6 -1 4u] [bench::limiter]
set table [file join $dir tone.txt]

proc tone_run {setting name} {
    global deck dir table
    set session [meas::spice_open $dir "$deck$setting" $name]
    try {
        meas::spice_cmd $session [join [list \
            "save v(out_ip) v(out_in)" \
            "tran 2n 12u 0 5n uic" \
            "linearize v(out_ip) v(out_in)" \
            "let out_i = v(out_ip) - v(out_in)" \
            "set wr_singlescale" "set wr_vecnames" \
            "wrdata $table out_i"] \n]
    } finally {
        catch {meas::spice_close $session}
    }
}

# A comparator trip can stop ngspice on 'timestep too small'; a tighter
# truncation tolerance takes shorter steps into the trips
bench::with_settings "hd3 tone run" tone {{} {.option trtol=1}} tone_run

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
