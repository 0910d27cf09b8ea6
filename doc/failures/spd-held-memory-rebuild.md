# spd: held values carried into the next cycle again after the matched rebuild

## Cause

The matched sampler drove its held nodes from a 3.4 kohm second stage through 4 um switches onto 28 fF MIM capacitors and the pump's input gates. At the start of each track phase the held nodes still carry the last sample, and they share that charge with the second stage's output. With about 70 fF on the held node the second stage recovers with a time constant near 300 ps, so part of the last sample is still on the node at the next sampling edge.

A scratch step test showed it at ss, -40 C, 1.71 V with high resistors and capacitors. The deck is the sampler bench's (tap buffers, reference converter with its loads, sampler and pump, `vctl` held), with tap 4 moved from -60 ps to +5 ps of error between two cycles at 800 MHz. At commit ad3f775 the feedback path's tracked value, read 20 ps before the sampling edge, covered 76% of its step in the first cycle after the step and 93% in the second. The held difference read a quarter period after the edge covered 67% and 88%. With the pump replaced by fixed 30 fF capacitors the held difference still covered only 76% in the first cycle, so the memory sits in the sampler. The same deck without the switches showed no memory in the second stage's delay.

## Fix, not yet merged

The second stage now drives the held nodes from 1.7 kohm at about 200 uA, and the held node carries a 16 fF gate capacitor behind a 6 um switch (see the note on the hold delay at the slow corner for the other sizes). In the same step test at commit a146b98 the tracked value covers 95% of its step in the first cycle and all of it in the second. The held difference with fixed capacitors in place of the pump covers 96% and 100%.

With the pump connected the held difference covers 86% in the first cycle and 98% in the second. The rest comes from the reference path's held value, which moves by about 8 mV during the pumping time in the cycle after the feedback path's step and recovers over two cycles, although nothing at its input changed. That coupling is in the pump and was not changed here.

This rebuild is not in this release, for the reason given in the note on the hold delay at the slow corner.
