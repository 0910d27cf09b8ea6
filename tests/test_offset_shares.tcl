# Offset share script tests

source [file join [file dirname [file normalize [info script]]] setup.tcl]

# The script's tests need the venv (make venv), and fail without it.
set python [file join $root build venv bin python]

# run the script's own tests and pass on their report
test offset-shares-1 {the offset share tests pass} -body {
    set failed [catch {exec $python [file join $root tests offset_shares_test.py] 2>@1} output]
    puts $output
    list $failed [regexp {offset_shares_test: (\d+) passed, 0 failed} $output -> passed] [expr {$passed >= 14}]
} -result {0 1 1}

tcltest::cleanupTests
