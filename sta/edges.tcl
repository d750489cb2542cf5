# Timing edges between the pins of one cell
#
# Run it as "sta -no_init -no_splash -exit sta/edges.tcl" with three
# variables in the environment. GOAGELIB_EDGES_LIBERTY names the library,
# GOAGELIB_EDGES_CELL the cell and GOAGELIB_EDGES_DESIGN a Verilog netlist
# whose top module edges holds one instance of that cell, called cell.
#
# The reads print nothing for a clean library. The script then prints, for
# each ordered pair of the instance's pins other than internal ones, the pin
# to itself included, what report_edges prints between lines
#   begin edges FROM TO
#   end edges

set liberty $::env(GOAGELIB_EDGES_LIBERTY)
set cell_name $::env(GOAGELIB_EDGES_CELL)
set design $::env(GOAGELIB_EDGES_DESIGN)

# read and link
read_liberty $liberty
read_verilog $design
link_design edges

# Refuse a black box, since link_design only warns when the library lacks
# the cell and a black box has no edges to report.
set instance [get_cells cell]
if {[get_property $instance liberty_cell] eq "NULL"} {
  error "the instance of $cell_name links to no cell of $liberty"
}

# list the pins that timing groups can name
set names {}
foreach pin [get_pins cell/*] {
  if {[get_property $pin direction] ne "internal"} {
    lappend names [get_property $pin lib_pin_name]
  }
}
set names [lsort $names]

# report the edges of each pair
foreach from $names {
  foreach to $names {
    puts "begin edges $from $to"
    report_edges -from [get_pins cell/$from] -to [get_pins cell/$to]
    puts "end edges"
  }
}
