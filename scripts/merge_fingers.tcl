# Magic writes every finger of a drawn device as a device of its own, and
# the filter core's 1,468 fingers cost every transient five times the
# device evaluations of its 200 schematic devices. Parallel fingers become
# one device here, with widths, junction areas and perimeters summed and ng
# set to their count. Everything else passes through unchanged.

namespace eval ::merge {}

proc ::merge::number {text what} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set lower [string tolower $text]
    if {[string is double -strict $lower]} {
        return [expr {double($lower)}]
    }
    foreach {suffix scale} $scales {
        set head [string range $lower 0 end-[string length $suffix]]
        if {[string match *$suffix $lower] && [string is double -strict $head]} {
            return [expr {$head * $scale}]
        }
    }
    error "merge_fingers: $what \"$text\" is not a number"
}

# Joins continuation lines
proc ::merge::lines {text} {
    set result {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[string index [string trimleft $line] 0] eq "+"} {
            if {[llength $result] == 0} {
                error "merge_fingers: continuation line \"$line\" has nothing to continue"
            }
            lset result end "[lindex $result end] [string trim [string range [string trimleft $line] 1 end]]"
        } else {
            lappend result $line
        }
    }
    return $result
}

proc ::merge::is_mos {words} {
    return [expr {[llength $words] >= 6 && [string match -nocase x* [lindex $words 0]]
        && [string match -nocase {sg13_[lh]v_[np]mos} [lindex $words 5]]}]
}

proc ::merge::netlist {text} {
    set groups [dict create]
    set order {}
    set out {}
    set inside 0
    set count 0
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            incr inside
        } elseif {$keyword eq ".ends"} {
            set inside 0
            foreach key $order {
                lappend out [device $key [dict get $groups $key]]
            }
            set groups [dict create]
            set order {}
        }
        if {!$inside || ![is_mos $words]} {
            lappend out $line
            continue
        }
        incr count
        lassign $words name drain gate source bulk model
        set values [dict create]
        set others {}
        foreach word [lrange $words 6 end] {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $word -> key value]} {
                error "merge_fingers: $name: \"$word\" is not a parameter"
            }
            set key [string tolower $key]
            if {$key in {w l ng ad as pd ps m}} {
                dict set values $key [number $value "$name $key"]
            } else {
                lappend others "$key=$value"
            }
        }
        foreach key {w l} {
            if {![dict exists $values $key]} {
                error "merge_fingers: $name has no $key"
            }
        }
        if {[dict exists $values m] && [dict get $values m] != 1} {
            error "merge_fingers: $name has m=[dict get $values m], which this merge does not take"
        }
        foreach key {ng ad as pd ps} default {1 0 0 0 0} {
            if {![dict exists $values $key]} {
                dict set values $key $default
            }
        }

        # Drain and source are interchangeable: the first finger sets the
        # orientation, and a reversed finger brings its areas across
        set pair [lsort [list $drain $source]]
        set key [list [string tolower $model] $pair $gate $bulk [format %.6g [dict get $values l]] [lsort $others]]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create name $name model $model drain $drain gate $gate \
                source $source bulk $bulk l [dict get $values l] others $others \
                w 0.0 ng 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
        }
        set group [dict get $groups $key]
        set reversed [expr {$drain ne [dict get $group drain]}]
        foreach key_sum {w ng} {
            dict set group $key_sum [expr {[dict get $group $key_sum] + [dict get $values $key_sum]}]
        }
        foreach {mine theirs} [expr {$reversed ? {ad as as ad pd ps ps pd} : {ad ad as as pd pd ps ps}}] {
            dict set group $mine [expr {[dict get $group $mine] + [dict get $values $theirs]}]
        }
        dict set groups $key $group
    }
    if {$inside} {
        error "merge_fingers: a subcircuit has no .ends"
    }
    if {$count == 0} {
        error "merge_fingers: no MOS device found inside a subcircuit"
    }
    return [join $out \n]\n
}

proc ::merge::device {key group} {
    set words [list [dict get $group name] [dict get $group drain] [dict get $group gate] \
        [dict get $group source] [dict get $group bulk] [dict get $group model]]
    foreach parameter {w l ng ad as pd ps} {
        set value [dict get $group $parameter]
        lappend words [expr {$parameter eq "ng" ? "ng=$value" : "$parameter=[format %.6g $value]"}]
    }
    return [join [concat $words [dict get $group others]] " "]
}

proc ::merge::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: tclsh scripts/merge_fingers.tcl IN OUT"
    }
    lassign $argv in out
    if {![file isfile $in]} {
        error "merge_fingers: no netlist $in"
    }
    set channel [open $in]
    set text [read $channel]
    close $channel
    set merged [netlist $text]
    set channel [open $out.tmp w]
    puts -nonewline $channel "* Generated by scripts/merge_fingers.tcl from [file tail $in]: parallel MOS fingers merged\n$merged"
    close $channel
    file rename -force $out.tmp $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::merge::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
