#------------------------------------------------------------------------------
# libread.tcl   Liberty reader for the view generators
#------------------------------------------------------------------------------

# groups as dicts of type, args, attributes, complex and groups

namespace eval liberty {
    variable text   ""
    variable source ""
    variable tokens {}
    variable pos    0
    variable stop   0
}

#------------------------------------------------------------------------------
# Reading
#------------------------------------------------------------------------------

proc liberty::slurp {path} {
    if {![file isfile $path]} {
        error "no Liberty file $path"
    }
    set channel [open $path r]
    set content [::read $channel]
    close $channel
    return $content
}

proc liberty::read {path} {
    return [parse [slurp $path] $path]
}

proc liberty::parse {content {name "Liberty text"}} {
    variable text   $content
    variable source $name
    variable tokens [tokenise 0 [string length $content]]
    variable pos    0
    variable stop   [string length $content]

    set library [parse_group]
    if {$pos < [llength $tokens]} {
        fail [lindex $tokens $pos] "text after the end of the library group"
    }
    return $library
}

# Only the library header and the one cell group are tokenised, so that a
# cell of the kit's 13 MB file is read in well under a second.
proc liberty::read_cell {path cell} {
    variable text   [slurp $path]
    variable source $path
    variable tokens
    variable pos
    variable stop

    set pattern {\n[ \t]*cell\s*\(\s*"?}
    if {![regexp -indices $pattern $text first]} {
        error "$path: no cell groups"
    }
    regsub -all {\W} $cell {\\&} name
    set header $pattern$name
    append header {"?\s*\)\s*\{}
    if {![regexp -indices $header $text found]} {
        error "$path: no cell '$cell'"
    }
    set start [expr {[lindex $found 0] + 1}]
    if {[regexp -indices -start [lindex $found 1] $pattern $text following]} {
        set end [lindex $following 0]
    } else {
        set end [string length $text]
    }

    # library header
    set tokens  [tokenise 0 [lindex $first 0]]
    set pos     0
    set stop    [lindex $first 0]
    set library [parse_group 1]

    # cell group
    set tokens [tokenise $start $end]
    set pos    0
    set stop   $end
    set group  [parse_group]
    dict lappend library groups $group
    return $library
}

#------------------------------------------------------------------------------
# Tokens
#------------------------------------------------------------------------------

# tokens as kind, text and offset
proc liberty::tokenise {start end} {
    variable text

    set pattern {/\*(?:[^*]|\*+[^*/])*\*+/|"(?:[^"\\\n]|\\.)*"|\\[ \t]*\r?\n|[(){}:;,]|[^\s(){}:;,"\\]+|\S}
    set chunk  [string range $text $start [expr {$end - 1}]]
    set result {}
    foreach span [regexp -all -indices -inline $pattern $chunk] {
        lassign $span first last
        set token  [string range $chunk $first $last]
        set offset [expr {$start + $first}]
        switch -glob -- $token {
            {/\**} {
                if {[string length $token] < 4 || ![string match "*\\*/" $token]} {
                    fail [list word $token $offset] "unterminated comment"
                }
            }
            {"*} {
                if {[string length $token] < 2 || ![string match "*\"" $token]} {
                    fail [list word $token $offset] "unterminated string"
                }
                lappend result [list string [string range $token 1 end-1] $offset]
            }
            {\\*} {
                if {![regexp {^\\[ \t]*\r?\n$} $token]} {
                    fail [list word $token $offset] "stray backslash"
                }
            }
            {[(){}:;,]} {
                lappend result [list mark $token $offset]
            }
            default {
                lappend result [list word $token $offset]
            }
        }
    }
    return $result
}

proc liberty::fail {token message} {
    variable text
    variable source
    variable stop

    if {$token eq ""} {
        set line [expr {[regexp -all {\n} [string range $text 0 $stop-1]] + 1}]
        error "$source:$line: $message"
    }
    set line [expr {[regexp -all {\n} [string range $text 0 [lindex $token 2]]] + 1}]
    error "$source:$line: $message, got '[lindex $token 1]'"
}

proc liberty::peek {} {
    variable tokens
    variable pos
    return [lindex $tokens $pos]
}

proc liberty::take {} {
    variable tokens
    variable pos
    set token [lindex $tokens $pos]
    if {$token eq ""} {
        fail "" "unexpected end"
    }
    incr pos
    return $token
}

proc liberty::expect {mark} {
    set token [take]
    if {[lindex $token 0] ne "mark" || [lindex $token 1] ne $mark} {
        fail $token "expected '$mark'"
    }
}

proc liberty::value {} {
    set token [take]
    if {[lindex $token 0] eq "mark"} {
        fail $token "expected a value"
    }
    return [lindex $token 1]
}

#------------------------------------------------------------------------------
# Groups
#------------------------------------------------------------------------------

proc liberty::parse_arguments {} {
    expect "("
    set arguments {}
    if {[lindex [peek] 1] eq ")" && [lindex [peek] 0] eq "mark"} {
        take
        return $arguments
    }
    while 1 {
        lappend arguments [value]
        set token [take]
        if {[lindex $token 0] ne "mark" || [lindex $token 1] ni {, )}} {
            fail $token "expected ',' or ')'"
        }
        if {[lindex $token 1] eq ")"} {
            return $arguments
        }
    }
}

# An open group is a library header cut off before its first cell, so it
# ends with the tokens instead of a closing brace.
proc liberty::parse_group {{open 0}} {
    set token [take]
    if {[lindex $token 0] ne "word"} {
        fail $token "expected a group name"
    }
    set group [dict create type [lindex $token 1] args [parse_arguments] \
        attributes {} complex {} groups {}]
    expect "\{"

    while 1 {
        set token [peek]
        if {$token eq "" && $open} {
            return $group
        }
        if {$token eq ""} {
            fail "" "missing '\}' of group [describe $group]"
        }
        if {[lindex $token 0] eq "mark" && [lindex $token 1] eq "\}"} {
            take
            if {$open} {
                fail $token "library header closes before its first cell"
            }
            return $group
        }
        parse_statement group
    }
}

proc liberty::parse_statement {groupName} {
    upvar 1 $groupName group
    variable pos

    set token [take]
    if {[lindex $token 0] ne "word"} {
        fail $token "expected an attribute or group name"
    }
    set name [lindex $token 1]
    set after [peek]
    if {[lindex $after 0] ne "mark" || [lindex $after 1] ni {: (}} {
        fail $after "expected ':' or '(' after '$name'"
    }

    # simple attribute
    if {[lindex $after 1] eq ":"} {
        take
        dict set group attributes $name [value]
        expect ";"
        return
    }

    # group or complex attribute
    set start [expr {$pos - 1}]
    set arguments [parse_arguments]
    set token [take]
    if {[lindex $token 0] eq "mark" && [lindex $token 1] eq ";"} {
        dict lappend group complex [list $name $arguments]
        return
    }
    if {[lindex $token 0] eq "mark" && [lindex $token 1] eq "\{"} {
        set pos $start
        dict lappend group groups [parse_group]
        return
    }
    fail $token "expected ';' or '\{' after '$name (...)'"
}

#------------------------------------------------------------------------------
# Queries
#------------------------------------------------------------------------------

proc liberty::describe {group} {
    set names [lmap argument [dict get $group args] {format "\"%s\"" $argument}]
    return "[dict get $group type] ([join $names ", "])"
}

proc liberty::name {group} {
    return [lindex [dict get $group args] 0]
}

proc liberty::groups {group type {name ""}} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] ne $type} {
            continue
        }
        if {$name ne "" && [lindex [dict get $child args] 0] ne $name} {
            continue
        }
        lappend found $child
    }
    return $found
}

proc liberty::group {group type {name ""}} {
    set found [groups $group $type $name]
    if {[llength $found] == 0} {
        set what [expr {$name eq "" ? $type : "$type '$name'"}]
        error "no $what in [describe $group]"
    }
    return [lindex $found 0]
}

proc liberty::has {group name} {
    return [dict exists $group attributes $name]
}

proc liberty::attribute {group name args} {
    if {[dict exists $group attributes $name]} {
        return [dict get $group attributes $name]
    }
    if {[llength $args] == 1} {
        return [lindex $args 0]
    }
    error "no attribute '$name' in [describe $group]"
}

proc liberty::complex {group name} {
    foreach entry [dict get $group complex] {
        if {[lindex $entry 0] eq $name} {
            return [lindex $entry 1]
        }
    }
    error "no attribute '$name' in [describe $group]"
}

proc liberty::cells {library} {
    return [lmap cell [groups $library cell] {name $cell}]
}

proc liberty::cell {library name} {
    set found [groups $library cell $name]
    if {[llength $found] == 0} {
        error "no cell '$name' in [describe $library]"
    }
    return [lindex $found 0]
}

proc liberty::pins {cell} {
    return [lmap pin [groups $cell pin] {name $pin}]
}

proc liberty::pin {cell name} {
    set found [groups $cell pin $name]
    if {[llength $found] == 0} {
        error "no pin '$name' in [describe $cell]"
    }
    return [lindex $found 0]
}

# arcs with their timing group
proc liberty::timings {pin} {
    set arcs {}
    foreach timing [groups $pin timing] {
        lappend arcs [dict create \
            related_pin  [attribute $timing related_pin] \
            timing_type  [attribute $timing timing_type combinational] \
            timing_sense [attribute $timing timing_sense ""] \
            group        $timing]
    }
    return $arcs
}

# Cell attributes declared with define (NAME, cell, TYPE)
proc liberty::user_attributes {library} {
    set names {}
    foreach entry [dict get $library complex] {
        lassign $entry name arguments
        if {$name eq "define" && [lindex $arguments 1] eq "cell"} {
            lappend names [lindex $arguments 0]
        }
    }
    return $names
}

# One float cell attribute, in the library's unit. It must be declared by
# define (NAME, cell, float) in the library group and given in the cell.
proc liberty::user_number {library cell name} {
    set types {}
    foreach entry [dict get $library complex] {
        lassign $entry kind arguments
        if {$kind eq "define" && [lindex $arguments 0] eq $name && [lindex $arguments 1] eq "cell"} {
            lappend types [lindex $arguments 2]
        }
    }
    if {[llength $types] == 0} {
        error "attribute '$name' of [describe $cell] is not declared by define ($name, cell, float) in [describe $library]"
    }
    if {$types ne "float"} {
        error "attribute '$name' is declared as [join $types {, }] in [describe $library], not once as float"
    }
    if {![has $cell $name]} {
        error "no attribute '$name' in [describe $cell]"
    }
    set value [attribute $cell $name]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "attribute '$name' of [describe $cell] is not a number: '$value'"
    }
    return [expr {double($value)}]
}

# The prediction attributes of a canary cell in ns, by name
proc liberty::prediction {library cell} {
    set time   [scale $library time]
    set result {}
    foreach name {capture_rise capture_fall t_dly_rise t_dly_fall clk_to_err_pre} {
        dict set result $name [expr {[user_number $library $cell $name] * $time}]
    }
    return $result
}

# Clock and data pins of the cell's one ff group
proc liberty::flipflop {cell} {
    set groups [groups $cell ff]
    if {[llength $groups] != 1} {
        error "[describe $cell] has [llength $groups] ff groups, not one"
    }
    set group  [lindex $groups 0]
    set result {}
    foreach {key name} {clock clocked_on data next_state} {
        set pin [string trim [attribute $group $name] "() "]
        if {$pin ni [pins $cell]} {
            error "$name '[attribute $group $name]' of [describe $group] is not a single pin of [describe $cell]"
        }
        dict set result $key $pin
    }
    return $result
}

#------------------------------------------------------------------------------
# Units
#------------------------------------------------------------------------------

# Factor from the library's unit to ns, pF, nW or V
proc liberty::scale {library quantity} {
    switch -- $quantity {
        time {
            set unit [attribute $library time_unit]
            set known {1ns 1.0 100ps 0.1 10ps 0.01 1ps 0.001}
        }
        capacitance {
            lassign [complex $library capacitive_load_unit] number unit
            if {![string is double -strict $number]} {
                error "capacitive_load_unit of [describe $library] is not a number: '$number'"
            }
            set known [list pf $number ff [expr {$number * 0.001}]]
            set unit [string tolower $unit]
        }
        leakage {
            set unit [attribute $library leakage_power_unit]
            set known {1mW 1e6 100uW 1e5 10uW 1e4 1uW 1e3 100nW 100.0 10nW 10.0 1nW 1.0 1pW 1e-3}
        }
        voltage {
            set unit [attribute $library voltage_unit 1V]
            set known {1V 1.0 100mV 0.1 10mV 0.01 1mV 0.001}
        }
        default {
            error "unknown quantity '$quantity'"
        }
    }
    if {![dict exists $known $unit]} {
        error "unknown $quantity unit '$unit' in [describe $library]"
    }
    return [dict get $known $unit]
}

#------------------------------------------------------------------------------
# Tables
#------------------------------------------------------------------------------

proc liberty::numbers {text what} {
    set result {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![string is double -strict $item]} {
            error "$what: '$item' is not a number"
        }
        lappend result [expr {double($item)}]
    }
    return $result
}

proc liberty::axis {table name what} {
    set axis [numbers [join [complex $table $name] ,] "$name of $what"]
    foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
        if {$high <= $low} {
            error "$name of $what does not increase: [join $axis {, }]"
        }
    }
    return $axis
}

# Rows follow index_1 and columns index_2. A table with no index_2 gets
# one column, so that 1-D and 2-D tables are looked up alike.
proc liberty::table {group name} {
    set table [group $group $name]
    set what  "$name in [describe $group]"
    set index1 [axis $table index_1 $what]
    set index2 {}
    foreach entry [dict get $table complex] {
        if {[lindex $entry 0] eq "index_2"} {
            set index2 [axis $table index_2 $what]
        }
    }
    set rows [lmap row [complex $table values] {numbers $row "values of $what"}]

    if {[llength $index2] == 0} {
        if {[llength $rows] != 1 || [llength [lindex $rows 0]] != [llength $index1]} {
            error "values of $what do not match index_1"
        }
        set rows [lmap entry [lindex $rows 0] {list $entry}]
    } else {
        if {[llength $rows] != [llength $index1]} {
            error "values of $what have [llength $rows] rows for [llength $index1] index_1 entries"
        }
        foreach row $rows {
            if {[llength $row] != [llength $index2]} {
                error "values of $what have a row of [llength $row] for [llength $index2] index_2 entries"
            }
        }
    }
    return [dict create index_1 $index1 index_2 $index2 values $rows]
}

# Nearest by absolute distance. Distances within a part in 1e9 count as a
# tie, because decimal grid points rarely subtract exactly, and a tie goes
# to the smaller index.
proc liberty::nearest_index {axis x} {
    set best     0
    set distance Inf
    set i        0
    foreach point $axis {
        set here [expr {abs($point - $x)}]
        if {$here < $distance - 1e-9 * (abs($point) + abs($x))} {
            set best     $i
            set distance $here
        }
        incr i
    }
    return $best
}

proc liberty::nearest {table x {y ""}} {
    set row    [nearest_index [dict get $table index_1] $x]
    set column 0
    if {[llength [dict get $table index_2]] > 0} {
        if {$y eq ""} {
            error "a 2-D table needs an index_2 value"
        }
        set column [nearest_index [dict get $table index_2] $y]
    }
    return [lindex [dict get $table values] $row $column]
}

# segment of x, ends extended
proc liberty::segment {axis x} {
    set count [llength $axis]
    if {$count == 1} {
        return {0 0.0}
    }
    set i 0
    while {$i < $count - 2 && $x > [lindex $axis [expr {$i + 1}]]} {
        incr i
    }
    set low  [lindex $axis $i]
    set high [lindex $axis [expr {$i + 1}]]
    return [list $i [expr {($x - $low) / ($high - $low)}]]
}

proc liberty::interpolate {table x {y ""}} {
    set values [dict get $table values]
    lassign [segment [dict get $table index_1] $x] row rowWeight
    set column       0
    set columnWeight 0.0
    if {[llength [dict get $table index_2]] > 0} {
        if {$y eq ""} {
            error "a 2-D table needs an index_2 value"
        }
        lassign [segment [dict get $table index_2] $y] column columnWeight
    }
    set nextRow    [expr {min($row + 1, [llength $values] - 1)}]
    set nextColumn [expr {min($column + 1, [llength [lindex $values 0]] - 1)}]

    set low  [expr {(1 - $columnWeight) * [lindex $values $row $column] \
        + $columnWeight * [lindex $values $row $nextColumn]}]
    set high [expr {(1 - $columnWeight) * [lindex $values $nextRow $column] \
        + $columnWeight * [lindex $values $nextRow $nextColumn]}]
    return [expr {(1 - $rowWeight) * $low + $rowWeight * $high}]
}
