# Timed path through two flip-flops
#
# Run it as "sta -no_init -no_splash -exit sta/path.tcl" with four variables
# in the environment. GOAGELIB_PATH_LIBERTY names the library,
# GOAGELIB_PATH_DESIGN the design sta/designs/path.v, GOAGELIB_PATH_SLEW the
# clock transition and GOAGELIB_PATH_PERIOD the clock period, both in the
# library's time unit.
#
# The script prints nothing but two lines for each data edge at ff2/D, in the
# library's time unit, with "none" for a slack where no setup check holds:
#   path rise arrival ARRIVAL slew SLEW
#   path rise slack SLACK
#   path fall arrival ARRIVAL slew SLEW
#   path fall slack SLACK

set liberty $::env(GOAGELIB_PATH_LIBERTY)
set design $::env(GOAGELIB_PATH_DESIGN)
set slew $::env(GOAGELIB_PATH_SLEW)
set period $::env(GOAGELIB_PATH_PERIOD)

# read and link
read_liberty $liberty
read_verilog $design
link_design path

# clock every register with the given transition
create_clock -name clk -period $period [get_ports clk]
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

  # report the setup slack at the next clock edge, where a setup check holds
  set checked [find_timing_paths -${edge}_to [get_pins ff2/D] -path_delay max]
  if {[llength $checked] == 1} {
    puts "path $edge slack [get_property [lindex $checked 0] slack]"
  } else {
    puts "path $edge slack none"
  }
}
