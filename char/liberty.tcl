#------------------------------------------------------------------------------
# liberty.tcl   Liberty file of one corner from the results
#------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach part {corners files} {
    source [file join $here $part.tcl]
}

namespace eval writer {
    variable text ""
    variable depth 0
    variable max_transition 1.5
}

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------

proc writer::line {string} {
    variable text
    variable depth
    append text [string repeat "    " $depth] $string \n
}

proc writer::open_group {head} {
    variable depth
    writer::line "$head \{"
    incr depth
}

proc writer::close_group {} {
    variable depth
    incr depth -1
    writer::line "\}"
}

proc writer::number {value} {
    if {![string is double -strict $value]} {
        error "figure \"$value\" is no number"
    }
    set value [format %.6g $value]
    if {$value == 0} {
        return 0
    }
    return $value
}

proc writer::list_text {values} {
    set words [list]
    foreach value $values {
        lappend words [writer::number $value]
    }
    return "\"[join $words ", "]\""
}

proc writer::table {kind template index1 index2 rows} {
    writer::open_group "$kind (\"$template\")"
    writer::line "index_1 ([writer::list_text $index1]);"
    if {[llength $index2] > 0} {
        writer::line "index_2 ([writer::list_text $index2]);"
        set texts [list]
        foreach row $rows {
            if {[llength $row] != [llength $index2]} {
                error "$kind row of [llength $row] values for [llength $index2] loads"
            }
            lappend texts [writer::list_text $row]
        }
        if {[llength $rows] != [llength $index1]} {
            error "$kind table of [llength $rows] rows for [llength $index1] slews"
        }
        writer::line "values ([join $texts ", \\\n[string repeat "    " [expr {$writer::depth + 2}]]"]);"
    } else {
        if {[llength $rows] != [llength $index1]} {
            error "$kind table of [llength $rows] values for [llength $index1] slews"
        }
        writer::line "values ([writer::list_text $rows]);"
    }
    writer::close_group
}

#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

proc writer::area {lef} {
    set text [slurp $lef LEF]
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "$lef gives no SIZE"
    }
    return [format %.4f [expr {$width * $height}]]
}

# The largest characterised load, or less where the slowest output slew
# of any arc reaches the transition limit inside the table.
proc writer::max_capacitance {loads slew_tables limit} {
    set worst [list]
    foreach load $loads j [char::indices $loads] {
        set value ""
        foreach table $slew_tables {
            foreach row $table {
                set slew [lindex $row $j]
                if {$value eq "" || $slew > $value} {
                    set value $slew
                }
            }
        }
        if {$value eq ""} {
            error "no slew table for max_capacitance"
        }
        lappend worst $value
    }
    if {[lindex $worst 0] > $limit} {
        error "output slew [lindex $worst 0] ns exceeds $limit ns at the smallest load"
    }
    for {set j 1} {$j < [llength $loads]} {incr j} {
        set after [lindex $worst $j]
        if {$after > $limit} {
            set before [lindex $worst [expr {$j - 1}]]
            set low    [lindex $loads [expr {$j - 1}]]
            set high   [lindex $loads $j]
            return [expr {$low + ($high - $low) * ($limit - $before) / ($after - $before)}]
        }
    }
    return [lindex $loads end]
}

proc writer::mean {values} {
    if {[llength $values] == 0} {
        error "no values to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc writer::read_result {path} {
    set result [slurp $path "characterisation result"]
    if {[catch {dict size $result}] || ![dict exists $result cell]} {
        error "$path is no characterisation result"
    }
    return $result
}

#------------------------------------------------------------------------------
# Library
#------------------------------------------------------------------------------

proc writer::header {name corner} {
    variable max_transition
    set vdd  [dict get $corner vdd]
    set temp [dict get $corner temp]
    writer::open_group "library (\"canary_$name\")"
    writer::line "technology (\"cmos\");"
    writer::line "delay_model : \"table_lookup\";"
    writer::line "time_unit : \"1ns\";"
    writer::line "voltage_unit : \"1V\";"
    writer::line "current_unit : \"1mA\";"
    writer::line "leakage_power_unit : \"1nW\";"
    writer::line "pulling_resistance_unit : \"1kohm\";"
    writer::line "capacitive_load_unit (1, \"pf\");"
    writer::line "nom_process : 1;"
    writer::line "nom_temperature : $temp;"
    writer::line "nom_voltage : $vdd;"
    foreach edge {rise fall} {
        writer::line "input_threshold_pct_$edge : 50;"
        writer::line "output_threshold_pct_$edge : 50;"
        writer::line "slew_lower_threshold_pct_$edge : 20;"
        writer::line "slew_upper_threshold_pct_$edge : 80;"
    }
    writer::line "slew_derate_from_library : 1;"
    writer::line "default_max_transition : $max_transition;"
    writer::line "default_cell_leakage_power : 0;"
    writer::line "default_fanout_load : 1;"
    writer::line "default_inout_pin_cap : 0;"
    writer::line "default_input_pin_cap : 0;"
    writer::line "default_output_pin_cap : 0;"
    writer::line "default_leakage_power_density : 0;"
    writer::line "default_operating_conditions : \"$name\";"
    writer::open_group "operating_conditions (\"$name\")"
    writer::line "process : 1;"
    writer::line "temperature : $temp;"
    writer::line "voltage : $vdd;"
    writer::line "tree_type : \"balanced_tree\";"
    writer::close_group
    foreach {rail level} [list VPWR $vdd VGND 0 VPB $vdd VNB 0] {
        writer::line "voltage_map (\"$rail\", $level);"
    }

    writer::open_group "lu_table_template (\"delay_5x5\")"
    writer::line "variable_1 : \"input_net_transition\";"
    writer::line "variable_2 : \"total_output_net_capacitance\";"
    writer::line "index_1 ([writer::list_text $char::slews]);"
    writer::line "index_2 ([writer::list_text $char::loads]);"
    writer::close_group
    writer::open_group "lu_table_template (\"constraint_2x2\")"
    writer::line "variable_1 : \"related_pin_transition\";"
    writer::line "variable_2 : \"constrained_pin_transition\";"
    writer::line "index_1 ([writer::list_text $char::clock_slews]);"
    writer::line "index_2 ([writer::list_text $char::data_slews]);"
    writer::close_group
    writer::open_group "power_lut_template (\"energy_5x5\")"
    writer::line "variable_1 : \"input_transition_time\";"
    writer::line "variable_2 : \"total_output_net_capacitance\";"
    writer::line "index_1 ([writer::list_text $char::slews]);"
    writer::line "index_2 ([writer::list_text $char::loads]);"
    writer::close_group
    writer::open_group "power_lut_template (\"energy_5\")"
    writer::line "variable_1 : \"input_transition_time\";"
    writer::line "index_1 ([writer::list_text $char::slews]);"
    writer::close_group
}

proc writer::power_pins {} {
    foreach {pin type bias} {VGND primary_ground VNB VNB pwell {} VPB nwell {} VPWR primary_power VPB} {
        writer::open_group "pg_pin (\"$pin\")"
        writer::line "pg_type : \"$type\";"
        writer::line "voltage_name : \"$pin\";"
        if {$bias ne ""} {
            writer::line "related_bias_pin : \"$bias\";"
        } else {
            writer::line "physical_connection : \"device_layer\";"
        }
        writer::close_group
    }
}

proc writer::cell {name cell area delay constraint} {
    variable max_transition
    writer::open_group "cell (\"$name\")"
    writer::line "area : $area;"
    writer::line "cell_footprint : \"[dict get $cell footprint]\";"
    foreach attribute [expr {[dict exists $cell attributes] ? [dict get $cell attributes] : {}}] {
        if {![dict exists $constraint attributes $attribute]} {
            error "$name: no figure for attribute $attribute"
        }
        writer::line "$attribute : [writer::number [dict get $constraint attributes $attribute]];"
    }

    # leakage
    set values [list]
    foreach {when value} [dict get $delay leakage] {
        lappend values $value
    }
    writer::line "cell_leakage_power : [writer::number [writer::mean $values]];"
    foreach {when value} [dict get $delay leakage] {
        writer::open_group "leakage_power ()"
        writer::line "value : [writer::number $value];"
        writer::line "when : \"$when\";"
        writer::close_group
    }
    if {[dict exists $cell latch]} {
        writer::open_group "latch (\"IQ\", \"IQN\")"
        writer::line "data_in : \"[dict get $cell latch data_in]\";"
        writer::line "enable : \"[dict get $cell latch enable]\";"
        writer::close_group
    }
    if {[dict exists $cell ff]} {
        writer::open_group "ff (\"IQ\", \"IQN\")"
        writer::line "next_state : \"[dict get $cell ff next_state]\";"
        writer::line "clocked_on : \"[dict get $cell ff clocked_on]\";"
        writer::close_group
    }
    writer::power_pins

    # inputs
    foreach pin [dict get $cell inputs] {
        writer::open_group "pin (\"$pin\")"
        writer::line "direction : \"input\";"
        if {[dict exists $cell clock] && [dict get $cell clock] eq $pin} {
            writer::line "clock : \"true\";"
        }
        set rise [dict get $delay capacitance $pin rise]
        set fall [dict get $delay capacitance $pin fall]
        writer::line "capacitance : [writer::number [expr {($rise + $fall) / 2.0}]];"
        writer::line "rise_capacitance : [writer::number $rise];"
        writer::line "fall_capacitance : [writer::number $fall];"
        writer::line "max_transition : $max_transition;"
        writer::line "related_ground_pin : \"VGND\";"
        writer::line "related_power_pin : \"VPWR\";"
        if {[dict exists $delay idle_energy $pin]} {
            writer::open_group "internal_power ()"
            writer::table rise_power energy_5 $char::slews {} [dict get $delay idle_energy $pin rise]
            writer::table fall_power energy_5 $char::slews {} [dict get $delay idle_energy $pin fall]
            writer::close_group
        }
        foreach check [expr {[dict exists $cell constraints] ? [dict get $cell constraints] : {}}] {
            if {[dict get $check pin] ne $pin} continue
            set related [dict get $check related]
            set edge [expr {[dict get $check edge] eq "fall" ? "falling" : "rising"}]
            foreach kind {setup hold} {
                writer::open_group "timing ()"
                writer::line "related_pin : \"$related\";"
                writer::line "timing_type : \"${kind}_$edge\";"
                foreach dir {rise fall} {
                    set rows [writer::grid $constraint [list $pin $related $kind $dir]]
                    writer::table ${dir}_constraint constraint_2x2 $char::clock_slews $char::data_slews $rows
                }
                writer::close_group
            }
        }
        writer::close_group
    }

    # outputs
    foreach {out function} [dict get $cell function] {
        set arcs [list]
        set slew_tables [list]
        foreach arc [dict get $delay arcs] {
            if {[dict get $arc to] eq $out} {
                lappend arcs $arc
                lappend slew_tables [dict get $arc rise slew] [dict get $arc fall slew]
            }
        }
        writer::open_group "pin (\"$out\")"
        writer::line "direction : \"output\";"
        writer::line "function : \"$function\";"
        if {[llength $arcs] > 0} {
            set limit [writer::max_capacitance $char::loads $slew_tables $max_transition]
            writer::line "max_capacitance : [writer::number $limit];"
        }
        writer::line "max_transition : $max_transition;"
        writer::line "power_down_function : \"(!VPWR + VGND)\";"
        writer::line "related_ground_pin : \"VGND\";"
        writer::line "related_power_pin : \"VPWR\";"
        foreach arc $arcs {
            writer::open_group "internal_power ()"
            writer::line "related_pin : \"[dict get $arc from]\";"
            writer::table rise_power energy_5x5 $char::slews $char::loads [dict get $arc rise energy]
            writer::table fall_power energy_5x5 $char::slews $char::loads [dict get $arc fall energy]
            writer::close_group
        }
        foreach arc $arcs {
            writer::open_group "timing ()"
            writer::line "related_pin : \"[dict get $arc from]\";"
            writer::line "timing_sense : \"[dict get $arc sense]\";"
            writer::line "timing_type : \"[dict get $arc type]\";"
            writer::table cell_rise       delay_5x5 $char::slews $char::loads [dict get $arc rise delay]
            writer::table rise_transition delay_5x5 $char::slews $char::loads [dict get $arc rise slew]
            writer::table cell_fall       delay_5x5 $char::slews $char::loads [dict get $arc fall delay]
            writer::table fall_transition delay_5x5 $char::slews $char::loads [dict get $arc fall slew]
            writer::close_group
        }
        writer::close_group
    }
    writer::close_group
}

proc writer::grid {constraint key} {
    if {![dict exists $constraint constraints $key]} {
        error "no [lrange $key 2 3] constraint of [lindex $key 0] against [lindex $key 1]"
    }
    set points [dict get $constraint constraints $key]
    set rows [list]
    foreach ci [char::indices $char::clock_slews] {
        set row [list]
        foreach di [char::indices $char::data_slews] {
            if {![dict exists $points $ci $di]} {
                error "constraint point $ci $di is missing"
            }
            lappend row [dict get $points $ci $di]
        }
        lappend rows $row
    }
    return $rows
}

#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

proc writer::main {argv} {
    variable text
    if {[llength $argv] < 5} {
        error "usage: liberty.tcl CORNER RESULTS LEFS OUT CELL ..."
    }
    lassign $argv name results lefs output
    set names [lrange $argv 4 end]
    set corner [char::corner $name]
    set ::char::cells [dict create]
    foreach cellname $names {
        set path [file join $::here cells $cellname.tcl]
        if {![file isfile $path]} {
            error "no characterisation description $path"
        }
        source $path
    }

    set text "/* Generated by make lib (char/liberty.tcl) from the characterisation of [join $names {, }] at $name; do not edit. */\n"
    writer::header $name $corner

    # user-defined cell attributes
    set attributes [list]
    foreach cellname $names {
        set cell [dict get $::char::cells $cellname]
        foreach attribute [expr {[dict exists $cell attributes] ? [dict get $cell attributes] : {}}] {
            if {$attribute ni $attributes} {
                lappend attributes $attribute
                writer::line "define (\"$attribute\", \"cell\", \"float\");"
            }
        }
    }

    foreach cellname $names {
        set cell [dict get $::char::cells $cellname]
        set delay [writer::read_result [file join $results $cellname.delay]]
        set constraint ""
        if {[dict exists $cell constraints]} {
            set constraint [writer::read_result [file join $results $cellname.constraint]]
        }
        foreach result [list $delay $constraint] {
            if {$result ne "" && ([dict get $result cell] ne $cellname || [dict get $result corner] ne $name)} {
                error "result of [dict get $result cell] at [dict get $result corner] where $cellname at $name was expected"
            }
        }
        set area [writer::area [file join $lefs $cellname.lef]]
        writer::cell $cellname $cell $area $delay $constraint
    }
    writer::close_group

    deliver $output $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {writer::main $argv} message]} {
        puts stderr "liberty: $message"
        exit 1
    }
}
