* Hold-gated charge pump

.subckt cp ref_hold_p ref_hold_n fb_hold_p fb_hold_n clk vctl vlo ctl_reset vbn vdd vss ldeg=20

* tails, about a third of the reference current each
xtailf1 tf1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; W=2 as the reference, long L for about 17 uA
xtailf2 tf2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matches xtailf1
xtailr1 tr1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matches xtailf1
xtailr2 tr2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matches xtailf1

* tail switches, open during reset so the pump delivers nothing
xoff1 sf1 rstb tf1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; wide for a small drop at 17 uA
xoff2 sf2 rstb tf2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matches xoff1
xoff3 sr1 rstb tr1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matches xoff1
xoff4 sr2 rstb tr2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matches xoff1

* feedback pair
xinfp x fb_hold_p sf1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; low threshold keeps the tail in saturation at 1.3 V common mode
xinfn y fb_hold_n sf2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; matches xinfp
xdegf sf1 sf2 vss sky130_fd_pr__res_high_po w=0.35 l={ldeg}   ; degeneration, the parameter ldeg retunes the loop gain

* reference pair, crossed
xinrp y ref_hold_p sr1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; matches xinfp
xinrn x ref_hold_n sr2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; matches xinfp
xdegr sr1 sr2 vss sky130_fd_pr__res_high_po w=0.35 l={ldeg}   ; matches xdegf

* diode loads and source mirrors
xdiodex x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; low threshold leaves the input pairs drain margin
xdiodey y y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; matches xdiodex
xsource sp x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 mult=3 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; three units of xdiodex
xsourcec out vcp sp vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.7 ad=13.92 as=13.92 pd=96.58 ps=96.58   ; long cascode holds the source current flat up to VDD-0.8 V
xmirror mp y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 mult=3 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; matches xsource
xmirrorc nd vcp mp vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.7 ad=13.92 as=13.92 pd=96.58 ps=96.58   ; matches xsourcec

* sink mirror, wide swing
xsinkdc nd vcn ns1 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.6 ad=13.92 as=13.92 pd=96.58 ps=96.58   ; matches xsinkc
xsinkd ns1 nd vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58   ; wide for a low saturation voltage at 90 uA
xsinkc out vcn ns2 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.6 ad=13.92 as=13.92 pd=96.58 ps=96.58   ; low threshold, long, so the sink holds down to VDD-1.4 V
xsink ns2 nd vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58   ; matches xsinkd

* cascode bias
xbiast vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matches xtailf1
xbiasp vcp vcp bp1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.7 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; same current density as xsourcec
xbiasrp vdd bp1 vss sky130_fd_pr__res_high_po w=0.35 l=20   ; 0.4 V across the source mirrors
xbiasq vcn vcp bp2 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.7 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; copies the xbiasp current
xbiasrq vdd bp2 vss sky130_fd_pr__res_high_po w=0.35 l=20   ; matches xbiasrp
xbiasn vcn vcn bn1 vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.6 ad=2.088 as=2.088 pd=14.98 ps=14.98   ; same current density as xsinkc
xbiasrn bn1 vss vss sky130_fd_pr__res_high_po w=0.35 l=7   ; 0.15 V across the sink mirrors

* pump enable, clock high and no reset
* The enable rises about 240 ps after the clock, so the settling of the input pairs after the
* sampling step goes into the copy. It falls with the clock, before tracking resumes.
xclkbn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; minimum
xclkbp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 2.4 times xclkbn
xdel1n d1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; minimum
xdel1p d1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 2.4 times xdel1n
xdel2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; long, sets the blanking delay
xdel2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches xdel2n
xdel3n clkdb d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; minimum
xdel3p clkdb d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 2.4 times xdel3n
xrstbn rstb ctl_reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; minimum
xrstbp rstb ctl_reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 2.4 times xrstbn
xenan en clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; minimum
xenbn en clkdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; minimum
xencn en ctl_reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; minimum
xenap en clkb enm1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; three in series, three times xclkbp
xenbp enm1 clkdb enm2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; matches xenap
xencp enm2 ctl_reset vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; matches xenap
xenbn2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; minimum
xenbp2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 2.4 times xenbn2

* steering switches, output to vctl or to the held copy
xstvn out en vctl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; about 1 kohm at vctl
xstvp out enb vctl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; helps xstvn near the top of the window
xstdn out enb copy vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matches xstvn, so the injected charge cancels
xstdp out en copy vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches xstvp

* unity-gain buffer holds the copy at vctl, folded cascode for a high loop gain
xbufbias vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matches xtailf1
xbufdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; long for mirror accuracy
xbuft bt vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; two units of xbufdiode, 34 uA
xbufa fa bufin bt vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; wide low-threshold input reads up to vctl = VDD-0.8 V
xbufb fb copy bt vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; matches xbufa
xbufna fa vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; fold current source, about 25 uA
xbufnb fb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matches xbufna
xbufca da vcn fa vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; same current density as xsinkc
xbufcb copy vcn fb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; matches xbufca
xbufpa pa da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; long mirror for output resistance
xbufpb pb da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches xbufpa
xbufqa da vcp pa vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.7 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; same current density as xsourcec
xbufqb copy vcp pb vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.7 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; matches xbufqa
xbufcomp copy vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7   ; dominant pole, well below the mirror pole at da

* buffer input, vctl in operation and vlo during reset
xselvn bufin rstb vctl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; carries no current, minimum
xselvp bufin ctl_reset vctl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; carries no current
xselln bufin ctl_reset vlo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; matches xselvn
xsellp bufin rstb vlo vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches xselvp

* reset clamp, the buffer drives vctl to vlo
* The clamp goes through the buffer because vlo comes from a high-impedance divider,
* which the 3 pF loop capacitor would pull far off.
xclampn copy ctl_reset vctl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; about 1 kohm
xclampp copy rstb vctl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; helps xclampn near the top of the window

* wire loads
cw_out out vss 2f   ; about 20 um between mirrors and switches
cw_copy copy vss 2f   ; about 20 um to the buffer
cw_bufin bufin vss 2f   ; about 20 um from the input switches

.ends
