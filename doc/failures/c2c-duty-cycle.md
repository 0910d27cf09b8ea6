# c2c: duty cycle off by 1.5%

The first run of the converter bench at tt (`signoff sim build/cfg/detect.toml c2c --corner tt`) gave a duty cycle of 51.46% at 800 MHz. The mirror output node `mid` rises and falls at the same rate, but the first inverter had its threshold below the middle of that swing, so the output stayed high longer than it stayed low.

The p device of that inverter (`xmidp`) was widened from 1.93 um to 2.5 um, which raises its threshold. With the real clock loads the bench now gives 50.28% at tt, 49.83% at ss and 49.93% at ff (800 MHz), and the delay grew by about 12 ps.

The trim holds at the three signoff corners and at fast and hot with a 1.71 V supply (49.51%, `--corner ff_hot_low`), but not at slow and cold: `--corner ss_cold` gives 53.05% at 800 MHz and 52.26% at 600 MHz. This is not fixed. The loop and the tap flops use only rising edges, so the error moves no phase that the loop nulls.
