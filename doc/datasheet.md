# thuslope datasheet

thuslope is the temperature channel of one heater site of a gas-sensor chip, on SKY130. It hands the site's PID controller a signed count proportional to c·(T - T_set), with c = k/128 set on an 8-bit pin, so the site needs no multiplier. The channel is a multiplying dual-slope converter. A CTAT current I_CTAT = V_EB/R charges a 40 pF integrator for k·T1/128 clocks, and a reference current I_REF = 1.2 V/R then discharges it back to the comparator's trip point while a 12-bit counter counts down from the host's preload:

    code = preload - N2,   N2 = k·(T1/128)·I_CTAT/I_REF

Both currents come from strings of the same res_xhigh_po units, so R cancels and the ratio is V_EB/1.2 V. Each conversion starts where the last one ended, at the trip point, and both of its ends cross that point downward with I_REF in sum, so the comparator offset, its delay and the logic latency cancel. A back-to-back conversion carries the previous residue, so the quantization of a run of codes averages out.

![Channel and core](core_layout.png)

The analog blocks are hand-written SPICE subcircuits in spice/ (bias_gen, ctat_src, ref_src, steer, integrator, comparator). The sequencer is rtl/thuslope_seq.sv. The integrator and the comparator are drawn (layout/integrator.py and layout/comparator.py) and every channel figure below simulates their extraction.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V for the analog blocks and the logic |
| vref12 | analog in | 1.2 V; it drives OTA gates only |
| ibias | analog in | 1 uA into an NMOS diode |
| clk | in | 2.5 MHz for T1 = 128, 20 MHz for T1 = 1024 |
| rst_n | in | asynchronous assert, synchronous release |
| start | in | sampled on a rising clock edge while idle; held high it gives back-to-back conversions |
| k[7:0] | in | coefficient 0 to 128; a larger value is clamped to 128 and flags k_error |
| preload[11:0] | in | signed setpoint term, two's complement |
| t1_long | in | 0 selects T1 = 128, 1 selects T1 = 1024 |
| test_mode | in | the half-scale replica of I_REF replaces I_CTAT |
| dem | in | 1 gives a rotation conversion, a sub-conversion in each rotation state |
| code[11:0] | out | signed result, held until the next done |
| done | out | one-clock strobe when code is new |
| busy | out | high from start to done and during a trip search |
| k_error | out | k was above 128 for this conversion |
| overrange | out | a search or a discharge timed out, cmp stayed low after a charge of 16·T1/128 clocks or more, or the count saturated; reloaded at every done |

k, preload, t1_long, test_mode and dem are sampled when a conversion is loaded, so a change during a conversion takes effect at the next one.

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.62 V to 1.98 V |
| temperature | -40 C to 125 C |
| clock | 2.5 MHz at T1 = 128, 20 MHz at T1 = 1024 |
| vref12 | 1.2 V through 1 kOhm in every bench |
| ibias | 1 uA |
| corners | tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, passives high), fast_hot (ff, 1.98 V, 125 C, passives low) |

## Results

Every figure comes from the sign-off run in a fresh clone of commit 319db1e on 2026-12-24 (16.8 minutes and 110.2 CPU-minutes on 8 cores, `.ci/run`, which runs `signoff run` on signoff/integrator.toml, signoff/comparator.toml and signoff/thuslope.toml), unless its row names another run. The tables are written from that run's values by `python3 -m thuslope.results`. The netlist column says what was simulated. "Extracted core" is the extracted integrator and comparator (Magic, capacitance only) with the other blocks from their schematics. "Model" is the real-number model with the parameters that the model bench measured at the same corner on the extracted core.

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

The k = 128 errors lie within one count of quantization. At tt the prediction is 69.28 and the count 70. Each supply figure adds two runs over the same clocks, from one done strobe to the next: the analog blocks with the sequencer in d_cosim, and the synthesized sequencer on the kit's cells alone, driven from a log of every clock of the first run and checked against it flop by flop. CI simulates 25 clocks of the cells in the 2.5 MHz window (10 at its start, 12 across the change from charge to discharge, 3 at its end), every clock that opens or closes a phase among them, and gives every other clock the mean charge of the sampled inner clocks of its phase. One clkbuf_16 of the kit drives the cells' clock pins in place of the clock tree, and its current is counted with the logic. The cells run on the 2.5 MHz window only: each clock of the 20 MHz window takes the charge of its like in the 2.5 MHz window, since their charge per clock was 1.2756 and 1.2797 pC when both windows ran on the cells (clean-clone run of 2168cfe).

Every planted fault was caught in the same run: ref_miller_cap (pm_ref), startup_open (startup_zero_current), dump_tail_length (steering_charge, through the charge that the model takes), ctat_chopper_net (swap_settle, a state-1 chopper switch on the wrong net), hold_one_clock (the sequencer's bench), and one layout fault of each drawn block (a missing MIM contact in the integrator and crossed preamplifier halves in the comparator, both caught by LVS).

## Temperature transfer

![I_CTAT/I_REF against temperature](ratio_vs_temperature.png)

The host turns the ratio into temperature through the fixed quadratic fit made at tt (thuslope/fit_tt.json) and takes a one-point offset at 25 C. The ratio falls from about 0.65 at -40 C to 0.36 at 125 C.

![Temperature error](temperature_error.png)

The error after the 25 C offset, with the offset taken at the reading's supply, stays within 0.17 C at the three corners and within 1.04 C over the 20 mismatch samples at tt (sample 13; 1.11 C at fast_hot with 1.62 V, sample 13), with dem low. With dem high the same samples stay within 0.35 C at tt and 0.37 C at fast_hot with 1.62 V. The string factor is that of sky130_fd_pr's card, and the fit was made with it. The slow_cold error fell from 0.81 C when the CTAT OTA's tail was cured (doc/failures/ctat_ota_tail_saturation.md). The mismatch error grows away from 25 C, as the mirror mismatch scales with 1/T.

ngspice drops the temperature coefficients of the res_xhigh_po body. Every bench that holds a source therefore lengthens the string units by the card's factor 1 - 1.47e-3·(T - 25) + 2.7e-6·(T - 25)² at its own temperature, with tc1 and tc2 of the body in sky130_fd_pr's card for res_xhigh_po_1p41, and the fit was made the same way. The string_factor row holds the applied factor against the card within 0.1%. Without that correction the simulated V_EB would be off by +1.9 mV at -40 C and -4.5 mV at 125 C, because the pnp is biased at V_EB/R (the sources at tt on the schematic, at d5c7931, once with the factor and once with R held flat).

## Rotation mode

The error over the mismatch samples is a gain error of the ratio, which a one-point offset taken without a chamber cannot remove. With dem high, a conversion averages two sub-conversions. Between them the CTAT pass and copy stacks, the CTAT NMOS flip and the reference master and copy units swap roles, and both OTAs are chopped, so their mismatch cancels in the mean ratio to second order. These groups hold 95% of the variance at tt with dem low (doc/mismatch_budget.md, `make budget` at d5c7931). The strings and the pnp feed are not swapped, so vcm stays on the reference string and a swap is a small step.

![Temperature error with dem low and dem high](temperature_error_dem.png)

| quantity | dem low | dem high | run |
|---|---|---|---|
| worst error over the 20 samples at tt | 1.036 C | 0.342 C | fresh-clone run of 319db1e, schematic |
| same at tt and 1.62 V | 1.089 C | 0.367 C | `make budget` (`signoff sim signoff/thuslope.toml ratio --corner tt`) at d5c7931, schematic |
| same at fast_hot and 1.62 V | 1.111 C | 0.368 C | fresh-clone run of 319db1e |
| step between the two readings at 25 C over the samples at tt | | -4.47 to 2.83 C | fresh-clone run of 319db1e (dem_step_c) |
| k = 128 and k = 77 codes against k·(r0 + r1)/2 at tt | | +0.72 and -0.68 LSB | extracted core, fresh-clone run of 319db1e |
| the same at slow_cold and fast_hot | | -0.42 and -0.18, -0.78 and +0.86 LSB | extracted core, `make dem_corners` at d07ee67 (doc/dem_corners.md), with the earlier string factor |

The host takes an offset for each setting at the one 25 C insertion, since the two readings differ there by a few degrees in a part with mismatch. Each setting then reads through the same fixed fit.

A swap settles to 0.02 LSB of a code at T1 = 1024 within 8.3 us at tt, 7.7 us at slow_cold and 9.2 us at fast_hot, and within 15.7, 19.1 and 16.8 us at worst over 20 samples at tt, slow_cold and fast_hot (`make swap` and `signoff sim signoff/thuslope.toml swap --corner slow_cold,fast_hot --samples 20` at 319db1e, schematic). The settle wait G is therefore 64 clocks at T1 = 128 (25.6 us at 2.5 MHz) and 512 clocks at T1 = 1024. vcm moves by up to 7.7 mV at a swap over the samples (fast_hot; 6.9 mV at tt), because it is half the reference string's top and the chopped OTA offset changes sign. sum, out and the comparator's inn follow vcm, and it settles inside G.

After a reset, the first search wait lasts G only when dem is high at that load. With dem low every register and output is the same as before the rotation mode, clock for clock. The synthesized sequencer grew from 3,984 to 6,032 um² with the phase counter and the rotation flags.

## Code against k

![Count against k](code_vs_k.png)

The k = 32 and 96 counts of the chan bench lie within one count of k/128 times the k = 128 count at every corner.

## Real-number model

model/thuslope_model.sv is the analog part of the channel as its equations: the steered currents, the integrator with finite gain and leakage into sum, the charge of each steering pair, the out offset while a current is in sum (I/gm of the integrator), and a comparator with offset and a decision delay after the falling clock edge. model/thuslope_channel_model.sv puts it under the real sequencer. The model bench (`make model`, `python3 -m thuslope.model_bench`) measures the parameters at each corner on the same netlists as the channel benches, runs one transistor conversion at k = 128 and T1 = 128, and then runs the model in Icarus. The figures of this section come from the model bench of the fresh-clone run of 319db1e.

| parameter (model bench) | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|
| I_CTAT at 0.6 V | 272.0 nA | 256.9 nA | 242.4 nA | ratio |
| I_REF | 502.5 nA | 393.7 nA | 669.8 nA | ratio |
| I_TEST | 251.2 nA | 196.8 nA | 334.8 nA | ratio |
| integrator capacitance from a 0.5 uA bench current | 41.82 pF | 46.70 pF | 37.20 pF | model_steer |
| integrator DC gain | 71.2 dB | 71.5 dB | 68.3 dB | int_loop |
| drift of out with every current in the dump, as a current | 1.7 pA | 1.8 pA | 22.9 pA | model_steer |
| charge of an I_CTAT / I_REF steering pair | -0.15 / 0.17 fC | -0.03 / 0.24 fC | -0.39 / 0.29 fC | model_steer |
| out offset while I_CTAT / I_REF is in sum | -5.15 / +9.52 mV | -4.27 / +6.53 mV | -5.27 / +14.55 mV | model_steer |
| comparator trip point above vcm | 0.006 mV | 0.023 mV | 0.099 mV | model_comparator |
| comparator decision delay | 10.1 ns | 14.3 ns | 12.1 ns | model_comparator |

The drift of out with every current in the dump is read from 2.6 to 7.4 us after the bench starts, so it holds the end of the blocks' settling as well as junction leakage, and the model takes it as a constant leakage. Over 90 us of conversion at fast_hot it moves out by 0.06 mV, under 0.01 LSB at T1 = 128 and about 0.06 LSB at T1 = 1024.

The model is held against the transistors on one conversion at each corner. It starts from the transistor run's out half a clock before the charge, and both runs end where their own comparator stops them.

| corner | transistor count | model count | out - vcm after done, transistors / model |
|---|---|---|---|
| tt | 70 | 70 | -20.93 / -20.94 mV |
| slow_cold | 84 | 84 | -13.93 / -13.93 mV |
| fast_hot | 47 | 47 | -30.82 / -30.85 mV |

In the run of bcdab70 with the first comparator, model_agreement at slow_cold was +1: both runs carried the same charge, and the transistor comparator stopped the discharge one clock earlier, on a decision that lay within about 0.1 mV of its trip point. With the comparator on its own bias branches it reads 0 at every corner. The model run through its own searches from reset also gives 0 at every corner.

The stretch rows run the model at T1 = 1024 and 20 MHz with each corner's parameters. It sweeps I_CTAT/I_REF in 200 steps over the range that -40 C to 125 C gives at that corner, and at each step it takes the mean count of eight back-to-back conversions after a search. The INL is the largest distance from the least-squares line, and the temperature step is the largest temperature change of one count over the 5 C steps of the ratio bench. The model carries no noise, so these rows are static figures.

One conversion at T1 = 1024 and 20 MHz was also run on transistors at tt, outside CI (`make long`, doc/long_conversion.md, 31.7 minutes). It counted 554 against a prediction of 554.26, and the model, through its own searches with the tt parameters, counted 554 as well. Started from the transistor run's out before the charge, which the ripple below makes uncertain by several LSB, the model counted 557. At 20 MHz out carries a ripple at the clock rate from the comparator's clocked stages, which the integrator does not settle within half a clock. It does not move the count, because both ends of the conversion are decided at the same phase.

## Noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise of a code is an estimate from .noise. The model bench reads the noise at the comparator's preamplifier outputs, with the integrator driving it in its loop, from 5 kHz (about half the inverse of a conversion, since slower noise cancels between the two crossings of a code) to 1 GHz, and refers it to the input through the preamplifier's gain. Each code makes two decisions, so the code noise is √2 times that voltage over one LSB at out.

The kit's res_xhigh_po body makes no noise in ngspice's .noise (one unit gave 7e-4 of 4kTR, because its voltage-dependent body becomes a behavioural resistor). The estimate therefore adds 4kT/R of both strings by hand, integrated over the charge and the discharge.

| estimate from .noise | tt | slow_cold | fast_hot |
|---|---|---|---|
| at the comparator input, integrator and preamplifier | 400 uV rms | 338 uV rms | 595 uV rms |
| string thermal noise, T1 = 128 / 1024 | 0.003 / 0.021 LSB | 0.003 / 0.021 LSB | 0.002 / 0.020 LSB |
| one code, T1 = 128 at 2.5 MHz | 0.12 LSB rms | 0.14 LSB rms | 0.12 LSB rms |
| one code, T1 = 1024 at 20 MHz | 0.94 LSB rms | 1.13 LSB rms | 0.94 LSB rms |

At T1 = 1024 one LSB at out is only 0.4 to 1.0 mV, so a single code there carries close to one count of noise, about 0.5 to 0.7 C. The architecture budgeted 0.1 mV rms for the comparator. The preamplifier's own noise came out three to five times higher than that, so a host that uses T1 = 1024 should average a few codes.

## Integrator loop

![Integrator loop gain](integrator_loop_gain.png)

The loop gain is taken with Tian's probe between sum and the OTA input, with the 40 pF, the steering switches and the comparator as load. The phase margin is 72 to 79 degrees on the extraction. The step near 0.8 Hz comes from the bench's 1 GH inductor, which closes the DC path, resonating with the 40 pF.

## Logic

The sequencer is checked by its own bench (tests/seq_tb.sv) and by the logic bench (benches/logic_tb.sv, `make logic`), a self-checking Icarus bench around the sequencer and the model with the model bench's fast_hot parameters. It runs k = 0, 1 and 2 for 300 back-to-back conversions followed by k = 128, k above 128, preloads at both ends, a reset in each state, idle gaps of 10 ms under ±100 pA of leakage at both T1, changes of t1_long and test_mode, a comparator stuck high and low, dead I_CTAT, I_TEST and I_REF, and k = 2 and 3 at T1 = 1024 with the 16.8 mV out offset of I_REF. The reset test counts every output that is X or Z after a reset.

The stock OpenROAD flow on sky130hd (flow/config.mk, flow/constraint.sdc, flow/run.sh) routes the sequencer with no DRC or antenna violation. It times the design with the ss, 1.60 V, -40 C and ff, 1.95 V, 100 C libraries at a 50 ns clock with a 5% derate. The worst setup slack is 34.85 ns and the worst hold slack 0.13 ns. The flow's own vectorless power estimate at 20 MHz is 396 uW at the fast corner. It takes a default switching activity on every net, so it is far above what the counter and state toggle in use.

## Layout

The drawn core (above) is the integrator at 35,776 um² and the comparator at 5,323 um². The integrator's lvt pair is a common-centroid array of ten units with dummies in its own n-well, and its 40 pF is a compact array of 20 MIM units of 31.5 um, four columns by five rows with no dummy units, with the bottom plates on out and the top plates on sum. The comparator is five mirror-symmetric rows, with its preamplifier and latch pairs common-centroid and its own two bias diodes fed from bias_gen, so no comparator node sits on the shared ibias line (README, Drawn core). Both pass Magic and KLayout DRC and netgen LVS in their own configurations. Magic's extraction counts the metal4 over metal3 overlap under each MIM top plate, so the extracted feedback capacitance is about 4.3% high. The code does not depend on it. The integrator's figures here come from `signoff run signoff/integrator.toml` at commit ed7f5ad. The channel figures under Results were taken on the compact array. The first drawing had its array inside a ring of 22 dummy units (68,996 um²).

## Using the channel

- The host loads k with the coefficient c·128 and preload with the same scaling of the setpoint. With preload = k·(T1/128)·r_set, the code is k·(T1/128)·(r_set - r(T)), which is positive above the setpoint, because r falls with temperature.
- The offset of each part is taken once, at 25 C and at the supply that the site runs at, by reading r there and storing the difference from the fit. The fit stays fixed.
- A fault (a search or discharge that times out, a dead source or a stuck comparator) returns 2047 with overrange. The code grows with temperature above the setpoint, so the site's controller reads a fault as far too hot and turns the heater off.
- A count beyond the negative end saturates at -2048 with overrange.
- start held high gives back-to-back conversions, which carry the residue and average the quantization. After idle time, a change of t1_long or an overrange the channel makes a new trip search first, so the next code is a single code again.
- Test mode replaces I_CTAT with I_REF/2. With k = 128 and preload = 128 the code reads 64 at any temperature, which checks the channel at one insertion.

## Open items

signoff/pending lists what is not met yet.

- The logic's share of the supply figures is sampled in CI (25 clocks of the cells in the 2.5 MHz window). `make supply_logic` simulates every clock, outside CI.
- ngspice drops the string's temperature coefficients and its body noise. Both are corrected by hand as described above.
- The comparator's margin at fast_hot and 20 MHz is thin on the extraction (its trip band reaches 0.38 mV against the bench's 0.5 mV).
- Finding B1 of the plan review is open. A comparator stuck low at k below 16 gives code = preload with no flag until k changes.
