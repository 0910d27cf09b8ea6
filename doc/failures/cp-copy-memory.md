# cp: copy node and mirrors carried the pump current into later cycles

## Cause

The first pump ran its transconductor all the time and steered the output to `vctl` while enabled and to a copy node, held at `vctl` by a unity-gain buffer, the rest of the cycle. The buffer could not sink the transconductor's current between pumping times, so the copy node moved away from `vctl` by up to 197 mV after a large error. At the next enable the output node's capacitance of about 60 fF shared that difference with the loop capacitor. The copy node then recovered over several cycles, so part of each cycle's correction came from earlier errors.

In the scratch open-loop step test at tt and 800 MHz (commit 3541160), moving the error from -60 ps to +5 ps gave per-cycle `vctl` steps of 4.23, 1.10, -0.27, -0.83 and -0.98 mV against -0.98 mV settled, and the copy node sat 198, 122, 44 and 4 mV above `vctl` over the same cycles. The pump's own step thus settled at about 0.35 a cycle, on top of the sampler's memory.

## Fix

The transconductor's tails are now switched on only for the pumping time, a fixed time of about 450 ps at tt from an inverter chain started by the sampling edge, and its output stays on `vctl`. Each mirror passes exactly the charge that its diode takes over the cycle, so no steering and no copy node are needed, and small keep-alive currents settle the diode nodes before the next pumping time. The buffer is kept for the `ctl_reset` clamp alone. In the same step test the per-cycle step reached its settled value in the first full cycle after the step (-0.308 mV against -0.31 mV settled at tt).
