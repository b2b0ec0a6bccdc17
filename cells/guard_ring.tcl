# guard_ring example cell

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib xtal_lib.tcl]
namespace path {::tcl::mathop ::tcl::mathfunc}

# ringed MOS decoupling pair, nFET gate on vdd and pFET gate on vss
xtal::new_cell guard_ring
set w 2
set l 2
set gap $xtal::device_gap
set contact [+ [/ $l 2.0] 0.19]
set half_diff [+ [/ $l 2.0] 0.34]
set left [- 0 $half_diff 0.31 $gap]
set right [+ $half_diff 0.31 $gap]

# nFET in its p-tap ring
xtal::device sg13_lv_nmos nfet0 0 0 {w 2 l 2 nf 1 m 1 guard 0 doports 0 \
    viasrc 0 viadrn 0 viagate 0 topc 1 botc 0}
set nbottom [- [/ $w -2.0] 0.18 $gap]
set ntop [+ [/ $w 2.0] 0.37 $gap]
xtal::guard_ring p $left $nbottom $right $ntop vss

# pFET in its n-tap ring
set pbottom [+ $ntop $xtal::tap_width 1.5]
set py [+ $pbottom $gap 0.37 [/ $w 2.0]]
xtal::device sg13_lv_pmos pfet0 0 $py {w 2 l 2 nf 1 m 1 guard 0 doports 0 \
    viasrc 0 viadrn 0 viagate 0 topc 0 botc 1}
set ptop [+ $py [/ $w 2.0] 0.31 $gap]
xtal::guard_ring n $left $pbottom $right $ptop vdd

# source and drain to the own ring
foreach side {-1 1} {
    set x [* $side $contact]
    xtal::wire metal1 $x 0 $x $nbottom 0.2
    xtal::wire metal1 $x $py $x $ptop 0.2
}

# gates across the rings on metal2
set ngate [+ [/ $w 2.0] 0.22]
set pgate [- $py [/ $w 2.0] 0.22]
set ring_n [+ $pbottom [/ $xtal::tap_width -2.0]]
set ring_p [+ $ntop [/ $xtal::tap_width 2.0]]
xtal::via1 -0.5 $ngate
xtal::via1 -0.5 $ring_n
xtal::wire metal2 -0.5 $ngate -0.5 $ring_n
xtal::via1 0.5 $pgate
xtal::via1 0.5 $ring_p
xtal::wire metal2 0.5 $pgate 0.5 $ring_p
writeall force

xtal::write_gds [file join $root build gds guard_ring.gds]

# report Magic's own DRC count
drc catchup
puts "magic drc: [drc list count total]"
quit -noprompt
