# The caller sets libraries, netlist and top before sourcing this script.

foreach library $libraries {
  read_liberty $library
}
read_verilog $netlist
link_design $top

set_cmd_units -time ns -capacitance pF
set_input_delay 0 [all_inputs]

puts "jeweller mapping path"
report_checks -path_delay max -unconstrained -digits 6
puts "jeweller mapping done"
