# Interpolator measurement tests

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set period 1.25e-9
set lsb [expr {$period / 64}]

# make the phases of an ideal interpolator
proc ideal {offset} {
    global period lsb
    set phases {}
    for {set code 0} {$code < 64} {incr code} {
        lappend phases [expr {fmod($offset + $code * $lsb, $period)}]
    }
    return $phases
}

# move some codes by a number of picoseconds
proc moved {phases args} {
    foreach {code shift} $args {
        lset phases $code [expr {[lindex $phases $code] + $shift * 1e-12}]
    }
    return $phases
}

# make edges one period apart
proc train {first count {offset 0}} {
    global period
    set times {}
    for {set k $first} {$k < $first + $count} {incr k} {
        lappend times [expr {$k * $period + $offset}]
    }
    return $times
}

set straight [ideal 0.3e-9]

# wrap
test wrap-inside {a small delay is kept} -body {
    measure::wrap 0.2e-9 $period
} -match fs -result 0.2e-9

test wrap-late {a delay beyond half a period turns negative} -body {
    measure::wrap 1.0e-9 $period
} -match fs -result -0.25e-9

test wrap-early {an advance beyond half a period turns positive} -body {
    measure::wrap -1.0e-9 $period
} -match fs -result 0.25e-9

test wrap-turns {whole turns are removed} -body {
    measure::wrap [expr {3 * $period + 0.1e-9}] $period
} -match fs -result 0.1e-9

test wrap-half {exactly half a period folds to the positive side} -body {
    list [measure::wrap 0.5 1.0] [measure::wrap -0.5 1.0]
} -result {0.5 0.5}

test wrap-period {a zero period fails} -body {
    measure::wrap 0.1e-9 0
} -returnCodes error -match glob -result {*period must be positive*}

test wrap-text {a garbled delay fails} -body {
    measure::wrap 0.1e-9x $period
} -returnCodes error -match glob -result {*non-number*}

# window phase
set references [train 0 10]

test window-phase-known {edges a fixed time behind the reference} -body {
    measure::window_phase $references [train 0 10 0.3e-9] [expr {2 * $period}] [expr {6 * $period}] $period
} -match fs -result 0.3e-9

test window-phase-window {edges outside the window do not count} -body {
    set outputs [concat [train 0 3 0.9e-9] [train 3 7 0.3e-9]]
    measure::window_phase $references $outputs [expr {3 * $period}] [expr {10 * $period}] $period
} -match fs -result 0.3e-9

test window-phase-stop {an edge on the window stop is left out} -body {
    set outputs [concat [train 0 3 0.2e-9] [train 3 1 0.1e-9]]
    measure::window_phase $references $outputs 0 [lindex $outputs end] $period
} -match fs -result 0.2e-9

test window-phase-lead {an edge just before a reference edge gives almost a period} -body {
    measure::window_phase $references [train 1 5 -10e-12] 0 [expr {10 * $period}] $period
} -match fs -result [expr {$period - 10e-12}]

test window-phase-wrap-late {edges on both sides of a reference edge, mostly late} -body {
    measure::window_phase {0 1.25e-9 2.5e-9 3.75e-9} {1.24e-9 2.51e-9 3.74e-9} 0 5e-9 $period
} -match fs -result [expr {(1.24e-9 + 1.26e-9 + 1.24e-9) / 3}]

test window-phase-wrap-early {edges on both sides of a reference edge, mostly early} -body {
    measure::window_phase {0 1.25e-9 2.5e-9 3.75e-9} {1.26e-9 2.49e-9 3.76e-9} 0 5e-9 $period
} -match fs -result [expr {0.01e-9 / 3}]

test window-phase-empty {a window without an output edge fails} -body {
    measure::window_phase $references [train 0 3 0.3e-9] [expr {5 * $period}] [expr {8 * $period}] $period
} -returnCodes error -match glob -result {*no output edge between*}

test window-phase-before {an output edge before every reference edge fails} -body {
    measure::window_phase [train 1 9] [train 0 10 0.3e-9] 0 [expr {10 * $period}] $period
} -returnCodes error -match glob -result {*no reference edge before*}

test window-phase-no-outputs {an empty output list fails} -body {
    measure::window_phase $references {} 0 [expr {10 * $period}] $period
} -returnCodes error -match glob -result {*needs 1*}

test window-phase-text {a garbled output edge fails} -body {
    measure::window_phase $references [lreplace [train 0 10 0.3e-9] 4 4 x] 0 1e-8 $period
} -returnCodes error -match glob -result {*non-number: x*}

test window-phase-order {reference edges out of order fail} -body {
    measure::window_phase [lreverse $references] [train 0 10 0.3e-9] 0 1e-8 $period
} -returnCodes error -match glob -result {*do not increase*}

test window-phase-bounds {a window that ends before it starts fails} -body {
    measure::window_phase $references [train 0 10 0.3e-9] 5e-9 2e-9 $period
} -returnCodes error -match glob -result {*empty window*}

# code steps
test code-steps-ideal {an ideal interpolator steps one LSB, the wrap included} -body {
    measure::code_steps $straight $period
} -match fs -result [lrepeat 64 $lsb]

test code-steps-late {a late code lengthens the step into it and shortens the next} -body {
    lrange [measure::code_steps [moved $straight 20 3] $period] 19 20
} -match fs -result [list [expr {$lsb + 3e-12}] [expr {$lsb - 3e-12}]]

test code-steps-few {one code fails} -body {
    measure::code_steps {0.1e-9} $period
} -returnCodes error -match glob -result {*needs 2*}

# monotonic
test monotonic-ideal {an ideal interpolator across the period boundary} -body {
    measure::monotonic $straight $period
} -result 1

test monotonic-swapped {two swapped codes are not monotonic} -body {
    set swapped [lreplace $straight 10 11 [lindex $straight 11] [lindex $straight 10]]
    measure::monotonic $swapped $period
} -result 0

test monotonic-reversed {a phase that runs backwards is not monotonic} -body {
    measure::monotonic [lreverse $straight] $period
} -result 0

test monotonic-stall {a code with the phase of the one before is not monotonic} -body {
    measure::monotonic [lreplace $straight 30 30 [lindex $straight 29]] $period
} -result 0

test monotonic-twice {a phase that turns twice is not monotonic} -body {
    set twice {}
    foreach phase $straight {
        lappend twice [expr {fmod(2 * $phase, $period)}]
    }
    measure::monotonic $twice $period
} -result 0

test monotonic-wrap {a step back from code 63 to code 0 is not monotonic} -body {
    set shift [expr {1.5 * $lsb * 1e12}]
    list [measure::monotonic [moved $straight 63 [expr {$shift / 3}]] $period] \
        [measure::monotonic [moved $straight 63 $shift] $period]
} -result {1 0}

test monotonic-text {a garbled phase fails} -body {
    measure::monotonic [lreplace $straight 7 7 NaN] $period
} -returnCodes error -match glob -result {*non-number*}

# INL
test inl-ideal {an ideal interpolator has no INL} -body {
    measure::inl $straight $period
} -match fs -result 0

test inl-offset {an offset across the period boundary does not count} -body {
    measure::inl [ideal 1.2e-9] $period
} -match fs -result 0

test inl-one {one late code, less its share of the mean offset} -body {
    measure::inl [moved $straight 20 5] $period
} -match fs -result [expr {5e-12 * 63 / 64}]

test inl-early {one early code gives the same INL} -body {
    measure::inl [moved $straight 20 -5] $period
} -match fs -result [expr {5e-12 * 63 / 64}]

test inl-worst {the larger of two errors counts, in both orders} -body {
    list [measure::inl [moved $straight 20 5 40 -8] $period] \
        [measure::inl [moved $straight 20 -8 40 5] $period]
} -match fs -result [list [expr {8e-12 - 3e-12 / 64}] [expr {8e-12 - 3e-12 / 64}]]

test inl-bow {a sine bow gives its amplitude} -body {
    set bowed $straight
    for {set code 0} {$code < 64} {incr code} {
        set bowed [moved $bowed $code [expr {6 * sin(2 * acos(-1) * $code / 64)}]]
    }
    measure::inl $bowed $period
} -match fs -result 6e-12

test inl-text {a garbled phase fails} -body {
    measure::inl [lreplace $straight 7 7 {}] $period
} -returnCodes error -match glob -result {*non-number*}

# DNL
test dnl-ideal {an ideal interpolator has no DNL} -body {
    measure::dnl $straight $period
} -match fs -result 0

test dnl-one {one late code} -body {
    measure::dnl [moved $straight 20 3] $period
} -match fs -result 3e-12

test dnl-worst {the larger of two step errors counts, in both orders} -body {
    list [measure::dnl [moved $straight 20 3 40 7] $period] \
        [measure::dnl [moved $straight 20 7 40 3] $period]
} -match fs -result {7e-12 7e-12}

test dnl-last {a late last code counts on the step into it} -body {
    measure::dnl [moved $straight 63 4] $period
} -match fs -result 4e-12

test dnl-period {a negative period fails} -body {
    measure::dnl $straight -1.25e-9
} -returnCodes error -match glob -result {*period must be positive*}

# pulse widths
test pulse-widths-known {high and low times of a 40 percent clock} -body {
    set widths [measure::pulse_widths {0 1e-9 2e-9} {0.4e-9 1.4e-9 2.4e-9}]
    concat [dict get $widths high] [dict get $widths low]
} -match fs -result {0.4e-9 0.4e-9 0.4e-9 0.6e-9 0.6e-9}

test pulse-widths-swapped {swapped edges give swapped widths} -body {
    set widths [measure::pulse_widths {0.4e-9 1.4e-9 2.4e-9} {0 1e-9 2e-9}]
    concat [dict get $widths high] [dict get $widths low]
} -match fs -result {0.6e-9 0.6e-9 0.4e-9 0.4e-9 0.4e-9}

test pulse-widths-unequal {unequal pulses in time order} -body {
    set widths [measure::pulse_widths {0 1e-9 2e-9} {0.4e-9 1.5e-9}]
    concat [dict get $widths high] [dict get $widths low]
} -match fs -result {0.4e-9 0.5e-9 0.6e-9 0.5e-9}

test pulse-widths-double {two rising edges in a row fail} -body {
    measure::pulse_widths {0 1e-9 2e-9} {0.4e-9}
} -returnCodes error -match glob -result {*two rise edges in a row*}

test pulse-widths-single {a single pulse has no low time and fails} -body {
    measure::pulse_widths {0} {0.4e-9}
} -returnCodes error -match glob -result {*no complete pulse*}

test pulse-widths-missing {a missing edge list fails} -body {
    measure::pulse_widths {0 1e-9} {}
} -returnCodes error -match glob -result {*needs 1*}

test pulse-widths-text {a garbled edge fails} -body {
    measure::pulse_widths {0 1e-9} {0.4e-9 --}
} -returnCodes error -match glob -result {*non-number*}

# duty
set rises [train 0 10]
set falls [concat [train 0 4 [expr {0.5 * $period}]] [train 4 6 [expr {0.3 * $period}]]]

test duty-known {a 30 percent clock in its window} -body {
    measure::duty $rises $falls [expr {4 * $period}] [expr {10 * $period}] $period
} -match micro -result 30

test duty-swapped {swapped edges give the low time} -body {
    measure::duty $falls [lrange $rises 1 end] [expr {4 * $period}] [expr {9 * $period}] $period
} -match micro -result 70

test duty-open {a rise without a fall after it is left out} -body {
    measure::duty $rises [lrange $falls 0 end-1] [expr {4 * $period}] [expr {10 * $period}] $period
} -match micro -result 30

test duty-empty {a window without a pulse fails} -body {
    measure::duty $rises $falls [expr {10 * $period}] [expr {12 * $period}] $period
} -returnCodes error -match glob -result {*no complete pulse*}

test duty-text {a garbled edge fails} -body {
    measure::duty $rises [lreplace $falls 2 2 1.2.3] 0 1e-8 $period
} -returnCodes error -match glob -result {*non-number*}

tcltest::cleanupTests
