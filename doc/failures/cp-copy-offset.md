# cp: pump drifted with no phase error

The loop part of the first pump bench run at tt (`signoff sim build/cfg/detect.toml pump --corner tt`, the run that stopped at the clamp) moved `vctl` by -2.9 mV a cycle with no phase error, about -12 ps of static error. The buffer that holds the copy node had a 400 fF compensation capacitor and could not follow the pump current that the input pairs give while they settle from each sampling step. The copy node sat up to 50 mV away from `vctl`, and the output node carried that difference into `vctl` at every change of the steering switches.

The compensation capacitor was cut to 100 fF, and the pump enable now rises about 240 ps after the clock, so the settling after each sampling step goes into the copy node and not into `vctl`. The same bench then gave 0.6 ps of offset at 800 MHz and 1.2 ps at 600 MHz.
