# Supply bench with the logic on transistors is too slow for CI

The supply bench was rerun with the sequencer's synthesized netlist in place of d_cosim (benches/supply_logic.sp, 414 cells of sky130_fd_sc_hd with 4,458 transistors from the kit's cell netlists). Each accepted time point then cost about 0.23 s with ngspice's default solver, and a clock period needs about 170 of them. The first 20 clocks at tt took 762 s on one thread, while the whole 300-clock bench with the sequencer in d_cosim takes 5.9 minutes.

KLU halved the time (359 s for the same 20 clocks, with the same mean current to five digits), and the deck uses it. The whole 2.5 MHz run at tt still took 91 minutes on one thread, far above what CI can spend on one bench.

The transistor decks therefore run outside CI as `make supply_logic`, and the CI supply benches keep the sequencer in d_cosim. The transistor run gave 39.85 uA at 2.5 MHz against 37.40 uA with d_cosim, with the same 79.6 us conversion, so the logic adds about 2.4 uA.
