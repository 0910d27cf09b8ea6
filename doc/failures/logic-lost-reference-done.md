# Logic: a lost reference left CAL_DONE set

The logic bench case `reference_restored` locks the loop at 700 MHz, stops the reference for 1 us and starts it again. Run against the RTL of commit 2043931 with the bench of commit dc0f489 (`build/venv/bin/python bench/logic/run.py logic --case reference_restored` on a scratch copy), `STATUS` read 0x82c once the reference was back: `CAL_DONE` and `CAL_FAIL` with `NO_REF` set together, and `REF_PRESENT` set. Both stayed until the next `CAL_START`.

## Cause

A lost reference set `CAL_FAIL` with `NO_REF`, and the logic clock domain was held in reset with the line parked, but nothing cleared `CAL_DONE`. Only `LOCKED` cleared, because it also needs the reference.

## Fix

A lost reference now clears `CAL_DONE` as it sets `CAL_FAIL`. With the fix (`signoff sim signoff/aarphi.toml logic --out build/runs/logic`, commit dc0f489) the case reads `CAL_FAIL` with `NO_REF`, `CAL_DONE` and `LOCKED` clear and the line parked once the reference is back, and a new calibration ends done and locked.
