#------------------------------------------------------------------------------
# ngspice.tcl   One ngspice process driven through a pipe
#------------------------------------------------------------------------------

namespace eval ngspice {
    variable marker 0
    variable running [list]
}

# Start ngspice and read the deck. The kit's settings come first, because
# without its compatibility mode every device instance takes tens of
# milliseconds to expand.
proc ngspice::open {deck} {
    if {![file isfile $deck]} {
        error "no deck $deck"
    }
    # run in the deck's folder, where ngspice leaves its own files
    set previous [pwd]
    cd [file dirname [file normalize $deck]]
    set failed [catch {::open "|ngspice -p 2>@1" r+} chan]
    cd $previous
    if {$failed} {
        error "ngspice cannot start: $chan"
    }
    fconfigure $chan -buffering line -translation lf
    variable running
    lappend running $chan
    set sim [dict create chan $chan transients 0]
    ngspice::command sim "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    ngspice::errors [ngspice::command sim "source [file normalize $deck]"]
    return $sim
}

# Send one or more command lines and collect what ngspice prints up to a
# marker, so that the pipe never fills while commands are still queued.
proc ngspice::command {simvar lines} {
    upvar 1 $simvar sim
    variable marker
    set chan [dict get $sim chan]
    incr marker
    foreach line [split $lines \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        puts $chan $line
        if {[regexp {^tran\M} $line]} {
            dict incr sim transients
        }
    }
    puts $chan "echo @@end $marker"
    set reply [list]
    while {1} {
        if {[gets $chan line] < 0} {
            set log [join [lrange $reply end-20 end] \n]
            catch {::close $chan}
            error "ngspice ended before its reply\n$log"
        }
        if {$line eq "@@end $marker"} break
        lappend reply $line
    }
    return $reply
}

# Run one transient. With missing set, a measure that finds no crossing is
# left out of the result instead of stopping the run.
proc ngspice::tran {simvar step stop {missing 0}} {
    upvar 1 $simvar sim
    return [ngspice::results [ngspice::command sim "tran $step $stop"] $missing]
}

# Measures on the last transient, as meas commands; one that finds no
# crossing is left out.
proc ngspice::measure {simvar lines} {
    upvar 1 $simvar sim
    return [ngspice::results [ngspice::command sim $lines] 1]
}

proc ngspice::results {reply missing} {
    if {$missing} {
        set kept [list]
        foreach line $reply {
            if {[regexp {^\s*Error: measure\s+\S+\s+(trig|targ|when)} $line]
                    || [regexp {^\s*\.?meas\s.*\sfailed!$} $line]} {
                continue
            }
            lappend kept $line
        }
        set reply $kept
    }
    ngspice::errors $reply
    return [ngspice::measures $reply]
}

# Anything that looks like an error is one, so no figure comes from a run
# that went wrong.
proc ngspice::errors {reply} {
    set bad [list]
    foreach line $reply {
        if {[regexp -nocase {error|failed|abort|singular|timestep too small|not found|unknown} $line]} {
            lappend bad $line
        }
    }
    if {[llength $bad] > 0} {
        error "ngspice: [join [lrange $bad 0 9] \n]"
    }
}

# measure results
proc ngspice::measures {reply} {
    set result [dict create]
    foreach line $reply {
        if {[regexp {^ngspice \d+ ->} $line]} continue
        if {[regexp {^([a-z][a-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "garbled result line: $line"
            }
            dict set result $name $value
        }
    }
    return $result
}

# CPU seconds of the ngspice process, then stop it
proc ngspice::close {simvar} {
    upvar 1 $simvar sim
    set chan [dict get $sim chan]
    set cpu [ngspice::cpu [pid $chan]]
    variable running
    set running [lsearch -all -inline -exact -not $running $chan]
    puts $chan quit
    flush $chan
    while {[gets $chan line] >= 0} {}
    if {[catch {::close $chan} message]} {
        if {![string match "*ngspice-* done*" $message]} {
            error "ngspice: $message"
        }
    }
    return $cpu
}

proc ngspice::cpu {pid} {
    set handle [::open /proc/$pid/stat]
    set stat [read $handle]
    ::close $handle
    set fields [split [string range $stat [expr {[string last ) $stat] + 2}] end] " "]
    set ticks [expr {[lindex $fields 11] + [lindex $fields 12]}]
    return [expr {$ticks / 100.0}]
}

# after an error, so that no ngspice outlives its characteriser
proc ngspice::stop {} {
    variable running
    foreach chan $running {
        catch {puts $chan quit; flush $chan}
        catch {::close $chan}
    }
    set running [list]
}
