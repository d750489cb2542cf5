# Total power of one toggling flip-flop
#
# Run it as "sta -no_init -no_splash -exit sta/power.tcl" with five variables
# in the environment. GOAGELIB_POWER_LIBERTY names the library,
# GOAGELIB_POWER_DESIGN the design sta/designs/toggle.v, and
# GOAGELIB_POWER_PERIOD, GOAGELIB_POWER_SLEW and GOAGELIB_POWER_LOAD give the
# clock period and the transition of clk and d in the library's time unit and
# the load on q and q_n in its capacitance unit.
#
# The script prints nothing but one line, in watts:
#   power internal INTERNAL switching SWITCHING leakage LEAKAGE total TOTAL

set liberty $::env(GOAGELIB_POWER_LIBERTY)
set design $::env(GOAGELIB_POWER_DESIGN)
set period $::env(GOAGELIB_POWER_PERIOD)
set slew $::env(GOAGELIB_POWER_SLEW)
set load $::env(GOAGELIB_POWER_LOAD)

# read and link
read_liberty $liberty
read_verilog $design
link_design toggle

# clock at a 50% duty, drive both inputs with the transition and load both outputs.
# Propagate the clock, since OpenSTA gives an ideal clock pin the slew of
# set_clock_transition, zero unless set, and would read every clock table there.
create_clock -name clk -period $period [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_transition $slew [get_ports {clk d}]
set_load $load [get_ports {q q_n}]

# toggle D once per cycle and hold the reset inactive. Give the reset no
# toggles at a duty of 1, since OpenSTA 3.1.0 leaves a port under
# set_case_analysis at its default input activity, a tenth of a toggle per
# cycle at a duty of 0.5.
set_power_activity -input_ports d -activity 1 -duty 0.5
set_power_activity -input_ports reset_n -density 0 -duty 1

# check the activity of Q and Q_N. OpenSTA 3.1.0 carries that of D across the
# register to both, one toggle per cycle at a duty of 0.5, so neither output
# pin gets its own. Stop if it no longer does, since the output power scales
# with it.
set toggle_rate [expr {1.0 / [sta::time_ui_sta $period]}]
foreach pin {ff/Q ff/Q_N} {
  lassign [get_property [get_pins $pin] activity] density duty origin
  if {abs($density / $toggle_rate - 1.0) > 1e-3 || abs($duty - 0.5) > 1e-3} {
    error "$pin has the activity $density per second at a duty of $duty ($origin),\
           not one toggle per cycle ([format %.6g $toggle_rate] per second) at 0.5"
  }
}

# print the design totals, the first group of design_power
lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
puts [format "power internal %.6e switching %.6e leakage %.6e total %.6e" \
        $internal $switching $leakage $total]
