# Test cell: an rhigh serpentine written by a plain gds write, with no
# resistor list beside it

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib xtal_lib.tcl]
xtal::rhigh_serpentine no_list type rhigh l 5 legs 2
file mkdir [file join $root build gds]
gds write [file join $root build gds no_list.gds]
drc catchup
puts "magic drc: [drc list count total]"
quit -noprompt
