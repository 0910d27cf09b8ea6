# Shared set-up of the test files: tcltest, the measurement library and a list comparison

package require tcltest 2.5
namespace import tcltest::test
tcltest::configure -verbose {body error pass} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]

# compare lists of numbers
proc within {tolerance expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach x $expected y $actual {
        if {![string is double -strict $y] || abs($x - $y) > $tolerance} {
            return 0
        }
    }
    return 1
}
tcltest::customMatch fs {within 1e-15}
tcltest::customMatch micro {within 1e-6}
