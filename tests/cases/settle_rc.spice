Settling of known waveforms

* hold settles to 1 V with 100 ns and avgp to 1.2 V with 60 ns. avgn swings by
* 50 mV about 1.3 V once a reference cycle, at its peak on each cycle's end.
.param c_hold_0=0.5 c_avgp_0=1.55 c_avgn_0=1.3 c_avg_midp_0=1.4 c_avg_midn_0=1.4
.subckt cell ground
vhold fhold ground 1.0
rhold fhold hold 100k
chold hold ground 1p
vavgp favgp ground 1.2
ravgp favgp avgp 60k
cavgp avgp ground 1p
vavgn favgn ground sin(1.3 0.05 800e6 0 0 90)
ravgn favgn avgn 1
cavgn avgn ground 1f
vmid fmid ground 1.4
rmidp fmid avg_midp 1k
cmidp avg_midp ground 1f
rmidn fmid avg_midn 1k
cmidn avg_midn ground 1f
.ends
xa 0 cell
.ic v(xa.hold)={c_hold_0} v(xa.avgp)={c_avgp_0} v(xa.avgn)={c_avgn_0} v(xa.avg_midp)={c_avg_midp_0} v(xa.avg_midn)={c_avg_midn_0}

.control
.endc

.end
