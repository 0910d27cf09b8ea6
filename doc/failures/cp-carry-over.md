# cp: part of each cycle's charge carries into the next

The model bench's pump run at tt (`make model-params`, commit b116cb5) holds each phase error for four cycles. Near lock the charge of the second to fourth cycle still closes in on its settled value, by a ratio of 0.15 to 0.27 a cycle at 800 MHz with `vctl` at `vlo` and 0.30 to 0.46 at `vhi`. A 60 ps error gives 6.1, 7.9, 8.7 and 8.9 mV in the four cycles at `vlo`. The detector path still carries charge from one cycle into the next, which is the failure of the first loop's review (DR-18). This is not fixed in the circuits that the run used.

The fit keeps this as the pump's carry-over (`pump_memory`), the median of the ratios of the steps within 60 ps of lock over both frequencies and window edges. It was 0.32 in `make model-params` at commit 1e50afc, and the model puts that share of the last cycle's charge into the next. The correction `a` and the figure `correction_min`/`correction_max` are taken with the settled pump, while the bandwidth comes from the loop with the carry-over's pole. Large errors settle more slowly still: at 187 ps early and `vlo` the four cycles give 31.2, 27.7, 26.1 and 24.6 mV, and the fit takes the last of them rather than extrapolate.

The single-pole carry-over is no longer in the model. A share of the last cycle's charge cannot describe charge that arrives a whole cycle late, and the fit returned 0 for it without a word (DR-37). The fit now measures the late-charge shares of every pump run instead, and the model and its bandwidth use them (DR-35 and the note on the pump's late charge).
