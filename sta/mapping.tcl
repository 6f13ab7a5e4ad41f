# The caller sets libraries, netlist and top before sourcing this script.

source [file join [file dirname [info script]] read_design.tcl]

set_input_delay 0 [all_inputs]

puts "jeweller mapping path"
report_checks -path_delay max -unconstrained -digits 6
puts "jeweller mapping done"
