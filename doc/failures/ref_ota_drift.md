# Reference OTA offset drifting with temperature

The systematic offset of the reference OTA grew from 2.8 mV at 27 C to 11 mV at 110 C, because the second stage needed a different gate drive from the loads' own.

The second-stage device is now sized to need the loads' gate drive plus their resistor drop, which keeps the offset under 1 mV. That cut the phase margin, and a larger Miller capacitor (16 pF) restored it.
