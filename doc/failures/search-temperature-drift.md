# Band search: a band chosen cold does not lock hot

The model fitted at tt (`make model-params`, commit b116cb5; `model/cases.py` on `tests/cases/model_tt.json`) runs the band search at one temperature and then looks for the lock point of the chosen band at another. With the search at -40 C, 19 of the 21 frequencies from 600 to 800 MHz have no lock point inside the window at 125 C, and with the search at 27 C, 8 of 21. This is not fixed in the circuits that the run used.

| Input | Band chosen at -40 C | Delay at `vlo`, -40 C | Delay at `vlo`, 125 C | Half period | `vlo` at -40 C and 125 C |
|---|---|---|---|---|---|
| 700 MHz | 7 | 621.9 ps | 772.2 ps | 714.3 ps | 0.451 V, 0.552 V |
| 800 MHz | 5 | 541.5 ps | 677.7 ps | 625.0 ps | 0.451 V, 0.552 V |

Two effects add up. The line slows by about 25% at fixed `vctl` from -40 C to 125 C, and `vlo` itself rises by about 100 mV, so the fastest delay that the window allows rises further still. The search takes the slowest band that is short at `vlo`, which leaves no margin for either. The plan's remedy is the probe voltage `vprobe` inside the window, which reserves the drift; the model reads it from `dl_bias` once the block has it.
