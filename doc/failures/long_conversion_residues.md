# Residues of the long conversion do not balance at 20 MHz

The first `make long` run (one conversion at T1 = 1024 and 20 MHz at tt, extracted integrator and comparator) counted 554 against a prediction of 554.259, but codes.py read a start residue of -38.6 LSB and an end residue of -25.9 LSB. Their difference of -12.7 LSB should have matched the count's error of -0.26 LSB.

The waveform of that run shows out swinging 36 to 38 mV peak to peak (57 to 60 LSB of 0.63 mV) at the clock rate, rising while clk is high and falling after it drops. The comparator's clocked stages kick out on every edge, and the integrator, with its loop crossing near 7.8 MHz, does not settle within the 25 ns half period. Both residues are read about 2 ns after a rising edge, where out is slewing at about 2 mV/ns, so they depend on the instant of each read and not only on the charge on the 40 pF. The count is not affected, because both ends of the conversion are decided by the same comparator at the same clock phase.

We left the circuit as it is and kept the residues as codes.py reads them at T1 = 128, so that both rates are read the same way. doc/long_conversion.md prints them with this caveat. A residue that balances at 20 MHz would need out averaged over whole clocks.
