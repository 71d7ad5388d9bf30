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

proc ns {library value} {
    set text [format %.3f [expr {$value * [liberty::scale $library time]}]]
    if {$text eq "-0.000"} {
        set text 0.000
    }
    return $text
}

proc delay {library timing} {
    global slew load
    set rise [liberty::nearest [liberty::table $timing cell_rise] $slew $load]
    set fall [liberty::nearest [liberty::table $timing cell_fall] $slew $load]
    return "([ns $library $rise], [ns $library $fall])"
}

proc constraint {library timing name} {
    global slew
    return [ns $library [liberty::nearest [liberty::table $timing $name] $slew $slew]]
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

    # user-defined cell attributes
    set defined [liberty::user_attributes $library]
    set result  ""
    set start   0
    foreach {span key} [regexp -all -indices -inline {@(\w+)@} $template] {
        set attribute [string range $template {*}$key]
        if {$attribute eq "SPECIFY"} {
            continue
        }
        if {$attribute ni $defined || ![liberty::has $cell $attribute]} {
            error "template [shown $path]: placeholder @$attribute@ is no user-defined attribute of cell $name"
        }
        append result [string range $template $start [expr {[lindex $span 0] - 1}]]
        append result [liberty::attribute $cell $attribute]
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
