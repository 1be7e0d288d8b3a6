# Comparator decided inverted at fast_hot

The first StrongARM latch had a 2 um tail. At fast_hot its xset and xrst nodes rose so fast that the gate-source capacitance of the latch inputs pushed the opposite output up harder than the signal did. Every small decision came out inverted, while tt and slow_cold were correct.

We cut the tail to 0.5/0.5, the latch inputs to 1/0.35, and put about 9 fF of MIM on each preamplifier output. The comparator then resolved ±0.5 mV and ±0.1 mV at 2.5 MHz and 20 MHz at tt, slow_cold, fast_hot and both crossings (scratch transient of the comparator alone, schematic).
