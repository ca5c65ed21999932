namespace eval ::sheet {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
    variable usage "usage: datasheet_table.tcl \[--configs DIR\] OUTPUT DATE RUN_FOLDER..."
}

# The bench decides what was simulated. The loop bench's lock and hold rows
# run the macro without its filter, so nothing drawn is in them.
set ::sheet::sources {
    tuned   {extracted core}
    dac     {extracted core}
    startup {extracted core}
    cmfb    {schematic core}
    hd3     {schematic with loads}
    power   {schematic with loads}
    loop    {schematic with loads}
    model   model
    logic   logic
    flow    {logic flow}
    core    {extracted core alone}
}
set ::sheet::row_sources {
    lock_windows schematic
    lock_hold    schematic
}

proc ::sheet::fail {message} {
    error "datasheet_table: $message"
}

proc ::sheet::read_file {path} {
    if {![file isfile $path]} {
        fail "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# CONFIGURATION
# Only [[corner]] names and [[spec]] rows are read. Every row key that the
# table needs sits on one line, so a line in those tables that is not
# 'key = value' stops the script rather than being skipped.

proc ::sheet::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> string]} {
        return [string map {\\\" \" \\\\ \\} $string]
    }
    if {[regexp {^\[(.*)\]$} $text -> items]} {
        set list {}
        foreach item [regexp -all -inline {"(?:[^"\\]|\\.)*"|[^,\s]+} $items] {
            lappend list [toml_value $item $where]
        }
        return $list
    }
    if {$text in {true false} || [string is double -strict $text] || [regexp {^\{.*\}$} $text]} {
        return $text
    }
    fail "$where: cannot read the value \"$text\""
}

proc ::sheet::read_config {path {config {}}} {
    variable root
    if {$config eq ""} {
        set config [dict create corners {} rows {}]
    }
    set table ""
    set entry {}
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        set where "$path line $number"
        regsub {^\s*#.*$} $line "" line
        regsub {\s+#[^"]*$} $line "" line
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[?\s*([\w.]+)\s*\]\]?$} $line -> name]} {
            set config [close_entry $config $table $entry $path]
            set table $name
            set entry [dict create line $number]
            continue
        }
        if {$table eq "" && [regexp {^include\s*=\s*(.*)$} $line -> value]} {
            foreach include [toml_value $value $where] {
                set config [read_config [file join $root $include] $config]
            }
            continue
        }
        if {$table ni {spec corner}} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            fail "$where: cannot read \"$line\" in a \[\[$table\]\] entry"
        }
        dict set entry $key [toml_value $value $where]
    }
    return [close_entry $config $table $entry $path]
}

proc ::sheet::close_entry {config table entry path} {
    switch -- $table {
        corner {
            if {![dict exists $entry name]} {
                fail "$path: the \[\[corner\]\] at line [dict get $entry line] has no name"
            }
            dict lappend config corners [dict get $entry name]
        }
        spec {
            foreach key {name figure} {
                if {![dict exists $entry $key]} {
                    fail "$path: the \[\[spec\]\] at line [dict get $entry line] has no $key"
                }
            }
            set row [dict create about "" unit "" corners {} samples 0 stretch false]
            set row [dict merge $row $entry]
            if {![dict exists $row min] && ![dict exists $row max]} {
                fail "$path: row [dict get $row name] has neither min nor max"
            }
            if {[dict exists $config rows [dict get $row name]]} {
                fail "$path: row [dict get $row name] is written twice"
            }
            dict set config rows [dict get $row name] $row
        }
    }
    return $config
}

proc ::sheet::limit_text {row} {
    set words {}
    foreach {word key} {least min most max} {
        if {[dict exists $row $key]} {
            lappend words "at $word [format %.7g [dict get $row $key]]"
        }
    }
    return [join $words ", "]
}

proc ::sheet::source_of {row} {
    variable sources
    variable row_sources
    set name [dict get $row name]
    if {[dict exists $row_sources $name]} {
        return [dict get $row_sources $name]
    }
    set bench [lindex [split [dict get $row figure] .] 0]
    if {![dict exists $sources $bench]} {
        fail "no source is known for bench $bench of row $name"
    }
    return [dict get $sources $bench]
}

# RUN TABLES

# One line of signoff's values.csv. Fields are quoted only where they hold a
# comma or a quote.
proc ::sheet::csv_fields {line where} {
    set fields {}
    set line [string trimright $line \r]
    while {1} {
        if {[string index $line 0] eq "\""} {
            if {![regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $line -> field separator rest]} {
                fail "$where: unbalanced quotes"
            }
            lappend fields [string map {\"\" \"} $field]
        } else {
            regexp {^([^,]*)(,?)(.*)$} $line -> field separator rest
            if {[string first \" $field] >= 0} {
                fail "$where: a quote inside an unquoted field"
            }
            lappend fields $field
        }
        if {$separator eq ""} {
            return $fields
        }
        set line $rest
    }
}

proc ::sheet::read_values {path} {
    set lines [split [string trimright [read_file $path] \n] \n]
    set header [csv_fields [lindex $lines 0] "$path line 1"]
    if {$header ne {row where value unit netlist}} {
        fail "$path: the header is \"[join $header ,]\", not row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv_fields $line "$path line $number"]
        if {[llength $fields] != 5} {
            fail "$path line $number: [llength $fields] fields, not 5"
        }
        lassign $fields name where value unit
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            fail "$path line $number: \"$value\" is not a number"
        }
        lappend values [list $name $where [expr {double($value)}] $unit]
    }
    return $values
}

proc ::sheet::read_results {path} {
    set lines [split [string trimright [read_file $path] \n] \n]
    set header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    if {[lindex $lines 0] ne $header || ![regexp {^(\|---)+\|$} [lindex $lines 1]]} {
        fail "$path: the first lines are not signoff's table header"
    }
    set results {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        if {![regexp {^\| (.*) \|$} $line -> inner]} {
            fail "$path line $number: not a table row"
        }
        set cells [lmap cell [split [string map [list \\| \x01 " | " \x02] $inner] \x02] {
            string map [list \x01 |] $cell
        }]
        if {[llength $cells] != 8} {
            fail "$path line $number: [llength $cells] cells, not 8"
        }
        lappend results $cells
    }
    return $results
}

# A corner alone, or a corner's mismatch sample
proc ::sheet::parse_where {where corners path} {
    if {[regexp {^(\S+)( sample ([1-9][0-9]*))?$} $where -> corner -> sample]} {
        if {$corner in $corners} {
            return [list $corner [expr {$sample eq "" ? 0 : $sample}]]
        }
        fail "$path: \"$corner\" is not a corner of the configuration ([join $corners {, }])"
    }
    fail "$path: \"$where\" is neither a corner nor a corner's sample"
}

# Worst of several values by the row's limits: the smallest margin to either
# bar.
proc ::sheet::worst {row values} {
    set best ""
    foreach value $values {
        set margins {}
        if {[dict exists $row min]} {
            lappend margins [expr {$value - [dict get $row min]}]
        }
        if {[dict exists $row max]} {
            lappend margins [expr {[dict get $row max] - $value}]
        }
        set margin [tcl::mathfunc::min {*}$margins]
        if {$best eq "" || $margin < $best} {
            set best $margin
            set found $value
        }
    }
    return $found
}

# ONE RUN FOLDER
# Returns the rows that the folder measured, each with its values by corner
# and signoff's status.

proc ::sheet::read_folder {folder configs} {
    set base [file tail [file normalize $folder]]
    if {![regexp {^(\w+)(\.sim\..+)?$} $base -> name]} {
        fail "$folder is not a signoff output folder (NAME or NAME.sim.BENCH)"
    }
    set config_path [file join $configs $name.toml]
    if {![file isfile $config_path]} {
        fail "$folder: no configuration $config_path"
    }
    set config [read_config $config_path]
    set spec [file join $folder spec]
    set values [read_values [file join $spec values.csv]]
    set results [read_results [file join $spec table.md]]
    set rows [dict get $config rows]
    set corners [dict get $config corners]

    # values by row
    set measured [dict create]
    foreach entry $values {
        lassign $entry row_name where value unit
        if {![dict exists $rows $row_name]} {
            fail "$spec/values.csv: \"$row_name\" is not a row of $config_path"
        }
        set row [dict get $rows $row_name]
        if {$unit ne [dict get $row unit]} {
            fail "$spec/values.csv: row $row_name is in \"$unit\", the configuration says \"[dict get $row unit]\""
        }
        lassign [parse_where $where $corners "$spec/values.csv"] corner sample
        if {$sample > 0 && [dict get $row samples] == 0} {
            fail "$spec/values.csv: row $row_name has a sample, but no samples in $config_path"
        }
        dict lappend measured $row_name [list $corner $sample $value]
    }

    # statuses by row, tied to the values through the spread. Rows that share
    # a description (a row at tt alone beside the same row at every corner)
    # follow each other in table.md in the order of the configuration.
    set abouts [dict create]
    dict for {row_name row} $rows {
        set about [expr {[dict get $row about] ne "" ? [dict get $row about] : $row_name}]
        dict lappend abouts $about $row_name
    }
    set found [dict create]
    foreach cells $results {
        lassign $cells about limit worst unit where least greatest status
        if {![dict exists $abouts $about]} {
            fail "$spec/table.md: \"$about\" is not a row of $config_path"
        }
        set names [dict get $abouts $about]
        if {[llength $names] == 0} {
            fail "$spec/table.md: more rows read \"$about\" than $config_path has"
        }
        set row_name [lindex $names 0]
        dict set abouts $about [lrange $names 1 end]
        set row [dict get $rows $row_name]
        if {$limit ne [limit_text $row]} {
            fail "$spec/table.md: row $row_name was judged \"$limit\", the configuration says \"[limit_text $row]\""
        }
        if {[dict exists $measured $row_name]} {
            set numbers [lmap entry [dict get $measured $row_name] {lindex $entry 2}]
            set spread [list [format %.5g [tcl::mathfunc::min {*}$numbers]] [format %.5g [tcl::mathfunc::max {*}$numbers]]]
        } else {
            set spread [list "" ""]
        }
        if {$spread ne [list $least $greatest]} {
            fail "$spec: row $row_name spans \"$least\" to \"$greatest\" in table.md and \"[join $spread {" to "}]\" in values.csv"
        }
        if {![regexp {^(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?$} $status -> verdict]} {
            fail "$spec/table.md: row $row_name has the status \"$status\""
        }
        set values_by_corner [dict create]
        if {[dict exists $measured $row_name]} {
            foreach entry [dict get $measured $row_name] {
                lassign $entry corner sample value
                dict lappend values_by_corner $corner [list $sample $value]
            }
        }
        dict set found $row_name [dict create verdict $verdict values $values_by_corner]
    }
    foreach row_name [dict keys $measured] {
        if {![dict exists $found $row_name]} {
            fail "$spec: row $row_name has values but no line in table.md"
        }
    }
    return [list $config $found]
}

# TABLE TEXT

proc ::sheet::figure {value} {
    return [format %.4g $value]
}

# The corners at which the specification holds a row
proc ::sheet::row_corners {row corners} {
    set expected [expr {[llength [dict get $row corners]] ? [dict get $row corners] : $corners}]
    if {[dict get $row samples] > 0} {
        set expected [list [lindex $expected 0]]
    }
    return $expected
}

proc ::sheet::cells {row measured corners} {
    set expected [row_corners $row $corners]
    set texts {}
    set missing 0
    foreach corner $corners {
        if {[dict exists $measured values $corner]} {
            set entries [dict get $measured values $corner]
            set samples [lsort -unique [lmap entry $entries {lindex $entry 0}]]
            set text [figure [worst $row [lmap entry $entries {lindex $entry 1}]]]
            if {[dict get $row samples] > 0} {
                set count [llength [lsearch -all -inline -not $samples 0]]
                set text "$text, worst of $count samples"
                if {$count < [dict get $row samples]} {
                    append text " of [dict get $row samples]"
                }
            }
            lappend texts $text
        } elseif {$corner in $expected && $measured ne "" && "not measured" in [dict get $measured verdicts]} {
            lappend texts "no figure"
        } elseif {$corner in $expected} {
            lappend texts "not run"
            incr missing
        } else {
            lappend texts ""
        }
    }
    return [list $texts $missing]
}

proc ::sheet::status {row measured missing} {
    if {$measured eq ""} {
        set text "not run"
    } else {
        set verdicts [dict get $measured verdicts]
        if {"missed" in $verdicts} {
            set text "not met"
        } elseif {"met" in $verdicts} {
            set text "met"
        } elseif {"measured" in $verdicts} {
            set text "measured"
        } else {
            set text "no figure"
        }
        if {$missing > 0} {
            append text ", [expr {$missing == 1 ? "1 corner" : "$missing corners"}] not run"
        }
    }
    if {[dict get $row stretch]} {
        append text " (stretch)"
    }
    return $text
}

proc ::sheet::rst_cell {text} {
    if {$text eq ""} {
        return "-"
    }
    return "- [string map {* \\* ` \\` | \\|} $text]"
}

proc ::sheet::write_table {output date folders configs} {
    set corners {}
    set rows [dict create]
    set measured [dict create]
    foreach folder $folders {
        if {![file isdirectory $folder]} {
            fail "no run folder $folder"
        }
        lassign [read_folder $folder $configs] config found
        foreach corner [dict get $config corners] {
            if {$corner ni $corners} {
                lappend corners $corner
            }
        }
        dict for {name row} [dict get $config rows] {
            if {[dict exists $rows $name] && [dict get $rows $name] ne $row} {
                fail "row $name differs between the configurations of [join $folders {, }]"
            }
            dict set rows $name $row
        }
        # A row may come from several folders, one corner from one folder.
        # signoff sim --corner runs a row at corners outside its own, and
        # those figures are left out, since the specification sets no limit
        # there.
        dict for {name result} $found {
            set kept [dict filter [dict get $result values] script {corner values} {
                expr {$corner in [row_corners [dict get $rows $name] [dict get $config corners]]}
            }]
            if {[dict size $kept] == 0 && [dict size [dict get $result values]] > 0} {
                continue
            }
            if {![dict exists $measured $name]} {
                dict set measured $name [dict create verdicts {} values {} origins {}]
            }
            set entry [dict get $measured $name]
            dict lappend entry verdicts [dict get $result verdict]
            dict for {corner values} $kept {
                if {[dict exists $entry origins $corner]} {
                    fail "row $name at $corner is in both [dict get $entry origins $corner] and $folder"
                }
                dict set entry origins $corner $folder
                dict set entry values $corner $values
            }
            dict set measured $name $entry
        }
    }

    set lines {}
    lappend lines ".. Generated by scripts/datasheet_table.tcl from [join $folders {, }] (run of $date). Do not edit."
    lappend lines "" ".. list-table:: Figures of [join $folders {, }], run of $date" "   :header-rows: 1" ""
    set header [concat Row Limit $corners Source Status]
    lappend lines "   * [rst_cell [lindex $header 0]]"
    foreach cell [lrange $header 1 end] {
        lappend lines "     [rst_cell $cell]"
    }
    dict for {name row} $rows {
        set result [expr {[dict exists $measured $name] ? [dict get $measured $name] : ""}]
        lassign [cells $row $result $corners] texts missing
        set limit [string trim "[limit_text $row] [dict get $row unit]"]
        lappend lines "   * - ``$name``"
        foreach cell [concat [list $limit] $texts [list [source_of $row] [status $row $result $missing]]] {
            lappend lines "     [rst_cell $cell]"
        }
    }

    # The table is written whole or not at all
    set partial $output.partial
    set channel [open $partial w]
    puts -nonewline $channel [join $lines \n]\n
    close $channel
    file rename -force $partial $output
}

# MAIN

proc ::sheet::main {arguments} {
    variable root
    variable usage
    set configs [file join $root signoff]
    if {[lindex $arguments 0] eq "--configs"} {
        set configs [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] < 3} {
        fail $usage
    }
    lassign $arguments output date
    if {![regexp {^\d{4}-\d\d-\d\d$} $date] || [catch {clock scan $date -format %Y-%m-%d} seconds]
            || [clock format $seconds -format %Y-%m-%d] ne $date} {
        fail "\"$date\" is not a date written as YYYY-MM-DD"
    }
    if {![file isdirectory [file dirname $output]]} {
        fail "no folder for $output"
    }
    set folders [lrange $arguments 2 end]
    if {[llength [lsort -unique [lmap folder $folders {file normalize $folder}]]] != [llength $folders]} {
        fail "a run folder is given twice"
    }
    write_table $output $date $folders $configs
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::sheet::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
