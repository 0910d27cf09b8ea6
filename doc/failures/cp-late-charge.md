# cp: most of each cycle's charge reaches the line a cycle late

## Cause

The edge that the sampler compares at the next reference edge enters the line half a period after the present one and crosses it in the following half period. Charge that the pump delivers after that edge has entered the line acts only partly on the next sample and partly on the one after. Three things put most of the charge there:

- The pumping time starts 0.11 of a period after the sampling edge at tt and 800 MHz and ends at 0.46 of a period, and at ss, -40 C, 1.71 V it runs from 0.15 to 0.585 of a period.
- The sink current passes a second mirror (`y` to `mp` to `nd`), so it follows the source current by about 0.2 of a period, and the net current at the output swings by 16 to 47 uA peak to peak within each cycle even with the loop at rest.
- Between pumping times only the keep-alive currents pull `x` and `y` back together, so their difference at the next pumping time is still 0.44 of its value at the end of the last (tt, 800 MHz).

A scratch step test of the sampler and pump (forced `vctl` at the loop's lock point, tap 4 stepped between -10 and +10 ps, circuits of commit ad3f775) integrated the output current up to the times at which the next sampled edge passes each stage. The share of a step in the settled charge that acts on the next sample, then on the one after, and so on, was 0.14, 0.55, 0.21 and 0.07 at tt and 800 MHz, 0.12, 0.50, 0.23 and 0.09 at ss, -40 C, 1.71 V, high RC and 800 MHz, and 0.43, 0.49, 0.06 and 0.01 at ff and 600 MHz. The loop is therefore of second order. Fits of the closed loops' settling (`make crossings` at commit 4bdd9da, loop bench at tt at commit 6da0969) give two real poles of 0.82 and 0.76 at tt and 800 MHz and a complex pair of 0.76 ± 0.19j at ss, -40 C, 1.71 V, where the loop overshoots by 2.1%. The pump bench's step test shows the same: after the error moves from -40 to +10 ps the pump's step in the first cycle after the change is 34.2% of the way to its new value at tt and 20.5% at ss (`signoff sim` of a scratch configuration with the circuits of commit ad3f775, bench `pump`).

The sampler adds a smaller share of its own. After a step, its held difference reaches 85% of the new value in the first cycle at tt and 72% at ss, -40 C, 1.71 V, because the second delay stage in front of the hold switches still carries the previous sample.

## Attempts

Each was a scratch copy of the pump with paired like sides (see the note on the pump's pair balance) and the first degeneration of about 0.6 kohm, run through the same step test. The first number is the share that acts on the next sample, then the settled correction.

| Change | tt, 800 MHz | ss, -40 C, 1.71 V, 800 MHz | ff, 600 MHz | ff, 125 C, 1.71 V, 800 MHz |
|---|---|---|---|---|
| none | 0.18, 0.159 | 0.26, 0.181 | 0.42, 0.255 | 0.11, 0.069 |
| `x` and `y` shorted while the pump is off | 0.25, 0.103 | 0.29, 0.146 | 0.65, 0.127 | |
| `x` and `y` shorted while the sampler tracks | 0.29, 0.101 | 0.35, 0.124 | 0.64, 0.183 | 0.29, 0.030 |
| mirrors and cascodes at half length, cascodes at half width, sink mirror a quarter of its area | 0.50, 0.170 | 0.44, 0.278 | 0.79, 0.249 | |
| mirrors at twice the width and half the length, cascodes and sink mirror as in the last, `x` and `y` shorted while the sampler tracks, and a pumping time two inverters shorter | 0.66, 0.109 | 0.44, 0.237 | 0.92, 0.199 | 0.68, 0.041 |
| the last without the short, with three times the keep-alive current | 0.53, 0.131 | 0.49, 0.204 | 0.81, 0.194 | |

Shorting `x` and `y` throws away the difference still stored on them, so the gain falls by up to half and falls most at the hot corners. With the faster mirrors the gain at ss, -40 C, 1.71 V rose by half, because the shorter diodes leave the input pairs more drain voltage there, and the spread of the correction over the thirteen lock points grew to 6.7 to 1. The larger keep-alive current raised the nominal offset at that corner from 1.1 to 3.3 ps. None of the changes brought the share at ss, -40 C, 1.71 V above 0.5, because the pumping time there ends after the next sampled edge has entered the line.

## Fix

Not fixed. The pump keeps its present timing, and the loop is of second order at every corner. Without ringing, its settling is set by the slower pole, which is faster than the settled correction would give (0.154 against 0.124 at tt and 800 MHz with the paired pump, from the step test), so the correction per cycle that the loop bench fits lies above the settled value: 0.150 in the closed loop. At ss, -40 C, 1.71 V, high RC and 600 MHz the poles stay complex (0.66 ± 0.10j in the closed loop of commit 814863d), and the bench reads 0.314 there against a settled 0.191. A fix needs the pump to finish within about 0.45 of a period after the sampling edge at every corner and its mirror nodes to return within the rest of the cycle, or a sampling clock that leaves the pump the whole half period before the next compared edge enters the line.
