# draw the ring core, check it against magic's rules and write its gds
source ../../layout/ring_core.tcl
drc check
drc catchup
puts "drc errors [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "drc: $why at [lindex $boxes 0]"
}
writeall force
gds write ring_core.gds
quit -noprompt
