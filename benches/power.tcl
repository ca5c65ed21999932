source [file join [file dirname [info script]] lib macro.tcl]

# The analog macro with tune_ctrl in d_cosim draws vdd over 6 us of a
# counting window, six reference cycles and 24 oscillator periods. The
# mapped netlist of tune_ctrl alone, clocked by 4 MHz and 1 MHz sources with
# real edges, draws vddd at the reset code 64, where 4 MHz counts 128 and the
# code holds. Its current is averaged over 1 us of steady counting, 4
# oscillator cycles and one reference cycle, since the mapped netlist
# (about 4,900 transistors) simulates at about 4 minutes a microsecond on
# one thread. The reference domain leaves reset at the second clk_ref edge
# after rst_n rises (2 us), so the average starts after it and holds the
# next edge. The update at the window's end, once in 32 us, is left out
# of both, so the figure is an estimate. The two runs go side by side, each
# in a folder of its own.

# One batch run of a deck with its control block, a numerical setting put
# where the block asks for it (SETTING)
proc run_batch {deck control setting name} {
    append deck [string map [list SETTING $setting] $control]
    return [meas::spice_batch [bench::get dir] $deck $name]
}

# ANALOG MACRO
# Reset ends at 2 us. The average runs from 6 to 12 us, once the bias, vcm
# and the oscillator have settled (within 5 us at every corner in the
# start-up bench). XSPICE's truncation tolerance is 3 first and 1 after a
# time-step stop, as in the loop bench.
proc analog_part {} {
    set vddd [bench::get vddd]
    set deck [bench::head "power: analog macro with tune_ctrl in d_cosim"]
    append deck ".include [file join $bench::root benches tune_ctrl_cosim.sp]\n"
    append deck [bench::supplies] [bench::macro] [bench::limiter] "
vclk clk_src 0 pulse(0 $vddd 0.5u 2n 2n 498n 1u)
rclk clk_src clk_ref 1k
vrst rst_src 0 pwl(0 0 2u 0 2.002u $vddd)
rrst rst_src rst_n 1k
xlogic clk_ref rst_n osc 0 0 0 0
+ code0 code1 code2 code3 code4 code5 code6 test_out osc_out lock vddd 0 tune_ctrl_cosim
rsip vcm in_ip 2k noisy=0
rsin vcm in_in 2k noisy=0
rsqp vcm in_qp 2k noisy=0
rsqn vcm in_qn 2k noisy=0
"

    set control {.control
SETTING
save i(vsupply) v(osc)
tran 2n 12u 0 10n uic
meas tran analog_current avg i(vsupply) from=6u to=12u
.endc
.end
}
    set text [bench::with_settings power analog {{set xtrtol=3} {}} [list run_batch $deck $control]]
    return [expr {-1e6 * [meas::printed_value $text analog_current]}]
}

# MAPPED LOGIC
# A run that stops on a time step starts again with trtol 1.
proc logic_part {} {
    set vddd [bench::get vddd]
    if {![file isfile [file join $bench::root build logic tune_ctrl_mapped.sp]]} {
        error "power: build/logic/tune_ctrl_mapped.sp is missing; run make first"
    }
    set deck "* power: mapped tune_ctrl on the logic supply
.include [bench::get header]
.include [file join $bench::root build logic tune_ctrl_mapped.sp]
vlogic vddd 0 $vddd
vclk clk_src 0 pulse(0 $vddd 0 2n 2n 498n 1u)
rclk clk_src clk_ref 1k
vosc osc_src 0 pulse(0 $vddd 37n 2n 2n 123n 250n)
rosc osc_src osc 1k
vrst rst_n 0 pwl(0 0 0.5u 0 0.502u $vddd)
xlogic clk_ref rst_n osc 0 0 0 0
+ code0 code1 code2 code3 code4 code5 code6 test_out osc_out lock vddd 0 tune_ctrl_mapped
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
ccode4 code4 0 10f
ccode5 code5 0 10f
ccode6 code6 0 10f
clock lock 0 10f
"

    set control {SETTING
.control
save i(vlogic) v(code6) v(lock)
tran 1n 3.1u 0 5n
meas tran logic_current avg i(vlogic) from=2.05u to=3.05u
meas tran logic_code6 find v(code6) at=3.05u
meas tran logic_end find v(code6) at=3.09u
.endc
.end
}
    set text [bench::with_settings power logic {{} {.option trtol=1}} [list run_batch $deck $control]]

    # A measure just short of the end fails if the run stopped early
    meas::printed_value $text logic_end
    if {[meas::printed_value $text logic_code6] < $vddd / 2} {
        error "power: the mapped logic is not at its reset code 64"
    }
    return [expr {-1e6 * [meas::printed_value $text logic_current]}]
}

# ONE PART
set parts {analog logic}
if {[llength $argv] == 1} {
    set part [lindex $argv 0]
    if {$part ni $parts} {
        error "power: a part is run as 'power.tcl analog|logic', not \"$argv\""
    }
    bench::setup
    meas::write_text [file join [bench::get dir] power_$part.txt] [${part}_part]
    exit 0
}

# BOTH PARTS
bench::setup
set dir [bench::get dir]
set vdd [bench::get vdd]
set vddd [bench::get vddd]
set arguments [dict create]
foreach part $parts {
    dict set arguments $part [list $part]
}
bench::run_parts [info script] power $arguments
foreach part $parts {
    set channel [open [file join $dir $part power_$part.txt]]
    set ${part}_ua [meas::to_number [string trim [read $channel]] "power: $part current"]
    close $channel
}

bench::figure analog_ua $analog_ua
bench::figure logic_ua $logic_ua
bench::figure power_uw [expr {$vdd * $analog_ua + $vddd * $logic_ua}]
