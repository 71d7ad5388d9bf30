#------------------------------------------------------------------------------
# summary.tcl   Transients and CPU time of a characterisation
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] files.tcl]

proc summary {paths} {
    if {[llength $paths] == 0} {
        error "no results named"
    }
    set transients 0
    set cpu 0.0
    foreach path $paths {
        set result [slurp $path "characterisation result"]
        foreach key {transients cpu} {
            if {[catch {dict get $result $key} value] || ![string is double -strict $value]} {
                error "$path gives no $key"
            }
        }
        incr transients [dict get $result transients]
        set cpu [expr {$cpu + [dict get $result cpu]}]
    }
    return [format "characterisation: %d processes, %d transients, %.2f CPU-minutes" \
                [llength $paths] $transients [expr {$cpu / 60.0}]]
}

if {[catch {puts [summary $argv]} message]} {
    puts stderr "summary: $message"
    exit 1
}
