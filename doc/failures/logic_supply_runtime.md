# The logic on transistors in the supply run

The supply figure is made in two runs of the same clocks. The channel deck (benches/supply.sp) runs the analog blocks with the sequencer in d_cosim, and the sequencer's image writes one line a rising edge with what the sequencer samples and every register it holds (clocks.txt). The synthesized sequencer on the kit's cells (414 cells of sky130_fd_sc_hd, 4,458 transistors, and one clkbuf_16 for the clock tree) then runs alone in benches/supply_logic.sp, driven by those inputs and loaded by the steer's select drivers and the host's 20 fF. The two currents are added over the same window, from one done strobe to the next.

## The whole channel with the cells took 91 minutes

The first deck put the cells in place of d_cosim beside the analog blocks. Each accepted time point cost about 0.23 s, and a clock needs about 170 of them, so the 2.5 MHz run at tt took 91 minutes on one thread with KLU. It gave 39.85 uA against 37.40 uA with d_cosim. That deck also launched the host's outputs on the sampling clock edge and left its bridges at 0.9 V at the operating point. It was dropped.

## The cells alone from reset

The cells alone from reset cost 13 to 15 s of one core a clock at the project's reltol of 1e-4 (94 points a clock), and the window needs the reset, the trip search and the k = 32 conversion first, about 300 clocks at 2.5 MHz and 480 at 20 MHz. Looser tolerances were tried on a free-running stretch of the cells and on a 30-clock stretch of the window at tt:

| setting | points a clock | result |
|---|---|---|
| reltol 1e-4 | 94 | reference |
| reltol 1e-3 | 36 | the count stopped counting after a few clocks |
| reltol 1e-3, vntol 1e-4, abstol 1e-9, bypass | 38 | a counter flop missed one edge in every 50-clock segment, 24 clocks in |
| the same with trtol 2 or 3 | 58 to 87 | flops missed edges after 2 and 25 clocks |
| the same with trtol 1 or 4, or with a clock source that forces 8 steps on each edge | 49 to 111 | no missed edge in 30 clocks, and the same charge to 4 digits |

A looser setting passes or fails from one stretch to the next, so the deck keeps reltol 1e-4, and the bench checks the state of every flop of the cells against the sequencer's record a quarter period before every rising edge. A run with a wrong state fails. Some of these misses may have been the clock race below, and the looser settings were not tried again after its fix.

## A slow clock edge on 64 clock pins

With every clock of the 2.5 MHz window simulated at reltol 1e-4, each of the four 50-clock segments still failed the state check, 26 to 48 clocks in. In one of them the count went from 10101 to 10011 in one clock of the discharge. The bench's clock (2 ns edges through 100 Ohm) drove the 64 flops' clock pins directly, because the synthesized netlist has no clock tree, and over such a slow edge one flop's new count reached another flop's D before that flop had closed. The routed block's clock tree gives edges of a few hundred ps, on which the flow's hold check holds. `make synth` now puts one clkbuf_16 of the kit between the clock port and every clock pin (thuslope.netlist --clock-buffer), and the buffer's current is part of the logic's figure.

## Segments started from the record

A segment of the window starts a quarter period before a rising edge, where the clock is low and every slave latch holds. `.ic` sets both nodes of each slave latch from the record, and the operating point solves the rest. Without the `.ic` the operating point left flops near 1.14 V. With it the first Newton run fails after 100 iterations and gmin stepping finds the point, so the deck sets noopiter, which halves the 100 s of that operating point. Segments run side by side, each on one thread. A run of the cells holds 2.8 GB, mostly the kit's model cards copied for each transistor, and eight at once ran the 24 GB machine out of memory. With four at once beside the other benches, a clean-clone `.ci/run` of 5925e47 took 40.2 minutes and 227.7 CPU-minutes, against 16.8 and 80.8 before the logic joined the supply benches, so at most two run on the machine at a time and each window samples fewer clocks.

The segments of one clock of the cells still cost about 15 s of one core, so CI simulated runs of 10 clocks at the start and the end of each window and one of 12 across the change from charge to hold to discharge, 32 clocks in all (the end run is now 3 clocks, below). A segment starts while the channel deck is still running, as soon as the clock log fixes it. The clocks that open or close a phase draw charges of their own (the load, the count that wraps at the start of the discharge, the done), and all of them lie in those runs. Every other clock takes the mean charge of the sampled inner clocks of its phase (the sequencer's state after its edge). On the every-clock run of the 2.5 MHz window at tt (`make supply_logic` at 6916c9b, 199 clocks, no flop state wrong) the cells drew 3.176 uA, and the sampled clocks of that same run, taken this way, give 3.180 uA. Runs of 12 and 8 clocks gave -0.4% and +2.1%. Taking the phase means over every sampled clock, the opening and closing ones too, had given +3.6% to +8%.

## The cells slow every bench beside them

The clean-clone CI run of 6916c9b took 2,548 s (42.5 minutes). Its benches other than supply ran about three times longer than alone: chan at tt took 15.4 minutes of wall time against 4.6 CPU-minutes alone, and a ratio sample 45 s against 11 s. A run of the cells sweeps 2.8 GB of per-transistor model cards, and the machine's 8 cores share one 8 MB L3 cache. Six 3-clock segments side by side each took 183 to 203 s of CPU against 138 s alone. `signoff sim signoff/thuslope.toml supply --corner tt` on its own took 17.9 minutes and 50.7 CPU-minutes, with the 20 MHz deck already cut to k = 96 first and 420 clocks. Two thirds of that was the cells. Looser tolerances stay out (above), and so does bypass: on a 3-clock segment it cut the transient by 20%, but it moved single clocks' charges by 2 to 3% and the clock input's by 25%. `.option chgtol=1e-13` halved the points and gave a first clock of 2.00 pC against 1.67 pC.

So the supply bench runs fewer clocks, of both decks and of the cells:

- The supply decks' images raise start with the reset (chan_stim START_CLOCKS = 4), so the search owed after reset is the first conversion's own. That takes one search out: 22 clocks at 2.5 MHz and 84 at 20 MHz.
- The 20 MHz deck starts out at vcm (0.6 V) instead of 0.65 V. Out moves eight times less a clock there, so the search after reset takes 18 clocks instead of 101. The deck runs k = 64 first instead of k = 96. A k = 64 charge moves out by about twice the I_REF step that stopped k = 32. A window that holds a trip search now fails the bench, so a first conversion that ends as a dead source cannot pass unseen. The 20 MHz window starts at edge 129 instead of 345, and the deck stops at 345 clocks instead of 620. The 2.5 MHz window starts at edge 76 instead of 98, and that deck stops at 285 clocks instead of 300. In standalone runs of the decks at tt with the extracted core, the analog currents did not move: 37.1855 uA at 2.5 MHz and 43.3636 uA at 20 MHz, against 37.185 and 43.3633 uA before.
- The end run of the cells holds 3 clocks instead of 10: the last inner clock of the discharge, its closing clock and the done. It is the last run of the bench, and the one that the bench waits for. An every-clock run of the 2.5 MHz window of the new deck at tt had 199 clocks in five 40-clock segments side by side (89 CPU-minutes), and no flop state was wrong. The cells drew 3.1759 uA in it. The sample plan taken from the same clocks gives +0.31% with the 3-clock end run, +0.02% with 10 clocks, +0.54% with 2 and -0.33% with 4. The bench's own sampled runs start from `.ic`. Their first clock drew up to 8.5% more than the same clock of the every-clock run, and single clocks later in a run differed by up to ±7%, mostly cancelled by the next clock. Together that put the bench's standalone figure at 3.188 uA (+0.4%).
- The runs of the cells share three places instead of two, so the last 20 MHz runs need not wait for the 2.5 MHz ones.
- The cells run on the 2.5 MHz window only. Their charge per clock does not depend on the clock: in the clean-clone run of 2168cfe, with both windows sampled on the cells, it was 1.2756 pC at 2.5 MHz and 1.2797 pC at 20 MHz. Each clock of the 20 MHz window now takes the charge of the clock as far from the start of its phase's run in the 2.5 MHz window, or in the second half of the run as far from its end. So every clock that opens or closes a run takes its like. Both windows must run the same phases, or the bench fails. From the sampled clocks of that run this gives 25.51 uA at 20 MHz, against 25.59 uA from the 20 MHz window's own cells (-0.3%). The clock input gives 0.391 against 0.344 uA; that figure is printed, not added. In that run the 20 MHz window's three runs of the cells took 22 minutes of wall time on the loaded machine.
- `make check` runs the tests beside the sign-off instead of before it, which took 2 minutes of one core.
- The first run of the k = 64 deck still ran k = 96: the cosimulation images take their parameters from the Makefile's rules but did not depend on the Makefile, so `make cosim` kept the old image. Every image now depends on the Makefile.
- `make signoff` starts the three configurations side by side, the channel first, and prints each log whole when its run ends. The two drawn blocks take about three minutes, which used to come before the channel's longest bench.

## The clean-clone runs

`time bash .ci/run` in a fresh clone with an empty HOME, on 8 cores:

| commit | wall | CPU | what changed |
|---|---|---|---|
| 5925e47 | 40.2 min | 227.7 min | two supply benches, four places for the cells |
| 6916c9b | 42.5 min (CI's landing run) | not printed | one supply bench, 32 sampled clocks a window, two places |
| 2168cfe | 33.4 min | 220.5 min (user 218.4, sys 2.1) | shorter supply decks, the 3-clock end run, three places, configurations side by side |
| 0bd4287 | 27.7 min | 195.8 min (user 194.0, sys 1.8) | the cells of the 2.5 MHz window only, the tests beside the sign-off |
| 5bf83ad | 27.2 min | 190.6 min (user 188.9, sys 1.7) | one reader of the sign-off variables, the results tables; every value equal to 0bd4287's |
| 298be9c | 23.9 min | 169.9 min (user 168.4, sys 1.5) | images rebuilt with the Makefile; a clone in a temporary folder with no ../shared beside it, so the lock check was not applicable; every value equal to 5bf83ad's |

All six ended SIGNOFF PASS. In the run of 0bd4287 the channel's spec check took 1,426 s and its faults 219 s, and the channel's sign-off started 24 s after the run did. The supply bench printed 40.37 uA (37.19 analog, 3.19 cells) and 68.88 uA (43.36, 25.51).

The machine stays full for the whole run, so the wall time follows the CPU time. The CPU time is over the aim of 150 minutes. Each ngspice run here costs more CPU when others share the machine. Two signoff sims of the ratio bench (two runs each) took 170 s of CPU alone, 211 to 273 s with four side by side, and 251 s with six side by side. chan at tt took 455 s of CPU alone at 2168cfe, and 348 s at 7007985 on the same deck and netlist a few minutes later. The 3-clock segment of the cells took 139 s and, three hours later, 123 s. So single runs vary by tens of percent from one hour to the next. In the run of 0bd4287, the three runs of the cells took 19 minutes of wall time and the two supply decks 18. Those are summed over runs side by side, out of about 209 for all of the channel's runs. chan, ratio, model and testmode took 43, 35, 28 and 24. A cut to 150 CPU-minutes needs those benches shorter, not only the cells.

## The clock input

Before the clock buffer, the bench's clock source charged the 64 clock pins. A capacitive load gives that charge back on the falling edge, so the source's mean current is close to zero, and its half-wave current depended on how the edge was stepped (0.40 to 0.57 pC a rising edge over the same clocks). The bench takes the source's charge over the half period around each rising edge instead and prints it as clock_input_ua. With the buffer it is only the buffer's input, which the figure leaves out as the channel deck leaves out the comparator's clock input.
