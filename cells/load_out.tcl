# load_out cell

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib xtal_lib.tcl]

# 300 kOhm load between the outputs: 9 rppd legs, minus at the top, one dummy at each side
xtal::rhigh_serpentine load_out type rppd l 65.37 legs 9 ends opposite dummies 1
xtal::write_gds [file join $root build gds load_out.gds]

# report Magic's own DRC count
drc catchup
puts "magic drc: [drc list count total]"
quit -noprompt
