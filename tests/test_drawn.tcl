# Drawn line measurement tests

source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root lib sim.tcl]
source [file join $root lib drawn.tcl]

set cases [file join $root tests cases drawn]
set period 1.25e-9
set step 1e-12

# make a clock from its crossing times
# It swings from -1 to 1, crossing zero at each time with a slope of 1/ramp.
proc clock_wave {rises falls stop step {ramp 20e-12}} {
    set crossings {}
    foreach t $rises {
        lappend crossings [list $t 1]
    }
    foreach t $falls {
        lappend crossings [list $t -1]
    }
    set crossings [lsort -real -index 0 $crossings]
    set level [expr {-[lindex $crossings 0 1]}]
    set time {}
    set values {}
    set index 0
    for {set k 0} {$k * $step <= $stop} {incr k} {
        set t [expr {$k * $step}]
        set value $level
        foreach entry $crossings {
            lassign $entry at sign
            if {abs($t - $at) < $ramp} {
                set value [expr {$sign * ($t - $at) / $ramp}]
                break
            }
            if {$t >= $at + $ramp} {
                set value $sign
            }
        }
        lappend time $t
        lappend values $value
    }
    return [list $time $values]
}

# make edge times a period apart
proc edge_times {first count period} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {$first + $k * $period}]
    }
    return $result
}

set stop [expr {6 * $period}]
set inRises [edge_times 0.1e-9 6 $period]
set inFalls [edge_times [expr {0.1e-9 + $period / 2}] 6 $period]
lassign [clock_wave $inRises $inFalls $stop $step] time input

# output late by 100 ps on rising edges and 140 ps on falling ones
set outRises [edge_times 0.2e-9 6 $period]
set outFalls [edge_times [expr {0.24e-9 + $period / 2}] 6 $period]
lassign [clock_wave $outRises $outFalls $stop $step] - output

# stage delays
# split the pairs into directions and delays
proc directions {pairs} {
    lmap pair $pairs {lindex $pair 0}
}
proc delays {pairs} {
    lmap pair $pairs {lindex $pair 1}
}

test stage-delays-known {each settled edge gives its own delay, in time order, rising first} -body {
    delays [drawn::stage_delays $time $input $output [expr {2 * $period}] 4]
} -match fs -result [list 100e-12 140e-12 100e-12 140e-12]

test stage-delays-known-edges {each delay carries its edge} -body {
    directions [drawn::stage_delays $time $input $output [expr {2 * $period}] 4]
} -result {rise fall rise fall}

test stage-delays-falling-first {a start between the edges begins with the falling edge} -body {
    delays [drawn::stage_delays $time $input $output [expr {2.2 * $period}] 4]
} -match fs -result [list 140e-12 100e-12 140e-12 100e-12]

test stage-delays-falling-first-edges {a falling first edge is named so} -body {
    directions [drawn::stage_delays $time $input $output [expr {2.2 * $period}] 4]
} -result {fall rise fall rise}

test stage-delays-swapped-delays {the faster edge is found on either side} -body {
    lassign [clock_wave [edge_times 0.24e-9 6 $period] [edge_times [expr {0.2e-9 + $period / 2}] 6 $period] \
        $stop $step] - late
    measure::mean [delays [drawn::stage_delays $time $input $late [expr {2 * $period}] 4]]
} -match fs -result 120e-12

test stage-delays-mean {the mean is exactly between the two edges, not twice either} -body {
    expr {[measure::mean [delays [drawn::stage_delays $time $input $output [expr {2 * $period}] 6]]] * 1e12}
} -match micro -result 120.0

test stage-delays-inverted {an inverted output fails} -body {
    drawn::stage_delays $time $input [lmap value $output {expr {-$value}}] [expr {2 * $period}] 4
} -returnCodes error -match glob -result {*input rise at * is followed by an output fall*}

test stage-delays-stuck {an output that stops switching fails} -body {
    lassign [clock_wave [list 0.2e-9] [list [expr {0.2e-9 + $period / 2}]] $stop $step] - stuck
    drawn::stage_delays $time $input $stuck [expr {2 * $period}] 4
} -returnCodes error -match glob -result {*no output edge follows the input * within its half cycle*}

test stage-delays-short {too few settled edges fail} -body {
    drawn::stage_delays $time $input $output [expr {4 * $period}] 6
} -returnCodes error -match glob -result {*needs 7*}

test stage-delays-garbled {a waveform with a non-number fails} -body {
    drawn::stage_delays $time [lreplace $input 10 10 nan] $output 0 4
} -returnCodes error -match glob -result {*non-number*}

test stage-delays-unequal {an output shorter than its time fails} -body {
    drawn::stage_delays $time $input [lrange $output 1 end] 0 4
} -returnCodes error -match glob -result {*time points*}

test stage-delays-count {a count that is not a whole number fails} -body {
    drawn::stage_delays $time $input $output 0 2.5
} -returnCodes error -match glob -result {*whole number*}

# a stage bench waveform, 800 MHz from 10 to 12 ns of a tt run, whose deck read 80.93 ps
test stage-delays-bench {a wrdata file of the stage bench gives the deck's delay} -body {
    set data [sim::wrdata [file join $cases stage_fast_wave.txt]]
    set pairs [drawn::stage_delays [dict get $data time] [dict get $data din] [dict get $data dout] 10e-9 2]
    format %.2f [expr {[measure::mean [delays $pairs]] * 1e12}]
} -result 80.93

# make an exponential settling after a start
proc settling {start tau final from stop step} {
    set time {}
    set values {}
    for {set k 0} {$k * $step <= $stop} {incr k} {
        set t [expr {$k * $step}]
        lappend time $t
        if {$t < $start} {
            lappend values $from
        } else {
            lappend values [expr {$final + ($from - $final) * exp(-($t - $start) / $tau)}]
        }
    }
    return [list $time $values]
}

# settling time
test settle-rising {a rise settles into 1 % after tau ln 100} -body {
    lassign [settling 1e-6 100e-9 0.95 0.0 5e-6 1e-9] time values
    format %.1f [expr {[drawn::settle_time $time $values 1e-6 0.01 1e-6] * 1e9}]
} -result 460.5

test settle-falling {a fall from above settles at the same time} -body {
    lassign [settling 1e-6 100e-9 0.95 1.9 5e-6 1e-9] time values
    format %.1f [expr {[drawn::settle_time $time $values 1e-6 0.01 1e-6] * 1e9}]
} -result 460.5

test settle-fraction {a band of 2 % settles after tau ln 50} -body {
    lassign [settling 1e-6 100e-9 0.95 0.0 5e-6 1e-9] time values
    format %.1f [expr {[drawn::settle_time $time $values 1e-6 0.02 1e-6] * 1e9}]
} -result 391.2

test settle-last-exit-high {the last exit counts when it is above the band} -body {
    drawn::settle_time {0 1 2 3 4 5 6 7 8 9 10} {0 1.5 1 0.5 1 1.5 1 1 1 1 1} 1 0.1 3
} -match micro -result 4.8

test settle-last-exit-low {the last exit counts when it is below the band} -body {
    drawn::settle_time {0 1 2 3 4 5 6 7 8 9 10} {0 0.5 1 1.5 1 0.5 1 1 1 1 1} 1 0.1 3
} -match micro -result 4.8

test settle-inside {a waveform inside its band from the start gives zero} -body {
    drawn::settle_time {0 1 2 3 4 5} {0 1.005 1 1 1 1} 1 0.01 2
} -match micro -result 0.0

test settle-moving {a waveform still moving at the end fails} -body {
    drawn::settle_time {0 1 2 3 4 5} {0 0.5 0.9 0.95 0.98 1} 1 0.01 2
} -returnCodes error -match glob -result {*moves by * over the last *}

test settle-dead {a waveform that stays at zero fails} -body {
    drawn::settle_time {0 1 2 3 4 5} {0 0 0 0 0 0} 1 0.01 2
} -returnCodes error -match glob -result {*final value of zero*}

test settle-garbled {a waveform with a non-number fails} -body {
    drawn::settle_time {0 1 2 3 4 5} {0 1 x 1 1 1} 1 0.01 2
} -returnCodes error -match glob -result {*non-number*}

test settle-hold {a hold longer than the run after the start fails} -body {
    drawn::settle_time {0 1 2 3 4 5} {0 1 1 1 1 1} 1 0.01 5
} -returnCodes error -match glob -result {*do not fit*}

test settle-time-order {a waveform whose time runs back fails} -body {
    drawn::settle_time {0 1 3 2 4 5} {0 1 1 1 1 1} 1 0.01 2
} -returnCodes error -match glob -result {*does not increase*}

tcltest::cleanupTests
