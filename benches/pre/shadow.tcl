#------------------------------------------------------------------------------
# shadow.tcl   Delay element and shadow latch of canary_dff_1 apart
#------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. char char.tcl]

namespace eval shadow {
    # Middle of the first clock cycle's rising edge, then the time from its
    # falling edge to the measured one (ns). The cycle's high phase is the
    # characteriser's.
    variable warm   0.2
    variable gap    1.3
    # input slew and output loads (ns, pF)
    variable slew   0.05
    variable load   0.005
    variable high   {tt_025C_1v80 2.0 ss_100C_1v60 3.0 ff_n40C_1v95 2.0}
    # copies in one deck
    variable copies 20
    # coarse and fine arrival grids of the latch sweep (ps)
    variable first  250
    variable last   0
    variable coarse 10
}

proc shadow::usage {} {
    puts stderr "usage: tclsh benches/pre/shadow.tcl CORNER NETLIST OUTDIR"
    exit 2
}

#------------------------------------------------------------------------------
# Netlist with the shadow input cut
#------------------------------------------------------------------------------

# The gates of the delay element's last stage (the two devices gated by d2)
# take a new port SIN, so that the shadow latch and the stage that drives
# it can be run without the rest of the delay element. A stiff source on dd
# itself would pass a slow edge sooner than the stage's 0.52 um PMOS does.
# Everything else keeps its extracted wiring and capacitance.
proc shadow::cut {netlist cell path} {
    set text [slurp $netlist netlist]
    regsub -all {\n\+} $text " " text
    set lines [list]
    set inside 0
    set found 0
    set cut 0
    foreach line [split $text \n] {
        set words [split [string trim $line]]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set found 1
            lappend lines "[join [lreplace $words 1 1 ${cell}_cut] " "] SIN"
            continue
        }
        if {$inside && $head eq ".ends"} {
            set inside 0
        }
        if {$inside && [string match x* $head]} {
            lassign [lrange $words 1 3] drain gate source
            if {$gate eq "d2" && "dd" in [list $drain $source]} {
                set words [lreplace $words 2 2 SIN]
                incr cut
            }
        }
        lappend lines [join $words " "]
    }
    if {!$found} {
        error "$netlist holds no subcircuit $cell"
    }
    if {$cut != 2} {
        error "$netlist has $cut devices from d2 to dd, not 2"
    }
    deliver $path "[join $lines \n]\n"
}

#------------------------------------------------------------------------------
# Delay element
#------------------------------------------------------------------------------

# D to d2 of the whole cell with CLK low, so that the shadow is open and
# the delay element is loaded as in use. d2 follows D. Returns the delay
# and the shape of d2 for each D edge (ns).
proc shadow::element {corner netlist outdir} {
    variable slew
    variable load
    set vdd  [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set ports [deck::ports $netlist canary_dff_1]
    set data [list 0 0 {*}[deck::edge 1.0 $slew 0 $vdd] {*}[deck::edge 3.0 $slew $vdd 0]]
    set lines [deck::header "canary_dff_1 delay element" $corner $netlist]
    lappend lines {*}[deck::copy 1 canary_dff_1 $ports [dict create CLK 0 D $data] \
                          [dict create Q $load ERR_PRE $load] $vdd]
    foreach dir {rise fall} {
        lappend lines ".meas tran t_$dir trig v(n_1_d) val=$half $dir=1 targ v(x1.d2) val=$half $dir=1"
    }
    set path [file join $outdir element.sp]
    deck::write $path $lines
    set sim [ngspice::open $path]
    set results [ngspice::tran sim 5p 5n]
    set trace [file join [file normalize $outdir] d2.txt]
    ngspice::errors [ngspice::command sim "wrdata [list $trace] v(x1.d2)"]
    set cpu [ngspice::close sim]
    set figures [dict create]
    foreach {dir start} {rise 1.0 fall 3.0} {
        if {![dict exists $results t_$dir]} {
            error "no measure t_$dir of the delay element"
        }
        set delay [expr {[dict get $results t_$dir] * 1e9}]
        set middle [expr {$start + $slew / 1.2 + $delay}]
        dict set figures $dir [list $delay [shape $trace $middle]]
    }
    return [list $figures $cpu]
}

# d2 around one of its edges, from 0.2 ns before its 50% point to 0.4 ns
# after, every 10 ps, as {time level} with time counted from the 50% point
proc shadow::shape {trace middle} {
    set samples [list]
    foreach line [split [slurp $trace "d2 trace"] \n] {
        if {[string trim $line] eq ""} continue
        lassign $line time level
        if {![string is double -strict $time] || ![string is double -strict $level]} {
            error "unparsed line \"$line\" in the d2 trace"
        }
        lappend samples [expr {$time * 1e9}] $level
    }
    set points [list]
    for {set step -20} {$step <= 40} {incr step} {
        set at [expr {$middle + $step * 0.01}]
        set found 0
        foreach {t0 v0} [lrange $samples 0 end-2] {t1 v1} [lrange $samples 2 end] {
            if {$t0 <= $at && $at <= $t1 && $t1 > $t0} {
                lappend points [format %.4f [expr {$step * 0.01}]] \
                    [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
                set found 1
                break
            }
        }
        if {!$found} {
            error "the d2 trace does not reach [format %.3f $at] ns"
        }
    }
    return $points
}

#------------------------------------------------------------------------------
# Shadow latch
#------------------------------------------------------------------------------

# SIN of one copy: d2's own edge from the delay element run, with its 50%
# point ps before the clock edge
proc shadow::input {shape ps} {
    variable warm
    variable gap
    set middle [expr {[dict get [char::bench_edges $warm $gap] edge] - $ps / 1000.0}]
    set wave [list 0 [lindex $shape 1]]
    foreach {time level} $shape {
        lappend wave [expr {$middle + $time}] $level
    }
    return $wave
}

# The latest arrival of each edge that the latch still takes, from rows of
# {dir ps captured}. Every earlier arrival must be taken and every later
# one missed, or the sweep says nothing.
proc shadow::threshold {rows dir} {
    set points [list]
    foreach row $rows {
        lassign $row edge ps captured
        if {$edge eq $dir} {
            if {![string is integer -strict $ps] || $captured ni {0 1}} {
                error "unusable sweep row \"$row\""
            }
            lappend points [list $ps $captured]
        }
    }
    if {[llength $points] == 0} {
        error "no sweep rows of a $dir of D"
    }
    set points [lsort -integer -decreasing -index 0 $points]
    set flags [lmap point $points {lindex $point 1}]
    set miss [lsearch -exact $flags 0]
    if {$miss == 0} {
        error "the earliest arrival of a $dir of D is not taken"
    }
    if {$miss < 0} {
        error "the latest arrival of a $dir of D is still taken"
    }
    if {[lsearch -exact [lrange $flags $miss end] 1] >= 0} {
        error "a $dir of D is taken again after a miss"
    }
    set taken [lindex $points [expr {$miss - 1}] 0]
    return $taken
}

# One sweep of the latch over the given arrivals, both D edges, in batches
# of copies whose SIN sources are altered between transients
proc shadow::sweep {simvar arrivals directions shapes vdd sample} {
    upvar 1 $simvar sim
    set half [expr {[llength $directions] / 2}]
    set rows [list]
    for {set start 0} {$start < [llength $arrivals]} {incr start $half} {
        set batch [lrange $arrivals $start [expr {$start + $half - 1}]]
        while {[llength $batch] < $half} {
            lappend batch [lindex $batch end]
        }
        set commands [list]
        set id 0
        foreach dir $directions {
            incr id
            set ps [lindex $batch [expr {($id - 1) % $half}]]
            set wave [input [dict get $shapes $dir] $ps]
            lappend commands "alter @v_${id}_sin\[pwl\] = \[ [char::alter_points $wave] \]"
        }
        ngspice::errors [ngspice::command sim [join $commands \n]]
        set results [ngspice::tran sim 10p [format %.3fn $sample]]
        set id 0
        foreach dir $directions {
            incr id
            set index [expr {($id - 1) % $half}]
            if {$start + $index >= [llength $arrivals]} continue
            if {![dict exists $results h_$id]} {
                error "no result h_$id in the latch sweep"
            }
            # a rising D takes d2 high, and dd and hn low
            set low [expr {[dict get $results h_$id] < $vdd / 2}]
            lappend rows [list $dir [lindex $batch $index] [expr {$low == ($dir eq "rise")}]]
        }
    }
    return $rows
}

proc shadow::latch {corner netlist outdir shapes} {
    variable warm
    variable gap
    variable slew
    variable load
    variable high
    variable copies
    variable first
    variable last
    variable coarse
    set vdd    [dict get $corner vdd]
    set edges  [char::bench_edges $warm $gap]
    set edge   [dict get $edges edge]
    set fall   [expr {$edge + [dict get $high [dict get $corner name]]}]
    set sample [expr {$fall - 0.02}]
    set cell   canary_dff_1_cut
    set ports  [deck::ports $netlist $cell]
    set clock  [char::clock_wave 0 $edge $fall $slew $vdd [char::cycle $edges]]

    # D stays at its old level, so master, slave and shadow start agreeing,
    # and the first clock cycle leaves the latch feedbacks as a running
    # clock does.
    set half [expr {$copies / 2}]
    set directions [concat [lrepeat $half rise] [lrepeat $half fall]]
    set lines [deck::header "canary_dff_1 shadow latch and last delay stage" $corner $netlist]
    set id 0
    foreach dir $directions {
        incr id
        set old [expr {$dir eq "rise" ? 0 : 1}]
        set drive [dict create CLK $clock D $old SIN [input [dict get $shapes $dir] $first]]
        lappend lines {*}[deck::copy $id $cell $ports $drive [dict create Q $load ERR_PRE $load] $vdd] \
            {*}[deck::store $id [dict create mn [expr {!$old}] mq $old hn [expr {!$old}] hq $old \
                                     sn $old sq [expr {!$old}]] $vdd] \
            ".meas tran h_$id find v(x$id.hn) at=[format %.4fn $sample]"
    }
    set path [file join $outdir latch.sp]
    deck::write $path $lines
    set sim [ngspice::open $path]

    set arrivals [list]
    for {set ps $first} {$ps >= $last} {incr ps -$coarse} {
        lappend arrivals $ps
    }
    set rows [sweep sim $arrivals $directions $shapes $vdd [expr {$fall + 0.05}]]
    set fine [list]
    foreach dir {rise fall} {
        set taken [threshold $rows $dir]
        for {set ps [expr {$taken - 1}]} {$ps > $taken - $coarse} {incr ps -1} {
            lappend fine $ps
        }
    }
    lappend rows {*}[sweep sim $fine $directions $shapes $vdd [expr {$fall + 0.05}]]
    set transients [dict get $sim transients]
    set cpu [ngspice::close sim]
    set setups [dict create]
    foreach dir {rise fall} {
        dict set setups $dir [threshold $rows $dir]
    }
    return [list $setups $rows $transients $cpu]
}

#------------------------------------------------------------------------------
# Run
#------------------------------------------------------------------------------

proc shadow::run {cornername netlist outdir} {
    set corner [char::corner $cornername]
    file mkdir $outdir
    lassign [element $corner $netlist $outdir] element cpu_element
    set cutpath [file join $outdir canary_dff_1_cut.spice]
    cut $netlist canary_dff_1 $cutpath
    set shapes [dict create]
    foreach dir {rise fall} {
        dict set shapes $dir [lindex [dict get $element $dir] 1]
    }
    lassign [latch $corner $cutpath $outdir $shapes] setups rows transients cpu_latch
    set lines [list "edge arrival_ps captured"]
    foreach row [lsort -index 0 [lsort -integer -decreasing -index 1 $rows]] {
        lappend lines [join $row " "]
    }
    deliver [file join $outdir latch.table] "[join $lines \n]\n"
    foreach dir {rise fall} {
        puts [format "element_%s_ps = %.1f" $dir [expr {[lindex [dict get $element $dir] 0] * 1000}]]
        puts [format "stage_setup_%s_ps = %d" $dir [dict get $setups $dir]]
    }
    puts [format "shadow %s: %d transients, %.1f CPU-s" $cornername [expr {$transients + 1}] \
              [expr {$cpu_element + $cpu_latch}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        shadow::usage
    }
    if {[catch {shadow::run {*}$argv} message]} {
        ngspice::stop
        puts stderr "shadow.tcl: $message"
        exit 1
    }
}
