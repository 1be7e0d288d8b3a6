# Reference loop margin with vcm on the string

vcm was first made by a divider of two string units from vref12, which drew about 3 uA from the shared 1.2 V. Taking vcm from the reference string's mid-tap instead puts the 2 pF decoupling capacitor inside the forcing loop, where it shunts the lower half of the string above about 66 kHz. The ref_loop phase margin fell from 70.3 to 60.7 degrees at fast_hot and to 58.3 degrees at ff, 1.62 V and 125 C (ref_loop bench, schematic). A larger capacitor moved the crossover lower and made it worse (56.2 degrees with 8 pF at fast_hot).

The first-stage loads of the reference OTA are now lvt 8/4 in place of 4/8 (the same 32 um²), with the second stage doubled to match. The margin is back to 69.6 degrees at fast_hot and 66.5 degrees at ff and 1.62 V, and the lower load Vsg leaves the pair 150 mV beyond saturation at ss, 1.62 V and -40 C, where it had 70 mV.
