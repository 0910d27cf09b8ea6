# dl_stage layout: dummies on the pair's tail diffusion failed LVS

## Cause

The first drawing of `dl_stage` ended the switch pair's finger row with a dummy finger on each side, gate on `vss` and both diffusions on `tail`. `signoff extract` on it (a scratch configuration with `layout = "build/layout/{cell}.gds"`, before commit 6339357) reported `nfet_01v8: 10 in the layout, 9 in the schematic (parallel ones as one)` and an unmatched `tail` net. Only a dummy whose terminals all sit on one net is dropped. The tail row's dummies, with gate, diffusions and body on `vss`, were dropped, while the pair's, with their diffusions on `tail`, stayed as a device.

## Fix

The pair's end dummies are poly alone, 0.515 um from the last finger so that they clear its diffusion, and the schematic keeps its devices. LVS then matched 29 devices and 11 ports (`signoff run` with `--only drc,lvs,pex` on the scratch configuration, commit 6339357). Since commit 414df2e each dummy is also tied to the ring through a poly contact, which removed two floating nets from the extracted netlist.
