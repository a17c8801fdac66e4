# capacitance extraction of the drawn ring core, flat, from its gds
crashbackups stop
drc off
gds read ../ring_core.gds
load ring_core
flatten ring_core_flat
load ring_core_flat
select top cell
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o ring_core_flat.spice
quit -noprompt
