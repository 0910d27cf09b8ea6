# Block fit of the phase-domain model

namespace eval fit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable frequencies {600e6 800e6}
    variable swing 0.4
    variable edge 75e-12
    variable start 0.5e-9
    variable cycles 3
    variable bandErrors {10e-12 -10e-12 10e-12}
    variable bandCycles 4
}
source [file join $fit::root lib sim.tcl]

# read the ports of a subcircuit from a netlist file
proc fit::ports {path cell} {
    if {![file readable $path]} {
        error "fit: cannot read $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend ports $word
            }
            return $ports
        }
    }
    error "fit: no subcircuit $cell in $path"
}

# write an instance that connects a block by port name
proc fit::instance {name cell nets {path ""}} {
    if {$path eq ""} {
        set path [sim::env SIGNOFF_NETLIST]
    }
    set line "$name"
    foreach port [ports $path $cell] {
        if {![dict exists $nets $port]} {
            error "fit: $cell has a port $port that the fit does not know how to connect"
        }
        append line " [dict get $nets $port]"
    }
    return "$line $cell"
}

# tell whether a block has a port
proc fit::has_port {cell port {path ""}} {
    if {$path eq ""} {
        set path [sim::env SIGNOFF_NETLIST]
    }
    expr {$port in [ports $path $cell]}
}

# format a number for a deck
proc fit::number {value} {
    format %.9g $value
}

# write the control vector of a CML pulse source
proc fit::pulse {fin {delay ""}} {
    variable swing
    variable edge
    variable start
    if {$delay eq ""} {
        set delay $start
    }
    set period [expr {1.0 / $fin}]
    set width [expr {0.5 * $period - $edge}]
    return [list [number $swing] 0 [number $delay] [number $edge] [number $edge] \
        [number $width] [number $period]]
}

# write the PWL of a CML source whose edges move by a phase error at each level
# Level j covers reference cycles cycles*j to cycles*(j+1)-1, and in each of them the source rises half a
# period after the reference plus that level's error and falls a half period later.
proc fit::stepped_pwl {fin errors cycles} {
    variable swing
    variable edge
    variable start
    set period [expr {1.0 / $fin}]
    set points [list 0 [number $swing]]
    set level 0
    foreach error $errors {
        for {set k 0} {$k < $cycles} {incr k} {
            set cycle [expr {$level * $cycles + $k}]
            set rise [expr {$start + ($cycle + 0.5) * $period + $error}]
            set fall [expr {$rise + 0.5 * $period}]
            lappend points [number $rise] [number $swing] [number [expr {$rise + $edge}]] 0
            lappend points [number $fall] 0 [number [expr {$fall + $edge}]] [number $swing]
        }
        incr level
    }
    return $points
}

# swap the two levels of a PWL vector for the complementary side
proc fit::complement {points} {
    variable swing
    set result {}
    foreach {time value} $points {
        lappend result $time [number [expr {$swing - $value}]]
    }
    return $result
}

# write the PWL of a vctl staircase, one level every few cycles, stepping between input edges
proc fit::staircase_pwl {fin levels} {
    variable start
    variable cycles
    set period [expr {1.0 / $fin}]
    set points [list 0 [number [lindex $levels 0]]]
    for {set j 1} {$j < [llength $levels]} {incr j} {
        set step [expr {$start + ($j * $cycles + 0.3) * $period}]
        lappend points [number $step] [number [lindex $levels $j-1]] \
            [number [expr {$step + 10e-12}]] [number [lindex $levels $j]]
    }
    return $points
}

# read the corner and choose the temperatures, frequencies and bands
# A settling fit serves one band at one frequency and the corner's temperature. The model starts
# every loop in band 0, so the line table keeps band 0 too. The pump runs keep both frequencies,
# because the model interpolates the charge and the late-charge shares between them. The window
# run keeps every temperature, since its operating points and AC runs cost little.
proc fit::setup {settling} {
    variable corner [sim::corner]
    variable dir [dict get $corner dir]
    variable vdd [dict get $corner vdd]
    variable tempCorner [dict get $corner temp]
    variable windowTemps [lsort -real -unique [list -40 $tempCorner 125]]
    variable temps $windowTemps
    variable frequencies
    variable lineFrequencies $frequencies
    variable bands {0 1 2 3 4 5 6 7}
    variable wholeModel [expr {[llength $settling] == 0}]
    if {!$wholeModel} {
        lassign $settling band fin
        set temps [list $tempCorner]
        set lineFrequencies [list $fin]
        set bands [lsort -integer -unique [list 0 $band]]
    }
    variable python [file join $fit::root build venv bin python]
    if {![file executable $python]} {
        error "fit: no Python environment at $python (make venv)"
    }
    file mkdir $dir
    puts stderr "fit: corner [dict get $corner name], vdd $vdd V, temperatures [join $temps {, }] C,\
        line at [join [lmap value $lineFrequencies {format %.0f [expr {$value / 1e6}]}] { and }] MHz in band [join $bands {, }]"
}

# collect tagged lines of a log
proc fit::tagged {log tag} {
    set rows {}
    foreach line [split $log \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $tag} {
            set values [lrange $words 1 end]
            foreach value $values {
                # Tcl reads nan and inf as doubles, and ngspice prints them for a broken result.
                if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                    error "fit: $tag line has a value that is not a number: $line"
                }
            }
            lappend rows $values
        }
    }
    return $rows
}

# measure the window edges and the capacitance on vctl at each temperature
# Every block that the core hangs on vctl is here, with the line's reference at rest.
proc fit::window_run {} {
    variable vdd
    variable windowTemps
    set probe [has_port dl_bias vprobe]
    set bias [dict create vbn vbn vlo vlo vhi vhi vprobe vprobe en vdd vdd vdd vss 0]
    set pump [dict create ref_hold_p hold ref_hold_n hold fb_hold_p hold fb_hold_n hold clk 0 \
        vctl vctl vlo vlo vprobe vprobe ctl_reset 0 vbn vbn vdd vdd vss 0 band0 0 band1 0 band2 0]
    set body "
vdd vdd 0 {vdd}
vrefp vdd ref_rawp dc [number $fit::swing]
vrefn vdd ref_rawn dc 0
rrefp ref_rawp ref_p 500
rrefn ref_rawn ref_n 500
vhold hold 0 dc [number [expr {$vdd - 0.4}]]
vforce vctl 0 dc [number [expr {$vdd - 1.1}]] ac 1
[instance xbias dl_bias $bias]
xline ref_p ref_n tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n
+ buf0_p buf0_n buf1_p buf1_n buf2_p buf2_n buf3_p buf3_n buf4_p buf4_n
+ vctl 0 0 0 vbn vdd 0 dl_line
[instance xcp cp $pump]
xcap vctl vdd loop_cap
xmon vctl vlo vhi 0 at_lo at_hi vdd 0 vctl_mon
.options method=trap

.control
set num_threads=1
"
    # The loop capacitor returns to vdd, an AC ground here, so the source sees every
    # capacitance on vctl.
    foreach temp $windowTemps {
        append body "option temp=$temp
op
let probe_v = [expr {$probe ? "v(vprobe)" : "0"}]
echo \"window $temp \$&v(vlo) \$&v(vhi) \$&probe_v\"
let middle = (v(vlo) + v(vhi)) / 2
set middle_text = \"\$&middle\"
alter vforce dc = \$middle_text
ac lin 1 1e6 1e6
let cap = -imag(i(vforce)) / (2 * pi * 1e6)
echo \"capacitance $temp \$middle_text \$&cap\"
"
    }
    append body ".endc\n"
    set log [sim::run fit_window [sim::deck "Window edges and loop capacitance" $body {dl_line}]]
    set window [dict create]
    foreach row [tagged $log window] {
        lassign $row temp low high probeV
        if {!$probe} {
            set probeV ""
        }
        dict set window $temp [dict create vlo $low vhi $high vprobe $probeV]
    }
    foreach temp $windowTemps {
        if {![dict exists $window $temp]} {
            error "fit: the window run printed no edges at $temp C"
        }
    }
    set caps [tagged $log capacitance]
    if {[llength $caps] != [llength $windowTemps]} {
        error "fit: the window run printed [llength $caps] capacitances for [llength $windowTemps] temperatures"
    }
    foreach temp $windowTemps {
        set edges [dict get $window $temp]
        puts stderr [format "fit: window at %g C: vlo %.4f V, vhi %.4f V%s" $temp \
            [dict get $edges vlo] [dict get $edges vhi] \
            [expr {$probe ? [format ", vprobe %.4f V" [dict get $edges vprobe]] : ", no vprobe"}]]
    }
    return [list $window $caps]
}

# choose the vctl levels of a staircase, rising, vprobe included
# Given a top, four more levels run from vhi toward it, closer together where the PMOS loads
# still conduct, so that the table reaches where the line stops passing the clock.
proc fit::levels {edges count {top ""}} {
    set low [dict get $edges vlo]
    set high [dict get $edges vhi]
    set levels {}
    if {$count > 5} {
        lappend levels [expr {$low - 0.04}]
    }
    set steps [expr {$count > 5 ? $count - 2 : $count - 1}]
    for {set k 0} {$k <= $steps} {incr k} {
        lappend levels [expr {$low + $k * ($high - $low) / double($steps)}]
    }
    set probe [dict get $edges vprobe]
    if {$probe ne ""} {
        set near 0
        foreach level $levels {
            if {abs($level - $probe) < 0.01} {
                set near 1
            }
        }
        if {!$near} {
            lappend levels $probe
        }
    }
    if {$top ne ""} {
        foreach share {0.12 0.3 0.55 0.85} {
            lappend levels [expr {$high + $share * ($top - $high)}]
        }
    }
    return [lsort -real $levels]
}

# write the line delay sweeps over vctl in every band and temperature, one deck a frequency
proc fit::line_jobs {window} {
    variable vdd
    variable temps
    variable tempCorner
    variable lineFrequencies
    variable bands
    variable dir
    variable start
    variable cycles
    set pi [dict create]
    foreach port [ports [sim::env SIGNOFF_NETLIST] pi] {
        dict set pi $port 0
    }
    foreach k {0 1 2 3 4} {
        dict set pi tap${k}_p tap${k}_p
        dict set pi tap${k}_n tap${k}_n
    }
    dict set pi outp pi_p
    dict set pi outn pi_n
    dict set pi vbn vbn
    dict set pi vdd vdd
    dict set pi vss 0
    set bias [dict create vbn vbn vlo vlo vhi vhi vprobe vprobe en vdd vdd vdd vss 0]
    set body "
vdd vdd 0 {vdd}
vrefp vdd ref_rawp pulse([pulse 800e6])
vrefn vdd ref_rawn pulse([lreplace [pulse 800e6] 0 1 0 [number $fit::swing]])
rrefp ref_rawp ref_p 500
rrefn ref_rawn ref_n 500
vctl vctl 0 dc 0.5
vband0 band0 0 dc 0
vband1 band1 0 dc 0
vband2 band2 0 dc 0
[instance xbias dl_bias $bias]
xline ref_p ref_n tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n
+ buf0_p buf0_n buf1_p buf1_n buf2_p buf2_n buf3_p buf3_n buf4_p buf4_n
+ vctl band0 band1 band2 vbn vdd 0 dl_line

* interpolator at code 0 loads the taps, a converter-sized load on its output
[instance xpi pi $pi]
cpi_p pi_p 0 10f
cpi_n pi_n 0 10f

* tap buffer loads, a converter and a sampler input at about 10 fF a side
"
    foreach k {0 1 2 3 4} {
        append body "cload${k}_p buf${k}_p 0 10f\ncload${k}_n buf${k}_n 0 10f\n"
    }
    append body ".options method=trap klu\n"

    set jobs {}
    foreach fin $lineFrequencies {
        set period [expr {1.0 / $fin}]
        set source [pulse $fin]
        foreach temp $temps {
            set runs {}
            set control ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            append control "alter @vrefp\[pulse\] = \[ $source \]\n"
            append control "alter @vrefn\[pulse\] = \[ [lreplace $source 0 1 0 [number $fit::swing]] \]\n"
            # The presets start at the corner's temperature, so only its table runs past vhi.
            set count [expr {$temp == $tempCorner ? 6 : 4}]
            set top [expr {$temp == $tempCorner && $fit::wholeModel ? $vdd : ""}]
            set levels [levels [dict get $window $temp] $count $top]
            set stop [expr {$start + ([llength $levels] * $cycles + 0.3) * $period}]
            append control "option temp=$temp\n"
            append control "alter @vctl\[pwl\] = \[ [staircase_pwl $fin $levels] \]\n"
            foreach band $bands {
                set file [file join $dir [format "line_%d_%g_%d.txt" [expr {round($fin / 1e6)}] $temp $band]]
                foreach bit {0 1 2} {
                    append control "alter vband$bit dc = [expr {(($band >> $bit) & 1) * $vdd}]\n"
                }
                append control "tran [number [expr {$period / 30}]] [number $stop]
let tap0 = v(tap0_p) - v(tap0_n)
let tap4 = v(tap4_p) - v(tap4_n)
wrdata $file tap0 tap4
destroy all
"
                lappend runs [dict create file $file fin_hz $fin temp_c $temp band $band \
                    vctl_v $levels start_s $start cycles $cycles]
            }
            append control ".endc\n"
            set name [format "fit_line_%d_%s" [expr {round($fin / 1e6)}] [string map {- m} $temp]]
            lappend jobs [dict create name $name runs $runs \
                deck [sim::deck "Line delay against vctl" "$body\n$control" {dl_line}]]
        }
    }
    return $jobs
}

# list the phase errors of the pump levels, rising
# Away from the corner's temperature the model needs the pump near lock, where the shares and the
# correction are taken, so those runs stop at 25 ps.
proc fit::errors {fin {full 1}} {
    set period [expr {1.0 / $fin}]
    set errors {}
    set fractions [expr {$full ? {0.15 0.3 0.45} : {}}]
    foreach fraction [lreverse $fractions] {
        lappend errors [expr {-$fraction * $period}]
    }
    foreach value [expr {$full ? {-60e-12 -25e-12 -10e-12 0 10e-12 25e-12 60e-12} : {-25e-12 -10e-12 0 10e-12 25e-12}}] {
        lappend errors $value
    }
    foreach fraction $fractions {
        lappend errors [expr {$fraction * $period}]
    }
    return $errors
}

# measure the charge per cycle of the sampler and pump against phase error, its gain in every band, and the clamp current
# Each error is held for six cycles, so that the charge that reaches the line up to five cycles
# late shows in the steps near lock. Given frequencies, only their levels are run. Given a
# temperature other than the corner's, only the charge per cycle is run, at its window edges.
proc fit::pump_job {window {only ""} {temp ""}} {
    variable vdd
    variable tempCorner
    variable frequencies
    variable dir
    variable start
    set pumpCycles 6
    set full [expr {$temp eq "" || $temp == $tempCorner}]
    if {$full} {
        set temp $tempCorner
    }
    set edges [dict get $window $temp]
    set probe [has_port dl_bias vprobe]
    set bias [dict create vbn vbn vlo vlo vhi vhi vprobe vprobe en vdd vdd vdd vss 0]
    set pump [dict create ref_hold_p ref_hold_p ref_hold_n ref_hold_n fb_hold_p fb_hold_p \
        fb_hold_n fb_hold_n clk clk vctl vctl vlo vlo vprobe vprobe ctl_reset ctl_reset vbn vbn \
        vdd vdd vss 0 band0 band0 band1 band1 band2 band2]
    set body "
vdd vdd 0 {vdd}
vreset ctl_reset 0 dc 0
vforce vctl 0 pwl(0 0.6 1 0.6)
vband0 band0 0 dc 0
vband1 band1 0 dc 0
vband2 band2 0 dc 0
[instance xbias dl_bias $bias]

* reference and tap 4 through their tap buffers
vrefp vdd ref_rawp pulse([pulse 800e6])
vrefn vdd ref_rawn pulse([lreplace [pulse 800e6] 0 1 0 [number $fit::swing]])
rrefp ref_rawp ref_src_p 500
rrefn ref_rawn ref_src_n 500
vtapp vdd tap_rawp pwl(0 [number $fit::swing] 1 [number $fit::swing])
vtapn vdd tap_rawn pwl(0 0 1 0)
rtapp tap_rawp tap_src_p 500
rtapn tap_rawn tap_src_n 500
xbuf0 ref_src_p ref_src_n buf0_p buf0_n vbn vdd 0 tap_buf
xbuf4 tap_src_p tap_src_n buf4_p buf4_n vbn vdd 0 tap_buf

* reference clock with the divider
xc2c_ref buf0_p buf0_n clk vbn vdd 0 c2c
xdiv clk 0 clk_logic vdd 0 tspc_div8
cw_clk clk 0 20f

* tap flop converters of taps 0 and 4 with copies of the flops' inputs, and the second
* converter input on tap 4
xc2c_t0 buf0_p buf0_n tap0_clk vbn vdd 0 c2c
xflop_ref_n ref_load tap0_clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xflop_ref_p ref_load tap0_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_tap0_clk tap0_clk 0 5f
xc2c_dummy4 buf4_p buf4_n 0 c2c_dummy
xc2c_t4 buf4_n buf4_p tap4b vbn vdd 0 c2c
xflop_t4_n late_load tap4b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xflop_t4_p late_load tap4b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
cw_tap4b tap4b 0 5f

* sampler and pump, vctl held by the forcing source
xspd buf0_p buf0_n buf4_n buf4_p clk ref_hold_p ref_hold_n fb_hold_p fb_hold_n vbn vdd 0 spd
[instance xcp cp $pump]
cw_hold_ref_p ref_hold_p 0 2f
cw_hold_ref_n ref_hold_n 0 2f
cw_hold_fb_p fb_hold_p 0 2f
cw_hold_fb_n fb_hold_n 0 2f

* The sparse solver, not KLU: with KLU one 600 MHz run of the pump with the probe input stopped on a
* time step of 2.6e-23 s, and the sparse solver runs it as fast.
.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option temp=$temp
"
    set vctls [list [dict get $edges vlo] [dict get $edges vhi]]
    set runs {}
    foreach fin [expr {$only eq "" ? $frequencies : $only}] {
        set period [expr {1.0 / $fin}]
        set errors [errors $fin $full]
        set source [pulse $fin]
        set tap [stepped_pwl $fin $errors $pumpCycles]
        set stop [expr {$start + ([llength $errors] * $pumpCycles + 1.6) * $period}]
        append body "alter @vrefp\[pulse\] = \[ $source \]\n"
        append body "alter @vrefn\[pulse\] = \[ [lreplace $source 0 1 0 [number $fit::swing]] \]\n"
        append body "alter @vtapp\[pwl\] = \[ $tap \]\n"
        append body "alter @vtapn\[pwl\] = \[ [complement $tap] \]\n"
        foreach vctl $vctls {
            set file [file join $dir [format "pump_%d_%g_%.4f.txt" [expr {round($fin / 1e6)}] $temp $vctl]]
            append body "alter @vforce\[pwl\] = \[ 0 [number $vctl] 1 [number $vctl] \]
tran [number [expr {$period / 60}]] [number $stop]
let clock = v(clk)
let charge_current = i(vforce)
wrdata $file clock charge_current
destroy all
"
            lappend runs [dict create file $file fin_hz $fin temp_c $temp vctl_v $vctl error_s $errors \
                start_s $start cycles $pumpCycles]
        }
    }
    if {$only ne "" || !$full} {
        append body "rusage time\n.endc\n"
        set name [expr {$full ? "fit_pump" : "fit_pump_[string map {- m} $temp]"}]
        return [dict create name $name runs $runs deck [sim::deck "Sampler and pump charge per cycle" $body]]
    }

    # measure the small-signal charge of every band at mid-window
    # The first level only brings the held nodes to a small error, so each measured level
    # follows a step of the same size.
    variable bandErrors
    variable bandCycles
    set period [expr {1.0 / 800e6}]
    set middle [expr {([dict get $edges vlo] + [dict get $edges vhi]) / 2}]
    set source [pulse 800e6]
    set tap [stepped_pwl 800e6 $bandErrors $bandCycles]
    set stop [expr {$start + ([llength $bandErrors] * $bandCycles + 1.6) * $period}]
    append body "alter @vrefp\[pulse\] = \[ $source \]
alter @vrefn\[pulse\] = \[ [lreplace $source 0 1 0 [number $fit::swing]] \]
alter @vtapp\[pwl\] = \[ $tap \]
alter @vtapn\[pwl\] = \[ [complement $tap] \]
alter @vforce\[pwl\] = \[ 0 [number $middle] 1 [number $middle] \]
"
    for {set band 0} {$band < 8} {incr band} {
        foreach bit {0 1 2} {
            append body "alter vband$bit dc = [expr {(($band >> $bit) & 1) * $vdd}]\n"
        }
        append body "tran [number [expr {$period / 60}]] [number $stop]\n"
        for {set level 1} {$level < [llength $bandErrors]} {incr level} {
            set names {}
            for {set k 0} {$k < $bandCycles} {incr k} {
                set edge [expr {$start + ($level * $bandCycles + 1 + $k) * $period}]
                append body "meas tran charge_$k integ i(vforce) from=[number $edge]\
                    to=[number [expr {$edge + $period}]]\n"
                lappend names "\$&charge_$k"
            }
            append body "echo \"pump_band $band [number [lindex $bandErrors $level]] [join $names]\"\n"
        }
        append body "destroy all\n"
    }
    append body "alter vband0 dc = 0\nalter vband1 dc = 0\nalter vband2 dc = 0\n"

    # Ramp vctl slowly with ctl_reset high and the inputs at rest, so only the clamp drives it.
    # A DC sweep needs gmin stepping at some points with the pump off, and the ramp does not.
    set clampFile [file join $dir clamp.txt]
    set rest [lreplace [pulse 800e6] 2 2 1]
    append body "alter vreset dc = [number $vdd]
alter @vrefp\[pulse\] = \[ $rest \]
alter @vrefn\[pulse\] = \[ [lreplace $rest 0 1 0 [number $fit::swing]] \]
alter @vtapp\[pwl\] = \[ 0 [number $fit::swing] 1 [number $fit::swing] \]
alter @vtapn\[pwl\] = \[ 0 0 1 0 \]
alter @vforce\[pwl\] = \[ 0 0.05 2e-06 [number [expr {$vdd - 0.05}]] \]
tran 1n 2u
let vctl_v = v(vctl)
let clamp_current = i(vforce)
wrdata $clampFile vctl_v clamp_current
.endc
"
    return [dict create name fit_pump runs $runs clamp $clampFile vctl_v $middle \
        deck [sim::deck "Sampler and pump charge per cycle" $body]]
}

# write the charge per cycle of every band from the pump run's log
# Each line of the log holds a band, its phase error and the charge of each cycle at that error.
proc fit::band_table {log path} {
    variable bandErrors
    variable bandCycles
    set errors [lsort -real -unique [lrange $bandErrors 1 end]]
    set rows [dict create]
    foreach row [tagged $log pump_band] {
        if {[llength $row] != $bandCycles + 2} {
            error "fit: pump_band line has [llength $row] values, not [expr {$bandCycles + 2}]: $row"
        }
        set band [lindex $row 0]
        set error [lindex $row 1]
        if {![string is integer -strict $band] || $band < 0 || $band > 7} {
            error "fit: pump_band line names no band from 0 to 7: $row"
        }
        set key [list $band [format %.4g $error]]
        if {[dict exists $rows $key]} {
            error "fit: the pump run printed band $band at [number $error] s twice"
        }
        dict set rows $key $row
    }

    # check that every band has every error
    set header "band error_s"
    for {set k 1} {$k <= $bandCycles} {incr k} {
        append header " charge_${k}_c"
    }
    set lines [list $header]
    for {set band 0} {$band < 8} {incr band} {
        foreach error $errors {
            set key [list $band [format %.4g $error]]
            if {![dict exists $rows $key]} {
                error "fit: the pump run printed no charge for band $band at [number $error] s"
            }
            lappend lines [join [dict get $rows $key]]
        }
    }
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
    puts stderr "fit: pump charge of 8 bands at [join [lmap value $errors {format %+g [expr {$value * 1e12}]}] { and }] ps\
        written to $path"
    return $path
}

# find the short flop skew by bisection at each temperature
# The flag is read after the third reference edge, which the earlier reads match.
proc fit::skew_job {} {
    variable temps
    variable vdd
    set fin 800e6
    set period [expr {1.0 / $fin}]
    set half [expr {$period / 2}]
    set read [expr {$fit::start + 2.7 * $period}]
    set stop [expr {$fit::start + 2.8 * $period}]
    set low 20e-12
    set high 120e-12
    set flops [dict create tap1 0 tap2 0 tap3 0 tap4b tap4b ref tap0_clk harm0 harm0 harm1 harm1 \
        harm2 harm2 short short vdd vdd vss 0]
    set bias [dict create vbn vbn vlo vlo vhi vhi vprobe vprobe en vdd vdd vdd vss 0]
    set source [pulse $fin]
    set complement [lreplace $source 0 1 0 [number $fit::swing]]
    set body "
vdd vdd 0 {vdd}
[instance xbias dl_bias $bias]

* reference and tap 4, each through a tap buffer and the flops' converter as in the core
vrefp vdd ref_rawp pulse($source)
vrefn vdd ref_rawn pulse($complement)
rrefp ref_rawp ref_src_p 500
rrefn ref_rawn ref_src_n 500
vtapp vdd tap_rawp pulse($source)
vtapn vdd tap_rawn pulse($complement)
rtapp tap_rawp tap_src_p 500
rtapn tap_rawn tap_src_n 500
xbuf0 ref_src_p ref_src_n buf0_p buf0_n vbn vdd 0 tap_buf
xbuf4 tap_src_p tap_src_n buf4_p buf4_n vbn vdd 0 tap_buf
xc2c_t0 buf0_p buf0_n tap0_clk vbn vdd 0 c2c
xc2c_t4 buf4_n buf4_p tap4b vbn vdd 0 c2c
cw_tap0_clk tap0_clk 0 5f
cw_tap4b tap4b 0 5f

* The sampler's inputs and the second converter input load both buffers alike, as their dummies.
xspd_dummy0 buf0_p buf0_n 0 spd_dummy
xspd_dummy4 buf4_p buf4_n 0 spd_dummy
xc2c_dummy0 buf0_p buf0_n 0 c2c_dummy
xc2c_dummy4 buf4_p buf4_n 0 c2c_dummy

* flops, the short flag into a logic input
[instance xflops tap_flops $flops]
xshort_n 0 short 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xshort_p vdd short vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw_short short 0 10f
.options method=trap klu

.control
set num_threads=1
"
    # The tap source runs short of half a period by the middle of the bracket.
    foreach temp $temps {
        append body "option temp=$temp
set low_edge = [number $low]
set high_edge = [number $high]
repeat 6
  let middle = (\$low_edge + \$high_edge) / 2
  let delay = [number [expr {$fit::start + $half}]] - middle
  set middle_text = \"\$&middle\"
  alter @vtapp\[pulse\] = \[ [lreplace $source 2 2 {$&delay}] \]
  alter @vtapn\[pulse\] = \[ [lreplace $complement 2 2 {$&delay}] \]
  tran 10p [number $stop]
  meas tran short_read find v(short) at=[number $read]
  if short_read gt [number [expr {$vdd / 2}]]
    set high_edge = \"\$middle_text\"
  else
    set low_edge = \"\$middle_text\"
  end
  destroy all
end
echo \"skew $temp \$low_edge \$high_edge\"
"
    }
    append body ".endc\n"
    return [dict create name fit_skew low $low high $high deck [sim::deck "Short flop skew" $body]]
}

# read the skews from the skew run's log
proc fit::skews {job log} {
    variable temps
    set low [dict get $job low]
    set high [dict get $job high]
    set skews {}
    foreach row [tagged $log skew] {
        lassign $row temp lowEdge highEdge
        if {$lowEdge == $low || $highEdge == $high} {
            error "fit: the short flag at $temp C stays the same from [number [expr {$low * 1e12}]]\
                to [number [expr {$high * 1e12}]] ps short, so the skew lies outside the search"
        }
        set skew [expr {($lowEdge + $highEdge) / 2}]
        puts stderr [format "fit: skew %.1f ps at %g C" [expr {$skew * 1e12}] $temp]
        lappend skews [dict create temp_c $temp skew_s $skew]
    }
    if {[llength $skews] != [llength $temps]} {
        error "fit: the skew run printed [llength $skews] of [llength $temps] skews"
    }
    return $skews
}

# write the window monitor on a staircase across each window edge
# Each level lasts one logic cycle at 100 MHz, and the flags are read just before the next level.
proc fit::monitor_job {window} {
    variable vdd
    variable tempCorner
    variable dir
    set edges [dict get $window $tempCorner]
    set bias [dict create vbn vbn vlo vlo vhi vhi vprobe vprobe en vdd vdd vdd vss 0]
    set monitor [dict create vctl vctl vlo vlo vhi vhi clk clk at_lo at_lo at_hi at_hi vdd vdd vss 0]
    set levels {}
    foreach edge {vlo vhi} {
        for {set k -6} {$k <= 6} {incr k} {
            lappend levels [expr {[dict get $edges $edge] + 0.005 * $k}]
        }
    }
    set hold 10e-9
    set points {}
    set reads {}
    set time 0.0
    foreach level $levels {
        lappend points [number [expr {$time + 0.1e-9}]] [number $level]
        set time [expr {$time + $hold}]
        lappend points [number $time] [number $level]
        lappend reads [expr {$time - 1e-9}]
    }
    set file [file join $dir monitor.txt]
    set body "
vdd vdd 0 {vdd}
[instance xbias dl_bias $bias]

* logic clock at 100 MHz, shaped by an inverter as the divider output would be
vclk_src clk_src 0 pulse([number $vdd] 0 5n 100p 100p 4.9n 10n)
xclkn clk clk_src 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xclkp clk clk_src vdd vdd sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44
cw_clk_logic clk 0 20f

* vctl staircase and the monitor, its flags into logic inputs
vctl vctl 0 pwl(0 [number [lindex $levels 0]] [join $points])
[instance xmon vctl_mon $monitor]
cat_lo at_lo 0 5f
cat_hi at_hi 0 5f
.options method=trap klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option temp=$tempCorner
tran 0.1n [number $time]
let vctl_v = v(vctl)
let at_lo_v = v(at_lo)
let at_hi_v = v(at_hi)
wrdata $file vctl_v at_lo_v at_hi_v
.endc
"
    return [dict create name fit_monitor file $file reads $reads count [llength $levels] \
        deck [sim::deck "Window monitor thresholds" $body]]
}

# write the pump runs as JSON objects for the Python fit and the loop gain
proc fit::pump_rows {runs} {
    package require json::write
    set rows {}
    foreach run $runs {
        lappend rows [json::write object file [json::write string [dict get $run file]] \
            fin_hz [dict get $run fin_hz] temp_c [dict get $run temp_c] vctl_v [dict get $run vctl_v] \
            error_s [json::write array {*}[dict get $run error_s]] start_s [dict get $run start_s] \
            cycles [dict get $run cycles]]
    }
    return $rows
}

# write the run list for the Python fit
proc fit::manifest {window caps lineRuns pumpRuns clampFile bandTable bandVctl skews monitorJob} {
    package require json::write
    variable corner
    variable vdd
    variable tempCorner
    variable dir
    set windowRows {}
    dict for {temp edges} $window {
        set probe [dict get $edges vprobe]
        lappend windowRows [json::write object temp_c $temp vlo_v [dict get $edges vlo] \
            vhi_v [dict get $edges vhi] vprobe_v [expr {$probe eq "" ? "null" : $probe}]]
    }
    set capRows {}
    foreach row $caps {
        lassign $row temp vctl cap
        lappend capRows [json::write object temp_c $temp vctl_v $vctl cap_f $cap]
    }
    set lines {}
    foreach run $lineRuns {
        lappend lines [json::write object file [json::write string [dict get $run file]] \
            fin_hz [dict get $run fin_hz] temp_c [dict get $run temp_c] band [dict get $run band] \
            vctl_v [json::write array {*}[dict get $run vctl_v]] start_s [dict get $run start_s] \
            cycles [dict get $run cycles]]
    }
    set pumps [pump_rows $pumpRuns]
    set skewRows {}
    foreach row $skews {
        lappend skewRows [json::write object temp_c [dict get $row temp_c] skew_s [dict get $row skew_s]]
    }
    set netlists [list [json::write string [sim::env SIGNOFF_NETLIST]] \
        [json::write string [file join $fit::root analog top dl_line.spice]]]
    set text [json::write object \
        corner [json::write string [dict get $corner name]] \
        netlists [json::write array {*}$netlists] \
        vdd_v $vdd temp_c $tempCorner \
        window [json::write array {*}$windowRows] \
        capacitance [json::write array {*}$capRows] \
        line [json::write array {*}$lines] \
        pump [json::write array {*}$pumps] \
        clamp [json::write object file [json::write string $clampFile]] \
        pump_band [json::write object file [json::write string $bandTable] fin_hz 800e6 vctl_v $bandVctl] \
        skew [json::write array {*}$skewRows] \
        monitor [json::write object file [json::write string [dict get $monitorJob file]] \
            reads_s [json::write array {*}[dict get $monitorJob reads]]]]
    set path [file join $dir fit_runs.json]
    set out [open $path w]
    puts $out $text
    close $out
    return $path
}

# write the block runs, after the window run whose edges they read
# The pump runs come first, since they take longest.
proc fit::prepare {{settling {}}} {
    variable began
    variable window
    variable caps
    variable lineJobs
    variable pumpJob
    variable pumpTempJobs
    variable skewJob
    variable monitorJob
    variable temps
    variable tempCorner
    setup $settling
    set began [clock milliseconds]
    lassign [window_run] window caps
    set lineJobs [line_jobs $window]
    set pumpJob [pump_job $window]
    set pumpTempJobs {}
    foreach temp $temps {
        if {$temp != $tempCorner} {
            lappend pumpTempJobs [pump_job $window "" $temp]
        }
    }
    set skewJob [skew_job]
    set monitorJob [monitor_job $window]
    puts stderr "fit: line staircases in [llength $lineJobs] runs, sampler and pump at [llength $temps]\
        temperatures, short flop skew, window monitor"
    return [list $pumpJob {*}$pumpTempJobs {*}$lineJobs $skewJob $monitorJob]
}

# fit the model to the logs of the block runs, returning the parameter file
proc fit::finish {logs} {
    variable root
    variable python
    variable dir
    variable began
    variable window
    variable caps
    variable lineJobs
    variable pumpJob
    variable pumpTempJobs
    variable skewJob
    variable monitorJob
    set lineRuns {}
    foreach job $lineJobs {
        lappend lineRuns {*}[dict get $job runs]
    }
    set pumpRuns {}
    foreach job [list $pumpJob {*}$pumpTempJobs] {
        lappend pumpRuns {*}[dict get $job runs]
    }
    set skews [skews $skewJob [dict get $logs [dict get $skewJob name]]]
    set bandTable [band_table [dict get $logs [dict get $pumpJob name]] [file join $dir pump_bands.txt]]
    set manifest [manifest $window $caps $lineRuns $pumpRuns [dict get $pumpJob clamp] \
        $bandTable [dict get $pumpJob vctl_v] $skews $monitorJob]
    puts stderr [format "fit: block runs took %.1f minutes" [expr {([clock milliseconds] - $began) / 60000.0}]]

    set params [file join $dir model_params.json]
    set generated "bench/fit.tcl at [commit]"
    if {[catch {exec $python [file join $root model fit.py] --runs $manifest --out $params \
            --generated $generated 2>@stderr} message]} {
        error "fit: the Python fit failed: $message"
    }
    return $params
}

# run the blocks and fit the model, returning the parameter file
# Given a band and a frequency, it fits only what the model's settling there needs.
proc fit::run {{settling {}}} {
    finish [sim::run_many [prepare $settling]]
}

# name the commit of the project
proc fit::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} hash]} {
        return "an unknown commit"
    }
    if {![catch {exec git -C $root status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        append hash " with local changes"
    }
    return "commit $hash"
}
