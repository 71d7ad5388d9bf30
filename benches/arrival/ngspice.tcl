#------------------------------------------------------------------------------
# ngspice.tcl   D-arrival sweep of a canary against one clock edge
#------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. char char.tcl]

namespace eval arrival {
    # Middle of the first clock cycle's rising edge, then the time from its
    # falling edge to the swept one (ns). The cycle's high phase is the
    # characteriser's.
    variable warm        0.2
    variable gap         1.3
    # input edges and loads (ns, pF)
    variable slew        0.05
    variable load        0.005
    # high phase after the edge, by corner (ns)
    variable high        {tt_025C_1v80 2.0 ss_100C_1v60 3.0 ff_n40C_1v95 2.0}
    # copies in one deck; ngspice's cost per copy grows with the deck
    variable copies      20
}

proc arrival::edges {} {
    variable warm
    variable gap
    return [char::bench_edges $warm $gap]
}

proc arrival::usage {} {
    puts stderr "usage: tclsh benches/arrival/ngspice.tcl CELL CORNER NETLIST OUTDIR FIRST_PS LAST_PS STEP_PS ?REFERENCE_PS?"
    exit 2
}

# D arrivals counted back from the edge, from early to late (ps). A
# reference arrival, earlier than the grid, gives the clock-to-Q of a D
# settled long before the edge.
proc arrival::points {first last step {reference ""}} {
    variable gap
    foreach value [list $first $last $step {*}$reference] {
        if {![string is integer -strict $value]} {
            error "arrival range must be whole picoseconds, got '$value'"
        }
    }
    if {$step <= 0 || $first <= $last} {
        error "arrival range must run from early to late: $first to $last by $step"
    }
    if {$reference ne "" && $reference <= $first} {
        error "reference arrival $reference ps must be earlier than the grid's first, $first ps"
    }
    set earliest [expr {$reference ne "" ? $reference : $first}]
    if {$earliest > 1000 * $gap - 200} {
        error "arrival $earliest ps is earlier than the deck's start allows"
    }
    set result [list {*}$reference]
    for {set value $first} {$value >= $last} {incr value -$step} {
        lappend result $value
    }
    if {[llength $result] > 400} {
        error "[llength $result] arrivals is more than one sweep should hold"
    }
    return $result
}

# D of one copy: the old level, then a ramp whose 50% point is ps before
# the edge, as the characteriser drives a setup search
proc arrival::data {direction ps vdd} {
    variable slew
    set old [expr {$direction eq "rise" ? 0 : 1}]
    set edge [dict get [edges] edge]
    return [char::data_wave setup $old [expr {1 - $old}] $edge $slew [expr {$ps / 1000.0}] $vdd]
}

proc arrival::deck {cell corner netlist path directions} {
    variable slew
    variable load
    variable high

    set vdd   [dict get $corner vdd]
    set edges [edges]
    set edge  [dict get $edges edge]
    set fall  [expr {$edge + [dict get $high [dict get $corner name]]}]
    set after [expr {[dict get $edges cool] + 0.1}]
    set ports [deck::ports $netlist $cell]

    set lines [deck::header "$cell D-arrival sweep" $corner $netlist]
    set clock [char::clock_wave 0 $edge $fall $slew $vdd [char::cycle $edges]]
    lappend lines "vclk clk 0 [deck::pwl $clock]"

    # The slave holds the old D at the start and the first cycle captures
    # it again, so that the swept edge moves Q.
    set id 0
    foreach direction $directions {
        incr id
        set old [expr {$direction eq "rise" ? 0 : 1}]
        set nodes [list]
        foreach port $ports {
            switch -- $port {
                CLK        { lappend nodes clk }
                D          { lappend nodes d_$id }
                VGND - VNB { lappend nodes 0 }
                VPWR - VPB { lappend nodes hi }
                default    { lappend nodes [string tolower ${port}_$id] }
            }
        }
        set sample [format %.4fn [expr {$fall - 0.02}]]
        set half   [expr {$vdd / 2}]
        lappend lines "vd_$id d_$id 0 [deck::pwl [data $direction 0 $vdd]]" \
            "x$id [join $nodes " "] $cell" \
            "cq_$id q_$id 0 ${load}p" \
            "ce_$id err_pre_$id 0 ${load}p" \
            {*}[deck::store $id [dict create sn $old sq [expr {!$old}]] $vdd] \
            ".meas tran q_$id find v(q_$id) at=$sample" \
            ".meas tran e_$id find v(err_pre_$id) at=$sample" \
            ".meas tran cq_$id trig v(clk) val=$half td=${after}n rise=1 targ v(q_$id) val=$half td=${after}n cross=1" \
            ".meas tran te_$id trig v(clk) val=$half td=${after}n rise=1 targ v(err_pre_$id) val=$half td=${after}n rise=1"
    }
    deck::write $path $lines
    return [expr {$fall + 0.1}]
}

# a delay from the clock edge in ps, or - where the output did not move
proc arrival::picoseconds {results name} {
    if {![dict exists $results $name]} {
        return -
    }
    return [format %.1f [expr {[dict get $results $name] * 1e12}]]
}

#------------------------------------------------------------------------------
# Run
#------------------------------------------------------------------------------

# Every copy takes one arrival per transient; the D sources are altered
# between transients, so that the models load once.
proc arrival::run {cell cornername netlist outdir first last step {reference ""}} {
    variable copies
    set corner [char::corner $cornername]
    set vdd [dict get $corner vdd]
    set arrivals [points $first $last $step $reference]

    # half the copies take a rising D and half a falling one
    set half [expr {min($copies / 2, [llength $arrivals])}]
    set directions [concat [lrepeat $half rise] [lrepeat $half fall]]

    file mkdir $outdir
    set deckpath [file join $outdir $cell.sp]
    set stop [deck $cell $corner $netlist $deckpath $directions]
    set sim [ngspice::open $deckpath]

    set rows   [dict create rise [list] fall [list]]
    set delays [dict create rise [list] fall [list]]
    for {set start 0} {$start < [llength $arrivals]} {incr start $half} {
        set batch [lrange $arrivals $start [expr {$start + $half - 1}]]
        while {[llength $batch] < $half} {
            lappend batch [lindex $batch end]
        }
        set commands [list]
        set id 0
        foreach direction $directions {
            incr id
            set ps [lindex $batch [expr {($id - 1) % $half}]]
            lappend commands "alter @vd_$id\[pwl\] = \[ [char::alter_points [data $direction $ps $vdd]] \]"
        }
        ngspice::errors [ngspice::command sim [join $commands \n]]
        set results [ngspice::tran sim 10p [format %.3fn $stop] 1]

        set id 0
        foreach direction $directions {
            incr id
            set index [expr {($id - 1) % $half}]
            if {$start + $index >= [llength $arrivals]} continue
            set ps [lindex $batch $index]
            foreach name [list q_$id e_$id] {
                if {![dict exists $results $name]} {
                    error "no result $name in the sweep of $cell"
                }
            }
            set new [expr {$direction eq "rise"}]
            set q [expr {[dict get $results q_$id] > $vdd / 2}]
            set e [expr {[dict get $results e_$id] > $vdd / 2}]
            set clk_q   [picoseconds $results cq_$id]
            set clk_err [picoseconds $results te_$id]
            dict lappend rows $direction [format "%-4s %6d %d %d" $direction $ps [expr {$q == $new}] $e]
            dict lappend delays $direction [format "%-4s %6d %s %s" $direction $ps $clk_q $clk_err]
        }
    }
    set transients [dict get $sim transients]
    set cpu [ngspice::close sim]

    set table [concat [list "edge arrival_ps captured predicted"] \
        [dict get $rows rise] [dict get $rows fall]]
    set timing [concat [list "edge arrival_ps clk_q_ps clk_to_err_pre_ps"] \
        [dict get $delays rise] [dict get $delays fall]]
    deliver [file join $outdir $cell.table] "[join $table \n]\n"
    deliver [file join $outdir $cell.delays] "[join $timing \n]\n"
    puts [format "%s %s: %d points, %d transients, %.1f CPU-s" $cell $cornername \
        [expr {2 * [llength $arrivals]}] $transients $cpu]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {7 8}} {
        arrival::usage
    }
    if {[catch {arrival::run {*}$argv} message]} {
        ngspice::stop
        puts stderr "arrival.tcl: $message"
        exit 1
    }
}
