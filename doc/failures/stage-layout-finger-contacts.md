# dl_stage layout: finger cells overlapped their contacts

## Cause

The pair and the band switches are built from single-finger cells of the kit's generator, so that each finger can take its gate pad on the side its net needs. At a pitch of 0.44 um the diffusion contacts of neighbouring fingers coincide, but a gate pad then lies 0.2 um from the next finger's poly (poly.2 needs 0.21 um). At 0.46 um the pads clear, and the two contacts of a shared column lie 0.02 um apart. Magic's full rules reported 150 of `This layer can't abut or partially overlap between subcells`.

The generator also draws a broken device for a single finger of 2/0.5 um with its pad below (its poly contact inside the gate and 2.31 um of diffusion).

## Fix

The script flattens the stage before it writes the layout, so that each shared column becomes one contact shape 0.19 um wide. Magic and the kit's KLayout deck then found no violation (commit 6339357). Every finger cell has its pad on top, and a finger that needs its pad below is placed flipped.
