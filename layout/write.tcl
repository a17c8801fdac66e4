# draw one block, check it against magic's rules and write its gds; the Makefile names the block
# in CELL and runs this from build/layout/CELL
set cell $env(CELL)
source ../../../layout/$cell.tcl
drc check
drc catchup
puts "drc errors [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "drc: $why at [lindex $boxes 0]"
}
writeall force
gds write $cell.gds
quit -noprompt
