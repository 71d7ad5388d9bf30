#------------------------------------------------------------------------------
# arrival.tcl   D-arrival sweep of a canary against one clock edge
#------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach part {files corners deck ngspice} {
    source [file join $here .. char $part.tcl]
}

namespace eval arrival {
    # clock: a first edge loads the old D, the second is swept against (ns)
    variable first_edge  1.0
    variable edge        4.5
    variable slew        0.05
    variable load        0.005
    # high phase after the swept edge, by corner (ns)
    variable high        {tt_025C_1v80 2.0 ss_100C_1v60 3.0 ff_n40C_1v95 2.0}
}

proc arrival::usage {} {
    puts stderr "usage: tclsh benches/arrival.tcl CELL CORNER NETLIST OUTDIR FIRST_PS LAST_PS STEP_PS"
    exit 2
}

# D arrivals counted back from the edge, from early to late (ps)
proc arrival::points {first last step} {
    foreach value [list $first $last $step] {
        if {![string is integer -strict $value]} {
            error "arrival range must be whole picoseconds, got '$value'"
        }
    }
    if {$step <= 0 || $first <= $last} {
        error "arrival range must run from early to late: $first to $last by $step"
    }
    set result [list]
    for {set value $first} {$value >= $last} {incr value -$step} {
        lappend result $value
    }
    if {[llength $result] > 400} {
        error "[llength $result] arrivals is more than one deck should hold"
    }
    return $result
}

proc arrival::deck {cell corner netlist path arrivals} {
    variable first_edge
    variable edge
    variable slew
    variable load
    variable high

    set vdd  [dict get $corner vdd]
    set fall [expr {$edge + [dict get $high [dict get $corner name]]}]
    set stop [expr {$fall + 0.5}]
    set ports [deck::ports $netlist $cell]

    set lines [deck::header "$cell D-arrival sweep" $corner $netlist]
    set clock [concat {0 0} [deck::edge $first_edge $slew 0 $vdd] \
                            [deck::edge [expr {$first_edge + 1.0}] $slew $vdd 0] \
                            [deck::edge $edge $slew 0 $vdd] \
                            [deck::edge $fall $slew $vdd 0]]
    lappend lines "vclk clk 0 [deck::pwl [half $clock $slew]]"

    set id 0
    foreach direction {rise fall} {
        set from [expr {$direction eq "rise" ? 0 : $vdd}]
        set to   [expr {$vdd - $from}]
        foreach ps $arrivals {
            incr id
            set cross [expr {$edge - $ps / 1000.0}]
            set data  [concat [list 0 $from] [deck::edge [expr {$cross - $slew / 1.2}] $slew $from $to]]
            set nodes [list]
            foreach port $ports {
                switch -- $port {
                    CLK     { lappend nodes clk }
                    D       { lappend nodes d_$id }
                    VGND - VNB { lappend nodes 0 }
                    VPWR - VPB { lappend nodes hi }
                    default { lappend nodes [string tolower ${port}_$id] }
                }
            }
            lappend lines "vd_$id d_$id 0 [deck::pwl $data]" \
                "x$id [join $nodes " "] $cell" \
                "cq_$id q_$id 0 ${load}p" \
                "ce_$id err_pre_$id 0 ${load}p" \
                ".meas tran q_$id find v(q_$id) at=[format %.4fn [expr {$fall - 0.02}]]" \
                ".meas tran e_$id find v(err_pre_$id) at=[format %.4fn [expr {$fall - 0.02}]]" \
                ".meas tran cq_$id trig v(clk) val=[expr {$vdd / 2}] rise=2 targ v(q_$id) val=[expr {$vdd / 2}] cross=1 td=[format %.4fn [expr {$edge - 0.2}]]"
        }
    }
    deck::write $path $lines
    return [dict create stop $stop fall $fall]
}

# The ramp of deck::edge starts at its time; shift so the 50% point is there.
proc arrival::half {points slew} {
    set result [list]
    set shift [expr {$slew / 1.2}]
    foreach {time level} $points {
        if {$time > 0} {
            set time [expr {$time - $shift}]
        }
        lappend result $time $level
    }
    return $result
}

#------------------------------------------------------------------------------
# Run
#------------------------------------------------------------------------------

proc arrival::run {cell cornername netlist outdir first last step} {
    set corner [char::corner $cornername]
    set arrivals [points $first $last $step]
    file mkdir $outdir
    set deckpath [file join $outdir $cell.sp]
    set timing [deck $cell $corner $netlist $deckpath $arrivals]

    set sim [ngspice::open $deckpath]
    set results [ngspice::tran sim 10p [format %.3fn [dict get $timing stop]] 1]
    set cpu [ngspice::close sim]

    set vdd [dict get $corner vdd]
    set rows   [list "edge arrival_ps captured predicted"]
    set delays [list "edge arrival_ps clk_q_ps"]
    set id 0
    foreach direction {rise fall} {
        set new [expr {$direction eq "rise"}]
        foreach ps $arrivals {
            incr id
            foreach name [list q_$id e_$id] {
                if {![dict exists $results $name]} {
                    error "no result $name in the sweep of $cell"
                }
            }
            set q [expr {[dict get $results q_$id] > $vdd / 2}]
            set e [expr {[dict get $results e_$id] > $vdd / 2}]
            set clk_q [expr {[dict exists $results cq_$id]
                ? [format %.1f [expr {[dict get $results cq_$id] * 1e12}]] : "-"}]
            lappend rows [format "%-4s %6d %d %d" $direction $ps \
                [expr {$q == $new}] $e]
            lappend delays [format "%-4s %6d %s" $direction $ps $clk_q]
        }
    }
    deliver [file join $outdir $cell.table] "[join $rows \n]\n"
    deliver [file join $outdir $cell.clkq] "[join $delays \n]\n"
    puts [format "%s %s: %d points, %.1f CPU-s" $cell $cornername \
        [expr {2 * [llength $arrivals]}] $cpu]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 7} {
        arrival::usage
    }
    if {[catch {arrival::run {*}$argv} message]} {
        ngspice::stop
        puts stderr "arrival.tcl: $message"
        exit 1
    }
}
