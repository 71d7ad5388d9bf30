#------------------------------------------------------------------------------
# build.tcl   Run one cell generator in batch Magic
#------------------------------------------------------------------------------

set lib_dir [file dirname [file normalize [info script]]]

if {![info exists env(CELL)] || $env(CELL) eq ""} {
    puts stderr "build.tcl: set CELL to the cell to build"
    exit 1
}
set cell_name $env(CELL)
set out_dir   [expr {[info exists env(OUT)] ? $env(OUT) : "build"}]
set generator [expr {[info exists env(GENERATOR)] ? $env(GENERATOR) \
    : [file join $lib_dir .. $cell_name $cell_name.tcl]}]

if {![file exists $generator]} {
    puts stderr "build.tcl: no generator $generator"
    exit 1
}

source [file join $lib_dir cell.tcl]
source [file join $lib_dir gates.tcl]

if {[catch {source $generator} message]} {
    puts stderr "build.tcl: $cell_name: $message"
    exit 1
}
exit 0
