# Phase-domain model and fit tests

source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root bench fit.tcl]

# The model's tests need the venv (make venv), and fail without it.
set python [file join $root build venv bin python]

# run the model's own tests and pass on their report
test model-1 {the model and fit tests pass} -body {
    set failed [catch {exec $python [file join $root tests model_test.py] 2>@1} output]
    puts $output
    list $failed [regexp {model_test: (\d+) passed, 0 failed} $output -> passed] [expr {$passed > 30}]
} -result {0 1 1}

# compare the Python and Tcl closed forms of the bandwidth, in MHz
test model-2 {the bandwidth closed form agrees with the measurement library} -body {
    set script "import sys; sys.path.insert(0, '[file join $root model]')
from dll import correction_bandwidth_hz
for a in (0.05, 0.25, 0.6, 0.9):
    print(correction_bandwidth_hz(a, 700e6) / 1e6)"
    set python_values [exec $python -c $script]
    set tcl_values {}
    foreach a {0.05 0.25 0.6 0.9} {
        lappend tcl_values [measure::bandwidth $a 700e6]
    }
    set worst 0
    foreach x $python_values y $tcl_values {
        set worst [expr {max($worst, abs($x - $y))}]
    }
    expr {[llength $python_values] == 4 && $worst < 1e-3}
} -result 1

# compare the sampled loop's bandwidth with all the charge on time against the closed form, in MHz
test model-2b {the sampled loop's bandwidth with one share is the measurement library's closed form} -body {
    set script "import sys; sys.path.insert(0, '[file join $root model]')
from sampled import bandwidth_hz
for a in (0.05, 0.25, 0.6, 0.9):
    print(bandwidth_hz(a, \[1.0\], 700e6) / 1e6)"
    set python_values [exec $python -c $script]
    set worst 0
    foreach x $python_values a {0.05 0.25 0.6 0.9} {
        set worst [expr {max($worst, abs($x - [measure::bandwidth $a 700e6]))}]
    }
    expr {[llength $python_values] == 4 && $worst < 1e-6}
} -result 1

# read block ports by name
test model-3 {ports of a subcircuit are read across continuation lines} -body {
    set path [tcltest::makeFile ".subckt other a b\n.ends\n.subckt cell in out\n+ vdd vss gain=2\n.ends\n" ports.spice]
    fit::ports $path cell
} -result {in out vdd vss}

test model-4 {an unknown port fails the instance} -body {
    set path [tcltest::makeFile ".subckt cell in out extra vss\n.ends\n" ports.spice]
    fit::instance x1 cell {in a out b vss 0} $path
} -returnCodes error -match glob -result {*port extra*}

test model-5 {a missing subcircuit fails} -body {
    set path [tcltest::makeFile ".subckt cell in out\n.ends\n" ports.spice]
    fit::ports $path absent
} -returnCodes error -match glob -result {*no subcircuit absent*}

test model-6 {the stepped tap source moves its edges by each level's error} -body {
    set points [fit::stepped_pwl 1e9 {-100e-12 50e-12} 3]
    set rises {}
    for {set k 0} {$k < [llength $points] - 2} {incr k 2} {
        lassign [lrange $points $k $k+3] time value - next
        if {$value == $fit::swing && $next == 0} {
            lappend rises [format %.4g [expr {($time - $fit::start) * 1e12}]]
        }
    }
    set rises
} -result {400 1400 2400 3550 4550 5550}

test model-7 {the staircase steps 0.3 of a period after each level's first input edge} -body {
    set points [fit::staircase_pwl 1e9 {0.5 0.6 0.7}]
    lmap {time value} $points {format %.4g [expr {($time - $fit::start) * 1e9}]}
} -result {-0.5 3.3 3.31 6.3 6.31}

test model-8 {the vctl levels rise and include vprobe} -body {
    fit::levels [dict create vlo 0.5 vhi 0.9 vprobe 0.62] 5
} -result {0.5 0.6 0.62 0.7 0.8 0.9}

test model-8a {given a top, the levels run on past vhi toward it} -body {
    lmap level [fit::levels [dict create vlo 0.5 vhi 0.9 vprobe 0.62] 5 1.8] {format %.3f $level}
} -result {0.500 0.600 0.620 0.700 0.800 0.900 1.008 1.170 1.395 1.665}

# write a pump run log with a charge line for each band and error
proc band_log {{skip ""} {garble ""}} {
    set log "Circuit: Sampler and pump charge per cycle\n"
    for {set band 0} {$band < 8} {incr band} {
        foreach error {-1e-11 1e-11} {
            set key "$band $error"
            if {$key eq $skip} {
                continue
            }
            set charge [expr {-$error * 1e-4 * (1 - $band / 14.0)}]
            set line "pump_band $band $error 0 $charge $charge $charge"
            if {$key eq $garble} {
                set line "pump_band $band $error 0 $charge 2.1E-15 "
            }
            append log "charge_3 = $charge from= 0 to= 1e-9\n$line\n"
        }
    }
    return $log
}

test model-9 {the band table holds every band at both errors, in order} -body {
    set path [fit::band_table [band_log] [tcltest::makeFile "" pump_bands.txt]]
    set in [open $path]
    set lines [split [string trim [read $in]] \n]
    close $in
    list [llength $lines] [lindex $lines 0] [lrange [lindex $lines 16] 0 2]
} -result {17 {band error_s charge_1_c charge_2_c charge_3_c charge_4_c} {7 1e-11 0}}

test model-10 {a band missing from the pump log fails} -body {
    fit::band_table [band_log "5 1e-11"] [tcltest::makeFile "" pump_bands.txt]
} -returnCodes error -match glob -result {*no charge for band 5 at 1e-11 s*}

test model-11 {a garbled charge in the pump log fails} -body {
    fit::band_table [band_log "" "3 -1e-11"] [tcltest::makeFile "" pump_bands.txt]
} -returnCodes error -match glob -result {*pump_band line has 5 values*}

test model-12 {a charge that is not a number fails} -body {
    fit::band_table [string map {"pump_band 2 1e-11 0" "pump_band 2 1e-11 nan"} [band_log]] \
        [tcltest::makeFile "" pump_bands.txt]
} -returnCodes error -match glob -result {*not a number*}

test model-13 {a band printed twice fails} -body {
    fit::band_table "[band_log]pump_band 4 -1e-11 1 2 3 4\n" [tcltest::makeFile "" pump_bands.txt]
} -returnCodes error -match glob -result {*band 4 at -1e-11 s twice*}

tcltest::cleanupTests
