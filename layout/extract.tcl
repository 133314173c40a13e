# A drawn block's extraction for the simulations (make extract, in its build folder; lna_core's
# in build/layout/): Magic reads the GDS
# that `make layout` wrote, as signoff judges it, flattens it, and writes every device and every wire's
# capacitance to ground and to its neighbours (no resistance: the configuration's "c"), flat,
# with the schematic's port order (the labels' port numbers). scripts/merge_fingers.py then
# joins the fingers of each device into one instance.
# The cell is lna_core unless the environment's CELL names another drawn block (make extract).
if {[info exists ::env(CELL)]} {set cell $::env(CELL)} else {set cell lna_core}
crashbackups stop
drc off
gds read $cell.gds
load $cell
select top cell
expand
# extracted flat, as signoff extracts: Magic gives a diffusion net's area and perimeter to the
# devices as it meets them, and cell by cell it counted 131 um2 on M1's drain against 73 flat
cellname rename $cell ${cell}_drawn
flatten $cell
load $cell
select top cell
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o $cell.fingers.spice
puts "extract.tcl: wrote $cell.fingers.spice"
quit -noprompt
