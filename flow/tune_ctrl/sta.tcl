foreach name {FLOW_CORNER FLOW_LIBERTY FLOW_RESULTS FLOW_SDC} {
  if {![info exists ::env($name)]} { error "$name is not set" }
}
set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_verilog [file join $results 6_final.v]
link_design tune_ctrl
read_spef [file join $results 6_final.spef]
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CHECKS
if {[llength [all_clocks]] != 3} { error "expected three clocks, found [llength [all_clocks]]" }
if {![check_setup -verbose -no_input_delay -no_output_delay -unconstrained_endpoints -no_clock -loops -generated_clocks]} {
  error "check_setup found unconstrained or unclocked logic"
}

# REPORTS
set report [file join [pwd] sta_$::env(FLOW_CORNER).rpt]
report_checks -path_delay max -group_path_count 5 -fields {slew cap} > $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap} >> $report

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach value [list $setup $hold] {
  if {![string is double -strict $value] || abs($value) > 1e6} { error "no timed path: slack $value" }
}
puts "worst_setup_ns = [format %.4f $setup]"
puts "worst_hold_ns = [format %.4f $hold]"
