# Timed path through two flip-flops
#
# Run it as "sta -no_init -no_splash -exit sta/path.tcl" with three variables
# in the environment. GOAGELIB_PATH_LIBERTY names the library,
# GOAGELIB_PATH_DESIGN the design sta/designs/path.v, and GOAGELIB_PATH_SLEW
# the clock transition in the library's time unit.
#
# The script prints nothing but one line for each data edge at ff2/D, in the
# library's time unit:
#   path rise arrival ARRIVAL slew SLEW
#   path fall arrival ARRIVAL slew SLEW

set liberty $::env(GOAGELIB_PATH_LIBERTY)
set design $::env(GOAGELIB_PATH_DESIGN)
set slew $::env(GOAGELIB_PATH_SLEW)

# read and link
read_liberty $liberty
read_verilog $design
link_design path

# clock every register with the given transition
create_clock -name clk -period 10 [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_transition $slew [get_ports clk]

# report the arrival of each data edge at ff2/D; the search takes unconstrained
# paths too, so that a library without setup and hold still yields an arrival
foreach edge {rise fall} {
  set ends [find_timing_paths -${edge}_to [get_pins ff2/D] -path_delay max -unconstrained]
  if {[llength $ends] != 1} {
    error "found [llength $ends] paths to ff2/D for the $edge edge, not one"
  }
  set last [lindex [get_property [lindex $ends 0] points] end]
  set pin [get_full_name [get_property $last pin]]
  if {$pin ne "ff2/D"} {
    error "the $edge path ends at $pin, not ff2/D"
  }

  # Read the pin's slew only after find_timing_paths, since a pin property
  # read before any search crashes OpenSTA 3.1.0.
  set pin_slew [get_property [get_pins ff2/D] slew_max_$edge]
  puts "path $edge arrival [get_property $last arrival] slew $pin_slew"
}
