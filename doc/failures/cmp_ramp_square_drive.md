# Comparator bench driven by a square wave of current

cmp_ramp drove inp from an ideal triangle through 1 kOhm and 40 pF, which hid the comparator's kick on the integrator's output. The first version that used the integrator itself put a square wave of current into sum for the same 2.3 mV a clock. Each reversal of the current stepped out by 2I/gm of the integrator's input pair, and at 20 MHz (1.85 uA) that step was about 70 mV, wider than the ±20 mV swing. inp - inn then jumped from -21 to +48 mV and from +20 to -55 mV without ever passing through zero, so the bench counted no decision near the trip point (scratch run of the deck at tt, schematic).

The bench now drives sum with a sine of current and starts out at the bottom of the swing with `.ic`. The I/gm term is then a quadrature sine, which only widens the swing and shifts its phase, so inp always crosses inn both ways. At 1.2 mV a clock through zero the 20 MHz drive peaks at 0.96 uA, a little above the largest I_REF (0.74 uA). The deck also fails when inp - inn does not reach ±5 mV.
