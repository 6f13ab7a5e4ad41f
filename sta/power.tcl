# The caller sets libraries, netlist and top before sourcing this script.

source [file join [file dirname [info script]] read_design.tcl]

# OpenSTA takes an activity only against a clock, so a virtual clock of 10 ns clocks the inputs and drives no pin.
# Every net toggles once in ten cycles with a duty of one half, every input has a slew of 0.1 ns and the outputs
# carry no load.
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [all_inputs]
set_input_transition 0.1 [all_inputs]
set_power_activity -global -activity 0.1 -duty 0.5

puts "jeweller power report"
report_power -digits 3
puts "jeweller power done"
