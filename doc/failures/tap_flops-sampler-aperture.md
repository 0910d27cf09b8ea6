# tap_flops: sampler clock path set the skew

The first short flop was a StrongARM sampler clocked by the reference through two inverters. It compared the inverted tap 4, delayed by a resistor and a gate capacitor, with a three-quarter-supply reference from a resistor divider. In scratch decks with inverter-pair stand-ins for the converters it gave 53 to 59 ps of skew at tt, ss and ff, but only as the difference of two large terms: about 155 ps of RC delay less about 105 ps of clock path and sampler aperture at tt. The terms follow different parts of the process, so the same decks at the crossings gave 20 ps with ss transistors and low resistors and capacitors, and 88 ps with ff transistors and high ones. An earlier size of the same sampler at ss sampled about 200 ps after the reference edge and read tap 1 high in lock.

Each flag is now an arbiter between two requests with the same stage count, one from the tap and one from the reference, followed by a sense amplifier and a NAND latch that capture the winner. The reference path no longer carries an aperture, and the skew was then the RC delay plus one inverter; the detector bench gave 65.3 ps at tt, 65.3 ps at ss and 53.4 ps at ff. Since the converter-asymmetry fix both paths have the same inverter count, and the skew is 61.6, 72.2 and 49.7 ps (the CI sign-off run of commit a69abdc, schematic).
