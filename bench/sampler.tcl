# Dual sampler gain, clock delay and sign

source [file join [file dirname [info script]] .. lib sim.tcl]

# read the corner
set corner [sim::corner]
set vdd [dict get $corner vdd]
set root [file dirname [file dirname [file normalize [info script]]]]
set frequencies {800e6 600e6}
puts stderr "sampler: corner [dict get $corner name], vdd $vdd"

# choose the line delay shifts, fine near lock and every 0.05 T out to 0.4 T
set fine {-60 -40 -20 -10 0 10 20 40 60}
proc shiftPoints {fin fine} {
    set period [expr {1e12 / $fin}]
    set points $fine
    for {set k -8} {$k <= 8} {incr k} {
        if {$k != 0} {
            lappend points [format %.1f [expr {$k * 0.05 * $period}]]
        }
    }
    return [lsort -real -unique $points]
}

# write one transient per frequency and error
set runs [dict create]
set expected 0
foreach fin $frequencies {
    set period [expr {1.0 / $fin}]
    set tag [expr {round($fin / 1e6)}]
    dict set runs $tag ""
    foreach shift [shiftPoints $fin $fine] {
        incr expected
        dict append runs $tag "
alterparam fin=$fin
alterparam shift=${shift}e-12
reset
tran 5p [expr {7 * $period}]
let fb_held = v(fb_hold_p) - v(fb_hold_n)
let ref_held = v(ref_hold_p) - v(ref_hold_n)
meas tran t_clock when v(clk)=[expr {$vdd / 2}] rise=5
let t_read = t_clock + [expr {0.25 * $period}]
meas tran fb_value find fb_held at=\$&t_read
meas tran ref_value find ref_held at=\$&t_read
meas tran spd_supply avg i(vspd) from=\$&t_clock to=[expr {7 * $period}]
echo \"point $tag $shift \$&fb_value \$&ref_value \$&spd_supply\"
destroy all
"
    }
}

set body "
.include $root/bench/ref_source.spice
.param fin=800e6 shift=0

* supplies, the sampler and pump on their own
vaux aux 0 {vdd}
vspd vdd_spd 0 {vdd}
vcp vdd_cp 0 {vdd}

* tap buffers, reference clock and bias
.include $root/bench/sampler_inputs.spice

* sampler, fb wired to tap 4 inverted, and the pump as its load
xspd ref_p ref_n tap_n tap_p clk ref_hold_p ref_hold_n fb_hold_p fb_hold_n vbn vdd_spd 0 spd
vctl vctl 0 {vdd-1.1}
vprobe probe 0 {vdd-1.2}
vreset ctl_reset 0 0
vband band 0 0
xcp ref_hold_p ref_hold_n fb_hold_p fb_hold_n clk vctl probe ctl_reset band band band vbn vdd_cp 0 cp

.options method=trap
"

# run each frequency in a process of its own, side by side on spare cores
set jobs {}
dict for {tag run} $runs {
    set control ".control\nset num_threads=1\n$run\n.endc\n.end\n"
    lappend jobs [dict create name sampler_$tag deck [sim::deck "Dual sampler gain and sign" "$body$control"]]
}
set log [join [dict values [sim::run_many $jobs]] \n]
puts stderr "sampler: simulation done"

# collect the held differences
set results [dict create]
set currents {}
foreach line [split $log \n] {
    if {[regexp {^point\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> tag shift fb ref supply]} {
        foreach value [list $shift $fb $ref $supply] {
            if {![string is double -strict $value]} {
                error "sampler: bad value in '$line'"
            }
        }
        dict set results $tag $shift [list $fb $ref]
        lappend currents [expr {-$supply * 1e6}]
    }
}
set found [tcl::mathop::+ {*}[lmap tag [dict keys $results] {dict size [dict get $results $tag]}]]
if {$found != $expected} {
    error "sampler: $found of $expected points in the log"
}

# find the gain, the remaining clock delay and the sign over the range
proc held {points shift} {
    if {![dict exists $points $shift]} {
        error "sampler: no point at $shift ps"
    }
    return [dict get $points $shift]
}
set signOk 1
set worstDelay 0.0
foreach fin $frequencies {
    set tag [expr {round($fin / 1e6)}]
    set points [dict get $results $tag]
    lassign [held $points -10] fbEarly refEarly
    lassign [held $points 10] fbLate refLate
    set gain [expr {(($fbEarly - $refEarly) - ($fbLate - $refLate)) / 20.0 * 1e3}]

    # the held tap alone crosses zero where the sampling edge meets the data crossing
    set shifts [lsort -real [dict keys $points]]
    set delay ""
    set best ""
    for {set i 1} {$i < [llength $shifts]} {incr i} {
        set e0 [lindex $shifts [expr {$i - 1}]]
        set e1 [lindex $shifts $i]
        set v0 [lindex [dict get $points $e0] 0]
        set v1 [lindex [dict get $points $e1] 0]
        if {$v0 > 0 && $v1 <= 0} {
            set crossing [expr {$e0 + ($e1 - $e0) * $v0 / ($v0 - $v1)}]
            if {$best eq "" || abs($crossing) < $best} {
                set best [expr {abs($crossing)}]
                set delay $crossing
            }
        }
    }
    if {$delay eq ""} {
        error "sampler: the held tap never crosses zero at $tag MHz"
    }

    # check the sign from -0.4 T to 0.4 T
    foreach shift $shifts {
        lassign [dict get $points $shift] fb ref
        set difference [expr {$fb - $ref}]
        if {$shift != 0 && $difference * $shift >= 0} {
            puts stderr "sampler: wrong sign at $tag MHz, error $shift ps, held difference $difference V"
            set signOk 0
        }
    }

    sim::report gain_${tag}_mv_per_ps $gain
    sim::report clock_delay_${tag}_ps $delay %.1f
    if {abs($delay) > abs($worstDelay)} {
        set worstDelay $delay
    }
    if {$tag == 800} {
        set gain800 $gain
    }
}

# print the summary
sim::report gain_mv_per_ps $gain800
sim::report clock_delay_ps [expr {abs($worstDelay)}] %.1f
sim::report sign_ok $signOk %d
sim::report spd_current_ua [expr {[tcl::mathop::+ {*}$currents] / [llength $currents]}] %.1f
