package require tcltest 2.5
namespace import ::tcltest::*

set test_dir [file dirname [file normalize [info script]]]
set project_root [file normalize [file join $test_dir .. ..]]
set case_dir [file join $project_root tests cases]

# Scratch folders
proc run_dir {name} {
    set dir [file join /tmp nelif_doc tests-[pid] $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

proc clean_runs {} {
    file delete -force [file join /tmp nelif_doc tests-[pid]]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A run folder as signoff leaves it, from two case files
proc run_folder {parent name values table} {
    global case_dir
    set folder [file join $parent $name]
    file mkdir [file join $folder spec]
    if {$values ne ""} {
        file copy [file join $case_dir $values] [file join $folder spec values.csv]
    }
    if {$table ne ""} {
        file copy [file join $case_dir $table] [file join $folder spec table.md]
    }
    return $folder
}
