# Detector offset run tests

source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root bench offset.tcl]

close [file tempfile work offset_test]
file delete $work
file mkdir $work

set corner "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.include models.spice\n.option seed=1 \n.temp 27\n"

# header
test header-switch {mismatch is switched on and the seed replaced} -body {
    set path [file join $work header.spice]
    offset::header $corner 7 $path
    set text [deck::slurp $path]
    list [regexp -line {^\.param MC_MM_SWITCH=1$} $text] [regexp -all -line {^\.option seed} $text] \
        [regexp -line {^\.option seed=7$} $text] [regexp -line {^\.param MC_PR_SWITCH=0$} $text]
} -result {1 1 1 1}

test header-missing {a header without the mismatch switch fails} -body {
    offset::header "* tt\n.temp 27\n" 7 [file join $work header.spice]
} -returnCodes error -match glob -result {*MC_MM_SWITCH 0 times*}

# points
test points-three {three points come back in order with the deck's offset} -body {
    offset::points "offset_point -10 -19.82\noffset_point 0 -12.5\noffset_point 10 -5.3\noffset_ps = 17.3\n"
} -result {{-10 0 10} {-19.82 -12.5 -5.3} 17.3}

test points-four {a fourth point is put in order} -body {
    lrange [offset::points "offset_point -10 17.6\noffset_point 0 24.6\noffset_point 10 31.7\noffset_point -35.4 1.19\noffset_ps = -37.2\n"] 0 1
} -result {{-35.4 -10 0 10} {1.19 17.6 24.6 31.7}}

test points-offset {the points give the offset of zero charge} -body {
    lassign [offset::points "offset_point -10 -19.82\noffset_point 0 -12.5\noffset_point 10 -5.3\noffset_ps = 17.3\n"] shifts charges
    timing::zero_crossing $shifts $charges
} -match micro -result 17.361111

test points-two {two points that bracket the zero come back in order} -body {
    lassign [offset::points "offset_point 0 0.761\noffset_point -10 -3.637\noffset_ps = -1.73\n"] shifts charges printed
    list $shifts $charges $printed [format %.4f [timing::zero_crossing $shifts $charges]]
} -result {{-10 0} {-3.637 0.761} -1.73 -1.7303}

test points-short {a log with one point fails} -body {
    offset::points "offset_point 0 -12.5\noffset_ps = 17.3\n"
} -returnCodes error -match glob -result {*1 charge points*}

test points-no-offset {a log without the deck's offset fails} -body {
    offset::points "offset_point -10 -19.82\noffset_point 0 -12.5\noffset_point 10 -5.3\n"
} -returnCodes error -match glob -result {*no offset_ps*}

test points-garbled {a garbled point line fails} -body {
    offset::points "offset_point -10\noffset_point 0 -12.5\noffset_point 10 -5.3\noffset_ps = 1\n"
} -returnCodes error -match glob -result {*cannot read*}

file delete -force $work
tcltest::cleanupTests
