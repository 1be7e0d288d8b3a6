# Integrator DC gain of 59 to 61 dB in the first cut

The first folded cascode used L = 0.5 um for the cascodes, the input pair and the mirror, with 4.5 uA in each output branch. Its output resistance gave only 59 to 61 dB against the 60 dB that the systematic error budget assumes.

We moved those devices to L = 1 um and cut the output branches to 2.8 uA. int_loop then gave 70 to 72 dB at tt, slow_cold and fast_hot (schematic).
