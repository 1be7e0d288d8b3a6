# thuslope

thuslope is the temperature channel of one heater site of a gas-sensor chip, on SKY130. It is a multiplying dual-slope converter. A CTAT current I_CTAT = V_EB/R is integrated for k·T1/128 clocks, and a reference current I_REF = 1.2 V/R then discharges the integrator back to the comparator trip point while a counter counts down from the host's preload. The PID controller of the site gets

    code = preload - N2,   N2 = k·(T1/128)·I_CTAT/I_REF

which is c·(r_set - r(T))·T1 with c = k/128, so the site needs no multiplier. Both currents come from strings of the same res_xhigh_po units, so R cancels in the ratio. The host reads r as temperature through a fixed quadratic fit made at the typical corner (thuslope/fit_tt.json) and a one-point offset taken at 25 C at the site's supply.

```
 vref12 ──► ref_src ──I_REF (sourced)──────┐        ┌──────── 40 pF cap_mim_m3_1 ──────┐
   │           │                           ▼        │                                  │
   │           └─I_TEST = I_REF/2 (sunk)─► steer ──► sum ──► integrator ──► out ──► comparator ──► cmp
   │                                        ▲  ▲            ▲ (PMOS-input                      ▲ clk
   │ ctat_src ──I_CTAT (sunk)───────────────┘  │            │  folded cascode)                 │
   │  (pnp_05v5, string, start-up)             │            vcm 0.6 V                          │
   └──► vcm 0.6 V (mid-tap of the ref string)  sel_ctat sel_test sel_ref ◄── thuslope_seq ◄────┘
 ibias ──► bias_gen ──► the other tails and cascodes (SystemVerilog: sequencer, 12-bit up/down counter)
               └─► cmp_ptail, cmp_lbias: two 1 uA sinks into the comparator's own diodes
```

Each conversion starts where the last one ended, at the comparator's trip point, and both of its ends cross that point downward with I_REF flowing, so the comparator offset, its delay and the logic latency cancel. A trip search runs after reset, after an overrange, when t1_long changes, before a conversion that does not directly follow a done, and before a conversion with a new k that follows a skipped discharge.

## Results

The figures below come from `.ci/run` in a fresh clone of commit 319db1e on 2026-12-24, with nothing beside it and an empty HOME (`signoff run` on the three configurations side by side, with the 339 tests beside them). It took 16.8 minutes of wall time and 110.2 CPU-minutes on 8 cores. All three configurations ended SIGNOFF PASS, with 36 of 36 rows and 5 of 5 faults in signoff/thuslope.toml. The lock check had no ../shared to compare, and `signoff lock` in the working tree of 319db1e passed. The tables are written from the values of the 319db1e run by `python3 -m thuslope.results`. A fresh-clone `.ci/run` of 655dcef, whose benches differ only in how string_rt.spi spells the string factor, gave the same spec/values.csv in all three configurations (18.0 minutes, 116.9 CPU-minutes). The netlist column says what was simulated. doc/datasheet.md has every row with its plots.

<!-- results table: written by python3 -m thuslope.results from a sign-off run; do not edit by hand -->

Values of `signoff run` at commit 319db1e (spec/values.csv of each configuration), one table a configuration.

signoff/thuslope.toml:

| row | limit | tt | slow_cold | fast_hot | unit | netlist |
|---|---|---|---|---|---|---|
| code_typical | -1 to 1 | 0.7184 |  |  | LSB | extracted core |
| code_corners | -2 to 2 | 0.7184 | 0.4651 | 0.6766 | LSB | extracted core |
| scale_k32 | -2 to 2 | -0.5 | 0 | -0.75 | LSB | extracted core |
| scale_k96 | -2 to 2 | -0.5 | -1 | -0.25 | LSB | extracted core |
| test_mode | 62 to 66 | 64 | 64 | 64 | LSB | extracted core |
| supply_current | at most 80 | 41.18 |  |  | uA | extracted core, sequencer on the kit's cells |
| temp_error | at most 3 | 0.0437 | 0.1383 | 0.1612 | C | sources, schematic |
| temp_error_mismatch | at most 3 | 1.036 (sample 13, worst of 20) |  |  | C | sources, schematic |
| pm_integrator | at least 55 | 76.11 | 79.08 | 71.78 | deg | extracted integrator |
| pm_ctat | at least 55 | 76 | 72.06 | 75.3 | deg | schematic |
| pm_ref | at least 55 | 71.43 | 78.47 | 66.71 | deg | schematic |
| startup_current | at least 100 | 272 (ramp_us=1, worst of 2) | 256.9 (ramp_us=1, worst of 2) | 242.5 (ramp_us=1, worst of 2) | nA | schematic |
| startup_time | at most 100 | 14.4 (ramp_us=1, worst of 3) | 26.53 (ramp_us=1, worst of 3) | 17.34 (ramp_us=1, worst of 3) | us | schematic |
| model_agreement | -1 to 1 | 0 | 0 | 0 | LSB | model, extracted core |
| inl_1024 (stretch) | -1 to 1 | -0.1297 | 0.1195 | 0.1128 | LSB | model |
| temp_step_1024 (stretch) | at most 0.7 | 0.6051 | 0.6081 | 0.6038 | C | model |
| logic_bench | at most 0 | 0 |  |  | count | sequencer and model in Icarus |
| logic_checks | at least 100 | 43,042 |  |  | count | sequencer and model in Icarus |
| logic_reset | at most 0 | 0 |  |  | count | sequencer and model in Icarus |
| flow_violations | at most 0 | 0 |  |  | count | routed sequencer, sky130hd |
| flow_setup | at least 0 | 33.75 |  |  | ns | routed sequencer |
| flow_hold | at least 0 | 0.13 |  |  | ns | routed sequencer |
| code_dem_typical | -1 to 1 | 0.7185 |  |  | LSB | extracted core, dem high |
| code_dem_odd_typical | -1 to 1 | -0.6772 |  |  | LSB | extracted core, dem high |
| supply_current_20mhz (stretch) | at most 80 | 75.32 |  |  | uA | extracted core, sequencer's cells of the 2.5 MHz window |
| steering_charge | at most 0.07 | 0.001556 | 0.001718 | 0.002544 | LSB | extracted core |
| comparator_decisions | at most 0 | 0 (fclk=2500000.0, worst of 2) | 0 (fclk=2500000.0, worst of 2) | 0 (fclk=2500000.0, worst of 2) | count | extracted comparator |
| idle_ripple | at most 3 | 0.4789 (fclk=2500000.0, worst of 2) | 0.1853 (fclk=20000000.0, worst of 2) | 0.8566 (fclk=2500000.0, worst of 2) | mV | extracted core |
| temp_error_fast_low_supply | at most 3 |  |  | 0.1892 | C | sources, schematic |
| temp_error_fast_low_supply_mismatch | at most 3 |  |  | 1.111 (vdd=1.62 sample 13, worst of 20) | C | sources, schematic |
| startup_zero_current | at least 100 | 272 | 256.9 | 242.5 | nA | schematic |
| startup_zero_time | at most 100 | 55.31 | 65.93 | 47.81 | us | schematic |
| test_mode_replica_mismatch | 62 to 66 | 64.53 (sample 11, worst of 40) |  |  | LSB | ref_src, schematic |
| swap_settle | at most 25.6 | 8.319 | 7.7 | 9.163 | us | sources, schematic |
| swap_settle_mismatch | at most 25.6 | 15.74 (sample 16, worst of 20) |  |  | us | sources, schematic |
| temp_error_dem | at most 1 | 0.0437 | 0.138 | 0.1615 | C | sources, schematic, both states |
| temp_error_dem_mismatch | at most 1 | 0.3423 (sample 1, worst of 20) |  |  | C | sources, schematic, both states |
| temp_error_dem_fast_low_supply_mismatch | at most 1 |  |  | 0.3683 (vdd=1.62 sample 1, worst of 20) | C | sources, schematic, both states |
| string_factor | at most 0.1 | 0.0002 | 0.0002 | 0.0002 | % | sources bench against the kit card |

signoff/integrator.toml:

| row | limit | tt | slow_cold | fast_hot | unit | netlist |
|---|---|---|---|---|---|---|
| pm_integrator | at least 55 | 76.11 | 79.11 | 71.73 | deg | extracted integrator |

- integrator_area (stretch): 35,776 um2 (the bounding box of integrator), at most 42,088; drawn integrator

signoff/comparator.toml:

| row | limit | tt | slow_cold | fast_hot | unit | netlist |
|---|---|---|---|---|---|---|
| comparator_decisions | at most 0 | 0 (fclk=2500000.0, worst of 2) | 0 (fclk=2500000.0, worst of 2) | 0 (fclk=2500000.0, worst of 2) | count | extracted comparator |

- comparator_area (stretch): 5323 um2 (the bounding box of comparator), at most 5400; drawn comparator

<!-- end of results table -->

The k = 128 errors lie within one count of quantization, and the chan bench prints the fractional part of the prediction and the residues beside them (at tt the prediction is 69.28 and the count 70). The 20 MHz supply figure uses T1 = 128 to keep the run short, with a k = 64 conversion ahead of the k = 128 one, because a k = 32 charge at T1 = 128 and 20 MHz ends as a dead source. A window that holds a trip search fails the supply bench. Every planted fault was caught in the same run: ref_miller_cap, startup_open and dump_tail_length in the circuits (the last through the steering charge that the model takes), hold_one_clock in the logic, and one layout fault of each drawn block.

The supply figure is the sum of two runs over the same clocks, from one done strobe to the next. The channel deck runs the analog blocks with the sequencer in d_cosim, and the sequencer's image logs what it samples and every register at each rising edge. The synthesized sequencer on the kit's cells (`make synth`, 414 cells and one clock buffer in place of the clock tree) then runs alone from that log (benches/supply_logic.sp), loaded by the steer's select drivers. Each segment of it starts from the logged state of every flop, set with .ic, and every flop is checked against the log at every clock. A clock of the cells costs about 15 s of one core, so CI simulates 25 clocks of the 2.5 MHz window (10 at its start, 12 across the change from charge to discharge, and 3 at its end), which hold every clock that opens or closes a phase, and gives every other clock the mean charge of the sampled inner clocks of its phase. Taken from the sampled clocks of an every-clock run of the 2.5 MHz window at tt (the supply deck of 2168cfe, 199 clocks in 40-clock segments, outside CI, schematic sources with the extracted core), that estimate was 3.186 uA against 3.176 uA for every clock (+0.31%). The cells' charge per clock does not depend on the clock: with both windows sampled on the cells it was 1.2756 pC at 2.5 MHz and 1.2797 pC at 20 MHz (clean-clone run of 2168cfe). So the 20 MHz figure runs only its channel deck, and each clock of its window takes the charge of the same clock of the same phase in the 2.5 MHz window. The bench fails if the two windows do not run the same phases. In that run this gave 25.51 uA for the cells at 20 MHz, against 25.59 uA from the 20 MHz window's own cells. `make supply_logic` simulates every clock of both windows outside CI (doc/failures/logic_supply_runtime.md).

The temperature rows are judged on the source schematics because the specification takes them from the schematic current ratio. The CTAT OTA's tail device once left saturation at ss, 1.62 V and -40 C, which gave most of a 0.81 C error at slow_cold. A pair of 16/1.5 with a quarter of the degeneration and a 23 pF Miller capacitor keeps it in saturation, and temp_error at slow_cold is 0.14 C in the run above with pm_ctat at 72.1 degrees there (doc/failures/ctat_ota_tail_saturation.md).

doc/crossings.md holds each block's shortest bench at the four crossings of the ranges, made by `make crossings`, and doc/long_conversion.md one whole-channel conversion at T1 = 1024 and 20 MHz on transistors, made by `make long` (554 counted against a prediction of 554.26, and 554 from the model). Both, and doc/dem_corners.md, were made with the earlier string factor (tc1 = -2.47e-3) and were not run again.

## Drawn core

The integrator and the comparator are drawn by one script a block, `layout/integrator.py` and `layout/comparator.py`, with `layout/magic.py` for the Magic runs and generated devices they share. Each places devices from Magic's generators and paints the wires from a device plan written in Python (`make gds`). The GDS goes to build/gds and is never committed. Both blocks are signed off alone in configurations of kind analog (signoff/integrator.toml and signoff/comparator.toml: Magic and KLayout DRC, netgen LVS, capacitance extraction and one row on the extraction at the three corners), and signoff/thuslope.toml simulates their extractions in every bench that holds them. `make core` draws both, signs them off and reruns the chan and testmode benches on the extracted core.

- Integrator (doc/integrator_layout.png, 35,776 um², 2.5 pF of extracted wiring). The lvt input pair is split into units of 5/1 in the order D A B B A B A A B D in its own n-well tied to tail. The folding sinks, their cascodes and the PMOS cascode mirror are interleaved L R R L. The 40 pF is a compact array of 20 MIM units of 31.5 x 31.5 um, four columns by five rows, with no dummy units. Both slopes integrate on the same capacitor, so its value and the matching of its units cancel. The first drawing had a ring of 22 dummy units around them, and the block shrank from 68,996 um² to 35,776 um² without it. Each unit's bottom plate (metal3) is on out and its top plate on sum, so sum carries the smaller parasitic. Metal3 and metal4 bridges join every pair of neighbours, and out leaves the array from a metal3 bridge of the top row. The planted layout fault (mim_contact_missing) leaves out the MIM contact of the top right unit, so that its capm floats, and LVS catches it. The figures of this paragraph come from `signoff run signoff/integrator.toml` at commit ed7f5ad, which ended SIGNOFF PASS with pm_integrator at 76.1, 79.1 and 71.7 degrees (tt, slow_cold, fast_hot) on the extracted integrator. The channel figures above were taken on this drawing.
- Comparator (doc/comparator_layout.png, 5,323 um²). Five rows are stacked bottom to top: the SR latch, output inverters and clock buffer; the preamplifier loads and the latch's NMOS; the latch's PMOS with its tail source; the preamplifier pair with its tail source; the two bias diodes with their MOS capacitors. Every row is mirror-symmetric about one axis with each twin net and device swapped across it, so prem and prep, xset and xrst, oset and orst see the same wiring, and only the output buffer on q is drawn once. The preamplifier and latch input pairs are common-centroid, A B B A left of the axis and B A A B right of it with a dummy at each outer end. Twins that cross the axis swap tracks in a crossover whose climbing twin alternates, the rows' halves stand 7 um apart so that no stub passes a crossover, and every metal3 spine stays more than Magic's 8 um coupling halo away from the axis. A vss line runs between every two routing channels, clock spines keep 5 um from the bias and tail spines, and so do the spines of the decision nets from those of prem, prep, inp and inn. Extracted, prem carries 32.2 fF, xset 14.4 fF and oset 23.5 fF, and the twins agree within 0.005 fF except for a few couplings to vss and the crossovers' residue of up to 0.08 fF. The clocks couple 0.07 fF to lbias, 0.03 fF to tail and nothing to ptail. doc/failures/comparator_layout_coupling.md records the seven one-row drawings and doc/failures/comparator_compact_redraw.md the stacked ones.

The comparator takes no bias from the shared ibias line. bias_gen sinks 1 uA into each of the comparator's two PMOS diodes, ptail for the preamplifier's tail and lbias for the latch tail, and each diode holds a 50 um² MOS capacitor to vdd (doc/failures/comparator_bias_kick.md). The idle_ripple row holds the ripple of out with the clock running and every select line low under 3 mV. The run above gave 0.48 and 0.37 mV at tt (2.5 and 20 MHz), 0.17 and 0.19 mV at slow_cold and 0.86 and 0.63 mV at fast_hot, against 30.1 and 36.9 mV at tt with the first comparator (`signoff sim signoff/thuslope.toml idle_ripple` on e8e8a67, extracted core). The same run printed 5,323 um² for the comparator (stretch row comparator_area, at most 5,400) and 35,776 um² for the integrator (integrator_area, at most 42,088). cmp_ramp now drives inp through the integrator itself, with a sine of current into sum.

Magic's extraction counts the metal4 over metal3 overlap under each MIM top plate, which the top plate shields in silicon. In the extraction of the same run it adds 1.75 pF between sum and out to the 40.17 pF of the 20 units, so the extracted feedback capacitance is about 4.3% high. Both slopes integrate on the same capacitor, so the code does not move, and only the swing estimate is pessimistic.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V for the analog blocks and the logic |
| vref12 | analog in | 1.2 V from the bench; it drives OTA gates only, and vcm is the reference string's mid-tap |
| ibias | analog in | 1 uA from the bench into an NMOS diode |
| clk | in | 2.5 MHz for T1 = 128, 20 MHz for T1 = 1024 |
| rst_n | in | asynchronous assert, synchronous release |
| start | in | sampled on a rising clock edge while idle; held high it gives back-to-back conversions |
| k[7:0] | in | coefficient 0 to 128; a larger value is clamped to 128 and flagged |
| preload[11:0] | in | signed setpoint term, two's complement |
| t1_long | in | 0 selects T1 = 128, 1 selects T1 = 1024 |
| test_mode | in | the half-scale replica of I_REF replaces I_CTAT |
| dem | in | 1 gives a rotation conversion: a sub-conversion in each rotation state, with the mirrors and OTAs of both sources swapped between them |
| code[11:0] | out | signed result, held until the next done; a count beyond the negative end saturates at -2048 with overrange. Every fault (time-out, dead source, stuck comparator) reads 2047 with overrange, because the code grows with temperature above the setpoint and the site's controller must turn the heater off |
| done | out | one-clock strobe when code is new |
| busy | out | high from start to done and during a trip search |
| k_error | out | k was above 128 for this conversion |
| overrange | out | a trip search or a discharge timed out, cmp stayed low after a charge of 16·T1/128 clocks or more, or the count saturated; reloaded at every done |

k, preload, t1_long, test_mode and dem are sampled when a conversion is loaded, so a change during a conversion takes effect at the next one.

## Rotation mode

With dem low, every conversion runs in rotation state 0 and every locked row is judged that way. With dem high, the sequencer's output rot swaps the elements that set I_CTAT/I_REF between two sub-conversions: the CTAT pass and copy stacks, the CTAT NMOS flip, the reference master and copy units, and both OTAs, which are chopped (input pair and load swap sides together). A conversion then runs a settle wait of G clocks in which rot goes to 1, the sub-conversion in state 1, a settle wait in which rot returns to 0, and the sub-conversion in state 0. Each sub-conversion charges for half of k·T1/128 clocks (an odd count gives its extra clock to each state in turn), and the code is preload - (N2a + N2b). The mean ratio carries the mismatch of what was swapped only to second order. doc/mismatch_budget.md has each group's share before and after. The strings and the pnp feed, 4% and 2% of the variance with dem low, are not swapped.

G is 64 clocks at T1 = 128 (25.6 us at 2.5 MHz) and eight times that at T1 = 1024. The swap bench (benches/swap.sp) steps both sources from one state to the other and back with their outputs held, and prints the time until both currents stay within 0.02 LSB of a code at T1 = 1024. The settle wait after a reset lasts G only when dem is high at that load, so that every dem-low conversion keeps its timing clock for clock.

The two settings carry different gain errors, so the host takes an offset for each at the one 25 C insertion. The ratio bench prints the step between them (dem_step_c). The rows temp_error_dem, temp_error_dem_mismatch and temp_error_dem_fast_low_supply_mismatch judge the mean ratio of both states through the same fixed fit (at most 1.0 C), code_dem_typical and code_dem_odd_typical run dem conversions at k = 128 and 77 on the extracted core at tt against k·(T1/128)·(r0 + r1)/2, and `make dem_corners` runs slow_cold and fast_hot outside CI (doc/dem_corners.md), and swap_settle holds the swap's settling under G.

## Using it

Two commands set up and run everything on a fresh machine of this kind (SKY130 under `$PDK_ROOT`, ngspice 45, Icarus Verilog 13, Magic, Netgen, KLayout, OpenROAD with Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`, and the `signoff` command on the path):

| command | what it does |
|---|---|
| `make chan` | builds the sequencer image and runs one whole-channel conversion on transistors, for example `make chan CORNER=ss VDD=1.62 T=125 K=32`, and prints the code beside k·I_CTAT/I_REF of the same corner's sources |
| `make check` | installs pytest and matplotlib if they are missing, prints `signoff/pending`, draws the core and runs `signoff run` on signoff/integrator.toml, signoff/comparator.toml and signoff/thuslope.toml side by side, with the tests beside them; any failure fails it |

`make testmode` prints the test-mode code against 64. Both run on the extracted integrator and comparator. `make gds` draws the core, `make core` also signs off both drawn blocks and reruns the chan and testmode benches on them, and `make crossings` runs each block's shortest bench at the four crossings of the ranges and writes doc/crossings.md. `make tables` writes gm/ID, V_EB, inverter delay and string R(T) tables to build/tables and says whether ngspice follows the card's R(T).

| command | what it does |
|---|---|
| `make model` | builds the real-number model, runs its tests, then the model bench at one corner (`MODEL_CORNER=tt`): block benches, one transistor conversion, the model in Icarus |
| `make logic` | runs the self-checking bench around the sequencer and the model and prints failures, checks and unknown outputs after reset |
| `make flow` | takes the sequencer through the stock OpenROAD flow on sky130hd into build/flow |
| `make synth` | synthesizes the sequencer with the flow's settings and writes it as a SPICE subcircuit of the kit's standard cells |
| `make supply_logic` | the supply benches at tt with every clock of each window simulated on the kit's cells, where CI samples 25 clocks of the 2.5 MHz window, outside CI |
| `make budget` | the sources bench at tt over its 20 samples and each group's share of the temperature error (thuslope.budget), outside CI |
| `make dem_corners` | the dem conversions at slow_cold and fast_hot, whose results doc/dem_corners.md records |
| `make swap` | the swap bench alone, at the three corners and over its samples |
| `make long` | one whole-channel conversion at T1 = 1024 and 20 MHz on transistors at tt, beside the model's count, into doc/long_conversion.md (about half an hour) |
| `make plots` | redraws the datasheet's plots in doc/ from the last sign-off run |

`signoff` is the sign-off command that the project needs. It is installed on the machine and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`. CI runs `.ci/run`, which calls `make check`.

## Simulation notes

- ngspice drops tc1 and tc2 of res_xhigh_po, whose body resistance is an expression. Every bench that holds a source therefore lengthens the string units by the card's factor 1 - 1.47e-3·(T - 25) + 2.7e-6·(T - 25)² at its own temperature (benches/string_rt.spi), and the fit was made the same way. The coefficients are those of the body in sky130_fd_pr's card for res_xhigh_po_1p41. The combined library that the benches load writes the body's tc1 as -1.47e-3 - 5e-7·rs, which is -2.47e-3 at typical, because it has the sheet resistance where sky130_fd_pr's card has its deviation from nominal (doc/failures/string_factor_card.md). The string_factor row holds the factor that the sources bench applies against the card (thuslope/string_card.py).
- The sequencer runs in ngspice's d_cosim (Icarus) in the channel benches, behind XSPICE bridges. The supply benches add the current of its synthesized cells from a run of their own over the same clocks.
- ngspice makes the voltage-dependent body of res_xhigh_po a behavioural resistor, which has no noise in .noise. The model bench's noise estimate adds the strings' 4kT/R by hand.
- The channel decks set `xtrtol=7`, because any XSPICE device otherwise lowers trtol to 1 for the whole circuit and doubles the run time. reltol stays at 1e-4.
- The channel benches start the integrator at 0.65 V with `.ic` rather than at a rail, so the first trip search is short. The 20 MHz supply deck starts it at vcm (0.6 V), since out moves eight times less a clock there, and both supply decks raise start with the reset, so that the search owed after reset is the first conversion's own.
- The prediction k·I_CTAT/I_REF comes from benches/prediction.sp, the sources alone at the corner's temperature with their outputs held at 0.6 V, which the chan bench (a command bench, thuslope/chan_bench.py) runs beside its conversion deck. The channel transients therefore carry no second copy of the sources, which cost about 30% of every time point.
- The sources bench settles every temperature point in rotation state 0 by 100 us and then in state 1 by 160 us within one transient, and writes ratio.dat (state 0), ratio_dem.dat (both states) and the factors of the ratio for the mismatch budget. Its transient starts from the all-zero state (`uic`), because under mismatch the operating point at t = 0 could put the strings' inner nodes at kilovolts with every source at zero. The replica and swap decks start the same way.
- A mismatch sample of the ratio bench sweeps eight temperatures from -40 to 125 C and a nominal run all 34. The deck tells them apart by the kit's mismatch switch, and the worst error of a sample lies at one end of the range (doc/failures/ci_runtime.md).

## Repository

| folder | contents |
|---|---|
| spice/ | one leaf subcircuit a file, the channel top and the source wiring |
| benches/ | ngspice decks, one a bench, the shared rig of the channel decks, the host side of the channel benches, and the Icarus benches of the model and the logic |
| rtl/ | the sequencer and its d_cosim wrapper |
| model/ | the real-number model of the analog blocks, and the channel model around the sequencer |
| flow/ | the stock OpenROAD flow's settings for the sequencer, its SDC and the script that runs it |
| layout/ | one drawing script a drawn block, and the Magic runs they share |
| thuslope/ | Python: sizing tables, code measurement, temperature fit, one-conversion runner, crossing runs, model bench, supply bench, flow report, netlist writer, plots |
| tests/ | pytest tests, the sequencer's Icarus testbench, planted faults |
| signoff/ | the channel's configuration and one for each drawn block, the copy of the locked limits, pending list |
| doc/ | the datasheet and its plots (`make plots`), plan review table, design-failure notes, the crossing and long-conversion results, and the pictures of the drawn blocks (made by `python3 -m layout --png`) |
