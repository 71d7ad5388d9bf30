#------------------------------------------------------------------------------
# corners.tcl   Process, supply and temperature of each corner
#------------------------------------------------------------------------------

namespace eval char {
    # settle: time left after the slowest ramp for outputs to reach a rail;
    # hold_settle: the same for the lightly loaded constraint copies (ns)
    variable corners {
        tt_025C_1v80 {section tt vdd 1.80 temp  25 settle 3.0 hold_settle 1.0}
        ss_100C_1v60 {section ss vdd 1.60 temp 100 settle 6.0 hold_settle 2.0}
        ff_n40C_1v95 {section ff vdd 1.95 temp -40 settle 3.0 hold_settle 1.0}
    }

    # table grid (ns, pF)
    variable slews        {0.01 0.05 0.15 0.5 1.5}
    variable loads        {0.0005 0.002 0.006 0.02 0.06}
    variable clock_slews  {0.05 0.5}
    variable data_slews   {0.05 0.5}

    # Load on outputs while constraints are searched, and while inputs
    # toggle with no output change (pF)
    variable constraint_load 0.005
    variable idle_load       0.0005

    # Pin capacitance and input energy come from the 0.05 ns input slew.
    variable capacitance_slew 1

    # High phase of the clock cycle that a flip-flop's constraint copies
    # run before the measured edge, so that the stack nodes of its latch
    # feedbacks start where a running clock leaves them (ns)
    variable cycle_high 1.0

    # point of the Verilog delays and the datasheet figures (ns, pF)
    variable lookup_slew 0.05
    variable lookup_load 0.005
}

proc char::indices {values} {
    set result [list]
    for {set i 0} {$i < [llength $values]} {incr i} {
        lappend result $i
    }
    return $result
}

proc char::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner $name"
    }
    return [dict replace [dict get $corners $name] name $name]
}
