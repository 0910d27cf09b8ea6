# Line bias layout

file mkdir build/layout
load dl_bias -silent
cellname delete "(UNNAMED)"

# Paint in um
proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Paint a box about its centre
proc square {layer x y half {halfy ""}} {
    if {$halfy eq ""} {set halfy $half}
    rect $layer [expr {$x - $half}] [expr {$y - $halfy}] [expr {$x + $half}] [expr {$y + $halfy}]
}

# Place contacts with their metal pads
proc mcon {x y} {
    square m1 $x $y 0.13 0.16
    square mcon $x $y 0.085
}

proc via1 {x y} {
    square m1 $x $y 0.14 0.16
    square m2 $x $y 0.14 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square m2 $x $y 0.14 0.185
    square m3 $x $y 0.2
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square m3 $x $y 0.25
    square m4 $x $y 0.25
    square via3 $x $y 0.16
}

# Draw a device with the kit's generator into its own cell and place its origin at x y
proc device {inst gentype params x y {orient 0}} {
    set p [dict merge [sky130::${gentype}_defaults] $params]
    set p [sky130::${gentype}_check $p]
    set name ${gentype}_[magic::get_gencell_hash $p]
    if {[lsearch [cellname list allcells] $name] < 0} {
        cellname create $name
        pushstack $name
        sky130::${gentype}_draw $p
        property library sky130
        property gencell $gentype
        property parameters $p
        popstack
    }
    box values 0 0 0 0
    getcell $name $orient child 0 0 parent ${x}um ${y}um
    identify $inst
    select cell $inst
    set bb [box values]
    select clear
    return [lmap v $bb {expr {$v * 0.005}}]
}

# Lay out the metal 3 tracks of both channels
set upper_nets {vdd pgate core_drain window_ref vbn}
set lower_nets {vss vdd en enb vbn vlo vprobe vhi pgate core_drain core_ref start start_en window_ref slope slope_top}
set lower_y0 18.0
set track_pitch 1.0
set upper_y0 [expr {$lower_y0 + [llength $lower_nets] * $track_pitch + 0.6}]
foreach n $lower_nets {
    set bus_y(lower,$n) [expr {$lower_y0 + [lsearch $lower_nets $n] * $track_pitch}]
    set bus_x(lower,$n) {}
}
foreach n $upper_nets {
    set bus_y(upper,$n) [expr {$upper_y0 + [lsearch $upper_nets $n] * $track_pitch}]
    set bus_x(upper,$n) {}
}

# Run a metal 2 riser from a metal 1 point, or a metal 3 one, to its track
proc riser {channel net x y {from m1}} {
    global bus_y bus_x
    set yb $bus_y($channel,$net)
    if {$from eq "m1"} {via1 $x $y} else {via2 $x $y}
    rect m2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] $yb
    via2 $x $yb
    lappend bus_x($channel,$net) $x
}

# Draw a MOS with its ring and take gate, strips and ring to the lower channel
proc mos {inst gentype w l nf gate strips body x y} {
    # The kit's cell puts strips l + 0.29 apart, the gate pad 0.32 (pfet) or
    # 0.275 (nfet) past the diffusion, and the ring centre 0.265 inside its box.
    set bb [device $inst $gentype [list w $w l $l nf $nf topc 1 botc 1 guard 1] $x $y]
    set pfet [string match *pfet* $gentype]
    set ring_x [expr {[lindex $bb 0] + 0.265}]
    set ring_top [expr {[lindex $bb 3] - 0.265}]
    set pitch [expr {$l + 0.29}]
    set pad_y [expr {$y + $w / 2.0 + ($pfet ? 0.32 : 0.275)}]
    set jog_y [expr {$ring_top + 0.7}]
    set free_x [expr {$ring_x - 1.0}]

    # Tie each strip to its track
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x + ($i - $nf / 2.0) * $pitch}]
        riser lower [lindex $strips $i] $sx $y
    }

    # Join the gate pads and take them out over the ring
    set g0 [expr {$x - ($nf - 1) / 2.0 * $pitch}]
    set g1 [expr {$x + ($nf - 1) / 2.0 * $pitch}]
    rect m1 $g0 [expr {$pad_y - 0.115}] $g1 [expr {$pad_y + 0.115}]
    rect m1 [expr {$g0 - 0.14}] $pad_y [expr {$g0 + 0.14}] [expr {$jog_y + 0.16}]
    rect m1 $free_x [expr {$jog_y - 0.16}] $g0 [expr {$jog_y + 0.16}]
    riser lower $gate $free_x $jog_y

    # Grow the unused bottom pads, which are under the metal 1 minimum area at l = 0.15
    set pad_b [expr {2 * $y - $pad_y}]
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$g0 + $k * $pitch}]
        rect m1 [expr {$gx - 0.145}] [expr {$pad_b - 0.3}] [expr {$gx + 0.145}] [expr {$pad_b + 0.115}]
    }

    # Tap the ring
    mcon $ring_x $y
    riser lower $body $ring_x $y
    return $bb
}

# Mirror array
puts "dl_bias: mirror array"
# Every unit of xp1 to xp4 is one finger of a single 38-finger device, so all
# share gate poly spacing and diffusion. Fingers pair up on a shared drain strip;
# xp1 sits at the centre with xp4 spread on both sides, and one dummy finger at
# each end has gate, drain and source on vdd.
set pairs {vbn vbn vbn vbn core_drain vbn vbn vbn pgate vbn vbn vbn vbn window_ref vbn vbn vbn vbn}
set mw 16.0
set ml 4.0
set mnf 38
set mp [expr {$ml + 0.29}]
set ax 92.0
set ay [expr {$upper_y0 + [llength $upper_nets] * $track_pitch + 10.0}]
set bb [device xmirror sky130_fd_pr__pfet_01v8_lvt [list w $mw l $ml nf $mnf topc 1 botc 1 guard 1] $ax $ay]
set ring_l [expr {[lindex $bb 0] + 0.265}]
set ring_r [expr {[lindex $bb 2] - 0.265}]
set ring_t [expr {[lindex $bb 3] - 0.265}]
set pad_y [expr {$ay + $mw / 2.0 + 0.32}]

# Tie odd strips and both end strips to vdd, even strips to their drains
for {set i 0} {$i <= $mnf} {incr i} {
    set sx [expr {$ax + ($i - $mnf / 2.0) * $mp}]
    if {$i == 0 || $i == $mnf || $i % 2 == 1} {
        set net vdd
    } else {
        set net [lindex $pairs [expr {$i / 2 - 1}]]
    }
    riser upper $net $sx $ay
}

# Join the active gates
set g1 [expr {$ax + (1 - ($mnf - 1) / 2.0) * $mp}]
set g36 [expr {$ax + ($mnf - 2 - ($mnf - 1) / 2.0) * $mp}]
rect m1 $g1 [expr {$pad_y - 0.15}] $g36 [expr {$pad_y + 0.15}]
foreach k {9 27} {
    set gx [expr {$ax + ($k - ($mnf - 1) / 2.0) * $mp}]
    via1 $gx $pad_y
    rect m2 [expr {$gx - 0.14}] $pad_y [expr {$gx + 0.14}] $bus_y(upper,pgate)
    via2 $gx $bus_y(upper,pgate)
    lappend bus_x(upper,pgate) $gx
}

# Tie the dummy gates and end strips to the ring
foreach k [list 0 [expr {$mnf - 1}]] {
    set gx [expr {$ax + ($k - ($mnf - 1) / 2.0) * $mp}]
    rect m1 [expr {$gx - 0.15}] [expr {$pad_y - 0.115}] [expr {$gx + 0.15}] $ring_t
    mcon $gx $ring_t
}
foreach {sx rx} [list [expr {$ax - $mnf / 2.0 * $mp}] $ring_l [expr {$ax + $mnf / 2.0 * $mp}] $ring_r] {
    rect m1 $sx [expr {$ay - 0.15}] $rx [expr {$ay + 0.15}]
    mcon $rx $ay
}

# Resistors
# Each resistor is one straight bar of the kit's 0.35 um high-poly unit, laid
# along x. Series segments would add a pair of heads per joint, which the kit's
# model gives about 1 kohm each; seven segments for xra cut the core current by
# 8 %. The window string xr1, xr2, xr3 runs end to end on one line and xra lies
# beside xr1 on the next, so the window edges track xra.
puts "dl_bias: resistors"
set lines {
    {4.5 8.0 {xr1 93.5 xr2 36 xr3 9} {vdd vhi vprobe vlo}}
    {2.0 12.0 {xra 69.3} {core_ref vss} 88.0 {xrsl 19} {slope_top slope}}
}
set reserved {}
set feeds {}
foreach line $lines {
    set ly [lindex $line 0]
    foreach {x0 bars nets} [lrange $line 1 end] {
        set ends {}
        set ex $x0
        foreach {inst l} $bars {
            # The kit's head reaches 2.08 past the body, with its contact centre at 1.0
            set c [expr {$ex + $l / 2.0 + 2.08}]
            device $inst sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $l nx 1 guard 0] $c $ly 90
            lappend ends [expr {$c - $l / 2.0 - 1.0}] [expr {$c + $l / 2.0 + 1.0}]
            set ex [expr {$c + $l / 2.0 + 2.08 + 2.0}]
        }

        # Note the feed points, outer heads in place and joints at their middle
        set hx [lindex $ends 0]
        lappend feeds [lindex $nets 0] $hx $ly
        for {set k 1} {$k < [llength $nets] - 1} {incr k} {
            set a [lindex $ends [expr {2 * $k - 1}]]
            set b [lindex $ends [expr {2 * $k}]]
            rect m1 $a [expr {$ly - 0.16}] $b [expr {$ly + 0.16}]
            lappend feeds [lindex $nets $k] [expr {($a + $b) / 2.0}] $ly
        }
        lappend feeds [lindex $nets end] [lindex $ends end] $ly
    }
}
foreach {net fx fy} $feeds {
    lappend reserved $fx
}

# Move a span right until no resistor feed passes through it
proc clear_of_feeds {x w} {
    global reserved
    set moved 1
    while {$moved} {
        set moved 0
        foreach r $reserved {
            if {$r > $x - 0.8 && $r < $x + $w + 0.8} {
                set x [expr {$r + 0.8}]
                set moved 1
            }
        }
    }
    return $x
}

# Small devices, one ring each
puts "dl_bias: small devices"
set by 11.0
set x 8.0
foreach {inst gentype w l nf gate strips body} {
    xenp sky130_fd_pr__pfet_01v8 0.84 0.15 1 en {enb vdd} vdd
    xpsl sky130_fd_pr__pfet_01v8 2 0.15 1 enb {slope_top vdd} vdd
    xoffp sky130_fd_pr__pfet_01v8 1 0.15 1 en {pgate vdd} vdd
    xsup sky130_fd_pr__pfet_01v8 0.42 8 1 core_ref {start vdd} vdd
    xenn sky130_fd_pr__nfet_01v8 0.42 0.15 1 en {enb vss} vss
    xoffn sky130_fd_pr__nfet_01v8 1 0.15 1 enb {vbn vss} vss
    xsue sky130_fd_pr__nfet_01v8 0.42 0.5 1 en {start_en vss} vss
    xsu sky130_fd_pr__nfet_01v8 1.68 4 1 start {pgate start_en} vss
    xsun sky130_fd_pr__nfet_01v8_lvt 1 0.5 1 core_ref {start vss} vss
    xm1 sky130_fd_pr__nfet_01v8_lvt 2 1 1 core_ref {core_drain vss} vss
    xm2 sky130_fd_pr__nfet_01v8_lvt 4 1 4 core_drain {pgate core_ref pgate core_ref pgate} vss
    xm3 sky130_fd_pr__nfet_01v8 4 2 1 window_ref {window_ref vss} vss
    xm4 sky130_fd_pr__nfet_01v8 4 2 1 window_ref {vlo vss} vss
    xref sky130_fd_pr__nfet_01v8 2 0.5 2 vbn {vbn vss vbn} vss
    xmsd sky130_fd_pr__nfet_01v8 2 0.5 1 slope {slope vss} vss
    xmsub sky130_fd_pr__nfet_01v8 2 0.5 1 slope {vbn vss} vss
} {
    set half [expr {($nf * ($l + 0.29) + 0.29) / 2.0 + 1.2}]
    set x [clear_of_feeds $x [expr {2 * $half}]]
    set bb [mos $inst $gentype $w $l $nf $gate $strips $body [expr {$x + $half}] $by]
    set x [expr {[lindex $bb 2] + 2.6}]
}

# Raise the resistor feeds through the free columns
foreach {net fx fy} $feeds {
    riser lower $net $fx $fy
}

# Core loop capacitor
puts "dl_bias: capacitor"
set x [clear_of_feeds $x 16.0]
set cx [expr {$x + 8.0}]
set cy $by
device xcc sky130_fd_pr__cap_mim_m3_1 {w 10 l 10} $cx $cy

# Plates out on metal 4, down to metal 3 clear of the cap
# The kit's cell already lifts the bottom plate to a metal 4 strip on its right.
set tx [expr {$cx - 7.5}]
rect m4 [expr {$cx - 5.0}] [expr {$cy - 0.5}] [expr {$tx - 0.25}] [expr {$cy + 0.5}]
via3 $tx $cy
riser lower core_drain $tx $cy m3
set bx [expr {$cx + 7.5}]
rect m4 [expr {$cx + 5.5}] [expr {$cy - 0.5}] [expr {$bx + 0.25}] [expr {$cy + 0.5}]
via3 $bx $cy
riser lower vss $bx $cy m3

# Bridge the shared nets between the channels
puts "dl_bias: tracks and ports"
set bxb 1.5
foreach n $upper_nets {
    rect m2 [expr {$bxb - 0.14}] $bus_y(lower,$n) [expr {$bxb + 0.14}] $bus_y(upper,$n)
    via2 $bxb $bus_y(lower,$n)
    via2 $bxb $bus_y(upper,$n)
    lappend bus_x(lower,$n) $bxb
    lappend bus_x(upper,$n) $bxb
    set bxb [expr {$bxb + 0.8}]
}

# Draw each track over the span of its risers
foreach key [array names bus_x] {
    if {[llength $bus_x($key)] == 0} continue
    set xs [lsort -real $bus_x($key)]
    set yb $bus_y($key)
    rect m3 [expr {[lindex $xs 0] - 0.5}] [expr {$yb - 0.2}] [expr {[lindex $xs end] + 0.5}] [expr {$yb + 0.2}]
}

# Label the ports on the lower tracks in the schematic's order
set index 1
foreach n {vbn vlo vprobe vhi en vdd vss} {
    set lx [expr {[lindex [lsort -real $bus_x(lower,$n)] 0]}]
    box values [expr {$lx - 0.2}]um [expr {$bus_y(lower,$n) - 0.2}]um [expr {$lx + 0.2}]um [expr {$bus_y(lower,$n) + 0.2}]um
    label $n c metal3
    port make $index
    incr index
}

# Write the cell
select top cell
puts "dl_bias: box [lmap v [box values] {expr {$v * 0.005}}] um, writing build/layout"
cd build/layout
writeall force
gds write dl_bias.gds
cd ../..
quit -noprompt
