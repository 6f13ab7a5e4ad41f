# The caller sets libraries, netlist and top before sourcing this script. Where it also sets corners, libraries holds
# one list of files per corner, in the order of corners, and each list is read at its own corner.

if {[info exists corners]} {
  define_corners {*}$corners
  foreach corner $corners files $libraries {
    foreach library $files {
      read_liberty -corner $corner $library
    }
  }
} else {
  foreach library $libraries {
    read_liberty $library
  }
}
read_verilog $netlist
link_design $top

# units of the values passed in and of the report
set_cmd_units -time ns -capacitance pF
