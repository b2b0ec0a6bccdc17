# load_in cell

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib xtal_lib.tcl]

# 600 kOhm load between the inputs: 18 rppd legs, one dummy at each side
xtal::rhigh_serpentine load_in type rppd l 65.37 legs 18 ends bottom dummies 1
xtal::write_gds [file join $root build gds load_in.gds]

# report Magic's own DRC count
drc catchup
puts "magic drc: [drc list count total]"
quit -noprompt
