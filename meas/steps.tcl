namespace eval ::meas {}

# DAC STEPS FROM THE LAW AND SOME CENTRES

# The filter sees the code only through the tail bias, so its centre is one
# rising function of the tail current I, whatever the code that sets it. The
# law I(code) is cheap to simulate at every code, the centre f is not. With
# L = ln I, the local exponent a = d(ln f)/dL is taken as monotone in L
# (gm/I falls steadily from weak towards strong inversion). Then a over any
# stretch of L lies between the secant exponents of the stretches on either
# side of it, and every step of the centre has an upper bound:
#   |f(k+1) - f(k)| <= f_top * a_high * |L(k+1) - L(k)|
# with f_top an upper bound of the centre at whichever end has the larger L.
#
# levels   the law at the 128 codes (any unit; only ratios count)
# centres  dict of measured code -> centre in Hz
# base     measured codes that cut the law into stretches, 0 and 127 among
#          them, at least three
# slack    added to every secant exponent either way, for the centres'
#          own measurement error
#
# Returns a dict:
#   measured_hz, measured_code  largest step with both ends measured
#   bound_hz, bound_code        largest bound among the other steps
#   bounds                      dict of step code -> bound (step k is k to k+1)
#   exponents                   secant exponent of each stretch
#   reversals                   codes where the law falls to the next code
#   open                        unmeasured steps whose bound reaches the
#                               largest measured step, largest first
proc ::meas::step_bounds {levels centres base {slack 0.01}} {
    if {[llength $levels] != 128} {
        error "step_bounds: [llength $levels] law values, expected one for each of the 128 codes"
    }
    set logs {}
    set code 0
    foreach level $levels {
        set value [to_number $level "step_bounds: law at code $code"]
        if {$value <= 0} {
            error "step_bounds: law at code $code ($level) is not positive"
        }
        lappend logs [expr {log($value)}]
        incr code
    }
    set slack [to_number $slack "step_bounds: slack"]
    if {$slack < 0} {
        error "step_bounds: slack $slack is negative"
    }

    # Measured centres
    set measured [dict create]
    dict for {code centre} $centres {
        set code [to_code $code "step_bounds: measured code"]
        set value [to_number $centre "step_bounds: centre of code $code"]
        if {$value <= 0} {
            error "step_bounds: centre of code $code ($centre Hz) is not positive"
        }
        dict set measured [expr {$code}] $value
    }

    # Stretches
    set cuts {}
    foreach code $base {
        lappend cuts [to_code $code "step_bounds: base code"]
    }
    set cuts [lsort -integer -unique $cuts]
    if {[llength $cuts] < 3 || [lindex $cuts 0] != 0 || [lindex $cuts end] != 127} {
        error "step_bounds: the base codes must hold 0, 127 and at least one more, got \"$base\""
    }
    foreach code $cuts {
        if {![dict exists $measured $code]} {
            error "step_bounds: base code $code has no measured centre"
        }
    }
    set exponents {}
    foreach low [lrange $cuts 0 end-1] high [lrange $cuts 1 end] {
        set span [expr {[lindex $logs $high] - [lindex $logs $low]}]
        if {$span <= 0} {
            error "step_bounds: the law does not rise from code $low to code $high"
        }
        set rise [expr {log([dict get $measured $high] / [dict get $measured $low])}]
        lappend exponents [expr {$rise / $span}]
    }

    # A monotone exponent gives monotone secants; a turn beyond the slack
    # means the premise fails and no bound holds.
    set count [llength $exponents]
    set direction 0
    for {set index 1} {$index < $count} {incr index} {
        set change [expr {[lindex $exponents $index] - [lindex $exponents $index-1]}]
        if {abs($change) <= 2 * $slack} {
            continue
        }
        set sign [expr {$change > 0 ? 1 : -1}]
        if {$direction != 0 && $sign != $direction} {
            error "step_bounds: the centre's exponent turns at code [lindex $cuts $index] (secants [join [lmap value $exponents {format %.3f $value}] { }]), so the skipped steps have no bound"
        }
        set direction $sign
    }

    # Exponent range of each stretch, from its own secant and its
    # neighbours'. The end stretches have a neighbour on one side only, so
    # the trend of the last two secants is carried one stretch further.
    set ranges {}
    for {set index 0} {$index < $count} {incr index} {
        set near [list [lindex $exponents $index]]
        foreach other [list [expr {$index - 1}] [expr {$index + 1}]] {
            if {$other >= 0 && $other < $count} {
                lappend near [lindex $exponents $other]
            }
        }
        if {$index == 0} {
            lappend near [expr {2 * [lindex $exponents 0] - [lindex $exponents 1]}]
        }
        if {$index == $count - 1} {
            lappend near [expr {2 * [lindex $exponents end] - [lindex $exponents end-1]}]
        }
        set high [expr {[tcl::mathfunc::max {*}$near] + $slack}]
        set low [expr {max(0.0, [tcl::mathfunc::min {*}$near] - $slack)}]
        lappend ranges [list $low $high]
    }

    # Steps
    set measured_hz 0.0
    set measured_code ""
    set bound_hz 0.0
    set bound_code ""
    set bounds [dict create]
    set reversals {}
    set stretch 0
    for {set code 0} {$code < 127} {incr code} {
        set next [expr {$code + 1}]
        while {$next > [lindex $cuts $stretch+1]} {
            incr stretch
        }
        set change [expr {[lindex $logs $next] - [lindex $logs $code]}]
        if {$change <= 0} {
            lappend reversals $code
        }
        if {[dict exists $measured $code] && [dict exists $measured $next]} {
            set step [expr {abs([dict get $measured $next] - [dict get $measured $code])}]
            if {$step > $measured_hz || $measured_code eq ""} {
                set measured_hz $step
                set measured_code $code
            }
            continue
        }

        # Upper bound of the centre at the end with the larger L, from every
        # measured code of the stretch
        lassign [lindex $ranges $stretch] low high
        set top [expr {$change >= 0 ? $next : $code}]
        set limit ""
        dict for {other centre} $measured {
            if {$other < [lindex $cuts $stretch] || $other > [lindex $cuts $stretch+1]} {
                continue
            }
            set distance [expr {[lindex $logs $top] - [lindex $logs $other]}]
            set exponent [expr {$distance >= 0 ? $high : $low}]
            set value [expr {$centre * exp($exponent * $distance)}]
            if {$limit eq "" || $value < $limit} {
                set limit $value
            }
        }
        set bound [expr {$limit * $high * abs($change)}]
        dict set bounds $code $bound
        if {$bound > $bound_hz} {
            set bound_hz $bound
            set bound_code $code
        }
    }

    set open {}
    dict for {code bound} $bounds {
        if {$measured_code eq "" || $bound >= $measured_hz} {
            lappend open [list $code $bound]
        }
    }
    set open [lmap entry [lsort -real -decreasing -index 1 $open] {lindex $entry 0}]
    return [dict create measured_hz $measured_hz measured_code $measured_code \
        bound_hz $bound_hz bound_code $bound_code bounds $bounds \
        exponents $exponents reversals $reversals open $open]
}

# SWEEP GRID

# The point of a log sweep (points a decade from start) at or below the
# frequency (down) or at or above it (up). Bands cut from one grid read every
# code at the same frequencies, so the steps carry no grid error of their own.
proc ::meas::grid_point {frequency start points direction} {
    set frequency [to_number $frequency "grid_point: frequency"]
    set start [to_number $start "grid_point: start"]
    set points [to_number $points "grid_point: points a decade"]
    if {$frequency <= 0 || $start <= 0 || $points <= 0} {
        error "grid_point: frequency, start and points a decade must be positive"
    }
    set exact [expr {$points * log10($frequency / $start)}]
    switch -- $direction {
        down {set index [expr {floor($exact + 1e-9)}]}
        up {set index [expr {ceil($exact - 1e-9)}]}
        default {error "grid_point: direction \"$direction\" is neither down nor up"}
    }
    return [format %.10g [expr {$start * pow(10.0, $index / $points)}]]
}
