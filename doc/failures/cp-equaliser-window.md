# cp: equalised diode loads left the charge outside the pumping time

## Cause

A first repair kept the transconductor's tails on and tied its diode loads `x` and `y` together through a 6 um p switch outside the pumping time, with the output on `vctl` throughout. The switch was about 500 ohm against a diode difference impedance of about 5 kohm, and the diode nodes carried about 35 fF from the input devices' drains and the switch, so they settled in about 145 ps. In the scratch open-loop step test at tt and 800 MHz the output current changed sign inside the pumping time, and most of the charge reached `vctl` after the switch had closed again, while the inputs tracked the next cycle. The gain came out at 0.053 mV a cycle per ps, a third of the intended value, and it did not change when the pumping time was lengthened, with 0.14 mV a cycle of offset at zero error.

## Fix

The equaliser was dropped in favour of switching the tails themselves (see the note on the copy node). With the tails off between pumping times the inputs' changes during tracking reach nothing, and the charge of a cycle no longer depends on how fast the diode nodes settle.
