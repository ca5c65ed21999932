source [file join [file dirname [info script]] lib macro.tcl]
source [file join [file dirname [info script]] lib model.tcl]

# One .ac sweep of the I output; sign -1 puts Q behind I (the wanted tone),
# +1 ahead of it (the image). Each sweep stays in the run folder.
proc sweep_plot {session code sign} {
    set name [expr {$sign < 0 ? "wanted" : "image"}]
    set table [file join [bench::get dir] sweep_${code}_$name.txt]
    bench::analysis $session [join [list \
        "alter vsqp acphase = [expr {90 * $sign}]" \
        "alter vsqn acphase = [expr {180 + 90 * $sign}]" \
        "ac lin 240 25k 6e6" \
        "let gain_i = mag(v(out_ip,out_in))" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata $table gain_i"] \n]
    return [meas::read_table $table]
}

# A dead sweep (gains near 1e-16) means that no operating point was found.
# It is solved again in a new session from the operating point of the
# neighbouring code, and fails the bench if it is dead again.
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
        error "model: no operating point at code $code"
    }
    return $table
}

# Runs a tool in the run folder with its output in a log, and fails with
# the log's end when the tool fails
proc run_tool {dir log command} {
    set here [pwd]
    cd $dir
    try {
        set status [catch {exec {*}$command >& $log} message options]
    } finally {
        cd $here
    }
    set channel [open [file join $dir $log]]
    set text [read $channel]
    close $channel
    if {$status} {
        set lines [lrange [split [string trimright $text] \n] end-9 end]
        error "model: [lindex $command 0] failed ($message), log [file join $dir $log]:\n  [join $lines "\n  "]"
    }
    return $text
}

proc elapsed {} {
    global started
    return "[format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
}

bench::setup
set dir [bench::get dir]
set started [clock milliseconds]
bench::require_extracted nelif_biquad

# OSCILLATOR
# The trim search, then every eighth code in the same transient
set sweep {}
for {set code 0} {$code < 128} {incr code 8} {
    lappend sweep $code
}
lappend sweep 127
set deck [bench::head "model: trim search and oscillator sweep" search]
append deck [bench::supplies] [bench::code_drivers 64] [bench::macro]
set search [bench::search $deck $dir both $sweep 1]
set counts [dict get $search counts]
set locked [dict get $search codes]
bench::note "locked codes: $locked; [dict size $counts] codes counted in [elapsed]"

# FILTER
# .ac of the held macro at every code counted. The table gets the fit of
# each wanted sweep. At the locked codes the image is swept as well, and
# the centre is taken from -6 to +6 MHz as the tuned bench takes it.
set deck [bench::head "model: filter at the codes counted" held]
append deck [bench::supplies steady] [bench::code_drivers [lindex $locked 0]] \
    [bench::macro] [bench::source_ac] [bench::limiter]
set session [bench::held_session $dir $deck filter]
set rows {}
set transistor_centres [dict create]
foreach code [lsort -integer [dict keys $counts]] {
    meas::spice_cmd $session [bench::code_alters $code]
    set wanted [live_sweep session $code -1]
    set fit [model::fit [dict get $wanted frequency] [dict get $wanted gain_i]]
    set osc_hz [expr {[dict get $counts $code] / 32e-6}]
    lappend rows [list $code $osc_hz [dict get $fit centre_hz] [dict get $fit f0_hz] \
        [dict get $fit q] [dict get $fit gain]]
    bench::note [format "code %d: osc %.4f MHz, centre %.4f MHz, f0 %.4f MHz, Q %.4f, gain %.4f" \
        $code [expr {$osc_hz / 1e6}] [expr {[dict get $fit centre_hz] / 1e6}] \
        [expr {[dict get $fit f0_hz] / 1e6}] [dict get $fit q] [dict get $fit gain]]
    if {$code in $locked} {
        set image [live_sweep session $code 1]
        set band [meas::passband {*}[model::both_sides \
            [dict get $wanted frequency] [dict get $wanted gain_i] \
            [dict get $image frequency] [dict get $image gain_i]]]
        if {[dict get $band missing]} {
            dict set transistor_centres $code ""
            bench::note "code $code: the transistor response has a -3 dB edge missing"
        } else {
            dict set transistor_centres $code [dict get $band centre_hz]
            bench::note "code $code: transistor centre [format %.4f [expr {[dict get $band centre_hz] / 1e6}]] MHz"
        }
    }
}
meas::spice_close $session
bench::note "[llength $rows] codes on .ac in [elapsed]"

# TABLE
set seed [bench::get seed]
set table [file join $dir model_table.txt]
model::write_table $table [list \
    "Generated by benches/model.tcl at corner [bench::get corner][expr {$seed eq "" ? "" : ", seed $seed"}], run folder $dir, [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]" \
    "Oscillator from the trim search's transient, filter from .ac of the held macro with the extracted core"] $rows

# MODEL FROM RESET
set root $::bench::root
set sources [concat [lsort [glob [file join $root model *.sv]]] \
    [list [file join $root rtl tune_ctrl.sv] [file join $root benches model_tb.sv]]]
run_tool $dir iverilog.log [concat [list iverilog -g2012 -o model.vvp] $sources]
set run [model::parse_run [run_tool $dir model_run.log {vvp -n model.vvp +nelif_table=model_table.txt}]]
bench::note "model run in [elapsed]"

# FIGURES
bench::figure lock_windows [dict get $run lock_windows] %d
if {![dict get $run locked]} {
    bench::note "model: lock never rose in [dict get $run lock_windows] windows, so the centres are not compared"
    bench::figure centre_agreement_pct 100
    bench::figure transistor_code [lindex $locked 0] %d
    exit 0
}
set model_code [dict get $run locked_code]
set model_band [model::tone_band [dict get $run tones]]
set transistor_code [model::pick_locked $locked $model_code]
set transistor_centre [dict get $transistor_centres $transistor_code]
if {[dict get $model_band missing] || $transistor_centre eq ""} {
    bench::note "model: a -3 dB edge is missing in the [expr {[dict get $model_band missing] ? "model's" : "transistor"}] response, so the agreement is printed as failing"
    set agreement 100
} else {
    set agreement [model::agreement_pct [dict get $model_band centre_hz] $transistor_centre]
    bench::figure model_centre_mhz [expr {[dict get $model_band centre_hz] / 1e6}]
    bench::figure transistor_centre_mhz [expr {$transistor_centre / 1e6}]
}
bench::figure centre_agreement_pct $agreement
bench::figure model_code $model_code %d
bench::figure transistor_code $transistor_code %d
