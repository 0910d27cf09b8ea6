* Control voltage window monitor

.subckt vctl_mon vctl vlo vhi clk at_lo at_hi vdd vss

* preamplifier bias from a resistor
xbiasp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58   ; wide low-threshold diode in weak inversion, so the resistor sets the current and the copies keep a small Vdsat
xbiasr pbias vss vss sky130_fd_pr__res_high_po w=0.35 l=160   ; about 160 kohm, 8 uA at tt

* complementary clock
xclkbn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; minimum
xclkbp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 2.4 times xclkbn

* low edge, the vctl side wins at or below vlo
xptlo ptlo pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58   ; copies xbiasp, about 8 uA
xpalo palo vctl ptlo vdd sky130_fd_pr__pfet_01v8_lvt w=31.2 l=0.5 ad=9.048 as=9.048 pd=62.98 ps=62.98   ; 30% wider than xpblo, so the vctl side wins up to about 12 mV above vlo
xpblo pblo vlo ptlo vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58   ; wide, so its source-gate voltage stays near the threshold and the edge sees only the gate, not the latch kickback
xplalo palo palo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; diode load, low impedance against the latch kickback and low enough to keep the pair saturated
xplblo pblo pblo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches xplalo
xtaillo tlo clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; clocked tail, on while clk is high
xinalo alo palo tlo vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; latch input at the preamplifier level
xinblo blo pblo tlo vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matches xinalo
xlpalo oalo oblo alo vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; cross-coupled pair
xlpblo oblo oalo blo vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches xlpalo
xlnalo oalo oblo vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; cross-coupled pair
xlnblo oblo oalo vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xlnalo
xrsalo oalo clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; resets the outputs low while clk is low
xrsblo oblo clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; matches xrsalo
xrsclo alo clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; clears the input drains, so no decision is remembered
xrsdlo blo clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; matches xrsclo

* low edge flag
xq1lo at_lo oalo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; NOR latch holds the flag between clocks
xq2lo at_lo at_lob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; minimum
xq3lo qmlo oalo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; two in series, twice the inverter width
xq4lo at_lo at_lob qmlo vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matches xq3lo
xqb1lo at_lob oblo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; matches xq1lo
xqb2lo at_lob at_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; matches xq2lo
xqb3lo qbmlo oblo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matches xq3lo
xqb4lo at_lob at_lo qbmlo vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matches xq3lo

* high edge, the vhi side wins at or above vhi
xpthi pthi pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58   ; matches xptlo
xpahi pahi vctl pthi vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58   ; matches xpblo
xpbhi pbhi vhi pthi vdd sky130_fd_pr__pfet_01v8_lvt w=31.2 l=0.5 ad=9.048 as=9.048 pd=62.98 ps=62.98   ; 30% wider than xpahi, so the vhi side wins down to about 12 mV below vhi
xplahi pahi pahi vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches xplalo
xplbhi pbhi pbhi vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches xplahi
xtailhi thi clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matches xtaillo
xinahi ahi pahi thi vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matches xinalo
xinbhi bhi pbhi thi vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matches xinahi
xlpahi oahi obhi ahi vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches xlpalo
xlpbhi obhi oahi bhi vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches xlpahi
xlnahi oahi obhi vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xlnalo
xlnbhi obhi oahi vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; matches xlnahi
xrsahi oahi clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; matches xrsalo
xrsbhi obhi clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; matches xrsahi
xrschi ahi clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; matches xrsclo
xrsdhi bhi clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; matches xrschi

* high edge flag
xq1hi at_hi obhi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; matches xq1lo
xq2hi at_hi at_hib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; matches xq2lo
xq3hi qmhi obhi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matches xq3lo
xq4hi at_hi at_hib qmhi vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matches xq3hi
xqb1hi at_hib oahi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; matches xq1hi
xqb2hi at_hib at_hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; matches xq2hi
xqb3hi qbmhi oahi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matches xq3hi
xqb4hi at_hib at_hi qbmhi vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matches xq3hi

* wire loads
cw_clkb clkb vss 3f   ; about 30 um to both comparators

.ends
