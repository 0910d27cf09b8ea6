# Line trim to half a period

namespace eval trim {}

# measure the line delay at the present parameters into the vector delay
# The delay is taken where the detector takes it: from a rising crossing of
# tap 0 to the falling crossing of tap 4 half a period later, less half a
# period, so that at the trim the inverted tap 4 lines up with tap 0 as it does
# in lock. A line with duty-cycle error has different rising and falling
# delays, and the detector nulls the falling one. Cycles after the settling
# cycles are averaged.
proc trim::probe {fin before {steps 100} {settle 3} {cycles 3}} {
    set period [expr {1.0 / $fin}]
    set half [expr {0.5 * $period}]
    set stop [expr {($settle + $cycles + 1) * $period}]
    set list {}
    for {set cycle $settle} {$cycle < $settle + $cycles} {incr cycle} {
        lappend list $cycle
    }
    return "
$before
reset
tran [expr {$period / $steps}] $stop
let dtap0 = v(tap0_p)-v(tap0_n)
let dtap4 = v(tap4_p)-v(tap4_n)
let sum = 0
foreach cycle $list
  let start = \$cycle*$period
  meas tran rise0 when dtap0=0 rise=1 td=\$&start
  let after = rise0+$half
  meas tran fall4 when dtap4=0 fall=1 td=\$&after
  let sum = sum+fall4-after
end
let delay = sum/$cycles
"
}

# write the control lines that pick the band and trim vsg to half a period
# The band is the slowest one whose delay at vlo falls short of half a period by
# more than the skew, as the band search picks it. Bisection over the nine
# outcomes finds it with short probes of 50 steps a cycle. Regula falsi on vsg
# with the Illinois step then trims the delay to within the tolerance. The deck
# needs the parameters band and vsg, the nets vdd, vlo and vhi, and the taps
# tap0 and tap4. The lines in before run ahead of every probe. The search
# leaves band and vsg at the trim and logs a line "trim BAND VSG DELAY".
# Vectors made by let belong to the plot of the last analysis, so every value
# that must outlive a probe is kept in a variable.
proc trim::control {fin skew tolerance {before ""}} {
    set target [expr {0.5 / $fin}]
    set rate [expr {2.0 * $fin}]
    set short [expr {$target - $skew}]
    set quick [probe $fin $before 50 2 2]
    set probe [probe $fin $before]
    return "
* read the window at the operating point
op
let vsg_low = v(vdd)-v(vlo)
let vsg_high = v(vdd)-v(vhi)
set vsglo = \"\$&vsg_low\"
set vsghi = \"\$&vsg_high\"
echo \"window \$vsglo \$vsghi\"

* pick the band at vlo
alterparam vsg = \$vsglo
set below = -1
set above = 8
while \$above - \$below > 1
  let middle = floor((\$below + \$above)/2)
  set middle = \"\$&middle\"
  alterparam band = \$middle
$quick
  echo \"band_probe \$middle \$&delay\"
  if delay < $short
    set below = \$middle
    set d_fast = \"\$&delay\"
  else
    set above = \$middle
  end
end
if \$below < 0
  echo \"trim_stop no band falls short of half a period at vlo\"
  quit 1
end
set trim_band = \$below
alterparam band = \$trim_band

* bracket half a period between the window edges
* The fast edge is the probe that picked the band.
alterparam vsg = \$vsghi
$probe
set x_slow = \$vsghi
set d_slow = \"\$&delay\"
set x_fast = \$vsglo
echo \"trim_edges \$trim_band \$d_fast \$d_slow\"
if \$d_slow < $target
  echo \"trim_stop band \$trim_band stays short of half a period at vhi\"
  quit 1
end
if \$d_fast > $target
  echo \"trim_stop band \$trim_band is longer than half a period at vlo\"
  quit 1
end

* trim vsg
* The steps interpolate the inverse delay, which the PMOS loads make nearly linear in vsg.
set side = 0
let inverse = 1/\$d_fast
set g_fast = \"\$&inverse\"
let inverse = 1/\$d_slow
set g_slow = \"\$&inverse\"
set trim_x = \$x_fast
set trim_delay = \$d_fast
repeat 10
  let next = \$x_fast - (\$g_fast - $rate)*(\$x_slow - \$x_fast)/(\$g_slow - \$g_fast)
  set trim_x = \"\$&next\"
  alterparam vsg = \$trim_x
$probe
  set trim_delay = \"\$&delay\"
  echo \"trim_step \$trim_x \$trim_delay\"
  if abs(delay-$target) < $tolerance
    break
  end
  let inverse = 1/delay
  if delay < $target
    set x_fast = \$trim_x
    set g_fast = \"\$&inverse\"
    if \$side = 1
      let half = $rate + (\$g_slow - $rate)/2
      set g_slow = \"\$&half\"
    end
    set side = 1
  else
    set x_slow = \$trim_x
    set g_slow = \"\$&inverse\"
    if \$side = 2
      let half = $rate + (\$g_fast - $rate)/2
      set g_fast = \"\$&half\"
    end
    set side = 2
  end
end
alterparam vsg = \$trim_x
echo \"trim \$trim_band \$trim_x \$trim_delay\"
"
}

# read the trim line of a log
proc trim::result {log fin tolerance} {
    set found ""
    foreach line [split $log \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "trim_stop"} {
            error "trim: [lrange $words 1 end]"
        }
        if {[lindex $words 0] eq "trim" && [llength $words] == 4} {
            set found [lrange $words 1 3]
        }
    }
    if {$found eq ""} {
        error "trim: the log holds no trim result"
    }
    lassign $found band vsg delay
    foreach value $found {
        if {![string is double -strict $value]} {
            error "trim: the trim line holds a non-number: $value"
        }
    }
    # The log gives the delay to six significant digits, so a trim that ngspice
    # ended inside the tolerance can read up to half a digit outside it.
    if {abs($delay - 0.5 / $fin) > $tolerance + 5e-6 * abs($delay)} {
        error [format "trim: the line ends %.2f ps from half a period" [expr {($delay - 0.5 / $fin) * 1e12}]]
    }
    return [list [expr {int($band)}] $vsg $delay]
}
