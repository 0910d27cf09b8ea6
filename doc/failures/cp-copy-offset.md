# cp: pump drifted with no phase error

The loop part of the first pump bench run at tt (`signoff sim build/cfg/detect.toml pump --corner tt`, the run that stopped at the clamp) moved `vctl` by -2.9 mV a cycle with no phase error, about -12 ps of static error. The buffer that holds the copy node had a 400 fF compensation capacitor and could not follow the pump current that the input pairs give while they settle from each sampling step. The copy node sat up to 50 mV away from `vctl`, and the output node carried that difference into `vctl` at every change of the steering switches.

The compensation capacitor was cut to 100 fF, and the pump enable now rises about 240 ps after the clock, so the settling after each sampling step goes into the copy node and not into `vctl`. The same bench then gave 0.6 ps of offset at 800 MHz and 1.2 ps at 600 MHz.

## Buffer devices out of saturation

The buffer was still up to 10 mV off at the window's edges after that fix. A scratch DC sweep of `vctl` from `vlo` to `vhi` of `dl_bias` at 1.71 V, at tt, ss and ff and at -40 and 125 C (circuits of commit 6004210), gave `copy` from 5.2 mV below to 10.2 mV above `vctl`. Most of the buffer's current sources sat in triode somewhere in that range. Its fold sources hung on `vbn`, whose overdrive is that of the reference device, while the pump's cascode gate `vcn` put only about 0.15 V on them (-175 mV of Vds - Vdsat at ss, 125 C). Its tail came from a 2/1 um standard-threshold diode, so `vbp` left `xbufbias` in triode at ss, -40 C and the tail itself had no room under the input pair with `vctl` near `vhi` (-305 mV, 9.6 uA in place of 34 uA at ss, -40 C). The top mirror's cascode on `vcp` was 155 mV into triode at ff, 125 C.

The buffer now has biases of its own, all taken from `vbp`. A wide low-threshold diode sets the tail, a 16/1 um n diode sets the fold sources at about 0.1 V of saturation voltage, and each cascode gate sits a resistor drop beyond a diode at the cascode's own current density. The input pair is 64/0.5 um, whose short channel lowers its threshold, so the tail keeps 80 mV with `vctl` at `vhi` at ss, -40 C. The top mirror is a standard-threshold device, because a low-threshold gate drop at ff, 125 C could not span both mirror devices. The buffer draws about 180 uA at tt in place of about 100 uA. Its larger input gain brought the unity-gain point close to the pole at the fold nodes, and a 20 mV step overshot by 35% at ff, 125 C, so the compensation capacitor grew from 7x7 to 12x12 um, which leaves 16% there.

The same sweep on commit 61a9f80 gives every device of the buffer at least 79 mV of Vds - Vdsat, and `copy` within 0.44 mV of `vctl`. The pump bench's clamp now comes within 10 mV of `vprobe` in 94.9 ns at tt and leaves 0.07 mV after 500 ns, against 213.8 ns and 3.54 mV before. With the new buffer alone the pump's gain at 800 MHz in band 0 read 0.2178 mV a cycle per ps against 0.2202, and its imbalance 0.88 uA against 0.84 uA, and the pump drew 261 uA at tt against 186 uA (`signoff sim signoff/aarphi.toml pump_response --corner tt`, commits 6004210 and 61a9f80). The converter's later edge in commit 838d84b moves the sampling point, and with it and the bias gates of commit 4736faa the gain reads 0.2105 (4.4% below the first figure), the imbalance 0.92 uA and the saturated slew down 18.31 mV against 14.48 mV (same bench, run on the circuits of commit 4736faa).
