# Compact comparator: what the stacked drawing missed on the way

The comparator is now drawn in five rows stacked bottom to top: the SR latch, output inverters and clock buffer (with the output buffer at the left end); the preamplifier loads and the latch's NMOS; the latch's PMOS with its tail source; the preamplifier pair with its tail source; the two bias diodes with their MOS capacitors. Every row is mirror-symmetric about one axis with the twins swapped, and both input pairs are A B B A left of the axis and B A A B right of it, with dummies at the outer ends. Each row has a gate channel above and a contact channel below, and nets that span rows climb on metal3 spines, one each side. The one-row drawing took 16,300 um². The first stacked drawing took 4,708 um², passed DRC and LVS, and cut the clock couplings to ibias, ptail and tail to a few aF. It failed on the offset.

Trip points below come from a 0.1 mV-a-clock triangle with inn on the mid-tap network, run on build/extracted/comparator.spice from `python3 -m layout.comparator && signoff extract signoff/comparator.toml comparator`, up and down the triangle. The sensitivities come from the same deck with every twin capacitance averaged and one pair restored, or with a fixed capacitance added to the averaged netlist.

| Drawing | fast_hot, 2.5 MHz (mV) | fast_hot, 20 MHz (mV) | What was left |
|---|---|---|---|
| first stacked drawing, crossovers on the axis as in the one-row drawing | -0.71 to -0.89 | -0.70, -0.82 | latchtail-xset 0.16 fF above its twin, orst-xset 0.056, lsrc-xset 0.044 |
| 4 um between the halves of every row, balanced crossovers that alternate, spines 5.5 um from the axis | +0.29, +0.21 | +0.30, +0.18 | clkl-xset, clkl-q and clkl-prem 0.044 fF from the clkl spine, prem-xset 0.028 fF |
| 2.4 um between channels | +0.29, +0.21 | +0.20, +0.18 | prem-xset 0.022 fF between facing crossovers |
| twins routed first in each channel, so their crossovers sit next to their own row | +0.49 to +0.31 | +0.50, +0.38 | xset-vss 0.038 fF, clkl-xset 0.044 fF |
| clkl spine 7.5 um out, self-mirrored nets joined away from crossovers | +0.59, +0.51 | +0.50, +0.38 | orst-xset 0.035 fF from the orst spine 5 um from xset's crossover |
| 7 um between the halves | +0.49, +0.31 | +0.40, +0.38 | the same |
| spines beyond 9.9 um of the axis | +0.19 to +0.39 | +0.31, +0.18 | area 5,704 um² |
| 1.2 um between channels again, both tail sources with fewer and wider fingers | +0.19, +0.01 | +0.21, -0.02 | area 5,561 um² |
| vss line between channels | +0.19, +0.01 | +0.41, -0.12 (tt: +0.36, -0.26) | oset-prem 2.75 against oset-prep 1.30 fF, from their spines 1.1 um apart |
| spines of decision nets 5 um from the preamplifier's, vss track between crossovers | +0.19, +0.01 | +0.21, +0.09 | area 5,960 um² |
| kept: MOS capacitors and tail sources reshaped to lower rows | +0.09 to +0.29 | +0.21, +0.09 | 5,323 um² |

The causes, each with the rule that the script now follows:

- The crossover on the axis sat under the tail switch's stubs, so xset's metal3 jog ran beside latchtail's metal1 and xrst's did not. The halves of every row now stand 7 um apart (AXIS_GAP), so no stub comes near a crossover.
- The old crossover let one twin jog on metal3 while the other bridged on metal4 over 2.2 um, which left the first with about 2 um more metal2 (prem and prep to vss 0.23 fF apart over three crossings). Now the climbing twin takes a short metal3 L and the other follows its mirror image on metal2 through the middle track, so the two differ only in the layer of that L. The twin that climbs alternates from one crossing of a pair to the next.
- Magic couples shapes up to 8 um apart (sidehalo 8 in the kit's tech file), so a metal3 spine 4.5 um from a crossover took 0.044 to 0.057 fF more from the twin on metal3 than from its twin on metal2. Every spine now stands at least 9.9 um from the axis.
- Facing crossovers in neighbouring channels coupled prem to xset (0.022 fF moved the trip point by 0.2 mV at fast_hot). The twins now take the tracks next to their own row, and the vss line below keeps the channels apart.
- A self-mirrored net that crosses the axis in a channel with crossovers sees their asymmetry. Such a net now joins its halves in a channel without crossovers and runs as two halves elsewhere.
- The clkl track at the top of the latch row's gate channel faced tail at the bottom of the preamplifier row's contact channel (0.68 fF). A vss line now runs between every two channels, and clock spines keep 5 um from bias and tail spines.
- That vss line moved the spines, and oset's spine came to 1.1 um from prem's. The decision then kicked prem and not prep, which gave a band of 0.36 and -0.26 mV at tt and 20 MHz. Spines of nets that swing with the decision now keep 5 um from those of prem, prep, inp and inn, and where both kinds cross in one channel a vss track runs between their crossovers.

On the kept drawing, with every twin capacitance averaged, the trip points lie within ±0.12 mV at the three corners and both clock rates, so most of what is left at fast_hot is capacitive imbalance. Among the latch and preamplifier twins, the extracted couplings now agree within 0.005 fF except prem and prep to vss (12.33 and 12.26 fF), xset and xrst to vss (3.27 and 3.21 fF), orst-prem against oset-prep (0.381 and 0.356 fF) and orst-xrst against oset-xset (1.143 and 1.162 fF). inp and inn to vss differ by 0.08 fF, and q carries the output buffer.

The kept drawing's trip points at tt are +0.04 and -0.03 mV at 2.5 MHz and +0.17 and -0.06 mV at 20 MHz, and at slow_cold +0.11 and -0.07 mV and +0.13 and +0.01 mV. `signoff run signoff/comparator.toml` ends SIGNOFF PASS on it at 5,323 um², with no wrong decision at any corner or clock rate.
