# Test suite runner

set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here test_*.tcl]]
if {[llength $files] == 0} {
    puts stderr "tests: no test files in $here"
    exit 1
}

# run each file in its own interpreter
set totals [dict create Total 0 Passed 0 Skipped 0 Failed 0]
set broken {}
foreach path $files {
    set name [file tail $path]
    puts stderr "tests: running $name"
    if {[catch {exec [info nameofexecutable] $path {*}$argv 2>@1} output]} {
        lappend broken $name
    }
    puts $output
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total passed skipped failed]} {
        lappend broken $name
        continue
    }
    foreach key {Total Passed Skipped Failed} count [list $total $passed $skipped $failed] {
        dict incr totals $key $count
    }
    if {$failed > 0 || $total == 0} {
        lappend broken $name
    }
}

# report the totals
puts stderr [format "tests: %d run, %d passed, %d skipped, %d failed in %d files" \
    [dict get $totals Total] [dict get $totals Passed] [dict get $totals Skipped] \
    [dict get $totals Failed] [llength $files]]
set broken [lsort -unique $broken]
if {[llength $broken] > 0} {
    puts stderr "tests: failures in [join $broken {, }]"
    exit 1
}
if {[dict get $totals Passed] == 0} {
    puts stderr "tests: no test passed"
    exit 1
}
