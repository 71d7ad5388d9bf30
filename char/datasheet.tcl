#------------------------------------------------------------------------------
# datasheet.tcl   Cell datasheets from the Liberty files
#------------------------------------------------------------------------------

foreach part {corners files libread} {
    source [file join [file dirname [info script]] $part.tcl]
}

set corners [dict keys $char::corners]
set slew    $char::lookup_slew
set load    $char::lookup_load
set usage   "usage: tclsh char/datasheet.tcl CELL TEMPLATE LIBDIR OUT"

#------------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------------

proc number {format value} {
    set text [format $format $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

# commit of a clean Liberty folder
proc commit {libdir} {
    if {[catch {exec git -C $libdir status --porcelain -- . 2>@1} changes]} {
        error "git status failed in [shown $libdir]: $changes"
    }
    if {$changes ne ""} {
        error "[shown $libdir] has uncommitted changes, so no commit names its Liberty files:\n$changes"
    }
    if {[catch {exec git -C $libdir log -1 --format=%h -- . 2>@1} hash]} {
        error "git log failed in [shown $libdir]: $hash"
    }
    if {$hash eq ""} {
        error "no commit holds the Liberty files in [shown $libdir]"
    }
    return $hash
}

#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

# lookup point in the library's units
proc point {library} {
    global slew load
    set time [liberty::scale $library time]
    return [list [expr {$slew / $time}] [expr {$load / [liberty::scale $library capacitance]}]]
}

# nearest entry for ours, bilinear for the kit
proc lookup {side table x {y ""}} {
    if {$side eq "ours"} {
        return [liberty::nearest $table $x $y]
    }
    return [liberty::interpolate $table $x $y]
}

proc arc_of {pin related type} {
    foreach arc [liberty::timings $pin] {
        if {[dict get $arc related_pin] eq $related && [dict get $arc timing_type] eq $type} {
            return [dict get $arc group]
        }
    }
    return ""
}

proc power_of {pin related} {
    foreach group [liberty::groups $pin internal_power] {
        if {[liberty::attribute $group related_pin ""] eq $related} {
            return $group
        }
    }
    return ""
}

proc edge_of {related type} {
    switch -glob -- $type {
        *rising*  { return "$related (rising edge)" }
        *falling* { return "$related (falling edge)" }
    }
    return $related
}

# rows of label, unit, figure kind and arguments
proc rows {cell} {
    set rows {}
    lappend rows {Area um2 area}
    lappend rows {"Cell leakage" nW leakage}

    foreach name [liberty::pins $cell] {
        if {[liberty::attribute [liberty::pin $cell $name] direction] eq "input"} {
            lappend rows [list "Capacitance of $name" fF capacitance $name]
        }
    }

    foreach name [liberty::pins $cell] {
        foreach arc [liberty::timings [liberty::pin $cell $name]] {
            set related [dict get $arc related_pin]
            set type    [dict get $arc timing_type]
            if {$type ni {combinational rising_edge falling_edge}} {
                continue
            }
            set from [edge_of $related $type]
            foreach {label table edge} {
                "Delay"       cell_rise       rise
                "Delay"       cell_fall       fall
                "Output slew" rise_transition rise
                "Output slew" fall_transition fall
            } {
                lappend rows [list "$label $from to $name, $edge" ns delay $name $related $type $table]
            }
        }
    }

    foreach name [liberty::pins $cell] {
        foreach group [liberty::groups [liberty::pin $cell $name] internal_power] {
            set related [liberty::attribute $group related_pin ""]
            if {$related eq ""} {
                continue
            }
            foreach table {rise_power fall_power} edge {rise fall} {
                lappend rows [list "Internal energy $related to $name, $edge" fJ energy $name $related $table]
            }
        }
    }

    foreach name [liberty::pins $cell] {
        foreach arc [liberty::timings [liberty::pin $cell $name]] {
            set related [dict get $arc related_pin]
            set type    [dict get $arc timing_type]
            if {![regexp {^(setup|hold)_} $type -> check]} {
                continue
            }
            set to [edge_of $related $type]
            foreach table {rise_constraint fall_constraint} edge {rise fall} {
                lappend rows [list "[string totitle $check] of $name to $to, $edge" ns constraint $name $related $type $table]
            }
        }
    }
    return $rows
}

# one figure, empty where the cell lacks it
proc figure {side library cell kind args} {
    switch -- $kind {
        area {
            return [number %.3f [liberty::attribute $cell area]]
        }
        leakage {
            set leakage [liberty::attribute $cell cell_leakage_power]
            return [number %.4g [expr {$leakage * [liberty::scale $library leakage]}]]
        }
    }

    set name [lindex $args 0]
    if {$name ni [liberty::pins $cell]} {
        return ""
    }
    set pin [liberty::pin $cell $name]

    switch -- $kind {
        capacitance {
            set capacitance [liberty::attribute $pin capacitance]
            return [number %.2f [expr {$capacitance * [liberty::scale $library capacitance] * 1000}]]
        }
        delay - constraint {
            lassign $args name related type table
            set timing [arc_of $pin $related $type]
            if {$timing eq ""} {
                return ""
            }
            lassign [point $library] x y
            if {$kind eq "constraint"} {
                set y $x
            }
            set value [lookup $side [liberty::table $timing $table] $x $y]
            return [number %.3f [expr {$value * [liberty::scale $library time]}]]
        }
        energy {
            lassign $args name related table
            set group [power_of $pin $related]
            if {$group eq ""} {
                return ""
            }
            set femtojoule [expr {[liberty::scale $library capacitance] \
                * [liberty::scale $library voltage] ** 2 * 1000}]
            set value [lookup $side [liberty::table $group $table] {*}[point $library]]
            return [number %.2f [expr {$value * $femtojoule}]]
        }
    }
    error "unknown figure '$kind'"
}

#------------------------------------------------------------------------------
# Tables
#------------------------------------------------------------------------------

proc list_table {widths header rows} {
    set text ".. list-table::\n   :header-rows: 1\n   :widths: $widths\n\n"
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach item $row {
            set lead [expr {$first ? "   * -" : "     -"}]
            append text [string trimright "$lead $item"] "\n"
            set first 0
        }
    }
    return [string trimright $text]
}

proc pin_table {library cell} {
    global corners
    set rows {}
    foreach name [liberty::pins $cell] {
        set pin         [liberty::pin $cell $name]
        set direction   [liberty::attribute $pin direction]
        set capacitance ""
        set function    ""
        if {[liberty::has $pin capacitance]} {
            set capacitance [number %.2f [expr {[liberty::attribute $pin capacitance] \
                * [liberty::scale $library capacitance] * 1000}]]
        }
        if {$direction eq "output"} {
            set function "``[liberty::attribute $pin function]``"
        }
        lappend rows [list $name $direction $capacitance $function]
    }
    return [list_table "15 15 30 40" \
        [list Pin Direction "Capacitance at [lindex $corners 0] (fF)" Function] $rows]
}

proc figure_section {number ours kits cell kit} {
    global corners slew load
    set text "The $cell figures are the table entries nearest to an input slew of\
        $slew ns and a load of $load pF, with no interpolation. The $kit\
        figures are interpolated bilinearly in the kit's tables at exactly\
        $slew ns and $load pF. Setup and hold are read in the same way at\
        $slew ns on both pins, and internal energy is that of one output\
        transition at the lookup point."
    set text [wrap $text]

    set rows [rows [liberty::cell [lindex $ours 0] $cell]]
    set index 0
    foreach corner $corners library $ours kitLibrary $kits {
        incr index
        set ourCell [liberty::cell $library $cell]
        set kitCell [liberty::cell $kitLibrary $kit]
        set title "$number.$index $corner"
        append text "\n\n$title\n[string repeat - [string length $title]]\n\n"
        append text [wrap "The figures of $cell and $kit at $corner are listed in the table below."]
        append text "\n\n"

        set body {}
        foreach row $rows {
            set figure [lrange $row 2 end]
            set mine   [figure ours $library $ourCell {*}$figure]
            set theirs [figure kit $kitLibrary $kitCell {*}$figure]
            lassign $row label unit
            if {$mine eq ""} {
                error "no figure '$label' for $cell at $corner"
            }
            if {$theirs eq ""} {
                set theirs n/a
            }
            lappend body [list $label $unit $mine $theirs]
        }
        append text [list_table "46 10 22 22" [list Figure Unit $cell $kit] $body]
    }
    return $text
}

# clock-to-Q, setup and hold of a flip-flop beside the kit cell
proc timing_section {ours kits cell kit} {
    global corners slew load
    set text [wrap "The $cell figures are the table entries nearest to an input slew\
        of $slew ns and a load of $load pF, with no interpolation. The $kit\
        figures are interpolated bilinearly in the kit's tables at exactly\
        $slew ns and $load pF. Setup and hold are read in the same way at\
        $slew ns on both pins. The clock-to-Q delay, setup and hold at the\
        three corners are listed in the table below."]
    append text "\n\n"

    set rows {}
    foreach row [rows [liberty::cell [lindex $ours 0] $cell]] {
        lassign $row label unit kind name related type table
        if {$kind eq "constraint" || ($kind eq "delay" && $table in {cell_rise cell_fall})} {
            lappend rows $row
        }
    }
    if {[llength $rows] == 0} {
        error "$cell has no clock-to-Q, setup or hold arc"
    }

    set body {}
    foreach row $rows {
        lassign $row label unit
        foreach corner $corners library $ours kitLibrary $kits {
            set figure [lrange $row 2 end]
            set mine   [figure ours $library [liberty::cell $library $cell] {*}$figure]
            set theirs [figure kit $kitLibrary [liberty::cell $kitLibrary $kit] {*}$figure]
            if {$mine eq ""} {
                error "no figure '$label' for $cell at $corner"
            }
            if {$theirs eq ""} {
                set theirs n/a
            }
            lappend body [list $label $unit $corner $mine $theirs]
        }
    }
    append text [list_table "38 8 18 18 18" [list Figure Unit Corner $cell $kit] $body]
    return $text
}

# user-defined prediction attributes at every corner
proc prediction_section {ours cell} {
    global corners
    set text [wrap "The prediction attributes of $cell in the Liberty files of the\
        three corners are listed in the table below."]
    append text "\n\n"

    set values [lmap library $ours {liberty::prediction $library [liberty::cell $library $cell]}]
    set body {}
    foreach name [dict keys [lindex $values 0]] {
        set row [list "``$name``" ns]
        foreach figures $values {
            lappend row [number %.3f [dict get $figures $name]]
        }
        lappend body $row
    }
    append text [list_table "34 12 18 18 18" [concat Attribute Unit $corners] $body]
    return $text
}

# area beside the kit cell and the kit assembly of the same function
proc area_section {ours cell kit kitCells assembly} {
    global corners
    set areas [lmap library $ours {liberty::attribute [liberty::cell $library $cell] area}]
    if {[llength [lsort -unique -real $areas]] != 1} {
        error "area of $cell differs between the corners: [join $areas {, }]"
    }
    set kitArea [liberty::attribute [dict get $kitCells $kit] area]
    set sum 0.0
    foreach name $assembly {
        set sum [expr {$sum + [liberty::attribute [dict get $kitCells $name] area]}]
    }
    set short [lmap name [lrange $assembly 1 end] {regsub {^sky130_fd_sc_hd__} $name ""}]
    set parts "[lindex $assembly 0], [join [lrange $short 0 end-1] {, }] and [lindex $short end]"

    set text [wrap "The area of $cell is listed in the table below beside that of\
        $kit and that of an assembly of the kit cells $parts, as the kit's\
        Liberty file at [lindex $corners 0] gives them."]
    append text "\n\n"
    set body [list \
        [list $cell [number %.3f [lindex $areas 0]]] \
        [list $kit [number %.3f $kitArea]] \
        [list "$parts together" [number %.3f $sum]]]
    append text [list_table "70 30" [list Cell "Area (um2)"] $body]
    return $text
}

# Inline literals are kept whole, so that none spans two lines.
proc wrap {text {width 75}} {
    set lines {}
    set line  ""
    foreach word [regexp -all -inline {``[^`]*``\S*|\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return [join $lines \n]
}

#------------------------------------------------------------------------------
# Template
#------------------------------------------------------------------------------

# kit cell, kit assembly, kind, figure section number and lines
proc read_template {path} {
    set lines [split [slurp $path template] \n]

    set kits [lsearch -all -regexp $lines {^\.\. kit:}]
    if {[llength $kits] != 1} {
        error "template [shown $path] needs exactly one line '.. kit: NAME', has [llength $kits]"
    }
    set kitLine [lindex $lines [lindex $kits 0]]
    if {![regexp {^\.\. kit:\s*(\S+)\s*$} $kitLine -> kit]} {
        error "template [shown $path]: cannot read the kit cell from '$kitLine'"
    }

    set assembly {}
    set assemblies [lsearch -all -regexp $lines {^\.\. assembly:}]
    if {[llength $assemblies] > 1} {
        error "template [shown $path] has [llength $assemblies] lines '.. assembly:', not one"
    }
    if {[llength $assemblies] == 1} {
        set assemblyLine [lindex $lines [lindex $assemblies 0]]
        regexp {^\.\. assembly:(.*)$} $assemblyLine -> names
        set assembly [regexp -all -inline {\S+} $names]
        if {[llength $assembly] < 2} {
            error "template [shown $path]: '.. assembly:' must name at least two kit cells"
        }
    }
    foreach index [lsort -integer -decreasing [concat $kits $assemblies]] {
        set lines [lreplace $lines $index $index]
    }
    while {[llength $lines] > 0 && [string trim [lindex $lines 0]] eq ""} {
        set lines [lrange $lines 1 end]
    }

    # placeholders
    set text [join $lines \n]
    foreach {match key} [regexp -all -inline {@(\w*)@} $text] {
        if {$key ni {PINS FIGURES RUN TIMING PREDICTION AREAS}} {
            error "template [shown $path]: unknown placeholder $match"
        }
    }
    set flipflop [regexp {@(TIMING|PREDICTION|AREAS)@} $text]
    if {$flipflop} {
        set keys {PINS RUN TIMING PREDICTION AREAS}
    } else {
        set keys {PINS FIGURES RUN}
    }
    foreach key $keys {
        set found [lsearch -all -regexp $lines "^\\s*@$key@\\s*\$"]
        set count [regexp -all "@$key@" $text]
        if {[llength $found] != 1 || $count != 1} {
            error "template [shown $path] needs @$key@ once on a line of its own"
        }
    }
    if {$flipflop && [string match *@FIGURES@* $text]} {
        error "template [shown $path] holds @FIGURES@ beside @TIMING@, @PREDICTION@ and @AREAS@"
    }
    if {$flipflop && [llength $assembly] == 0} {
        error "template [shown $path] needs a line '.. assembly: NAME NAME ...' for @AREAS@"
    }
    if {!$flipflop && [llength $assembly] > 0} {
        error "template [shown $path] has a line '.. assembly:' but no @AREAS@"
    }

    # number of the section that holds the figures
    set number ""
    if {!$flipflop} {
        set previous ""
        foreach line $lines {
            if {[regexp {^=+$} $line] && [regexp {^(\d+)\s+\S} $previous -> found]} {
                set number $found
            }
            if {[string trim $line] eq "@FIGURES@"} {
                break
            }
            set previous $line
        }
        if {$number eq ""} {
            error "template [shown $path]: @FIGURES@ is under no numbered section"
        }
    }
    return [dict create kit $kit assembly $assembly flipflop $flipflop number $number lines $lines]
}

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

proc main {arguments} {
    global usage corners env
    if {[llength $arguments] != 4} {
        error $usage
    }
    lassign $arguments cell templatePath libdir out

    set template [read_template $templatePath]
    set kit      [dict get $template kit]

    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; it must name the folder that holds sky130A"
    }
    set kitDirectory [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]

    if {![file isdirectory $libdir]} {
        error "no Liberty folder $libdir"
    }
    set hash [commit $libdir]

    # libraries
    set ours {}
    set kits {}
    foreach corner $corners {
        set path    [file join $libdir canary_$corner.lib]
        set library [liberty::read $path]
        if {[liberty::name $library] ne "canary_$corner"} {
            error "$path holds library '[liberty::name $library]', not canary_$corner"
        }
        liberty::cell $library $cell
        lappend ours $library

        set kitPath [file join $kitDirectory sky130_fd_sc_hd__$corner.lib]
        if {![file isfile $kitPath]} {
            error "no kit Liberty file for $corner under PDK_ROOT ($kitPath)"
        }
        lappend kits [liberty::read_cell $kitPath $kit]
    }

    # placeholders
    set tt [lindex $ours 0]
    set filled [dict create \
        PINS    [pin_table $tt [liberty::cell $tt $cell]] \
        RUN     [wrap "The figures of $cell were taken from the Liberty files\
            that ``make char`` wrote to [shown $libdir]/ and that commit $hash\
            holds, and this page was written from them by ``make datasheets``.\
            Cell leakage is simulated with ngspice's default gmin of 1e-12 S,\
            so it is an upper bound on the cell's own leakage and is not\
            comparable with the kit cell's figure."]]
    if {[dict get $template flipflop]} {
        set assembly [dict get $template assembly]
        set kitPath  [file join $kitDirectory sky130_fd_sc_hd__[lindex $corners 0].lib]
        set kitCells {}
        foreach name [lsort -unique [concat [list $kit] $assembly]] {
            dict set kitCells $name [liberty::cell [liberty::read_cell $kitPath $name] $name]
        }
        dict set filled TIMING     [timing_section $ours $kits $cell $kit]
        dict set filled PREDICTION [prediction_section $ours $cell]
        dict set filled AREAS      [area_section $ours $cell $kit $kitCells $assembly]
    } else {
        dict set filled FIGURES [figure_section [dict get $template number] $ours $kits $cell $kit]
    }

    set body {}
    foreach line [dict get $template lines] {
        if {[regexp {^\s*@(\w+)@\s*$} $line -> key]} {
            lappend body [dict get $filled $key]
        } else {
            lappend body $line
        }
    }

    set header ".. Generated by make datasheets (char/datasheet.tcl) from [shown $libdir]/canary_*.lib"
    append header " and [shown $templatePath]; do not edit.\n\n"

    deliver $out $header[join $body \n]
}

if {[catch {main $argv} message]} {
    puts stderr "datasheet.tcl: $message"
    exit 1
}
