# Measurement library tests

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set period 1.25e-9

# make a triangle wave from -1 to 1 with samples on its corners
proc triangle {period cycles {points 50}} {
    set time {}
    set values {}
    set step [expr {$period / $points}]
    for {set k 0} {$k <= $cycles * $points} {incr k} {
        set phase [expr {($k % $points) / double($points)}]
        lappend time [expr {$k * $step}]
        if {$phase < 0.5} {
            lappend values [expr {-1.0 + 4.0 * $phase}]
        } else {
            lappend values [expr {3.0 - 4.0 * $phase}]
        }
    }
    return [list $time $values]
}

# make edges one period apart with added offsets
proc edges {period start offsets} {
    set result {}
    set k 0
    foreach offset $offsets {
        lappend result [expr {$start + $k * $period + $offset}]
        incr k
    }
    return $result
}

proc picoseconds {values} {
    set result {}
    foreach value $values {
        lappend result [expr {$value * 1e-12}]
    }
    return $result
}

lassign [triangle $period 3] time wave

# crossings
test crossings-rise {rising crossings of a triangle at a quarter level} -body {
    measure::crossings $time $wave 0.25 rise
} -match fs -result [edges $period [expr {0.3125 * $period}] {0 0 0}]

test crossings-fall {falling crossings of a triangle at a quarter level} -body {
    measure::crossings $time $wave 0.25 fall
} -match fs -result [edges $period [expr {0.6875 * $period}] {0 0 0}]

test crossings-both {both edges come in time order} -body {
    measure::crossings $time $wave -0.5 both
} -match fs -result [list [expr {0.125 * $period}] [expr {0.875 * $period}] \
    [expr {1.125 * $period}] [expr {1.875 * $period}] \
    [expr {2.125 * $period}] [expr {2.875 * $period}]]

test crossings-default {the default edge is rising} -body {
    measure::crossings $time $wave 0.0
} -match fs -result [edges $period [expr {0.25 * $period}] {0 0 0}]

test crossings-touch {a sample on the level still gives alternating edges} -body {
    measure::crossings {0 1 2 3 4} {-1 0 0 -1 1} 0 both
} -match micro -result {1 2 3.5}

test crossings-differential {differential crossing of a complementary pair} -body {
    set p {1.8 1.6 1.4 1.4}
    set n {1.4 1.5 1.8 1.8}
    measure::crossings {0 1e-10 2e-10 3e-10} [measure::difference $p $n] 0 fall
} -match fs -result {1.2e-10}

test crossings-unequal {vectors of unequal length fail} -body {
    measure::crossings {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result {*3 time points for 2 values*}

test crossings-empty {an empty vector fails} -body {
    measure::crossings {} {} 0.5
} -returnCodes error -match glob -result {*needs 2*}

test crossings-text {a non-number fails} -body {
    measure::crossings {0 1 2} {0 x 1} 0.5
} -returnCodes error -match glob -result {*non-number: x*}

test crossings-nan {a NaN sample fails} -body {
    measure::crossings {0 1 2} {0 NaN 1} 0.5
} -returnCodes error -match glob -result {*non-number*}

test crossings-time-order {time that does not increase fails} -body {
    measure::crossings {0 2 1 3} {0 1 0 1} 0.5
} -returnCodes error -match glob -result {*does not increase*}

test crossings-edge-name {an unknown edge fails} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise, fall or both*}

test difference-unequal {subtracting unequal vectors fails} -body {
    measure::difference {1 2 3} {1 2}
} -returnCodes error -match glob -result {*cannot subtract*}

# sample
test sample-between {interpolation between samples} -body {
    measure::sample {0 1e-9 3e-9} {0.5 0.7 1.1} 2e-9
} -match micro -result 0.9

test sample-outside {a time outside the waveform fails} -body {
    measure::sample {0 1e-9} {0 1} 2e-9
} -returnCodes error -match glob -result {*outside*}

test samples-many {interpolation at several times in one pass} -body {
    measure::samples {0 1e-9 3e-9 4e-9} {0.5 0.7 1.1 0.1} {0 0.5e-9 2e-9 3.5e-9 4e-9}
} -match micro -result {0.5 0.6 0.9 0.6 0.1}

test samples-outside {a sample time past the end fails} -body {
    measure::samples {0 1e-9} {0 1} {0.5e-9 1.5e-9}
} -returnCodes error -match glob -result {*outside the waveform*}

test samples-order {sample times out of order fail} -body {
    measure::samples {0 1e-9 2e-9} {0 1 2} {1.5e-9 0.5e-9}
} -returnCodes error -match glob -result {*do not increase*}

# phase errors
set offsets [picoseconds {3 -2 5 0 -7 1}]
set reference [edges $period 1e-9 {0 0 0 0 0 0}]
set delayed [edges $period [expr {1e-9 + $period / 2}] $offsets]

test phase-errors-known {errors against a nominal of half a period} -body {
    measure::phase_errors $reference $delayed [expr {$period / 2}]
} -match fs -result $offsets

test phase-errors-sign {an early edge gives a negative error} -body {
    set early [edges $period [expr {1e-9 + 0.4 * $period}] {0 0 0}]
    measure::phase_errors [lrange $reference 0 2] $early [expr {$period / 2}]
} -match fs -result [picoseconds {-125 -125 -125}]

test phase-errors-leading {edges of the other signal before the first reference are skipped} -body {
    set other [linsert $delayed 0 0.3e-9]
    measure::phase_errors $reference $other [expr {$period / 2}]
} -match fs -result $offsets

test phase-errors-tail {one reference edge past the end is dropped} -body {
    measure::phase_errors $reference [lrange $delayed 0 end-1] [expr {$period / 2}]
} -match fs -result [lrange $offsets 0 end-1]

test phase-errors-tail-two {two reference edges without a partner fail} -body {
    measure::phase_errors $reference [lrange $delayed 0 end-2] [expr {$period / 2}]
} -returnCodes error -match glob -result {*no edge of the other signal*}

test phase-errors-missing {a missing edge fails} -body {
    measure::phase_errors $reference [lreplace $delayed 2 2] [expr {$period / 2}]
} -returnCodes error -match glob -result {*no edge of the other signal*}

test phase-errors-extra {an extra edge in one cycle fails} -body {
    set other [lsort -real [linsert $delayed 0 [expr {[lindex $delayed 2] + 0.1e-9}]]]
    measure::phase_errors $reference $other [expr {$period / 2}]
} -returnCodes error -match glob -result {*has 2 edges*}

test phase-errors-empty {an empty edge list fails} -body {
    measure::phase_errors $reference {} [expr {$period / 2}]
} -returnCodes error -match glob -result {*needs 1*}

test phase-errors-text {a garbled edge fails} -body {
    measure::phase_errors $reference [lreplace $delayed 1 1 1.6e-9x] [expr {$period / 2}]
} -returnCodes error -match glob -result {*non-number*}

test phase-errors-order {edges out of order fail} -body {
    measure::phase_errors [lreverse $reference] $delayed [expr {$period / 2}]
} -returnCodes error -match glob -result {*do not increase*}

# static error
set errors [picoseconds {90 -60 4 6 2 8 4 6 2 8 4 6}]

test static-error-window {mean of the last ten cycles only} -body {
    measure::static_error $errors
} -match fs -result 5e-12

test static-error-sign {a late tap gives a negative mean} -body {
    measure::static_error [picoseconds {-1 -2 -3 -4 -5 -6 -7 -8 -9 -10}]
} -match fs -result -5.5e-12

test static-error-few {nine cycles are too few} -body {
    measure::static_error [lrange $errors 0 8]
} -returnCodes error -match glob -result {*9 cycles, needs 10*}

test static-error-text {a non-number fails} -body {
    measure::static_error [lreplace $errors 5 5 nan]
} -returnCodes error -match glob -result {*non-number*}

# half-period errors
# make a wave from -1 to 1 with linear 50 ps edges centred on given crossings
proc pulses {stop rises falls {step 5e-12} {ramp 50e-12}} {
    set events {}
    foreach time $rises {
        lappend events [list $time 1]
    }
    foreach time $falls {
        lappend events [list $time -1]
    }
    set events [lsort -real -index 0 $events]
    set half [expr {$ramp / 2.0}]

    set time {}
    set values {}
    for {set k 0} {$k * $step <= $stop} {incr k} {
        set t [expr {$k * $step}]
        set value [expr {-[lindex $events 0 1]}]
        foreach event $events {
            lassign $event at direction
            if {abs($t - $at) < $half} {
                set value [expr {$direction * ($t - $at) / $half}]
                break
            }
            if {$at < $t} {
                set value $direction
            }
        }
        lappend time $t
        lappend values $value
    }
    return [list $time $values]
}

# reference at 800 MHz, rising at 0.2 ns, and a tap 12 ps late rising and 3 ps early falling
set stop [expr {4.6 * $period}]
set reference_rises [edges $period 0.2e-9 {0 0 0 0}]
set reference_falls [edges $period 0.825e-9 {0 0 0 0}]
lassign [pulses $stop $reference_rises $reference_falls] time reference_wave
set tap_rises [edges $period [expr {0.825e-9 + 12e-12}] {0 0 0 0}]
set tap_falls [edges $period [expr {1.45e-9 - 3e-12}] {0 0 0 0}]
lassign [pulses $stop $tap_rises $tap_falls] time tap_wave
set window [list 0 [expr {3 * $period}]]

test half-period-known {a late rise and an early fall, rising first} -body {
    measure::half_period_errors $time $reference_wave $tap_wave {*}$window $period
} -match fs -result {12e-12 -3e-12}

test half-period-duty {a tap falling on the next reference rise carries both duty errors} -body {
    set rises [edges $period 0.2e-9 {0 0 0 0}]
    set falls [edges $period [expr {0.2e-9 + 0.48 * $period}] {0 0 0 0}]
    lassign [pulses $stop $rises $falls] time reference
    set falls [edges $period [expr {0.2e-9 + $period}] {0 0 0}]
    set rises [edges $period [expr {0.2e-9 + 0.53 * $period}] {0 0 0}]
    lassign [pulses $stop $rises $falls] time tap
    measure::half_period_errors $time $reference $tap {*}$window $period
} -match fs -result {37.5e-12 25e-12}

test half-period-window {only the reference crossings in the window count} -body {
    set rises [edges $period 0.825e-9 [picoseconds {10 20 30 70}]]
    lassign [pulses $stop $rises $tap_falls] time tap
    measure::half_period_errors $time $reference_wave $tap $period [expr {3 * $period}] $period
} -match fs -result {25e-12 -3e-12}

test half-period-worst {the larger error by magnitude, in both orders} -body {
    list [measure::furthest {12e-12 -15e-12} 0] [measure::furthest {-15e-12 12e-12} 0] \
        [measure::furthest {-3e-12 9e-12} 0] [measure::furthest {9e-12 -3e-12} 0]
} -match fs -result {-15e-12 -15e-12 9e-12 9e-12}

test half-period-late {a tap a quarter period late fails} -body {
    set rises [edges $period [expr {0.825e-9 + $period / 4}] {0 0 0 0}]
    set falls [edges $period [expr {1.45e-9 + $period / 4}] {0 0 0 0}]
    lassign [pulses $stop $rises $falls] time tap
    measure::half_period_errors $time $reference_wave $tap {*}$window $period
} -returnCodes error -match glob -result {*no rise crossing of the tap*}

test half-period-missing {a tap that stops before its last fall fails} -body {
    lassign [pulses $stop $tap_rises [lrange $tap_falls 0 1]] time tap
    measure::half_period_errors $time $reference_wave $tap {*}$window $period
} -returnCodes error -match glob -result {*no fall crossing of the tap*}

test half-period-glitch {a glitch on the tap fails} -body {
    set rises [lsort -real [concat $tap_rises 0.9e-9]]
    set falls [lsort -real [concat $tap_falls 0.86e-9]]
    lassign [pulses $stop $rises $falls] time tap
    measure::half_period_errors $time $reference_wave $tap {*}$window $period
} -returnCodes error -match glob -result {*has 2 rise crossings*}

test half-period-reference-glitch {a glitch on the reference fails} -body {
    set rises [lsort -real [concat $reference_rises 0.3e-9]]
    set falls [lsort -real [concat $reference_falls 0.26e-9]]
    lassign [pulses $stop $rises $falls] time reference
    measure::half_period_errors $time $reference $tap_wave {*}$window $period
} -returnCodes error -match glob -result {*two rise crossings of the reference*}

test half-period-empty {a window without reference crossings fails} -body {
    measure::half_period_errors $time $reference_wave $tap_wave 0.3e-9 0.7e-9 $period
} -returnCodes error -match glob -result {*no rise crossing of the reference*}

test half-period-reversed {a reversed window fails} -body {
    measure::half_period_errors $time $reference_wave $tap_wave {*}[lreverse $window] $period
} -returnCodes error -match glob -result {*empty window*}

test half-period-text {a garbled tap sample fails} -body {
    measure::half_period_errors $time $reference_wave [lreplace $tap_wave 40 40 0.5x] {*}$window $period
} -returnCodes error -match glob -result {*non-number*}

test half-period-short {a tap shorter than the time fails} -body {
    measure::half_period_errors $time $reference_wave [lrange $tap_wave 0 end-1] {*}$window $period
} -returnCodes error -match glob -result {*time points for*}

# locked
proc steady {value count} {
    lrepeat $count [expr {$value * 1e-12}]
}
set window {0.5 0.9}

test locked-steady {a steady error inside T/16 is locked} -body {
    lindex [measure::locked [steady 60 20] $period {0.7 0.72} {*}$window] 0
} -result 1

test locked-bound {a steady error beyond T/16 is not locked} -body {
    measure::locked [steady 90 20] $period {0.7 0.72} {*}$window
} -match glob -result {0 {phase error reaches 90.0 ps*}}

test locked-bound-negative {a negative error beyond T/16 is not locked} -body {
    lindex [measure::locked [steady -90 20] $period {0.7} {*}$window] 0
} -result 0

test locked-bound-first {an error beyond T/16 in the first cycle of the span} -body {
    lindex [measure::locked [concat [steady 80 1] [steady 0 19]] $period {0.7} {*}$window] 0
} -result 0

test locked-bound-last {an error beyond T/16 in the last cycle of the span} -body {
    lindex [measure::locked [concat [steady 0 19] [steady 80 1]] $period {0.7} {*}$window] 0
} -result 0

test locked-span {an error before the last 20 cycles does not count} -body {
    lindex [measure::locked [concat [steady 300 1] [steady 10 20]] $period {0.7} {*}$window] 0
} -result 1

test locked-wobble {moves of 1.5 ps a cycle are locked} -body {
    set wobble {}
    for {set k 0} {$k < 20} {incr k} {
        lappend wobble [expr {($k % 2) * 1.5e-12}]
    }
    lindex [measure::locked $wobble $period {0.7} {*}$window] 0
} -result 1

test locked-move-first {a 2.5 ps move at the start of the span} -body {
    measure::locked [concat [steady 2.5 1] [steady 0 19]] $period {0.7} {*}$window
} -match glob -result {0 {phase error moves by 2.50 ps*}}

test locked-move-last {a 2.5 ps move at the end of the span} -body {
    lindex [measure::locked [concat [steady 0 19] [steady -2.5 1]] $period {0.7} {*}$window] 0
} -result 0

test locked-vctl-low {vctl below vlo is not locked, in either order} -body {
    list [lindex [measure::locked [steady 0 20] $period {0.49 0.6} {*}$window] 0] \
        [lindex [measure::locked [steady 0 20] $period {0.6 0.49} {*}$window] 0]
} -result {0 0}

test locked-vctl-high {vctl above vhi is not locked, in either order} -body {
    list [measure::locked [steady 0 20] $period {0.91 0.6} {*}$window] \
        [lindex [measure::locked [steady 0 20] $period {0.6 0.91} {*}$window] 0]
} -match glob -result {{0 {vctl rises to 0.910 V*}} 0}

test locked-vctl-samples {an excursion in the middle of the vctl samples} -body {
    list [lindex [measure::locked [steady 0 20] $period {0.7 0.95 0.72} {*}$window] 0] \
        [lindex [measure::locked [steady 0 20] $period {0.7 0.45 0.72} {*}$window] 0]
} -result {0 0}

test locked-few {nineteen cycles are too few} -body {
    measure::locked [steady 0 19] $period {0.7} {*}$window
} -returnCodes error -match glob -result {*19 cycles, needs 20*}

test locked-window {an empty window fails} -body {
    measure::locked [steady 0 20] $period {0.7} 0.9 0.5
} -returnCodes error -match glob -result {*empty control window*}

test locked-vctl-empty {missing vctl fails} -body {
    measure::locked [steady 0 20] $period {} {*}$window
} -returnCodes error -match glob -result {*vctl has 0 values*}

# jitter
set reference [edges $period 0 [lrepeat 16 0]]
set settled {0 -1 2 5 -3 4 1 0 2 3}
set noisy [picoseconds [concat {40 -30 1 4 -2 3} $settled]]
set reversed [picoseconds [concat {40 -30 1 4 -2 3} [lreverse $settled]]]

test jitter-window {spread over the last ten cycles only} -body {
    measure::jitter_pp $reference [edges $period 0.9e-9 $noisy]
} -match fs -result 8e-12

test jitter-reversed {the same spread with the order reversed} -body {
    measure::jitter_pp $reference [edges $period 0.9e-9 $reversed]
} -match fs -result 8e-12

test jitter-rising {a steadily later edge gives its full drift} -body {
    set drift {}
    for {set k 0} {$k < 16} {incr k} {
        lappend drift [expr {$k * 0.5e-12}]
    }
    measure::jitter_pp $reference [edges $period 0.5e-9 $drift]
} -match fs -result 4.5e-12

test jitter-whole-period {a delay close to one period does not split the pairing} -body {
    set near [edges $period [expr {$period - 1e-12}] $noisy]
    measure::jitter_pp $reference $near
} -match fs -result 8e-12

test jitter-missing {a missing output edge fails} -body {
    measure::jitter_pp $reference [lreplace [edges $period 0.9e-9 $noisy] 12 12]
} -returnCodes error -match glob -result {*no edge of the other signal*}

test jitter-few {too few cycles fail} -body {
    measure::jitter_pp [lrange $reference 0 8] [edges $period 0.9e-9 $noisy]
} -returnCodes error -match glob -result {*needs 11*}

# power
# make a supply with triangle ripple and current a quarter cycle apart
proc triangle_at {phase} {
    set phase [expr {fmod($phase, 1.0)}]
    expr {$phase < 0.5 ? -1.0 + 4.0 * $phase : 3.0 - 4.0 * $phase}
}

proc supply {period cycles voltage ripple current swing} {
    set time {}
    set volts {}
    set amps {}

    # Sample the first half of each cycle ten times more densely than the
    # second, so that a plain average of the samples would be biased.
    set phases {}
    for {set k 0} {$k < 200} {incr k} {
        lappend phases [expr {$k / 400.0}]
    }
    for {set k 0} {$k < 20} {incr k} {
        lappend phases [expr {0.5 + $k / 40.0}]
    }
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        foreach phase $phases {
            lappend time [expr {($cycle + $phase) * $period}]
            lappend volts [expr {$voltage + $ripple * [triangle_at [expr {$phase + 0.25}]]}]
            lappend amps [expr {$current + $swing * [triangle_at [expr {$phase + 0.25}]]}]
        }
    }
    lappend time [expr {$cycles * $period}]
    lappend volts [expr {$voltage + $ripple * [triangle_at 0.25]}]
    lappend amps [expr {$current + $swing * [triangle_at 0.25]}]
    return [list $time $volts $amps]
}

lassign [supply $period 12 1.8 0.0 4e-3 3e-3] time volts amps

test power-known {mean power over whole cycles in mW} -body {
    measure::power $time $volts $amps $period 10
} -match micro -result 7.2

test power-product {ripple in phase with the current adds to the mean} -body {
    lassign [supply $period 12 1.8 0.1 4e-3 3e-3] rippled_time rippled_volts rippled_amps
    expr {abs([measure::power $rippled_time $rippled_volts $rippled_amps $period 10] - 7.3) < 1e-3}
} -result 1

test power-sign {current into the supply gives negative power} -body {
    set negative {}
    foreach i $amps {
        lappend negative [expr {-$i}]
    }
    measure::power $time $volts $negative $period 10
} -match micro -result -7.2

test power-stop {a window ending between samples} -body {
    measure::power $time $volts $amps $period 3 [expr {7.3 * $period}]
} -match micro -result 7.2

test power-half {a window of whole cycles differs from half cycles} -body {
    expr {abs([measure::power $time $volts $amps [expr {$period / 2}] 3] - 7.2) > 0.3}
} -result 1

test power-fraction {a fractional cycle count fails} -body {
    measure::power $time $volts $amps $period 2.5
} -returnCodes error -match glob -result {*whole number*}

test power-long {a window longer than the run fails} -body {
    measure::power $time $volts $amps $period 13
} -returnCodes error -match glob -result {*do not fit*}

test power-unequal {unequal vectors fail} -body {
    measure::power $time $volts [lrange $amps 0 end-1] $period 10
} -returnCodes error -match glob -result {*time points for*}

test power-text {a garbled current fails} -body {
    measure::power $time $volts [lreplace $amps 7 7 --] $period 10
} -returnCodes error -match glob -result {*non-number*}

# correction and settling
# make a settling run, slewing above the knee and geometric below it
proc settle {start fraction final count {slew 0} {knee 0}} {
    set errors {}
    set left $start
    for {set k 0} {$k < $count} {incr k} {
        lappend errors [expr {($left + $final) * 1e-12}]
        if {$slew > 0 && abs($left) > $knee} {
            set left [expr {$left > 0 ? $left - $slew : $left + $slew}]
        } else {
            set left [expr {$left * (1.0 - $fraction)}]
        }
    }
    return $errors
}

test correction-known {a geometric decay gives its fraction} -body {
    measure::correction [settle -125 0.1 5 250] 0.5e-12
} -match micro -result 0.1

test correction-fast {a faster loop gives twice the fraction} -body {
    measure::correction [settle 125 0.2 5 250] 0.5e-12
} -match micro -result 0.2

test correction-overshoot {an error that changes sign each cycle} -body {
    measure::correction [settle 125 1.5 0 60] 0.5e-12
} -match micro -result 1.5

test correction-slew {cycles above the ceiling are left out} -body {
    measure::correction [settle 125 0.1 0 250 4 40] 0.5e-12 35e-12
} -match micro -result 0.1

test correction-slew-biased {with a ceiling above the knee the slewing cycles bias the fit} -body {
    expr {[measure::correction [settle 125 0.1 0 250 4 40] 0.5e-12 Inf] < 0.08}
} -result 1

test correction-slew-auto {the automatic ceiling leaves out the slewing cycles} -body {
    measure::correction [settle 125 0.1 0 250 4 40] 0.5e-12
} -match micro -result 0.1

test correction-slew-auto-fast {the automatic ceiling with a faster loop and a lower knee} -body {
    measure::correction [settle -125 0.2 3 250 3 15] 0.5e-12
} -match micro -result 0.2

test correction-floor {an error that never reaches the floor fails} -body {
    measure::correction [settle 125 0.01 0 40] 0.5e-12
} -returnCodes error -match glob -result {*has not settled within the noise floor*}

test correction-few {too few cycles above the floor fail} -body {
    measure::correction [settle 3 0.5 0 40] 0.5e-12
} -returnCodes error -match glob -result {*needs 4*}

test correction-text {a garbled error fails} -body {
    measure::correction [lreplace [settle 125 0.1 0 80] 3 3 {}] 0.5e-12
} -returnCodes error -match glob -result {*non-number*}

set times [edges $period 2e-9 [lrepeat 120 0]]
set factor [expr {0.9 ** 21}]
set expected [expr {$period * (21 + ($factor - 0.1) / ($factor - 0.9 * $factor))}]

test settling-known {entry into the band is interpolated between cycles} -body {
    expr {[measure::settling $times [settle 125 0.1 5 120]] * 1e6}
} -match micro -result [expr {$expected * 1e6}]

test settling-negative {a negative step settles the same way} -body {
    expr {[measure::settling $times [settle -125 0.1 -5 120]] * 1e6}
} -match micro -result [expr {$expected * 1e6}]

test settling-excursion {a later excursion out of the band counts} -body {
    set errors [settle 125 0.1 0 120]
    set errors [lreplace $errors 40 40 -20e-12]
    expr {[measure::settling $times $errors] > 40 * $period}
} -result 1

test settling-late {an error still outside the band at the end fails} -body {
    measure::settling $times [settle 125 0.01 0 120]
} -returnCodes error -match glob -result {*still moves*}

test settling-unequal {unequal lists fail} -body {
    measure::settling [lrange $times 0 end-1] [settle 125 0.1 0 120]
} -returnCodes error -match glob -result {*cycle times for*}

test settling-ripple {a ripple about the final value does not count as drift} -body {
    set errors [settle 125 0.1 0 120]
    for {set k 60} {$k < 120} {incr k} {
        lset errors $k [expr {[lindex $errors $k] + ($k % 8 < 4 ? 2.5e-12 : -2.5e-12)}]
    }
    expr {abs([measure::settling $times $errors] - $expected) < $period}
} -result 1

test settling-few {fewer than twenty cycles fail} -body {
    measure::settling [lrange $times 0 18] [lrange [settle 125 0.5 0 120] 0 18]
} -returnCodes error -match glob -result {*needs 20*}

test settling-flat {a run without a step fails} -body {
    measure::settling $times [steady 3 120]
} -returnCodes error -match glob -result {*no initial step*}

# overshoot
set ringing [picoseconds {-125 -70 -30 -8 1 3 0.5 -3 -6 -6.5 -5.8 -4.7 -4.6
    -4.8 -5.2 -5.1 -4.9 -5 -5 -5.05 -4.95 -5 -5}]

proc negate {values} {
    set result {}
    foreach value $values {
        lappend result [expr {-$value}]
    }
    return $result
}

test overshoot-monotonic {a monotonic approach to -1.7 ps that never crosses zero} -body {
    set errors [settle -123.3 0.1 -1.7 130]
    list [measure::overshoot $errors] [expr {[tcl::mathfunc::max {*}$errors] < 0}]
} -result {0.0 1}

test overshoot-through-zero {a start above half a period that settles at -6.5 ps without ringing} -body {
    set errors [settle 131.5 0.1 -6.5 130]
    set past_zero [expr {-100.0 * [tcl::mathfunc::min {*}$errors] / [lindex $errors 0]}]
    list [measure::overshoot $errors] [format %.1f $past_zero]
} -result {0.0 5.2}

test overshoot-ringing {a ring 8 ps past the -5 ps mean after a 120 ps step} -body {
    set past_zero [expr {-100.0 * [tcl::mathfunc::max {*}$ringing] / [lindex $ringing 0]}]
    list [measure::overshoot $ringing] [format %.1f $past_zero]
} -match micro -result [list [expr {800.0 / 120}] 2.4]

test overshoot-by-hand {the same ring from the static error and the largest early error} -body {
    set final [measure::static_error $ringing]
    set peak [tcl::mathfunc::max {*}[lrange $ringing 0 end-10]]
    expr {100.0 * ($peak - $final) / ($final - [lindex $ringing 0])}
} -match micro -result [measure::overshoot $ringing]

test overshoot-mirrored {the mirrored ring gives the same percent} -body {
    measure::overshoot [negate $ringing]
} -match micro -result [expr {800.0 / 120}]

test overshoot-direction {a falling step counts its dip below the mean, not the rise above} -body {
    measure::overshoot [picoseconds [concat {125 60 20 -1 3 9 7} [lrepeat 10 5]]]
} -match micro -result 5.0

test overshoot-largest {the larger of two excursions counts, in either order} -body {
    set tail [lrepeat 10 0]
    list [measure::overshoot [picoseconds [concat {-100 8 -3 4 -1} $tail]]] \
        [measure::overshoot [picoseconds [concat {-100 4 -3 8 -1} $tail]]]
} -match micro -result {8 8}

test overshoot-tail {scatter in the last cycles is not an overshoot} -body {
    measure::overshoot [picoseconds {-100 -50 -20 -5 -1 0 0 0 2 -2 0 0 0 0 0}]
} -result 0.0

test overshoot-few {too few errors fail} -body {
    measure::overshoot [lrange $ringing 0 10]
} -returnCodes error -match glob -result {*11 cycles, needs 12*}

test overshoot-text {a garbled error fails} -body {
    measure::overshoot [lreplace $ringing 4 4 1e-12x]
} -returnCodes error -match glob -result {*non-number*}

test overshoot-flat {a run without a step fails} -body {
    measure::overshoot [steady 3 20]
} -returnCodes error -match glob -result {*no direction of travel*}

test overshoot-small-step {a step within the settled scatter fails} -body {
    measure::overshoot [picoseconds {0.1 0.3 -0.2 0.5 -0.5 0.5 -0.5 0.5 -0.5 0.5 -0.5 0.5 -0.5}]
} -returnCodes error -match glob -result {*no direction of travel*}

test overshoot-cycles {a fractional cycle count fails} -body {
    measure::overshoot $ringing 2.5
} -returnCodes error -match glob -result {*whole number*}

# first loop cycle and decay
# read the error and vctl columns of a closed-loop case
proc read_case {name} {
    set in [open [file join $::root tests cases $name]]
    gets $in
    set errors {}
    set vctl {}
    while {[gets $in line] >= 0} {
        lassign $line cycle error voltage
        lappend errors $error
        lappend vctl $voltage
    }
    close $in
    return [list $errors $vctl]
}

proc negate {values} {
    lmap value $values {expr {-$value}}
}

test first-cycle-startup {a first crossing from the operating point is left out} -body {
    lassign [read_case loop_startup.txt] errors vctl
    measure::first_loop_cycle $errors $vctl
} -result 1

test first-cycle-mirror {the same start below lock is left out too} -body {
    lassign [read_case loop_startup.txt] errors vctl
    measure::first_loop_cycle [negate $errors] [negate $vctl]
} -result 1

test first-cycle-clean {a loop that moves with vctl from the first cycle keeps it} -body {
    lassign [read_case loop_delayed.txt] errors vctl
    list [measure::first_loop_cycle $errors $vctl] [measure::first_loop_cycle [negate $errors] [negate $vctl]]
} -result {0 0}

test first-cycle-too-fast {a first step the right way but three times too large is left out} -body {
    lassign [read_case loop_delayed.txt] errors vctl
    set step [expr {[lindex $errors 1] - [lindex $errors 0]}]
    measure::first_loop_cycle [lreplace $errors 0 0 [expr {[lindex $errors 1] - 3 * $step}]] $vctl
} -result 1

test first-cycle-two {two cycles from the operating point are both left out} -body {
    lassign [read_case loop_startup.txt] errors vctl
    measure::first_loop_cycle [linsert $errors 0 30e-12] [linsert $vctl 0 [expr {[lindex $vctl 0] + 0.001}]]
} -result 2

test first-cycle-still {a loop that does not move cannot tell its first cycle} -body {
    measure::first_loop_cycle [lrepeat 30 5e-12] [lrepeat 30 0.7]
} -returnCodes error -match glob -result {*too few to tell*}

test first-cycle-none {a start that never follows vctl fails} -body {
    lassign [read_case loop_delayed.txt] errors vctl
    measure::first_loop_cycle [lreplace $errors 0 4 0 -20e-12 -40e-12 -60e-12 -80e-12] $vctl
} -returnCodes error -match glob -result {*none of the first 4 cycles*}

test first-cycle-lengths {unequal errors and vctl fail} -body {
    lassign [read_case loop_delayed.txt] errors vctl
    measure::first_loop_cycle $errors [lrange $vctl 1 end]
} -returnCodes error -match glob -result {*phase errors for*}

test first-cycle-text {a garbled vctl fails} -body {
    lassign [read_case loop_delayed.txt] errors vctl
    measure::first_loop_cycle $errors [lreplace $vctl 3 3 0.7x]
} -returnCodes error -match glob -result {*non-number*}

test decay-geometric {geometric decays give their ratio, either side of lock} -body {
    list [measure::decay [settle 125 0.2 5 250] 5 40] [measure::decay [settle -125 0.05 -5 400] 5 40]
} -match micro -result {0.8 0.95}

test decay-late-charge {the delayed case decays by its dominant root near lock} -body {
    lassign [read_case loop_delayed.txt] errors vctl
    expr {abs([measure::decay $errors 8 20] - 0.6988) < 0.005}
} -result 1

test decay-few {fewer than three cycles fail} -body {
    measure::decay [settle 125 0.2 5 250] 5 6
} -returnCodes error -match glob -result {*not three or more*}

test decay-tail {cycles inside the settled tail fail} -body {
    measure::decay [settle 125 0.2 5 60] 20 55
} -returnCodes error -match glob -result {*not three or more*}

test decay-text {a garbled error fails} -body {
    measure::decay [lreplace [settle 125 0.2 5 60] 3 3 {}] 0 20
} -returnCodes error -match glob -result {*non-number*}

# bandwidth
# find the gain of a / (z - 1 + a) at f in MHz
proc gain {a fin f} {
    set theta [expr {2.0 * acos(-1) * $f * 1e6 / $fin}]
    expr {$a / hypot(cos($theta) - 1.0 + $a, sin($theta))}
}

test bandwidth-plan {a = 0.25 at 800 MHz} -body {
    format %.1f [measure::bandwidth 0.25 800e6]
} -result 36.9

# By hand: cos(theta) = 1 - a^2 / (2 (1 - a)) = 0.998684, so theta is
# 0.051305 rad and f = theta 600 MHz / (2 pi) = 4.8992 MHz.
test bandwidth-slow {a = 0.05 at 600 MHz} -body {
    expr {abs([measure::bandwidth 0.05 600e6] - 4.8992) < 1e-3}
} -result 1

test bandwidth-linear {a fin / (2 pi) understates the bandwidth} -body {
    list [expr {0.05 * 600 / (2 * acos(-1)) < [measure::bandwidth 0.05 600e6] - 0.1}] \
        [expr {0.25 * 800 / (2 * acos(-1)) < [measure::bandwidth 0.25 800e6] - 5}]
} -result {1 1}

test bandwidth-gain {the gain at the returned frequency is 1/sqrt(2)} -body {
    set result {}
    foreach a {0.05 0.25 0.6 0.82} fin {600e6 800e6 700e6 600e6} {
        lappend result [gain $a $fin [measure::bandwidth $a $fin]]
    }
    set result
} -match micro -result [lrepeat 4 [expr {sqrt(0.5)}]]

test bandwidth-nyquist {a fast loop stays above -3 dB up to fin/2} -body {
    list [measure::bandwidth 0.9 600e6] [measure::bandwidth 1.5 600e6] \
        [expr {[gain 0.9 600e6 300] > sqrt(0.5)}]
} -match micro -result {300 300 1}

test bandwidth-range {a outside 0 to 2 fails} -body {
    list [catch {measure::bandwidth 0 800e6}] [catch {measure::bandwidth 2 800e6}] \
        [catch {measure::bandwidth -0.1 800e6}]
} -result {1 1 1}

test bandwidth-frequency {a non-positive input frequency fails} -body {
    measure::bandwidth 0.25 0
} -returnCodes error -match glob -result {*must be positive*}

test bandwidth-text {a garbled correction fails} -body {
    measure::bandwidth 0.25x 800e6
} -returnCodes error -match glob -result {*non-number*}

# flags over the last cycles
test high-after-low {a flag that stays low reads 0} -body {
    measure::high_after {0 1e-9 2e-9 3e-9} {0 0.1 0.05 0} 0.9 1e-9
} -result 0

test high-after-pulse {a pulse after the start reads 1, one before it does not} -body {
    set time {0 1e-9 2e-9 3e-9 4e-9}
    list [measure::high_after $time {0 1.8 0 0 0} 0.9 1.5e-9] \
        [measure::high_after $time {0 0 0 1.8 0} 0.9 1.5e-9] \
        [measure::high_after $time {0 0 0 0.85 0} 0.9 1.5e-9]
} -result {0 1 0}

test high-after-outside {a start past the waveform fails} -body {
    measure::high_after {0 1e-9} {0 0} 0.9 2e-9
} -returnCodes error -match glob -result {*outside the waveform*}

test high-after-garbled {a garbled sample fails} -body {
    measure::high_after {0 1e-9 2e-9} {0 x 0} 0.9 0.5e-9
} -returnCodes error -match glob -result {*non-number*}

tcltest::cleanupTests
