# How OpenSTA charges the input power of a latch
#
# Run it as "sta -no_init -no_splash -exit sta/power_reading.tcl" with two
# variables in the environment. GOAGELIB_READING_LIBERTY names the library
# and GOAGELIB_READING_DESIGN the design sta/designs/latch_toggle.v.
#
# With D toggling, the gate held closed and the reset held inactive, the
# script turns on OpenSTA's power debug and reports the power of the latch
# cell. It prints the debug lines of every internal, switching and leakage
# part, then the report table. The block of lines after
#   power: internal input cell/D cap ...
# gives each internal_power group of D with its when, activity, duty, energy,
# power and pg pin. A group without when shows an empty when field.

set liberty $::env(GOAGELIB_READING_LIBERTY)
set design $::env(GOAGELIB_READING_DESIGN)

# read and link
read_liberty $liberty
read_verilog $design
link_design latch_toggle

# clock for the activity rates, and the transition of every input
create_clock -name clk -period 10
set_input_transition 0.1 [get_ports {d gate reset_n}]

# toggle D, hold the gate low and the reset high
set_power_activity -input_ports d -density 0.1 -duty 0.5
set_power_activity -input_ports gate -density 0 -duty 0
set_power_activity -input_ports reset_n -density 0 -duty 1

# report the latch with the power debug on
sta::set_debug power 2
report_power -instances [get_cells cell]
