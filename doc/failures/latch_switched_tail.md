# Comparator decisions at fast_hot set by the latch's first nanosecond

At fast_hot the whole channel read 4 to 5 LSB high (k = 128 error +4.6 LSB, test-mode code 59 against 62 to 66), while tt and slow_cold were within 1 LSB. A waveform dump showed the comparator deciding against the sign of inputs of 1.4 to 3.5 mV. The StrongARM tail was a bare clocked switch, so the latch pair saw almost the whole supply and resolved within 1 ns at about 1 V of overdrive. A few mV at the preamplifier outputs then moved its currents by well under 1%, and in simulation the step-size error at the clock edge decided instead. The preamplifier outputs and vcm were clean before each edge.

The latch tail is now a 4 uA mirror of the preamplifier's tail diode with the clock switch below it. The cmp_ramp bench guards the case: a slow triangle through zero with inn on a copy of the channel's vcm network. Before the change it counted 10 wrong decisions of 104 at fast_hot and 2.5 MHz (worst 4.4 mV) and 9 of 105 at 20 MHz; after it, none at tt, slow_cold and fast_hot at either clock rate (signoff sim, schematic).

The tail was later raised to a 6x copy of ptail for the drawn comparator, whose common-centroid pairs load the latch nodes more (comparator_layout_coupling.md, seventh attempt).
