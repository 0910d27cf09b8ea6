# dl_stage: the offset canceller's integrator had no headroom

The canceller senses the stage's outputs, whose common mode sits 0.15 to 0.45 V below the supply, with an n-channel pair, so the pair's sources sit near 0.8 V and its drains need about 0.15 V more. The p-channel mirror above the pair sets those drains at the supply less one gate-source voltage.

The first cut used a pfet_01v8 mirror of 2/4 um at 2 uA. In a scratch operating point of one stage at tt with its inputs tied together, the mirror needed 1.34 V of gate-source voltage, which put its node at 0.45 V, below the sense pair's sources. A low-threshold mirror of the same size in strong inversion (0.35 V of Vdsat, chosen so that its mismatch counts about a quarter at the input) still needed 0.88 V and left the sense pair 18 mV above Vdsat at tt, and at 1.71 V and -40 C it had none.

The mirror is now a low-threshold 32/4 um pair in weak inversion. It needs about 0.55 V at tt, and the sense pair keeps at least 150 mV above Vdsat at 1.71 V, -40 and 125 C, tt, ss and ff. In weak inversion the mirror's mismatch counts about as much as the sense pair's, so the sense pair grew from 20 to 40 um2 and the mirror has 128 um2. The op-point check of the same scratch deck then showed the correction pair's tail 47 mV above Vdsat at ss, 1.71 V, -40 C, with vsg at the fast end. The correction pair went from 2/0.5 to 3/0.5 um, which lowers its gate-source voltage and gives the tail 72 mV.

The canceller was taken out of the line again at commit ae52518 (failure note on the canceller's start in the closed loop).
