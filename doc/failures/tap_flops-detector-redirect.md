# tap_flops: skew search bracket read as a voltage

The first run of the rewritten detector bench at tt (`signoff sim build/cfg/flops.toml detector --corner tt`) stopped on its own bracket check, which reported the short flag as 3.98e-07 with no shortfall and 1.79996 at 160 ps. The line `let bracket_low = short_read > 0.9` was read by ngspice as an output redirection, so the vector held the voltage and the comparison went to a file named `0.9` in the working folder.

The bench now uses the `gt` operator. The same run gave a skew of 65.3 ps, as before the rewrite.
