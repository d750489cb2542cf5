# Flip-flop mapping in Yosys
#
# Run it as "yosys -c sta/map.tcl" with three variables in the environment.
# GOAGELIB_MAP_LIBERTY names the library, GOAGELIB_MAP_DESIGN the Verilog
# design whose top module is map, and GOAGELIB_MAP_STAT the JSON file that
# receives the cell counts of the mapped design.

set liberty $::env(GOAGELIB_MAP_LIBERTY)
set design $::env(GOAGELIB_MAP_DESIGN)
set stat $::env(GOAGELIB_MAP_STAT)

# read the cells as black boxes
yosys read_liberty -lib $liberty
yosys read_verilog $design

# synthesize to internal gates
yosys synth -top map

# map flip-flops, then any logic
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean

# count cells
yosys tee -q -o $stat stat -json
