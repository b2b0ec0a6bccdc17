# xtal layout library

namespace eval xtal {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # tap and ring geometry, in um
    variable contact 0.16
    variable tap_width 0.36
    variable well_surround 0.31
    variable device_gap 0.60
    variable via_size 0.20
    variable strap 0.30
}

# Geometry helpers

proc xtal::box_um {llx lly urx ury} {
    box values ${llx}um ${lly}um ${urx}um ${ury}um
}

proc xtal::paint_um {layer llx lly urx ury} {
    xtal::box_um $llx $lly $urx $ury
    paint $layer
}

proc xtal::fmt {value} {
    return [format %.3f $value]
}

# Snap to the 5 nm grid so that mirrored halves stay on grid
proc xtal::snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc xtal::label_um {text layer x y {port 0}} {
    xtal::box_um $x $y $x $y
    label $text c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

proc xtal::tap_types {kind} {
    switch -- $kind {
        p { return {psd psc} }
        n { return {nsd nsc} }
        default { error "xtal: tap kind must be p or n, not '$kind'" }
    }
}

# Fresh cell with repeatable generated names

proc xtal::new_cell {name} {
    if {[file exists $name.mag]} {
        file delete $name.mag
    }
    load $name -silent
    select top cell
    random seed 1
}

# Single tap

proc xtal::tie {kind x y {net ""}} {
    variable tap_width
    variable contact
    variable well_surround
    lassign [xtal::tap_types $kind] diff cont
    set half [/ $tap_width 2.0]
    set cut [/ $contact 2.0]

    if {$kind eq "n"} {
        set grow [+ $half $well_surround]
        xtal::paint_um nwell [- $x $grow] [- $y $grow] [+ $x $grow] [+ $y $grow]
    }
    xtal::paint_um $diff [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
    xtal::paint_um $cont [- $x $cut] [- $y $cut] [+ $x $cut] [+ $y $cut]
    xtal::paint_um metal1 [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
    if {$net ne ""} {
        xtal::label_um $net metal1 $x $y 1
    }
}

# Closed tap ring around an inner box

proc xtal::guard_ring {kind llx lly urx ury {net ""} {width ""}} {
    variable tap_width
    variable contact
    variable well_surround
    if {$width eq ""} { set width $tap_width }
    lassign [xtal::tap_types $kind] diff cont
    set inset [/ [- $width $contact] 2.0]

    set outer [list [- $llx $width] [- $lly $width] [+ $urx $width] [+ $ury $width]]
    lassign $outer ollx olly ourx oury

    # well under an n-tap ring and its contents
    if {$kind eq "n"} {
        xtal::paint_um nwell [- $ollx $well_surround] [- $olly $well_surround] \
            [+ $ourx $well_surround] [+ $oury $well_surround]
    }

    # four sides of diffusion, metal and contact strip
    set sides [list \
        [list $ollx $olly $ourx $lly] \
        [list $ollx $ury $ourx $oury] \
        [list $ollx $lly $llx $ury] \
        [list $urx $lly $ourx $ury]]
    foreach side $sides {
        xtal::paint_um $diff {*}$side
        xtal::paint_um metal1 {*}$side
    }

    # contact strips run along the middle of each side
    set cllx [+ $ollx $inset]
    set clly [+ $olly $inset]
    set curx [- $ourx $inset]
    set cury [- $oury $inset]
    xtal::paint_um $cont $cllx $clly $curx [+ $clly $contact]
    xtal::paint_um $cont $cllx [- $cury $contact] $curx $cury
    xtal::paint_um $cont $cllx $clly [+ $cllx $contact] $cury
    xtal::paint_um $cont [- $curx $contact] $clly $curx $cury

    # label hook at the middle of the lower side
    if {$net ne ""} {
        xtal::label_um $net metal1 [xtal::snap [/ [+ $llx $urx] 2.0]] \
            [xtal::snap [- $lly $width -0.05]] 1
    }
    return $outer
}

# Generated device with its diffusion centred at x y

proc xtal::device {type instance x y params} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $instance {*}$params
    set w [dict get $params w]
    set l [dict get $params l]

    # Offsets follow the generator's rules (gate to contact 0.19 um, poly
    # endcap 0.18 um, well surround 0.31 um), because the cell origin is
    # not reported by Magic.
    set half_diff [+ [/ $l 2.0] 0.34]
    if {[string match *pmos $type]} {
        set dx [+ $half_diff 0.31]
        set dy [+ [/ $w 2.0] 0.37]
    } else {
        set dx $half_diff
        set dy [+ [/ $w 2.0] 0.18]
    }
    select cell $instance
    move to [xtal::fmt [- $x $dx]]um [xtal::fmt [- $y $dy]]um
    select clear
    return [list [- $x $half_diff] [- $y [/ $w 2.0]] [+ $x $half_diff] [+ $y [/ $w 2.0]]]
}

# Vias between metal1 and metal3

proc xtal::via1 {x y} {
    variable via_size
    set half [/ $via_size 2.0]
    xtal::paint_um metal1 [- $x 0.15] [- $y 0.15] [+ $x 0.15] [+ $y 0.15]
    xtal::paint_um via1 [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
}

proc xtal::via2 {x y} {
    variable via_size
    set half [/ $via_size 2.0]
    xtal::paint_um via2 [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
}

proc xtal::wire {layer x1 y1 x2 y2 {width ""}} {
    variable strap
    if {$width eq ""} { set width $strap }
    set half [/ $width 2.0]
    xtal::paint_um $layer [- [min $x1 $x2] $half] [- [min $y1 $y2] $half] \
        [+ [max $x1 $x2] $half] [+ [max $y1 $y2] $half]
}

# Long-channel inverter pair in two guard rings

proc xtal::inverter_pair {name args} {
    variable device_gap
    variable tap_width
    variable well_surround
    variable strap
    set options [dict merge {wn 0.5 ln 2 wp 1 lp 2 fingers 1 \
        in in out out vdd vdd vss vss} $args]
    dict with options {}
    if {$fingers < 1} { error "xtal: fingers must be at least 1" }

    xtal::new_cell $name

    # device columns, one nf=1 instance a finger
    set finger_wn [xtal::snap [expr {$wn / double($fingers)}]]
    set finger_wp [xtal::snap [expr {$wp / double($fingers)}]]
    set common {nf 1 m 1 guard 0 doports 0 viasrc 0 viadrn 0 viagate 0}
    set nparams [dict merge $common [list w $finger_wn l $ln topc 1 botc 0]]
    set pparams [dict merge $common [list w $finger_wp l $lp topc 0 botc 1]]

    set pitch [+ [max $ln $lp] 1.5]
    set ring_space 2.0

    # nFET row, diffusion centred on y = 0
    set nbox {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend nbox [xtal::device sg13_lv_nmos nfet$k [* $k $pitch] 0 $nparams]
    }
    set nring_bottom [- [/ $finger_wn -2.0] 0.18 $device_gap]
    set nring_top [+ [/ $finger_wn 2.0] 0.37 $device_gap]

    # pFET row above the gap between the rings
    set pring_bottom [+ $nring_top $tap_width $ring_space]
    set pfet_y [xtal::snap [+ $pring_bottom $device_gap 0.37 [/ $finger_wp 2.0]]]
    set pbox {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend pbox [xtal::device sg13_lv_pmos pfet$k [* $k $pitch] $pfet_y $pparams]
    }
    set pring_top [+ $pfet_y [/ $finger_wp 2.0] 0.31 $device_gap]

    # rings around each row
    set half_diff [+ [/ [max $ln $lp] 2.0] 0.34]
    set left [- 0 $half_diff 0.31 $device_gap]
    set right [+ [* [- $fingers 1] $pitch] $half_diff 0.31 $device_gap]
    xtal::guard_ring p $left $nring_bottom $right $nring_top $vss
    xtal::guard_ring n $left $pring_bottom $right $pring_top $vdd

    # source contacts to the rings on metal1, drains and gates on metal2
    set gate_bus [xtal::snap [+ $nring_top $tap_width 0.4]]
    set drain_bus [xtal::snap [- $pring_bottom $tap_width 0.4]]
    for {set k 0} {$k < $fingers} {incr k} {
        set x [* $k $pitch]
        set ncontact [+ [/ $ln 2.0] 0.19]
        set pcontact [+ [/ $lp 2.0] 0.19]

        xtal::wire metal1 [- $x $ncontact] 0 [- $x $ncontact] $nring_bottom 0.2
        xtal::wire metal1 [- $x $pcontact] $pfet_y [- $x $pcontact] $pring_top 0.2

        set ngate_y [+ [/ $finger_wn 2.0] 0.22]
        set pgate_y [- $pfet_y [/ $finger_wp 2.0] 0.22]
        xtal::via1 $x $ngate_y
        xtal::via1 $x $pgate_y
        xtal::wire metal2 $x $ngate_y $x $gate_bus
        xtal::wire metal2 $x $pgate_y $x $gate_bus
        xtal::via2 $x $gate_bus

        xtal::via1 [+ $x $ncontact] 0
        xtal::via1 [+ $x $pcontact] $pfet_y
        xtal::wire metal2 [+ $x $ncontact] 0 [+ $x $ncontact] $drain_bus
        xtal::wire metal2 [+ $x $pcontact] $pfet_y [+ $x $ncontact] $drain_bus
        xtal::via2 [+ $x $ncontact] $drain_bus
    }

    # gate and drain buses on metal3
    set first_gate 0
    set last_gate [* [- $fingers 1] $pitch]
    set first_drain [+ [/ $ln 2.0] 0.19]
    set last_drain [+ $first_drain [* [- $fingers 1] $pitch]]
    xtal::wire metal3 [- $first_gate 0.5] $gate_bus [+ $last_gate 0.5] $gate_bus
    xtal::wire metal3 [- $first_drain 0.5] $drain_bus [+ $last_drain 0.5] $drain_bus
    xtal::label_um $in metal3 [xtal::snap [- $first_gate 0.35]] $gate_bus 1
    xtal::label_um $out metal3 [xtal::snap [+ $last_drain 0.35]] $drain_bus 1

    select top cell
    writeall force
    return $name
}

# Serpentine resistor array
#
# Legs of rhigh or rppd side by side, joined in series by Metal1 at alternate
# ends, with dummy legs tied to vss at both sides and a p-tap ring around all.
# As in the kit's device generators, defaults, checks and drawing are kept
# apart: xtal::serpentine_defaults, xtal::serpentine_check and
# xtal::serpentine_draw, which xtal::rhigh_serpentine calls in turn.

namespace eval xtal {
    # Rule values of the kit's deck that sg13g2::ruleset does not hold, in um:
    # resistor poly width (Rhi.a, Rppd.a), SalBlock length (Rhi.f, Rppd.e),
    # and SalBlock to end contact, a minimum and a maximum (Rhi.d, Rppd.c)
    variable res_min_width 0.50
    variable res_min_length 0.50
    variable salblock_to_contact 0.20
    # Poly to the inner edge of the ring, so that the ring's pSD keeps 0.31 um
    # from the resistor's EXTBlock (EXTB.c) with some margin
    variable res_ring_gap 0.60
    # Metal2 pad of a terminal, half its width and half its length, in um,
    # above the kit's least Metal2 area
    variable pad_half_width 0.15
    variable pad_half_length 0.25
    # Resistor cells drawn since the library was sourced, {cell type ...},
    # for the GDS step
    variable resistor_cells {}
}

proc xtal::serpentine_defaults {} {
    return {type rhigh w 0.5 l 10 legs 2 dummies 1 space 0.36 ends bottom \
        plus plus minus minus vss vss}
}

# Return a list of faults of one option set, empty when it can be drawn
proc xtal::serpentine_check {options} {
    variable res_min_width
    variable res_min_length
    set poly_spacing [dict get $sg13g2::ruleset poly_spacing]
    set faults {}
    set known [dict keys [xtal::serpentine_defaults]]
    dict for {key value} $options {
        if {$key ni $known} { lappend faults "unknown option '$key'" }
    }
    dict with options {}
    if {$type ni {rhigh rppd}} { lappend faults "type must be rhigh or rppd, not '$type'" }
    foreach {key least} [list w $res_min_width l $res_min_length space $poly_spacing] {
        set value [dict get $options $key]
        if {![string is double -strict $value] || $value < $least} {
            lappend faults "$key is '$value', below the least $least um"
        }
    }
    foreach {key least} {legs 1 dummies 0} {
        set value [dict get $options $key]
        if {![string is integer -strict $value] || $value < $least} {
            lappend faults "$key is '$value', not a whole number of at least $least"
        }
    }
    if {$ends ni {bottom top opposite}} {
        lappend faults "ends must be bottom, top or opposite, not '$ends'"
    } elseif {[string is integer -strict $legs]} {
        # plus is at the bottom of the first leg (the top for ends top), and
        # minus at the free end of the last, so the count of legs sets where
        # minus comes out
        if {$ends eq "opposite" && $legs % 2 == 0} {
            lappend faults "ends opposite needs an odd number of legs, not $legs"
        } elseif {$ends ne "opposite" && $legs % 2 == 1} {
            lappend faults "ends $ends needs an even number of legs, not $legs"
        }
    }
    return $faults
}

# Draw the array into the current cell; the first leg's body starts at
# x = 0, y = 0. Returns the outline of the ring, {llx lly urx ury}.
proc xtal::serpentine_draw {options} {
    variable salblock_to_contact
    variable res_ring_gap
    variable pad_half_width
    variable pad_half_length
    dict with options {}
    set contact [dict get $sg13g2::ruleset contact_size]
    set poly_surround [dict get $sg13g2::ruleset poly_surround]
    set metal_surround [dict get $sg13g2::ruleset metal_surround]
    set body [expr {$type eq "rhigh" ? "xres" : "pres"}]

    # end contact centre, and end of the poly, beyond each end of the body
    set contact_y [+ $salblock_to_contact [/ $contact 2.0]]
    set end [+ $salblock_to_contact $contact $poly_surround]
    set pitch [+ $w $space]
    set count [+ $legs [* 2 $dummies]]
    set bottom_y [- $contact_y]
    set top_y [+ $l $contact_y]
    set half_contact [/ [- $w [* 2 $poly_surround]] 2.0]
    set half_metal [+ $half_contact $metal_surround]
    set half_cut [/ $contact 2.0]

    # legs: body, poly ends, contacts and Metal1 over each contact
    for {set k 0} {$k < $count} {incr k} {
        set x [* $k $pitch]
        set xr [+ $x $w]
        set xc [+ $x [/ $w 2.0]]
        xtal::paint_um $body $x 0 $xr $l
        xtal::paint_um poly $x [- $end] $xr 0
        xtal::paint_um poly $x $l $xr [+ $l $end]
        foreach y [list $bottom_y $top_y] {
            xtal::paint_um pc [- $xc $half_contact] [- $y $half_cut] [+ $xc $half_contact] [+ $y $half_cut]
            xtal::paint_um metal1 [- $xc $half_metal] [- $y $half_cut] [+ $xc $half_metal] [+ $y $half_cut]
        }
    }

    # series joints: leg j to leg j + 1 at the top for even j (the bottom
    # for ends top), so that plus is at the first leg's start
    set first_top [expr {$ends eq "top"}]
    for {set j 0} {$j < $legs - 1} {incr j} {
        set k [+ $dummies $j]
        set at_top [expr {($j % 2 == 0) != $first_top}]
        set y [expr {$at_top ? $top_y : $bottom_y}]
        set x1 [+ [* $k $pitch] [/ $w 2.0]]
        xtal::paint_um metal1 $x1 [- $y $half_cut] [+ $x1 $pitch] [+ $y $half_cut]
    }

    # ring around the array, its inner box at res_ring_gap from the poly
    set llx [- $res_ring_gap]
    set lly [- 0 $end $res_ring_gap]
    set urx [+ [* [- $count 1] $pitch] $w $res_ring_gap]
    set ury [+ $l $end $res_ring_gap]
    set ring [xtal::guard_ring p $llx $lly $urx $ury $vss]

    # dummies: both ends on Metal1 to the ring at their side
    if {$dummies > 0} {
        set left_end [+ [* [- $dummies 1] $pitch] [/ $w 2.0]]
        set right_start [+ [* [+ $dummies $legs] $pitch] [/ $w 2.0]]
        foreach y [list $bottom_y $top_y] {
            xtal::paint_um metal1 $llx [- $y $half_cut] $left_end [+ $y $half_cut]
            xtal::paint_um metal1 $right_start [- $y $half_cut] $urx [+ $y $half_cut]
        }
    }

    # terminals on Metal2 over a via at the free end of the first and last leg
    set plus_x [+ [* $dummies $pitch] [/ $w 2.0]]
    set minus_x [+ [* [+ $dummies $legs -1] $pitch] [/ $w 2.0]]
    set plus_y [expr {$first_top ? $top_y : $bottom_y}]
    set minus_y [expr {($ends eq "bottom") ? $bottom_y : $top_y}]
    foreach {net x y} [list $plus $plus_x $plus_y $minus $minus_x $minus_y] {
        xtal::via1 $x $y
        xtal::paint_um metal2 [- $x $pad_half_width] [- $y $pad_half_length] \
            [+ $x $pad_half_width] [+ $y $pad_half_length]
        xtal::label_um $net metal2 $x $y 1
    }
    return $ring
}

# New cell holding one serpentine array; returns the cell name
proc xtal::rhigh_serpentine {name args} {
    variable resistor_cells
    if {[llength $args] % 2} { error "xtal: options of rhigh_serpentine come in pairs" }
    set options [dict merge [xtal::serpentine_defaults] $args]
    set faults [xtal::serpentine_check $options]
    if {[llength $faults]} { error "xtal: rhigh_serpentine $name: [join $faults {; }]" }
    xtal::new_cell $name
    xtal::serpentine_draw $options
    dict set resistor_cells $name [dict get $options type]
    select top cell
    writeall force
    return $name
}

# Write the GDS of the current top cell and, beside it, the type of the
# resistors of each cell (PATH.resistors), which the GDS step reads
proc xtal::write_gds {path} {
    variable resistor_cells
    file mkdir [file dirname $path]
    gds write $path
    set out [open [file rootname $path].resistors w]
    puts $out "# cell and resistor type, written by xtal::write_gds"
    dict for {cell type} $resistor_cells {
        puts $out "$cell $type"
    }
    close $out
}
