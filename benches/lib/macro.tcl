namespace eval ::bench {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
    variable env
}

source [file join $::bench::root meas measure.tcl]
source [file join $::bench::root meas spice.tcl]

# RUN ENVIRONMENT

# signoff starts every command bench with these set. A bench run by hand
# gets the same error as one whose header is missing.
proc ::bench::setup {} {
    variable env
    set env [dict create]
    foreach {key name} {
        header SIGNOFF_HEADER netlist SIGNOFF_NETLIST dir SIGNOFF_DIR
        corner SIGNOFF_CORNER vdd SIGNOFF_VDD vddd SIGNOFF_VDDD temp SIGNOFF_TEMP
    } {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "bench: $name is not set; run the bench through signoff"
        }
        dict set env $key $::env($name)
    }
    foreach key {header netlist} {
        if {![file isfile [dict get $env $key]]} {
            error "bench: [dict get $env $key] does not exist"
        }
    }
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
    dict set env seed $seed
    meas::spice_init [dict get $env dir]
    return $env
}

proc ::bench::get {key} {
    variable env
    return [dict get $env $key]
}

# Figures go to stdout as 'name = value'; everything else goes to stderr so
# that signoff never reads a progress line as a figure.
proc ::bench::figure {name value {format %.4g}} {
    puts stdout "$name = [format $format $value]"
    flush stdout
}

# Notes never take the form 'name = number', which signoff reads as a figure
# on either stream.
proc ::bench::note {text} {
    puts stderr [string map {" = " ": "} $text]
    flush stderr
}

# DECK PIECES

# The upper levels are included here, the leaf cells come from signoff's
# netlist. The form of the top follows the analysis:
#   whole     the macro as drawn, for transients of the whole circuit
#   held      the whole macro with the oscillator's comparator outputs held,
#             so that the operating point of the small-signal analyses
#             exists (a free-running oscillator has none)
#   search    the macro without its filter, for trim searches: the
#             oscillator with its bias, DAC, vcm and cascode bias
# Each form keeps every device in its place, so that every device keeps its
# mismatch draw: ngspice draws instance by instance, and the filter is the
# top's last instance, so leaving it out moves no other draw.
proc ::bench::head {title {form whole}} {
    variable root
    set text "* $title\n"
    append text ".include [get header]\n.include [get netlist]\n"
    switch -- $form {
        whole {
            append text [biquad_include]
            append text ".include [file join $root spice nelif_osc.sp]\n"
            append text ".include [file join $root spice nelif_top.sp]\n"
        }
        held {
            append text [biquad_include]
            append text [oscillator_held]
            append text ".include [file join $root spice nelif_top.sp]\n"
        }
        search {
            append text ".include [file join $root spice nelif_osc.sp]\n"
            append text [top_without_filter]
        }
        default {
            error "bench: unknown form \"$form\" of the top"
        }
    }
    return $text
}

# The biquad comes from signoff's netlist where the bench lists it (drawn
# and extracted, or its schematic under --schematic). A bench that does not
# list it simulates the hand-written schematic, which carries no wire loads
# since the core is drawn, so the loads of the drawn nodes are added here:
# per side, the extracted total less the part between the sides, and that
# part between them (signoff extract, 20 Dec 2026, mean of the two sides).
proc ::bench::netlist_text {} {
    set channel [open [get netlist]]
    set text [read $channel]
    close $channel
    return $text
}

proc ::bench::biquad_include {} {
    if {[regexp -nocase {(?n)^\s*\.subckt\s+nelif_biquad\s} [netlist_text]]} {
        return ""
    }
    # node pair, to vss a side, between the sides (fF)
    set loads ""
    foreach {pair side between} {n1i 263 61 n1q 262 61 out_i 200 46 out_q 200 46} {
        append loads "xwest_${pair}p ${pair}p vss cparasitic c=${side}f\n"
        append loads "xwest_${pair}n ${pair}n vss cparasitic c=${side}f\n"
        append loads "xwest_$pair ${pair}p ${pair}n cparasitic c=${between}f\n"
    }
    append loads "xwest_vbn vbn vss cparasitic c=1308f"
    set text [read_spice nelif_biquad]
    if {![regsub -nocase {(?n)^\.ends\s+nelif_biquad\s*$} $text "[string trim $loads]\n.ends nelif_biquad" text]} {
        error "bench: nelif_biquad.sp has no '.ends nelif_biquad' line"
    }
    return "$text\n"
}

# The rows bound to the extracted core must not pass on the schematic, so
# a bench that judges them stops when signoff hands it anything else.
proc ::bench::require_extracted {cell} {
    set netlist [netlist_text]
    if {![regexp -nocase "(?n)^\\*\\s*$cell, extracted" $netlist]
            || ![regexp -nocase "(?n)^\\s*\\.subckt\\s+$cell\\s" $netlist]} {
        error "bench: the netlist holds no extracted $cell, and the rows of this bench are bound to it"
    }
}

proc ::bench::top_without_filter {} {
    set lines [subckt_lines [read_spice nelif_top] nelif_top]
    set last [lindex $lines end-1]
    if {![string equal -nocase [lindex $last 0] xfilter]} {
        error "bench: the filter is not the last instance of nelif_top, so leaving it out would move the mismatch draws"
    }
    return [lines_text [drop_instance $lines xfilter nelif_biquad]]
}

proc ::bench::read_spice {name} {
    variable root
    set path [file join $root spice $name.sp]
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc ::bench::oscillator_held {} {
    set text [read_spice nelif_osc]
    set pattern {(?n)^xcomp q qb (.*)$}
    if {![regexp $pattern $text]} {
        error "bench: nelif_osc has no comparator instance 'xcomp q qb ...' to hold"
    }
    regsub $pattern $text {xcomp q_open qb_open \1
vhold_q q vss 0
vhold_qb qb vss dc {vdd}} text
    return $text
}

# The reference current is on from the start: a ramped one made the
# transients stop on 'timestep too small'.
# Transients start from supplies ramped over 1 us. The small-signal decks
# keep them steady instead: when Newton, gmin and source stepping all fail,
# ngspice falls back on a transient operating point, which with ramped
# supplies ends near 0 V with no error line.
proc ::bench::supplies {{form ramped}} {
    set vdd [get vdd]
    set vddd [get vddd]
    switch -- $form {
        ramped {set text "vsupply vdd 0 dc $vdd pwl(0 0 1u $vdd)\nvlogic vddd 0 dc $vddd pwl(0 0 1u $vddd)\n"}
        steady {set text "vsupply vdd 0 dc $vdd\nvlogic vddd 0 dc $vddd\n"}
        default {error "bench: unknown form \"$form\" of the supplies"}
    }
    return "${text}iref vdd iref 10u\nrref vdd iref 10meg\n"
}

# A small-signal session. gmin stepping comes first (optran's first flag
# turns the plain Newton start off): in a tuned run at tt every plain
# Newton start on the drawn core failed on a singular first matrix, at
# inner nodes of the split resistors, and skipping it cut three operating
# points from 48 to 20 s. Where gmin and source stepping fail too (most
# codes at ss_cold), the transient operating point runs 12 us from zero,
# twice the 6 us in which the start-up bench's common modes settle at every
# corner.
proc ::bench::held_session {dir deck name} {
    set session [meas::spice_open $dir $deck $name]
    meas::spice_cmd $session "optran 0 1 1 [fallback_transient]"
    return $session
}

proc ::bench::fallback_transient {} {
    return "50n 12u 0"
}

# An analysis in a small-signal session. Once an operating point has
# needed the transient fallback, the session takes the transient straight
# away: at ss_cold the failed gmin and source stepping before it cost about
# 70 s an operating point, and gmin stepping still found 1 of 9.
proc ::bench::analysis {session commands} {
    set text [meas::spice_cmd $session $commands]
    if {[string match "*Transient op started*" $text]} {
        meas::spice_cmd $session "optran 0 0 0 [fallback_transient]"
    }
    return $text
}

# The code reaches the DAC through kit buffers on the logic supply, as it
# does from tune_ctrl. The bit sources are plain DC, so that alterparam
# changes them between analyses and alter changes them inside a paused
# transient.
proc ::bench::code_drivers {code} {
    set text ".param [code_params $code]\n"
    for {set bit 0} {$bit < 7} {incr bit} {
        append text "vbit$bit bit$bit 0 dc {b$bit*[get vddd]}\n"
        append text "xbuf$bit code$bit bit$bit vddd 0 sg13g2_buf_1\n"
    }
    return $text
}

proc ::bench::code_params {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 127} {
        error "bench: code \"$code\" is not an integer from 0 to 127"
    }
    set params {}
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend params "b$bit=[expr {($code >> $bit) & 1}]"
    }
    return [join $params " "]
}

proc ::bench::macro {} {
    return "xmacro in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn vcm iref code0 code1 code2 code3 code4 code5 code6 osc vdd 0 nelif_top\n"
}

# Mixer model: a quadrature source behind 2 kOhm and 0.5 pF a pin, biased
# at the macro's vcm. sign = -1 puts Q 90 degrees behind I (the wanted
# channel), +1 ahead of it (the image).
proc ::bench::source_ac {} {
    return "
.param sq=-1
vsip sip vcm dc 0 ac 0.5 0
vsin sin vcm dc 0 ac 0.5 180
vsqp sqp vcm dc 0 ac 0.5 {90*sq}
vsqn sqn vcm dc 0 ac 0.5 {180+90*sq}
[source_pins]"
}

# A tone of vpp differential peak-to-peak on each input pair.
proc ::bench::source_tone {vpp frequency sign {delay 0}} {
    set phase [expr {90 * $sign}]
    set amplitude [expr {$vpp / 4.0}]
    return "
vsip sip vcm sin(0 $amplitude $frequency $delay 0 0)
vsin sin vcm sin(0 -$amplitude $frequency $delay 0 0)
vsqp sqp vcm sin(0 $amplitude $frequency $delay 0 $phase)
vsqn sqn vcm sin(0 -$amplitude $frequency $delay 0 $phase)
[source_pins]"
}

proc ::bench::source_pins {} {
    return {
rsip sip in_ip 2k noisy=0
rsin sin in_in 2k noisy=0
rsqp sqp in_qp 2k noisy=0
rsqn sqn in_qn 2k noisy=0
csip in_ip 0 0.5p
csin in_in 0 0.5p
csqp in_qp 0 0.5p
csqn in_qn 0 0.5p
}
}

# Limiter model: the gates of an sg13_lv_nmos pair and 50 fF a pin.
proc ::bench::limiter {} {
    set text ""
    foreach pin {out_ip out_in out_qp out_qn} {
        append text "xlim_$pin 0 $pin 0 0 sg13_lv_nmos w=10u l=0.5u\n"
        append text "clim_$pin $pin 0 50f\n"
    }
    return $text
}

# FILTER SWEEPS

# One sweep of both outputs; sign -1 puts Q behind I (the wanted tone), +1
# ahead of it (the image). The phases are altered in place, so the operating
# point of the code stays the starting guess of the next analysis. Each
# sweep's table stays in the run folder for the datasheet's plots.
proc ::bench::sweep_plot {session code sign} {
    set name [expr {$sign < 0 ? "wanted" : "image"}]
    set table [file join [get dir] sweep_${code}_$name.txt]
    analysis $session [join [list \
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
# bench if it is dead again. The new session replaces the caller's.
proc ::bench::live_sweep {session_name deck code sign} {
    upvar 1 $session_name session
    if {![catch {sweep_plot $session $code $sign} table]
            && [meas::worst [dict get $table gain_i] max] > 1e-3} {
        return $table
    }
    set neighbour [expr {$code > 0 ? $code - 1 : 1}]
    note "code $code: no operating point; solving it again from that of code $neighbour"
    catch {meas::spice_close $session}
    set session [seeded_session [get dir] $deck filter $code $neighbour]
    set table [sweep_plot $session $code $sign]
    if {[meas::worst [dict get $table gain_i] max] <= 1e-3} {
        error "bench: no operating point at code $code"
    }
    return $table
}

# PARTS SIDE BY SIDE

# Runs the calling bench script once for each part, side by side, each with
# the arguments given for it and in a folder of its own under the run
# folder, and fails with every part's error once all have ended.
proc ::bench::run_parts {script what arguments} {
    set dir [get dir]
    set runs {}
    dict for {part words} $arguments {
        set folder [file join $dir $part]
        file delete -force $folder
        file mkdir $folder
        set ::env(SIGNOFF_DIR) $folder
        lappend runs $part [open |[list [info nameofexecutable] $script {*}$words 2>@stderr] r]
    }
    set ::env(SIGNOFF_DIR) $dir
    set failed {}
    foreach {part channel} $runs {
        read $channel
        if {[catch {close $channel} message]} {
            lappend failed "$part: $message"
        }
    }
    if {[llength $failed] > 0} {
        error "$what: [join $failed {; }]"
    }
}

# TRIM SEARCH

# The search runs as one transient that is paused at each new code: the
# macro starts up once, and each code costs only the DAC settling and a
# few periods. ngspice keeps the mismatch draws of the whole netlist.
proc ::bench::search_start {session code {slow 0}} {
    variable search
    set counts [expr {[info exists search] && [dict exists $search counts] ? [dict get $search counts] : {}}]
    set search [dict create session $session time 4e-6 code $code counts $counts slow $slow]
    meas::spice_cmd $session "[code_alters $code]\nstop when time = 4u\ntran 2n 400u 0 10n uic"
    return [count_window $session 4e-6 $code]
}

proc ::bench::count_at {code} {
    variable search
    set session [dict get $search session]
    set time [dict get $search time]
    set settle [expr {abs($code - [dict get $search code]) > 8 ? 2e-6 : 1e-6}]
    set commands {}
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend commands "alter vbit$bit dc = [expr {(($code >> $bit) & 1) * [get vddd]}]"
    }
    set start [expr {$time + $settle}]
    lappend commands "stop when time = [format %.4g $start]" resume
    meas::spice_cmd $session [join $commands \n]
    dict set search code $code
    return [count_window $session $start $code]
}

# Runs 1.5 us more and counts whole periods between the first and last
# rise. Any code near lock gives five rises in 1.5 us (3.3 MHz and up). A
# stretch with fewer is still starting up (the bias settles slowest at
# 1.08 V and -40 C), so up to three more stretches follow and the last one
# counts. A search started with slow set counts an oscillator down to
# 1.7 MHz as well (count_slow).
proc ::bench::count_window {session start code} {
    variable search
    set slow [expr {[dict exists $search slow] && [dict get $search slow]}]
    set half [expr {[get vdd] / 2.0}]
    for {set stretch 0} {$stretch < 4} {incr stretch} {
        set stop [expr {$start + 1.5e-6}]
        set from [format %.6g $start]
        set to [format %.6g $stop]
        set text [meas::spice_cmd $session [join [list \
            "stop when time = $to" resume \
            "meas tran rise_count when v(osc)=$half rise=5 from=$from to=$to" \
            "meas tran rise_first when v(osc)=$half rise=1 from=$from to=$to" \
            "meas tran rise_second when v(osc)=$half rise=2 from=$from to=$to" \
            "meas tran rise_last when v(osc)=$half rise=last from=$from to=$to"] \n] \
            {rise_count}]
        dict set search time $stop
        if {![string match "*rise_count*failed*" $text]} {
            break
        }
        if {$slow && $stretch > 0} {
            set text [count_slow $session $stop $code]
            break
        }
        note "code $code: fewer than five rises from $from s, running on"
        set start $stop
    }
    set count [meas::window_count [meas::printed_value $text rise_first] \
        [meas::printed_value $text rise_second] [meas::printed_value $text rise_last]]
    note "code $code: count [format %.2f $count]"
    dict set search counts $code $count
    return $count
}

# After two stretches with fewer than five rises, the oscillator is slow
# rather than starting up: it runs on for 3 us, which holds five rises down
# to 1.7 MHz, and twice as long again while it gives fewer (a full
# capacitor's oscillator ran at 1.4 MHz at ss_cold). The first two periods
# must agree within 0.5%, as in count_sweep. Returns the text of the
# measures that count_window reads.
proc ::bench::count_slow {session start code} {
    variable search
    set half [expr {[get vdd] / 2.0}]
    set span 3e-6
    for {set attempt 1} {$attempt <= 4} {incr attempt} {
        set stop [expr {$start + $span}]
        set from [format %.6g $start]
        set to [format %.6g $stop]
        note "code $code: fewer than five rises in 1.5 us, counting from $from to $to s"
        set text [meas::spice_cmd $session [join [list \
            "stop when time = $to" resume \
            "meas tran rise_count when v(osc)=$half rise=5 from=$from to=$to" \
            "meas tran rise_first when v(osc)=$half rise=1 from=$from to=$to" \
            "meas tran rise_second when v(osc)=$half rise=2 from=$from to=$to" \
            "meas tran rise_third when v(osc)=$half rise=3 from=$from to=$to" \
            "meas tran rise_last when v(osc)=$half rise=last from=$from to=$to"] \n] \
            {rise_count rise_first rise_second rise_third rise_last}]
        dict set search time $stop
        if {[string match "*rise_count*failed*" $text]} {
            set span [expr {2.0 * $span}]
            continue
        }
        set first [meas::printed_value $text rise_first]
        set second [meas::printed_value $text rise_second]
        set third [meas::printed_value $text rise_third]
        if {abs(($second - $first) - ($third - $second)) <= 0.0025 * ($third - $first)} {
            return $text
        }
        set start $stop
    }
    error "bench: code $code gives no five rises, or no two periods that agree within 0.5%, in [format %.3g $span] s"
}

# A code of a sweep after the search settles for 0.75 us (2 us after a
# jump of more than eight codes, as in count_at) and is counted over two
# periods. On the search deck at tt, with codes 59, then 0, 8, ..., 127
# each held for 4 us (21 Dec 2026), two periods from 0.75 us on were within
# 0.09% of the settled count at every code, the jump from 59 to 0 included;
# a code step is 0.75%. The two periods must agree within 0.5%, and a pair
# that disagrees is dropped for the next one: with the oscillator's
# capacitor doubled at ff_cold, code 0 right after a jump from code 122
# counted 129 over one period, where code 8 counted 69. Every pause of the
# transient cuts its time step, so each pair is read in one stretch sized
# from the nearest code counted so far.
proc ::bench::count_sweep {code} {
    variable search
    set session [dict get $search session]
    set nearest ""
    dict for {other count} [dict get $search counts] {
        if {$nearest eq "" || abs($other - $code) < abs($nearest - $code)} {
            set nearest $other
        }
    }
    set expected [expr {[dict get $search counts $nearest] * exp(0.0075 * ($code - $nearest))}]
    set stretch [expr {3.2 * 32e-6 / $expected}]
    set settle [expr {abs($code - [dict get $search code]) > 8 ? 2e-6 : 0.75e-6}]
    set start [expr {[dict get $search time] + $settle}]
    meas::spice_cmd $session [code_alters $code]
    dict set search code $code
    set half [expr {[get vdd] / 2.0}]
    for {set attempt 1} {$attempt <= 6} {incr attempt} {
        set from [format %.6g $start]
        set stop [expr {$start + $stretch}]
        set to [format %.6g $stop]
        set text [meas::spice_cmd $session [join [list \
            "stop when time = $to" resume \
            "meas tran sweep_first when v(osc)=$half rise=1 from=$from to=$to" \
            "meas tran sweep_second when v(osc)=$half rise=2 from=$from to=$to" \
            "meas tran sweep_third when v(osc)=$half rise=3 from=$from to=$to"] \n] \
            {sweep_first sweep_second sweep_third}]
        dict set search time $stop
        if {[string match "*sweep_third*failed*" $text]} {
            note "code $code: fewer than three rises from $from s, running on"
            set stretch [expr {2.0 * $stretch}]
            set start $stop
            continue
        }
        set first [meas::printed_value $text sweep_first]
        set second [meas::printed_value $text sweep_second]
        set third [meas::printed_value $text sweep_third]
        if {abs(($second - $first) - ($third - $second)) <= 0.0025 * ($third - $first)} {
            set count [meas::span_count $first $third 2]
            note "code $code: count [format %.2f $count]"
            dict set search counts $code $count
            return $count
        }
        note "code $code: periods of [format %.4g [expr {$second - $first}]] and [format %.4g [expr {$third - $second}]] s from $from s disagree, running on"
        set start $stop
    }
    error "bench: code $code gives no two periods that agree within 0.5%"
}

# The locked codes of the macro at this corner and sample (see
# meas::search_locked for widen), found on the
# oscillator with its bias and DAC. The filter loads vbn, vcas and vcm only
# with gates and a buffered output, so it moves no count.
proc ::bench::locked_codes {title {widen both}} {
    set deck [head $title search]
    append deck [supplies] [code_drivers 64] [macro]
    set codes [dict get [search $deck [get dir] $widen] codes]
    note "locked codes: $codes"
    return $codes
}

# Runs a transient bench's command once with each numerical setting in
# turn until ngspice gets past its 'timestep too small' stop, and returns
# the command's result. The command is called with the setting, to append
# to its deck, and a run name.
proc ::bench::with_settings {what name settings command} {
    set attempt 0
    foreach setting $settings {
        try {
            return [{*}$command "$setting\n" $name[incr attempt]]
        } trap {} {message} {
            if {![string match -nocase "*timestep too small*" $message]} {
                error $message
            }
            note "$what stopped by ngspice at a time step; running it again with another numerical setting"
        }
    }
    error "$what: the run failed with every numerical setting"
}

# The search starts where each corner locked on the drawn core in the CI
# run of 20 Dec 2026 (ss_cold from its earlier codes, moved by the DAC's
# last reference change). A good guess saves a code or two of the search.
# Mismatch samples run at tt.
proc ::bench::first_code {} {
    set guesses {tt 59 ss_cold 82 ss_hot 120 ff_cold 8 ff_hot 44}
    set corner [get corner]
    if {[dict exists $guesses $corner]} {
        return [dict get $guesses $corner]
    }
    return 64
}

# ngspice stops now and then with 'timestep too small' when a Newton solve
# across a comparator edge diverges, at a time that moves with any numerical
# setting. A failed search is run again in a new session with another
# setting, and keeps the counts found so far. The codes of sweep, if any,
# are counted after the search in the same transient (count_sweep), and
# slow lets the search count an oscillator below 3.3 MHz (count_window).
proc ::bench::search {deck dir {widen both} {sweep {}} {slow 0}} {
    set counts [dict create]
    set settings {{} {.option trtol=1} {.option reltol=5e-5}}
    set attempt 0
    foreach setting $settings {
        set session [meas::spice_open $dir "$deck$setting\n" search[incr attempt]]
        try {
            if {[dict size $counts] == 0} {
                set code [first_code]
                dict set counts $code [search_start $session $code $slow]
            } else {
                set code [lindex [dict keys $counts] end]
                search_start $session $code $slow
            }
            set result [meas::search_locked ::bench::count_at $counts $widen]
            foreach code $sweep {
                if {![dict exists $result counts $code]} {
                    dict set result counts $code [count_sweep $code]
                }
            }
            meas::spice_close $session
            return $result
        } trap {} {message} {
            catch {meas::spice_close $session}
            if {![string match -nocase "*timestep too small*" $message]} {
                error $message
            }
            variable search
            note "search stopped by ngspice at a time step; running it again with another numerical setting"
            if {[info exists search] && [dict exists $search counts]} {
                set counts [dict merge $counts [dict get $search counts]]
            }
        }
    }
    error "bench: the trim search failed with every numerical setting"
}

# CODE CHANGES

# Moves the bit sources to another code with alter, which needs no reset
# between analyses and keeps the mismatch draws of the whole netlist.
proc ::bench::code_alters {code} {
    set commands {}
    foreach assignment [code_params $code] {
        regexp {^b([0-9])=([01])$} $assignment -> bit value
        lappend commands "alter vbit$bit dc = [expr {$value * [get vddd]}]"
    }
    return [join $commands \n]
}

# NETLIST VARIANTS

# Continuation lines are joined and comments dropped, so that every element
# is one line of words.
proc ::bench::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set cut [string first ";" $line]
        if {$cut >= 0} {
            set line [string trimright [string range $line 0 $cut-1]]
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "netlist: continuation line \"$line\" has no line to continue"
            }
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
        } elseif {$line ne ""} {
            lappend lines $line
        }
    }
    set result {}
    foreach line $lines {
        lappend result [regexp -all -inline {(?:[^\s\{]|\{[^\}]*\})+} $line]
    }
    return $result
}

proc ::bench::subckt_lines {text name} {
    set block {}
    set found 0
    set inside 0
    foreach words [logical_lines $text] {
        set keyword [string tolower [lindex $words 0]]
        if {!$inside && $keyword eq ".subckt" && [lindex $words 1] eq $name} {
            if {$found} {
                error "netlist: subcircuit $name is defined twice"
            }
            set inside 1
            set block [list $words]
        } elseif {$inside} {
            lappend block $words
            if {$keyword eq ".ends"} {
                set inside 0
                set found 1
            } elseif {$keyword eq ".subckt"} {
                error "netlist: subcircuit $name holds another definition"
            }
        }
    }
    if {$inside} {
        error "netlist: subcircuit $name has no .ends"
    }
    if {!$found} {
        error "netlist: no subcircuit $name"
    }
    return $block
}

proc ::bench::lines_text {lines} {
    set text ""
    foreach words $lines {
        append text [join $words " "] \n
    }
    return $text
}

# An instance line is name, nodes, cell, parameters. The cell is the last
# word before the first parameter (a word with '=').
proc ::bench::instance_parts {words} {
    if {![string match -nocase x* [lindex $words 0]]} {
        error "netlist: \"[join $words]\" is not a subcircuit instance"
    }
    set cell [llength $words]
    while {$cell > 0 && [string first = [lindex $words $cell-1]] >= 0} {
        incr cell -1
    }
    incr cell -1
    if {$cell < 2} {
        error "netlist: instance \"[join $words]\" has no nodes"
    }
    return [list [lindex $words 0] [lrange $words 1 $cell-1] [lindex $words $cell] \
        [lrange $words $cell+1 end]]
}

proc ::bench::subckt_pins {words} {
    set pins {}
    foreach word [lrange $words 2 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend pins $word
    }
    return $pins
}

# Renames the subcircuit and adds pins after its last one
proc ::bench::subckt_variant {lines name pins} {
    set header [lindex $lines 0]
    set old [lindex $header 1]
    set count [llength [subckt_pins $header]]
    set header [linsert [lreplace $header 1 1 $name] [expr {2 + $count}] {*}$pins]
    set footer [lindex $lines end]
    if {[llength $footer] > 1} {
        if {[lindex $footer 1] ne $old} {
            error "netlist: subcircuit $old ends as [lindex $footer 1]"
        }
        set footer [list [lindex $footer 0] $name]
    }
    return [concat [list $header] [lrange $lines 1 end-1] [list $footer]]
}

proc ::bench::find_instance {lines instance cell} {
    set found {}
    set index 0
    foreach words $lines {
        if {[string equal -nocase [lindex $words 0] $instance]} {
            lappend found $index
        }
        incr index
    }
    if {[llength $found] != 1} {
        error "netlist: [llength $found] instances named $instance, expected one"
    }
    set index [lindex $found 0]
    lassign [instance_parts [lindex $lines $index]] name nodes actual parameters
    if {$actual ne $cell} {
        error "netlist: $instance is a $actual, expected a $cell"
    }
    return $index
}

# Points one instance at a variant cell, with nodes added for its new pins
proc ::bench::swap_instance {lines instance cell variant nodes} {
    set index [find_instance $lines $instance $cell]
    lassign [instance_parts [lindex $lines $index]] name old_nodes actual parameters
    set words [concat [list $name] $old_nodes $nodes [list $variant] $parameters]
    return [lreplace $lines $index $index $words]
}

proc ::bench::drop_instance {lines instance cell} {
    set index [find_instance $lines $instance $cell]
    return [lreplace $lines $index $index]
}

# Moves one node of one instance to another net
proc ::bench::reconnect {lines instance cell position old new} {
    set index [find_instance $lines $instance $cell]
    lassign [instance_parts [lindex $lines $index]] name nodes actual parameters
    if {$position >= [llength $nodes] || [lindex $nodes $position] ne $old} {
        error "netlist: node $position of $instance is not $old"
    }
    set nodes [lreplace $nodes $position $position $new]
    return [lreplace $lines $index $index [concat [list $name] $nodes [list $actual] $parameters]]
}

# Splits a net of a subcircuit in two. Every terminal on the net must be
# listed, as {instance position} with position counted from 0 among the
# instance's nodes, either for the driven side or for the load side, so
# that a changed cell stops the bench instead of being split blindly.
proc ::bench::split_net {lines net driven load driven_terminals load_terminals} {
    if {[lsearch -exact [subckt_pins [lindex $lines 0]] $net] >= 0} {
        error "netlist: $net is a pin of [lindex $lines 0 1] and cannot be split inside it"
    }
    set sides [dict create]
    foreach side [list $driven $load] terminals [list $driven_terminals $load_terminals] {
        foreach terminal $terminals {
            lassign $terminal instance position
            dict set sides [string tolower $instance],$position [list $side 0]
        }
    }
    set result [list [lindex $lines 0]]
    foreach words [lrange $lines 1 end-1] {
        if {[lsearch -exact $words $net] < 0} {
            lappend result $words
            continue
        }
        lassign [instance_parts $words] name nodes cell parameters
        if {[lsearch -exact [concat [list $cell] $parameters] $net] >= 0} {
            error "netlist: $net is not a node of $name"
        }
        set position 0
        foreach node $nodes {
            if {$node eq $net} {
                set key [string tolower $name],$position
                if {![dict exists $sides $key]} {
                    error "netlist: node $position of $name is on $net but on neither side of the split"
                }
                lset nodes $position [lindex [dict get $sides $key] 0]
                dict set sides $key [list [lindex [dict get $sides $key] 0] 1]
            }
            incr position
        }
        lappend result [concat [list $name] $nodes [list $cell] $parameters]
    }
    dict for {key entry} $sides {
        if {![lindex $entry 1]} {
            error "netlist: node [lindex [split $key ,] 1] of [lindex [split $key ,] 0] is not on $net"
        }
    }
    lappend result [lindex $lines end]
    return $result
}

# LOOP GAIN

# A voltage source sits in the split, from the driven side to the load
# side, and a current source feeds the load side. Both are idle (a short
# and an open) until measure_loop drives one of them.
proc ::bench::injection {driven load} {
    return "vinject $load $driven dc 0 ac 0\niinject 0 $load dc 0 ac 0\n"
}

# Middlebrook's double injection. With the voltage driven, tv is
# -v(driven)/v(load); with the current driven, ti is -i(driven)/i(load),
# the currents into and out of the injection node. Their combination is
# the loop gain at the split whatever the impedance on either side.
proc ::bench::measure_loop {session driven load sweep name} {
    set dir [get dir]
    set voltage [file join $dir ${name}_tv.txt]
    set current [file join $dir ${name}_ti.txt]
    analysis $session [join [list \
        "alter vinject acmag = 1" "alter iinject acmag = 0" "ac $sweep" \
        "let tv = -v($driven) / v($load)" \
        "set wr_singlescale" "set wr_vecnames" "wrdata $voltage tv" \
        "alter vinject acmag = 0" "alter iinject acmag = 1" "ac $sweep" \
        "let ti = i(vinject) / (1 - i(vinject))" \
        "wrdata $current ti" "alter iinject acmag = 0"] \n]
    set tv [meas::read_table $voltage]
    set ti [meas::read_table $current]
    foreach table [list $tv $ti] key {tv ti} {
        if {![dict exists $table re($key)]} {
            error "measure_loop: $name: $key was not written as a complex vector"
        }
    }
    if {[dict get $tv frequency] ne [dict get $ti frequency]} {
        error "measure_loop: $name: the two sweeps have different frequencies"
    }
    set gains [loop_gain [pairs [dict get $tv re(tv)] [dict get $tv im(tv)]] \
        [pairs [dict get $ti re(ti)] [dict get $ti im(ti)]]]
    return [dict create frequency [dict get $tv frequency] gain $gains]
}

proc ::bench::pairs {real imaginary} {
    set result {}
    foreach re $real im $imaginary {
        lappend result [list $re $im]
    }
    return $result
}

# T = (tv ti - 1) / (tv + ti + 2), point by point, as {re im} pairs
proc ::bench::loop_gain {tv ti} {
    if {[llength $tv] != [llength $ti] || [llength $tv] == 0} {
        error "loop_gain: [llength $tv] voltage and [llength $ti] current ratios"
    }
    set result {}
    set index 0
    foreach v $tv i $ti {
        if {[llength $v] != 2 || [llength $i] != 2} {
            error "loop_gain: point $index is not a pair {re im}"
        }
        lassign [meas::to_numbers $v "loop_gain: voltage ratio $index"] a b
        lassign [meas::to_numbers $i "loop_gain: current ratio $index"] c d
        set top_re [expr {$a * $c - $b * $d - 1.0}]
        set top_im [expr {$a * $d + $b * $c}]
        set bottom_re [expr {$a + $c + 2.0}]
        set bottom_im [expr {$b + $d}]
        set size [expr {$bottom_re * $bottom_re + $bottom_im * $bottom_im}]
        if {$size == 0} {
            error "loop_gain: tv + ti + 2 is zero at point $index"
        }
        lappend result [list \
            [expr {($top_re * $bottom_re + $top_im * $bottom_im) / $size}] \
            [expr {($top_im * $bottom_re - $top_re * $bottom_im) / $size}]]
        incr index
    }
    return $result
}

# Phase margin of a loop gain T (negative feedback: T > 0 at low frequency)
# at every frequency where |T| crosses 1, interpolated in log frequency.
# The margin is the worst crossing. A loop that never crosses, whose gain
# is still above 1 at the end of the sweep, or that is positive feedback
# at low frequency, gets a margin of 0 and says why in its status.
# A phase that rises more than 90 degrees above its low-frequency value, or
# a margin above 180 degrees, means that T has poles in the right half
# plane: the circuit around the loop is unstable by itself, and the margin
# proves nothing, so it is 0 as well.
proc ::bench::phase_margin {freqs gains} {
    if {[llength $freqs] != [llength $gains]} {
        error "phase_margin: [llength $freqs] frequencies but [llength $gains] gains"
    }
    if {[llength $freqs] < 3} {
        error "phase_margin: needs at least 3 points, got [llength $freqs]"
    }
    set freqs [meas::to_numbers $freqs "phase_margin: frequency"]
    set pi [expr {acos(-1.0)}]
    set decibels {}
    set phases {}
    set index 0
    foreach f $freqs gain $gains {
        if {$f <= 0 || ($index > 0 && $f <= [lindex $freqs $index-1])} {
            error "phase_margin: frequencies are not positive and ascending at item $index"
        }
        if {[llength $gain] != 2} {
            error "phase_margin: gain $index is not a pair {re im}"
        }
        lassign [meas::to_numbers $gain "phase_margin: gain $index"] re im
        set size [expr {hypot($re, $im)}]
        if {$size == 0} {
            error "phase_margin: gain $index is zero"
        }
        lappend decibels [expr {20.0 * log10($size)}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$index > 0} {
            set previous [lindex $phases end]
            set phase [expr {$phase + 360.0 * round(($previous - $phase) / 360.0)}]
        }
        lappend phases $phase
        incr index
    }

    # Crossings of 0 dB
    set crossings {}
    for {set index 1} {$index < [llength $freqs]} {incr index} {
        set m0 [lindex $decibels $index-1]
        set m1 [lindex $decibels $index]
        if {($m0 >= 0) == ($m1 >= 0)} {
            continue
        }
        set share [expr {$m0 / ($m0 - $m1)}]
        set f0 [lindex $freqs $index-1]
        set f1 [lindex $freqs $index]
        set frequency [expr {$f0 * pow($f1 / $f0, $share)}]
        set phase [expr {[lindex $phases $index-1] + $share * ([lindex $phases $index] - [lindex $phases $index-1])}]
        lappend crossings [list $frequency [expr {180.0 + $phase}]]
    }

    set low_gain [lindex $decibels 0]
    set result [dict create crossings $crossings dc_gain_db $low_gain margin_deg 0.0]
    if {cos([lindex $phases 0] * $pi / 180.0) <= 0} {
        return [dict merge $result [dict create status positive_feedback]]
    }
    if {[llength $crossings] == 0} {
        set status [expr {$low_gain < 0 ? "no_gain" : "above_sweep"}]
        return [dict merge $result [dict create status $status]]
    }
    set lead [expr {[tcl::mathfunc::max {*}$phases] - [lindex $phases 0]}]
    set best [lindex [lsort -real -index 1 $crossings] end 1]
    if {$lead > 90.0 || $best > 180.0} {
        return [dict merge $result [dict create status phase_lead]]
    }
    set worst [lindex [lsort -real -index 1 $crossings] 0 1]
    set status [expr {[llength $crossings] == 1 ? "ok" : "multiple"}]
    if {[lindex $decibels end] >= 0} {
        set status above_sweep
        set worst 0.0
    }
    return [dict merge $result [dict create status $status margin_deg $worst]]
}

# OPERATING POINTS FROM A NEIGHBOUR

# A .nodeset line with every node voltage of a 'print all' after an
# operating point. Branch currents and the internal nodes of devices
# (names with '#') are left out.
proc ::bench::nodeset_line {text} {
    set voltages [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {[string first # $name] >= 0 || [string match -nocase i(* $name]} {
            continue
        }
        set value [meas::to_number $value "nodeset_line: $name"]
        regexp {^v\((.*)\)$} $name -> name
        if {[dict exists $voltages $name] && [dict get $voltages $name] != $value} {
            error "nodeset_line: $name is printed as [dict get $voltages $name] and $value"
        }
        dict set voltages $name $value
    }
    if {[dict size $voltages] == 0} {
        error "nodeset_line: no node voltage in the operating point"
    }
    set assignments {}
    dict for {name value} $voltages {
        lappend assignments "v($name)=$value"
    }
    return ".nodeset [join $assignments { }]\n"
}

# Some codes have an operating point that neither the plain Newton start
# nor gmin stepping finds, and after a failed attempt ngspice often fails
# the next codes too. A new session then gets the operating point of a
# neighbouring code as nodesets and solves the wanted code from there with
# the plain Newton start, which is the stage that uses them. The deck must
# hold vcm and the bit sources of code_drivers.
proc ::bench::seeded_session {dir deck name code neighbour} {
    set session [held_session $dir $deck ${name}_seed]
    try {
        meas::spice_cmd $session [code_alters $neighbour]
        set text ""
        foreach setting {1 0} {
            if {![catch {meas::spice_cmd $session "option noopiter=$setting\nop\nprint v(vcm)\nprint all"} text]
                && [meas::printed_value $text v(vcm)] > [get vdd] / 4.0} {
                break
            }
            set text ""
        }
    } finally {
        catch {meas::spice_close $session}
    }
    if {$text eq ""} {
        error "seeded_session: no operating point at code $neighbour either"
    }
    set session [held_session $dir "$deck[nodeset_line $text]" $name]
    meas::spice_cmd $session "[code_alters $code]\noption noopiter=0"
    return $session
}
