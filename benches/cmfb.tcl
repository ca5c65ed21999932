source [file join [file dirname [info script]] lib macro.tcl]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The inputs rest at vcm: an AC source at the input would add its own
# response to the injected one.
proc quiet_source {} {
    set text ""
    foreach pin {ip in qp qn} {
        append text "vs$pin s$pin vcm dc 0\n"
    }
    return "$text[bench::source_pins]"
}

proc macro_open {pins} {
    set lines [bench::logical_lines [bench::macro]]
    return [bench::lines_text [bench::swap_instance $lines xmacro nelif_top nelif_top_open $pins]]
}

proc variant_text {lines name pins} {
    return [bench::lines_text [bench::subckt_variant $lines $name $pins]]
}

proc common_mode {text plus minus} {
    set sum 0.0
    foreach net [list $plus $minus] {
        set sum [expr {$sum + [meas::printed_value $text v($net)]}]
    }
    return [expr {$sum / 2.0}]
}

# A point with vcm below a quarter of vdd is solved again with the plain
# Newton start, and then in a new session from the operating point of the
# neighbouring code. The AC analyses that follow keep the setting that
# worked. The session in use may change, so it is passed by name.
proc solve {session_name deck name code probes} {
    upvar 1 $session_name session
    set print "op\nprint [join [lmap net [concat vcm $probes] {string cat v( $net )}]]"
    foreach setting {1 0} {
        if {![catch {bench::analysis $session "option noopiter=$setting\n$print"} text]
            && [meas::printed_value $text v(vcm)] > [bench::get vdd] / 4.0} {
            return $text
        }
    }
    set neighbour [expr {$code > 0 ? $code - 1 : 1}]
    bench::note "code $code: no operating point; solving it again from that of code $neighbour"
    catch {meas::spice_close $session}
    set session [bench::seeded_session [bench::get dir] $deck $name $code $neighbour]
    set text [meas::spice_cmd $session $print]
    if {[meas::printed_value $text v(vcm)] <= [bench::get vdd] / 4.0} {
        error "cmfb: no operating point at code $code"
    }
    return $text
}

# Runs one loop at every code, each after its operating point. The margins
# go to the global list, and the operating points come back by code.
proc run_loop {label deck name driven load probes} {
    global codes sweep margins
    set session [bench::held_session [bench::get dir] $deck $name]
    set levels [dict create]
    foreach code $codes {
        meas::spice_cmd $session [bench::code_alters $code]
        dict set levels $code [solve session $deck $name $code $probes]

        set loop [bench::measure_loop $session $driven $load $sweep $name]
        set result [bench::phase_margin [dict get $loop frequency] [dict get $loop gain]]
        set margin [dict get $result margin_deg]
        set status [dict get $result status]
        set crossings {}
        foreach crossing [dict get $result crossings] {
            lappend crossings "[format %.1f [lindex $crossing 1]] deg at [format %.3g [expr {[lindex $crossing 0] / 1e6}]] MHz"
        }
        bench::note "$label, code $code: margin [format %.1f $margin] deg, low-frequency gain [format %.1f [dict get $result dc_gain_db]] dB, crossings: [expr {[llength $crossings] ? [join $crossings {, }] : {none}}]"
        switch -- $status {
            multiple {bench::note "$label, code $code: |T| crosses 1 [llength $crossings] times; the worst crossing counts"}
            no_gain {bench::note "$label, code $code: |T| never reaches 1, so the loop does not hold its common mode; margin set to 0"}
            above_sweep {bench::note "$label, code $code: |T| is still above 1 at the end of the sweep; margin set to 0"}
            positive_feedback {bench::note "$label, code $code: T is negative at low frequency (positive feedback); margin set to 0"}
            phase_lead {bench::note "$label, code $code: the phase of T rises by more than 90 degrees, so T has right-half-plane poles and the circuit around the loop is unstable by itself; margin set to 0"}
        }
        lappend margins $margin
    }
    meas::spice_close $session
    return $levels
}

bench::setup
set started [clock milliseconds]
set codes {0 64 127}
set sweep "dec 40 10 10g"
set margins {}
set pins {feedback_driven feedback_load}

# DETECTOR WITH ITS FEEDBACK NODE SPLIT
# The reference drain and the diode drive the node, the trim gates load it.
set cmd [bench::subckt_lines [read_text [bench::get netlist]] nelif_cmd]
set cmd [bench::split_net $cmd feedback feedback_driven feedback_load \
    {{xref 0} {xdiode 0} {xdiode 1}} {{xtrim1 1} {xtrim2 1}}]
set cmd_open [variant_text $cmd nelif_cmd_open $pins]

set surroundings "[bench::supplies steady][bench::code_drivers 0][quiet_source]"

# NODE 2 DETECTORS
foreach branch {i q} {
    set biquad [bench::subckt_lines [bench::read_spice nelif_biquad] nelif_biquad]
    set biquad [bench::swap_instance $biquad xcmd$branch nelif_cmd nelif_cmd_open $pins]
    set top [bench::subckt_lines [bench::read_spice nelif_top] nelif_top]
    set top [bench::swap_instance $top xfilter nelif_biquad nelif_biquad_open $pins]

    set deck [bench::head "cmfb: node 2 detector, [string toupper $branch] branch" held]
    append deck $cmd_open [variant_text $biquad nelif_biquad_open $pins] \
        [variant_text $top nelif_top_open $pins] $surroundings [macro_open $pins] \
        [bench::limiter] [bench::injection feedback_driven feedback_load]
    set levels($branch) [run_loop "[string toupper $branch] detector" $deck cmfb_$branch \
        feedback_driven feedback_load [list xmacro.xfilter.n1${branch}p xmacro.xfilter.n1${branch}n \
        out_${branch}p out_${branch}n]]
}

# VCM BUFFER
# The buffer senses vcm at its own pin, which the top ties to vcm. The
# split puts the buffer output on the driven side and the sense input on
# the load side.
set top [bench::subckt_lines [bench::read_spice nelif_top] nelif_top]
set top [bench::reconnect $top xvcm nelif_vcm 4 vcm vcm_sense]
set deck [bench::head "cmfb: vcm buffer" held]
append deck [variant_text $top nelif_top_open vcm_sense] $surroundings \
    [macro_open vcm_sense] [bench::limiter] [bench::injection vcm vcm_sense]
run_loop "vcm buffer" $deck cmfb_vcm vcm vcm_sense {}

# OSCILLATOR INTEGRATOR DETECTOR
# The held top of the other loops drives the integrator into a rail, and
# the metastable point of the free oscillator converged only at some codes
# and corners. Here the comparator outputs reach the switch gates and the
# output buffer through 1 F, while 1 GH holds those gates at vdd: at DC
# both drive switches conduct and put vcm on both OTA inputs, so the
# integrator rests at its midpoint, and above a few hertz the oscillator
# is whole again. The filter stays in, so that vcm and the bias lines carry
# their own loads.
set hold {feedback_driven feedback_load q_comparator qb_comparator q qb}
set oscillator [bench::subckt_lines [bench::read_spice nelif_osc] nelif_osc]
set oscillator [bench::swap_instance $oscillator xcmd nelif_cmd nelif_cmd_open $pins]
set oscillator [bench::reconnect $oscillator xcomp nelif_comp 0 q q_comparator]
set oscillator [bench::reconnect $oscillator xcomp nelif_comp 1 qb qb_comparator]
set top [bench::subckt_lines [bench::read_spice nelif_top] nelif_top]
set top [bench::swap_instance $top xosc nelif_osc nelif_osc_open $hold]
set deck [bench::head "cmfb: oscillator integrator detector" whole]
append deck $cmd_open [variant_text $oscillator nelif_osc_open $hold] \
    [variant_text $top nelif_top_open $hold] $surroundings [macro_open $hold] \
    [bench::limiter] {
choldq q_comparator q 1
choldqb qb_comparator qb 1
lholdq q vdd 1g
lholdqb qb vdd 1g
} [bench::injection feedback_driven feedback_load]
set levels(osc) [run_loop "oscillator detector" $deck cmfb_osc feedback_driven feedback_load \
    {xmacro.xosc.intp xmacro.xosc.intn}]

# COMMON-MODE OFFSETS
set node1 {}
set node2 {}
set integrator {}
foreach code $codes {
    foreach branch {i q} {
        set text [dict get $levels($branch) $code]
        set vcm [meas::printed_value $text v(vcm)]
        lappend node1 [expr {abs([common_mode $text xmacro.xfilter.n1${branch}p xmacro.xfilter.n1${branch}n] - $vcm) * 1e3}]
        lappend node2 [expr {abs([common_mode $text out_${branch}p out_${branch}n] - $vcm) * 1e3}]
    }
    set text [dict get $levels(osc) $code]
    lappend integrator [expr {abs([common_mode $text xmacro.xosc.intp xmacro.xosc.intn] - [meas::printed_value $text v(vcm)]) * 1e3}]
}
bench::note "node 1 offsets (mV, codes $codes, I and Q): [lmap value $node1 {format %.1f $value}]"
bench::note "node 2 offsets (mV): [lmap value $node2 {format %.1f $value}]"
bench::note "oscillator integrator offsets (mV): [lmap value $integrator {format %.1f $value}]"
bench::note "four loops at three codes in [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s"

# FIGURES
bench::figure phase_margin_deg [meas::worst $margins min]
bench::figure node1_offset_mv [meas::worst $node1 max]
bench::figure node2_offset_mv [meas::worst $node2 max]
bench::figure osc_cm_offset_mv [meas::worst $integrator max]
