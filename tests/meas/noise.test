source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# INPUT-REFERRED NOISE

test noise-1.1 {unit gain} -body {
    meas::input_noise_nv [expr {100e-9 / sqrt(2.0)}] 1.0
} -match relative -result {100.0 1e-9}

test noise-1.2 {gain divides, density in V/rtHz} -body {
    meas::input_noise_nv 141.42136e-9 2.5
} -match relative -result {80.0 1e-6}

test noise-1.3 {zero density is allowed} -body {
    meas::input_noise_nv 0 2.5
} -result 0.0

test noise-2.1 {zero gain} -body {
    meas::input_noise_nv 1e-7 0
} -returnCodes error -result {input_noise_nv: gain 0.0 is not positive}

test noise-2.2 {negative density} -body {
    meas::input_noise_nv -1e-7 2.0
} -returnCodes error -match glob -result {input_noise_nv: output density -1e-*7 is negative}

test noise-2.3 {text density} -body {
    meas::input_noise_nv {} 2.0
} -returnCodes error -result {input_noise_nv: output density: "" is not a number}

# KNOWN-ANSWER DECK

# Noiseless complex section (a first-order lowpass shifted to +2 MHz by
# cross-coupled VCCS) with a noisy resistor in series with each input. The
# VCCS inputs draw no current, so each input sees the full thermal noise of
# its resistor. The resistors are sized for 100 nV/rtHz at 27 C.
proc noise_deck {} {
    set kelvin 300.15
    set resistance [expr {(100e-9) ** 2 / (4.0 * 1.380649e-23 * $kelvin)}]
    set gm 12e-6
    set cross [expr {10.0 * $gm}]
    set capacitance [expr {$cross / (2.0 * acos(-1.0) * 2.0e6)}]
    return [string map [list @R $resistance @GM $gm @GX $cross @C $capacitance] {complex section with input noise
.temp 27
vi si 0 dc 0 ac 1 0
vq sq 0 dc 0 ac 1 -90
rni si ini @R
rnq sq inq @R
gini 0 oi ini 0 @GM
gleaki oi 0 oi 0 @GM
gcrossi oi 0 oq 0 @GX
ci oi 0 @C
ginq 0 oq inq 0 @GM
gleakq oq 0 oq 0 @GM
gcrossq 0 oq oi 0 @GX
cq oq 0 @C
.control
set wr_singlescale
set wr_vecnames
noise v(oi) vi lin 1 2meg 2meg
setplot noise1
wrdata noise.txt onoise_spectrum
ac lin 1 2meg 2meg
wrdata gain.txt v(oi)
.endc
.end
}]
}

# The section's image response is 26 dB down, which adds 0.12% to the result
test noise-3.1 {ngspice deck with 100 nV/rtHz on each input reads 100} -setup {
    set dir [run_dir noise]
    meas::spice_init $dir
} -body {
    meas::spice_batch $dir [noise_deck] section
    set noise [meas::read_table [file join $dir noise.txt]]
    set gain [meas::read_table [file join $dir gain.txt]]
    meas::input_noise_nv [lindex [dict get $noise onoise_spectrum] 0] \
        [lindex [dict get $gain v(oi)] 0]
} -match relative -result {100.0 0.01}

test noise-3.2 {the deck's wanted-tone gain is one} -setup {
    set dir [run_dir noise_gain]
    meas::spice_init $dir
} -body {
    meas::spice_batch $dir [noise_deck] section
    lindex [dict get [meas::read_table [file join $dir gain.txt]] v(oi)] 0
} -match relative -result {1.0 1e-3}

clean_runs
cleanupTests
