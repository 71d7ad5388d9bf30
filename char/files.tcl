#------------------------------------------------------------------------------
# files.tcl   Reading files and naming them in messages
#------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]

# a path as the repository names it
proc shown {path} {
    global root
    set full [file normalize $path]
    if {$full eq $root} {
        return .
    }
    if {[string first $root/ $full] == 0} {
        return [string range $full [string length $root/] end]
    }
    return [file tail $full]
}

proc slurp {path what} {
    if {![file isfile $path]} {
        error "no $what $path"
    }
    set channel [open $path r]
    set content [read $channel]
    close $channel
    return $content
}

# Write through a temporary file, so that a failed run leaves no output.
proc deliver {path text} {
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    if {[catch {
        set channel [open $temporary w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $temporary $path
    } message]} {
        file delete $temporary
        error $message
    }
}
