# loop: correction per cycle spreads beyond 0.05 to 0.25 at the crossings

## Cause

The correction per cycle is the pump's step per ps of error, Kpd, times the line's gain at the lock point, Kdl. Kdl was mapped on the line block (bands 0 to 7, eight control levels across the window, 600, 700 and 800 MHz) at every corner and crossing, and Kpd was taken from the pump bench. At a fixed lock frequency Kdl follows 1 / (Vov + 1 / (beta R)) of the PMOS loads, so it rises towards `vhi` and rises steeply where the PMOS threshold is high, at -40 C and at the slow corner. Over the lock points that 600 to 800 MHz can reach, Kdl ran from 325 ps/V (ff, 125 C, 1.71 V, 800 MHz, `vlo`) to 1499 ps/V (ss, -40 C, 1.71 V, 600 MHz, mid-window), a spread of 4.6 to 1 from the line alone.

| Corner | Kdl at 800 MHz (ps/V) | Kdl at 600 MHz (ps/V) | Kpd at 800 / 600 MHz (mV a cycle per ps) | a at 800 MHz | a at 600 MHz |
|---|---|---|---|---|---|
| tt | 427 to 776 | 746 to 1116 | 0.079 / 0.089 | 0.034 to 0.061 | 0.066 to 0.099 |
| ss | 439 to 539 | 546 to 903 | 0.065 / 0.081 | 0.028 to 0.035 | 0.044 to 0.074 |
| ff | 687 to 924 | 1242 to 1276 | 0.061 / 0.064 | 0.042 to 0.056 | 0.079 to 0.082 |
| ss, -40 C, 1.71 V | 702 to 1062 | 944 to 1499 | 0.098 at 800 | 0.069 to 0.104 | |
| ff, 125 C, 1.71 V | 325 to 431 | 571 to 655 | | | |

The pumping time from the inverter chain is longer where the line is hot and slow (589 ps at ss against 447 ps at tt and 322 ps at ff), which takes back part of the spread, but the sampler's gain and the transconductance rise at -40 C together with Kdl. The open-loop correction therefore spans about 6 to 1 over the corners and crossings, against the 5 to 1 that 0.05 to 0.25 allows, and no single pump gain fits both ends. The present gain keeps the top end under 0.25, so the bandwidth stays well under 40 MHz, and leaves ss and ff at 800 MHz below 0.05, where the loop settles more slowly.

## Fix

Not fixed. A pump whose transconductance follows the line's effective overdrive, for example through a replica of the stage load with its gate at `vctl` in the pump's degeneration or tail, would cancel most of the window and temperature terms and leave about 2.5 to 1 from frequency and PMOS mobility. That needs a level shift in front of a p-input transconductor, which has not been designed yet.
