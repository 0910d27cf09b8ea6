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

tcltest::cleanupTests
