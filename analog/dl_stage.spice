* Delay line stage

.subckt dl_stage inp inn outp outn vctl band0 band1 band2 vbn vdd vss

* switch pair
xinp outn inp tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58   ; near weak inversion for gm, gain about 1.9 at the fast end of the window
xinn outp inn tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58   ; matches xinp

* tail
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=14 m=14 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 14 reference devices, 0.7 mA

* loads
xrp vdd outp vdd sky130_fd_pr__res_high_po w=1.41 l=8   ; about 2.1 kohm, sets the slow end of each band
xrn vdd outn vdd sky130_fd_pr__res_high_po w=1.41 l=8   ; matches xrp
xpp outp vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58   ; triode over most of the window, tunes a band by at least 1.55 to 1 at tt, ss and ff
xpn outn vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58   ; matches xpp

* swing clamps
* Each clamp starts to conduct once its output falls about a body-biased threshold below vdd. It holds the swing at the slow end of the window inside the switch pair's drain headroom where the pfet load is nearly off (slow and cold), and its threshold falls with temperature as that headroom does.
xclp vdd vdd outp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   ; at 1.71 V the swing stays below about 0.83 V at ss and -40 C and 0.58 V at ff and 125 C
xcln vdd vdd outn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   ; matches xclp

* fixed load
xcp outp vss sky130_fd_pr__cap_mim_m3_1 w=4.22 l=4.22   ; about 38 fF, with the parasitics sets band 0
xcn outn vss sky130_fd_pr__cap_mim_m3_1 w=4.22 l=4.22   ; matches xcp

* band bank
* A plate that is switched off is tied to its own output through a small pfet. Left floating, it is pumped through the switch junction and settles over many cycles, differently on the two sides, which skews the phases.

* band bit 0
xc0p outp sp0 sky130_fd_pr__cap_mim_m3_1 w=4.78 l=4.78   ; about 48 fF, one band step at the fast end
xs0p sp0 band0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; about 200 ohm, 10 ps with its capacitor
xu0p sp0 band0 outp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; tens of kohm, small gate so it adds no load
xc0n outn sn0 sky130_fd_pr__cap_mim_m3_1 w=4.78 l=4.78   ; matches xc0p
xs0n sn0 band0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches xs0p
xu0n sn0 band0 outn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; matches xu0p

* band bit 1
xc1p outp sp1 sky130_fd_pr__cap_mim_m3_1 w=6.69 l=6.69   ; about 93 fF, twice bit 0
xs1p sp1 band1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; twice xs0p, same time constant
xu1p sp1 band1 outp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; as xu0p
xc1n outn sn1 sky130_fd_pr__cap_mim_m3_1 w=6.69 l=6.69   ; matches xc1p
xs1n sn1 band1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; matches xs1p
xu1n sn1 band1 outn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; as xu0p

* band bit 2
xc2p outp sp2 sky130_fd_pr__cap_mim_m3_1 w=9.92 l=9.92   ; about 202 fF, a little over four times bit 0 to even the steps
xs2p sp2 band2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; four times xs0p
xu2p sp2 band2 outp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; as xu0p
xc2n outn sn2 sky130_fd_pr__cap_mim_m3_1 w=9.92 l=9.92   ; matches xc2p
xs2n sn2 band2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; matches xs2p
xu2n sn2 band2 outn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; as xu0p
.ends
