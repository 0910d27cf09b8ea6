# Logic bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sim.tcl]
cd $root
set python [file join $root build venv bin python]
set build [file join $root build logic]
file mkdir $build

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# pick figures out of a tool's output
proc figures {text} {
    set result [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^([A-Za-z0-9_]+) = (-?[0-9.eE+-]+)$} [string trim $line] -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# check the header that signoff hands to every command bench
if {![info exists ::env(SIGNOFF_HEADER)] || ![file readable $::env(SIGNOFF_HEADER)]} {
    fail "SIGNOFF_HEADER is not set or not readable"
}
puts stderr "logic: header $::env(SIGNOFF_HEADER)"
if {![file executable $python]} {
    fail "no Python environment at $python (make venv)"
}

# run the driver's own tests
puts stderr "logic: driver tests"
if {[catch {exec make -s -C sw test BUILD=[file join $root build sw] 2>@1} driverLog]} {
    puts stderr $driverLog
    if {![regexp -line {^(\d+) passed, (\d+) failed$} $driverLog -> driverPassed driverFailed]} {
        fail "driver tests did not run"
    }
} elseif {![regexp -line {^(\d+) passed, (\d+) failed$} $driverLog -> driverPassed driverFailed]} {
    fail "driver tests printed no totals"
}
puts stderr "logic: driver tests $driverPassed passed, $driverFailed failed"

# run the tests of the bench's own measurements
puts stderr "logic: harness tests"
catch {exec $python -m unittest tests/logic/test_harness.py 2>@1} harnessLog
if {![regexp -line {^Ran (\d+) tests?} $harnessLog -> harnessRun]} {
    puts stderr $harnessLog
    fail "harness tests did not run"
}
set harnessFailed 0
if {[regexp -line {^FAILED \((.*)\)$} $harnessLog -> counts]} {
    puts stderr $harnessLog
    foreach {-> count} [regexp -all -inline {=(\d+)} $counts] {
        incr harnessFailed $count
    }
} elseif {![regexp -line {^OK} $harnessLog]} {
    puts stderr $harnessLog
    fail "harness tests printed no verdict"
}
puts stderr "logic: harness tests $harnessRun run, $harnessFailed failed"

# run the reset test on Icarus
puts stderr "logic: reset test"
set resetImage [file join $build reset_test.vvp]
if {[catch {exec iverilog -g2012 -o $resetImage -s reset_test tests/logic/reset_test.sv \
        {*}[lsort [glob rtl/*.sv]] 2>@1} message]} {
    fail "reset test does not compile: $message"
}
if {[catch {exec vvp -n $resetImage 2>@1} resetLog]} {
    fail "reset test crashed: $resetLog"
}
set resetFigures [figures $resetLog]
if {![dict exists $resetFigures reset_unknowns]} {
    fail "reset test printed no reset_unknowns"
}
set resetUnknowns [dict get $resetFigures reset_unknowns]
puts stderr "logic: $resetUnknowns outputs unknown after reset"

# run the cocotb cases around the model
puts stderr "logic: cocotb cases"
if {[catch {exec $python bench/logic/run.py logic 2>@stderr} caseLog]} {
    fail "cocotb cases ended abnormally"
}
set caseFigures [figures $caseLog]
foreach name {cases failures bringup_locked below_range_reported above_range_reported} {
    if {![dict exists $caseFigures $name]} {
        fail "cocotb cases printed no $name"
    }
}

# count the reset test, the driver tests and the harness tests as three more cases
set failures [dict get $caseFigures failures]
if {$harnessFailed != 0 || $harnessRun == 0} {
    incr failures
}
if {$resetUnknowns != 0} {
    incr failures
}
if {$driverFailed != 0 || $driverPassed == 0} {
    incr failures
}

# print the figures
puts "cases = [expr {[dict get $caseFigures cases] + 3}]"
puts "failures = $failures"
puts "below_range_reported = [dict get $caseFigures below_range_reported]"
puts "above_range_reported = [dict get $caseFigures above_range_reported]"
puts "reset_unknowns = $resetUnknowns"
puts "bringup_locked = [dict get $caseFigures bringup_locked]"
puts "driver_tests_passed = $driverPassed"
puts "driver_tests_failed = $driverFailed"
puts "harness_tests_run = $harnessRun"
puts "harness_tests_failed = $harnessFailed"
dict for {name value} $caseFigures {
    if {$name ni {cases failures bringup_locked below_range_reported above_range_reported}} {
        puts "$name = $value"
    }
}
