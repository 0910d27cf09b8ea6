# Closed loop started from zero with uic

The first closed-loop deck skipped the operating point (`tran ... uic`) and set only `vctl` and the supplies with `.ic`, so every other node started at 0 V under a full supply. In a 40 ns run of that deck on the schematic core (tt, 800 MHz, band 3), `dl_bias` settled with `vbn` near 1.5 V and `vlo` near 0.05 V. The tails then carried so much current that tap 4 stayed at about 0 V differential from 3 ns on, the held difference sat at -0.74 V, and the pump drove `vctl` to 1.2 V within 100 ns. A 20 ns run of the same start after the bias start-up fix (tt, band 3) still ended with `vbn` at 1.45 V and `vlo` at 0.05 V. The same deck with an operating point gives `vbn` = 0.96 V, `vlo` = 0.49 V and a loop that locks.

The loop bench now computes the operating point and holds `vctl` at its preset through it with `.ic`. Note that a start from zero under a full supply is a power-up case of `dl_bias` that this bench no longer covers, so it must be covered by the bias block's own start-up runs.
