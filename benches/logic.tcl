proc fail {message} {
  puts stderr "logic: $message"
  exit 1
}

# PATHS

if {![info exists ::env(SIGNOFF_DIR)]} { fail "SIGNOFF_DIR is not set" }
set dir $::env(SIGNOFF_DIR)
set root [file normalize [file join [file dirname [info script]] ..]]
foreach tool {iverilog vvp} {
  if {[auto_execok $tool] eq ""} { fail "$tool is not installed" }
}
set table [file join $root tests cases model_table_tt.txt]
set sources [list [file join $root rtl tune_ctrl.sv]]
lappend sources {*}[lsort [glob -nocomplain [file join $root model *.sv]]]
lappend sources [file join $root benches logic_tb.sv]
foreach path [list $table {*}$sources] {
  if {![file readable $path]} { fail "cannot read $path" }
}
if {[llength $sources] < 3} { fail "no model sources in [file join $root model]" }
file mkdir $dir

# COMPILE AND RUN
# The bench compiles the RTL itself, so that a patched copy is what runs.

set program [file join $dir logic_tb.vvp]
set log [file join $dir logic_tb.log]
if {[catch {exec iverilog -g2012 -Wall -s logic_tb -o $program {*}$sources 2>@1} message]} {
  fail "iverilog failed:\n$message"
}
if {$message ne ""} { puts stderr $message }
puts stderr "logic: running the bench with [file tail $table]"
set status [catch {exec vvp -n $program +nelif_table=$table >& $log}]
set handle [open $log r]
set text [read $handle]
close $handle
puts stderr [string trimright $text]
if {$status} { fail "vvp stopped, see $log" }

# FIGURES
# Each summary line must appear exactly once, ahead of the end line.

if {![regexp -line {^logic_tb: end$} $text]} { fail "the run ended without its summary" }
set figures {}
foreach name {failures reset_unknowns readback_errors} {
  set values [regexp -all -inline -line "^$name = (\\d+)\$" $text]
  if {[llength $values] != 2} { fail "expected one line '$name = N' in $log" }
  lappend figures "$name = [lindex $values 1]"
}
puts [join $figures "\n"]
