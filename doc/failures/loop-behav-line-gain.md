# Behavioural line gain below its parameter

The first behavioural loop deck set each stage load to R = D / (ln 2 C), which assumes that a stage output settles fully between edges. At 800 MHz a stage has only about 2.8 RC before the next edge, so its output starts each transition short of the full swing, and a longer RC gives less than its share of extra delay. The run of `bench/loop_behav.spice` (tt, 800 MHz, nominal gain 500 ps/V) printed `line_gain_ps_per_v = 349.73`, and the correction per cycle came out at 0.063 instead of about 0.1.

The load now solves RC ln(1 + tanh(T/4RC)) = D with two Newton steps, which is the crossing time of a first-order stage driven by a square wave of half period T/2. Open-loop runs of the same line at fixed vctl then gave 498 ps/V between 0.75 V and 0.85 V. The solved load is tabulated against vctl, because the nested functions inside a B source slowed the run from 3 s to 38 s.
