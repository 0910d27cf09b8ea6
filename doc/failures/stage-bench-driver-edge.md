# Stage bench: a stage driven from the source read slower than the line's stages

## Cause

The first stage bench drove the stage under test from one driver stage whose input was the reference source. At tt it read 82.00 ps in band 0 at 1.25 V and 800 MHz and 259.98 ps in band 7 at 0.9 V and 600 MHz (`signoff sim signoff/dl_drawn.toml stage --corner tt`, commit a03374d, schematic). A scratch copy of the line bench's deck at the same two points, with the real bias, tap buffers and interpolator, gave 80.52 and 258.64 ps for a quarter of tap 0 to tap 4, and 80.27 and 258.19 ps from tap 1 to tap 2 (deck of `signoff sim signoff/aarphi.toml line --corner tt` with its control section replaced, run with sign-off's `.spiceinit`, commit 39dd376, whose circuits are those of a03374d). The source's edges differ from a stage's own, and the driver passed on part of that difference, so the stage under test saw an input edge that no stage inside the line sees.

## Fix

A second driver stage, loaded as every tap is, now stands between the source and the driver, as S0 and S1 stand before tap 1 in the line. The bench then reads 80.93 and 258.28 ps at tt, within 0.7 ps of tap 1 to tap 2 of the line.
