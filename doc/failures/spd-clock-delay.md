# spd: sampling edge 44 ps early after the gain increase

The second stage of each delay path was given 100 uA and a 0.9 V swing to raise the sampler gain. The next sampler bench run at tt (`signoff sim build/cfg/detect.toml sampler --corner tt`) then gave a remaining clock delay of -22 ps at 800 MHz and -44 ps at 600 MHz, so the clock sampled well before the data crossing. The 9 fF hold capacitors and the pump input gates loaded the second stage and added delay that the converter does not have, and more so at 600 MHz, where each edge settles further.

The hold capacitors were cut to about 3 fF, since the pump input gates hold most of the charge, and the first-stage trim capacitors were set to 1.6 um squares to centre the delay over the corners. After this change the same bench gave +11.8 ps and +0.8 ps at tt, -2.0 ps and -20.7 ps at ss, and +27.6 ps and +22.1 ps at ff (800 MHz and 600 MHz). The loads were changed again afterwards for the corner crossings.
