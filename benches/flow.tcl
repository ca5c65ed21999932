if {![info exists ::env(SIGNOFF_DIR)]} {
  puts stderr "flow: SIGNOFF_DIR is not set"
  exit 1
}
set argv [list $::env(SIGNOFF_DIR)]
source [file join [file dirname [info script]] .. scripts flow.tcl]
