# The string makes no noise in .noise

The model bench's noise deck puts 1 nA through one 135 um res_xhigh_po unit and reads its noise at 10 Hz. At tt it gave 2.3e-18 V²/Hz against 4kTR = 3.3e-15 V²/Hz for the unit's 199.5 kOhm, a ratio of 7e-4. The kit's body resistance depends on the voltage across it, so ngspice makes it a behavioural resistor, which has no noise, and only the two heads of about 130 Ohm remain.

The noise estimate therefore adds the strings' thermal noise by hand, 4kT/R at each source's output over the charge and the discharge, and the bench prints string_noise_ratio so that a kit which makes the body noisy shows. The same card also loses its temperature coefficient (pending row string_rt_flat).
