# trim: a trim on its tolerance failed on the log's rounding

## Cause

In the mismatch run of commit eea16e1 at tt (`signoff sim signoff/aarphi.toml mismatch --samples 16 -j 3`, schematic), sample 16 stopped with "the line ends -0.10 ps from half a period". The refined trim in ngspice had ended inside its 0.1 ps tolerance, but its log line gives the delay to six significant digits (6.249E-10 s), and the bench checked the rounded value, which sits on the tolerance or just past it. The other 15 samples gave a worst spacing error of 7.10 ps.

## Fix

`trim::result` allows half a unit of the sixth digit (about 0.003 ps at 625 ps) beyond the tolerance, and the tests `result-rounded` and `result-past-rounding` in `tests/test_trim.tcl` hold the two sides of that edge.
