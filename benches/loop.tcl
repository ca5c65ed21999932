source [file join [file dirname [info script]] lib macro.tcl]

# Test port sequence: reset is released at 1 us, test_en rises at 1.5 us,
# seven test_clk pulses at 5 MHz shift the forced code in from 2.2 us (MSB
# first, test_in changes on the falling edge), force_en rises at 4 us and
# both fall at 9 us, after the 4 us quiet time. The macro has started by
# 5 us (start-up bench) and the forced code reaches the DAC at the third
# reference edge, 6.5 us. Windows are counted from the release.
set release 9e-6
set window 32e-6
set most_windows 4

# Function part: the image tone takes over from the wanted one at a zero
# crossing, and each tone is read over the last 2.5 us (5 periods) before the
# switch and before the end, which falls inside the first window. The forced
# code reaches the DAC at 6.5 us, 3.5 us before the wanted tone is read, and
# the image is read from 3 us after the switch. The filter's poles decay
# with 0.42 us, so both reads start more than seven time constants after
# their last change.
set tone_switch 12.5e-6
set function_end 18e-6
set tone_span 2.5e-6

proc port_sequence {code vddd} {
    set clock "0 0"
    set data "0 0"
    set previous 0
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        set start [expr {2.2e-6 + (6 - $bit) * 200e-9}]
        set value [expr {(($code >> $bit) & 1) * $vddd}]
        append data " $start $previous [expr {$start + 2e-9}] $value"
        append clock " [expr {$start + 100e-9}] 0 [expr {$start + 102e-9}] $vddd"
        append clock " [expr {$start + 200e-9}] $vddd [expr {$start + 202e-9}] 0"
        set previous $value
    }
    return [list $clock $data]
}

proc port_stimulus {code} {
    set vddd [bench::get vddd]
    lassign [port_sequence $code $vddd] clock data
    return "
* CLOCKS AND TEST PORT, 2 ns edges through 1 kOhm
vclk clk_src 0 pulse(0 $vddd 0.5u 2n 2n 498n 1u)
rclk clk_src clk_ref 1k
vrst rst_src 0 pwl(0 0 1u 0 1.002u $vddd)
rrst rst_src rst_n 1k
vtest test_src 0 pwl(0 0 1.5u 0 1.502u $vddd 9u $vddd 9.002u 0)
rtest test_src test_en 1k
vforce force_src 0 pwl(0 0 4u 0 4.002u $vddd 9u $vddd 9.002u 0)
rforce force_src force_en 1k
vtclk tclk_src 0 pwl($clock)
rtclk tclk_src test_clk 1k
vtin tin_src 0 pwl($data)
rtin tin_src test_in 1k
xlogic clk_ref rst_n osc test_en test_clk test_in force_en
+ code0 code1 code2 code3 code4 code5 code6 test_out osc_out lock vddd 0 tune_ctrl_cosim
ctestout test_out 0 1p
coscout osc_out 0 1p
clock lock 0 1p
"
}

# 50 mVpp differential on each input, the wanted tone from the start
proc tone_stimulus {} {
    global tone_switch
    set on [format %.6g $tone_switch]
    set off [format %.6g [expr {$tone_switch + 10e-9}]]
    return "
* TONES
vwanted wanted 0 pwl(0 1 $on 1 $off 0)
vimage image 0 pwl(0 0 $on 0 $off 1)
bsip sip vcm v = 0.0125*(v(wanted) + v(image))*sin(4e6*pi*time)
bsin sin vcm v = -0.0125*(v(wanted) + v(image))*sin(4e6*pi*time)
bsqp sqp vcm v = 0.0125*(v(wanted)*sin(4e6*pi*time - pi/2) + v(image)*sin(4e6*pi*time + pi/2))
bsqn sqn vcm v = -0.0125*(v(wanted)*sin(4e6*pi*time - pi/2) + v(image)*sin(4e6*pi*time + pi/2))
[bench::source_pins]"
}

proc read_state {session time} {
    set half [expr {[bench::get vddd] / 2.0}]
    set commands [list "stop when time = [format %.6g $time]" resume]
    foreach pin {code0 code1 code2 code3 code4 code5 code6 lock} {
        lappend commands "meas tran at_$pin find v($pin) at=[format %.6g [expr {$time - 10e-9}]]"
    }
    set text [meas::spice_cmd $session [join $commands \n]]
    set code 0
    for {set bit 0} {$bit < 7} {incr bit} {
        if {[meas::printed_value $text at_code$bit] > $half} {
            incr code [expr {1 << $bit}]
        }
    }
    set lock [expr {[meas::printed_value $text at_lock] > $half}]
    return [list $code $lock]
}

# PARTS
# Each part is one paused transient from the supply ramp through the port
# sequence, in a folder of its own, and the two run side by side.
#   lock      forced one code below the locked codes, released, and read
#             window by window until lock; the window in which lock rises
#             also gives the hold
#   function  the whole macro forced at the lowest locked code and released,
#             with the wanted and then the image tone while the loop runs
# The filter is outside the loop and loads vbn, vcas and vcm only with
# gates, so the lock part leaves it out, which halves the devices that
# every time point evaluates. The function part carries it and ends inside
# the first window.
proc run_part {part deck forced setting name} {
    set session [meas::spice_open [bench::get dir] $deck $name]
    try {
        if {[string trim $setting] ne ""} {
            meas::spice_cmd $session [string trim $setting]
        }
        return [part_session $session $forced $part]
    } finally {
        catch {meas::spice_close $session}
    }
}

proc part_session {session forced part} {
    global release window most_windows function_end
    set saved "v(osc) v(lock) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)"
    if {$part eq "function"} {
        set saved "v(out_ip) v(out_in) $saved"
    }
    meas::spice_cmd $session "save $saved\nstop when time = [format %.6g [expr {$release - 0.1e-6}]]\ntran 2n 400u 0 10n uic"

    # The forced code must be in place, and lock low, when the port lets go
    lassign [read_state $session $release] applied lock_at_release
    bench::note "$part: at release: code $applied, lock $lock_at_release"
    if {$applied != $forced} {
        error "loop: the test port applied code $applied, not the forced $forced"
    }

    # The logic restarts its window two clk_ref edges after the release and
    # steps at the window's last edge, so each state is read 4 us into the
    # next window.
    set windows {}
    set table ""
    set time [expr {$release + 4e-6}]
    switch -- $part {
        lock {
            while {[llength $windows] < $most_windows} {
                set time [expr {$time + $window}]
                set state [read_state $session $time]
                lappend windows $state
                bench::note "lock: window [llength $windows]: code [lindex $state 0], lock [lindex $state 1]"
                if {[lindex $state 1]} {
                    break
                }
            }
            set table [file join [bench::get dir] loop_lock.txt]
            set half [expr {[bench::get vddd] / 2.0}]
            set bits {}
            for {set bit 0} {$bit < 7} {incr bit} {
                lappend bits "[expr {1 << $bit}] * (v(code$bit) gt $half)"
            }
            meas::spice_cmd $session [join [list \
                "let code = [join $bits { + }]" \
                "let locked = v(lock) gt $half" \
                "set wr_singlescale" "set wr_vecnames" \
                "wrdata $table code locked"] \n]
        }
        function {
            lappend windows [read_state $session $function_end]
            bench::note "function: at the end: code [lindex $windows end 0], lock [lindex $windows end 1]"
            set table [file join [bench::get dir] loop_function.txt]
            meas::spice_cmd $session [join [list \
                "linearize v(out_ip) v(out_in)" \
                "let out_i = v(out_ip) - v(out_in)" \
                "set wr_singlescale" "set wr_vecnames" \
                "wrdata $table out_i"] \n]
        }
    }
    return [dict create lock_at_release $lock_at_release windows $windows table $table]
}

proc part_deck {part forced} {
    if {$part eq "function"} {
        set deck [bench::head "loop: macro with tune_ctrl in d_cosim and two tones"]
    } else {
        set deck [bench::head "loop: macro without its filter, with tune_ctrl in d_cosim" search]
    }
    append deck ".include [file join $bench::root benches tune_ctrl_cosim.sp]\n"
    append deck [bench::supplies] [bench::macro] [port_stimulus $forced]
    if {$part eq "function"} {
        append deck [tone_stimulus] [bench::limiter]
    }
    return $deck
}

# ONE PART
# XSPICE runs these decks with a truncation tolerance of 1. Each part starts
# at 3 (xtrtol), which takes about a quarter fewer time points, and after a
# 'timestep too small' starts again at 1, then with a tighter reltol.
set parts {lock function}
if {[llength $argv] == 2} {
    lassign $argv part forced
    if {$part ni $parts || ![string is integer -strict $forced]} {
        error "loop: a part is run as 'loop.tcl lock|function CODE', not \"$argv\""
    }
    bench::setup
    set result [bench::with_settings "loop $part" $part {{set xtrtol=3} {} {option reltol=5e-5}} \
        [list run_part $part [part_deck $part $forced] $forced]]
    meas::write_text [file join [bench::get dir] loop_$part.dict] $result
    exit 0
}

bench::setup
set dir [bench::get dir]

# FORCED CODES
set codes [bench::locked_codes "loop: trim search" down]
set lowest [tcl::mathfunc::min {*}$codes]
set forced [expr {max(0, $lowest - 1)}]
bench::note "forcing code $forced, one below the locked codes $codes, and code $lowest"

# TWO PARTS
bench::run_parts [info script] loop [dict create lock [list lock $forced] function [list function $lowest]]
set results [dict create]
foreach part $parts {
    set channel [open [file join $dir $part loop_$part.dict]]
    dict set results $part [read $channel]
    close $channel
}
set lock_at_release 0
foreach part $parts {
    set lock_at_release [expr {max($lock_at_release, [dict get $results $part lock_at_release])}]
}

# FIGURES
# The lock part stops at lock, so the held code is the move of the code over
# the window in which lock rose, from the code that the window started at.
# The logic still searches in that window, so a count of 127 or 129 steps
# the code once at the edge that sets lock. Without lock, the hold is the
# largest distance from the lowest locked code over the part's windows.
set data [meas::read_table [dict get $results function table]]
set amplitude [dict create]
foreach {name end} [list wanted $tone_switch image $function_end] {
    set times {}
    set values {}
    foreach t [dict get $data time] v [dict get $data out_i] {
        if {$t >= $end - $tone_span - 0.5e-9 && $t <= $end + 0.5e-9} {
            lappend times $t
            lappend values $v
        }
    }
    dict set amplitude $name [meas::tone $times $values 2e6]
}
set trace [meas::lock_trace [dict get $results lock windows]]
set lock_windows [dict get $results lock windows]
if {[dict get $trace locked]} {
    set index [expr {[dict get $trace lock_windows] - 1}]
    set start [expr {$index == 0 ? $forced : [lindex $lock_windows $index-1 0]}]
    set held [meas::lock_trace [list [list $start 1] [lindex $lock_windows $index]]]
} else {
    set held [meas::lock_trace [concat [list [list $lowest 1]] $lock_windows]]
}
bench::figure forced_code $forced %d
bench::figure lock_at_release $lock_at_release %d
bench::figure lock_windows [dict get $trace lock_windows] %d
bench::figure hold_codes [dict get $held hold_codes] %d
bench::figure pass_gain_db [expr {20 * log10([dict get $amplitude wanted] / 0.025)}]
bench::figure tone_rejection_db [expr {20 * log10([dict get $amplitude wanted] / [dict get $amplitude image])}]
