# CTAT OTA tail out of saturation at slow_cold

At ss, 1.62 V and -40 C the emitter sits at 0.78 V, the lvt pair needed 0.70 V of Vsg and each degeneration resistor (l=430, 460 kOhm with the passives high) dropped 90 mV. That left the tail device XMP16 52 mV against a saturation voltage of 119 mV. Its current fell from 0.62 uA at 25 C to 0.39 uA at -40 C, the OTA's systematic offset moved by 1.2 mV between the two, and the ratio bench gave 0.81 C at slow_cold, the largest nominal error of the three corners, rising steeply below 0 C.

We tried three cures that failed before the one that was kept (hand operating-point and loop runs, schematic, state 0):

- A pair four times wider (32/2) with half the degeneration put the tail back near saturation, but pm_ctat fell to 31 degrees at slow_cold with the 10 pF Miller cap. The pair's transconductance rose, and its 64 um² of gate on r makes a pole with the 3 MOhm string close to the crossover. A 16 pF cap only brought it back to 64 degrees, with the tail still 6 mV short of saturation.
- A tail biased in weak inversion from a local diode fed from ibias lowered its saturation voltage to about 40 mV, but the tail still lost 17% of its current at -40 C, and the new ratio of first- to second-stage current moved the offset by up to 1 mV between -40 and 25 C.
- Half the tail current gave the tail 49 mV of margin, but the first stage's lower gain left a systematic offset that moved by 0.6 to 1.1 mV between 25 and 125 C at ff and 1.62 V, whichever way the loads and the second stage were resized.

The pair now gets its squares from a shorter channel (16/1.5, 24 um², so its gate load on r grows by half), its degeneration is a quarter of what it was (l=107), and the Miller cap is 23 pF (w=l=108) with the zero resistor at l=95. At slow_cold the tail keeps 16 mV beyond saturation, its current stays within 3% of its 25 C value, and the offset moves by 0.13 mV between -40 and 25 C.

| figure, schematic | before (8ee84cf) | after |
|---|---|---|
| temp_error at slow_cold | 0.81 C | 0.12 C in both states |
| temp_error at fast_hot | 0.16 C | 0.17 C in both states |
| temp_error at ff, 1.62 V and 125 C | 0.34 C | 0.37 C in both states |
| pm_ctat at slow_cold, tt, fast_hot | 73.8, 84.8, 87.2 deg | 68.9, 76.1, 77.5 deg in both states |
| startup_zero_time at slow_cold | 35.5 us | 65.9 us in both states |

Every figure is from `signoff sim signoff/thuslope.toml BENCH` at the corners named (ratio with `--samples 0`) on the schematic, state 1 of the ratio in a copy of the bench with s held at vdd. The larger Miller cap slows the first stage's slewing, which is what lengthens the start from zero current.
