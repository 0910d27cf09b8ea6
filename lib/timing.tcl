# Timing measurements of the ripple, mismatch and offset runs

namespace eval timing {}

# check a list of numbers
proc timing::numbers {what values {least 1}} {
    if {[llength $values] < $least} {
        error "timing: $what has [llength $values] values, needs $least"
    }
    foreach value $values {
        if {![string is double -strict $value]
                || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            error "timing: $what holds a non-number: $value"
        }
    }
}

# check a list of increasing times
proc timing::increasing {what times {least 1}} {
    numbers $what $times $least
    foreach a [lrange $times 0 end-1] b [lrange $times 1 end] {
        if {$b <= $a} {
            error "timing: $what do not increase at $b"
        }
    }
}

# peak-to-peak spread of the delays whose reference edge lies in a window
# Each delay belongs to the reference edge of the same index. The run must
# cover the window: no reference edge may be missing inside it, and the last
# one may lie at most one reference period before its end.
proc timing::window_spread {reference delays start stop} {
    increasing "reference edges" $reference 2
    numbers delays $delays
    numbers window [list $start $stop]
    if {$stop <= $start} {
        error "timing: empty window from $start to $stop"
    }
    set period [expr {([lindex $reference end] - [lindex $reference 0]) / ([llength $reference] - 1.0)}]

    # pick the delays in the window
    set chosen {}
    set previous ""
    foreach edge $reference delay $delays {
        if {$edge < $start || $edge >= $stop} {
            continue
        }
        if {$delay eq ""} {
            error [format "timing: no delay for the reference edge at %.4g s" $edge]
        }
        if {$previous ne "" && $edge - $previous > 1.5 * $period} {
            error [format "timing: a reference edge is missing after %.4g s" $previous]
        }
        lappend chosen $delay
        set previous $edge
    }
    if {[llength $chosen] < 2} {
        error "timing: [llength $chosen] reference edges in the window, needs 2"
    }
    if {[lindex $reference end] < $stop - $period} {
        error [format "timing: the edges end at %.4g s, before the window ends at %.4g s" \
            [lindex $reference end] $stop]
    }
    return [expr {[tcl::mathfunc::max {*}$chosen] - [tcl::mathfunc::min {*}$chosen]}]
}

# chain edge lists in order: the first edge of each list after the one before
proc timing::chain {lists start} {
    numbers start [list $start]
    set time $start
    set result {}
    set index 0
    foreach edges $lists {
        increasing "edge list $index" $edges
        set next ""
        foreach edge $edges {
            if {$edge > $time} {
                set next $edge
                break
            }
        }
        if {$next eq ""} {
            error [format "timing: edge list %d has no edge after %.4g s" $index $time]
        }
        lappend result $next
        set time $next
        incr index
    }
    return $result
}

# differences between successive phases
proc timing::spacings {phases} {
    increasing phases $phases 2
    set result {}
    foreach a [lrange $phases 0 end-1] b [lrange $phases 1 end] {
        lappend result [expr {$b - $a}]
    }
    return $result
}

# largest deviation of the spacings from an even split of the period
proc timing::spacing_error {spacings period} {
    numbers spacings $spacings
    numbers period [list $period]
    if {$period <= 0} {
        error "timing: the period must be positive"
    }
    set ideal [expr {$period / [llength $spacings]}]
    set total [tcl::mathop::+ {*}$spacings]
    if {abs($total - $period) > 0.25 * $ideal} {
        error [format "timing: the spacings add up to %.4g s, not one period of %.4g s" $total $period]
    }
    set result 0.0
    foreach spacing $spacings {
        set result [expr {max($result, abs($spacing - $ideal))}]
    }
    return $result
}

# mean of equal-length lists, element by element
proc timing::average {lists} {
    if {[llength $lists] == 0} {
        error "timing: nothing to average"
    }
    set count [llength [lindex $lists 0]]
    set sums [lrepeat $count 0.0]
    foreach values $lists {
        numbers values $values
        if {[llength $values] != $count} {
            error "timing: cannot average [llength $values] values with $count"
        }
        set index 0
        foreach value $values {
            lset sums $index [expr {[lindex $sums $index] + $value}]
            incr index
        }
    }
    set result {}
    foreach sum $sums {
        lappend result [expr {$sum / [llength $lists]}]
    }
    return $result
}

# find where a monotonic sampled function crosses zero
# Two neighbours that bracket zero are interpolated. Without a bracket the
# line through the two points nearest to zero is extended.
proc timing::zero_crossing {xs ys} {
    increasing "x values" $xs 2
    numbers "y values" $ys 2
    if {[llength $xs] != [llength $ys]} {
        error "timing: [llength $xs] x values for [llength $ys] y values"
    }
    set slopes {}
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        lappend slopes [expr {double($y1 - $y0) / ($x1 - $x0)}]
    }
    set rising [expr {[lindex $slopes 0] > 0}]
    foreach slope $slopes {
        if {$slope == 0 || ($slope > 0) != $rising} {
            error "timing: the function is not monotonic over the points"
        }
    }

    # interpolate a bracket
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {$y0 == 0} {
            return $x0
        }
        if {$y0 * $y1 <= 0} {
            return [expr {$x0 - $y0 * double($x1 - $x0) / ($y1 - $y0)}]
        }
    }

    # extend the end nearest to zero
    if {abs([lindex $ys 0]) < abs([lindex $ys end])} {
        lassign [lrange $xs 0 1] x0 x1
        lassign [lrange $ys 0 1] y0 y1
    } else {
        lassign [lrange $xs end-1 end] x0 x1
        lassign [lrange $ys end-1 end] y0 y1
    }
    return [expr {$x0 - $y0 * double($x1 - $x0) / ($y1 - $y0)}]
}

# value of largest magnitude, the first one on a tie
proc timing::worst {values} {
    numbers values $values
    set result [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

# duty cycle of the period that starts at the first rising crossing after start
# The high time runs from that rising crossing to the next falling one.
proc timing::duty {rises falls start period} {
    increasing "rising crossings" $rises
    increasing "falling crossings" $falls
    numbers "start and period" [list $start $period]
    if {$period <= 0} {
        error "timing: the period must be positive"
    }
    lassign [chain [list $rises $falls] $start] rise fall
    set high [expr {$fall - $rise}]
    if {$high >= $period} {
        error [format "timing: the waveform stays high for %.4g s, over a period" $high]
    }
    return [expr {$high / $period}]
}
