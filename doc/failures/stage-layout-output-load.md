# dl_stage layout: the drawn outputs carry five times the estimated wire load

## Cause

The schematic stage carried an estimate of 8 fF of wire on each output. The first drawing (commit 6339357) gave 45.05 fF on `outp` and 44.78 fF on `outn` to every other net in `build/extracted/dl_stage.spice` (`signoff extract` on a scratch configuration with `layout = "build/layout/{cell}.gds"`). The largest parts were 10.0 fF to `tail` from the pair's drain and source columns, whose m1 ran the full 6 um finger side by side, 17.8 fF to the three bank plates, 7.6 fF to `vss` and 6.0 fF to `vdd`.

A scratch deck compared the stage under test as schematic and as extracted netlist, each driven by a schematic stage and followed by two more, with a tap buffer and 10 fF on each tap and the bias from `dl_bias`, at tt. Band 0 with the PMOS loads at 1.25 V gate-source and 800 MHz gave 71.18 ps on the schematic and 84.45 ps extracted. Band 7 at 0.9 V and 600 MHz gave 255.25 ps and 262.27 ps. Each delay runs from input to output zero crossing, averaged over a rising and a falling edge after 14 ns.

## Fix

The output drain columns of the pair, the PMOS loads and the clamps keep m1 only where their vias are, each MIM's top plate reaches the m2 bus through its own via stack instead of an m4 spine, the generator's m4 strips on the bottom plates are removed, and a tail band lies on either side of the pair's two output bands. At commit 414df2e the extraction gives 38.77 fF on `outp` and 38.72 fF on `outn`, and the same deck gives 82.77 ps against 71.18 ps in band 0 (16.3% slower) and 261.28 ps against 255.25 ps in band 7 (2.4% slower). The schematic stage with the extracted couplings added as lumped capacitors gave 83.78 ps and 263.90 ps in the same deck, within 1.2% of the extracted stage.

The line bench at ss on the drawn stage (`signoff sim` of bench `line` at ss on a scratch copy of `signoff/aarphi.toml` that gives `dl_stage` the `layout` key, commit 8c0d13c) gives a highest frequency of 943.8 MHz for the fastest band at the probe voltage. The same bench on the schematic without the estimate (`signoff sim signoff/aarphi.toml line --corner ss`, commit 8c0d13c) gives 1054.1 MHz. The fastest band's line delay at `vlo` goes from 368.3 ps to 419.5 ps, and the slowest band's at `vhi` from 1672.3 ps to 1790 ps.

## What stands

Magic counts m4 over m3 inside each MIM as wiring (84 aF/um2), which the top plate shields in silicon. This is 2.72, 4.72 and 9.39 fF from each output to its bank plates, about 5% of each MIM, and it loads the output while its bit is on. While a bit is off, its plate's own 4.4, 6.3 and 11.6 fF to the rest of the cell sit in series with the MIM. Leaving these three out of the lumped stage brought band 0 from 83.78 ps to 78.18 ps, so they cause about 5.6 ps of its 12.6 ps loss and the output wiring the rest. The extracted netlist also names the load resistors `sky130_fd_pr__res_high_po_1p41`, whose model gives 2103 ohm at tt against 2076 ohm for the schematic's `sky130_fd_pr__res_high_po` (an operating point in a scratch deck).
