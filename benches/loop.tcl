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

proc stimulus {code} {
    set vddd [bench::get vddd]
    lassign [port_sequence $code $vddd] clock data
    set text "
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

* TONES
* The gates are DC sources that a paused transient alters, so the wanted
* tone and then the image tone follow lock in the same run. 50 mVpp
* differential on each input.
vwanted wanted 0 dc 0
vimage image 0 dc 0
bsip sip vcm v = 0.0125*(v(wanted) + v(image))*sin(4e6*pi*time)
bsin sin vcm v = -0.0125*(v(wanted) + v(image))*sin(4e6*pi*time)
bsqp sqp vcm v = 0.0125*(v(wanted)*sin(4e6*pi*time - pi/2) + v(image)*sin(4e6*pi*time + pi/2))
bsqn sqn vcm v = -0.0125*(v(wanted)*sin(4e6*pi*time - pi/2) + v(image)*sin(4e6*pi*time + pi/2))
[bench::source_pins]"
    return $text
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

# WHOLE MACRO WITH THE LOGIC
# Each part is one paused transient of the whole macro from the supply
# ramp: the port sequence, then its windows.
#   lock   forced one code below the locked codes, released, and read
#          window by window until lock
#   hold   forced at the lowest locked code and released for one window
#          that carries the wanted tone for 16 us, then the image; its end
#          shows whether the code held
# The parts run side by side in folders of their own, so that a corner
# takes the time of the lock part, 77 us from the ramp when lock comes in
# two windows, against 109 us for both in one run.
proc run_loop {part deck forced setting name} {
    set session [meas::spice_open [bench::get dir] $deck $name]
    try {
        if {[string trim $setting] ne ""} {
            meas::spice_cmd $session [string trim $setting]
        }
        return [loop_session $session $forced $part]
    } finally {
        catch {meas::spice_close $session}
    }
}

proc loop_session {session forced part} {
    global release window most_windows
    meas::spice_cmd $session "save v(out_ip) v(out_in) v(osc) v(lock) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)\nstop when time = [format %.6g [expr {$release - 0.1e-6}]]\ntran 2n 400u 0 10n uic"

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
    set tones {}
    set table ""
    set time [expr {$release + 4e-6}]
    if {$part eq "lock"} {
        while {[llength $windows] < $most_windows} {
            set time [expr {$time + $window}]
            set state [read_state $session $time]
            lappend windows $state
            bench::note "lock: window [llength $windows]: code [lindex $state 0], lock [lindex $state 1]"
            if {[lindex $state 1]} {
                break
            }
        }
    } else {
        foreach name {wanted image} {
            meas::spice_cmd $session "alter vwanted dc = [expr {$name eq "wanted"}]\nalter vimage dc = [expr {$name eq "image"}]"
            lappend tones $name $time
            set time [expr {$time + $window / 2}]
            meas::spice_cmd $session "stop when time = [format %.6g $time]\nresume"
        }
        lappend windows [read_state $session [expr {$time + 1e-9}]]
        bench::note "hold: end of the window: code [lindex $windows end 0], lock [lindex $windows end 1]"
        set table [file join [bench::get dir] loop_hold.txt]
        meas::spice_cmd $session [join [list \
            "linearize v(out_ip) v(out_in)" \
            "let out_i = v(out_ip) - v(out_in)" \
            "set wr_singlescale" "set wr_vecnames" \
            "wrdata $table out_i"] \n]
    }
    return [dict create lock_at_release $lock_at_release windows $windows tones $tones table $table]
}

proc loop_deck {forced} {
    set deck [bench::head "loop: macro with tune_ctrl in d_cosim"]
    append deck ".include [file join $bench::root benches tune_ctrl_cosim.sp]\n"
    append deck [bench::supplies] [bench::macro] [stimulus $forced] [bench::limiter]
    return $deck
}

# ONE PART
# XSPICE runs these decks with a truncation tolerance of 1. With 3 (xtrtol)
# the lock run at ff_cold stopped on 'timestep too small' after 26 us and
# 13 minutes (signoff sim, 20 Dec 2026), and with 7 three of five corners
# stopped, so 1 stays. A run that stops starts again with a tighter reltol,
# given as a command.
if {[llength $argv] == 2} {
    lassign $argv part forced
    if {$part ni {lock hold} || ![string is integer -strict $forced]} {
        error "loop: a part is run as 'loop.tcl lock|hold CODE', not \"$argv\""
    }
    bench::setup
    set result [bench::with_settings "loop $part" $part {{} {option reltol=5e-5}} \
        [list run_loop $part [loop_deck $forced] $forced]]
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

# BOTH PARTS
set runs {}
foreach part {lock hold} code [list $forced $lowest] {
    set folder [file join $dir $part]
    file delete -force $folder
    file mkdir $folder
    set ::env(SIGNOFF_DIR) $folder
    lappend runs $part [open |[list [info nameofexecutable] [info script] $part $code 2>@stderr] r]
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
    error "loop: [join $failed {; }]"
}
set results [dict create]
foreach part {lock hold} {
    set channel [open [file join $dir $part loop_$part.dict]]
    dict set results $part [read $channel]
    close $channel
}
set lock_at_release [expr {max([dict get $results lock lock_at_release], [dict get $results hold lock_at_release])}]
set hold_end [lindex [dict get $results hold windows] end]
set tones [dict get $results hold tones]
set table [dict get $results hold table]

# FIGURES
# Each tone is read over the last 10 us of its 16 us, 20 whole periods. The
# lock part stops at lock, so the held code is the move from the lowest
# locked code over the hold part's window.
set data [meas::read_table $table]
set amplitude [dict create]
foreach {name start} $tones {
    set times {}
    set values {}
    foreach t [dict get $data time] v [dict get $data out_i] {
        if {$t >= $start + 6e-6 && $t <= $start + 16e-6} {
            lappend times $t
            lappend values $v
        }
    }
    dict set amplitude $name [meas::tone $times $values 2e6]
}
set trace [meas::lock_trace [dict get $results lock windows]]
set held [meas::lock_trace [list [list $lowest 1] $hold_end]]
bench::figure forced_code $forced %d
bench::figure lock_at_release $lock_at_release %d
bench::figure lock_windows [dict get $trace lock_windows] %d
bench::figure hold_codes [dict get $held hold_codes] %d
bench::figure pass_gain_db [expr {20 * log10([dict get $amplitude wanted] / 0.025)}]
bench::figure tone_rejection_db [expr {20 * log10([dict get $amplitude wanted] / [dict get $amplitude image])}]
