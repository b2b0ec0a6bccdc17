# Test cell: a small rppd serpentine written with its resistor list

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib xtal_lib.tcl]
xtal::rhigh_serpentine small_rppd type rppd l 5 legs 3 ends opposite
xtal::write_gds [file join $root build gds small_rppd.gds]
drc catchup
puts "magic drc: [drc list count total]"
quit -noprompt
