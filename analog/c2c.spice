* CML to CMOS converter

.subckt c2c inp inn out vbn vdd vss

* input pair
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; one reference device, 50 uA
xinp da inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; narrow for a high gate voltage, so the tail sits low and the pair keeps its drain margin at 1.6 V common mode
xinn db inn tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches xinp

* diode loads
xloada da da vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; short channel and small gate for a fast mirror pole
xloadb db db vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches xloada

* output mirrors, gain of two
xsrcb mid da vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; two units of xloada, 100 uA pull-up
xsrca sa db vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; matches xsrcb
xdiode sa sa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             ; small gate keeps the second mirror as fast as the first
xsink mid sa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              ; 1:1 with xdiode, 100 uA pull-down equals the pull-up

* output inverters
xmidn mid2 mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   ; small, so mid slews fast
xmidp mid2 mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58     ; threshold set above mid-rail to trim the duty cycle to 50%
xoutn out mid2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58      ; drives about 40 fF of clock load
xoutp out mid2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.9 l=0.15 ad=2.0 as=2.0 pd=14.38 ps=14.38    ; 2.3 times xoutn

.ends
