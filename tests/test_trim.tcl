# Line trim tests

source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root lib trim.tcl]

set fin 800e6

# result
test result-read {the last trim line gives band, vsg and delay} -body {
    trim::result "window 1.31 0.88\ntrim_step 1.07 6.2373E-10\ntrim 3 1.0754 6.25012E-10\n" $fin 0.1e-12
} -result {3 1.0754 6.25012E-10}

test result-far {a trim that ends beyond the tolerance fails} -body {
    trim::result "trim 3 1.0754 6.2373E-10\n" $fin 1e-12
} -returnCodes error -match glob -result {*ends -1.27 ps from half a period*}

test result-late {a trim past half a period by more than the tolerance fails} -body {
    trim::result "trim 3 1.0754 6.2627E-10\n" $fin 1e-12
} -returnCodes error -match glob -result {*ends 1.27 ps from half a period*}

test result-rounded {a trim on the tolerance, as the log rounds it to six digits, is kept} -body {
    trim::result "trim 4 1.12092 6.249E-10\n" $fin 0.1e-12
} -result {4 1.12092 6.249E-10}

test result-past-rounding {a trim a hundredth of a picosecond past the tolerance fails} -body {
    trim::result "trim 4 1.12092 6.24889E-10\n" $fin 0.1e-12
} -returnCodes error -match glob -result {*ends -0.11 ps from half a period*}

test result-stop {a search that stopped gives its reason} -body {
    trim::result "trim_stop band 0 stays short of half a period at vhi\n" $fin 1e-12
} -returnCodes error -match glob -result {*band 0 stays short*}

test result-missing {a log without a trim line fails} -body {
    trim::result "window 1.31 0.88\n" $fin 1e-12
} -returnCodes error -match glob -result {*no trim result*}

test result-garbled {a garbled trim line fails} -body {
    trim::result "trim 3 1.07.54 6.25E-10\n" $fin 1e-12
} -returnCodes error -match glob -result {*non-number*}

# control
test control-target {the band threshold and the trim target follow the input frequency} -body {
    set text [trim::control 600e6 80e-12 1e-12]
    list [regexp {if delay < 7\.5333+e-10\n} $text] [regexp {abs\(delay-8\.3333+4e-10\) < 1e-12\n} $text]
} -result {1 1}

test control-before {the lines in before run ahead of the band, bracket and trim probes} -body {
    set text [trim::control $fin 80e-12 1e-12 {alterparam on = 0}]
    regexp -all {alterparam on = 0\nreset\ntran} $text
} -result 3

# settling
# run the known exponentials of tests/cases/settle_rc.spice through trim::settle
proc settle_lines {rounds} {
    global root
    source [file join $root lib deck.tcl]
    set text [deck::prepend [deck::slurp [file join $root tests cases settle_rc.spice]] \
        [trim::settle 800e6 {xa} $rounds]]
    close [file tempfile path settle_test.spice]
    set out [open $path w]
    puts $out $text
    close $out
    puts stderr "test_trim: running ngspice on the settling case"
    set failed [catch {exec ngspice -b $path 2>@1} log]
    file delete $path
    if {$failed} {
        error "ngspice failed on the settling case: $log"
    }
    set lines {}
    foreach line [split $log \n] {
        if {[lindex $line 0] eq "settle"} {
            lappend lines [lrange $line 1 end]
        }
    }
    return $lines
}

test settle-means {the three means follow the settling exponentials} -body {
    set lines [settle_lines {64 16}]
    lassign [lsearch -inline -index 2 $lines hold] - - - first second last
    lassign [lsearch -inline -index 2 $lines avgp] - - - pfirst psecond plast
    set expected {}
    foreach cycles {31.5 47.5 63.5} {
        lappend expected [expr {1.0 - 0.5 * exp(-$cycles * 1.25 / 100.0)}]
    }
    foreach cycles {31.5 47.5 63.5} {
        lappend expected [expr {1.2 + 0.35 * exp(-$cycles * 1.25 / 60.0)}]
    }
    within 2e-3 $expected [list $first $second $last $pfirst $psecond $plast]
} -result 1

test settle-state {a node carries its value at the end of the last cycle, not its mean} -body {
    set lines [settle_lines {64 16}]
    lassign [lsearch -inline -index 2 $lines avgn] - - - - - last state
    list [expr {abs($last - 1.3) < 2e-3}] [expr {abs($state - 1.35) < 2e-3}]
} -result {1 1}

test settle-carried {the next round starts from the state that the round before carried on} -body {
    set lines [settle_lines {64 16 32 8}]
    lassign [lsearch -inline -index 2 [lsearch -all -inline -index 0 $lines 1] hold] - - - first
    expr {abs($first - (1.0 - 0.5 * exp(-(64 + 15.5) * 1.25 / 100.0))) < 2e-3}
} -result 1

test settle-short {a run too short for three means fails} -body {
    trim::settle 800e6 {xa} {30 16}
} -returnCodes error -match glob -result {*cannot hold three means*}

# balance and refinement
test balance-paths {every stage's hold starts at its own mirror and both averaging nodes at its common mode} -body {
    set text [trim::balance 800e6 {xline.xs0 xline.xdummy}]
    list [regexp {v\(xline\.xs0\.mirror\)\[0\]\nset value = "\$&value"\nalterparam c_hold_0 = \$value} $text] \
        [regexp {v\(xline\.xdummy\.mirror\)\[0\]\nset value = "\$&value"\nalterparam c_hold_1 = \$value} $text] \
        [regexp {avg v\(xline\.xdummy\.avg_midn\) from=4\.375e-9 to=5\.625e-9\n} $text] \
        [regexp {alterparam c_avgp_1 = \$value\nalterparam c_avgn_1 = \$value} $text]
} -result {1 1 1 1}

test refine-target {the refinement aims at half a period and ends with a trim line} -body {
    set text [trim::refine 600e6 1e-13]
    list [regexp {abs\(delay-8\.3333+4e-10\) < 1e-13\n} $text] [regexp {\(inverse - 1200000000\.0\)} $text] \
        [regexp {echo "trim \$trim_band \$refine_probed \$refine_delay"\n$} $text]
} -result {1 1 1}

tcltest::cleanupTests
