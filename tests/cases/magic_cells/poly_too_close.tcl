# Test cell: an rhigh serpentine with a poly square 0.1 um beside its first
# dummy leg, below the kit's poly space

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib xtal_lib.tcl]
xtal::rhigh_serpentine poly_too_close type rhigh l 5 legs 2
xtal::paint_um poly -0.4 1 -0.1 1.3
xtal::write_gds [file join $root build gds poly_too_close.gds]
drc catchup
puts "magic drc: [drc list count total]"
quit -noprompt
