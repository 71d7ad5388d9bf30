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
    set nets   [deck::nets $netlist]

    if {[char::combinational $cell]} {
        set arcs    [char::comb_arcs $cell]
        set idle    [char::comb_idle $cell]
        set leakage [char::comb_leakage $cell]
    } else {
        set arcs    [dict get $cell arcs]
        set idle    [dict get $cell idle]
        set leakage [dict get $cell leakage]
    }
    dict for {state levels} [expr {[dict exists $cell store] ? [dict get $cell store] : {}}] {
        foreach net [dict keys $levels] {
            if {![dict exists $nets [string tolower $net]]} {
                error "$netlist has no net $net to store a state on"
            }
        }
    }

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
        set loadmap [dict create]
        foreach out [dict get $cell outputs] {
            dict set loadmap $out [dict get $entry load]
        }
        if {[dict get $entry kind] eq "leakage"} {
            lappend lines {*}[deck::copy $id $name $ports [dict get $copy pins] $loadmap $vdd]
            lappend lines {*}[deck::store $id [char::store $cell $copy] $vdd]
            lappend lines ".meas tran l_${id}_0 find i(vp_$id) at=[expr {$stop - 0.01}]n"
            continue
        }
        set drive [char::drive [dict get $copy pins] [dict get $entry slew] $slots $vdd]
        lappend lines {*}[deck::copy $id $name $ports $drive $loadmap $vdd]
        lappend lines {*}[deck::store $id [char::store $cell $copy] $vdd]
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
    return [dict get $measures $name]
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

# Criterion of one point; larger x is the safe side. Setup: the D to Q
# delay may grow by 10% over its value for a distant D. Hold: the stored
# output may move by at most 10% of the supply.
proc char::criterion {entry measures vdd} {
    set id   [dict get $entry id]
    set want [dict get $entry want]
    set final [char::measure $measures f_$id]
    if {abs($final - [char::level $want $vdd]) > 0.5 * $vdd || ![dict exists $measures m_$id]} {
        return fail
    }
    set value [dict get $measures m_$id]
    if {[dict get $entry kind] eq "setup"} {
        return [expr {$value / [dict get $entry reference] - 1.10}]
    }
    return [expr {abs($value - [char::level $want $vdd]) / $vdd - 0.10}]
}

proc char::constraint_family {name cell corner netlist rundir} {
    variable clock_slews
    variable data_slews
    variable constraint_load

    set vdd   [dict get $corner vdd]
    set half  [expr {$vdd / 2.0}]
    set reach $search::reach
    set ramp  [expr {[lindex $data_slews end] / 0.6}]
    set clock [expr {$reach + $ramp + 0.1}]
    set stop  [expr {$clock + $reach + $ramp + [dict get $corner hold_settle]}]
    set ports [deck::ports $netlist $name]

    set lines    [deck::header "$name [dict get $corner name] constraint family" $corner $netlist]
    set searches [list]
    set id 0
    foreach constraint [dict get $cell constraints] {
        set pin     [dict get $constraint pin]
        set related [dict get $constraint related]
        set out     [dict get $constraint out]
        set active  [expr {[dict get $constraint edge] eq "fall" ? 1 : 0}]
        foreach kind {setup hold} {
            foreach dir {rise fall} {
                set old [expr {$dir eq "rise" ? 0 : 1}]
                set new [expr {1 - $old}]
                foreach clock_slew $clock_slews ci [char::indices $clock_slews] {
                    foreach data_slew $data_slews di [char::indices $data_slews] {
                        incr id
                        set full [expr {$clock_slew / 0.6}]
                        set clockwave [list 0 [char::level $active $vdd] \
                            {*}[deck::edge [expr {$clock - $full / 2}] $clock_slew \
                                   [char::level $active $vdd] [char::level [expr {1 - $active}] $vdd]]]
                        set want [expr {$kind eq "setup" ? $new : $old}]
                        set node [string tolower "n_${id}_$out"]
                        set data [string tolower "n_${id}_$pin"]
                        set drive [dict create $related $clockwave \
                            $pin [char::data_wave $kind $old $new $clock $data_slew $reach $vdd]]
                        lappend lines {*}[deck::copy $id $name $ports $drive \
                                              [dict create $out $constraint_load] $vdd]
                        lappend lines ".meas tran f_$id find v($node) at=[expr {$stop - 0.01}]n"
                        if {$kind eq "setup"} {
                            set edge [char::direction $old $new]
                            lappend lines ".meas tran m_$id trig v($data) val=$half $edge=1 targ v($node) val=$half $edge=1"
                        } else {
                            set extreme [expr {$old ? "min" : "max"}]
                            lappend lines ".meas tran m_$id $extreme v($node) from=${clock}n to=[expr {$stop - 0.01}]n"
                        }
                        lappend searches [dict create id $id pin $pin related $related \
                            kind $kind dir $dir ci $ci di $di want $want old $old new $new \
                            slew $data_slew]
                    }
                }
            }
        }
    }
    set deck [file join $rundir constraint.sp]
    deck::write $deck $lines

    # Every copy passes first with a distant D, which gives setup the delay
    # that it may grow from; then every open search steps in one transient.
    set sim [ngspice::open $deck]
    set measures [ngspice::tran sim 50p ${stop}n 1]
    set next [list]
    foreach entry $searches {
        set id [dict get $entry id]
        if {[dict get $entry kind] eq "setup"} {
            dict set entry reference [char::measure $measures m_$id]
        }
        set f [char::criterion $entry $measures $vdd]
        dict set entry search [search::start 0.0 $f]
        lappend next $entry
    }
    set searches $next
    while {1} {
        set commands [list]
        foreach entry $searches {
            set search [dict get $entry search]
            if {[search::done $search]} continue
            set wave [char::data_wave [dict get $entry kind] [dict get $entry old] [dict get $entry new] \
                          $clock [dict get $entry slew] [dict get $search x] $vdd]
            lappend commands "alter @v_[dict get $entry id]_[string tolower [dict get $entry pin]]\[pwl\] = \[ [char::alter_points $wave] \]"
        }
        if {[llength $commands] == 0} break
        ngspice::errors [ngspice::command sim [join $commands \n]]
        set measures [ngspice::tran sim 50p ${stop}n 1]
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
    }
    set transients [dict get $sim transients]
    set cpu [ngspice::close sim]

    set result [dict create cell $name family constraint transients $transients cpu $cpu]
    foreach entry $searches {
        set key [list [dict get $entry pin] [dict get $entry related] [dict get $entry kind] [dict get $entry dir]]
        dict set result constraints $key [dict get $entry ci] [dict get $entry di] \
            [search::result [dict get $entry search]]
    }
    return $result
}

# Data input for a search: the change's 50% point lies x before the clock
# edge for setup and x after it for hold.
proc char::data_wave {kind old new clock slew x vdd} {
    set full [expr {$slew / 0.6}]
    set middle [expr {$kind eq "setup" ? $clock - $x : $clock + $x}]
    return [list 0 [char::level $old $vdd] \
        {*}[deck::edge [expr {$middle - $full / 2}] $slew [char::level $old $vdd] [char::level $new $vdd]]]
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
