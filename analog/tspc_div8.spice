* TSPC divide-by-8

.subckt tspc_div8 clk rst_n clk_logic vdd vss

* reset inverter
xrp rst rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; minimum, reset is static
xrn rst rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum

* first stage, half rate
* Each stage is the TSPC divide-by-2 of "Flipflop Topologies" in High-Speed CMOS Circuit Techniques for Broadband Communications, with its output fed back to its data input.
* While rst_n is low each stage holds its output low and opens its output pull-up, so the later stages see no clock. Release is asynchronous: the first rising edge of clk_logic follows the first rising clk edge after the release, or the release itself if clk is high then.
xh1 half_pull half vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; data pull-up, wide enough to toggle at 3 GHz at ss
xh2 half_data clk half_pull vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; clocked pull-up in series with xh1, same size
xh3 half_data half vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; data pull-down, half of the series pull-up
xh4 half_pre clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; precharge while the clock is low
xh5 half_pre half_data half_eval vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; evaluate, stacked with xh6
xh6 half_eval clk vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; clocked foot of the evaluate stack
xh7 half_hold half_pre vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; output pull-up, wide for the stack with xh8
xh8 half rst half_hold vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; reset opens the pull-up, same size as xh7
xh9 half clk half_stack vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; clocked output pull-down
xh10 half_stack half_pre vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; output pull-down, stacked with xh9
xh11 half rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; reset pull-down, minimum, only holds the output

* second stage, quarter rate
xq1 quarter_pull quarter vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, runs at a half or a quarter of the input rate
xq2 quarter_data half quarter_pull vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xq3 quarter_data quarter vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xq4 quarter_pre half vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xq5 quarter_pre quarter_data quarter_eval vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xq6 quarter_eval half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xq7 quarter_hold quarter_pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; twice minimum for the stack with the reset device
xq8 quarter rst quarter_hold vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; as the output pull-up
xq9 quarter half quarter_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xq10 quarter_stack quarter_pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xq11 quarter rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum

* third stage, eighth rate
xe1 eighth_pull eighth vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, runs at a half or a quarter of the input rate
xe2 eighth_data quarter eighth_pull vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xe3 eighth_data eighth vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xe4 eighth_pre quarter vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xe5 eighth_pre eighth_data eighth_eval vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xe6 eighth_eval quarter vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xe7 eighth_hold eighth_pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; twice minimum for the stack with the reset device
xe8 eighth rst eighth_hold vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; as the output pull-up
xe9 eighth quarter eighth_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xe10 eighth_stack eighth_pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xe11 eighth rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum

* output buffer
xo1p eighth_b eighth vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; small load on the last stage
xo1n eighth_b eighth vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xo2p clk_logic eighth_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; drives the logic clock tree and the window monitor
xo2n clk_logic eighth_b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 2 to 1

* wire loads
cw_clk clk vss 2f               ; clock input across the first stage
cw_half half vss 2f             ; first output to the second stage and back to its own data input
cw_clk_logic clk_logic vss 2f   ; output to the cell edge
.ends
