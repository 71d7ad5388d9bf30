#------------------------------------------------------------------------------
# logic.tcl   Arcs and states from a combinational function
#------------------------------------------------------------------------------

namespace eval char {}

# Liberty function to a Tcl expression over the given values
proc char::evaluate {function values} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|^()]|\S} $function]
    set expression ""
    foreach token $tokens {
        switch -- $token {
            ! { append expression "!" }
            & { append expression " && " }
            | { append expression " || " }
            ^ { append expression " ^ " }
            ( - ) { append expression $token }
            default {
                if {![dict exists $values $token]} {
                    error "function \"$function\" names $token, which is no input"
                }
                append expression [expr {[dict get $values $token] ? 1 : 0}]
            }
        }
    }
    if {[catch {expr $expression} value]} {
        error "function \"$function\" cannot be read"
    }
    return [expr {$value ? 1 : 0}]
}

# every assignment of the pins, first pin most significant
proc char::assignments {pins} {
    set result [list]
    set count [llength $pins]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set values [dict create]
        for {set i 0} {$i < $count} {incr i} {
            dict set values [lindex $pins $i] [expr {($code >> ($count - 1 - $i)) & 1}]
        }
        lappend result $values
    }
    return $result
}

proc char::when {values} {
    set terms [list]
    dict for {pin value} $values {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# Delay arcs of a combinational cell, one copy for each side state that lets
# the related pin through.
proc char::comb_arcs {cell} {
    set arcs [list]
    foreach {out function} [dict get $cell function] {
        foreach pin [dict get $cell inputs] {
            set others [lsearch -all -inline -exact -not [dict get $cell inputs] $pin]
            set copies [list]
            set senses [list]
            foreach side [char::assignments $others] {
                set low  [char::evaluate $function [dict replace $side $pin 0]]
                set high [char::evaluate $function [dict replace $side $pin 1]]
                if {$low == $high} continue
                lappend senses [expr {$high ? "positive_unate" : "negative_unate"}]
                lappend copies [dict create pins [dict replace $side $pin {0 1 0}] \
                                            out [list $low $high $low] side $side]
            }
            if {[llength $copies] == 0} continue
            set senses [lsort -unique $senses]
            set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
            lappend arcs [dict create from $pin to $out type combinational \
                                      sense $sense copies $copies]
        }
    }
    return $arcs
}

# For each input, the first side state in which it moves no output
proc char::comb_idle {cell} {
    set idle [dict create]
    foreach pin [dict get $cell inputs] {
        set others [lsearch -all -inline -exact -not [dict get $cell inputs] $pin]
        foreach side [char::assignments $others] {
            set outs [list]
            set still 1
            foreach {out function} [dict get $cell function] {
                set low  [char::evaluate $function [dict replace $side $pin 0]]
                set high [char::evaluate $function [dict replace $side $pin 1]]
                if {$low != $high} { set still 0 }
                lappend outs $out [list $low $low $low]
            }
            if {$still} {
                dict set idle $pin [dict create pins [dict replace $side $pin {0 1 0}] outs $outs]
                break
            }
        }
    }
    return $idle
}

proc char::comb_leakage {cell} {
    set states [list]
    foreach values [char::assignments [dict get $cell inputs]] {
        lappend states [dict create when [char::when $values] pins $values]
    }
    return $states
}
