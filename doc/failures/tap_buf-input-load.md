# tap_buf: a larger input pair slowed the line past 800 MHz at ss

## Cause

The tap buffer's input pair was lengthened from 6/0.2 um to 5/0.3 um to lower its offset. That is 25% more gate area on every tap of the line, and at ss the closed loop bench stopped with `no band is short of half a period by 80 ps at vprobe`: the fastest band could no longer reach 800 MHz at the search's probe voltage (`signoff sim signoff/aarphi.toml loop --corner ss --at fin=800e6`, commit bafc64a).

## Fix

The pair is back at 6/0.2 um, and the line bench at ss gives `f_high_mhz` = 829.9 again (commit 20f3547). The wider load resistors of the same change stay, because they load only the buffer's output.
