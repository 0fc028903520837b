set cell $env(CELL)
crashbackups stop
drc off
gds read build/gds/$cell.gds
load $cell
select top cell
expand

# FLATTEN
# Coupling between overlapping subcells is found only on a flat copy, as the sign-off extraction sees it.
flatten ${cell}_flat
load ${cell}_flat
select top cell

# EXTRACTION
cd build/pex
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $cell.raw.spice
quit -noprompt
