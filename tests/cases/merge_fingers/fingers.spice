* two stages' worth of fingers, extracted
.subckt cell a b c vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=2 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0.4 ps=2 w=2 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=4 l=0.15
X3 c g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=6 l=0.35
X4 a c sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X5 c g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=6 l=0.35
Cw0 a b 1e-15
.ends cell
