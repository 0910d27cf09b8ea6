# Finger merge script tests

source [file join [file dirname [file normalize [info script]]] setup.tcl]

# run the script's own tests and pass on their report
test merge-fingers-1 {the finger merge tests pass} -body {
    set failed [catch {exec python3 [file join $root tests merge_fingers_test.py] 2>@1} output]
    puts $output
    list $failed [regexp {merge_fingers_test: (\d+) passed, 0 failed} $output -> passed] [expr {$passed >= 14}]
} -result {0 1 1}

tcltest::cleanupTests
