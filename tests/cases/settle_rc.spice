Settling extrapolation on known exponentials

* hold settles to 1 V with 100 ns and avgp to 1.2 V with 60 ns, and avgn rises and
* falls.
.param c_hold_0=0.5 c_avgp_0=1.55 c_avgn_0=1.3
.subckt cell ground
vhold fhold ground 1.0
rhold fhold hold 100k
chold hold ground 1p
vavgp favgp ground 1.2
ravgp favgp avgp 60k
cavgp avgp ground 1p
vavgn favgn ground pwl(0 1.3 60n 1.4 81n 1.3)
ravgn favgn avgn 1
cavgn avgn ground 1f
.ends
xa 0 cell
.ic v(xa.hold)={c_hold_0} v(xa.avgp)={c_avgp_0} v(xa.avgn)={c_avgn_0}

.control
.endc

.end
