# Logic: a write in error still took effect

The logic bench case `unaligned_write` writes every register at an unaligned offset, each answered with `pslverr`, and one unmapped word. Run against the RTL of commit 6b0dc61 (`signoff sim signoff/aarphi.toml logic` on a scratch copy with the bench of commit 321f4ea and the old `rtl/` and `sw/`), the registers read back what was written, `CTRL` read 0x1 and `STATUS` read 0xb02, a calibration in progress. The first of the writes, 0x3 to offset 0x02, is enough to set `EN` and request a calibration.

## Cause

The register block raised `pslverr` for any offset that is unmapped or not word-aligned, but its write decode used `paddr[7:2]` alone, so an unaligned write landed in the register of its word.

## Fix

A write lands only when the offset is mapped and word-aligned, which is the same decode that answers `pslverr`, so an access in error changes nothing. With the fix (`make bringup`, commit 321f4ea) every register read back its value from before the writes, `EN` and the request stayed clear, and an aligned write to `PHASE` afterwards still landed.
