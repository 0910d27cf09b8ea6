* Converter input dummy

.subckt c2c_dummy inp inn vss

* gate loads
xcapp vss inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; as the converter's input device, within 0.3 ps of its load
xcapn vss inn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches xcapp
.ends
