# Logic driver, harness and reset tests

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set python [file join $root build venv bin python]

# run the driver's C tests
test logic-1 {the driver refuses bad input and decodes its registers} -body {
    set failed [catch {exec make -s -C [file join $root sw] test BUILD=[file join $root build sw] 2>@1} output]
    puts $output
    list $failed [regexp -line {^(\d+) passed, 0 failed$} $output -> passed] [expr {$passed >= 18}]
} -result {0 1 1}

# run the tests of the bench's own measurements
test logic-2 {the harness measurements give their known answers} -body {
    set failed [catch {exec $python -m unittest [file join $root tests logic test_harness.py] 2>@1} output]
    puts $output
    list $failed [regexp -line {^OK$} $output]
} -result {0 1}

# run the reset test
test logic-3 {no output is unknown after reset} -body {
    set image [file join $root build logic reset_test.vvp]
    file mkdir [file dirname $image]
    exec iverilog -g2012 -o $image -s reset_test [file join $root tests logic reset_test.sv] \
        {*}[lsort [glob [file join $root rtl *.sv]]]
    set output [exec vvp -n $image]
    regexp -line {^reset_unknowns = (\d+)$} $output -> unknowns
    set unknowns
} -result 0

tcltest::cleanupTests
