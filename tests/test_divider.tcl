# Divider measurement tests

source [file join [file dirname [file normalize [info script]]] setup.tcl]

# sample 40 ns every picosecond, off the clock edges
set time {}
for {set k 0} {$k <= 40000} {incr k} {
    lappend time [expr {$k * 1e-12 + 0.3e-12}]
}

# make a square wave from 0 to 1
proc square {period high} {
    global time
    set values {}
    foreach t $time {
        set phase [expr {fmod($t, $period) / $period}]
        lappend values [expr {$phase < $high ? 1.0 : 0.0}]
    }
    return $values
}

# make pulses that rise at the given times
proc pulses {rises width} {
    global time
    set values {}
    foreach t $time {
        set value 0.0
        foreach rise $rises {
            if {$t >= $rise && $t < $rise + $width} {
                set value 1.0
            }
        }
        lappend values $value
    }
    return $values
}

set clock [square 1e-9 0.5]
set divided [square 8e-9 0.5]

# cycle count
test count-cycles-eight {a divider by eight} -body {
    lindex [measure::count_cycles $time $clock $divided 0.5 0 3] 0
} -result {8 8 8}

test count-cycles-four {a divider by four} -body {
    lindex [measure::count_cycles $time $clock [square 4e-9 0.5] 0.5 0 3] 0
} -result {4 4 4}

test count-cycles-nine {one long output cycle counts nine} -body {
    set output [pulses {2e-9 10e-9 18e-9 27e-9 35e-9} 4e-9]
    lindex [measure::count_cycles $time $clock $output 0.5 0 3] 0
} -result {8 9 8}

test count-cycles-duty {the duty of each output cycle} -body {
    lindex [measure::count_cycles $time $clock $divided 0.5 0 3] 1
} -match micro -result {50 50 50}

test count-cycles-duty-short {a short high time is not read as the low time} -body {
    lindex [measure::count_cycles $time $clock [square 8e-9 0.375] 0.5 0 3] 1
} -match micro -result {37.5 37.5 37.5}

test count-cycles-busy {an output that moves before the release is not quiet} -body {
    lindex [measure::count_cycles $time $clock $divided 0.5 5e-9 3] 2
} -result 0

test count-cycles-quiet {an output that starts after the release is quiet} -body {
    set late {}
    foreach t $time value $divided {
        lappend late [expr {$t < 12.5e-9 ? 0.0 : $value}]
    }
    lindex [measure::count_cycles $time $clock $late 0.5 12e-9 2] 2
} -result 1

test count-cycles-still {an output that never moves fails} -body {
    measure::count_cycles $time $clock [lrepeat [llength $time] 0.0] 0.5 0 3
} -returnCodes error -match glob -result {*0 output edges after the release, needs 5*}

test count-cycles-short {too few output cycles after the release fail} -body {
    measure::count_cycles $time $clock $divided 0.5 20e-9 3
} -returnCodes error -match glob -result {*needs 5*}

test count-cycles-text {a garbled clock sample fails} -body {
    measure::count_cycles $time [lreplace $clock 5 5 x] $divided 0.5 0 3
} -returnCodes error -match glob -result {*non-number: x*}

test count-cycles-unequal {a clock shorter than the time fails} -body {
    measure::count_cycles $time [lrange $clock 0 end-1] $divided 0.5 0 3
} -returnCodes error -match glob -result {*time points for*}

test count-cycles-fraction {a fractional cycle count fails} -body {
    measure::count_cycles $time $clock $divided 0.5 0 2.5
} -returnCodes error -match glob -result {*whole number*}

# furthest from the target
test furthest-high {a count above the target, in both orders} -body {
    list [measure::furthest {8 9 8} 8] [measure::furthest {9 8 8} 8]
} -result {9 9}

test furthest-low {a count below the target, in both orders} -body {
    list [measure::furthest {8 8 7} 8] [measure::furthest {7 8 8} 8]
} -result {7 7}

test furthest-unequal {the larger of two misses, in both orders} -body {
    list [measure::furthest {7 10} 8] [measure::furthest {10 7} 8] \
        [measure::furthest {6 9} 8] [measure::furthest {9 6} 8]
} -result {10 10 6 6}

test furthest-tie {the first of two equal misses is kept} -body {
    list [measure::furthest {7 9} 8] [measure::furthest {9 7} 8]
} -result {7 9}

test furthest-empty {an empty list fails} -body {
    measure::furthest {} 8
} -returnCodes error -match glob -result {*needs 1*}

test furthest-text {a garbled count fails} -body {
    measure::furthest {8 eight 8} 8
} -returnCodes error -match glob -result {*non-number: eight*}

tcltest::cleanupTests
