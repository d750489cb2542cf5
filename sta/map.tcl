# Register and logic mapping in Yosys
#
# Run it as "yosys -c sta/map.tcl" with four variables in the environment.
# GOAGELIB_MAP_LIBERTY names goagelib's library, which maps the flip-flops
# and latches, and GOAGELIB_MAP_KIT_LIBERTY the kit's library of the same
# corner, which maps the logic. GOAGELIB_MAP_DESIGN names the Verilog design
# whose top module is map, and GOAGELIB_MAP_STAT the JSON file that receives
# the cell counts of the mapped design. GOAGELIB_MAP_NETLIST, where it is
# set, names the Verilog file that receives the mapped netlist. Set
# TMPDIR=/tmp as well, since yosys-abc can hang when TMPDIR is a long path.

set liberty $::env(GOAGELIB_MAP_LIBERTY)
set kit_liberty $::env(GOAGELIB_MAP_KIT_LIBERTY)
set design $::env(GOAGELIB_MAP_DESIGN)
set stat $::env(GOAGELIB_MAP_STAT)

# read goagelib's cells as black boxes
yosys read_liberty -lib $liberty
yosys read_verilog $design

# synthesize to internal gates
yosys synth -top map

# map registers to goagelib, logic to the kit
yosys dfflibmap -liberty $liberty
yosys abc -liberty $kit_liberty
yosys opt_clean

# count cells
yosys tee -q -o $stat stat -json

# write the mapped netlist where asked
if {[info exists ::env(GOAGELIB_MAP_NETLIST)]} {
  yosys write_verilog -noattr $::env(GOAGELIB_MAP_NETLIST)
}
