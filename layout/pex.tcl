# Magic extraction of one drawn cell with its wiring capacitance, flat, for
# layout/merge.tcl. Run in the cell's scratch folder with CELL and GDS set.

set cell $env(CELL)
file delete -force $cell.raw.spice

crashbackups stop
drc off
gds read $env(GDS)
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    puts stderr "pex: $env(GDS) holds no cell $cell"
    quit -noprompt
}
load $cell
select top cell
expand

# Flattened first, so that a diffusion shared by several fingers is split
# among them as in a flat layout, not charged whole to one of them
flatten ${cell}_flat
load ${cell}_flat
select top cell

# capacitance only, coupling kept between every pair of nets
extract do local
extract do capacitance
extract no resistance
extract do aliases
extract all

ext2spice format ngspice
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $cell.raw.spice
quit -noprompt
