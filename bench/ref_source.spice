* Differential clock source for benches

* CML-like driver: levels vdd and vdd-swing, 10-90 edges of the given time, 500 ohm source resistance
* outp - outn rises at delay and stays high for duty of the period
.subckt ref_source outp outn vdd fin=800e6 swing=0.4 edge=60p duty=0.5 delay=0
vp vdd rawp pulse({swing} 0 {delay} {edge/0.8} {edge/0.8} {duty/fin-edge/0.8} {1/fin})
vn vdd rawn pulse(0 {swing} {delay} {edge/0.8} {edge/0.8} {duty/fin-edge/0.8} {1/fin})
rp rawp outp 500
rn rawn outn 500
.ends
