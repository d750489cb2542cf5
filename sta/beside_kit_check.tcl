# Table lookups of the libraries beside the kit's
#
# Run it as "sta -no_init -no_splash -exit sta/beside_kit_check.tcl" with
# five variables in the environment. GOAGELIB_BESIDE_KIT names the kit's
# library, GOAGELIB_BESIDE_FRESH and GOAGELIB_BESIDE_AGED goagelib's two
# libraries, GOAGELIB_BESIDE_DESIGN the design sta/designs/beside_kit.v and
# GOAGELIB_BESIDE_ORDER the reading order, kit_first as sta/beside_kit.tcl
# reads them, or goagelib_first.
#
# After the messages of the reads, the script prints at each corner the
# delay calculation of three arcs between lines
#   begin dcalc CORNER FROM TO
#   end dcalc
# and then a line for the setup and the hold slack at ff2/D:
#   slack CORNER setup|hold SLACK

source [file join [file dirname [info script]] beside_kit.tcl]

set kit $::env(GOAGELIB_BESIDE_KIT)
set fresh $::env(GOAGELIB_BESIDE_FRESH)
set aged $::env(GOAGELIB_BESIDE_AGED)
set design $::env(GOAGELIB_BESIDE_DESIGN)
set order $::env(GOAGELIB_BESIDE_ORDER)

# read the libraries as the recipe does, or goagelib's first with no judging
if {$order eq "kit_first"} {
  goagelib_read_libraries $kit $fresh $aged
} elseif {$order eq "goagelib_first"} {
  define_corners fresh aged
  foreach {corner library} [list fresh $fresh aged $aged] {
    goagelib_read_liberty $corner $library
    goagelib_read_liberty $corner $kit
  }
} else {
  error "GOAGELIB_BESIDE_ORDER is '$order', not kit_first or goagelib_first"
}

# read and link
read_verilog $design
link_design beside_kit
goagelib_check_design

# Propagate a clock of 50 ps transition and put a wire load on every net,
# so that each lookup lies between grid points in both axes.
create_clock -name clk -period 2 [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_transition 0.05 [get_ports {clk reset_n a b}]
set_input_delay 0.1 -clock clk [get_ports {reset_n a b}]
set_load 0.004 [get_nets {launch_q nand_y data}]

# print each corner's lookups and slacks
foreach corner {fresh aged} {
  foreach {from to} {ff1/CLK ff1/Q ff2/CLK ff2/D g1/A g1/Y} {
    puts "begin dcalc $corner $from $to"
    report_dcalc -from $from -to $to -corner $corner -max -digits 8
    puts "end dcalc"
  }
  foreach {kind delay} {setup max hold min} {
    set ends [find_timing_paths -corner $corner -path_delay $delay -to [get_pins ff2/D]]
    if {[llength $ends] != 1} {
      error "found [llength $ends] $kind paths to ff2/D at corner $corner, not one"
    }
    puts "slack $corner $kind [get_property [lindex $ends 0] slack]"
  }
}
