* Gated charge pump

.subckt cp ref_hold_p ref_hold_n fb_hold_p fb_hold_n clk vctl vprobe ctl_reset band0 band1 band2 vbn vdd vss

* tails, half a reference device each
* At 50 uA a tail the sink mirror ran out of headroom at the current peaks and the pump gained
* an offset of 8 ps, so the tails stay at 25 uA.
xtailpa tpa vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 25 uA, on only in the pumping time
xtailpb tpb vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches xtailpa
xtailna tna vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches xtailpa
xtailnb tnb vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches xtailpa

* tail switches, closed only in the pumping time
xoff1 spa en tpa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; small drop at 25 uA
xoff2 spb en tpb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches xoff1
xoff3 sna en tna vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches xoff1
xoff4 snb en tnb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches xoff1

* true-side pair, tap against reference
* Each pair compares like sides of the two held paths, so it sits at balance in lock whatever
* the sampling edge's remaining delay. Pairing a path's own two sides left both pairs up to
* 130 mV off balance at ff, -40 C, high RC, where they were close to fully steered.
xinpf x fb_hold_p spa vss sky130_fd_pr__nfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; standard threshold keeps 0.3 V on its drain with the inputs 0.25 V below vdd, four times the first area for matching
xinpr y ref_hold_p spb vss sky130_fd_pr__nfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; matches xinpf
xdegp spa spb vss sky130_fd_pr__res_high_po w=0.35 l=4   ; about 3.8 kohm, sets the gain and keeps it from following the pair gm over the corners

* complement-side pair
xinnf y fb_hold_n sna vss sky130_fd_pr__nfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; matches xinpf
xinnr x ref_hold_n snb vss sky130_fd_pr__nfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; matches xinpf
xdegn sna snb vss sky130_fd_pr__res_high_po w=0.35 l=4   ; matches xdegp

* diode loads with keep-alive currents
* The keep-alive sinks hold x and y in strong inversion between pumping times, so both settle back
* to the same state within a cycle whatever the held values were.
xdiodex x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; low threshold leaves the input pairs drain margin, long for mirror matching
xdiodey y y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches xdiodex
xkeepx x vbn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26   ; 7 uA at tt, long for a matched pair
xkeepy y vbn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26   ; matches xkeepx

* source and sink mirrors, four to one in band 0 and two to one in band 7
* The mirrors have twice the width and length of the first design: their mismatch against the keep-alive
* and pumping currents was the largest share of the detector offset.
* The output stays on vctl. Each mirror passes exactly the charge that its diode takes over a
* cycle, so the slower sink path changes the shape of the current pulse but not its charge.
* Slower bands lock where the line's gain is higher, so every band step takes a fourteenth of
* the band 0 gain out of both mirrors alike.
xsource sp x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; two units of xdiodex, the band 7 gain
xsource0 sb0 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=0.7 ad=0.33 as=0.33 pd=2.86 ps=2.86   ; 2/7 of xdiodex, off in odd bands
xsource1 sb1 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.28 l=0.7 ad=0.66 as=0.66 pd=5.14 ps=5.14   ; twice xsource0
xsource2 sb2 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.58 l=0.7 ad=1.33 as=1.33 pd=9.74 ps=9.74   ; four times xsource0
xsw0 sp band0 sb0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; closed while the band bit is low, a few mV at the peak
xsw1 sp band1 sb1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; twice xsw0
xsw2 sp band2 sb2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; four times xsw0
xsourcec vctl vcp sp vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.7 ad=13.92 as=13.92 pd=96.58 ps=96.58   ; long cascode holds the source current flat up to VDD-0.8 V
xmirror mp y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches xsource
xmirror0 mb0 y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.14 l=0.7 ad=0.33 as=0.33 pd=2.86 ps=2.86   ; matches xsource0
xmirror1 mb1 y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.28 l=0.7 ad=0.66 as=0.66 pd=5.14 ps=5.14   ; matches xsource1
xmirror2 mb2 y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.58 l=0.7 ad=1.33 as=1.33 pd=9.74 ps=9.74   ; matches xsource2
xmsw0 mp band0 mb0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches xsw0
xmsw1 mp band1 mb1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matches xsw1
xmsw2 mp band2 mb2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches xsw2
xmirrorc nd vcp mp vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.7 ad=13.92 as=13.92 pd=96.58 ps=96.58   ; matches xsourcec
xsinkdc nd vcn ns1 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.6 ad=13.92 as=13.92 pd=96.58 ps=96.58   ; matches xsinkc
xsinkd ns1 nd vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.6 ad=6.96 as=6.96 pd=48.58 ps=48.58   ; low saturation voltage at 280 uA peak
xsinkc vctl vcn ns2 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.6 ad=13.92 as=13.92 pd=96.58 ps=96.58   ; low threshold, long, so the sink holds down to VDD-1.4 V
xsink ns2 nd vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.6 ad=6.96 as=6.96 pd=48.58 ps=48.58   ; matches xsinkd

* cascode bias
xbiast vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; half a reference device, 25 uA
xbiasp vcp vcp bp1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.7 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; about the current density of xsourcec at its keep-alive current
xbiasrp vdd bp1 vss sky130_fd_pr__res_high_po w=0.35 l=16   ; 0.4 V across the source mirrors
xbiasq vcn vcp bp2 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.7 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; copies the xbiasp current
xbiasrq vdd bp2 vss sky130_fd_pr__res_high_po w=0.35 l=16   ; matches xbiasrp
xbiasn vcn vcn bn1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; about the current density of xsinkc at its keep-alive current
xbiasrn bn1 vss vss sky130_fd_pr__res_high_po w=0.35 l=5.6   ; 0.15 V across the sink mirrors

* cascode bias decoupling
* Keep the gate area that the clamp buffer's cascodes once put on vcn and vcp. Without it the sink
* at ss lost 0.7 % more current at vctl = 0.27 V, and the low compliance edge moved to 0.31 V.
xdecn vss vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; about 40 fF, the gate area of the two buffer cascodes that left vcn
xdecp vdd vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; the same for vcp

* pumping time
* A fixed time from the sampling edge rather than the clock's high phase, so the gain does not
* follow the period. The chain also slows down where the line gain falls (slow and hot) and
* speeds up where it rises (fast and cold), which evens the loop gain over the corners.
xclkdn c1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; minimum, the only load on clk
xclkdp c1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 2.4 times xclkdn
xdel2n c2 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; long, each stage adds about 70 ps
xdel2p c2 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.28 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches xdel2n
xdel3n c3 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; matches xdel2n
xdel3p c3 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.28 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches xdel2p
xdel4n c4 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; matches xdel2n
xdel4p c4 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.28 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches xdel2p
xdel5n c5 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; matches xdel2n
xdel5p c5 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.28 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches xdel2p
xdel6n c6 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; matches xdel2n
xdel6p c6 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.28 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches xdel2p
cw_c6 c6 vss 2f   ; about 20 um back to the gate

* enable, clk high and its delayed copy still low and no reset
* The pumping time ends before the clock falls at 800 MHz at every corner, so the held values
* are steady for all of it.
xrstbn rstb ctl_reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; minimum
xrstbp rstb ctl_reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 2.4 times xrstbn
xenan en c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; minimum
xenbn en c6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; minimum
xencn en ctl_reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; minimum
xenap en c1 enm1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; three in series, three times xclkdp
xenbp enm1 c6 enm2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; matches xenap
xencp enm2 ctl_reset vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; matches xenap

* unity-gain buffer, drives vctl to vprobe during reset, folded cascode for a high loop gain
* Every bias of the buffer is its own. On the pump's vcn and vcp and on vbn its fold sources sat in
* triode and copy stood up to 10 mV off vctl.
xbufbias vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; long, about 18 uA
xbufdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58   ; wide and low threshold, so vbp leaves xbufbias saturated at ss, -40 C
xbuft bt vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 mult=2 m=2 ad=6.96 as=6.96 pd=48.58 ps=48.58   ; two units of xbufdiode, 35 uA, 31 uA with vctl at vhi at ss, -40 C
xbufa fa bufin bt vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58   ; short and wide for the least gate drop, which keeps xbuft saturated with vctl at vhi
xbufb fb copy bt vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58   ; matches xbufa

* fold sources
xbufpf vbf vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58   ; matches xbufdiode
xbufnf vbf vbf vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; wide for a saturation voltage of about 0.1 V
xbufna fa vbf vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 mult=2 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; two units of xbufnf, 36 uA, so each cascode carries about 18 uA
xbufnb fb vbf vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 mult=2 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; matches xbufna

* cascode gates
* Each gate sits a resistor drop beyond a diode at the cascode's own current density, which puts
* about 0.13 V across the fold sources and 0.33 V across the top mirror at tt.
xbufpc vcb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58   ; matches xbufdiode
xbufcd vcb vcb rcb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.6 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; matches xbufca
xbufrc rcb vss vss sky130_fd_pr__res_high_po w=0.35 l=9.5   ; about 10 kohm, low enough that xbufcb stays saturated with copy at vlo
xbufnc vcq vbf vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; matches xbufnf
xbufqd vcq vcq rcq vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58   ; matches xbufqa
xbufrq vdd rcq vss sky130_fd_pr__res_high_po w=0.35 l=16   ; about 17 kohm

* cascodes and top mirror
xbufca da vcb fa vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.6 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; low threshold and wide for headroom under copy at vlo
xbufcb copy vcb fb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.6 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; matches xbufca
xbufpa pa da vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; standard threshold, so its gate drop spans both mirror devices at ff, 125 C
xbufpb pb da vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; matches xbufpa
xbufqa da vcq pa vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58   ; wide for a low saturation voltage
xbufqb copy vcq pb vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58   ; matches xbufqa
xbufcomp copy vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12   ; dominant pole, about 0.3 pF, keeps the unity-gain point below the pole at the fold nodes (16 % overshoot on a step at ff, 125 C)

* buffer input, vctl in operation and vprobe during reset
xselvn bufin rstb vctl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; carries no current, minimum
xselvp bufin ctl_reset vctl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; carries no current
xselln bufin ctl_reset vprobe vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; matches xselvn
xsellp bufin rstb vprobe vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches xselvp

* reset clamp, the buffer drives vctl to vprobe
* The clamp goes through the buffer because vprobe comes from a high-impedance divider,
* which the 3 pF loop capacitor would pull far off.
xclampn copy ctl_reset vctl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; about 1 kohm
xclampp copy rstb vctl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; helps xclampn near the top of the window

* wire loads
cw_x x vss 2f   ; about 20 um between the pairs and the mirrors
cw_y y vss 2f   ; matches cw_x
cw_copy copy vss 2f   ; about 20 um to the clamp
cw_bufin bufin vss 2f   ; about 20 um from the input switches
cw_en en vss 3f   ; about 30 um to the four tail switches

.ends
