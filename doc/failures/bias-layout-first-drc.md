# First drawing of the line bias failed DRC

## Cause

The first drawing of `dl_bias` gave 85 errors in Magic's full rules. They came from four wrong assumptions about the kit's cells and one spacing rule.

- With only a top gate contact (`botc 0`) the MOS generator does not centre the device on its origin. The diffusion moves down by 0.18 um in a pfet and 0.155 um in an nfet, so the gate wires, drawn for a centred device, missed the pads of the 0.15 um devices and left metal 1 spacing and minimum area errors.
- The nfet cells reach 0.18 um beyond their ring, as the pfet cells do with their n-well. Ring contacts placed 0.085 um inside an nfet's box fell off the ring (li.3, li.6).
- With both gate contacts drawn, the unused bottom pad of a 0.15 um device is 0.29 by 0.23 um of metal 1, under the 0.083 um2 minimum area (met1.6).
- A metal 3 tab drawn out from the bottom plate of `xcc` came within 1.34 um of the cap (capm.11).
- The tracks of `vhi` and `vprobe` have one riser each and were only as long as the via pad, under the metal 3 minimum area (met3.6).

## Fix

Every MOS is drawn with both gate contacts and is centred, every ring is tapped 0.265 um inside the cell's box, and the unused bottom pads are grown 0.3 um away from the diffusion. Both plates of `xcc` leave on metal 4 and drop to metal 3 7.5 um from the cap's centre. Each track reaches 0.5 um beyond its outer risers. Commit 5c232cc has no error in Magic's full rules or in the kit's KLayout deck (`signoff run` with `--only drc,lvs,pex` on a scratch copy of `signoff/dl_drawn.toml` that lists `dl_bias` alone).
