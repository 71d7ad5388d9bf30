#------------------------------------------------------------------------------
# gates.tcl   Small gate groups on the shared channel tracks
#------------------------------------------------------------------------------

namespace eval gate {
    # channel tracks (y, um)
    variable pad_y      1.27
    variable upper_y    1.61
    variable lower_y    0.93
    variable n_contact  0.50
    variable p_contact  2.00
    namespace export inverter nand2 nor2
}

# Both gates of a column share one poly line through the channel, with its
# landing jogged sideways by offset.
proc gate::column {x offset} {
    variable pad_y
    cell::poly_wire $x 0.8 $x 1.6
    set pad [expr {$x + $offset}]
    cell::poly_wire $pad $pad_y $x $pad_y
    cell::polycon $pad $pad_y
    return $pad
}

proc gate::to_gnd {x} {
    variable n_contact
    cell::li_wire $x 0 $x $n_contact
}

proc gate::to_vdd {x} {
    variable p_contact
    cell::li_wire $x $p_contact $x $cell::height
}

#------------------------------------------------------------------------------
# Groups
#------------------------------------------------------------------------------

# Inverter with its landing over the rail column, output on the right.
proc gate::inverter {x} {
    variable n_contact
    variable p_contact
    set n [cell::fet nfet $x 0.52 0.15 1 80]
    set p [cell::fet pfet $x 0.84 0.15 1 25]
    set pad [column $x -0.2]
    to_gnd [lindex $n 0]
    to_vdd [lindex $p 0]
    set out [lindex $n 1]
    cell::li_wire $out $n_contact $out $p_contact
    return [dict create in $pad out $out]
}

# Two gate columns sharing diffusion, with landings jogged outwards so
# the middle column is free to cross the channel.  Returns the landings
# and the three contact columns.
proc gate::pair {x n_w n_cover} {
    set x2 [expr {$x + 0.44}]
    set first [cell::fet nfet $x  $n_w 0.15 1 $n_cover]
    cell::fet nfet $x2 $n_w 0.15 1 $n_cover
    cell::fet pfet $x  0.84 0.15 1 25
    set second [cell::fet pfet $x2 0.84 0.15 1 25]
    set left  [column $x  -0.2]
    set right [column $x2  0.2]
    return [dict create a $left b $right \
        contacts [list [lindex $first 0] {*}$second]]
}

# NAND2: NMOS in series, PMOS in parallel.  The output crosses the channel
# in the middle column and drops to the end of the series stack below the
# landings.
proc gate::nand2 {x} {
    variable n_contact
    variable p_contact
    variable lower_y
    set group [pair $x 0.50 50]
    lassign [dict get $group contacts] c0 out end
    to_gnd $c0
    to_vdd $c0
    to_vdd $end
    cell::li_wire $out $p_contact $out $lower_y $end $lower_y $end $n_contact
    dict set group out $out
    dict set group end $end
    return $group
}

# NOR2: NMOS in parallel, PMOS in series.  The output rises in the middle
# column and jogs above the landings to the series stack's end, which is
# on the left, or on the right when mirrored.
proc gate::nor2 {x {mirrored 0}} {
    variable n_contact
    variable p_contact
    variable upper_y
    set group [pair $x 0.52 80]
    lassign [dict get $group contacts] c0 out c2
    to_gnd $c0
    to_gnd $c2
    if {$mirrored} {
        to_vdd $c0
        set end $c2
    } else {
        to_vdd $c2
        set end $c0
    }
    cell::li_wire $out $n_contact $out $upper_y $end $upper_y $end $p_contact
    dict set group out $out
    return $group
}
