* CML to CMOS converter

.subckt c2c inp inn out vbn vdd vss

* input pair
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; one reference device, 50 uA
xinp da inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; small gate, the tap buffer's load
xinn db inn tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches xinp

* diode loads
* The pair's drain margin is the common mode's drop below vdd plus the pair's threshold less the
* load's gate drop. At 1 um the loads left the pair in triode at -40 C (-24 mV at ss, 1.71 V).
xloada da da vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; wide enough for about 60 mV of pair margin at the crossing at ss, -40 C, short for a fast mirror pole
xloadb db db vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matches xloada

* output mirrors, gain of two
xsrcb mid da vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; two units of xloada, 100 uA pull-up
xsrca sa db vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matches xsrcb
xdiode sa sa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             ; small gate keeps the second mirror as fast as the first
xsink mid sa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              ; 1:1 with xdiode, 100 uA pull-down equals the pull-up

* output inverters
xmidn mid2 mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   ; small, so mid slews fast
xmidp mid2 mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58     ; threshold set above mid-rail to trim the duty cycle to 50%
xoutn out mid2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58      ; drives about 40 fF of clock load
xoutp out mid2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.9 l=0.15 ad=2.0 as=2.0 pd=14.38 ps=14.38    ; 2.3 times xoutn

.ends
