# Simulation runner tests

package require tcltest 2.5
namespace import tcltest::test
tcltest::configure -verbose {body error pass} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sim.tcl]
source [file join $root lib measure.tcl]
set cases [file join $root tests cases]

proc slurp {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# figures
test figures-log {figures are read from a run log} -body {
    set figures [sim::figures [slurp [file join $cases figures.log]]]
    lsort -stride 2 -index 0 $figures
} -result {band 3 dj_pp_ps 3.7e0 power_mw 12.875 static_error_ps 4.21}

test figures-text-value {a figure whose value is a word is left out} -body {
    dict exists [sim::figures [slurp [file join $cases figures.log]]] vctl_lock_v
} -result 0

test figures-garbled {a figure with a garbled number fails} -body {
    sim::figures [slurp [file join $cases figures_garbled.log]]
} -returnCodes error -match glob -result {*dj_pp_ps is not a number: 3.7.1*}

test figures-dash {a lone dash fails} -body {
    sim::figures "settling_ns = -\n"
} -returnCodes error -match glob -result {*settling_ns is not a number*}

test figures-empty {an empty log gives no figures} -body {
    dict size [sim::figures ""]
} -result 0

# wrdata
test wrdata-names {vector names come from the header} -body {
    dict keys [sim::wrdata [file join $cases wrdata_rc.txt]]
} -result {time v(in) v(out) iv}

test wrdata-rows {every column holds every row} -body {
    set data [sim::wrdata [file join $cases wrdata_rc.txt]]
    lmap name [dict keys $data] {llength [dict get $data $name]}
} -result {33 33 33 33}

test wrdata-crossing {the RC output crosses half the step near RC ln 2} -body {
    set data [sim::wrdata [file join $cases wrdata_rc.txt]]
    set edge [measure::crossings [dict get $data time] [dict get $data v(out)] 0.5 rise]
    expr {[llength $edge] == 1 && abs([lindex $edge 0] - 1.70e-9) < 20e-12}
} -result 1

test wrdata-source-current {the source current is negative while it charges the capacitor} -body {
    set data [sim::wrdata [file join $cases wrdata_rc.txt]]
    set power [measure::power [dict get $data time] [dict get $data v(in)] \
        [dict get $data iv] 1e-9 2 3e-9]
    expr {$power < -0.1 && $power > -1.0}
} -result 1

test wrdata-short-row {a row with a missing value fails} -body {
    sim::wrdata [file join $cases wrdata_short_row.txt]
} -returnCodes error -match glob -result {*line 7 has 3 values for 4 vectors*}

test wrdata-text {a garbled number fails} -body {
    sim::wrdata [file join $cases wrdata_text.txt]
} -returnCodes error -match glob -result {*1.000000OOe-01 is not a number*}

test wrdata-header {a file with one vector name fails} -body {
    sim::wrdata [file join $cases wrdata_header.txt]
} -returnCodes error -match glob -result {*has no vector names*}

test wrdata-missing {a missing file fails} -body {
    sim::wrdata [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*no waveform file*}

test wrdata-nan {a NaN sample fails the reader} -setup {
    set out [file tempfile path wrdata_nan.txt]
    puts $out " time v(out)\n 0 0\n 1e-12 nan\n 2e-12 1"
    close $out
} -body {
    sim::wrdata $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*nan is not a number*}

test problems-figure {a figure whose name holds a trouble word is not a problem} -body {
    sim::problems "static_error_ps = 1.25\nNote: done"
} -result {}

test problems-error {an error line voids the run} -body {
    sim::problems "static_error_ps = 1.25\nError: measure tx failed!"
} -result {Error: measure tx failed!}

test problems-stepping-recovered {a gmin stepping failure that true gmin stepping recovers is not a problem} -body {
    sim::problems "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\nstatic_error_ps = 1.25"
} -result {}

test problems-stepping-lost {every stepping method failing voids the run} -body {
    sim::problems "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\nWarning: source stepping failed\nNote: Transient op failed"
} -result {Warning: Dynamic gmin stepping failed}

test problems-stepping-transient-op {the transient operating point after every failed stepping method voids the run, because it leaves out the .ic lines} -body {
    sim::problems "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\nWarning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\nstatic_error_ps = 1.25"
} -result {Warning: Dynamic gmin stepping failed}

test problems-stepping-then-error {a recovery that ends in an error still voids the run} -body {
    sim::problems "Warning: Dynamic gmin stepping failed\nError: singular matrix\nNote: True gmin stepping completed"
} -result {Warning: Dynamic gmin stepping failed}

# work in a folder of its own, away from the project's files
close [file tempfile scratch sim_test]
file delete $scratch
file mkdir $scratch

# spare cores
proc fake_processes {states} {
    set root [file join $::scratch proc_[incr ::fakes]]
    file mkdir $root
    set id 100
    foreach {name state} $states {
        file mkdir [file join $root $id]
        set out [open [file join $root $id stat] w]
        puts $out "$id ($name) $state 1 $id $id 0 -1 4194560"
        close $out
        incr id
    }
    return $root
}

test spare-some {running processes other than the caller take cores} -setup {
    set sim::proc [fake_processes {tclsh R ngspice R ngspice R {tcl sh} S python3 S}]
} -body {
    sim::spare_cores 8
} -cleanup {
    set sim::proc /proc
} -result 6

test spare-parentheses {a command name with a parenthesis and a space is read to its last one} -setup {
    set sim::proc [fake_processes {tclsh R {a) R} S {b) S} R}]
} -body {
    sim::spare_cores 4
} -cleanup {
    set sim::proc /proc
} -result 3

test spare-full {a busy machine has no spare core} -setup {
    set sim::proc [fake_processes {tclsh R ngspice R ngspice R ngspice R}]
} -body {
    sim::spare_cores 2
} -cleanup {
    set sim::proc /proc
} -result 0

test spare-no-list {no process list gives no spare core} -setup {
    set sim::proc [file join $scratch no_such_proc]
} -body {
    sim::spare_cores 8
} -cleanup {
    set sim::proc /proc
} -result 0

test spare-thread-limit {a thread limit of 1 for the simulator does not limit the cores} -setup {
    set sim::proc [fake_processes {tclsh R}]
    set saved [array get ::env OMP_NUM_THREADS]
} -body {
    unset -nocomplain ::env(OMP_NUM_THREADS)
    set free [sim::spare_cores]
    set ::env(OMP_NUM_THREADS) 1
    expr {[sim::spare_cores] == $free}
} -cleanup {
    set sim::proc /proc
    unset -nocomplain ::env(OMP_NUM_THREADS)
    array set ::env $saved
} -result 1

test spare-bad-count {a core count that is not a number fails} -body {
    sim::spare_cores eight
} -returnCodes error -match glob -result {*not a count of cores*}

# decks side by side
proc stand_in_jobs {scripts} {
    set jobs {}
    foreach {name script} $scripts {
        lappend jobs [dict create name $name deck $script]
    }
    return $jobs
}

test many-logs {every deck's output comes back under its name and in its log file} -setup {
    set ::env(SIGNOFF_DIR) [file join $scratch many_logs]
    file mkdir $::env(SIGNOFF_DIR)
    set sim::simulator [list [info nameofexecutable]]
} -body {
    set logs [sim::run_many [stand_in_jobs {first {puts "first_value = 1"} second {puts "second_value = 2"}}] 2]
    list [lsort [dict keys $logs]] [string trim [dict get $logs second]] \
        [string trim [slurp [file join $::env(SIGNOFF_DIR) first.log]]]
} -cleanup {
    set sim::simulator {ngspice -b}
} -result {{first second} {second_value = 2} {first_value = 1}}

test many-problem {a log with an error line fails once every deck has ended} -setup {
    set ::env(SIGNOFF_DIR) [file join $scratch many_problem]
    file mkdir $::env(SIGNOFF_DIR)
    set sim::simulator [list [info nameofexecutable]]
} -body {
    catch {sim::run_many [stand_in_jobs {broken {puts "Error: no such vector"} later {puts "later_value = 3"}}] 1} message
    list $message [file exists [file join $::env(SIGNOFF_DIR) later.log]]
} -cleanup {
    set sim::simulator {ngspice -b}
} -match glob -result {{sim: broken: Error: no such vector*} 1}

test many-exit {a simulator that exits with an error fails} -setup {
    set ::env(SIGNOFF_DIR) [file join $scratch many_exit]
    file mkdir $::env(SIGNOFF_DIR)
    set sim::simulator [list [info nameofexecutable]]
} -body {
    sim::run_many [stand_in_jobs {ok {puts "ok_value = 1"} crash {exit 3}}] 2
} -cleanup {
    set sim::simulator {ngspice -b}
} -returnCodes error -match glob -result {*failed on crash*}

test many-workers-garbled {a garbled SIM_WORKERS fails} -setup {
    set ::env(SIGNOFF_DIR) [file join $scratch many_workers]
    file mkdir $::env(SIGNOFF_DIR)
    set ::env(SIM_WORKERS) two
} -body {
    sim::run_many [stand_in_jobs {ok {puts "ok_value = 1"}}]
} -cleanup {
    unset ::env(SIM_WORKERS)
} -returnCodes error -match glob -result {*SIM_WORKERS must be a whole number*}

file delete -force $scratch
tcltest::cleanupTests
