# The caller sets libraries, netlist, top, input, output, slew (ns), load (pF) and edges before sourcing this
# script. The side inputs are tied by constants in the netlist, because set_case_analysis on ports left the slews of
# the disabled arcs merged into the output's slew.

source [file join [file dirname [info script]] read_design.tcl]

set_input_delay 0 [get_ports $input]
set_input_transition $slew [get_ports $input]
set_load $load [get_ports $output]

foreach edge $edges {
  foreach kind {max min} {
    puts "jeweller path $edge $kind"
    report_checks -${edge}_from [get_ports $input] -to [get_ports $output] -path_delay $kind -unconstrained \
      -fields {slew cap input_pins} -digits 6
  }
}
puts "jeweller paths done"
