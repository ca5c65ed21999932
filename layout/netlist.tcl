# Continuation lines are joined, comments dropped
proc netlist::parse {path} {
    if {[catch {open $path} channel]} {
        error "cannot read netlist $path"
    }
    set lines {}
    foreach line [split [::read $channel] "\n"] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            set last [expr {[llength $lines] - 1}]
            lset lines $last "[lindex $lines $last] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    close $channel

    set subckts [dict create]
    set name ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -- [lindex $words 0] {
            .subckt {
                set name [lindex $words 1]
                set ports {}
                set defaults [dict create]
                foreach word [lrange $words 2 end] {
                    if {[regexp {^(\w+)=(.+)$} $word -> key value]} {
                        dict set defaults $key $value
                    } else {
                        lappend ports $word
                    }
                }
                dict set subckts $name [dict create ports $ports defaults $defaults instances {}]
            }
            .ends {
                set name ""
            }
            default {
                if {$name eq "" || [string index [lindex $words 0] 0] ne "x"} continue
                set nodes {}
                set params [dict create]
                foreach word [lrange $words 1 end] {
                    if {[regexp {^(\w+)=(.+)$} $word -> key value]} {
                        dict set params $key $value
                    } else {
                        lappend nodes $word
                    }
                }
                set model [lindex $nodes end]
                set nodes [lrange $nodes 0 end-1]
                set instances [dict get $subckts $name instances]
                lappend instances [dict create name [lindex $words 0] nodes $nodes model $model params $params]
                dict set subckts $name instances $instances
            }
        }
    }
    return $subckts
}

# A value in um: 1.5u, 120u, {n*2u}, or a bare count such as {n}
proc netlist::value {text scope} {
    set text [string trim $text "{}'"]
    dict for {key number} $scope {
        set text [regsub -all "\\m$key\\M" $text $number]
    }
    set text [regsub -all {([0-9.]+)u\M} $text {\1}]
    set text [regsub -all {([0-9.]+)f\M} $text {(\1*1e-3)}]
    if {[catch {expr "double($text)"} number]} {
        error "cannot evaluate '$text'"
    }
    return $number
}

proc netlist::instance {subckts cell name} {
    foreach instance [dict get $subckts $cell instances] {
        if {[dict get $instance name] eq $name} {
            return $instance
        }
    }
    error "no instance $name in $cell"
}
