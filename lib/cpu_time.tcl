# Processor time of a sign-off run

namespace eval cputime {
    variable pattern {^sim: processor time ([^ ]+) s}
}

# read the processor time that one run's bench command reported
# A command that runs two bench scripts one after the other reports twice, and both count.
proc cputime::run_seconds {folder} {
    variable pattern
    set log [file join $folder processor_time.log]
    if {![file exists $log]} {
        error "cpu_time: $folder has no processor_time.log"
    }
    if {![file isfile $log] || [catch {open $log} in]} {
        error "cpu_time: cannot read $log"
    }
    if {[catch {read $in} text]} {
        close $in
        error "cpu_time: cannot read $log"
    }
    close $in
    set total 0.0
    set found 0
    foreach line [split $text \n] {
        if {![regexp $pattern $line -> value]} {
            continue
        }
        if {![string is double -strict $value] || $value <= 0} {
            error "cpu_time: $log reports a processor time of $value s"
        }
        set total [expr {$total + $value}]
        incr found
    }
    if {$found == 0} {
        error "cpu_time: $log reports no processor time"
    }
    return $total
}

# list the run folders under a folder, by the files that signoff leaves in each
proc cputime::run_folders {folder} {
    set runs {}
    foreach name {command.log command.log.cmd header.spice} {
        if {[file exists [file join $folder $name]]} {
            lappend runs $folder
            break
        }
    }
    foreach child [lsort [glob -nocomplain -types d -directory $folder *]] {
        lappend runs {*}[run_folders $child]
    }
    return $runs
}

# name the check, bench and point of a run folder from its path
# The spec check's runs lie under spec/BENCH/POINT, and a fault's under faults/NAME/run/spec/BENCH/POINT.
proc cputime::describe {top folder} {
    set parts [file split $folder]
    set base [llength [file split $top]]
    set parts [lrange $parts $base end]
    set spec [lsearch -exact $parts spec]
    if {$spec < 0 || [llength $parts] != $spec + 3} {
        error "cpu_time: $folder is not a run folder of the form spec/BENCH/POINT"
    }
    set above [lrange $parts 0 [expr {$spec - 1}]]
    if {[llength $above] == 0} {
        set check spec
    } elseif {[lindex $above 0] eq "faults" && [llength $above] >= 2} {
        set check "fault [lindex $above 1]"
    } else {
        set check [join $above /]
    }
    list $check [lindex $parts $spec+1] [lindex $parts $spec+2]
}

# collect check, bench, point and seconds of every run under a folder
proc cputime::collect {top} {
    if {![file isdirectory $top]} {
        error "cpu_time: no folder $top"
    }
    set top [file normalize $top]
    set runs [run_folders $top]
    if {[llength $runs] == 0} {
        error "cpu_time: no run folder under $top"
    }
    set rows {}
    foreach folder $runs {
        lappend rows [list {*}[describe $top $folder] [run_seconds $folder]]
    }
    return $rows
}

# sum the seconds of each bench, in the spec check and in the faults
proc cputime::by_bench {rows} {
    set sums [dict create]
    foreach row $rows {
        lassign $row check bench point seconds
        set part [expr {$check eq "spec" ? "spec" : "faults"}]
        foreach key {spec faults runs} {
            if {![dict exists $sums $bench $key]} {
                dict set sums $bench $key 0
            }
        }
        dict set sums $bench $part [expr {[dict get $sums $bench $part] + $seconds}]
        dict set sums $bench runs [expr {[dict get $sums $bench runs] + 1}]
    }
    return $sums
}

# write both tables in Markdown, every run first, then each bench from the most to the least
proc cputime::tables {rows} {
    set lines [list "| Check | Bench | Point | CPU minutes |" "|---|---|---|---|"]
    foreach row [lsort -dictionary -index 0 [lsort -dictionary -index 1 [lsort -dictionary -index 2 $rows]]] {
        lassign $row check bench point seconds
        lappend lines [format "| %s | %s | %s | %.1f |" $check $bench $point [expr {$seconds / 60.0}]]
    }
    lappend lines "" "| Bench | Runs | Spec check (CPU min) | Faults (CPU min) | Share |" "|---|---|---|---|---|"
    set sums [by_bench $rows]
    set total 0.0
    set order {}
    dict for {bench sum} $sums {
        set seconds [expr {[dict get $sum spec] + [dict get $sum faults]}]
        set total [expr {$total + $seconds}]
        lappend order [list $bench $seconds]
    }
    set specTotal 0.0
    set faultTotal 0.0
    foreach entry [lsort -index 1 -real -decreasing $order] {
        lassign $entry bench seconds
        set sum [dict get $sums $bench]
        set specTotal [expr {$specTotal + [dict get $sum spec]}]
        set faultTotal [expr {$faultTotal + [dict get $sum faults]}]
        lappend lines [format "| %s | %d | %.1f | %.1f | %.1f %% |" $bench [dict get $sum runs] \
            [expr {[dict get $sum spec] / 60.0}] [expr {[dict get $sum faults] / 60.0}] [expr {100.0 * $seconds / $total}]]
    }
    lappend lines [format "| all | %d | %.1f | %.1f | 100 %% |" [llength $rows] \
        [expr {$specTotal / 60.0}] [expr {$faultTotal / 60.0}]]
    join $lines \n
}

# print the tables for the folder on the command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 1} {
        puts stderr "usage: tclsh lib/cpu_time.tcl FOLDER (build/signoff/aarphi, or the --out folder of signoff sim)"
        exit 2
    }
    set top [lindex $argv 0]
    puts stderr "cpu_time: reading the runs under $top"
    if {[catch {cputime::collect $top} rows]} {
        puts stderr $rows
        exit 1
    }
    puts stderr "cpu_time: [llength $rows] runs"
    puts [cputime::tables $rows]
}
