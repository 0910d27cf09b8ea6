# Drawn line measurements

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval drawn {}

# delay from each differential crossing of a stage's input to the same crossing of its output
# Edges before start are left out, and the next count input edges are paired, each given as its
# direction and its delay. An output edge
# of the other direction, or none before the next input edge, means the stage did not pass
# that edge, and fails.
proc drawn::stage_delays {time input output start count} {
    measure::waveform $time $input
    measure::waveform $time $output
    measure::numbers start [list $start]
    if {![string is integer -strict $count] || $count < 1} {
        error "drawn: the edge count must be a whole number of at least 1, not $count"
    }

    # list both edges of each signal with their direction
    set inputs {}
    set outputs {}
    foreach edge {rise fall} {
        foreach t [measure::crossings $time $input 0 $edge] {
            lappend inputs [list $t $edge]
        }
        foreach t [measure::crossings $time $output 0 $edge] {
            lappend outputs [list $t $edge]
        }
    }
    set inputs [lsort -real -index 0 $inputs]
    set outputs [lsort -real -index 0 $outputs]

    # keep the settled input edges
    set kept {}
    foreach entry $inputs {
        if {[lindex $entry 0] >= $start} {
            lappend kept $entry
        }
    }
    if {[llength $kept] < $count + 1} {
        error "drawn: the input has [llength $kept] edges after [format %.4g $start] s, needs [expr {$count + 1}]"
    }

    # pair each input edge with the first output edge after it
    set delays {}
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $kept $index] at edge
        set next [lindex $kept $index+1 0]
        set found ""
        foreach entry $outputs {
            if {[lindex $entry 0] > $at} {
                set found $entry
                break
            }
        }
        if {$found eq "" || [lindex $found 0] >= $next} {
            error "drawn: no output edge follows the input $edge at [format %.4g $at] s within its half cycle"
        }
        if {[lindex $found 1] ne $edge} {
            error "drawn: the input $edge at [format %.4g $at] s is followed by an output [lindex $found 1]"
        }
        lappend delays [list $edge [expr {[lindex $found 0] - $at}]]
    }
    return $delays
}

# time after start from which a waveform stays within a fraction of its final value
# The final value is the last sample. The waveform must then have held still for the hold time,
# moving by at most a tenth of the band, or it has not settled and the call fails. A waveform
# inside the band from start on gives zero.
proc drawn::settle_time {time values start fraction hold} {
    measure::waveform $time $values
    measure::numbers "start, fraction and hold" [list $start $fraction $hold] 3
    if {$fraction <= 0 || $hold <= 0} {
        error "drawn: the fraction and the hold time must be positive"
    }
    set first [lindex $time 0]
    set last [lindex $time end]
    if {$start < $first || $start + $hold > $last} {
        error "drawn: start [format %.4g $start] s and hold [format %.4g $hold] s do not fit a waveform from [format %.4g $first] to [format %.4g $last] s"
    }
    set final [lindex $values end]
    set band [expr {abs($final) * $fraction}]
    if {$band == 0} {
        error "drawn: a final value of zero has no band"
    }

    # check that the end of the run held still
    set low $final
    set high $final
    foreach t $time value $values {
        if {$t >= $last - $hold} {
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
    }
    if {$high - $low > $band / 10.0} {
        error [format "drawn: the waveform moves by %.4g over the last %.4g s, more than a tenth of its band of %.4g" \
            [expr {$high - $low}] $hold $band]
    }

    # find the last sample outside the band
    set index [expr {[llength $values] - 1}]
    while {$index >= 0 && abs([lindex $values $index] - $final) <= $band} {
        incr index -1
    }
    if {$index < 0} {
        return 0.0
    }

    # interpolate the entry into the band
    set outside [lindex $values $index]
    set inside [lindex $values $index+1]
    set level [expr {$outside > $final ? $final + $band : $final - $band}]
    set t0 [lindex $time $index]
    set t1 [lindex $time $index+1]
    set entry [expr {$t0 + ($level - $outside) * ($t1 - $t0) / double($inside - $outside)}]
    if {$entry > $last - $hold} {
        error "drawn: the waveform enters its band at [format %.4g $entry] s, inside the hold time"
    }
    return [expr {max(0.0, $entry - $start)}]
}
