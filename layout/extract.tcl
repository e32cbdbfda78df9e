# Flat extraction of one drawn block, wiring capacitance only, every finger a device
# Run in build/extracted-own with CELL set; reads ../layout/CELL.gds, writes CELL.magic.spice

crashbackups stop
drc off
set cell $::env(CELL)
file delete -force $cell.magic.spice

gds read ../layout/$cell.gds
if {[cellname list exists $cell] eq 0} { error "$cell is not in ../layout/$cell.gds" }
load $cell
flatten ${cell}_flat
load ${cell}_flat
select top cell

extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
# Magic's own merge writes ngspice's m, whose copies share one mismatch draw, and keeps one
# finger's junction areas, so the fingers are merged afterwards by layout/merge.py
ext2spice merge none
ext2spice -o $cell.magic.spice

quit -noprompt
