# Timing measurement tests

source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root lib timing.tcl]

set period 1.25e-9
set pi [expr {acos(-1)}]

# make reference edges and delays that swing by amplitude at 50 MHz
proc rippled {count amplitude {phase 0.0}} {
    global period pi
    set edges {}
    set delays {}
    for {set k 0} {$k < $count} {incr k} {
        set edge [expr {$k * $period + 30e-12}]
        lappend edges $edge
        lappend delays [expr {700e-12 + $amplitude * sin(2 * $pi * 50e6 * $k * $period + $phase)}]
    }
    return [list $edges $delays]
}

# window spread
test spread-sine {a 1.5 ps sine over two ripple periods spreads by 3 ps} -body {
    lassign [rippled 60 1.5e-12] edges delays
    timing::window_spread $edges $delays 10e-9 50e-9
} -match micro -result 3e-12

test spread-scaled {the spread follows the amplitude} -body {
    lassign [rippled 60 0.75e-12 0.3] edges delays
    expr {abs([timing::window_spread $edges $delays 10e-9 50e-9] - 1.5e-12) < 0.02e-12}
} -result 1

test spread-window {a delay outside the window is left out} -body {
    lassign [rippled 60 1.5e-12] edges delays
    lset delays 2 900e-12
    lset delays 58 500e-12
    timing::window_spread $edges $delays 10e-9 50e-9
} -match micro -result 3e-12

test spread-inside {a delay inside the window counts} -body {
    lassign [rippled 60 1.5e-12] edges delays
    lset delays 20 710e-12
    timing::window_spread $edges $delays 10e-9 50e-9
} -match micro -result 11.5e-12

test spread-short-run {a run that ends before the window fails} -body {
    lassign [rippled 30 1.5e-12] edges delays
    timing::window_spread $edges $delays 10e-9 50e-9
} -returnCodes error -match glob -result {*before the window ends*}

test spread-missing-delay {a reference edge without its delay fails} -body {
    lassign [rippled 60 1.5e-12] edges delays
    timing::window_spread $edges [lrange $delays 0 30] 10e-9 50e-9
} -returnCodes error -match glob -result {*no delay for the reference edge*}

test spread-missing-edge {a missing reference edge inside the window fails} -body {
    lassign [rippled 60 1.5e-12] edges delays
    timing::window_spread [lreplace $edges 20 20] [lreplace $delays 20 20] 10e-9 50e-9
} -returnCodes error -match glob -result {*missing after*}

test spread-reversed {a window that ends before it starts fails} -body {
    lassign [rippled 60 1.5e-12] edges delays
    timing::window_spread $edges $delays 50e-9 10e-9
} -returnCodes error -match glob -result {*empty window*}

test spread-garbled {a garbled delay fails} -body {
    lassign [rippled 60 1.5e-12] edges delays
    lset delays 25 7.0e-1O
    timing::window_spread $edges $delays 10e-9 50e-9
} -returnCodes error -match glob -result {*non-number*}

# chain and spacings
set tap1 {0.2e-9 1.45e-9 2.7e-9}
set tap4 {0.6e-9 1.85e-9 3.1e-9}
test chain-order {each edge is the first after the previous one} -body {
    timing::chain [list $tap4 $tap1 $tap4] 0.5e-9
} -match fs -result {0.6e-9 1.45e-9 1.85e-9}

test chain-swapped {swapping the lists changes the chain} -body {
    timing::chain [list $tap1 $tap4 $tap1] 0.5e-9
} -match fs -result {1.45e-9 1.85e-9 2.7e-9}

test chain-end {a list that runs out fails} -body {
    timing::chain [list $tap4 $tap1 $tap4 $tap1 $tap4] 2e-9
} -returnCodes error -match glob -result {*edge list 1 has no edge*}

test spacings-known {phases give their differences} -body {
    timing::spacings {0 1e-12 3e-12 6e-12}
} -match fs -result {1e-12 2e-12 3e-12}

test spacings-order {phases out of order fail} -body {
    timing::spacings {0 3e-12 1e-12}
} -returnCodes error -match glob -result {*do not increase*}

proc even {period errors} {
    set result {}
    foreach error $errors {
        lappend result [expr {$period / 8 + $error}]
    }
    return $result
}

test spacing-error-late {a spacing 3 ps long and one 2 ps short give 3 ps} -body {
    timing::spacing_error [even $period {3e-12 -2e-12 0 0 -1e-12 0 0 0}] $period
} -match micro -result 3e-12

test spacing-error-early {a spacing 3 ps short and one 2 ps long give 3 ps} -body {
    timing::spacing_error [even $period {2e-12 0 0 -3e-12 0 1e-12 0 0}] $period
} -match micro -result 3e-12

test spacing-error-period {spacings that do not fill the period fail} -body {
    timing::spacing_error [even [expr {2 * $period}] {0 0 0 0 0 0 0 0}] $period
} -returnCodes error -match glob -result {*not one period*}

test spacing-error-garbled {a garbled spacing fails} -body {
    timing::spacing_error {1.5e-10 x 1.5e-10} $period
} -returnCodes error -match glob -result {*non-number*}

test average-known {lists are averaged element by element} -body {
    timing::average {{1 2 3} {3 4 5}}
} -match micro -result {2 3 4}

test average-length {lists of unequal length fail} -body {
    timing::average {{1 2 3} {3 4}}
} -returnCodes error -match glob -result {*cannot average*}

# zero crossing
test zero-rising {a rising line crosses zero where it should} -body {
    timing::zero_crossing {-10 0 10} {-26 -6 14}
} -match micro -result 3

test zero-falling {a falling line crosses zero where it should} -body {
    timing::zero_crossing {-10 0 10} {26 6 -14}
} -match micro -result 3

test zero-bracket {the bracketing pair is interpolated, not the whole set} -body {
    timing::zero_crossing {-12 0 12} {-30 -6 30}
} -match micro -result 2

test zero-beyond {a crossing beyond the points is extended from the nearest pair} -body {
    timing::zero_crossing {-12 0 12} {4 10 16}
} -match micro -result -20

test zero-beyond-high {a crossing beyond the last point is extended from the last pair} -body {
    timing::zero_crossing {-12 0 12} {-16 -10 -4}
} -match micro -result 20

test zero-flat {a flat function fails} -body {
    timing::zero_crossing {-10 0 10} {1 1 2}
} -returnCodes error -match glob -result {*not monotonic*}

test zero-fold {a function that turns back fails} -body {
    timing::zero_crossing {-10 0 10} {-1 2 -1}
} -returnCodes error -match glob -result {*not monotonic*}

test zero-length {unequal lists fail} -body {
    timing::zero_crossing {-10 0 10} {-1 2}
} -returnCodes error -match glob -result {*3 x values for 2 y values*}

test zero-garbled {a garbled point fails} -body {
    timing::zero_crossing {-10 0 10} {-1 nan 2}
} -returnCodes error -match glob -result {*non-number*}

# worst
test worst-negative {the largest magnitude wins whatever its sign} -body {
    timing::worst {1.5 -3.25 2}
} -result -3.25

test worst-order {the same values in the other order give the same answer} -body {
    list [timing::worst {2 -1}] [timing::worst {-1 2}]
} -result {2 2}

test worst-empty {an empty list fails} -body {
    timing::worst {}
} -returnCodes error -match glob -result {*needs 1*}

# duty cycle
proc square {high count} {
    global period
    set rises {}
    set falls {}
    for {set k 0} {$k < $count} {incr k} {
        lappend rises [expr {$k * $period + 100e-12}]
        lappend falls [expr {$k * $period + 100e-12 + $high}]
    }
    return [list $rises $falls]
}

test duty-known {a wave high for 562.5 ps of 1.25 ns has a 45 % duty cycle} -body {
    lassign [square 562.5e-12 6] rises falls
    timing::duty $rises $falls 2.6e-9 $period
} -match micro -result 0.45

test duty-swapped {swapped crossing lists give the complement} -body {
    lassign [square 562.5e-12 6] rises falls
    timing::duty $falls $rises 2.6e-9 $period
} -match micro -result 0.55

test duty-missing-fall {a rise without a later fall fails} -body {
    lassign [square 562.5e-12 6] rises falls
    timing::duty $rises [lrange $falls 0 2] 5.1e-9 $period
} -returnCodes error -match glob -result {*has no edge after*}

test duty-garbled {a garbled crossing fails} -body {
    lassign [square 562.5e-12 6] rises falls
    timing::duty $rises [lreplace $falls 3 3 6.2.3e-9] 2.6e-9 $period
} -returnCodes error -match glob -result {*non-number*}

test duty-long-high {a high time over a period fails} -body {
    timing::duty {1e-9 5e-9} {3e-9 8e-9} 0 1.25e-9
} -returnCodes error -match glob -result {*over a period*}

tcltest::cleanupTests
