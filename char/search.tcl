#------------------------------------------------------------------------------
# search.tcl   Seeded secant search for a constraint
#------------------------------------------------------------------------------

# The search finds the least x (ns) at which a criterion f(x) <= 0 holds,
# where larger x is the safe side and x = reach is known to pass. f is
# "fail" when the cell did not switch at all, which gives no slope, so such
# an end is bisected; between two measured ends the step is a secant.

namespace eval search {
    variable tolerance 0.001
    variable limit     20
    variable reach     1.0
    variable first     0.05
}

proc search::start {seed fpass} {
    variable reach
    variable first
    search::check $fpass
    if {$fpass eq "fail" || $fpass > 0} {
        error "no passing point at $reach ns"
    }
    return [dict create x $seed count 0 state seed low {} high {} \
                        flow {} fhigh {} fpass $fpass side {} step $first]
}

proc search::check {f} {
    if {$f ne "fail" && ![string is double -strict $f]} {
        error "criterion \"$f\" is no number"
    }
}

proc search::done {search} {
    return [expr {[dict get $search state] eq "done"}]
}

proc search::result {search} {
    if {![search::done $search]} {
        error "the search has no result yet"
    }
    return [dict get $search high]
}

proc search::step {search f} {
    variable tolerance
    variable limit
    variable reach
    search::check $f
    set x [dict get $search x]
    dict incr search count
    set pass [expr {$f ne "fail" && $f <= 0}]

    # bracket
    switch -- [dict get $search state] {
        seed {
            dict set search state [expr {$pass ? "down" : "up"}]
            dict set search [expr {$pass ? "high" : "low"}] $x
            dict set search [expr {$pass ? "fhigh" : "flow"}] $f
        }
        down - up {
            set state [dict get $search state]
            if {$pass} {
                dict set search high $x
                dict set search fhigh $f
            } else {
                dict set search low $x
                dict set search flow $f
            }
            if {($state eq "down") != $pass} {
                dict set search state inside
            }
        }
        inside {
            if {$pass} {
                if {[dict get $search side] eq "high"} {
                    dict set search flow [search::halve [dict get $search flow]]
                }
                dict set search high $x
                dict set search fhigh $f
                dict set search side high
            } else {
                if {[dict get $search side] eq "low"} {
                    dict set search fhigh [search::halve [dict get $search fhigh]]
                }
                dict set search low $x
                dict set search flow $f
                dict set search side low
            }
        }
        default {
            error "the search is over"
        }
    }

    # next point
    if {[dict get $search state] eq "inside"} {
        set low  [dict get $search low]
        set high [dict get $search high]
        if {$high - $low <= $tolerance * (1 + 1e-9)} {
            dict set search state done
            return $search
        }
        set flow  [dict get $search flow]
        set fhigh [dict get $search fhigh]
        if {[dict get $search flow] eq "fail" || $flow <= $fhigh} {
            set next [expr {($low + $high) / 2.0}]
        } else {
            set next [expr {$high - $fhigh * ($high - $low) / ($fhigh - $flow)}]
        }
        set margin [expr {$tolerance / 2.0}]
        set next [expr {max($low + $margin, min($high - $margin, $next))}]
    } else {
        set step [dict get $search step]
        set down [expr {[dict get $search state] eq "down"}]
        set next [expr {$down ? $x - $step : $x + $step}]
        dict set search step [expr {$step * 2}]
        if {$down && $next < -$reach} {
            if {$x <= -$reach} {
                error "no failing point within $reach ns"
            }
            set next [expr {-$reach}]
        }
        if {!$down && $next >= $reach} {
            dict set search high $reach
            dict set search fhigh [dict get $search fpass]
            dict set search state inside
            set next [expr {([dict get $search low] + $reach) / 2.0}]
        }
    }
    if {[dict get $search count] >= $limit} {
        error "the search did not converge in $limit transients"
    }
    dict set search x $next
    return $search
}

# Illinois halving of the end that stayed, so the secant keeps moving
proc search::halve {f} {
    if {$f eq "fail"} {
        return $f
    }
    return [expr {$f / 2.0}]
}
