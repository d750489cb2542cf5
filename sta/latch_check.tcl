# Latch checks of a mapped design beside the kit
#
# Run it as "sta -no_init -no_splash -exit sta/latch_check.tcl" with four
# variables in the environment. GOAGELIB_LATCH_KIT names the kit's library,
# GOAGELIB_LATCH_FRESH and GOAGELIB_LATCH_AGED goagelib's two libraries and
# GOAGELIB_LATCH_DESIGN the netlist of sta/designs/map.v that sta/map.tcl
# wrote, whose one latch is timed.
#
# The script reads the libraries through the recipe sta/beside_kit.tcl and
# prints at each corner the check lookups of the latch's D against GATE
# between lines
#   begin dcalc CORNER KIND/GATE KIND/D
#   end dcalc
# where KIND, setup or hold, stands in for the instance name that Yosys
# gave the latch, and then a line for the setup and the hold slack at D:
#   slack CORNER setup|hold SLACK

source [file join [file dirname [info script]] beside_kit.tcl]

set kit $::env(GOAGELIB_LATCH_KIT)
set fresh $::env(GOAGELIB_LATCH_FRESH)
set aged $::env(GOAGELIB_LATCH_AGED)
set design $::env(GOAGELIB_LATCH_DESIGN)

# read the libraries as the recipe does, then the design
goagelib_read_libraries $kit $fresh $aged
read_verilog $design
link_design map
goagelib_check_design

# find the one latch
set latches [get_cells -hierarchical -filter "ref_name == sg13g2_dlhrq_1"]
if {[llength $latches] != 1} {
  error "the design holds [llength $latches] sg13g2_dlhrq_1, not one"
}
set latch [get_full_name [lindex $latches 0]]

# Clock at 2 ns with a 50 ps transition and 4 fF on every net, so that each
# lookup lies between grid points.
create_clock -name clk -period 2 [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_transition 0.05 [get_ports {clk reset_n a b}]
set_input_delay 0.1 -clock clk [get_ports {reset_n a b}]
set_load 0.004 [get_nets *]

# print each corner's lookups and slacks
foreach corner {fresh aged} {
  foreach {kind delay} {setup max hold min} {
    puts "begin dcalc $corner $kind/GATE $kind/D"
    report_dcalc -from [get_pins $latch/GATE] -to [get_pins $latch/D] -corner $corner -$delay -digits 8
    puts "end dcalc"
  }
  foreach {kind delay} {setup max hold min} {
    set ends [find_timing_paths -corner $corner -path_delay $delay -to [get_pins $latch/D]]
    if {[llength $ends] != 1} {
      error "found [llength $ends] $kind paths to the latch's D at corner $corner, not one"
    }
    puts "slack $corner $kind [get_property [lindex $ends 0] slack]"
  }
}
