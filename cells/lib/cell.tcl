#------------------------------------------------------------------------------
# cell.tcl   Row template, device placement and wiring procedures
#------------------------------------------------------------------------------

namespace eval cell {
    variable site      0.46
    variable height    2.72
    variable grid      0.005
    variable name      ""
    variable width     0
    variable count     0
    variable pins      {}
    variable serial    0
    namespace export begin fet polycon li_wire poly_wire m1_wire via_li_m1 pin rect finish

    # device rows
    variable ndiff_bottom  0.235
    variable pdiff_top     2.485

    # generator names of the two device kinds
    variable devices [dict create \
        nfet sky130_fd_pr__nfet_01v8 \
        pfet sky130_fd_pr__pfet_01v8_hvt]
}

#------------------------------------------------------------------------------
# Units
#------------------------------------------------------------------------------

proc cell::iu {value} {
    variable grid
    if {![string is double -strict $value]} {
        error "not a number: '$value'"
    }
    return [expr {int(round($value / $grid))}]
}

proc cell::setbox {x1 y1 x2 y2} {
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
}

proc cell::rect {layer x1 y1 x2 y2} {
    setbox [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
           [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

#------------------------------------------------------------------------------
# Cell frame
#------------------------------------------------------------------------------

proc cell::begin {cellname sites} {
    variable site
    variable name
    variable width
    variable count

    if {![regexp {^[a-z][a-z0-9_]*$} $cellname]} {
        error "bad cell name '$cellname'"
    }
    if {![string is integer -strict $sites] || $sites < 1} {
        error "cell width must be a whole number of sites, got '$sites'"
    }
    set name   $cellname
    set width  [expr {$sites * $site}]
    set count  0
    set pins   {}

    units internal
    snap internal
    cellname rename (UNNAMED) $cellname
    load $cellname
    return $width
}

# Draw the layers that run the full width, so that any two cells abut in
# either flip.  Implants and the cell marker go in as mask hints because
# Magic has no paint layer for them.
proc cell::frame {} {
    variable width
    variable height

    set w $width
    set h $height

    # wells
    rect nwell -0.19 1.305 [expr {$w + 0.19}] 2.91
    rect pwell 0 0 $w 1.0

    # rails on li1 and met1
    rect li   0 -0.085 $w 0.085
    rect li   0 [expr {$h - 0.085}] $w [expr {$h + 0.085}]
    rect m1   0 -0.24 $w 0.24
    rect m1   0 [expr {$h - 0.24}] $w [expr {$h + 0.24}]
    for {set x 0.23} {$x < $w} {set x [expr {$x + 0.46}]} {
        rect mcon [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.085
        rect mcon [expr {$x - 0.085}] [expr {$h - 0.085}] \
                  [expr {$x + 0.085}] [expr {$h + 0.085}]
    }

    # implants, threshold and cell marker
    hint NSDM     0 -0.19 $w 1.015
    hint PSDM     0 1.355 $w 2.91
    hint HVTP     0 1.25  $w $h
    hint STDCELL  0 0     $w $h

    # The kit's cells run nitride poly cut from edge to edge over their gate
    # landings.  This band covers theirs and the landing track here, so
    # that the two merge at a shared edge instead of leaving a thin gap.
    hint NPC      0 0.975 $w 1.455

    property FIXED_BBOX "0 0 [iu $w] [iu $h]"
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y"
}

# Magic keeps mask hints in its own form and reads none back, so each layer
# gets exactly one rectangle here.
proc cell::hint {layer x1 y1 x2 y2} {
    property MASKHINTS_$layer "[iu $x1] [iu $y1] [iu $x2] [iu $y2]"
}

#------------------------------------------------------------------------------
# Ports
#------------------------------------------------------------------------------

proc cell::label_port {pin layer x1 y1 x2 y2 direction use} {
    variable count
    incr count
    setbox $x1 $y1 $x2 $y2
    label $pin FreeSans 0.1um 0 0 0 c $layer
    port make $count
    port $pin class $direction
    port $pin use $use
}

# A signal pin is an li1 landing of one mcon, centred on (x, y).  Pins are
# only recorded here, and labelled in the kit's port order at the end.
proc cell::pin {pin x y direction} {
    variable pins
    set directions {input output}
    if {[lsearch -exact $directions $direction] < 0} {
        error "pin $pin: direction must be one of $directions, got '$direction'"
    }
    foreach {value} [list $x $y] {
        if {![string is double -strict $value]} {
            error "pin $pin: bad coordinate '$value'"
        }
    }
    lappend pins [list $pin $x $y $direction]
}

# Inputs, then VGND VNB VPB VPWR, then outputs, as in the kit's netlists.
proc cell::label_ports {} {
    variable pins
    variable height
    set h $height

    foreach direction {input supply output} {
        if {$direction eq "supply"} {
            label_port VGND m1    0.145 -0.085 0.315 0.085 bidirectional ground
            label_port VNB  pwell 0.145 -0.085 0.315 0.085 bidirectional ground
            label_port VPB  nwell 0.145 [expr {$h - 0.085}] 0.315 \
                [expr {$h + 0.085}] bidirectional power
            label_port VPWR m1    0.145 [expr {$h - 0.085}] 0.315 \
                [expr {$h + 0.085}] bidirectional power
            continue
        }
        foreach entry $pins {
            lassign $entry pin x y pin_direction
            if {$pin_direction ne $direction} continue
            set x1 [expr {$x - 0.085}]
            set y1 [expr {$y - 0.085}]
            set x2 [expr {$x + 0.085}]
            set y2 [expr {$y + 0.085}]
            rect li $x1 $y1 $x2 $y2
            label_port $pin li $x1 $y1 $x2 $y2 $direction signal
        }
    }
}

#------------------------------------------------------------------------------
# Devices
#------------------------------------------------------------------------------

# Place a gencell transistor with its gate centred on x.  NMOS sit on the
# lower diffusion row and PMOS hang from the upper one.  Returns the x of
# each source or drain contact, left to right.
proc cell::fet {type x w {l 0.15} {nf 1} {cover 100}} {
    variable devices
    variable ndiff_bottom
    variable pdiff_top
    variable serial

    if {![dict exists $devices $type]} {
        error "unknown device '$type', expected one of [dict keys $devices]"
    }
    foreach {key value} [list w $w l $l] {
        if {![string is double -strict $value] || $value <= 0} {
            error "device $type: $key must be a positive length, got '$value'"
        }
    }
    if {$w < 0.42} {
        error "device $type: w = $w is below the 0.42 um minimum"
    }
    if {![string is integer -strict $nf] || $nf < 1} {
        error "device $type: nf must be a positive integer, got '$nf'"
    }
    set generator [dict get $devices $type]

    box values 0 0 0 0
    set instance [format "%s_%d" $type [incr serial]]
    magic::gencell sky130::$generator $instance \
        w $w l $l nf $nf m 1 guard 0 topc 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0 full_metal 0 diffcov $cover

    # Move the device so its gate or finger array is centred on x.  The
    # generator draws it centred on its own origin.
    select cell $instance
    set bbox [box values]
    set half_w [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 2}]
    set half_h [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 2}]
    set diff_half [iu [expr {$w / 2.0}]]
    if {$type eq "nfet"} {
        set centre_y [expr {[iu $ndiff_bottom] + $diff_half}]
    } else {
        set centre_y [expr {[iu $pdiff_top] - $diff_half}]
    }
    move to [expr {[iu $x] - $half_w}] [expr {$centre_y - $half_h}]
    select clear

    # contact x positions, 0.44 um apart
    set contacts {}
    set first [expr {$x - 0.22 * $nf}]
    for {set i 0} {$i <= $nf} {incr i} {
        lappend contacts [expr {$first + 0.44 * $i}]
    }
    return $contacts
}

#------------------------------------------------------------------------------
# Wiring
#------------------------------------------------------------------------------

# Poly landing with one licon, centred on (x, y), and its li1 pad.
proc cell::polycon {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] \
              [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect pc   [expr {$x - 0.085}] [expr {$y - 0.085}] \
              [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li   [expr {$x - 0.165}] [expr {$y - 0.085}] \
              [expr {$x + 0.165}] [expr {$y + 0.085}]
}

# Manhattan wire of a given width through a list of points.
proc cell::strap {layer width args} {
    if {[llength $args] < 4 || [llength $args] % 2} {
        error "strap on $layer needs at least two x y points"
    }
    set half [expr {$width / 2.0}]
    set x0 [lindex $args 0]
    set y0 [lindex $args 1]
    foreach {x y} [lrange $args 2 end] {
        if {$x != $x0 && $y != $y0} {
            error "strap on $layer from ($x0, $y0) to ($x, $y) is not Manhattan"
        }
        rect $layer [expr {min($x0, $x) - $half}] [expr {min($y0, $y) - $half}] \
                    [expr {max($x0, $x) + $half}] [expr {max($y0, $y) + $half}]
        set x0 $x
        set y0 $y
    }
}

proc cell::li_wire {args} {
    strap li 0.17 {*}$args
}

proc cell::poly_wire {args} {
    strap poly 0.15 {*}$args
}

# li1 to met1 through one mcon, centred on (x, y)
proc cell::via_li_m1 {x y} {
    rect li   [expr {$x - 0.085}] [expr {$y - 0.085}] \
              [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] \
              [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1   [expr {$x - 0.145}] [expr {$y - 0.115}] \
              [expr {$x + 0.145}] [expr {$y + 0.115}]
}

proc cell::m1_wire {args} {
    strap m1 0.23 {*}$args
}

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------

# Write the layout, GDS and LEF only once the whole generator has run, so a
# failed generator leaves nothing behind.
proc cell::finish {outdir} {
    variable name
    variable pins

    if {![llength $pins]} {
        error "cell $name has no signal pins"
    }
    frame
    label_ports
    select top cell
    foreach sub {mag gds lef} {
        file mkdir [file join $outdir $sub]
    }
    set here [pwd]
    cd [file join $outdir mag]
    writeall force
    cd $here
    gds write [file join $outdir gds $name]
    lef write [file join $outdir lef $name]
}
