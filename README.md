# thuslope

thuslope is the temperature channel of one heater site of a gas-sensor chip, on SKY130. It is a multiplying dual-slope converter. A CTAT current I_CTAT = V_EB/R is integrated for k·T1/128 clocks, and a reference current I_REF = 1.2 V/R then discharges the integrator back to the comparator trip point while a counter counts down from the host's preload. The PID controller of the site gets

    code = preload - N2,   N2 = k·(T1/128)·I_CTAT/I_REF

which is c·(r_set - r(T))·T1 with c = k/128, so the site needs no multiplier. Both currents come from strings of the same res_xhigh_po units, so R cancels in the ratio. The host reads r as temperature through a fixed quadratic fit made at the typical corner (thuslope/fit_tt.json) and a one-point offset taken at 25 C.

```
 vref12 ──► ref_src ──I_REF (sourced)──────┐        ┌──────── 40 pF cap_mim_m3_1 ──────┐
   │           │                           ▼        │                                  │
   │           └─I_TEST = I_REF/2 (sunk)─► steer ──► sum ──► integrator ──► out ──► comparator ──► cmp
   │                                        ▲  ▲            ▲ (PMOS-input                      ▲ clk
   │ ctat_src ──I_CTAT (sunk)───────────────┘  │            │  folded cascode)                 │
   │  (pnp_05v5, string, start-up)             │            vcm 0.6 V                          │
   └──► vcm 0.6 V (mid-tap of the ref string)  sel_ctat sel_test sel_ref ◄── thuslope_seq ◄────┘
 ibias ──► bias_gen ──► every tail and cascode      (SystemVerilog: sequencer, 12-bit up/down counter)
```

Each conversion starts where the last one ended, at the comparator's trip point, and both of its ends cross that point downward with I_REF flowing, so the comparator offset, its delay and the logic latency cancel. A trip search runs after reset, after an overrange, when t1_long changes, before a conversion that does not directly follow a done, and before a conversion with a new k that follows a skipped discharge.

## Results

All figures below come from the schematic netlists (no block is drawn yet) with estimated wire loads, simulated by `signoff run signoff/thuslope.toml` in a clean clone through `.ci/run` on 2026-12-21, unless the row says otherwise. The verdict of that run was SIGNOFF OPEN: every row that can run is met, and the rows whose benches are not built yet are on the pending list.

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| code_typical, k = 128 error | ±1 LSB at tt | +0.33 LSB | | |
| code_corners, k = 128 error | ±2 LSB | +0.33 LSB | -0.60 LSB | +0.62 LSB |
| scale_k32 | ±2 LSB | -0.50 LSB | +0.25 LSB | 0.00 LSB |
| scale_k96 | ±2 LSB | -0.50 LSB | +0.75 LSB | -1.00 LSB |
| test_mode code | 62 to 66 | 64 | 64 | 64 |
| supply_current, 2.5 MHz, logic excluded | 80 uA at tt | 33.0 uA | | |
| supply at 20 MHz, logic excluded (printed only) | | 34.4 uA | | |
| temp_error | 3.0 C | 0.14 C | 0.73 C | 0.17 C |
| temp_error_mismatch, worst of 20 samples | 3.0 C | 1.71 C (sample 17) | | |
| pm_integrator | 55 deg | 77.4 deg | 80.0 deg | 72.8 deg |
| pm_ctat | 55 deg | 83.5 deg | 75.6 deg | 86.4 deg |
| pm_ref | 55 deg | 75.8 deg | 74.6 deg | 70.3 deg |
| startup_current, ramp 1 us and 1 ms | 100 nA | 273 nA | 242 nA | 278 nA |
| startup_time, ramp 1 us / 1 ms | 100 us | 15.3 / 3.5 us | 21.1 / 3.3 us | 15.1 / 6.0 us |
| comparator_decisions (project row), 2.5 and 20 MHz | 0 wrong | 0 | 0 | 0 |

The 20 MHz supply figure uses T1 = 128 to keep the run short. The k = 128 errors lie within one count of quantization, and the chan bench prints the fractional part of the prediction and the residues beside them.

Not built yet, and listed in `signoff/pending`: the real-number model and its rows (model_agreement, the two stretch rows), the logic bench around the model, the OpenROAD flow of the sequencer, the drawn and extracted integrator and comparator, the circuit fault that moves a model figure, the layout fault, and the logic on transistors in the supply bench. Until the core is drawn, the code rows are met on the schematic and not on an extracted layout.

## Drawn core

The integrator and the comparator are drawn by `thuslope/layout.py`, which places devices from Magic's generators and paints the wires from a device plan written in Python (`make gds`). The GDS goes to build/gds and is never committed. Both blocks are signed off alone in configurations of kind analog (signoff/integrator.toml and signoff/comparator.toml: Magic and KLayout DRC, netgen LVS, capacitance extraction and one row on the extraction at the three corners), and signoff/thuslope.toml simulates their extractions in every bench that holds them. `make core` draws both, signs them off and reruns the chan and testmode benches on the extracted core.

- Integrator (doc/integrator_layout.png, 68,996 um²). The lvt input pair is split into units of 5/1 in the order D A B B A B A A B D in its own n-well tied to tail. The folding sinks, their cascodes and the PMOS cascode mirror are interleaved L R R L. The 40 pF is 20 MIM units of 31.5 x 31.5 um inside a ring of 22 dummy units with both plates on vss. Each unit's bottom plate (metal3) is on out and its top plate on sum, so sum carries the smaller parasitic.
- Comparator (doc/comparator_layout.png). The whole block is mirror-symmetric about the latch's tail switch, with every twin net and device swapped across the axis, so prem and prep, xset and xrst, oset and orst see the same wiring. The preamplifier and latch input pairs are common-centroid with a dummy at each end, A B B A left of the axis and B A A B right of it. Their wiring crosses the axis and doubles the capacitance of prem and xset, so the preamplifier runs on an 8x copy of the bias and the latch tail on a 6x copy (doc/failures/comparator_layout_coupling.md records the seven drawings and why).

Magic's extraction counts the metal4 over metal3 overlap under each MIM top plate, which the top plate shields in silicon. The extracted feedback capacitance is therefore about 1.75 pF (4.4%) high. Both slopes integrate on the same capacitor, so the code does not move, and only the swing estimate is pessimistic.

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
| code[11:0] | out | signed result, held until the next done; a count beyond the negative end saturates at -2048 with overrange. Every fault (time-out, dead source, stuck comparator) reads 2047 with overrange, because the code grows with temperature above the setpoint and the site's controller must turn the heater off |
| done | out | one-clock strobe when code is new |
| busy | out | high from start to done and during a trip search |
| k_error | out | k was above 128 for this conversion |
| overrange | out | a trip search or a discharge timed out, cmp stayed low after a charge of 16·T1/128 clocks or more, or the count saturated; reloaded at every done |

k, preload, t1_long and test_mode are sampled when a conversion is loaded, so a change during a conversion takes effect at the next one.

## Using it

Two commands set up and run everything on a fresh machine of this kind (SKY130 under `$PDK_ROOT`, ngspice 45, Icarus Verilog 13, Magic, Netgen, KLayout and the `signoff` command on the path):

| command | what it does |
|---|---|
| `make chan` | builds the sequencer image and runs one whole-channel conversion on transistors, for example `make chan CORNER=ss VDD=1.62 T=125 K=32`, and prints the code beside k·I_CTAT/I_REF of the same corner's sources |
| `make check` | installs pytest if it is missing, runs the tests, prints `signoff/pending`, draws the core and runs `signoff run` on signoff/integrator.toml, signoff/comparator.toml and signoff/thuslope.toml |

`make testmode` prints the test-mode code against 64. Both run on the extracted integrator and comparator. `make gds` draws the core, `make core` also signs off both drawn blocks and reruns the chan and testmode benches on them, and `make crossings` runs each block's shortest bench at the four crossings of the ranges and writes doc/crossings.md. `make tables` writes gm/ID, V_EB, inverter delay and string R(T) tables to build/tables and says whether ngspice follows the card's R(T).

`signoff` is the sign-off command that the project needs. It is installed on the machine and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`. CI runs `.ci/run`, which calls `make check`.

## Simulation notes

- ngspice drops tc1 and tc2 of res_xhigh_po, whose body resistance is an expression. Every bench that holds a source therefore lengthens the string units by the card's factor 1 - 2.47e-3·(T - 25) + 2.7e-6·(T - 25)² at its own temperature (benches/string_rt.spi), and the fit was made the same way.
- The sequencer runs in ngspice's d_cosim (Icarus) in the channel benches, behind XSPICE bridges. Its supply current is therefore missing from the supply figure until the synthesized netlist runs on transistors.
- The channel decks set `xtrtol=7`, because any XSPICE device otherwise lowers trtol to 1 for the whole circuit and doubles the run time. reltol stays at 1e-4.
- The channel benches start the integrator at 0.65 V with `.ic` rather than at a rail, so the first trip search is short.

## Repository

| folder | contents |
|---|---|
| spice/ | one leaf subcircuit a file, the channel top and the source wiring |
| benches/ | ngspice decks, one a bench, the shared rig of the channel decks, and the host side of the channel benches |
| rtl/ | the sequencer and its d_cosim wrapper |
| thuslope/ | Python: sizing tables, code measurement, temperature fit, one-conversion runner, layout of the drawn core, crossing runs |
| tests/ | pytest tests, the sequencer's Icarus testbench, planted faults |
| signoff/ | the channel's configuration and one for each drawn block, the copy of the locked limits, pending list |
| doc/ | plan review table, design-failure notes, the crossing results and the pictures of the drawn blocks (made by `python3 -m thuslope.layout --png`) |
