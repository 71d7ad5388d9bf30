#------------------------------------------------------------------------------
# pin_access.tcl   Signal pins reachable on the routing grid
#------------------------------------------------------------------------------

namespace eval access {
    # routing tracks of the unithd rows and the via cut between them (um)
    variable met1_offset  0.17
    variable met1_pitch   0.34
    variable met2_offset  0.23
    variable met2_pitch   0.46
    variable cut          0.17
    variable grid         0.005
}

# Macros of a LEF file: name, size and the li1 rectangles of each signal pin
proc access::read {path} {
    if {![file isfile $path]} {
        error "no LEF file $path"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    set macros [dict create]
    set macro ""
    set pin ""
    set layer ""
    set number 0
    foreach line $lines {
        incr number
        set words [string map {; ""} [string trim $line]]
        switch -- [lindex $words 0] {
            MACRO {
                set macro [lindex $words 1]
                dict set macros $macro [dict create size {} pins {}]
            }
            SIZE {
                if {$macro eq "" || [llength $words] != 4
                        || ![string is double -strict [lindex $words 1]]
                        || ![string is double -strict [lindex $words 3]]} {
                    error "$path:$number: bad SIZE line"
                }
                dict set macros $macro size [list [lindex $words 1] [lindex $words 3]]
            }
            PIN {
                set pin [lindex $words 1]
                set layer ""
                dict set macros $macro pins $pin [dict create use SIGNAL rects {}]
            }
            USE {
                if {$pin ne ""} {
                    dict set macros $macro pins $pin use [lindex $words 1]
                }
            }
            LAYER {
                set layer [lindex $words 1]
            }
            RECT {
                if {$pin eq "" || $layer ne "li1"} continue
                set box [lrange $words 1 end]
                if {[llength $box] != 4} {
                    error "$path:$number: bad RECT line"
                }
                foreach value $box {
                    if {![string is double -strict $value]} {
                        error "$path:$number: bad RECT line"
                    }
                }
                set rects [dict get $macros $macro pins $pin rects]
                dict set macros $macro pins $pin rects [linsert $rects end $box]
            }
            END {
                if {[lindex $words 1] eq $pin} {
                    set pin ""
                }
            }
            OBS {
                set pin ""
            }
        }
    }
    if {[dict size $macros] == 0} {
        error "$path holds no MACRO"
    }
    return $macros
}

proc access::covered {rects x y} {
    foreach box $rects {
        lassign $box x1 y1 x2 y2
        if {$x >= $x1 - 1e-9 && $x <= $x2 + 1e-9 && $y >= $y1 - 1e-9 && $y <= $y2 + 1e-9} {
            return 1
        }
    }
    return 0
}

# Whether the pin's li1 holds a whole via cut centred on (x, y). The cut is
# sampled on the manufacturing grid, so that a cut spread over two
# touching rectangles counts.
proc access::holds {rects x y} {
    variable cut
    variable grid
    set steps [expr {int(round($cut / $grid))}]
    for {set i 0} {$i <= $steps} {incr i} {
        for {set j 0} {$j <= $steps} {incr j} {
            set px [expr {$x - $cut / 2 + $i * $grid}]
            set py [expr {$y - $cut / 2 + $j * $grid}]
            if {![covered $rects $px $py]} {
                return 0
            }
        }
    }
    return 1
}

# Track crossings on which a via reaches the pin
proc access::points {rects width height} {
    variable met1_offset
    variable met1_pitch
    variable met2_offset
    variable met2_pitch
    set found [list]
    for {set i 0} {$met2_offset + $i * $met2_pitch < $width} {incr i} {
        set x [expr {$met2_offset + $i * $met2_pitch}]
        for {set j 0} {$met1_offset + $j * $met1_pitch < $height} {incr j} {
            set y [expr {$met1_offset + $j * $met1_pitch}]
            if {[holds $rects $x $y]} {
                lappend found [list [format %.2f $x] [format %.2f $y]]
            }
        }
    }
    return $found
}

# Signal pins with no access point, as MACRO/PIN
proc access::misses {path} {
    set result [list]
    dict for {macro data} [read $path] {
        if {[llength [dict get $data size]] != 2} {
            error "$path: macro $macro has no SIZE"
        }
        lassign [dict get $data size] width height
        set signals 0
        dict for {pin entry} [dict get $data pins] {
            if {[dict get $entry use] ne "SIGNAL"} continue
            incr signals
            if {[llength [points [dict get $entry rects] $width $height]] == 0} {
                lappend result $macro/$pin
            }
        }
        if {$signals == 0} {
            error "$path: macro $macro has no signal pin"
        }
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh cells/lib/pin_access.tcl LEF..."
        exit 2
    }
    if {[catch {
        foreach path $argv {
            foreach miss [access::misses $path] {
                puts $miss
            }
        }
    } message]} {
        puts stderr "pin_access: $message"
        exit 1
    }
}
