# Drawn comparator kicked the shared bias line

The comparator took its tail bias from the shared ibias gate line through a local NMOS copy, and the latch tail hung on the preamplifier's ptail. The one-row drawing ran the clock nets beside ibias, ptail and tail (clkb to ibias 12.1 fF, clk to ptail 12.6 fF, clkb to tail 13.4 fF). Every clock edge moved ibias, which also sets the integrator's tail and folding sinks, so out carried a clocked ripple while the channel was idle. cmp_ramp did not show it, because it drove inp from 40 pF through 1 kOhm.

The comparator now has two sinks of its own in bias_gen, one into its preamplifier diode (ptail) and one into a separate latch-tail diode (lbias), each held by a 50 um² MOS capacitor inside the comparator. No comparator node sits on ibias. The drawing keeps the clocks away from ptail, lbias and tail (see comparator_compact_redraw.md).

The idle_ripple bench guards it: the channel's analog top with every select line low and the clock running, peak-to-peak of out over 20 clocks after 10. The row limit is 3 mV. Figures from `signoff sim signoff/thuslope.toml idle_ripple --corner X`, with the extracted integrator and comparator and the other blocks from their schematics:

| Comparator | Corner | out at 2.5 MHz (mV) | out at 20 MHz (mV) | ibias at 2.5 / 20 MHz (mV) |
|---|---|---|---|---|
| on ibias, one-row drawing (e8e8a67) | tt | 30.07 | 36.90 | 77.9 / 53.4 |
| | slow_cold | 22.13 | 31.76 | 66.8 / 44.5 |
| | fast_hot | 34.55 | 37.35 | 90.9 / 61.3 |
| own bias branches, five-row drawing | tt | 0.48 | 0.36 | 0.037 / 0.034 |
| | slow_cold | 0.17 | 0.18 | 0.028 / 0.026 |
| | fast_hot | 0.85 | 0.63 | 0.049 / 0.045 |

The first attempt met the row, so no further attempts were needed. On the schematic (`--schematic`) the old circuit gave 0.77 and 1.13 mV at tt and the new one 0.36 and 0.67 mV. What remains is the latch's reset kick through the preamplifier's input pair, since prem and prep dip by several hundred mV at the rising clock edge and the tail follows by about 40 mV. The MOS capacitors made no difference on the schematic and are there for what the layout couples onto the bias diodes.

`signoff sim signoff/thuslope.toml chan --corner tt` on the extracted core with the new comparator counted 70 at k = 128 against a prediction of 69.28 (+0.72 LSB, as in the clean-clone run), and -0.5 LSB at k = 32 and 96. The other corners of chan and the supply benches were not rerun. The comparator draws 1 uA more than before, for the latch-tail diode.
