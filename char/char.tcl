#------------------------------------------------------------------------------
# char.tcl   Characterise one cell, corner and arc family
#------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach part {corners files logic deck search ngspice} {
    source [file join $here $part.tcl]
}

namespace eval char {
    variable cells [dict create]
    variable lead  0.1
}

proc char::load_cell {name} {
    variable cells
    set path [file join $::here cells $name.tcl]
    if {![file isfile $path]} {
        error "no characterisation description $path"
    }
    source $path
    if {![dict exists $cells $name]} {
        error "$path describes no cell $name"
    }
    return [dict get $cells $name]
}

proc char::combinational {cell} {
    return [expr {![dict exists $cell latch] && ![dict exists $cell ff]}]
}

proc char::level {value vdd} {
    return [expr {$value ? $vdd : 0}]
}

#------------------------------------------------------------------------------
# Stimulus
#------------------------------------------------------------------------------

# Pin levels {before slot1 slot2} to pwl points; ramps start at the slot
proc char::waveform {levels slew slots vdd} {
    set points [list 0 [char::level [lindex $levels 0] $vdd]]
    foreach slot $slots from [lrange $levels 0 end-1] to [lrange $levels 1 end] {
        lappend points {*}[deck::edge $slot $slew [char::level $from $vdd] [char::level $to $vdd]]
    }
    return $points
}

# the pin that moves, and its levels
proc char::related {pins} {
    set moving [list]
    dict for {pin value} $pins {
        if {[llength $value] > 1} {
            lappend moving $pin $value
        }
    }
    if {[llength $moving] != 2} {
        error "a copy must move exactly one pin, not [expr {[llength $moving] / 2}]"
    }
    return $moving
}

proc char::drive {pins slew slots vdd} {
    set drive [dict create]
    dict for {pin value} $pins {
        if {[llength $value] > 1} {
            dict set drive $pin [char::waveform $value $slew $slots $vdd]
        } else {
            dict set drive $pin $value
        }
    }
    return $drive
}

proc char::store {cell copy} {
    if {![dict exists $copy store]} {
        return [dict create]
    }
    set value [dict get $copy store]
    if {![dict exists $cell store $value]} {
        error "no stored state $value"
    }
    return [dict get $cell store $value]
}

# Every output takes the given load, unless the cell fixes its own (pF).
proc char::loads {cell load} {
    set loads [dict create]
    foreach out [dict get $cell outputs] {
        dict set loads $out $load
    }
    if {[dict exists $cell loads]} {
        set loads [dict merge $loads [dict get $cell loads]]
    }
    return $loads
}

# Start of a copy: stored nets as .ic, and nets that follow the inputs'
# levels at time 0 as .nodeset, so that the operating point converges
# without gmin stepping.
proc char::start {id cell copy levels vdd} {
    set lines [deck::store $id [char::store $cell $copy] $vdd]
    if {[dict exists $cell follow]} {
        set values [dict create]
        dict for {net function} [dict get $cell follow] {
            dict set values $net [char::evaluate $function $levels]
        }
        lappend lines {*}[deck::store $id $values $vdd .nodeset]
    }
    return $lines
}

# pin levels at time 0
proc char::initial {pins} {
    set levels [dict create]
    dict for {pin value} $pins {
        dict set levels $pin [lindex $value 0]
    }
    return $levels
}

proc char::check_nets {cell netlist} {
    set nets [deck::nets $netlist]
    set names [list]
    dict for {state levels} [expr {[dict exists $cell store] ? [dict get $cell store] : {}}] {
        lappend names {*}[dict keys $levels]
    }
    if {[dict exists $cell follow]} {
        lappend names {*}[dict keys [dict get $cell follow]]
    }
    foreach net $names {
        if {![dict exists $nets [string tolower $net]]} {
            error "$netlist has no net $net to store a state on"
        }
    }
}

proc char::direction {from to} {
    return [expr {$to > $from ? "rise" : "fall"}]
}

# Slots in which a pin moves: number, start, end of the window and edge.
# Each window ends just before the next slot starts.
proc char::moves {levels slots length} {
    set result [list]
    foreach slot $slots k {1 2} {
        set from [lindex $levels [expr {$k - 1}]]
        set to   [lindex $levels $k]
        if {$from == $to} continue
        lappend result $k $slot [expr {$slot + $length - 0.01}] [char::direction $from $to]
    }
    return $result
}

#------------------------------------------------------------------------------
# Delay family: delay, slew and energy tables, pin capacitance, leakage
#------------------------------------------------------------------------------

proc char::delay_family {name cell corner netlist rundir} {
    variable slews
    variable loads
    variable lead
    variable idle_load
    variable capacitance_slew

    set vdd    [dict get $corner vdd]
    set half   [expr {$vdd / 2.0}]
    set length [expr {[lindex $slews end] / 0.6 + [dict get $corner settle]}]
    set slots  [list $lead [expr {$lead + $length}]]
    set stop   [expr {$lead + 2 * $length}]
    set ports  [deck::ports $netlist $name]

    if {[char::combinational $cell]} {
        set arcs    [char::comb_arcs $cell]
        set idle    [char::comb_idle $cell]
        set leakage [char::comb_leakage $cell]
    } else {
        set arcs    [dict get $cell arcs]
        set idle    [dict get $cell idle]
        set leakage [dict get $cell leakage]
    }
    char::check_nets $cell $netlist

    # copies
    set lines  [deck::header "$name [dict get $corner name] delay family" $corner $netlist]
    set copies [list]
    set id 0
    foreach arc $arcs {
        set out [dict get $arc to]
        foreach copy [dict get $arc copies] {
            foreach slew $slews i [char::indices $slews] {
                foreach load $loads j [char::indices $loads] {
                    incr id
                    lappend copies [dict create id $id kind arc arc $arc copy $copy \
                        i $i j $j slew $slew load $load outs [list $out [dict get $copy out]]]
                }
            }
        }
    }
    dict for {pin copy} $idle {
        foreach slew $slews i [char::indices $slews] {
            incr id
            lappend copies [dict create id $id kind idle pin $pin copy $copy \
                i $i slew $slew load $idle_load outs [dict get $copy outs]]
        }
    }
    foreach state $leakage {
        incr id
        lappend copies [dict create id $id kind leakage copy $state load $idle_load outs {}]
    }

    # netlist and measures
    foreach entry $copies {
        set id   [dict get $entry id]
        set copy [dict get $entry copy]
        set loadmap [char::loads $cell [dict get $entry load]]
        if {[dict get $entry kind] eq "leakage"} {
            lappend lines {*}[deck::copy $id $name $ports [dict get $copy pins] $loadmap $vdd]
            lappend lines {*}[char::start $id $cell $copy [dict get $copy pins] $vdd]
            lappend lines ".meas tran l_${id}_0 find i(vp_$id) at=[expr {$stop - 0.01}]n"
            continue
        }
        set drive [char::drive [dict get $copy pins] [dict get $entry slew] $slots $vdd]
        lappend lines {*}[deck::copy $id $name $ports $drive $loadmap $vdd]
        lappend lines {*}[char::start $id $cell $copy [char::initial [dict get $copy pins]] $vdd]
        lassign [char::related [dict get $copy pins]] pin levels
        set in [string tolower "n_${id}_$pin"]
        foreach {k slot end edge} [char::moves $levels $slots $length] {
            lappend lines ".meas tran q_${id}_$k integ i(v_${id}_[string tolower $pin]) from=${slot}n to=${end}n"
            lappend lines ".meas tran e_${id}_$k integ i(vp_$id) from=${slot}n to=${end}n"
            lappend lines ".meas tran l_${id}_$k find i(vp_$id) at=${end}n"
            foreach {out outlevels} [dict get $entry outs] {
                set node [string tolower "n_${id}_$out"]
                set was [lindex $outlevels [expr {$k - 1}]]
                set now [lindex $outlevels $k]
                lappend lines ".meas tran v_${id}_$k find v($node) at=${end}n"
                if {$was == $now} continue
                set dir [char::direction $was $now]
                set low  [expr {0.2 * $vdd}]
                set high [expr {0.8 * $vdd}]
                lassign [expr {$dir eq "rise" ? [list $low $high] : [list $high $low]}] first second
                lappend lines ".meas tran d_${id}_$k trig v($in) val=$half td=${slot}n $edge=1 targ v($node) val=$half td=${slot}n $dir=1"
                lappend lines ".meas tran s_${id}_$k trig v($node) val=$first td=${slot}n $dir=1 targ v($node) val=$second td=${slot}n $dir=1"
            }
        }
    }
    set deck [file join $rundir delay.sp]
    deck::write $deck $lines

    # one transient
    set sim [ngspice::open $deck]
    set measures [ngspice::tran sim 50p ${stop}n]
    set transients [dict get $sim transients]
    set cpu [ngspice::close sim]

    # tables
    set result [dict create cell $name family delay transients $transients cpu $cpu]
    set points [dict create]
    set energy_in [dict create]
    set charge [dict create]
    foreach entry $copies {
        set id   [dict get $entry id]
        set copy [dict get $entry copy]
        switch -- [dict get $entry kind] {
            leakage {
                set current [char::measure $measures l_${id}_0]
                dict lappend result leakage [dict get $copy when] \
                    [expr {-$current * $vdd * 1e9}]
                continue
            }
        }
        lassign [char::related [dict get $copy pins]] pin levels
        foreach {k slot end edge} [char::moves $levels $slots $length] {
            set window [expr {($end - $slot) * 1e-9}]
            set supply [expr {-[char::measure $measures e_${id}_$k] * $vdd}]
            set static [expr {-[char::measure $measures l_${id}_$k] * $vdd * $window}]
            set energy [expr {$supply - $static}]
            foreach {out outlevels} [dict get $entry outs] {
                set now [lindex $outlevels $k]
                set level [char::measure $measures v_${id}_$k]
                if {abs($level - [char::level $now $vdd]) > 0.01 * $vdd} {
                    error "$name [dict get $corner name]: $out at [format %.3f $level] V, not settled at ${end} ns; lengthen the slot"
                }
                set was [lindex $outlevels [expr {$k - 1}]]
                if {$was != $now && [char::direction $was $now] eq "rise"} {
                    set energy [expr {$energy - [dict get $entry load] * 1e-12 * $vdd * $vdd}]
                }
            }
            set pj [expr {$energy * 1e12}]
            if {[dict get $entry kind] eq "idle"} {
                dict set energy_in $pin $edge [dict get $entry i] $pj
                if {[dict get $entry i] == $capacitance_slew} {
                    set q [char::measure $measures q_${id}_$k]
                    dict set charge $pin $edge [expr {abs($q) / $vdd * 1e12}]
                }
                continue
            }
            set arc [dict get $entry arc]
            foreach {out outlevels} [dict get $entry outs] {
                set was [lindex $outlevels [expr {$k - 1}]]
                set now [lindex $outlevels $k]
                if {$was == $now} continue
                set dir [char::direction $was $now]
                set key [list [dict get $arc from] [dict get $arc to] $dir [dict get $entry i] [dict get $entry j]]
                dict lappend points $key [dict create \
                    delay  [expr {[char::measure $measures d_${id}_$k] * 1e9}] \
                    slew   [expr {[char::measure $measures s_${id}_$k] * 1e9}] \
                    energy $pj \
                    charge [expr {abs([char::measure $measures q_${id}_$k]) / $vdd * 1e12}]]
            }
        }
    }

    # slowest side state at each point
    set tables [list]
    foreach arc $arcs {
        set from [dict get $arc from]
        set to   [dict get $arc to]
        set entry [dict create from $from to $to type [dict get $arc type] sense [dict get $arc sense]]
        foreach dir {rise fall} {
            foreach quantity {delay slew energy} {
                set rows [list]
                foreach i [char::indices $slews] {
                    set row [list]
                    foreach j [char::indices $loads] {
                        set key [list $from $to $dir $i $j]
                        if {![dict exists $points $key]} {
                            error "$name [dict get $corner name]: no $dir of $to from $from at point $i $j"
                        }
                        lappend row [dict get [char::slowest [dict get $points $key]] $quantity]
                    }
                    lappend rows $row
                }
                dict set entry $dir $quantity $rows
            }
            # capacitance of the related pin where it has no idle state
            set key [list $from $to $dir $capacitance_slew 0]
            dict set entry charge $dir [dict get [char::slowest [dict get $points $key]] charge]
        }
        lappend tables $entry
    }
    dict set result arcs $tables

    # pin capacitance and input energy
    foreach pin [dict get $cell inputs] {
        if {[dict exists $charge $pin]} {
            dict set result capacitance $pin [dict get $charge $pin]
            foreach dir {rise fall} {
                set row [list]
                foreach i [char::indices $slews] {
                    lappend row [dict get $energy_in $pin $dir $i]
                }
                dict set result idle_energy $pin $dir $row
            }
            continue
        }
        set found 0
        foreach entry $tables {
            if {[dict get $entry from] eq $pin} {
                dict set result capacitance $pin [dict get $entry charge]
                set found 1
                break
            }
        }
        if {!$found} {
            error "$name: no capacitance for $pin"
        }
    }
    return $result
}

proc char::measure {measures name} {
    if {![dict exists $measures $name]} {
        error "measure $name gave no result"
    }
    set value [dict get $measures $name]
    if {![string is double -strict $value]} {
        error "measure $name gave \"$value\", which is no number"
    }
    return $value
}

# the side state with the largest delay; the first of equals
proc char::slowest {candidates} {
    if {[llength $candidates] == 0} {
        error "no side state to choose from"
    }
    set best [lindex $candidates 0]
    foreach candidate [lrange $candidates 1 end] {
        if {[dict get $candidate delay] > [dict get $best delay]} {
            set best $candidate
        }
    }
    return $best
}

#------------------------------------------------------------------------------
# Constraint family: setup and hold by seeded secant search
#------------------------------------------------------------------------------

# Criterion of one point; larger x is the safe side. Setup: the delay to Q
# (from D in a latch, from CLK in a flip-flop) may grow by 10% over its
# value for a distant D. Hold of a latch: the stored output may move by at
# most 10% of the supply. Hold of a flip-flop: CLK to Q may grow by 10%,
# and the captured Q may then move by at most 10% of the supply.
proc char::criterion {entry measures vdd} {
    set id   [dict get $entry id]
    set want [dict get $entry want]
    set kind [dict get $entry kind]
    if {$kind in {capture pre_edge}} {
        return [char::prediction_criterion $entry $measures $vdd]
    }
    set final [char::measure $measures f_$id]
    if {abs($final - [char::level $want $vdd]) > 0.5 * $vdd || ![dict exists $measures m_$id]} {
        return fail
    }
    set value [dict get $measures m_$id]
    if {$kind eq "setup"} {
        return [expr {$value / [dict get $entry reference] - 1.10}]
    }
    if {![dict exists $entry extreme]} {
        return [expr {abs($value - [char::level $want $vdd]) / $vdd - 0.10}]
    }
    if {![dict exists $measures g_$id]} {
        return fail
    }
    set pushout [expr {$value / [dict get $entry reference] - 1.10}]
    set moved   [expr {abs([dict get $measures g_$id] - [char::level $want $vdd]) / $vdd - 0.10}]
    return [expr {max($pushout, $moved)}]
}

# Capture and pre_edge are levels at the falling edge of CLK, which flip
# within a picosecond, so a failing point gives no slope and is bisected.
# pre_edge also needs the capture, because a D that the master misses
# leaves ERR_PRE low as well.
proc char::prediction_criterion {entry measures vdd} {
    set id [dict get $entry id]
    set captured [expr {abs([char::measure $measures a_$id] - [char::level [dict get $entry want] $vdd]) / $vdd - 0.5}]
    if {$captured > 0} {
        return fail
    }
    if {[dict get $entry kind] eq "capture"} {
        return $captured
    }
    set flag [expr {[char::measure $measures e_$id] / $vdd - 0.5}]
    if {$flag > 0} {
        return fail
    }
    return $flag
}

# CLK to ERR_PRE with D at its setup. The master takes that D and the
# shadow misses it, so ERR_PRE must stand high at the falling edge.
proc char::err_delay {entry measures vdd} {
    set id  [dict get $entry id]
    set dir [dict get $entry dir]
    if {abs([char::measure $measures a_$id] - [char::level [dict get $entry want] $vdd]) > 0.5 * $vdd} {
        error "a $dir of D at its setup is not captured"
    }
    if {[char::measure $measures e_$id] < 0.5 * $vdd} {
        error "ERR_PRE is low at the falling edge of CLK after a $dir of D at its setup, so a prediction has no delay"
    }
    return [expr {[char::measure $measures c_$id] * 1e9}]
}

# Cell attributes from the figures of each D edge: capture and t_dly of a
# rising and a falling D, and the later CLK to ERR_PRE of the two (ns).
proc char::prediction_figures {figures} {
    foreach name {capture pre_edge clk_to_err_pre} {
        foreach dir {rise fall} {
            if {![dict exists $figures $name $dir]} {
                error "no $name figure of a $dir of D"
            }
            if {![string is double -strict [dict get $figures $name $dir]]} {
                error "$name figure of a $dir of D is no number"
            }
        }
    }
    set result [dict create]
    foreach dir {rise fall} {
        set capture [dict get $figures capture $dir]
        set window  [expr {[dict get $figures pre_edge $dir] - $capture}]
        if {$window <= 0} {
            error "pre_edge of a $dir of D is not earlier than its capture"
        }
        dict set result capture_$dir $capture
        dict set result t_dly_$dir $window
    }
    dict set result clk_to_err_pre [expr {max([dict get $figures clk_to_err_pre rise],
                                               [dict get $figures clk_to_err_pre fall])}]
    return $result
}

proc char::position {values value} {
    foreach candidate $values i [char::indices $values] {
        if {abs($candidate - $value) <= 1e-9 * abs($value)} {
            return $i
        }
    }
    error "$value is not on the grid $values"
}

# A flip-flop's clock runs one cycle first: cycle holds the middles of its
# rising and falling edge.
proc char::clock_wave {active clock fall slew vdd {cycle {}}} {
    set full [expr {$slew / 0.6}]
    set idle [char::level $active $vdd]
    set busy [char::level [expr {1 - $active}] $vdd]
    set wave [list 0 $idle]
    foreach {rise drop} $cycle {
        lappend wave {*}[deck::edge [expr {$rise - $full / 2}] $slew $idle $busy] \
                     {*}[deck::edge [expr {$drop - $full / 2}] $slew $busy $idle]
    }
    lappend wave {*}[deck::edge [expr {$clock - $full / 2}] $slew $idle $busy]
    if {$fall ne ""} {
        lappend wave {*}[deck::edge [expr {$fall - $full / 2}] $slew $busy $idle]
    }
    return $wave
}

# One setup or hold copy: deck lines and its search entry
proc char::constraint_copy {id name cell ports loads kind dir clock_slew data_slew times vdd constraint} {
    set pin     [dict get $constraint pin]
    set related [dict get $constraint related]
    set out     [dict get $constraint out]
    set active  [expr {[dict get $constraint edge] eq "fall" ? 1 : 0}]
    set half    [expr {$vdd / 2.0}]
    set clock   [dict get $times clock]
    set stop    [dict get $times stop]
    set old     [expr {$dir eq "rise" ? 0 : 1}]
    set new     [expr {1 - $old}]
    set want    [expr {$kind eq "setup" ? $new : $old}]
    set node    [string tolower "n_${id}_$out"]
    set data    [string tolower "n_${id}_$pin"]
    set flipflop [dict exists $cell ff]
    set cycle   [expr {$flipflop ? [char::cycle $times] : {}}]
    set back    [expr {$flipflop && $kind eq "hold" ? [dict get $times back] : ""}]
    set drive   [dict create $related [char::clock_wave $active $clock "" $clock_slew $vdd $cycle] \
                    $pin [char::data_wave $kind $old $new $clock $data_slew $search::reach $vdd $back]]
    set entry   [dict create id $id pin $pin related $related kind $kind dir $dir \
                    want $want old $old new $new slew $data_slew back $back]
    if {$flipflop} {
        dict set entry clockwave [dict get $drive $related]
    }

    # The first cycle of a flip-flop captures the level that Q leaves at
    # the measured edge, so a hold copy starts at the new level.
    set lines [deck::copy $id $name $ports $drive $loads $vdd]
    if {$flipflop} {
        set first [expr {$kind eq "setup" ? $old : $new}]
        lappend lines {*}[char::start $id $cell [dict create store [list $first $first]] \
                              [dict create $pin $first $related $active] $vdd]
    }
    lappend lines ".meas tran f_$id find v($node) at=[expr {$stop - 0.01}]n"
    if {!$flipflop} {
        if {$kind eq "setup"} {
            set edge [char::direction $old $new]
            lappend lines ".meas tran m_$id trig v($data) val=$half $edge=1 targ v($node) val=$half $edge=1"
        } else {
            set extreme [expr {$old ? "min" : "max"}]
            lappend lines ".meas tran m_$id $extreme v($node) from=${clock}n to=[expr {$stop - 0.01}]n"
        }
        return [list $lines $entry]
    }

    # Q of a flip-flop moves at the edge: toward the new D for setup, and
    # back to the old one for hold.
    set trigger [string tolower "n_${id}_$related"]
    set edge    [expr {$active ? "fall" : "rise"}]
    set moving  [expr {$kind eq "setup" ? [char::direction $old $new] : [char::direction $new $old]}]
    set after   [dict get $times after]
    lappend lines ".meas tran m_$id trig v($trigger) val=$half td=${after}n $edge=1\
                               targ v($node) val=$half td=${after}n $moving=1"
    if {$kind eq "hold"} {
        set near [expr {($want ? 0.98 : 0.02) * $vdd}]
        lappend lines ".meas tran r_$id when v($node)=$near td=${after}n $moving=1"
        dict set entry extreme [expr {$want ? "min" : "max"}]
        dict set entry node $node
    }
    return [list $lines $entry]
}

# One prediction copy at the lookup point: CLK rises and falls, and Q and
# the flag are read at the falling edge.
proc char::prediction_copy {id name cell ports loads kind dir times vdd} {
    variable lookup_slew
    set prediction [dict get $cell prediction]
    set pin     [dict get $prediction pin]
    set related [dict get $prediction related]
    set half    [expr {$vdd / 2.0}]
    set fall    [dict get $times fall]
    set old     [expr {$dir eq "rise" ? 0 : 1}]
    set new     [expr {1 - $old}]
    set node    [string tolower "n_${id}_[dict get $prediction out]"]
    set flag    ""
    if {[dict exists $prediction flag]} {
        set flag [string tolower "n_${id}_[dict get $prediction flag]"]
    } elseif {$kind ne "capture"} {
        error "$name has no flag output for a $kind copy"
    }
    set trigger [string tolower "n_${id}_$related"]
    set after   [dict get $times after]
    set drive   [dict create \
                    $related [char::clock_wave 0 [dict get $times clock] $fall $lookup_slew $vdd \
                                  [char::cycle $times]] \
                    $pin [char::data_wave setup $old $new [dict get $times clock] $lookup_slew $search::reach $vdd]]

    set lines [deck::copy $id $name $ports $drive $loads $vdd]
    lappend lines {*}[char::start $id $cell [dict create store [list $old $old]] \
                          [dict create $pin $old $related 0] $vdd]
    lappend lines ".meas tran a_$id find v($node) at=${fall}n"
    if {$flag ne ""} {
        lappend lines ".meas tran e_$id find v($flag) at=${fall}n"
    }
    if {$kind eq "clk_to_err_pre"} {
        lappend lines ".meas tran c_$id trig v($trigger) val=$half td=${after}n rise=1\
                                   targ v($flag) val=$half td=${after}n rise=1"
    }
    set entry [dict create id $id pin $pin related $related kind $kind dir $dir \
                   want $new old $old new $new slew $lookup_slew back {} \
                   clockwave [dict get $drive $related]]
    return [list $lines $entry]
}

# One transient of every copy. The settled Q of a flip-flop hold copy is
# read afterwards, from the time at which this run's Q came within 2% of
# its rail, where it must not move back by more than 10%.
proc char::transient {simvar searches stop} {
    upvar 1 $simvar sim
    set measures [ngspice::tran sim 50p ${stop}n 1]
    set end [expr {$stop - 0.01}]
    set commands [list]
    foreach entry $searches {
        if {![dict exists $entry extreme]} continue
        set id [dict get $entry id]
        if {![dict exists $measures r_$id] || [dict get $measures r_$id] * 1e9 >= $end} continue
        lappend commands "meas tran g_$id [dict get $entry extreme] v([dict get $entry node])\
                          from=[dict get $measures r_$id] to=${end}n"
    }
    if {[llength $commands] > 0} {
        set measures [dict merge $measures [ngspice::measure sim [join $commands \n]]]
    }
    return $measures
}

proc char::alter {entry pin wave} {
    return "alter @v_[dict get $entry id]_[string tolower $pin]\[pwl\] = \[ [char::alter_points $wave] \]"
}

proc char::alter_data {entry x times vdd} {
    set wave [char::data_wave [dict get $entry kind] [dict get $entry old] [dict get $entry new] \
                  [dict get $times clock] [dict get $entry slew] $x $vdd [dict get $entry back]]
    return [char::alter $entry [dict get $entry pin] $wave]
}

# Sources of a flip-flop copy held at their starting level, or given back
# their edges, with the same points either way.
proc char::still {entry times vdd} {
    set commands [list]
    set data [char::data_wave [dict get $entry kind] [dict get $entry old] [dict get $entry new] \
                  [dict get $times clock] [dict get $entry slew] $search::reach $vdd [dict get $entry back]]
    foreach {pin wave} [list [dict get $entry related] [dict get $entry clockwave] [dict get $entry pin] $data] {
        set flat [list]
        foreach {time level} $wave {
            lappend flat $time [lindex $wave 1]
        }
        lappend commands [char::alter $entry $pin $flat]
    }
    return $commands
}

proc char::release {entry x times vdd} {
    return [list [char::alter $entry [dict get $entry related] [dict get $entry clockwave]] \
                 [char::alter_data $entry $x $times $vdd]]
}

# Clock edges of a constraint deck: the slowest data ramp fits between a
# distant D and the rising edge, and again before the falling edge (ns).
# With cycle set, a flip-flop's clock first rises at warm and falls at
# cool, and a hold copy's D goes back to its old level in the middle of
# that high phase. Measures start after the cycle.
proc char::constraint_times {corner {cycle 0}} {
    variable clock_slews
    variable data_slews
    variable lead
    variable cycle_high
    set reach $search::reach
    set ramp  [expr {max([lindex $clock_slews end], [lindex $data_slews end]) / 0.6}]
    set times [dict create after 0]
    set start 0.0
    if {$cycle} {
        set warm  [expr {$lead + $ramp / 2}]
        set cool  [expr {$warm + $cycle_high}]
        set start [expr {$cool + $ramp / 2}]
        dict set times warm  $warm
        dict set times cool  $cool
        dict set times back  [expr {$warm + $cycle_high / 2}]
        dict set times after $start
    }
    set clock [expr {$start + $reach + $ramp + 0.1}]
    set fall  [expr {$clock + $reach + $ramp}]
    set stop  [expr {$fall + [dict get $corner hold_settle]}]
    dict set times clock $clock
    dict set times fall  $fall
    dict set times stop  $stop
    return $times
}

# Edges of a bench's clock: one cycle whose rising edge is centred at
# warm, then the measured rising edge gap after its fall (ns)
proc char::bench_edges {warm gap} {
    variable cycle_high
    set cool [expr {$warm + $cycle_high}]
    return [dict create warm $warm cool $cool edge [expr {$cool + $gap}]]
}

# middles of the first cycle's edges, from constraint times or bench
# edges; none without a cycle
proc char::cycle {times} {
    if {![dict exists $times warm]} {
        return [list]
    }
    return [list [dict get $times warm] [dict get $times cool]]
}

proc char::constraint_family {name cell corner netlist rundir} {
    variable clock_slews
    variable data_slews
    variable constraint_load
    variable lookup_slew

    set vdd   [dict get $corner vdd]
    set times [char::constraint_times $corner [dict exists $cell ff]]
    set stop  [dict get $times stop]
    set ports [deck::ports $netlist $name]
    set loads [char::loads $cell $constraint_load]
    char::check_nets $cell $netlist

    # A flip-flop's constraint deck skips devices whose terminals did not
    # move (bypass), which saved about a fifth of its CPU time. The delay
    # family does not, because a bypassed device's current may be off by
    # as much as the cell's whole leakage.
    set options [expr {[dict exists $cell ff] ? "bypass=1" : ""}]
    set lines   [deck::header "$name [dict get $corner name] constraint family" $corner $netlist $options]
    set searches  [list]
    set followers [list]
    set id 0
    foreach constraint [dict get $cell constraints] {
        foreach kind {setup hold} {
            foreach dir {rise fall} {
                foreach clock_slew $clock_slews ci [char::indices $clock_slews] {
                    foreach data_slew $data_slews di [char::indices $data_slews] {
                        incr id
                        lassign [char::constraint_copy $id $name $cell $ports $loads $kind $dir \
                                     $clock_slew $data_slew $times $vdd $constraint] copy entry
                        lappend lines {*}$copy
                        lappend searches [dict merge $entry [dict create ci $ci di $di]]
                    }
                }
            }
        }
    }

    # Prediction figures at the lookup point. A CLK to ERR_PRE copy takes
    # its D arrival from the setup search of its edge, in the transient
    # after that search ends.
    if {[dict exists $cell prediction]} {
        set ci [char::position $clock_slews $lookup_slew]
        set di [char::position $data_slews $lookup_slew]
        foreach kind {capture pre_edge clk_to_err_pre} {
            foreach dir {rise fall} {
                incr id
                lassign [char::prediction_copy $id $name $cell $ports $loads $kind $dir $times $vdd] copy entry
                lappend lines {*}$copy
                if {$kind eq "clk_to_err_pre"} {
                    lappend followers [dict merge $entry [dict create ci $ci di $di]]
                } else {
                    lappend searches $entry
                }
            }
        }
    }
    set deck [file join $rundir constraint.sp]
    deck::write $deck $lines

    set sim [ngspice::open $deck]
    set searches [char::start_searches sim $searches $stop $vdd]
    lassign [char::run_searches sim $searches $followers $times $stop $vdd [dict exists $cell ff]] \
        searches followers
    set transients [dict get $sim transients]
    set cpu [ngspice::close sim]

    set result  [dict create cell $name family constraint transients $transients cpu $cpu]
    set figures [dict create]
    foreach entry $searches {
        set value [search::result [dict get $entry search]]
        if {[dict get $entry kind] in {capture pre_edge}} {
            dict set figures [dict get $entry kind] [dict get $entry dir] $value
            continue
        }
        set key [list [dict get $entry pin] [dict get $entry related] [dict get $entry kind] [dict get $entry dir]]
        dict set result constraints $key [dict get $entry ci] [dict get $entry di] $value
    }
    foreach entry $followers {
        dict set figures clk_to_err_pre [dict get $entry dir] [dict get $entry value]
    }
    if {[dict exists $cell prediction]} {
        dict set result prediction $figures
        dict set result attributes [char::prediction_figures $figures]
    }
    return $result
}

# Every copy passes first with a distant D, which gives setup the delay
# that it may grow from, and each search starts from that point.
proc char::start_searches {simvar searches stop vdd} {
    upvar 1 $simvar sim
    set measures [char::transient sim $searches $stop]
    set next [list]
    foreach entry $searches {
        set id [dict get $entry id]
        if {[dict get $entry kind] eq "setup" || [dict exists $entry extreme]} {
            dict set entry reference [char::measure $measures m_$id]
        }
        set f [char::criterion $entry $measures $vdd]
        dict set entry search [search::start 0.0 $f]
        lappend next $entry
    }
    return $next
}

# Every open search steps in one transient until all have ended. With
# quiet set, a flip-flop copy is held still once its search has ended, and
# a CLK to ERR_PRE copy until its D arrival is known, so that its edges no
# longer shorten the time steps of the copies still searching.
proc char::run_searches {simvar searches followers times stop vdd quiet} {
    upvar 1 $simvar sim
    while {1} {
        set commands [list]
        set still    [list]
        set next     [list]
        foreach entry $searches {
            set search [dict get $entry search]
            if {![search::done $search]} {
                lappend commands [char::alter_data $entry [dict get $search x] $times $vdd]
            } elseif {$quiet && ![dict exists $entry still]} {
                lappend still {*}[char::still $entry $times $vdd]
                dict set entry still 1
            }
            lappend next $entry
        }
        set searches $next
        set next [list]
        foreach entry $followers {
            if {![dict exists $entry x]} {
                set search [char::source_search $searches $entry]
                if {[search::done $search]} {
                    dict set entry x [search::result $search]
                    lappend commands {*}[char::release $entry [dict get $entry x] $times $vdd]
                } elseif {![dict exists $entry still]} {
                    lappend still {*}[char::still $entry $times $vdd]
                    dict set entry still 1
                }
            }
            lappend next $entry
        }
        set followers $next
        if {[llength $commands] == 0} break
        ngspice::errors [ngspice::command sim [join [concat $commands $still] \n]]
        set measures [char::transient sim $searches $stop]
        set next [list]
        foreach entry $searches {
            set search [dict get $entry search]
            if {![search::done $search]} {
                set f [char::criterion $entry $measures $vdd]
                dict set entry search [search::step $search $f]
            }
            lappend next $entry
        }
        set searches $next
        set next [list]
        foreach entry $followers {
            if {[dict exists $entry x] && ![dict exists $entry value]} {
                dict set entry value [char::err_delay $entry $measures $vdd]
            }
            lappend next $entry
        }
        set followers $next
    }
    return [list $searches $followers]
}

# the setup search that a CLK to ERR_PRE copy takes its D arrival from
proc char::source_search {searches follower} {
    foreach entry $searches {
        if {[dict get $entry kind] eq "setup"
                && [dict get $entry pin] eq [dict get $follower pin]
                && [dict get $entry related] eq [dict get $follower related]
                && [dict get $entry dir] eq [dict get $follower dir]
                && [dict get $entry ci] == [dict get $follower ci]
                && [dict get $entry di] == [dict get $follower di]} {
            return [dict get $entry search]
        }
    }
    error "no setup search of a [dict get $follower dir] of [dict get $follower pin] at the lookup point"
}

# Data input for a search: the change's 50% point lies x before the clock
# edge, or x after it for hold. With back set, D starts at the new level
# and goes to the old one with its middle at back.
proc char::data_wave {kind old new clock slew x vdd {back ""}} {
    set full   [expr {$slew / 0.6}]
    set middle [expr {$kind eq "hold" ? $clock + $x : $clock - $x}]
    set was    [char::level $old $vdd]
    set now    [char::level $new $vdd]
    if {$back eq ""} {
        return [list 0 $was {*}[deck::edge [expr {$middle - $full / 2}] $slew $was $now]]
    }
    return [list 0 $now {*}[deck::edge [expr {$back - $full / 2}] $slew $now $was] \
                        {*}[deck::edge [expr {$middle - $full / 2}] $slew $was $now]]
}

proc char::alter_points {points} {
    set words [list]
    foreach {time level} $points {
        lappend words [format %.6ge-9 $time] [format %.6g $level]
    }
    return [join $words " "]
}

#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

proc char::main {argv} {
    if {[llength $argv] != 5} {
        error "usage: char.tcl CELL CORNER FAMILY NETLIST RESULT"
    }
    lassign $argv name cornername family netlist output
    set corner [char::corner $cornername]
    set cell   [char::load_cell $name]
    set rundir $output.run
    file delete -force $rundir
    file mkdir $rundir
    switch -- $family {
        delay      { set result [char::delay_family $name $cell $corner $netlist $rundir] }
        constraint { set result [char::constraint_family $name $cell $corner $netlist $rundir] }
        default    { error "unknown arc family $family" }
    }
    dict set result corner $cornername
    dict set result cpu [expr {[dict get $result cpu] + [ngspice::cpu [pid]]}]
    deliver $output $result\n
    puts "$name $cornername $family: [dict get $result transients] transients,\
          [format %.1f [dict get $result cpu]] CPU-s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        ngspice::stop
        puts stderr "char: $message"
        exit 1
    }
}
