# dl_stage layout: band switch sources reached vss only through the substrate

## Cause

Each band switch of the drawn stage sat in its own tap ring, with its sources tied to that ring in li and no metal to the rest of `vss`. The extraction joined them through the substrate, but the lvs check (`signoff run` with `--only drc,lvs,pex` on a scratch configuration of the layout, before commit 6339357) failed all six with `the device at (-17.19, 3.5) reaches the rest of its net only through the well or substrate: join them with metal`.

## Fix

An m1 stub runs from each switch ring to a `vss` rail along each outer edge, which joins the centre ring's strap along the bottom of the cell. The fixed capacitor's bottom-plate tap is on the same rail. The lvs check then passed (commit 6339357).
