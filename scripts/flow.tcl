proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

proc read_text {path} {
  set handle [open $path r]
  set text [read $handle]
  close $handle
  return $text
}

# Integer metric of a flow step's JSON file
proc flow_metric {path key} {
  if {![file readable $path]} { fail "cannot read $path" }
  if {![regexp "\"$key\"\\s*:\\s*(-?\\d+)\\s*\[,\}\]" [read_text $path] -> value]} {
    fail "no integer $key in $path"
  }
  return $value
}

# PATHS

if {[llength $argv] != 1} { fail "usage: tclsh scripts/flow.tcl RUN_FOLDER" }
set root [file normalize [file join [file dirname [info script]] ..]]
set run [file normalize [lindex $argv 0]]
if {![info exists ::env(FLOW_HOME)] || ![file isfile [file join $::env(FLOW_HOME) Makefile]]} {
  fail "FLOW_HOME does not name OpenROAD-flow-scripts"
}
set flow_home [file normalize $::env(FLOW_HOME)]
foreach tool {make openroad yosys sta klayout} {
  if {[auto_execok $tool] eq ""} { fail "$tool is not installed" }
}
if {$run eq $flow_home || [string match $flow_home/* $run]} {
  fail "the run folder $run lies inside FLOW_HOME"
}
if {$run eq $root || ([string match $root/* $run] && ![string match $root/build/* $run])} {
  fail "the run folder $run lies in the repository outside build/"
}

set design [file join $root flow tune_ctrl]
set platform [file join $flow_home platforms ihp-sg13g2]
set liberty(slow) [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib]
set liberty(fast) [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib]
foreach path [list [file join $design config.mk] [file join $design constraint.sdc] \
                  [file join $design sta.tcl] $liberty(slow) $liberty(fast)] {
  if {![file readable $path]} { fail "cannot read $path" }
}

# A stale step would be taken as up to date, so an earlier run's steps go
file mkdir $run
foreach folder {logs objects reports results} {
  file delete -force [file join $run $folder ihp-sg13g2 tune_ctrl]
}
set logs [file join $run logs ihp-sg13g2 tune_ctrl base]
set results [file join $run results ihp-sg13g2 tune_ctrl base]

# STOCK FLOW
# At most two threads, because the flow shares the machine with simulations.

set threads [exec nproc]
if {$threads > 2} { set threads 2 }
cd $run
puts stderr "flow: OpenROAD-flow-scripts on tune_ctrl in $run, $threads threads"
set make_command [list make -f [file join $flow_home Makefile] \
                    DESIGN_CONFIG=[file join $design config.mk] WORK_HOME=$run \
                    NUM_CORES=$threads finish]
if {[catch {exec /usr/bin/time -f "%e %U %S" -o flow_time.log {*}$make_command >& flow.log}]} {
  fail "the flow stopped, see [file join $run flow.log]"
}
if {![regexp {^([\d.]+) ([\d.]+) ([\d.]+)} [read_text flow_time.log] -> wall user system]} {
  fail "cannot read the flow's run time in flow_time.log"
}
puts stderr [format "flow: %.0f s wall, %.0f s CPU" $wall [expr {$user + $system}]]

# ROUTE VIOLATIONS
# The detailed router's final count and the antenna check run after it

set route_json [file join $logs 5_2_route.json]
set drc_errors [flow_metric $route_json detailedroute__route__drc_errors]
set antenna_nets [flow_metric $route_json detailedroute__antenna__violating__nets]
puts stderr "flow: $drc_errors detailed-route violations, $antenna_nets nets with antenna violations"

# STATIC TIMING
# Each corner is timed in its own OpenSTA session on the final netlist and
# its extracted parasitics.

foreach path [list [file join $results 6_final.v] [file join $results 6_final.spef]] {
  if {![file readable $path]} { fail "cannot read $path" }
}
set setup_slack ""
set hold_slack ""
foreach corner {slow fast} {
  set env(FLOW_CORNER) $corner
  set env(FLOW_LIBERTY) $liberty($corner)
  set env(FLOW_RESULTS) $results
  set env(FLOW_SDC) [file join $design constraint.sdc]
  set log [file join $run sta_$corner.log]
  if {[catch {exec sta -no_init -exit [file join $design sta.tcl] >& $log}]} {
    fail "OpenSTA failed at the $corner corner, see $log"
  }
  set text [read_text $log]
  if {![regexp -line {^worst_setup_ns = (-?[\d.]+)$} $text -> setup]
      || ![regexp -line {^worst_hold_ns = (-?[\d.]+)$} $text -> hold]} {
    fail "no slack in $log"
  }
  puts stderr "flow: $corner corner, setup slack $setup ns, hold slack $hold ns"
  if {$setup_slack eq "" || $setup < $setup_slack} { set setup_slack $setup }
  if {$hold_slack eq "" || $hold < $hold_slack} { set hold_slack $hold }
}

# FIGURES

puts "route_violations = [expr {$drc_errors + $antenna_nets}]"
puts "setup_slack_ns = $setup_slack"
puts "hold_slack_ns = $hold_slack"
