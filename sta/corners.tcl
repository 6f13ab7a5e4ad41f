# The caller sets corners, libraries (one list of files per corner, in the order of corners), netlist, top, input,
# output, slew (ns), load (pF) and edge before sourcing this script. The side inputs are tied by constants in the
# netlist, as in paths.tcl.

source [file join [file dirname [info script]] read_design.tcl]

set_input_delay 0 [get_ports $input]
set_input_transition $slew [get_ports $input]
set_load $load [get_ports $output]

# each corner's report and delay
set slowest ""
set longest ""
foreach corner $corners {
  foreach kind {max min} {
    puts "jeweller path $edge $kind $corner"
    report_checks -corner $corner -${edge}_from [get_ports $input] -to [get_ports $output] -path_delay $kind \
      -unconstrained -fields {slew cap input_pins} -digits 6
  }

  # Take the delay from the path end rather than the report, so that the Python side can hold one to the other.
  set ends [find_timing_paths -corner $corner -${edge}_from [get_ports $input] -to [get_ports $output] \
    -path_delay max -unconstrained]
  if {[llength $ends] != 1} {
    puts "Error: [llength $ends] paths for the $edge input at $corner"
    exit 1
  }
  set delay [expr {[[lindex $ends 0] data_arrival_time] / 1e-9}]
  puts [format "jeweller delay %s %s %.6f" $edge $corner $delay]
  if {$longest eq "" || $delay > $longest} {
    set longest $delay
    set slowest $corner
  }
}

puts "jeweller slowest $edge $slowest"
puts "jeweller corners done"
