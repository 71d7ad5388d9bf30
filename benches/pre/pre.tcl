#------------------------------------------------------------------------------
# pre.tcl   Prediction lead of canary_dff_1 beside dfxtp_1
#------------------------------------------------------------------------------

set bench [file dirname [file normalize [info script]]]
source [file join $bench .. .. char char.tcl]
source [file join $bench sky130_fd_sc_hd__dfxtp_1.tcl]

namespace eval pre {
    # cell, prefix of its figures, and the figures of each D edge
    variable cells {
        canary_dff_1             canary_dff_1 {clk_q setup hold capture pre_edge}
        sky130_fd_sc_hd__dfxtp_1 dfxtp_1      {clk_q setup hold capture}
    }
}

proc pre::usage {} {
    return "usage: tclsh benches/pre/pre.tcl KIT_NETLIST"
}

# The corner as signoff sets it. The settling time after the last edge
# comes from the characteriser's table of the same corner.
proc pre::corner {} {
    foreach name {SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP
                  SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    foreach name {SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![string is double -strict $::env($name)]} {
            error "$name is \"$::env($name)\", which is no number"
        }
    }
    set corner [char::corner $::env(SIGNOFF_CORNER)]
    dict set corner section $::env(SIGNOFF_PROCESS)
    dict set corner vdd     $::env(SIGNOFF_VDD)
    dict set corner temp    $::env(SIGNOFF_TEMP)
    return $corner
}

# Models and temperature come from signoff's header, the options from the
# characteriser's constraint deck of a flip-flop.
proc pre::header {title netlist vdd} {
    set header $::env(SIGNOFF_HEADER)
    if {![file isfile $header]} {
        error "no model header $header"
    }
    return [list "* $title" \
        ".include [list [file normalize $header]]" \
        ".include [list [file normalize $netlist]]" \
        ".option noinit klu trtol=1 reltol=1e-4 bypass=1" \
        "vhi hi 0 $vdd"]
}

#------------------------------------------------------------------------------
# Session
#------------------------------------------------------------------------------

# Setup, hold and capture copies of each D edge, and pre_edge copies where
# the cell has a flag, at 0.05 ns on CLK and D and 5 fF on every output.
proc pre::copies {name cell ports vdd times} {
    set slew  $char::lookup_slew
    set loads [char::loads $cell $char::constraint_load]
    set lines    [list]
    set searches [list]
    set id 0

    foreach kind {setup hold} {
        foreach dir {rise fall} {
            incr id
            lassign [char::constraint_copy $id $name $cell $ports $loads $kind $dir $slew $slew \
                         $times $vdd [lindex [dict get $cell constraints] 0]] copy entry
            lappend lines {*}$copy
            lappend searches $entry
        }
    }

    set kinds capture
    if {[dict exists $cell prediction flag]} {
        lappend kinds pre_edge
    }
    foreach kind $kinds {
        foreach dir {rise fall} {
            incr id
            lassign [char::prediction_copy $id $name $cell $ports $loads $kind $dir $times $vdd] copy entry
            lappend lines {*}$copy
            lappend searches $entry
        }
    }
    return [list $lines $searches]
}

# One ngspice process: every copy passes first with D 1 ns from the edge,
# which gives clk_q, then every open search steps in one transient.
proc pre::session {name cell netlist corner rundir} {
    set vdd   [dict get $corner vdd]
    set times [char::constraint_times $corner [dict exists $cell ff]]
    set stop  [dict get $times stop]
    set ports [deck::ports $netlist $name]
    char::check_nets $cell $netlist

    lassign [pre::copies $name $cell $ports $vdd $times] lines searches
    set deck [file join $rundir $name.sp]
    deck::write $deck [concat [pre::header "$name [dict get $corner name] prediction lead" $netlist $vdd] $lines]

    # Copies whose search has ended are held still, so that the others
    # take longer time steps.
    set sim [ngspice::open $deck]
    set searches [char::start_searches sim $searches $stop $vdd]
    set searches [lindex [char::run_searches sim $searches {} $times $stop $vdd 1] 0]
    set transients [dict get $sim transients]
    set cpu [ngspice::close sim]

    # thresholds of each D edge (ns)
    set result [dict create transients $transients cpu $cpu]
    foreach entry $searches {
        set dir [dict get $entry dir]
        dict set result $dir [dict get $entry kind] [search::result [dict get $entry search]]
        if {[dict get $entry kind] eq "setup"} {
            dict set result $dir clk_q [expr {[dict get $entry reference] * 1e9}]
        }
    }
    return $result
}

#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

# Figures of both D edges in ps, as name and value. PRE is pre_edge less
# setup of the same edge.
proc pre::figures {prefix result names} {
    set values [dict create]
    foreach dir {rise fall} {
        foreach name $names {
            if {![dict exists $result $dir $name]} {
                error "$prefix has no $name of a $dir of D"
            }
            set value [dict get $result $dir $name]
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$prefix $name of a $dir of D is \"$value\", which is no number"
            }
            dict set values $dir $name [expr {$value * 1000.0}]
        }
        if {"pre_edge" in $names} {
            dict set values $dir pre [expr {[dict get $values $dir pre_edge] - [dict get $values $dir setup]}]
        }
    }

    set figures [list]
    foreach name [concat $names [expr {"pre_edge" in $names ? "pre" : ""}]] {
        foreach dir {rise fall} {
            lappend figures ${prefix}_${name}_${dir}_ps [dict get $values $dir $name]
        }
    }
    return $figures
}

proc pre::main {argv} {
    variable cells
    if {[llength $argv] != 1} {
        error [pre::usage]
    }
    set corner [pre::corner]
    set netlists [dict create \
        canary_dff_1             $::env(SIGNOFF_NETLIST) \
        sky130_fd_sc_hd__dfxtp_1 [lindex $argv 0]]
    dict for {name netlist} $netlists {
        if {![file isfile $netlist]} {
            error "no netlist $netlist of $name"
        }
    }

    # Nothing is printed until both sessions have given every figure.
    set summary [list]
    set figures [list]
    foreach {name prefix names} $cells {
        if {![dict exists $char::cells $name]} {
            char::load_cell $name
        }
        set result [pre::session $name [dict get $char::cells $name] [dict get $netlists $name] \
                        $corner $::env(SIGNOFF_DIR)]
        lappend summary [format "%s %s: %d transients, %.1f CPU-s" $name [dict get $corner name] \
                             [dict get $result transients] [dict get $result cpu]]
        lappend figures {*}[pre::figures $prefix $result $names]
    }
    foreach line $summary {
        puts $line
    }
    foreach {name value} $figures {
        puts [format "%s = %.1f" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pre::main $argv} message]} {
        ngspice::stop
        puts stderr "pre: $message"
        exit 1
    }
}
