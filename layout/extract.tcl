crashbackups stop
drc off
gds read build/gds/doubler_core.gds
load doubler_core
select top cell
expand

# FLATTEN
# Coupling between overlapping subcells is found only on a flat copy, as the sign-off extraction sees it.
flatten doubler_core_flat
load doubler_core_flat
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
ext2spice -o doubler_core.raw.spice
quit -noprompt
