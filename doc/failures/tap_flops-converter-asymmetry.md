# tap_flops: short flag missed at the slow cold crossing

The detector bench at the slow and cold crossing (ss, 1.71 V, -40 C, high resistors and capacitors, `signoff sim build/cfg/flops_cross.toml detector --corner ss_cold`) measured a skew of 112.8 ps, so the line short by 85 ps was not flagged and `short_flag` read 0. At the other crossings the skew was 39.1 to 67.8 ps.

The short flop times the falling edge of tap 4's converter against the rising edge of the reference converter. In scratch decks with the same converters and loads, tap 4's converter output fell 23 ps before the reference output rose at tt and 7 ps after it at ss_cold. With tap 4's converter inputs crossed, so that both edges are rising, the same decks gave a difference of -29 ps at tt and -35 ps at ss_cold. The converter's fall is therefore about 42 ps slower than its rise at ss_cold, against 6 ps or less at every other corner that was run.

Fix: the core now crosses tap 4's converter inputs (`tap4b_clk` in `dll_core`), so the short flop compares two rising converter edges, and `tap_flops` takes `tap4b` through two inverters, as many as the reference path, and the RC delay. The pull-down that discharges the RC node is a weak 0.42/0.22 device, the squaring inverter's n side is an `nfet_01v8_lvt`, and the resistor is 9.7 um long; these were chosen by a scratch sweep of the skew over tt, ss, ff and the four crossings, which predicted 47.5 to 71.7 ps. The detector bench then gave a skew of 61.6 ps at tt (`make detector`) and 61.6 ps at ss_cold (`signoff sim build/cfg/flops2.toml detector --corner ss_cold`, a scratch configuration with the crossing corners), with every flag correct at both. The other corners are read from the sign-off run.
