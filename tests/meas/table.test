source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# TABLES FROM NGSPICE

set rc_deck {rc lowpass for wrdata
v1 in 0 dc 0 ac 1 sin(0 1 1k)
r1 in out 1k
c1 out 0 1u
.control
set wr_singlescale
set wr_vecnames
ac dec 5 10 10k
wrdata ac.txt v(out) v(in)
let gain = mag(v(out))
wrdata mixed.txt gain v(out)
tran 10u 2m 0 10u
linearize v(in) v(out)
wrdata tran.txt v(in) v(out)
.endc
.end
}

proc rc_lowpass {freq} {
    set corner [expr {1.0 / (2.0 * acos(-1.0) * 1e3 * 1e-6)}]
    return [expr {1.0 / sqrt(1.0 + ($freq / $corner) ** 2)}]
}

set dir [run_dir table]
meas::spice_init $dir
meas::spice_batch $dir $rc_deck rc

test table-1.1 {ac file: names, with complex vectors split} -body {
    lsort [dict keys [meas::read_table [file join $dir ac.txt]]]
} -result {frequency im(v(in)) im(v(out)) re(v(in)) re(v(out)) v(in) v(out)}

test table-1.2 {ac magnitude against the RC law} -body {
    set table [meas::read_table [file join $dir ac.txt]]
    set worst 0.0
    foreach freq [dict get $table frequency] mag [dict get $table v(out)] {
        set worst [expr {max($worst, abs($mag / [rc_lowpass $freq] - 1.0))}]
    }
    list [llength [dict get $table frequency]] [expr {$worst < 1e-6}]
} -result {16 1}

test table-1.3 {imaginary part keeps its sign} -body {
    set table [meas::read_table [file join $dir ac.txt]]
    expr {[lindex [dict get $table im(v(out))] 5] < 0 && [lindex [dict get $table re(v(out))] 5] > 0}
} -result 1

test table-1.4 {real vector beside a complex one} -body {
    set table [meas::read_table [file join $dir mixed.txt]]
    lsort [dict keys $table]
} -result {frequency gain im(v(out)) re(v(out)) v(out)}

test table-1.5 {real vector equals the magnitude column} -body {
    set table [meas::read_table [file join $dir mixed.txt]]
    set worst 0.0
    foreach gain [dict get $table gain] mag [dict get $table v(out)] {
        set worst [expr {max($worst, abs($gain - $mag))}]
    }
    expr {$worst < 1e-8}
} -result 1

test table-1.6 {transient file} -body {
    set table [meas::read_table [file join $dir tran.txt]]
    set times [dict get $table time]
    list [lsort [dict keys $table]] [llength $times] [lindex $times 0] [lindex $times end]
} -result {{time v(in) v(out)} 201 0.0 0.002}

# TEST CASES

test table-2.1 {kept ngspice file} -body {
    set table [meas::read_table [file join $case_dir wrdata_ac_good.txt]]
    list [dict get $table frequency] [format %.6f [lindex [dict get $table v(out)] 1]] \
        [dict get $table v(in)]
} -result {{10.0 100.0 1000.0 10000.0} 0.846733 {1.0 1.0 1.0 1.0}}

test table-2.2 {missing file} -body {
    meas::read_table [file join $case_dir no_such_file.txt]
} -returnCodes error -match glob -result {read_table: no file */no_such_file.txt}

test table-2.3 {empty file} -body {
    meas::read_table [file join $case_dir wrdata_empty.txt]
} -returnCodes error -match glob -result {read_table: */wrdata_empty.txt is empty}

test table-2.4 {header only} -body {
    meas::read_table [file join $case_dir wrdata_header_only.txt]
} -returnCodes error -match glob -result {read_table: * has a header but no data}

test table-2.5 {no header line} -body {
    meas::read_table [file join $case_dir wrdata_no_header.txt]
} -returnCodes error -match glob -result {read_table: * has no header line of vector names (wr_vecnames not set)}

test table-2.6 {text in a cell} -body {
    meas::read_table [file join $case_dir wrdata_text_cell.txt]
} -returnCodes error -match glob -result {read_table: * line 3 column 2: "7.16956800e-O1" is not a number}

test table-2.7 {nan in a cell} -body {
    meas::read_table [file join $case_dir wrdata_nan_cell.txt]
} -returnCodes error -match glob -result {read_table: * line 4 column 2: "nan" is not a number}

test table-2.8 {ragged row} -body {
    meas::read_table [file join $case_dir wrdata_ragged.txt]
} -returnCodes error -match glob -result {read_table: * line 3 has 4 cells, the header has 5}

test table-2.9 {one name in two columns apart} -body {
    meas::read_table [file join $case_dir wrdata_duplicate.txt]
} -returnCodes error -match glob -result {read_table: * names "v(out)" in columns 2 and 4}

test table-2.10 {one real vector written twice side by side} -body {
    meas::read_table [file join $case_dir wrdata_repeated_pair.txt]
} -returnCodes error -match glob -result {read_table: * repeats column "v(out)" with equal values, not a complex pair}

test table-2.11 {complex vector written twice} -body {
    meas::read_table [file join $case_dir wrdata_complex_twice.txt]
} -returnCodes error -match glob -result {read_table: * names "v(out)" in 4 columns, which cannot be told apart as complex pairs}

test table-2.12 {blank line between two sweeps} -body {
    meas::read_table [file join $case_dir wrdata_two_sweeps.txt]
} -returnCodes error -match glob -result {read_table: * line 4 is blank inside the data (more than one sweep?)}

clean_runs
cleanupTests
