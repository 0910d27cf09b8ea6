* Transmit clock driver

.subckt tx_drv in out vdd vss
* first inverter
xn_first middle in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; light load on the converter output
xp_first middle in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; twice the nfet for a centred threshold

* output inverter
xn_out out middle vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; fanout of three from the first stage
xp_out out middle vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; twice the nfet for equal edges

* wire loads
cw_middle middle vss 1f                                ; short local hop
cw_out out vss 15f                                     ; about 100 um of route to four flop clock pins
.ends
