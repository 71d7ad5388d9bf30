#------------------------------------------------------------------------------
# deck.tcl   Netlist pieces of the characterisation decks
#------------------------------------------------------------------------------

namespace eval deck {}

# port order of the extracted subcircuit
proc deck::ports {netlist cell} {
    set text [slurp $netlist netlist]
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        if {[string tolower [lindex $line 0]] eq ".subckt"
                && [lindex $line 1] eq $cell} {
            return [lrange $line 2 end]
        }
    }
    error "$netlist holds no subcircuit $cell"
}

# internal nets, to check the names that .ic lines use
proc deck::nets {netlist} {
    set text [slurp $netlist netlist]
    set nets [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^[xmc]} $line]} {
            foreach word [lrange $line 1 4] {
                if {![string match *=* $word]} {
                    dict set nets [string tolower $word] 1
                }
            }
        }
    }
    return $nets
}

proc deck::header {title corner netlist {options ""}} {
    set pdk [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $pdk]} {
        error "no device models at $pdk"
    }
    set lines [list "* $title" \
        ".lib [list $pdk] [dict get $corner section]" \
        ".include [list [file normalize $netlist]]" \
        ".temp [dict get $corner temp]" \
        [string trim ".option noinit klu trtol=1 reltol=1e-4 $options"] \
        "vhi hi 0 [dict get $corner vdd]"]
    return $lines
}

# Straight ramp whose 20% to 80% time is the slew; times in ns
proc deck::edge {start slew from to} {
    set full [expr {$slew / 0.6}]
    return [list $start $from [expr {$start + $full}] $to]
}

proc deck::pwl {points} {
    set words [list]
    foreach {time level} $points {
        lappend words [format %.6gn $time] [format %.6g $level]
    }
    return "pwl([join $words " "])"
}

# One copy: its own supply, sources, loads and instance. Pins are given as
# a level (0 or 1) or a list of points for a pwl source.
proc deck::copy {id cell ports drive loads vdd} {
    set lines [list "vp_$id p_$id 0 $vdd"]
    set nodes [list]
    foreach port $ports {
        switch -- $port {
            VGND - VNB    { lappend nodes 0 }
            VPWR - VPB    { lappend nodes p_$id }
            default {
                set node [string tolower "n_${id}_$port"]
                if {[dict exists $drive $port]} {
                    set value [dict get $drive $port]
                    if {[llength $value] == 1} {
                        set node [expr {$value ? "hi" : "0"}]
                    } else {
                        lappend lines "v_${id}_[string tolower $port] $node 0 [deck::pwl $value]"
                    }
                } elseif {[dict exists $loads $port]} {
                    lappend lines "c_${id}_[string tolower $port] $node 0 [dict get $loads $port]p"
                } else {
                    error "port $port of $cell is neither driven nor loaded"
                }
                lappend nodes $node
            }
        }
    }
    lappend lines "x$id [join $nodes " "] $cell"
    return $lines
}

# Levels of internal nets at the start, as .ic or as .nodeset
proc deck::store {id levels vdd {card .ic}} {
    set words [list]
    dict for {net level} $levels {
        lappend words "v(x$id.[string tolower $net])=[expr {$level ? $vdd : 0}]"
    }
    if {[llength $words] == 0} {
        return [list]
    }
    return [list "$card [join $words " "]"]
}

proc deck::write {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    puts $handle ".end"
    close $handle
}
