# rhigh_serpentine cell

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib xtal_lib.tcl]

# 16 MOhm feedback resistor of one core inverter: 76 rhigh legs, one dummy at each side
xtal::rhigh_serpentine rhigh_serpentine type rhigh l 64.92 legs 76 ends bottom dummies 1
xtal::write_gds [file join $root build gds rhigh_serpentine.gds]

# report Magic's own DRC count
drc catchup
puts "magic drc: [drc list count total]"
quit -noprompt
