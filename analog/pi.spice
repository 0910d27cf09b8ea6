* Phase interpolator

.subckt pi tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n
+ sel_even0 sel_even1 sel_odd0 sel_odd1
+ weight0 weight1 weight2 weight3 weight4 weight5 weight6 weight7
+ outp outn vbn vdd vss

* select inverters
xn_not_even0 not_even0 sel_even0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, the selects are static
xp_not_even0 not_even0 sel_even0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; twice the nfet
xn_not_even1 not_even1 sel_even1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, the selects are static
xp_not_even1 not_even1 sel_even1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; twice the nfet
xn_not_odd0 not_odd0 sel_odd0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, the selects are static
xp_not_odd0 not_odd0 sel_odd0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; twice the nfet
xn_not_odd1 not_odd1 sel_odd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, the selects are static
xp_not_odd1 not_odd1 sel_odd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; twice the nfet

* phase 4, tap 4 straight
xn_pass4_a pass4 sel_even0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xn_pass4_b pass4 not_even1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xp_pass4_a pass4_stack sel_even0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; four times the nfet for the series pair
xp_pass4_b pass4 not_even1 pass4_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; matches

* phase 0, tap 4 crossed
xn_swap4_a swap4 sel_even0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xn_swap4_b swap4 sel_even1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xp_swap4_a swap4_stack sel_even0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; four times the nfet for the series pair
xp_swap4_b swap4 sel_even1 swap4_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; matches

* phase 2, tap 2 straight
xn_pass2_a pass2 not_even0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xn_pass2_b pass2 sel_even1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xp_pass2_a pass2_stack not_even0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; four times the nfet for the series pair
xp_pass2_b pass2 sel_even1 pass2_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; matches

* phase 6, tap 2 crossed
xn_swap2_a swap2 not_even0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xn_swap2_b swap2 not_even1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xp_swap2_a swap2_stack not_even0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; four times the nfet for the series pair
xp_swap2_b swap2 not_even1 swap2_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; matches

* phase 1, tap 1 straight
xn_pass1_a pass1 sel_odd0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xn_pass1_b pass1 sel_odd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xp_pass1_a pass1_stack sel_odd0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; four times the nfet for the series pair
xp_pass1_b pass1 sel_odd1 pass1_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; matches

* phase 5, tap 1 crossed
xn_swap1_a swap1 sel_odd0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xn_swap1_b swap1 not_odd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xp_swap1_a swap1_stack sel_odd0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; four times the nfet for the series pair
xp_swap1_b swap1 not_odd1 swap1_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; matches

* phase 3, tap 3 straight
xn_pass3_a pass3 not_odd0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xn_pass3_b pass3 sel_odd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xp_pass3_a pass3_stack not_odd0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; four times the nfet for the series pair
xp_pass3_b pass3 sel_odd1 pass3_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; matches

* phase 7, tap 3 crossed
xn_swap3_a swap3 not_odd0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xn_swap3_b swap3 not_odd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xp_swap3_a swap3_stack not_odd0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; four times the nfet for the series pair
xp_swap3_b swap3 not_odd1 swap3_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; matches

* dump enables of taps 4 and 1
xn_dump4 dump4 not_even0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xp_dump4 dump4 not_even0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; twice the nfet
xn_dump1 dump1 not_odd0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xp_dump1 dump1 not_odd0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; twice the nfet

* weight inverters
xn_not_weight0 not_weight0 weight0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, the weights are static
xp_not_weight0 not_weight0 weight0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; twice the nfet
xn_not_weight1 not_weight1 weight1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, the weights are static
xp_not_weight1 not_weight1 weight1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; twice the nfet
xn_not_weight2 not_weight2 weight2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, the weights are static
xp_not_weight2 not_weight2 weight2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; twice the nfet
xn_not_weight3 not_weight3 weight3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, the weights are static
xp_not_weight3 not_weight3 weight3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; twice the nfet
xn_not_weight4 not_weight4 weight4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, the weights are static
xp_not_weight4 not_weight4 weight4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; twice the nfet
xn_not_weight5 not_weight5 weight5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, the weights are static
xp_not_weight5 not_weight5 weight5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; twice the nfet
xn_not_weight6 not_weight6 weight6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, the weights are static
xp_not_weight6 not_weight6 weight6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; twice the nfet
xn_not_weight7 not_weight7 weight7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, the weights are static
xp_not_weight7 not_weight7 weight7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; twice the nfet

* Every tap pair runs all the time, and its cascodes send the current to a
* mux output or to vdd. A tap then loads the line the same whether it is
* selected or not. Tap 0 carries a dummy pair to be loaded like the others.
* tap 0 pair, dummy
xtail0 tail0 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 100 uA, two reference widths
xpair0_p drain0_p tap0_p tail0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; gate of two 2/0.15 um pairs, the tap load the line expects
xpair0_n drain0_n tap0_n tail0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches
xpass0_p vdd vss drain0_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; always off, loads the drain like a routing cascode
xswap0_p vdd vss drain0_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches
xdump0_p vdd vdd drain0_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; always on, like an idle tap
xpass0_n vdd vss drain0_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; always off, loads the drain like a routing cascode
xswap0_n vdd vss drain0_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches
xdump0_n vdd vdd drain0_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; always on, like an idle tap

* tap 1 pair
xtail1 tail1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 100 uA, two reference widths
xpair1_p drain1_p tap1_p tail1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; gate of two 2/0.15 um pairs, the tap load the line expects
xpair1_n drain1_n tap1_n tail1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches
xpass1_p odd_n pass1 drain1_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; lvt and wide, so the pair drain sits high enough
xpass1_n odd_p pass1 drain1_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches
xswap1_p odd_p swap1 drain1_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches
xswap1_n odd_n swap1 drain1_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches
xdump1_p vdd dump1 drain1_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches
xdump1_n vdd dump1 drain1_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches

* tap 2 pair
xtail2 tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 100 uA, two reference widths
xpair2_p drain2_p tap2_p tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; gate of two 2/0.15 um pairs, the tap load the line expects
xpair2_n drain2_n tap2_n tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches
xpass2_p even_n pass2 drain2_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; lvt and wide, so the pair drain sits high enough
xpass2_n even_p pass2 drain2_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches
xswap2_p even_p swap2 drain2_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches
xswap2_n even_n swap2 drain2_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches
xdump2_p vdd not_even0 drain2_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches
xdump2_n vdd not_even0 drain2_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches

* tap 3 pair
xtail3 tail3 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 100 uA, two reference widths
xpair3_p drain3_p tap3_p tail3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; gate of two 2/0.15 um pairs, the tap load the line expects
xpair3_n drain3_n tap3_n tail3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches
xpass3_p odd_n pass3 drain3_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; lvt and wide, so the pair drain sits high enough
xpass3_n odd_p pass3 drain3_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches
xswap3_p odd_p swap3 drain3_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches
xswap3_n odd_n swap3 drain3_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches
xdump3_p vdd not_odd0 drain3_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches
xdump3_n vdd not_odd0 drain3_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches

* tap 4 pair
xtail4 tail4 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 100 uA, two reference widths
xpair4_p drain4_p tap4_p tail4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; gate of two 2/0.15 um pairs, the tap load the line expects
xpair4_n drain4_n tap4_n tail4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches
xpass4_p even_n pass4 drain4_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; lvt and wide, so the pair drain sits high enough
xpass4_n even_p pass4 drain4_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches
xswap4_p even_p swap4 drain4_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches
xswap4_n even_n swap4 drain4_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches
xdump4_p vdd dump4 drain4_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches
xdump4_n vdd dump4 drain4_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches

* mux loads
xr_even_p vdd even_p vss sky130_fd_pr__res_high_po w=0.35 l=3.3   ; about 4 kohm, 0.4 V at 100 uA
xr_even_n vdd even_n vss sky130_fd_pr__res_high_po w=0.35 l=3.3   ; about 4 kohm, 0.4 V at 100 uA
xr_odd_p vdd odd_p vss sky130_fd_pr__res_high_po w=0.35 l=3.3   ; about 4 kohm, 0.4 V at 100 uA
xr_odd_n vdd odd_n vss sky130_fd_pr__res_high_po w=0.35 l=3.3   ; about 4 kohm, 0.4 V at 100 uA

* Slow the mux edges to well over the phase spacing. With faster edges
* the mixed phase follows the stronger input and the INL turns S-shaped.
xc_even_p even_p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5   ; about 53 fF
xc_even_n even_n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5   ; about 53 fF
xc_odd_p odd_p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5   ; about 53 fF
xc_odd_n odd_n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5   ; about 53 fF

* Each weight slice steers one unit to its own even or odd pair. No pair
* ever carries more than one unit, so both inputs mix through the same curve.
* slice 0
xunit0 unit0 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 100 uA, two reference widths
xsteer_odd0 odd_tail0 weight0 unit0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; wide, so its drop leaves the unit saturated
xsteer_even0 even_tail0 not_weight0 unit0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches
xmix_even0_p outn even_p even_tail0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; low threshold, so the unit keeps its margin at the highest vbn, and narrow for a linear range wider than the mux swing
xmix_even0_n outp even_n even_tail0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches
xmix_odd0_p outn odd_p odd_tail0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches
xmix_odd0_n outp odd_n odd_tail0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches

* slice 1
xunit1 unit1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 100 uA, two reference widths
xsteer_odd1 odd_tail1 weight1 unit1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; wide, so its drop leaves the unit saturated
xsteer_even1 even_tail1 not_weight1 unit1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches
xmix_even1_p outn even_p even_tail1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; low threshold, so the unit keeps its margin at the highest vbn, and narrow for a linear range wider than the mux swing
xmix_even1_n outp even_n even_tail1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches
xmix_odd1_p outn odd_p odd_tail1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches
xmix_odd1_n outp odd_n odd_tail1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches

* slice 2
xunit2 unit2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 100 uA, two reference widths
xsteer_odd2 odd_tail2 weight2 unit2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; wide, so its drop leaves the unit saturated
xsteer_even2 even_tail2 not_weight2 unit2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches
xmix_even2_p outn even_p even_tail2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; low threshold, so the unit keeps its margin at the highest vbn, and narrow for a linear range wider than the mux swing
xmix_even2_n outp even_n even_tail2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches
xmix_odd2_p outn odd_p odd_tail2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches
xmix_odd2_n outp odd_n odd_tail2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches

* slice 3
xunit3 unit3 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 100 uA, two reference widths
xsteer_odd3 odd_tail3 weight3 unit3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; wide, so its drop leaves the unit saturated
xsteer_even3 even_tail3 not_weight3 unit3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches
xmix_even3_p outn even_p even_tail3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; low threshold, so the unit keeps its margin at the highest vbn, and narrow for a linear range wider than the mux swing
xmix_even3_n outp even_n even_tail3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches
xmix_odd3_p outn odd_p odd_tail3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches
xmix_odd3_n outp odd_n odd_tail3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches

* slice 4
xunit4 unit4 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 100 uA, two reference widths
xsteer_odd4 odd_tail4 weight4 unit4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; wide, so its drop leaves the unit saturated
xsteer_even4 even_tail4 not_weight4 unit4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches
xmix_even4_p outn even_p even_tail4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; low threshold, so the unit keeps its margin at the highest vbn, and narrow for a linear range wider than the mux swing
xmix_even4_n outp even_n even_tail4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches
xmix_odd4_p outn odd_p odd_tail4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches
xmix_odd4_n outp odd_n odd_tail4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches

* slice 5
xunit5 unit5 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 100 uA, two reference widths
xsteer_odd5 odd_tail5 weight5 unit5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; wide, so its drop leaves the unit saturated
xsteer_even5 even_tail5 not_weight5 unit5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches
xmix_even5_p outn even_p even_tail5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; low threshold, so the unit keeps its margin at the highest vbn, and narrow for a linear range wider than the mux swing
xmix_even5_n outp even_n even_tail5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches
xmix_odd5_p outn odd_p odd_tail5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches
xmix_odd5_n outp odd_n odd_tail5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches

* slice 6
xunit6 unit6 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 100 uA, two reference widths
xsteer_odd6 odd_tail6 weight6 unit6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; wide, so its drop leaves the unit saturated
xsteer_even6 even_tail6 not_weight6 unit6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches
xmix_even6_p outn even_p even_tail6 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; low threshold, so the unit keeps its margin at the highest vbn, and narrow for a linear range wider than the mux swing
xmix_even6_n outp even_n even_tail6 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches
xmix_odd6_p outn odd_p odd_tail6 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches
xmix_odd6_n outp odd_n odd_tail6 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches

* slice 7
xunit7 unit7 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 100 uA, two reference widths
xsteer_odd7 odd_tail7 weight7 unit7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; wide, so its drop leaves the unit saturated
xsteer_even7 even_tail7 not_weight7 unit7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches
xmix_even7_p outn even_p even_tail7 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; low threshold, so the unit keeps its margin at the highest vbn, and narrow for a linear range wider than the mux swing
xmix_even7_n outp even_n even_tail7 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches
xmix_odd7_p outn odd_p odd_tail7 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches
xmix_odd7_n outp odd_n odd_tail7 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches

* output loads
xr_outp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=1   ; about 500 ohm, 0.4 V at 0.8 mA
xr_outn vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=1   ; about 500 ohm, 0.4 V at 0.8 mA

* wire loads
cw_even_p even_p vss 4f   ; mux bus across the tap pairs and slices
cw_even_n even_n vss 4f   ; matches
cw_odd_p odd_p vss 4f   ; matches
cw_odd_n odd_n vss 4f   ; matches
cw_outp outp vss 5f   ; route to the converter
cw_outn outn vss 5f   ; matches
.ends
