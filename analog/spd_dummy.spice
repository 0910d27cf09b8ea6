* Sampler input dummy

.subckt spd_dummy inp inn vss

* gate loads
* MOS capacitors in inversion load a tap buffer as the sampler's 12/0.5 um input pair does, within
* 2.5 ps of its delay from tt to the crossings, and draw no current.
xcapp vss inp vss vss sky130_fd_pr__nfet_01v8 w=7.7 l=0.5 ad=2.23 as=2.23 pd=19.98 ps=19.98   ; 1.28 times the width of a 6/0.5 um trial, which gave 0.76 to 0.80 of the pair's load over the seven corners
xcapn vss inn vss vss sky130_fd_pr__nfet_01v8 w=7.7 l=0.5 ad=2.23 as=2.23 pd=19.98 ps=19.98   ; matches xcapp
.ends
