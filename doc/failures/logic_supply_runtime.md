# The logic on transistors in the supply run

The supply figure is made in two runs of the same clocks. The channel deck (benches/supply.sp) runs the analog blocks with the sequencer in d_cosim, and the sequencer's image writes one line a rising edge with what the sequencer samples and every register it holds (clocks.txt). The synthesized sequencer on the kit's cells (414 cells of sky130_fd_sc_hd, 4,458 transistors) then runs alone in benches/supply_logic.sp, driven by those inputs and loaded by the steer's select drivers and the host's 20 fF. The two currents are added over the same window, from one done strobe to the next.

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

A looser setting passes or fails from one stretch to the next, so the deck keeps reltol 1e-4, and the bench checks the state of every flop of the cells against the sequencer's record a quarter period before every rising edge. A run with a wrong state fails.

## Segments started from the record

A segment of the window starts a quarter period before a rising edge, where the clock is low and every slave latch holds. `.ic` sets both nodes of each slave latch from the record, and the operating point solves the rest. Without the `.ic` the operating point left flops near 1.14 V. With it the first Newton run fails after 100 iterations and gmin stepping finds the point, so the deck sets noopiter, which halves the 100 s of that operating point. Segments run side by side, each on one thread.

The segments of one clock of the cells still cost about 15 s of one core, so CI simulates three runs of 16 clocks in each window: its start, the change from charge to hold to discharge, and its end. Every other clock takes the mean charge of the sampled clocks of its own phase (the sequencer's state after its edge). `make supply_logic` runs every clock of both windows at tt, outside CI.

## The clock pins

The synthesized sequencer has no clock tree. The 64 flops' clock pins are charged by the bench's clock source, which the falling edge gives back, so its mean current is close to zero. Its half-wave current depends on how the clock edge is stepped (0.40 to 0.57 pC a rising edge over the same clocks), so the bench takes the source's charge over the half period around each rising edge instead, about 0.13 pC. That charge is added to the logic's figure, as the clock buffers of the routed block would draw it from vdd.
