yosys -import

proc fail {message} {
  puts stderr "synth_tune_ctrl: $message"
  exit 1
}

proc read_text {path} {
  set handle [open $path r]
  set text [read $handle]
  close $handle
  return $text
}

proc write_text {path text} {
  set handle [open $path w]
  puts -nonewline $handle $text
  close $handle
}

# PATHS

if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build logic]
set stdcell [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set liberty [file join $stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
set cell_spice [file join $stdcell spice sg13g2_stdcell.spice]
foreach path [list $liberty $cell_spice [file join $root rtl tune_ctrl.sv]] {
  if {![file readable $path]} { fail "cannot read $path" }
}
file mkdir $build

# The stock flow's dont-use cells, and the delay cells
set dont_use {sg13g2_lgcp_1 sg13g2_slgcp_1 sg13g2_sighold sg13g2_dlygate4sd1_1
              sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1 sg13g2_dfrbp_2}
set dont_use_args {}
foreach cell $dont_use { lappend dont_use_args -dont_use $cell }

# SYNTHESIS

read_liberty -lib $liberty
read_slang [file join $root rtl tune_ctrl.sv] --top tune_ctrl
hierarchy -check -top tune_ctrl
synth -top tune_ctrl -flatten
dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty {*}$dont_use_args
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
tee -o [file join $build tune_ctrl_mapped.stat] stat -liberty $liberty
set verilog_part [file join $build tune_ctrl_mapped.v.part]
write_verilog -noattr $verilog_part
splitnets -ports
opt_clean -purge

# KIT CELL PORTS
# write_spice orders a cell's nets by the ports of its module. The Liberty
# blackboxes give the Liberty pin order, so they are replaced by blackboxes
# made from the kit's own .subckt lines, VDD and VSS included.

array set kit_ports {}
foreach line [split [read_text $cell_spice] "\n"] {
  if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
    set kit_ports($name) [regexp -all -inline {\S+} $ports]
  }
}

set cells_file [file join $build tune_ctrl_mapped.cells]
select -write $cells_file t:*
set instances {}
set used_types {}
foreach line [split [read_text $cells_file] "\n"] {
  if {[regexp {^tune_ctrl/(.+)$} $line -> instance]} { lappend instances $instance }
}
foreach type [lsort -unique [regexp -all -inline {sg13g2_\w+} [read_text $verilog_part]]] {
  if {![info exists kit_ports($type)]} { fail "cell $type has no .subckt in $cell_spice" }
  lappend used_types $type
}

set stubs ""
foreach type $used_types {
  append stubs "(* blackbox *) module $type ([join $kit_ports($type) {, }]);\n"
  foreach port $kit_ports($type) { append stubs "  inout $port;\n" }
  append stubs "endmodule\n"
}
set stub_file [file join $build tune_ctrl_cells_stub.v]
write_text $stub_file $stubs
delete =sg13g2_*
read_verilog -lib $stub_file

# SUPPLY PORTS

yosys cd tune_ctrl
add -input vddd 1
add -input vssd 1
foreach instance $instances {
  connect -port $instance VDD vddd
  connect -port $instance VSS vssd
}
yosys cd ..

# SPICE NETLIST
# write_spice writes the top level flat and names bus bits code_N_. The
# subcircuit around it takes the pin order of the d_cosim wrapper. Every
# instance line is checked against the kit's port list before the file is
# written.

set raw_spice [file join $build tune_ctrl_mapped.raw.sp]
write_spice -neg vssd -pos vddd -top tune_ctrl $raw_spice

set pins {clk_ref rst_n osc test_en test_clk test_in force_en
          code0 code1 code2 code3 code4 code5 code6 test_out osc_out lock vddd vssd}
set rename_map {}
foreach bit {0 1 2 3 4 5 6} { lappend rename_map code_${bit}_ code$bit }

set body {}
set nets_seen {}
foreach line [split [read_text $raw_spice] "\n"] {
  set words [regexp -all -inline {\S+} $line]
  if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} continue
  if {![string match -nocase {x*} [lindex $words 0]]} {
    fail "write_spice wrote a line that is no cell instance: $line"
  }
  set type [lindex $words end]
  set nets [lmap net [lrange $words 1 end-1] { string map $rename_map $net }]
  if {![info exists kit_ports($type)]} { fail "instance of unknown cell: $line" }
  if {[llength $nets] != [llength $kit_ports($type)]} { fail "port count differs from the kit: $line" }
  if {[lindex $nets [lsearch -exact $kit_ports($type) VDD]] ne "vddd"
      || [lindex $nets [lsearch -exact $kit_ports($type) VSS]] ne "vssd"} {
    fail "supply pins out of place: $line"
  }
  lappend body "[lindex $words 0] [join $nets { }] $type"
  lappend nets_seen {*}$nets
}
if {[llength $body] != [llength $instances]} {
  fail "[llength $body] instance lines for [llength $instances] cells"
}
foreach pin $pins {
  if {[lsearch -exact $nets_seen $pin] < 0} { fail "pin $pin is connected to no cell" }
}

set spice ".subckt tune_ctrl_mapped [join $pins { }]\n[join $body "\n"]\n.ends tune_ctrl_mapped\n"
# Both products move into place only when every check has passed
write_text [file join $build tune_ctrl_mapped.sp.part] $spice
file rename -force $verilog_part [file join $build tune_ctrl_mapped.v]
file rename -force [file join $build tune_ctrl_mapped.sp.part] [file join $build tune_ctrl_mapped.sp]
puts "synth_tune_ctrl: [llength $body] cells written to [file join $build tune_ctrl_mapped.sp]"
