# Model agreement: the transistor loop starts with its line at rest

The closed loop at tt and 800 MHz (`signoff sim signoff/aarphi.toml loop --corner tt`, commit 7a95424) starts band 3 at `vlo`, 86.7 ps short at its first measured cycle, and settles in 21.93 ns. The model fitted at the same commit (`model/settle.py --params tests/cases/model_tt.json --fin 800e6 --band 3 --vctl 0.4898 --skip 1`) settles in 39.7 ns from the same start, 81% longer. This is not fixed.

| Cycle | `vctl` step, transistors | `vctl` step, model | Error, transistors | Error, model |
|---|---|---|---|---|
| 1 | 56.2 mV | 5.4 mV | -86.7 ps | -107.3 ps |
| 2 | 47.5 mV | 8.1 mV | -65.1 ps | -104.2 ps |
| 3 | 34.6 mV | 9.5 mV | -49.4 ps | -100.5 ps |
| 4 | 19.4 mV | 10.1 mV | -40.4 ps | -96.5 ps |

Once the error is below about 20 ps the two agree: the error shrinks by 0.905 to 0.910 a cycle on transistors and by 0.911 to 0.917 in the model, and both lock at 0.72 V. The difference lies in the first six cycles. The bench starts from an operating point with the reference at rest, so the sampler's first sample sees tap 4 before its first edge, as if the line were nearly half a period short, and the pump gives a full-strength upward kick. The pump's carry-over then spreads that kick over the next cycles, more slowly at large signal than near lock. A phase step of 10% of the period from a running line has no such kick.

The comparison needs the same start on both sides. Holding `ctl_reset` for a few cycles at the start of the transistor run, with the line already passing the clock at its preset, would give the clean step that the model starts from.
