# vctl_mon: high flag never set

In the first pump bench run at tt (`signoff sim build/cfg/detect.toml pump --corner tt`), `at_hi` stayed low over the whole staircase, up to 30 mV above `vhi`. The latch inputs were tied straight to `vhi`, which the bench feeds through 90 kohm as `dl_bias` does. Kickback from every latch decision raised `vhi` by 15 mV on average and by more during the decision itself.

A small p-input preamplifier with diode loads now sits in front of each latch, so the edges only see the preamplifier gates. In a scratch transient with the same 90 kohm source the kickback on `vhi` stayed below 1 mV. The width ratio of each preamplifier pair sets the margin inside the window. The pump bench now gives 17.5 mV at `vlo` and 12.5 mV at `vhi` at tt, 22.5 mV and 17.5 mV at ss, and 12.5 mV at both edges at ff, with 40 to 53 uA from the supply.
