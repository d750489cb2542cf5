# Magic extraction of {{ cell }}

# The kit's ihp-sg13g2.magicrc has loaded the technology, its extraction
# styles and "ext2spice scale off" before Magic reads this script.

# read the standard-cell layout
gds read {{ layout }}

# stop when the layout lacks the cell, because load would make an empty one
if {[lsearch -exact [cellname list allcells] {{ cell }}] < 0} {
    puts stdout "goagelib: cell {{ cell }} is not in the layout"
    exit 3
}
load {{ cell }}
select top cell

# extract with the kit's nominal style, capacitance only
extract style ngspice()
extract do capacitance
extract do coupling
extract no resistance
extract no lumped
extract all

# write SPICE, keeping every capacitance whatever its size
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice extresist off
ext2spice cthresh 0
ext2spice -o {{ spice }}

quit -noprompt
