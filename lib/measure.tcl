# Waveform measurements

namespace eval measure {
    namespace export crossings difference sample samples delays phase_errors \
        static_error half_period_errors locked jitter_pp power correction settling \
        overshoot first_loop_cycle decay bandwidth \
        wrap window_phase code_steps monotonic inl dnl pulse_widths duty \
        count_cycles furthest high_after
}

# check a list of numbers
proc measure::numbers {what values {least 1}} {
    if {[llength $values] < $least} {
        error "measure: $what has [llength $values] values, needs $least"
    }
    foreach value $values {
        if {![string is double -strict $value]
                || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            error "measure: $what holds a non-number: $value"
        }
    }
}

# check a sampled waveform
proc measure::waveform {time values} {
    if {[llength $time] != [llength $values]} {
        error "measure: [llength $time] time points for [llength $values] values"
    }
    numbers time $time 2
    numbers values $values 2
    set previous [lindex $time 0]
    foreach t [lrange $time 1 end] {
        if {$t <= $previous} {
            error "measure: time does not increase at $t"
        }
        set previous $t
    }
}

# check a list of edge times
proc measure::edges {what times} {
    numbers "$what edges" $times
    set previous [lindex $times 0]
    foreach t [lrange $times 1 end] {
        if {$t <= $previous} {
            error "measure: $what edges do not increase at $t"
        }
        set previous $t
    }
}

# keep the last few values
proc measure::last {what values count} {
    if {$count < 1 || [llength $values] < $count} {
        error "measure: $what has [llength $values] cycles, needs $count"
    }
    return [lrange $values end-[expr {$count - 1}] end]
}

proc measure::mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

proc measure::spread {values} {
    set low [lindex $values 0]
    set high $low
    foreach value $values {
        if {$value < $low} {set low $value}
        if {$value > $high} {set high $value}
    }
    return [expr {$high - $low}]
}

# subtract two sampled vectors
proc measure::difference {a b} {
    if {[llength $a] != [llength $b]} {
        error "measure: cannot subtract [llength $b] values from [llength $a]"
    }
    numbers vector $a
    numbers vector $b
    set result {}
    foreach x $a y $b {
        lappend result [expr {$x - $y}]
    }
    return $result
}

# find level crossings by linear interpolation
proc measure::crossings {time values level {edge rise}} {
    if {$edge ni {rise fall both}} {
        error "measure: edge must be rise, fall or both, not $edge"
    }
    waveform $time $values
    numbers level [list $level]

    # A sample exactly at the level counts as above, so that rising and
    # falling crossings always alternate.
    set times {}
    set t0 [lindex $time 0]
    set v0 [lindex $values 0]
    set above [expr {$v0 >= $level}]
    foreach t1 [lrange $time 1 end] v1 [lrange $values 1 end] {
        set now [expr {$v1 >= $level}]
        if {$now != $above} {
            set rising $now
            if {$edge eq "both" || ($rising && $edge eq "rise")
                    || (!$rising && $edge eq "fall")} {
                lappend times [expr {$t0 + ($level - $v0) * ($t1 - $t0) / double($v1 - $v0)}]
            }
            set above $now
        }
        set t0 $t1
        set v0 $v1
    }
    return $times
}

# interpolate a waveform at one time
proc measure::sample {time values at} {
    waveform $time $values
    numbers time [list $at]
    if {$at < [lindex $time 0] || $at > [lindex $time end]} {
        error "measure: time $at is outside the waveform"
    }
    set t0 [lindex $time 0]
    set v0 [lindex $values 0]
    foreach t1 $time v1 $values {
        if {$t1 >= $at} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / double($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
}

# interpolate a waveform at many increasing times
proc measure::samples {time values times} {
    waveform $time $values
    edges sample $times
    if {[lindex $times 0] < [lindex $time 0] || [lindex $times end] > [lindex $time end]} {
        error "measure: sample times run outside the waveform"
    }
    set result {}
    set index 1
    set count [llength $time]
    foreach at $times {
        while {$index < $count - 1 && [lindex $time $index] < $at} {
            incr index
        }
        set t0 [lindex $time $index-1]
        set t1 [lindex $time $index]
        set v0 [lindex $values $index-1]
        set v1 [lindex $values $index]
        lappend result [expr {$v0 + ($v1 - $v0) * ($at - $t0) / double($t1 - $t0)}]
    }
    return $result
}

# pair each reference edge with the next edge of another signal
proc measure::delays {reference other {offset 0}} {
    edges reference $reference
    edges other $other
    numbers offset [list $offset]
    if {[llength $reference] < 2} {
        error "measure: pairing needs at least two reference edges"
    }

    # Each reference edge owns the cycle up to the next one, and the last
    # edge owns one more period of the same length.
    set bounds [lrange $reference 1 end]
    lappend bounds [expr {2.0 * [lindex $reference end] - [lindex $reference end-1]}]

    # walk both lists once
    set result {}
    set count [llength $other]
    set index 0
    set final [expr {[llength $reference] - 1}]
    set k 0
    foreach edge $reference bound $bounds {
        set start [expr {$edge + $offset}]
        set stop [expr {$bound + $offset}]
        while {$index < $count && [lindex $other $index] < $start} {
            incr index
        }
        set first $index
        while {$index < $count && [lindex $other $index] < $stop} {
            incr index
        }
        set found [expr {$index - $first}]

        # The run can end before the partner of the last reference edge.
        if {$found == 0 && $k == $final && $index == $count} {
            break
        }
        if {$found == 0} {
            error "measure: no edge of the other signal follows the reference edge at $edge"
        }
        if {$found > 1} {
            error "measure: the other signal has $found edges in the reference cycle at $edge"
        }
        lappend result [expr {[lindex $other $first] - $edge}]
        incr k
    }
    return $result
}

# time to the matching edge less a nominal delay
proc measure::phase_errors {reference other nominal} {
    numbers nominal [list $nominal]
    set result {}
    foreach delay [delays $reference $other] {
        lappend result [expr {$delay - $nominal}]
    }
    return $result
}

# mean over the last cycles
proc measure::static_error {errors {cycles 10}} {
    numbers "phase errors" $errors
    return [mean [last "phase error list" $errors $cycles]]
}

# error of each crossing of a tap against the reference's same crossing half a period earlier
# Each reference crossing in the window is paired with the only crossing of the tap in the same
# direction within a quarter period of half a period later. The errors of each direction are
# averaged, rising first, and a positive error means that the tap crosses late.
proc measure::half_period_errors {time reference tap start stop period} {
    waveform $time $reference
    waveform $time $tap
    numbers window [list $start $stop]
    period $period
    if {$start >= $stop} {
        error "measure: empty window $start to $stop"
    }

    set half [expr {$period / 2.0}]
    set quarter [expr {$period / 4.0}]
    set result {}
    foreach edge {rise fall} {
        set partners [crossings $time $tap 0 $edge]

        # pair each reference crossing with one tap crossing
        set errors {}
        set claimed {}
        foreach crossing [crossings $time $reference 0 $edge] {
            if {$crossing < $start || $crossing >= $stop} {
                continue
            }
            set target [expr {$crossing + $half}]
            set near {}
            foreach partner $partners {
                if {abs($partner - $target) < $quarter} {
                    lappend near $partner
                }
            }
            if {[llength $near] == 0} {
                error [format "measure: no %s crossing of the tap within a quarter period of %.4g s" \
                    $edge $target]
            }
            if {[llength $near] > 1} {
                error [format "measure: the tap has %d %s crossings within a quarter period of %.4g s" \
                    [llength $near] $edge $target]
            }
            set partner [lindex $near 0]
            if {$partner in $claimed} {
                error [format "measure: two %s crossings of the reference pair with the tap at %.4g s" \
                    $edge $partner]
            }
            lappend claimed $partner
            lappend errors [expr {$partner - $target}]
        }
        if {[llength $errors] == 0} {
            error [format "measure: no %s crossing of the reference between %.4g and %.4g s" \
                $edge $start $stop]
        }
        lappend result [mean $errors]
    }
    return $result
}

# decide lock over the last cycles
proc measure::locked {errors period vctl vlo vhi {cycles 20} {step 2e-12}} {
    numbers "phase errors" $errors
    numbers period [list $period]
    numbers vctl $vctl
    numbers window [list $vlo $vhi]
    if {$period <= 0} {
        error "measure: period must be positive"
    }
    if {$vlo >= $vhi} {
        error "measure: empty control window $vlo to $vhi"
    }
    set span [last "phase error list" $errors $cycles]

    # check the error bound
    set bound [expr {$period / 16.0}]
    set worst 0.0
    foreach value $span {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    if {abs($worst) > $bound} {
        return [list 0 [format "phase error reaches %.1f ps, beyond T/16 = %.1f ps" \
            [expr {$worst * 1e12}] [expr {$bound * 1e12}]]]
    }

    # check the movement per cycle
    set largest 0.0
    foreach a [lrange $span 0 end-1] b [lrange $span 1 end] {
        set move [expr {abs($b - $a)}]
        if {$move > $largest} {
            set largest $move
        }
    }
    if {$largest >= $step} {
        return [list 0 [format "phase error moves by %.2f ps in one cycle, limit %.2f ps" \
            [expr {$largest * 1e12}] [expr {$step * 1e12}]]]
    }

    # check vctl against the window
    set low [lindex $vctl 0]
    set high $low
    foreach value $vctl {
        if {$value < $low} {set low $value}
        if {$value > $high} {set high $value}
    }
    if {$low < $vlo} {
        return [list 0 [format "vctl falls to %.3f V, below vlo = %.3f V" $low $vlo]]
    }
    if {$high > $vhi} {
        return [list 0 [format "vctl rises to %.3f V, above vhi = %.3f V" $high $vhi]]
    }
    return [list 1 [format "phase error within %.1f ps, moving at most %.2f ps a cycle,\
        vctl %.3f to %.3f V" [expr {abs($worst) * 1e12}] [expr {$largest * 1e12}] $low $high]]
}

# spread of the edge delay over the last cycles
proc measure::jitter_pp {reference output {cycles 10}} {
    edges reference $reference
    edges output $output
    if {$cycles < 2} {
        error "measure: jitter needs at least two cycles"
    }
    set window [last "reference edge list" $reference [expr {$cycles + 1}]]
    set origin [lindex $window 0]
    set period [expr {([lindex $window end] - $origin) / double($cycles)}]

    # Start each reference cycle in the middle of the widest gap between
    # output phases, so that a delay close to a whole period is not split
    # between two cycles.
    set phases {}
    foreach edge $output {
        if {$edge >= $origin - $period && $edge <= [lindex $window end] + $period} {
            lappend phases [expr {fmod(fmod($edge - $origin, $period) + $period, $period)}]
        }
    }
    if {[llength $phases] == 0} {
        error "measure: no output edge lies near the last $cycles reference cycles"
    }
    set phases [lsort -real $phases]
    set gap [expr {[lindex $phases 0] + $period - [lindex $phases end]}]
    set cut [expr {[lindex $phases end] + $gap / 2.0}]
    foreach a [lrange $phases 0 end-1] b [lrange $phases 1 end] {
        if {$b - $a > $gap} {
            set gap [expr {$b - $a}]
            set cut [expr {$a + $gap / 2.0}]
        }
    }

    set delays [delays $window $output [expr {$cut - $period}]]
    return [spread [last "paired edge list" $delays $cycles]]
}

# mean supply power over whole cycles in mW
proc measure::power {time voltage current period cycles {stop ""}} {
    waveform $time $voltage
    waveform $time $current
    numbers period [list $period]
    if {$period <= 0} {
        error "measure: period must be positive"
    }
    if {![string is integer -strict $cycles] || $cycles < 1} {
        error "measure: cycles must be a whole number of at least 1, not $cycles"
    }
    if {$stop eq ""} {
        set stop [lindex $time end]
    }
    numbers stop [list $stop]
    set start [expr {$stop - $cycles * $period}]
    if {$start < [lindex $time 0] || $stop > [lindex $time end]} {
        error "measure: $cycles cycles before $stop do not fit in the waveform"
    }

    # form the instantaneous power
    set power {}
    foreach v $voltage i $current {
        lappend power [expr {$v * $i}]
    }

    # integrate by trapezoids between the window edges
    set energy 0.0
    set t0 $start
    set p0 [sample $time $power $start]
    foreach t $time p $power {
        if {$t <= $start} {
            continue
        }
        if {$t >= $stop} {
            break
        }
        set energy [expr {$energy + 0.5 * ($p0 + $p) * ($t - $t0)}]
        set t0 $t
        set p0 $p
    }
    set p1 [sample $time $power $stop]
    set energy [expr {$energy + 0.5 * ($p0 + $p1) * ($stop - $t0)}]
    return [expr {1e3 * $energy / ($stop - $start)}]
}

# fit e(k+1) = (1 - a) e(k) from the ceiling down to the floor
proc measure::fraction {left floor ceiling} {
    set region {}
    foreach value $left {
        if {abs($value) <= $floor} {
            break
        }
        if {[llength $region] > 0 || abs($value) <= $ceiling} {
            lappend region $value
        }
    }
    if {[llength $region] < 4} {
        error "measure: [llength $region] cycles lie between the floor and the ceiling, needs 4"
    }
    set cross 0.0
    set square 0.0
    foreach a [lrange $region 0 end-1] b [lrange $region 1 end] {
        set cross [expr {$cross + $a * $b}]
        set square [expr {$square + $a * $a}]
    }
    return [expr {1.0 - $cross / $square}]
}

# fraction of the error corrected each cycle
proc measure::correction {errors floor {ceiling auto} {cycles 10}} {
    numbers "phase errors" $errors
    numbers "noise floor" [list $floor]
    if {$floor <= 0} {
        error "measure: the noise floor must be positive"
    }
    if {$ceiling ne "auto" && (![string is double -strict $ceiling] || $ceiling <= $floor)} {
        error "measure: ceiling $ceiling must lie above the floor $floor"
    }
    set final [mean [last "phase error list" $errors $cycles]]
    foreach value [last "phase error list" $errors $cycles] {
        if {abs($value - $final) > $floor} {
            error "measure: the phase error has not settled within the noise floor\
                in the last $cycles cycles"
        }
    }
    set left {}
    foreach value $errors {
        lappend left [expr {$value - $final}]
    }
    if {$ceiling ne "auto"} {
        return [fraction $left $floor $ceiling]
    }

    # A saturated pump corrects a fixed step a cycle. Keep the linear part of
    # the correction below a quarter of that step, so that the fit sees no
    # saturation, and repeat until the ceiling stays put.
    set slew 0.0
    foreach a [lrange $left 0 end-1] b [lrange $left 1 end] {
        if {abs($b - $a) > $slew} {
            set slew [expr {abs($b - $a)}]
        }
    }
    set result [fraction $left $floor Inf]
    for {set pass 0} {$pass < 20} {incr pass} {
        if {$result <= 0} {
            error "measure: the loop does not correct its error"
        }
        set limit [expr {$slew / (4.0 * $result)}]
        if {$limit <= $floor} {
            error "measure: the pump saturates down to the noise floor"
        }
        set next [fraction $left $floor $limit]
        if {abs($next - $result) < 1e-4 * abs($result)} {
            return $next
        }
        set result $next
    }
    return $result
}

# time until the error stays within a fraction of the initial step
proc measure::settling {times errors {fraction 0.1} {cycles 10}} {
    if {[llength $times] != [llength $errors]} {
        error "measure: [llength $times] cycle times for [llength $errors] phase errors"
    }
    edges cycle $times
    numbers "phase errors" $errors
    if {![string is double -strict $fraction] || $fraction <= 0 || $fraction >= 1} {
        error "measure: the settling band must be a fraction between 0 and 1"
    }
    set tail [last "phase error list" $errors $cycles]
    set final [mean $tail]
    set step [expr {abs([lindex $errors 0] - $final)}]
    set band [expr {$fraction * $step}]
    if {$step == 0} {
        error "measure: the phase error shows no initial step"
    }

    # A final value taken while the error still drifts would move the band,
    # so compare it with the mean of the cycles before.
    set before [lrange [last "phase error list" $errors [expr {2 * $cycles}]] 0 $cycles-1]
    set drift [expr {abs($final - [mean $before])}]
    if {$drift > $band / 4.0} {
        error [format "measure: the phase error still moves by %.2f ps over the last %d cycles" \
            [expr {$drift * 1e12}] $cycles]
    }

    # find the last cycle outside the band
    set outside -1
    set index 0
    foreach value $errors {
        if {abs($value - $final) > $band} {
            set outside $index
        }
        incr index
    }
    if {$outside >= [llength $errors] - $cycles - 1} {
        error "measure: the phase error has not settled before the last $cycles cycles"
    }

    # interpolate the entry into the band
    set t0 [lindex $times $outside]
    set t1 [lindex $times $outside+1]
    set e0 [expr {abs([lindex $errors $outside] - $final)}]
    set e1 [expr {abs([lindex $errors $outside+1] - $final)}]
    set entry [expr {$t0 + ($e0 - $band) / double($e0 - $e1) * ($t1 - $t0)}]
    return [expr {$entry - [lindex $times 0]}]
}

# check a cycle count against a list
proc measure::span {what values cycles least} {
    if {![string is integer -strict $cycles] || $cycles < 1} {
        error "measure: cycles must be a whole number of at least 1, not $cycles"
    }
    if {[llength $values] < $cycles + $least} {
        error "measure: $what has [llength $values] cycles, needs [expr {$cycles + $least}]"
    }
}

# largest excursion past the settled mean, in percent of the step
proc measure::overshoot {errors {cycles 10}} {
    numbers "phase errors" $errors
    span "phase error list" $errors $cycles 2
    set tail [last "phase error list" $errors $cycles]
    set final [mean $tail]
    set first [lindex $errors 0]
    set step [expr {abs($final - $first)}]

    # A step within the settled scatter gives no direction of travel.
    set scatter [spread $tail]
    if {$step <= $scatter} {
        error [format "measure: the step of %.3f ps from the first error to the settled mean\
            is within the settled spread of %.3f ps, so it has no direction of travel" \
            [expr {$step * 1e12}] [expr {$scatter * 1e12}]]
    }
    set direction [expr {$final > $first ? 1.0 : -1.0}]

    # find the furthest excursion past the mean before the tail
    set excursion 0.0
    foreach value [lrange $errors 0 end-$cycles] {
        set past [expr {$direction * ($value - $final)}]
        if {$past > $excursion} {
            set excursion $past
        }
    }
    return [expr {100.0 * $excursion / $step}]
}

# find the first cycle that the loop produced
# The first crossings after the operating point come from a line that starts from rest, and
# their error need not follow vctl. The loop's own cycles move the error with vctl by the line's
# gain, so a leading cycle is left out while its step to the next disagrees in sign, or by more
# than a factor of two, with the median gain of the cycles after the search.
proc measure::first_loop_cycle {errors vctl {search 4} {pairs 8}} {
    numbers "phase errors" $errors
    numbers vctl $vctl
    if {[llength $errors] != [llength $vctl]} {
        error "measure: [llength $errors] phase errors for [llength $vctl] vctl samples"
    }
    span "phase error list" $errors [expr {$search + $pairs}] 1

    # line gain of each step, among the steps that move clearly
    set steps {}
    for {set index $search} {$index < $search + $pairs} {incr index} {
        lappend steps [expr {[lindex $errors $index+1] - [lindex $errors $index]}] \
            [expr {[lindex $vctl $index+1] - [lindex $vctl $index]}]
    }
    set largest 0.0
    foreach {move shift} $steps {
        set largest [expr {max($largest, abs($move))}]
    }
    set gains {}
    foreach {move shift} $steps {
        if {abs($move) >= 0.1 * $largest && $shift != 0} {
            lappend gains [expr {$move / $shift}]
        }
    }
    if {[llength $gains] < 3 || $largest == 0} {
        error "measure: the error moves with vctl in [llength $gains] of the cycles after the first $search,\
            too few to tell the loop's own cycles"
    }
    set gains [lsort -real $gains]
    set count [llength $gains]
    set median [expr {$count % 2 ? [lindex $gains [expr {$count / 2}]]
        : ([lindex $gains [expr {$count / 2 - 1}]] + [lindex $gains [expr {$count / 2}]]) / 2.0}]

    # take the first step that moves with that gain
    for {set index 0} {$index < $search} {incr index} {
        set shift [expr {[lindex $vctl $index+1] - [lindex $vctl $index]}]
        if {$shift == 0} {
            continue
        }
        set share [expr {([lindex $errors $index+1] - [lindex $errors $index]) / $shift / $median}]
        if {$share >= 0.5 && $share <= 2.0} {
            return $index
        }
    }
    error "measure: none of the first $search cycles moves with vctl as the later ones do"
}

# decay of the error towards its settled value from one cycle to the next
# A line through the logarithm of the error's distance from the settled mean, over the given
# cycles, gives the ratio.
proc measure::decay {errors first last {cycles 10}} {
    numbers "phase errors" $errors
    span "phase error list" $errors $cycles 2
    if {![string is integer -strict $first] || ![string is integer -strict $last]
            || $first < 0 || $last >= [llength $errors] - $cycles || $last - $first < 2} {
        error "measure: cycles $first to $last are not three or more cycles before the settled tail"
    }
    set final [mean [last "phase error list" $errors $cycles]]
    set xs {}
    set ys {}
    for {set index $first} {$index <= $last} {incr index} {
        set left [expr {abs([lindex $errors $index] - $final)}]
        if {$left == 0} {
            error "measure: the error of cycle $index lies on the settled mean"
        }
        lappend xs $index
        lappend ys [expr {log($left)}]
    }
    set x0 [mean $xs]
    set y0 [mean $ys]
    set cross 0.0
    set square 0.0
    foreach x $xs y $ys {
        set cross [expr {$cross + ($x - $x0) * ($y - $y0)}]
        set square [expr {$square + ($x - $x0) ** 2}]
    }
    return [expr {exp($cross / $square)}]
}

# -3 dB frequency in MHz of a / (z - 1 + a) sampled at fin in Hz
proc measure::bandwidth {a fin} {
    numbers "correction and input frequency" [list $a $fin]
    if {$a <= 0 || $a >= 2} {
        error "measure: the correction per cycle must lie between 0 and 2, not $a"
    }
    if {$fin <= 0} {
        error "measure: the input frequency must be positive, not $fin"
    }

    # From a = 2 / (1 + sqrt(2)) up, the gain at fin/2 is still above -3 dB,
    # so no -3 dB point lies below fin/2 and fin/2 is returned.
    if {$a >= 2.0 / (1.0 + sqrt(2.0))} {
        return [expr {$fin / 2e6}]
    }
    set cosine [expr {max(-1.0, (1.0 + (1.0 - $a) ** 2 - 2.0 * $a ** 2) / (2.0 * (1.0 - $a)))}]
    return [expr {acos($cosine) * $fin / (2e6 * acos(-1))}]
}

# check a period
proc measure::period {period} {
    numbers period [list $period]
    if {$period <= 0} {
        error "measure: period must be positive"
    }
}

# fold a time difference into half a period either side of zero
proc measure::wrap {delta period} {
    numbers delta [list $delta]
    period $period
    set delta [expr {fmod($delta, $period)}]
    if {$delta > $period / 2.0} {
        set delta [expr {$delta - $period}]
    } elseif {$delta <= -$period / 2.0} {
        set delta [expr {$delta + $period}]
    }
    return $delta
}

# average the delay of the output edges in a window behind the reference edges
proc measure::window_phase {references outputs start stop period} {
    edges reference $references
    edges output $outputs
    numbers window [list $start $stop]
    period $period
    if {$start >= $stop} {
        error "measure: empty window $start to $stop"
    }

    # find the latest reference edge at or before each output edge
    set phases {}
    foreach time $outputs {
        if {$time < $start || $time >= $stop} {
            continue
        }
        set latest ""
        foreach reference $references {
            if {$reference > $time} {
                break
            }
            set latest $reference
        }
        if {$latest eq ""} {
            error "measure: no reference edge before [format %.4g $time] s"
        }
        lappend phases [expr {$time - $latest}]
    }
    if {[llength $phases] == 0} {
        error "measure: no output edge between [format %.4g $start] and [format %.4g $stop] s"
    }

    # Average each phase as an offset from the first, so that edges on both
    # sides of a reference edge do not average to half a period.
    set anchor [lindex $phases 0]
    set sum 0.0
    foreach phase $phases {
        set sum [expr {$sum + $anchor + [wrap [expr {$phase - $anchor}] $period]}]
    }
    set mean [expr {$sum / [llength $phases]}]
    return [expr {$mean - $period * floor($mean / $period)}]
}

# find the phase step from each code to the next, and from the last to the first
proc measure::code_steps {phases period} {
    numbers phases $phases 2
    period $period
    set count [llength $phases]
    set steps {}
    for {set code 0} {$code < $count} {incr code} {
        set next [lindex $phases [expr {($code + 1) % $count}]]
        lappend steps [wrap [expr {$next - [lindex $phases $code]}] $period]
    }
    return $steps
}

# check that every code step moves forward over one turn
proc measure::monotonic {phases period} {
    set steps [code_steps $phases $period]
    set lsb [expr {$period / [llength $phases]}]
    set turn 0.0
    foreach step $steps {
        if {$step <= 0} {
            return 0
        }
        set turn [expr {$turn + $step}]
    }

    # A phase that turns twice over the codes also has only forward steps.
    return [expr {abs($turn - $period) <= $lsb / 2.0}]
}

# find the largest phase error against code*T/N after removing the mean offset
proc measure::inl {phases period} {
    set steps [code_steps $phases $period]
    set count [llength $phases]
    set lsb [expr {$period / $count}]

    # unwrap the phases from code 0
    set errors {}
    set unwrapped [lindex $phases 0]
    set sum 0.0
    for {set code 0} {$code < $count} {incr code} {
        if {$code > 0} {
            set unwrapped [expr {$unwrapped + [lindex $steps [expr {$code - 1}]]}]
        }
        set error [expr {$unwrapped - [lindex $phases 0] - $code * $lsb}]
        lappend errors $error
        set sum [expr {$sum + $error}]
    }

    # take the worst against the mean offset
    set mean [expr {$sum / $count}]
    set result 0.0
    foreach error $errors {
        set result [expr {max($result, abs($error - $mean))}]
    }
    return $result
}

# find the largest step error against T/N
proc measure::dnl {phases period} {
    set steps [code_steps $phases $period]
    set lsb [expr {$period / [llength $phases]}]
    set result 0.0
    foreach step $steps {
        set result [expr {max($result, abs($step - $lsb))}]
    }
    return $result
}

# pair rising and falling edges into high and low pulse widths
proc measure::pulse_widths {rises falls} {
    edges rising $rises
    edges falling $falls
    set events {}
    foreach time $rises {
        lappend events [list $time rise]
    }
    foreach time $falls {
        lappend events [list $time fall]
    }
    set events [lsort -real -index 0 $events]

    set high {}
    set low {}
    for {set index 1} {$index < [llength $events]} {incr index} {
        lassign [lindex $events [expr {$index - 1}]] previous before
        lassign [lindex $events $index] time edge
        if {$before eq $edge} {
            error "measure: two $edge edges in a row at [format %.4g $time] s"
        }
        if {$edge eq "fall"} {
            lappend high [expr {$time - $previous}]
        } else {
            lappend low [expr {$time - $previous}]
        }
    }
    if {[llength $high] == 0 || [llength $low] == 0} {
        error "measure: the edges hold no complete pulse"
    }
    return [dict create high $high low $low]
}

# average the high time of pulses that rise in a window, in percent of the period
proc measure::duty {rises falls start stop period} {
    edges rising $rises
    edges falling $falls
    numbers window [list $start $stop]
    period $period

    # A rise with no fall after it is left out.
    set highs {}
    foreach rise $rises {
        if {$rise < $start || $rise >= $stop} {
            continue
        }
        foreach fall $falls {
            if {$fall > $rise} {
                lappend highs [expr {$fall - $rise}]
                break
            }
        }
    }
    if {[llength $highs] == 0} {
        error "measure: no complete pulse rises between [format %.4g $start] and [format %.4g $stop] s"
    }
    return [expr {100.0 * [mean $highs] / $period}]
}

# count input cycles in each output cycle after a release
proc measure::count_cycles {time input output level release cycles} {
    numbers release [list $release]
    if {![string is integer -strict $cycles] || $cycles < 1} {
        error "measure: cycles must be a whole number of at least 1, not $cycles"
    }
    set inputs [crossings $time $input $level rise]
    set rises [crossings $time $output $level rise]
    set falls [crossings $time $output $level fall]

    # check that the output stays still before the release
    set quiet 1
    foreach edge [concat $rises $falls] {
        if {$edge < $release} {
            set quiet 0
        }
    }

    # skip the first output cycle after the release
    set after {}
    foreach edge $rises {
        if {$edge > $release} {
            lappend after $edge
        }
    }
    if {[llength $after] < $cycles + 2} {
        error "measure: [llength $after] output edges after the release, needs [expr {$cycles + 2}]"
    }
    set after [lrange $after 1 end]

    # count and time each output cycle
    set counts {}
    set duties {}
    foreach start [lrange $after 0 $cycles-1] stop [lrange $after 1 $cycles] {
        set count 0
        foreach edge $inputs {
            if {$edge >= $start && $edge < $stop} {
                incr count
            }
        }
        lappend counts $count
        set fall ""
        foreach edge $falls {
            if {$edge > $start && $edge < $stop} {
                set fall $edge
                break
            }
        }
        if {$fall eq ""} {
            error "measure: no falling output edge between [format %.4g $start] and [format %.4g $stop] s"
        }
        lappend duties [expr {100.0 * ($fall - $start) / ($stop - $start)}]
    }
    return [list $counts $duties $quiet]
}

# pick the value furthest from a target, the first one on a tie
proc measure::furthest {values target} {
    numbers values $values
    numbers target [list $target]
    set result [lindex $values 0]
    foreach value $values {
        if {abs($value - $target) > abs($result - $target)} {
            set result $value
        }
    }
    return $result
}

# tell whether a logic waveform rises above a level at or after a start time
proc measure::high_after {time values level start} {
    waveform $time $values
    numbers level [list $level]
    numbers start [list $start]
    if {$start < [lindex $time 0] || $start >= [lindex $time end]} {
        error "measure: start $start lies outside the waveform"
    }
    foreach t $time value $values {
        if {$t >= $start && $value > $level} {
            return 1
        }
    }
    return 0
}
