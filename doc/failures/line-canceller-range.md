# dl_stage: the offset canceller runs out of range at about 2.7 sigma

The canceller's correction pair steers a 16 uA tail between the stage's outputs, so it can cancel a load offset of at most 16 uA times the load. In a scratch operating point of one stage at tt (vsg 1.08 V, band 0, inputs tied) over 30 mismatch seeds, the outputs without the canceller sat 5.7 mV apart at one sigma. With it, 29 seeds kept 1.13 mV at one sigma, the sense path's own offset, but in seed 18 the pair was fully steered (`hold` 0.33 V below the mirror node) and 6.86 mV remained. The range therefore ends near 15 mV of static load offset, about 2.7 sigma.

The 16 samples of the mismatch bench at tt all stayed inside the range (worst spacing error 3.99 ps, commit f05c764), but a stage beyond it would carry the excess into its tap's duty cycle. No fix is in place. At balance the loads carry 8 uA a side from the pair, and the load resizing of the stage plans for about 10 uA, so a 20 uA tail (about 3.4 sigma) fits that plan. A wider range than that needs the loads to carry more.

The canceller was taken out of the line again at commit ae52518 (failure note on the canceller's start in the closed loop).
