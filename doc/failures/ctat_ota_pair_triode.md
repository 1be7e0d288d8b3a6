# CTAT OTA pair in triode at ff and 125 C

With the sources alone and passives nominal, V(r) - V(e) of ctat_src was 0.6 mV at tt, 1.8 V and 27 C but 4.4 mV at ff, 1.98 V and 125 C, 10.8 mV at ff, 1.62 V and 125 C, and 19.9 mV with the passives high (hand operating-point runs, schematic). The ratio bench at fast_hot and 1.62 V gave 1.12 C nominal and 3.54 C worst over 20 mismatch samples.

The operating points showed the cause. At 125 C the pair's sources sit only about 0.84 V up (V_EB near 0.44 V plus a weak-inversion Vsg near 0.39 V), while the regular 2/8 NMOS loads and their degeneration held the drains at 0.75 V. The pair on the diode side was in triode, its drain conductance differed from the other side's by a factor of four, and n1 sat 60 mV from da. The pair's body is at vdd, so a lower supply lowers its threshold and takes away more headroom.

The loads are now nfet_01v8_lvt at 4/4 (the same 16 um²), which drops the load stack by about 0.15 V, and the second-stage device is an lvt 1.2/2 sized so that n1 stays within 60 mV of da. The pair keeps at least 0.15 V beyond saturation at every crossing of ff and ss with 1.62 V and 125 C, and the offset moves by at most 0.35 mV between 25 and 125 C at each crossing (hand operating-point runs, schematic).

The tail device still leaves saturation at ss, 1.62 V and -40 C (50 mV across it against 120 mV of saturation voltage), as before this change, because V_EB, the pair's Vsg and the pair's degeneration take 1.57 V there. Its current drops by about a fifth and the offset moves by about 1 mV between -40 and 25 C at that crossing.

The tail is now cured as well. doc/failures/ctat_ota_tail_saturation.md has the change (a pair of 16/1.5 with a quarter of the degeneration and a 23 pF Miller capacitor) and the cures that failed.
