# inverter_pair example cell

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib xtal_lib.tcl]

# draw and write
xtal::inverter_pair inverter_pair wn 1 ln 1 wp 8 lp 1 fingers 2
xtal::write_gds [file join $root build gds inverter_pair.gds]

# report Magic's own DRC count
drc catchup
puts "magic drc: [drc list count total]"
quit -noprompt
