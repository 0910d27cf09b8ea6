# loop: slow approach to the final error at tt, ss and ff

## Cause

Not found yet. The closed-loop bench at 800 MHz (`signoff sim` of a scratch configuration with the crossing corners, loop bench, commit 81569b4, 160 cycles) locked at every corner with no overshoot, but at tt, ss and ff the error approached its final value more slowly in the last 50 cycles than the fitted correction predicts. At ss the error was still moving by 0.3 ps a cycle at the end (-22.8 ps 45 cycles before the end, -6.2 ps at the end, a ratio of about 0.97 a cycle against a fitted correction of 0.052), and the mean of the last ten cycles differed from the ten before by 3.17 ps. At ff the same figure was 2.48 ps and at tt 0.68 ps. At ss, -40 C, 1.71 V the error had settled completely (0.00 ps). The pump bench's gain at plus and minus 10 ps of error at ss (0.065 mV a cycle per ps) times the line's gain at that lock point (about 540 ps/V) gives 0.035, close to the 0.03 of the tail, so the tail may simply be the small-signal correction, with the fitted value raised by the larger errors early in the run. A slow node in the bias of the sampler or the pump would give the same shape and has not been ruled out.

## Fix

Open. Until it is found, the static error that the bench prints at ss and ff is not the settled value, and the bench reports `static_drift_ps` beside it.
