# Layout fault: its build failed instead of its check

## Cause

The planted layout fault (`tests/faults/stage_cap_top_plate.patch`) rebuilt the cells with `make layout-cells`. Once that target also extracted the cells with `signoff extract`, which matches each layout against its schematic, the build itself stopped on the fault's floating top plates. The faults check counts a failed build as no catch, so CI of commit 00b9ff6 ended with `SIGNOFF FAIL` on `signoff/dl_drawn.toml` (faults: the fault's build failed).

## Fix

`make layout-draw` draws the cells alone, and the fault's build calls it, so the patched layout reaches the sign-off's LVS check, which refuses it (`signoff run signoff/dl_drawn.toml --only faults`, 1 of 1 caught).
