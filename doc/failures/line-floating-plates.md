# Floating band capacitor plates skewed the phases

## Cause

In the first `dl_stage` the bottom plate of a switched-off band capacitor was left floating on the drain of its off switch. The operating point starts with one output high and the other low, so the two plates of a pair start with different charge. Once the line switches, the plate on one side is pumped below ground through the switch junction while the other is not, and the two sides settle over many tens of cycles. The line bench at tt (band 1 trimmed to 625 ps at 800 MHz, stand-in tap loads) showed a spacing error of 4.0 ps, with the spacing after the inverted tap 4 at 153.3 ps and the one after tap 4 at 160.2 ps. A scratch deck run for 20 cycles showed one plate swinging down to -0.45 V and its partner to +0.18 V.

A weak pfet from each plate to vdd was tried first. It made the skew worse (25 ps in the same bench) because the plates then start at vdd on both sides while the outputs do not, and the high side is clamped through the pfet drain junction.

## Fix

Each switched-off plate is tied to its own output through a small pfet (0.42/0.5 um) whose gate is the band bit, so the capacitor carries no charge while its bit is low and both sides start equal. The pfet is off while the bit is high. The same bench then gave a spacing error of 0.73 ps. A first version of the tie with L = 4 um slowed band 0 by 10 % through its own gate capacitance, so the short device is used.
