# Processor time tests

source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root lib sim.tcl]
source [file join $root lib cpu_time.tcl]
set cases [file join $root tests cases]
set folders [file join $cases cpu_time]

# processor time of the bench script
test processor-seconds {utime and stime are the script's, cutime and cstime its children's} -body {
    set seconds [sim::processor_seconds [file join $cases proc_stat.txt] 100]
    list [dict get $seconds own] [dict get $seconds children]
} -result {13.0 375.0}

test processor-ticks {the tick rate divides the counts} -body {
    dict get [sim::processor_seconds [file join $cases proc_stat.txt] 250] children
} -result 150.0

test processor-line {the line gives the sum first} -body {
    sim::processor_line [file join $cases proc_stat.txt] 100
} -result {sim: processor time 388.00 s, 13.00 s in the bench script and 375.00 s in its simulations and tools}

test processor-short {a short stat file fails} -body {
    sim::processor_seconds [file join $cases proc_stat_short.txt] 100
} -returnCodes error -match glob -result {*is too short}

test processor-garbled {a garbled count fails} -body {
    sim::processor_seconds [file join $cases proc_stat_garbled.txt] 100
} -returnCodes error -match glob -result {*has 6x6 where a tick count belongs}

test processor-missing {a missing stat file fails} -body {
    sim::processor_seconds [file join $cases no_such_stat.txt] 100
} -returnCodes error -match glob -result {*cannot read*}

test processor-tick-rate {a tick rate of zero fails} -body {
    sim::processor_seconds [file join $cases proc_stat.txt] 0
} -returnCodes error -match glob -result {*not a clock tick rate}

test processor-self {this process has used some time and none is negative} -body {
    set seconds [sim::processor_seconds]
    expr {[dict get $seconds own] >= 0 && [dict get $seconds children] >= 0}
} -result 1

# report of a bench script under signoff
proc bench_output {body environment} {
    global root
    set script [tcltest::makeFile "source [file join $root lib sim.tcl]\n$body\n" bench_script.tcl]
    set folder [tcltest::makeDirectory bench_run]
    set saved {}
    foreach name {SIGNOFF_DIR SIM_PROCESSOR_TIME} {
        if {[info exists ::env($name)]} {
            lappend saved $name $::env($name)
            unset ::env($name)
        }
    }
    dict for {name value} $environment {
        set ::env($name) [string map [list FOLDER $folder] $value]
    }
    set status [catch {exec [info nameofexecutable] $script 2>@1} output]
    foreach name {SIGNOFF_DIR SIM_PROCESSOR_TIME} {
        unset -nocomplain ::env($name)
    }
    dict for {name value} $saved {
        set ::env($name) $value
    }
    set reports 0
    set path [file join $folder processor_time.log]
    if {[file exists $path]} {
        set in [open $path]
        set reports [regexp -all -line {^sim: processor time \d+\.\d\d s} [read $in]]
        close $in
    }
    tcltest::removeFile bench_script.tcl
    file delete -force $folder
    list $status $reports [regexp {processor time} $output]
}

test report-end {a bench reports once in its run folder when it ends} -body {
    bench_output {puts "ratio = 8"} {SIGNOFF_DIR FOLDER}
} -result {0 1 0}

test report-error {a bench that fails still reports, and its error stays the last line of its output} -body {
    bench_output {error "no figure"} {SIGNOFF_DIR FOLDER}
} -result {1 1 0}

test report-exit {a bench that calls exit reports} -body {
    bench_output {exit 3} {SIGNOFF_DIR FOLDER}
} -result {1 1 0}

test report-nested {a script started by a reporting bench stays quiet} -body {
    bench_output {puts done} {SIGNOFF_DIR FOLDER SIM_PROCESSOR_TIME 1}
} -result {0 0 0}

test report-outside {a script outside signoff stays quiet} -body {
    bench_output {puts done} {}
} -result {0 0 0}

test report-two {two bench scripts in one run folder both report} -body {
    set folder [tcltest::makeDirectory bench_twice]
    set busy {set end [expr {[clock milliseconds] + 100}]; while {[clock milliseconds] < $end} {}}
    set script [tcltest::makeFile "source [file join $root lib sim.tcl]\n$busy\n" bench_script.tcl]
    set ::env(SIGNOFF_DIR) $folder
    exec [info nameofexecutable] $script
    exec [info nameofexecutable] $script
    unset ::env(SIGNOFF_DIR)
    set in [open [file join $folder processor_time.log]]
    set text [read $in]
    close $in
    list [regexp -all -line {^sim: processor time} $text] [expr {[cputime::run_seconds $folder] > 0}]
} -cleanup {
    tcltest::removeFile bench_script.tcl
    file delete -force $folder
} -result {2 1}

# runs of a build folder
test runs-clean {every run is found and named by check, bench and point} -body {
    lmap row [cputime::collect [file join $folders clean]] {lrange $row 0 2}
} -result {{{fault divider_third_stage_clock} divider ss_fin_600000000.0} {spec divider tt_fin_600000000.0} {spec divider tt_fin_800000000.0} {spec line tt}}

test runs-seconds {each run keeps its own seconds} -body {
    lmap row [cputime::collect [file join $folders clean]] {lindex $row 3}
} -result {90.0 30.0 60.0 360.0}

test runs-twice {two reports in one log add up} -body {
    lindex [cputime::collect [file join $folders twice]] 0 3
} -result 20.0

test runs-silent {a log without a processor time fails} -body {
    cputime::collect [file join $folders silent]
} -returnCodes error -match glob -result {*reports no processor time}

test runs-garbled {a garbled processor time fails} -body {
    cputime::collect [file join $folders garbled]
} -returnCodes error -match glob -result {*processor time of 41.2.5 s}

test runs-zero {a processor time of zero fails} -body {
    cputime::collect [file join $folders zero]
} -returnCodes error -match glob -result {*processor time of 0.00 s}

test runs-missing {a run folder without its log fails} -body {
    cputime::collect [file join $folders missing]
} -returnCodes error -match glob -result {*has no processor_time.log}

test runs-unreadable {a log that cannot be read fails} -setup {
    set top [tcltest::makeDirectory unreadable]
    file mkdir [file join $top spec pump tt processor_time.log]
    close [open [file join $top spec pump tt command.log] w]
} -body {
    cputime::collect $top
} -cleanup {
    file delete -force $top
} -returnCodes error -match glob -result {*cannot read*processor_time.log}

test runs-empty {a folder with no runs fails} -setup {
    set top [tcltest::makeDirectory empty]
} -body {
    cputime::collect $top
} -cleanup {
    file delete -force $top
} -returnCodes error -match glob -result {*no run folder*}

test runs-no-folder {a missing folder fails} -body {
    cputime::collect [file join $folders no_such_folder]
} -returnCodes error -match glob -result {*no folder*}

# sums by bench
test bench-sums {the spec check and the faults are summed apart} -body {
    set sums [cputime::by_bench [cputime::collect [file join $folders clean]]]
    list [dict get $sums divider] [dict get $sums line]
} -result {{spec 90.0 faults 90.0 runs 3} {spec 360.0 faults 0 runs 1}}

test bench-table {the bench table gives minutes and shares, the larger bench first} -body {
    set table [cputime::tables [cputime::collect [file join $folders clean]]]
    lrange [split $table \n] end-2 end
} -result {{| line | 1 | 6.0 | 0.0 | 66.7 % |} {| divider | 3 | 1.5 | 1.5 | 33.3 % |} {| all | 4 | 7.5 | 1.5 | 100 % |}}

test bench-order {the larger bench comes first whichever way the runs are listed} -body {
    set rows {{spec small tt 10.0} {spec large tt 20.0}}
    set forward [lrange [split [cputime::tables $rows] \n] end-2 end-1]
    set backward [lrange [split [cputime::tables [lreverse $rows]] \n] end-2 end-1]
    list [expr {$forward eq $backward}] [lindex $forward 0]
} -result {1 {| large | 1 | 0.3 | 0.0 | 66.7 % |}}

test run-table {every run is listed in minutes} -body {
    lrange [split [cputime::tables [cputime::collect [file join $folders clean]]] \n] 2 5
} -result {{| fault divider_third_stage_clock | divider | ss_fin_600000000.0 | 1.5 |} {| spec | divider | tt_fin_600000000.0 | 0.5 |} {| spec | divider | tt_fin_800000000.0 | 1.0 |} {| spec | line | tt | 6.0 |}}

# script on the command line
test script-clean {the script prints both tables and ends cleanly} -body {
    set output [exec [info nameofexecutable] [file join $root lib cpu_time.tcl] [file join $folders clean] 2>@1]
    list [regexp {cpu_time: 4 runs} $output] [regexp {\| all \| 4 \| 7.5 \| 1.5 \| 100 % \|} $output]
} -result {1 1}

test script-silent {the script fails on a run without a processor time} -body {
    list [catch {exec [info nameofexecutable] [file join $root lib cpu_time.tcl] [file join $folders silent] 2>@1} output] \
        [regexp {reports no processor time} $output] [regexp {\| all} $output]
} -result {1 1 0}

tcltest::cleanupTests
