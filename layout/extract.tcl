# capacitance extraction of one drawn block, flat, from its gds; the Makefile names the block in CELL
# and runs this from build/layout/CELL/pex
set cell $env(CELL)
crashbackups stop
drc off
gds read ../$cell.gds
load $cell
flatten ${cell}_flat
load ${cell}_flat
select top cell
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o ${cell}_flat.spice
quit -noprompt
