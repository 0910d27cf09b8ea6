# Mixer current sources near triode at ss

## Cause

The first mixer had one pair of 4/0.15 um devices for each mux, and the weight was set by the tail current of each pair. At codes where one mux carries no weight, its partner's pair carries all 0.8 mA. A scratch operating-point run of the interpolator alone at ss (1.71 V, 125 C), with every tap held at its crossing level, put the drains of the unit current sources at 0.28 V at code 0. A tail needs about 0.35 V.

## Fix

Wider mixer pairs (6 um) and weight switches (4 um) raised the unit drains to 0.38 V in the same run. The mixer was later rebuilt from eight unit slices (see "Mixed phase followed the stronger input"), where no pair carries more than one unit. Its narrow 1 um pairs need more gate voltage, and with 2 um switches the same check put the unit drains at 0.33 V at ss. Switches of 4 um bring them to 0.37 V at ss, 0.52 V at tt and 0.68 V at ff.
