# tap_flops: arbiter version drew 230 uA

The first arbiter version drew 230 uA at tt in a scratch deck with the real tap buffers and converters, against about 0.1 mA in the plan. Splitting its supply by section showed the sense amplifiers, the capture clock and the arbiters as the largest parts, all switching every reference cycle.

The sense amplifiers lost their inner precharge devices and went to minimum size, the request and capture drivers were halved and the tap requests lost their dummy loads, which only matched timing that the harmonic flags do not need. The detector bench then gave 131 uA at tt, 123 uA at ss and 143 uA at ff. After the later change of the short flop's input path (see the converter-asymmetry note) it gives 125.8, 118.4 and 138.6 uA (the CI sign-off run of commit a69abdc, schematic). That is still above the plan's figure.
