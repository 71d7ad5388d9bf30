#------------------------------------------------------------------------------
# verilog.tcl   Verilog models from the Liberty file
#------------------------------------------------------------------------------

foreach part {corners files libread} {
    source [file join [file dirname [info script]] $part.tcl]
}

set slew  $char::lookup_slew
set load  $char::lookup_load
set usage "usage: tclsh char/verilog.tcl LIBERTY CELL TEMPLATE OUT"

#------------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------------

proc decimals {value} {
    set text [format %.3f $value]
    if {$text eq "-0.000"} {
        set text 0.000
    }
    return $text
}

proc ns {library value} {
    return [decimals [expr {$value * [liberty::scale $library time]}]]
}

# lookup point in the library's units
proc point {library} {
    global slew load
    set time [liberty::scale $library time]
    return [list [expr {$slew / $time}] [expr {$load / [liberty::scale $library capacitance]}]]
}

proc delay {library timing} {
    lassign [point $library] x y
    set rise [liberty::nearest [liberty::table $timing cell_rise] $x $y]
    set fall [liberty::nearest [liberty::table $timing cell_fall] $x $y]
    return "([ns $library $rise], [ns $library $fall])"
}

proc constraint {library timing name} {
    set x [lindex [point $library] 0]
    return [ns $library [liberty::nearest [liberty::table $timing $name] $x $x]]
}

#------------------------------------------------------------------------------
# Specify block
#------------------------------------------------------------------------------

# Data pin and output polarity of an edge arc, from the latch or ff group
proc storage {cell pin} {
    set groups [concat [liberty::groups $cell latch] [liberty::groups $cell ff]]
    if {[llength $groups] == 0} {
        error "[liberty::describe $cell] has an edge arc but no latch or ff group"
    }
    set group [lindex $groups 0]
    if {[dict get $group type] eq "latch"} {
        set data [liberty::attribute $group data_in]
    } else {
        set data [liberty::attribute $group next_state]
    }
    set data [string trim $data "() "]
    if {$data ni [liberty::pins $cell]} {
        error "data input '$data' of [liberty::describe $group] is not a single pin of the cell"
    }

    lassign [dict get $group args] state inverted
    set function [string trim [liberty::attribute [liberty::pin $cell $pin] function] "() "]
    if {$function eq $state} {
        return [list $data +:]
    }
    if {$function eq $inverted} {
        return [list $data -:]
    }
    error "function '$function' of pin $pin is neither $state nor $inverted"
}

proc specify {library cell} {
    set lines {}
    foreach pin [liberty::pins $cell] {
        foreach arc [liberty::timings [liberty::pin $cell $pin]] {
            set related [dict get $arc related_pin]
            set timing  [dict get $arc group]
            set type    [dict get $arc timing_type]
            switch -- $type {
                combinational {
                    switch -- [dict get $arc timing_sense] {
                        positive_unate - negative_unate { set path => }
                        non_unate                       { set path *> }
                        default {
                            error "arc $related to $pin: timing_sense must be positive_unate, negative_unate or non_unate, got '[dict get $arc timing_sense]'"
                        }
                    }
                    lappend lines "($related $path $pin) = [delay $library $timing];"
                }
                rising_edge - falling_edge {
                    set edge [expr {$type eq "rising_edge" ? "posedge" : "negedge"}]
                    lassign [storage $cell $pin] data polarity
                    lappend lines "($edge $related => ($pin $polarity $data)) = [delay $library $timing];"
                }
                setup_rising - setup_falling {
                    set edge [expr {$type eq "setup_rising" ? "posedge" : "negedge"}]
                    lappend lines "\$setup(posedge $pin, $edge $related, [constraint $library $timing rise_constraint]);"
                    lappend lines "\$setup(negedge $pin, $edge $related, [constraint $library $timing fall_constraint]);"
                }
                hold_rising - hold_falling {
                    set edge [expr {$type eq "hold_rising" ? "posedge" : "negedge"}]
                    lappend lines "\$hold($edge $related, posedge $pin, [constraint $library $timing rise_constraint]);"
                    lappend lines "\$hold($edge $related, negedge $pin, [constraint $library $timing fall_constraint]);"
                }
                default {
                    error "arc $related to $pin: timing_type '$type' has no Verilog model"
                }
            }
        }
    }

    set block "    specify\n"
    foreach line $lines {
        append block "        $line\n"
    }
    append block "    endspecify"
    return $block
}

#------------------------------------------------------------------------------
# Prediction delays
#------------------------------------------------------------------------------

# Setup of the data pin at the lookup point, by D edge (ns)
proc setups {library cell} {
    set flipflop [liberty::flipflop $cell]
    set clock    [dict get $flipflop clock]
    set data     [dict get $flipflop data]
    set found    {}
    foreach arc [liberty::timings [liberty::pin $cell $data]] {
        if {[dict get $arc related_pin] eq $clock && [dict get $arc timing_type] eq "setup_rising"} {
            lappend found [dict get $arc group]
        }
    }
    if {[llength $found] != 1} {
        error "pin $data of [liberty::describe $cell] has [llength $found] setup_rising groups related to $clock, not one"
    }
    set x [lindex [point $library] 0]
    set result {}
    foreach edge {rise fall} {
        set limit [liberty::nearest [liberty::table [lindex $found 0] ${edge}_constraint] $x $x]
        dict set result $edge [expr {$limit * [liberty::scale $library time]}]
    }
    return $result
}

# Delays of the canary model (ns). When a capture is negative, the master's
# clock is delayed by the borrow, the time from the edge to the later of the
# two captures, and both master data delays grow by it. A D at its edge's
# setup point raises ERR_PRE no sooner than clk_to_err_pre after the edge,
# and exactly then for the edge with the larger setup less capture.
proc prediction {library cell} {
    set attributes [liberty::prediction $library $cell]
    dict with attributes {}
    set setup [setups $library $cell]

    foreach edge {rise fall} {
        set t_dly [set t_dly_$edge]
        if {$t_dly < 0} {
            error "[liberty::describe $cell]: t_dly_$edge is negative ([format %.3f $t_dly] ns),\
                so pre_edge would be later than capture"
        }
    }

    set borrow [expr {max(0.0, -min($capture_rise, $capture_fall))}]
    set lead   [expr {max([dict get $setup rise] - $capture_rise, [dict get $setup fall] - $capture_fall)}]
    set delays [dict create \
        MASTER_RISE  [expr {$capture_rise + $borrow}] \
        MASTER_FALL  [expr {$capture_fall + $borrow}] \
        MASTER_CLOCK $borrow \
        SHADOW_RISE  [expr {$capture_rise + $t_dly_rise}] \
        SHADOW_FALL  [expr {$capture_fall + $t_dly_fall}] \
        COMPARE      [expr {$clk_to_err_pre + $lead - $borrow}]]

    # A margin of 1e-9 ns absorbs the float error of the sums, so that a
    # delay of exactly zero in the Liberty file's decimals is kept.
    dict for {name value} $delays {
        if {$value < -1e-9} {
            error "[liberty::describe $cell]: delay $name of the model is negative ([format %.3f $value] ns)\
                with capture [format %.3f $capture_rise] and [format %.3f $capture_fall],\
                t_dly [format %.3f $t_dly_rise] and [format %.3f $t_dly_fall],\
                setup [format %.3f [dict get $setup rise]] and [format %.3f [dict get $setup fall]] ns\
                for a rising and a falling D, and clk_to_err_pre [format %.3f $clk_to_err_pre] ns"
        }
        dict set delays $name [decimals $value]
    }
    return $delays
}

#------------------------------------------------------------------------------
# Template
#------------------------------------------------------------------------------

proc fill {template path library cell} {
    set name [liberty::name $cell]

    # ports against the Liberty pins
    if {![regexp {module\s+(\w+)\s*\(([^)]*)\)} $template -> module ports]} {
        error "template [shown $path] has no module header"
    }
    set ports [lmap port [split $ports ,] {string trim $port}]
    if {$module ne $name || $ports ne [liberty::pins $cell]} {
        error "template [shown $path] declares $module ([join $ports {, }]), Liberty has $name ([join [liberty::pins $cell] {, }])"
    }

    set marks [regexp -all -line {^[ \t]*@SPECIFY@[ \t]*$} $template]
    if {$marks != 1} {
        error "template [shown $path] needs exactly one line @SPECIFY@, has $marks"
    }

    # prediction delays and user-defined cell attributes
    set defined [liberty::user_attributes $library]
    set delays  {}
    set result  ""
    set start   0
    foreach {span key} [regexp -all -indices -inline {@(\w+)@} $template] {
        set attribute [string range $template {*}$key]
        if {$attribute eq "SPECIFY"} {
            continue
        }
        if {$attribute in {MASTER_RISE MASTER_FALL MASTER_CLOCK SHADOW_RISE SHADOW_FALL COMPARE}} {
            if {[dict size $delays] == 0} {
                set delays [prediction $library $cell]
            }
            set value [dict get $delays $attribute]
        } elseif {$attribute in $defined && [liberty::has $cell $attribute]} {
            set value [liberty::attribute $cell $attribute]
        } else {
            error "template [shown $path]: placeholder @$attribute@ is no user-defined attribute of cell $name"
        }
        append result [string range $template $start [expr {[lindex $span 0] - 1}]]
        append result $value
        set start [expr {[lindex $span 1] + 1}]
    }
    append result [string range $template $start end]

    regexp -indices -line {^[ \t]*@SPECIFY@[ \t]*$} $result line
    set result [string replace $result {*}$line [specify $library $cell]]
    return $result
}

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

proc main {arguments} {
    global usage
    if {[llength $arguments] != 4} {
        error $usage
    }
    lassign $arguments libertyPath name templatePath out

    set library  [liberty::read $libertyPath]
    set cell     [liberty::cell $library $name]
    set template [slurp $templatePath template]
    set body     [fill $template $templatePath $library $cell]

    set header "// Generated by make verilog (char/verilog.tcl) from Liberty library"
    append header " [liberty::name $library] and [shown $templatePath]; do not edit.\n"

    deliver $out $header$body
}

if {[catch {main $argv} message]} {
    puts stderr "verilog.tcl: $message"
    exit 1
}
