# Saturation margins at the loop's bias

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {sim deck headroom} {
    source [file join $root lib $library.tcl]
}

set lowVdd 1.71
set cold -40
set hot 125
set step 0.1

# name the devices that must stay saturated, by the deck's instance and the block's device
# A switch pair is judged on its on side at the low output, a tail also at its stage's crossing,
# where the tail node sits lowest. The pump is held between pumping times, where its gated tails
# and pairs carry no current, so its table holds the mirrors, the cascodes and the clamp buffer.
# tx_drv is CMOS inverters and has no table.
set tables [dict create \
    dl_bias {xbias.xm1 xbias.xm2 xbias.xp2 xbias.xp3 xbias.xp4 xbias.xm4 xbias.xmsub} \
    dl_stage {xlow.xinp xlow.xtail xcross.xtail} \
    tap_buf {xbuffer_low.xinp xbuffer_low.xtail xbuffer_cross.xtail} \
    c2c {xc2c.xtail xc2c.xinp xc2c.xinn} \
    spd {xspd.xtailr1 xspd.xtailr2 xspd.xtailf1 xspd.xtailf2} \
    cp {xcp.xkeepx xcp.xkeepy xcp.xsource xcp.xsource0 xcp.xsource1 xcp.xsource2 xcp.xsourcec
        xcp.xmirror xcp.xmirror0 xcp.xmirror1 xcp.xmirror2 xcp.xmirrorc xcp.xsinkdc xcp.xsink
        xcp.xsinkc xcp.xbiast xcp.xbiasq
        xcp.xbufbias xcp.xbuft xcp.xbufa xcp.xbufb xcp.xbufna xcp.xbufnb xcp.xbufca xcp.xbufcb
        xcp.xbufpa xcp.xbufpb xcp.xbufqa xcp.xbufqb} \
    vctl_mon {xmon.xptlo xmon.xpthi} \
    pi {xpi.xtail0 xpi.xtail1 xpi.xtail2 xpi.xtail3 xpi.xtail4
        xpi.xunit0 xpi.xunit1 xpi.xunit2 xpi.xunit3 xpi.xunit4 xpi.xunit5 xpi.xunit6 xpi.xunit7}]

# read the corner
set corner [sim::corner]
set dir [dict get $corner dir]
set vdd [dict get $corner vdd]
set temp [dict get $corner temp]
puts stderr "headroom: corner [dict get $corner name], $vdd V at $temp C, then $lowVdd V at $cold and $hot C"

# prepare the deck and find every device of the tables in it
set netlist [sim::env SIGNOFF_NETLIST]
set text [deck::slurp [file join $root bench headroom.spice]]
set text [deck::prepare $text [file join $root bench] [sim::env SIGNOFF_HEADER] $netlist]
set text [deck::params $text [dict create low_vdd $lowVdd cold $cold hot $hot step $step]]
# Take the drawn blocks from their schematics, whose device names the tables use. Their
# extraction renames the devices and adds capacitance only, though it reads the stage's
# load resistors with the kit's 1.41 um model, about 1.3 % higher at tt.
set devices [deck::slurp $netlist]
foreach block {dl_bias dl_stage} {
    append devices \n [deck::slurp [file join $root analog $block.spice]]
}
set resolved [headroom::resolve $tables [headroom::instances $text] [headroom::kit_devices $devices]]

# save the margin vectors of every device ahead of the sweeps
set saves "set num_threads=1"
dict for {block entries} $resolved {
    dict for {entry model} $entries {
        append saves "\nsave [join [headroom::vectors $model]]"
    }
}
set text [deck::prepend $text $saves]

# run the three sweeps in one process
cd $dir
puts stderr "headroom: sweeping vctl from vlo to vhi in steps of $step of the window at each point"
set log [sim::run headroom $text]

# check that each sweep ran at its own temperature and supply
set temperatures [headroom::temperatures $log]
set expected [list $temp $cold $hot]
if {[llength $temperatures] != 3} {
    error "headroom: the log has [llength $temperatures] analyses, not 3"
}
foreach found $temperatures wanted $expected {
    if {abs($found - $wanted) > 0.01} {
        error "headroom: an analysis ran at $found C where $wanted C was asked for"
    }
}
set conditions {}
foreach label {own cold hot} supply [list $vdd $lowVdd $lowVdd] temperature $expected {
    set data [sim::wrdata [file join $dir headroom_$label.txt]]
    foreach name {vdd vctl vlo vhi} {
        if {![dict exists $data $name]} {
            error "headroom: no $name in the $label sweep"
        }
    }
    foreach value [dict get $data vdd] {
        if {abs($value - $supply) > 1e-6} {
            error "headroom: the $label sweep ran at $value V, not $supply V"
        }
    }

    # check that vctl runs from vlo to vhi
    foreach index {0 end} edge {vlo vhi} {
        set gap [expr {[lindex [dict get $data vctl] $index] - [lindex [dict get $data $edge] $index]}]
        if {abs($gap) > 1e-6} {
            error "headroom: vctl misses $edge by [expr {$gap * 1000}] mV in the $label sweep"
        }
    }
    puts stderr [format "headroom: %s sweep, %.2f V, %g C, window %.3f to %.3f V, vbn %.3f V" \
        $label $supply $temperature [lindex [dict get $data vlo] 0] [lindex [dict get $data vhi] 0] \
        [lindex [dict get $data vbn] 0]]
    lappend conditions [dict create label $label vdd $supply temp $temperature data $data]
}

# find the smallest margins
set margins [headroom::margins $resolved $conditions]
dict for {block entries} $margins {
    dict for {entry found} $entries {
        puts stderr [format "headroom: %-10s %-20s %8.1f mV at %s" $block $entry \
            [dict get $found margin] [headroom::condition $found]]
    }
}
set worst [headroom::worst $margins]

# print the figures
dict for {block found} [dict get $worst blocks] {
    puts "$block: smallest margin at [dict get $found device], [headroom::condition $found]"
    sim::report ${block}_margin_mv [dict get $found margin] %.1f
}
set overall [dict get $worst overall]
puts "headroom: smallest margin in [dict get $overall block] at [dict get $overall device], [headroom::condition $overall]"
sim::report headroom_mv [dict get $overall margin] %.1f
