# CTAT loop bench settled on a false operating point at fast_hot

After bias_gen gained the comparator's two sinks, the clean-clone sign-off run of f1f28b8 failed pm_ctat at fast_hot. The ctat_loop deck's op put the string top at 3.07 V with the emitter at 0.53 V, and the deck's own check stopped it ("ctat_src operating point is off"). The same deck on the previous bias_gen gave 87.2 degrees. Moving the nodesets of e and r from 0.65 to 0.55 V, adding nodesets on every string tap, and loading the two new sinks from vdd all gave the same false point to the last digit, and more gmin and source steps moved the other two corners onto false points as well.

The deck now sets `.option rshunt=1e12`, a 1 TOhm shunt from every node to ground, which steers Newton off the false point. The shunts draw under 1 pA against the source's 0.25 uA. `signoff sim signoff/thuslope.toml ctat_loop --corner tt,slow_cold,fast_hot` gave 84.8, 73.8 and 87.2 degrees, the figures of the run before the change to within 0.003 degrees.
