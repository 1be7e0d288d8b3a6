# Drawn comparator decided one way whatever the input

The first drawn comparator passed DRC and LVS, but on its extracted netlist the cmp_ramp bench counted 43 wrong decisions of 105 at tt (53 at fast_hot, worst 19.8 mV), the same at 2.5 and 20 MHz. A waveform dump showed oset winning every evaluation, even with 26 mV between prem and prep. The layout was one row with two routing channels, and the tracks of oset and orst ran beside different neighbours over the clock buffer and SR latch. oset picked up 6.3 fF from clk, clkb and clkl against 1.2 fF on orst, and the clock edge that starts the evaluation decided.

The latch is now drawn mirrored about XMPLT, with the right half flipped. The set inverter sits on the orst side and the reset inverter on the oset side, so both cross-coupled nets keep their gates on one side and their drains on the other. The latch nets and the preamplifier outputs are routed first with three empty tracks on either side, twin nets get mirrored spines, and each clock spine sits at its drains, outside the latch. Extracted, oset and orst then see 0.39 and 0.38 fF from clkl. In `signoff run signoff/comparator.toml` (extracted) tt and slow_cold counted no wrong decisions at either clock rate, but fast_hot still counted 11 at 2.5 MHz and 10 at 20 MHz, worst 4.7 mV, so the row is not met yet. The remaining imbalance is about 0.4 fF between xrst and orst against xset and oset, plus orst to prem. It comes from the common-centroid latch pair, which cannot be mirrored.

## Second attempt: twin capacitances measured and rerouted

We measured the offset with a 0.1 mV-a-clock version of cmp_ramp (same input networks, 20 MHz) on build/extracted/comparator.spice from `python3 -m thuslope.layout_comparator --no-png && signoff extract signoff/comparator.toml comparator`. The drawn state gives -4.7 mV at fast_hot (-4.85 mV at 2.5 MHz), -0.15 mV at tt and +0.55 mV at slow_cold. The schematic without wire loads gives -0.01 mV at fast_hot. With every twin capacitance of the extracted netlist replaced by the mean of the pair, fast_hot falls to 0.00 mV, so the whole offset is capacitive imbalance.

Restoring one twin pair at a time on that averaged netlist (fast_hot, 20 MHz) shows where the offset comes from:

| Twin pair | Difference (fF) | Offset (mV) |
|---|---|---|
| clkl to prem and prep | 0.37 | beyond 6 |
| xrst and xset to vss | 0.49 | beyond 6 |
| orst and oset to vss | 0.60 | -5.3 |
| rstb-xset against setb-xrst | 0.24 | +3.7 |
| xrst and xset to vdd | 0.23 | -3.6 |
| orst and oset to vdd | 0.37 | -3.2 |
| orst-prem against oset-prep | 0.32 | -2.4 |
| orst-xrst against oset-xset | 0.38 | +1.8 |
| setb and rstb, q and qb, prem and prep to vss | up to 2.8 | under 0.2 |

The latch nodes therefore have to match within about 0.03 fF, and clkl to prem and prep closer still, for an offset under 0.5 mV. The clock kick on prem and prep is the worst because the preamplifier outputs are slow to recover. At fast_hot the contributions no longer cancel as they happen to at tt.

Each of these was drawn, extracted and measured the same way (offset at 20 MHz, extracted):

| Change | fast_hot (mV) | tt (mV) | What was left |
|---|---|---|---|
| latch pair ABBA, tail, BAAB, 8 units, w 4 um a side | -7.3 | -2.7 | xset and xrst both span the pair on separate tracks, latchtail-xrst 4.74 against 3.30 fF |
| latch pair A A, tail, B B, w 4 um | beyond +8 | +3.9 | vdd spine crosses the xset track, oset and orst drains on tracks 0 and 4 |
| drawn pattern, latch pair w 4 um | +1.2 | +2.0 | as before, with the latch less sensitive |
| A A, tail, B B with w 4 um, oset and orst spines 0.7 um either side of the axis on their drain side, no other spine over the latch, twins allowed on neighbouring tracks | +5.5 | +1.9 | prem, prep and rstb routes |
| the same with w 1 um | +6.3 | +2.5 | as above |

The fourth brought oset and orst, and xset and xrst, to within 0.1 fF of each other to vss and to clkl. What remains comes from the floorplan. The preamplifier sits at the far left, so prep crosses the left half of the latch on its own track (orst-prem 0.53 against oset-prep 0.20 fF), and the SR latch sits at the right, so rstb crosses the latch while setb does not. None of the changes beat the drawn state, which is kept.

The next layout must put the preamplifier on the latch axis too (its pair split as ABBA on one side and BAAB on the other), draw one NAND of the SR latch on each side so setb and rstb are mirror images, and cross oset and orst over the axis by a short layer swap. A single row with one pair of routing channels cannot give twins that cross the axis equal tracks, so this needs either a second row or a router that assigns twin tracks in mirrored pairs.

## Third attempt: a comparator less sensitive to twin imbalance

We first made the circuit less sensitive and measured it on the schematic at fast_hot (20 MHz, 0.1 mV a clock where the offset is small, up to 0.5 mV steps otherwise). A fixed 0.3 fF was added on one side only, between the nets named below, and the shift of the trip point was read:

| Schematic | clkl to prem (mV) | xset to vss (mV) | oset to vss (mV) | 1 mV decision at slow_cold (ns) | preamplifier time constant at slow_cold (ns) |
|---|---|---|---|---|---|
| before | -13.0 | +18.5 | +10.5 | 4.6 | 2.4 |
| kick caps 6 um a side | -3.0 | +17.0 | +10.0 | | |
| cross-coupled loads w 0.8 (gain 3 to 5.6) | -7.8 | +11.5 | +6.5 | | 4.9 |
| latch pair w 4 | -12.5 | +10.5 | +7.0 | | |
| clock switch above the tail mirror | -2.3 | +4.4 | +2.2 | 13.6 | 2.4 |
| switch above, loads w 0.8, latch w 4 and 2 | -2.4 | +1.2 | +0.6 | 16 | 5.3 |
| kept: loads w 0.8, latch pair w 8, latch cross pairs w 2 | -6.0 | +2.7 | +1.5 | 5.2 | 5.8 |

Two levers were rejected. Kick caps of 8 um a side with the higher gain and a w 8 latch pair gave a 33 ns time constant at slow_cold, and cmp_ramp (schematic, 2.3 mV a clock) then counted 2 wrong decisions at 20 MHz because prem and prep lagged the ramp by about 1 mV. Moving the clock switch above the mirror stops the charge on the mirror's drain from rushing into the pair, which is the largest single gain, but the latch then runs on 4 uA from the edge and took 14 ns to decide 1 mV at slow_cold and 24 ns at fast_hot once extracted. The kept design decides in 5.2 ns at slow_cold and passes `signoff sim signoff/thuslope.toml cmp_ramp --corner X` (schematic) with no wrong decision at tt, slow_cold and fast_hot, at 2.5 and 20 MHz. Its static supply current is unchanged, since only widths changed.

The drawn floorplan was kept (one row, latch mirrored about XMPLT), with the plan following the new widths. Extracted (`python3 -m thuslope.layout_comparator && signoff extract signoff/comparator.toml comparator`, then the 0.1 mV-a-clock deck), the trip point is now a band rather than a single flip:

| Corner | Extracted trip band (mV) | Centre (mV) |
|---|---|---|
| fast_hot | +0.45 to +0.92 | +0.68 |
| tt | +0.33 to +0.80 | +0.57 |
| slow_cold | +0.49 to +0.72 | +0.61 |

With every twin capacitance averaged, the fast_hot band moves to -0.25 to +0.22 mV, so the centre is still capacitive imbalance and the width comes from the previous decision, which the schematic does not show. `signoff run signoff/comparator.toml` (extracted) passes DRC and LVS and misses the row by a few decisions near the band:

| Corner | 2.5 MHz wrong (worst mV) | 20 MHz wrong (worst mV) |
|---|---|---|
| tt | 3 (1.05) | 0 |
| slow_cold | 1 (0.65) | 0 |
| fast_hot | 1 (0.85) | 2 (0.58) |

This is the best state so far by extracted fast_hot offset (+0.68 mV against -4.7 mV), and it is kept. The mirror-symmetric floorplan of the second attempt's conclusion (preamplifier pair as ABBA and BAAB on the latch axis, one NAND and one output inverter on each side, twin tracks assigned in mirrored pairs, vss shields beside clock wires) has not been drawn yet. It remains the next step. With the less sensitive circuit the latch nodes must match within about 0.05 fF for 0.5 mV, but clkl to prem and prep still within about 0.025 fF.

## Fourth attempt: mirror floorplan

The row is now mirror-symmetric about the latch tail switch, which is split into two 0.5 um halves that abut on the axis. The right half is the left half mirrored, with every twin device and twin net swapped, so prem, xset, oset, setb, q and nq sit on the left and their twins on the right. Devices without a twin (tail sources, bias mirror, clock buffer) are split into mirrored halves. XMNK1 became two 0.42 um units (0.84 in total) for this. Only the output buffer is drawn once, at the left end on q. In one row a pair can be common-centroid or be mapped onto its twin by the mirror, never both, and the pairs are drawn D A A | B B D: the extracted offset depends on equal wiring, not on gradients. Twin nets are routed as one unit on mirrored tracks. Twins that reach across the axis (prem and prep, oset and orst, q and qb) use two tracks four apart, with a short crossover on the axis. There the left net changes track on metal3 and the right net bridges over it on metal4.

We used a 0.1 mV-a-clock triangle with inn on the cmp_ramp mid-tap network to find the trip points, run on build/extracted/comparator.spice from `python3 -m thuslope.layout_comparator && signoff extract signoff/comparator.toml comparator`. Three problems showed up on the way, and each one gave a band of decisions that depended on the previous decision:

- With the crossing twins on neighbouring tracks, prem and prep shared 9.3 fF. The preamplifier then recovered too slowly from the latch kick, and at fast_hot and 20 MHz the comparator kept its last decision from -0.72 to +0.62 mV. Tracks four apart cut the coupling to 1.7 fF.
- With the set inverters, clock buffer and XMPLC drawn far from the latch, oset, setb, lsrc and clkb carried 15 to 80 fF. The latch runs on its 4 uA tail copy, and at fast_hot the winning output reached only 1.2 V within the 25 ns evaluation, so setb stayed near 1 V and the SR latch held the old state (band of ±1.2 mV). These devices now share the latch well or the next NMOS group.
- oset and orst, and setb and rstb, swing rail to rail in every evaluation and fall back at reset. Their wiring coupled more to the opposite preamplifier output than to their own (oset-prep 0.92 fF against oset-prem 0.26 fF). The reset edge therefore left about 1.3 mV on prem - prep that had not decayed 25 ns later, and decisions alternated over about 0.3 mV. With these couplings moved to vss in the netlist the band disappeared. The third attempt had the same imbalance (orst-prem 0.48 fF against oset-prem 0.17 fF), which explains its band. vdd and vss tracks now run between the latch outputs, the preamplifier outputs and setb, a tail-bias half sits between XMNXA and the set inverter, and a dummy separates the latch pair from XMPL3 and XMPL4. The SR latch outputs played no part here, since moving every coupling of q, qb, nq and nqb to vss changed nothing.

Among prem, xset and oset and their twins, the extracted couplings now match within 0.01 fF, except for the following, most of which come from the crossovers:

| Twin pair | Left (fF) | Right (fF) |
|---|---|---|
| prem and prep to vss | 14.82 | 14.92 |
| oset and orst to vss | 7.59 | 7.68 |
| oset-prem and orst-prep | 0.156 | 0.197 |
| clkl to oset and orst | 2.338 | 2.312 |

The third attempt had 39 twin pairs that differed by more than 0.03 fF, and this layout has 9. Apart from the four above, they are q, qb, setb and rstb pairs set by the output buffer on q (q to vss 16.8 fF against 12.5 fF). With every twin capacitance averaged, the trip points move by less than 0.02 mV. Trip points, extracted (up and down the triangle):

| Corner | 2.5 MHz (mV) | 20 MHz (mV) |
|---|---|---|
| tt | -0.01, +0.01 | -0.03 to +0.17, +0.04 |
| slow_cold | -0.01, +0.01 | +0.14, -0.09 |
| fast_hot | +0.08, +0.01 | +0.02, +0.08 |

`signoff run signoff/comparator.toml` (extracted) ends SIGNOFF PASS with no wrong decision at any corner or clock rate. This layout is kept.

## Fifth attempt: cross-quad input pairs

The preamplifier pair and the latch pair were redrawn as cross-quads in two-row columns, D A over D B left of the axis and B D over A D right of it, so the mirror with the twins swapped keeps each pair common-centroid in x and in y. The lower unit's gate and the upper unit's sources and drains meet in two small channels between the rows, and each net there climbs on metal3 to an outer channel, left of the axis and mirrored. Every input net then reaches both sides of the axis, so prem and prep, xset and xrst, and inp and inn all need crossovers. Every version had no Magic DRC error, and the two that went through `signoff run` passed its DRC and LVS. Trip points come from the 0.1 mV-a-clock triangle on build/extracted/comparator.spice at 20 MHz (up, down).

| Layout | Row height (um) | fast_hot (mV) | slow_cold (mV) | `signoff run signoff/comparator.toml` |
|---|---|---|---|---|
| fourth attempt, kept | 5.3 | +0.02, +0.08 | +0.14, -0.09 | PASS |
| cross-quads, units w 2.5 and 4 with one finger | 14.6 | -0.22, -0.17 | +0.80, -0.81 | 5 wrong at slow_cold, 20 MHz |
| the same with two fingers a unit | 10.2 | -0.40, -0.34 | +0.43, -0.49 | 1 wrong at slow_cold, 20 MHz |
| the same with four fingers a unit | 8.2 | -0.38, -0.32 | +0.57, -0.61 | not run |

Two faults were fixed on the way. A crossing unit is named after whichever twin starts further left, so the prep-named unit of the bottom channel lost its shield tracks and ran beside clkb (clkb-prem 6.5 fF). Shields now follow both twins. A prem and prep crossover in the bottom channel ran beside the tail switch's stubs on the axis (latchtail-prep 0.91 against latchtail-prem 0.78 fF). Each side then took its own spine in the bottom channel instead, and the fast_hot offset fell from -0.5 to -0.2 mV.

The slow_cold failure is memory, not imbalance. With every twin capacitance of the one-finger layout averaged, slow_cold still flips at +0.80 and -0.80 mV. The columns raise the row, so every gate stub and spine grows, and the nets that cross the axis run the whole latch. Against the fourth attempt, prem rose from 26.7 to 36.9 fF, latchtail from 16.6 to 23.8 fF, xset from 13.5 to 16.4 fF and oset from 19.6 to 22.3 fF (two fingers). On that averaged netlist, scaling the caps of oset, orst, xset, xrst, latchtail, setb and rstb by 0.8 cut the band to ±0.3 mV, and scaling prem and prep by 0.69 only to ±0.7 mV. Four fingers a unit made the row shorter but wider, which added horizontal track, and the band grew. The fourth attempt's layout is kept. The remaining imbalance of the cross-quads is the crossovers themselves (xset and xrst to vss 5.97 against 6.09 fF). The right net's metal4 bridge leaves the left net with about 2 um more metal2.

A cross-quad layout that meets the row has to keep the latch nodes near their fourth-attempt capacitances. One way is to put the cross-quad columns in the bottom channel's place, below the row, so the single-row devices keep their short stubs. Another is to let xset and xrst cross between the rows of the latch columns instead of in the bottom channel.

## Sixth attempt: common-centroid pairs in one row

Both input pairs were drawn in the single row as A B B A left of the axis and B A A B right of it, four units a side (1.25 um for the preamplifier and 2 um for the latch), with a dummy at each outer end. The mirror with the twins swapped then keeps each pair common-centroid in x however far its group sits from the axis, and one row centres it in y. A three-unit pattern (A B B left, A A B right) is common-centroid only when the units abut the axis. Our groups sit 8 to 30 um from it, so that pattern was dropped once the plan test showed its centroids apart. The preamplifier group was moved next to the latch well and the preamplifier loads to its side, to keep the crossing spans short.

Every input net now reaches both sides of the axis (prem, prep, xset, xrst, inp and inn), so each crosses on the axis. Extracted (`python3 -m thuslope.layout_comparator && signoff extract signoff/comparator.toml comparator`), prem rose from 26.7 to 49.3 fF, xset from 13.5 to 25.8 fF, latchtail from 16.6 to 31.4 fF and inp from 1.8 to 24.2 fF. DRC and LVS passed for every version. `signoff run signoff/comparator.toml` gave these wrong decisions at 20 MHz (none at 2.5 MHz):

| Layout | prem (fF) | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| fourth attempt, kept | 26.7 | 0 | 0 | 0 |
| three units a side, first routing | 45.6 | 1 (0.55 mV) | 0 | 0 |
| three units a side, inp and inn kept 8 um from q and qb, loads beside the preamplifier | 45.5 | 0 | 0 | 1 (0.63 mV) |
| A B B A and B A A B, the same routing | 49.3 | 1 (0.50 mV) | 2 (1.32 mV) | 0 |

On the last layout the 0.1 mV-a-clock triangle (extracted, 20 MHz) flips at +0.54 mV going up and -0.29 mV going down at slow_cold. At fast_hot the decisions alternate from -0.34 to +0.86 mV going up and from +0.73 to -0.47 mV going down.

Three couplings were found on the way, each by moving it to vss or scaling it in the extracted netlist and rerunning the cmp_ramp deck:

- inn sits on the bench's common-mode network (about 2 pF behind 0.6 MOhm), so charge from a net that holds the last decision stays there for microseconds. 0.3 fF between inn and q gave a wrong decision at slow_cold. With inp and inn kept 14 tracks (8.4 um) from q and qb, Magic extracts no coupling between them.
- The preamplifier tail, routed past the clock buffer, took 15 fF from clkb and 7.5 fF from ibias, against 9 fF each from clk and clkb in the fourth attempt, where the two clock phases cancel. That gave the wrong decision at tt. Shielding tail cut both but made slow_cold far worse (up to 8 wrong, 3.6 mV), so it was left unshielded.
- What remains is preamplifier memory from the prem and prep wiring. With every prem and prep capacitance scaled by 0.6, the wrong decision went away at each corner where this was tried (tt, slow_cold and fast_hot, on the three-unit layouts), while 0.8 was not enough at fast_hot. Averaging every twin capacitance, removing the kick caps, or moving every coupling of inp and inn to vss did not help at fast_hot. Narrower cross-coupled loads (0.6 and 0.7 um, so less gain and a faster preamplifier) made slow_cold worse (4 wrong, 2.4 mV, at 0.6 um).

The decks that reproduce the sign-off figures off-line must set `ngbehavior=hsa` (in a .spiceinit beside the deck), as `signoff run` does. Without it the same slow_cold deck and netlist counted 0 instead of 1 wrong decision.

A single row with common-centroid pairs doubles the wiring of every input net, and the preamplifier outputs then recover too slowly. The fourth attempt's layout is kept. A common-centroid layout that meets the row must keep prem and prep near 27 fF, for example with the preamplifier pair drawn on the axis (where prem and prep cross only a short span) or in columns below the row. It must also keep inp and inn 8 um from q and qb, and keep the tail away from the clock buffer.

## Seventh attempt: faster preamplifier and a stronger latch tail

The sixth attempt's layout is kept (both input pairs A B B A left of the axis and B A A B right of it), and the circuit was changed to live with its wiring. The preamplifier tail XMPT is now an 8x copy of ptail instead of 4x (w 64), with the diode loads XMNLA and XMNLB at w 2 and the cross-coupled XMNXA and XMNXB at w 1.6, so prem and prep keep their voltage and the load ratio stays 0.8. The kick caps and the input pair are unchanged. The latch tail source XMPLC is now a 6x copy (w 48). The plan draws XMPT and XMPLC as eight and six fingers a half, so the row gets longer but not taller. Extracted, prem is 49.9 fF, xset 26.0 fF and latchtail 31.4 fF.

The faster preamplifier alone made slow_cold worse. `signoff sim signoff/thuslope.toml cmp_ramp --corner slow_cold` (extracted comparator) counted 6 wrong decisions at 20 MHz, worst 2.7 mV, against 2 (1.3 mV) with the sixth attempt's sizes, and scaling every prem and prep capacitance by 0.6 no longer helped. The trip points below come from the 0.1 mV-a-clock triangle at 20 MHz on build/extracted/comparator.spice (`python3 -m thuslope.layout_comparator && signoff extract signoff/comparator.toml comparator`), going up and then down, with `ngbehavior=hsa`.

| Comparator | slow_cold (mV) | fast_hot (mV) |
|---|---|---|
| sixth attempt's sizes | +0.54, -0.29 | |
| XMPT 8x, latch tail 4x | +1.46, -1.17 | |
| the same with the input pair at w 10 | +1.40, -0.93 | +0.21, +0.18 to +0.37 |
| the same with the loads at l 0.5 (w 1 and 0.8) | +1.66, -1.27 | |
| XMPT 8x, latch tail 8x | +0.11, +0.02 | +0.27, +0.01 |
| XMPT 8x, latch tail 6x, kept | +0.07, +0.12 | 0.00 to +0.38, +0.33 to -0.04 |

This was not preamplifier memory. Sampled 2 ns before each evaluation, prem - prep followed the input on a straight line in both directions. It was the latch running out of time. With the 4x tail and the 8x preamplifier, the winning output reached only about 1.0 V by the end of the 25 ns evaluation at 1.5 mV input (1.14 V with the sixth attempt's sizes), so setb fell only to about 1.45 V and the SR latch kept the last decision up to 1.4 mV. With every capacitance of xset, xrst, oset, orst, latchtail, setb and rstb scaled by 0.6, the band closed (+0.05, +0.12 mV). Moving every coupling of q, qb, nq, nqb, qbuf and cmp, or every coupling between the latch nodes and prem and prep, to vss left it at about ±1.2 mV. We did not find why the faster preamplifier slows the latch. The preamplifier gain at slow_cold, read from the same samples, fell from about 5.2 to 3.8, but restoring it with a w 10 input pair did not help.

A stronger latch tail fixes it. The 8x tail left one wrong decision at fast_hot and 20 MHz (0.60 mV) in `signoff run signoff/comparator.toml`, as the third attempt found for a strong tail. The 6x tail is kept. `signoff run signoff/comparator.toml` ends SIGNOFF PASS with DRC and LVS clean and no wrong decision at tt, slow_cold or fast_hot, at 2.5 or 20 MHz. `signoff sim signoff/thuslope.toml cmp_ramp --corner X` (extracted comparator in that configuration) also counts none at the three corners. The schematic, run through the same cmp_ramp decks with the comparator leaf swapped in, counts none at either clock rate at the three corners. At tt and 20 MHz the extracted trip point alternates from +0.02 to +0.20 mV going up and from +0.25 to +0.07 mV going down. The margin is therefore the fast_hot band, which reaches +0.38 mV against the bench's 0.5 mV.

The mean supply current of the cmp_ramp deck at 20 MHz (bias generator and its 1 uA included) rose from 29.8 to 34.2 uA at fast_hot on the extracted netlists, and from 12.1 to 15.5 uA at tt on the schematics. The sixth attempt's conclusion that prem and prep must stay near 27 fF therefore did not hold once the latch tail was raised. The fault patch tests/faults/comparator_layout_slip.patch now wires the A units of the preamplifier pair to inn, and `signoff extract` then fails LVS.

The comparator's drawing later moved to layout/comparator.py (`python3 -m layout.comparator`), and it has since been redrawn in five stacked rows (comparator_compact_redraw.md).
