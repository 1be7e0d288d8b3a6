Plan review
===========

The plan was reviewed before design work by readers who had only the specification, the plan and the locked limits. They worked concrete cases by hand against the kit's model cards. A second reading of the plan and the specification added cases S1 to S3, also found without simulation. B1 was found while the sequencer's bench was written. D1 to D4 came from a review of the first cut, when the whole channel converted at the three corners on the schematic, and each was shown by a run. E1 to E4 came from a review of the drawn core and the model, after the channel had met every locked row in a clean-clone sign-off run, and each was shown by a run. F1 to F6 came from a review of a clean-clone run of 7116b11, and G1 to G5 from a review of the plan for the rotation mode (dem), each shown by a run or a worked case. Each finding, its fix and the run that covers it are listed below. Status is as of the last commit that touched this file.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Forty back-to-back k = 0 conversions at tt walk out 200 mV low, because cmp lags out by 1.5 to 2.5 clocks and every discharge lasted at least one clock. The next k = 128 code reads 28 instead of 68.
     - serious
     - Two-clock hold with all currents in the dump after the charge. If cmp is then low, N2 = 0 and the residue is kept. The trip search waits the same two clocks before its first decision.
     - tests/seq_tb.sv and the logic bench (benches/logic_tb.sv around the model), 300 conversions at k = 0, 1 and 2 then k = 128
     - fixed
   * - R2
     - A dead source hangs the trip search with busy high, and a comparator stuck low gives code = preload with no flag.
     - serious
     - Trip search time-out after 4·T1 clocks, overrange when cmp is low after a charge of 16·T1/128 clocks or more, and a new trip search after an overrange.
     - tests/seq_tb.sv and the logic bench, comparator stuck high and low, dead I_CTAT, I_TEST and I_REF
     - fixed
   * - R3
     - The carried residue drifts 3 LSB over a 10 ms idle gap at fast_hot, and a change from T1 = 128 to 1024 turns it into 12 new LSB.
     - serious
     - Trip search after reset, after an overrange, when t1_long changes and before any conversion that does not directly follow a done.
     - tests/seq_tb.sv and the logic bench, 10 ms idle gaps with 100 pA either way at both T1, and a change of t1_long
     - fixed
   * - R4
     - pfet_01v8 input pairs at a 0.6 V common mode need about 1.10 V with their tail at slow_cold, and 1.02 V is available.
     - serious
     - pfet_01v8_lvt input pairs in the CTAT OTA, the integrator and the preamplifier.
     - chan, testmode and the three loop benches at slow_cold
     - fixed
   * - R5
     - The loop benches as first planned gave no phase margin. Opening the integrator at inm leaves out with no DC feedback, and holding fb of the CTAT source latches it through the pnp loop.
     - serious
     - int_loop holds the DC path with a 1 GH inductor from out to sum and opens sum to inm with Tian's probe. ctat_loop opens og to pg, where both loops meet. ref_loop opens fb to x. The ties are made in the parent files, never inside a leaf.
     - pm_integrator, pm_ctat and pm_ref rows
     - fixed
   * - R6
     - Weak-inversion mirrors of practical size mismatch by 1.6%, which gives about 6.5 C at -40 C in the worst of 20 samples.
     - serious
     - Ratio-setting mirrors in strong inversion (overdrive 0.25 V or more, 600 um² PMOS and 200 um² NMOS), the reference master without a cascode, string units at least 1.41 um wide.
     - temp_error_mismatch row, 20 samples
     - fixed
   * - R7
     - ngspice drops the string's tc1 and tc2, so the simulated V_EB is off against silicon and the real I_REF spread is hidden.
     - serious
     - A one-unit R(T) check in make tables and a 'tool:' row in signoff/pending while ngspice returns a flat R. Every bench that holds a source lengthens the string units by the card's factor at its own temperature (benches/string_rt.spi).
     - tests/test_tables.py, make tables, every source bench
     - open (tool), worked around
   * - R8
     - The supply figure left out the logic and counted the prediction copies.
     - serious
     - Supply bench with the prediction sources on their own supply, the load-once registers clock-enabled, the figure given at 2.5 MHz and 20 MHz.
     - supply_current row
     - open until the synthesized logic runs on transistors
   * - m1
     - code = preload - N2 gives -64 at zero preload in test mode.
     - minor
     - The testmode bench loads preload = 128.
     - test_mode row
     - fixed
   * - m2
     - One code carries up to one LSB of quantization, so a systematic error of 0.15 LSB can read beyond ±1 LSB.
     - minor
     - Systematic error budgeted under 0.1 LSB, and the chan bench prints the fractional part of the prediction and both residues beside each code.
     - chan bench output
     - fixed
   * - S1
     - A fit made on a flat string reads about 4 C low at 125 C on silicon, because the card's R(T) moves the pnp bias and V_EB, and the 25 C offset cannot remove it.
     - serious
     - Both leaves take the string factor rt = R(T)/R(25 C). The ratio bench sets it from the card's tc1 and tc2 at each temperature, and the committed fit was made the same way.
     - temp_error and temp_error_mismatch rows
     - fixed
   * - S2
     - Back-to-back k = 0 conversions never run a trip search, so leakage walks out over a long run and the next k = 128 code is silently wrong.
     - serious
     - A trip search runs before a conversion with a new k when the previous conversion skipped its discharge.
     - tests/seq_tb.sv, k = 0 for 100 ms of modelled leakage then k = 128
     - fixed
   * - S3
     - At T1 = 1024 the I_REF/gm step at out after a discharge leaves cmp low after a short healthy charge, so k = 2 and 3 flag a false overrange.
     - serious
     - The dead-source threshold is 16·T1/128 clocks, and the bench's integrator carries the I_REF/gm step.
     - tests/seq_tb.sv, and the logic bench with the model bench's fast_hot out offset of 16.8 mV while I_REF is in sum, k = 2 and 3 at T1 = 1024 over 1000 conversions each
     - fixed in the logic; the real-number model is not built yet
   * - B1
     - A comparator stuck low gives code = preload with no flag at k below 16 for as long as k stays the same, because the hold rule cannot tell it from a healthy short charge.
     - minor
     - None yet. A change of k forces a trip search, which times out and sets overrange.
     - tests/seq_tb.sv, comparator stuck low
     - open
   * - D1
     - The CTAT OTA's offset moved with supply and temperature. V(r) - V(e) was 0.6 mV at tt and 10.8 mV at ff, 1.62 V and 125 C, and the ratio bench at fast_hot on 1.62 V gave 1.12 C nominal and 3.54 C in the worst of 20 samples. At 125 C the pair's sources sit only about 0.84 V up, and the regular-threshold loads held the drains at 0.75 V, so one side of the pair was in triode.
     - serious
     - nfet_01v8_lvt loads of the same area (4/4) and an lvt second-stage device sized so that n1 stays within 60 mV of da. The reference OTA had the same weakness at ss, 1.62 V and -40 C and got lvt 8/4 loads. The ratio bench prints V(r) - V(e) at 125 C (offset_125_mv), -0.38 mV at fast_hot on 1.62 V. The same run now gives 0.34 C nominal and 1.95 C in the worst of 20 samples (ratio bench, schematic).
     - temp_error_fast_low_supply and temp_error_fast_low_supply_mismatch (project rows, fast_hot at 1.62 V)
     - fixed
   * - D2
     - A dead source, a time-out or a stuck comparator returned -2048. The code grows with c·(T - T_set), so the site's PID controller read a fault as far below the setpoint and drove the heater at full power.
     - serious
     - Every fault returns 2047 with overrange, so the controller reads it as far too hot and turns the heater off. A power-up search that times out also loads 2047. A true count beyond the negative end still saturates at -2048 with overrange.
     - tests/seq_tb.sv checks the code of every fault (comparator stuck high and low, dead I_CTAT, I_REF and I_TEST, power-up time-out) and the bottom saturation
     - fixed
   * - D3
     - Start-up was shown only from a supply ramp, and the source also started without its start-up circuit, so no run showed the circuit was needed.
     - moderate
     - A start from the zero-current state (pass and mirror gates at vdd, emitter, string top and flip gate at vss, set with .ic) at every corner. With the start-up device's drain left open the source stayed off at tt and slow_cold (under 1 pA) and started from leakage at fast_hot only after 128 us, so a planted fault disconnects that device.
     - startup_zero_current and startup_zero_time (project rows, 273, 242 and 276 nA, settled in 31 to 36 us), fault startup_open
     - fixed
   * - D4
     - The vcm divider drew about 3 uA from the 1.2 V reference that every heater site shares.
     - minor
     - vcm is the reference string's mid-tap, with its 2 pF kept. The capacitor then sits inside the forcing loop and took pm_ref down to 60.7 degrees at fast_hot, so the reference OTA's loads became lvt 8/4, which restored 69.6 degrees.
     - pm_ref row, ref_loop bench, and the code rows through the channel benches
     - fixed
   * - E1
     - The drawn comparator hung on the shared ibias line with its clock wiring beside ibias, ptail and tail (clkb to ibias 12.1 fF). Every clock edge moved ibias, which also sets the integrator's tail and folding sinks, so out carried 30.1 mV at 2.5 MHz and 36.9 mV at 20 MHz while idle at tt (idle_ripple bench, extracted core), about 60 LSB at T1 = 1024. cmp_ramp hid it by driving inp from 40 pF through 1 kOhm.
     - serious
     - Two sinks in bias_gen feed the comparator's own preamplifier and latch-tail diodes, each held by a 50 um² MOS capacitor, so no comparator node is on ibias. The comparator was redrawn in five stacked rows (5,323 um²) with the clock spines 5 um from the bias and tail spines and a vss line between channels. cmp_ramp drives inp through the integrator. Idle ripple at tt is now 0.48 and 0.36 mV and ibias moves 0.04 mV (extracted core).
     - idle_ripple (project row, 3 mV at the three corners and both clocks), comparator_decisions in signoff/comparator.toml and signoff/thuslope.toml, comparator_area (stretch)
     - fixed
   * - E2
     - A ring of 22 dummy MIM units around the 20 units of the feedback capacitor took about 39% of the integrator's 68,996 um² and bought nothing, because both slopes integrate on the same capacitor, so its value and the matching of its units cancel.
     - minor
     - The 40 pF is a compact array of its 20 units, four columns by five rows, with no dummy. The layout fault now leaves out the MIM contact of one unit (mim_contact_missing).
     - signoff run signoff/integrator.toml at commit ed7f5ad, extracted integrator: 35,776 um² against 42,088 um² in the stretch row integrator_area, pm_integrator 76.1, 79.1 and 71.7 degrees at tt, slow_cold and fast_hot, the fault caught by LVS
     - fixed
   * - E3
     - A clean-clone .ci/run of 168f804 took 46.9 minutes and 300 CPU-minutes on one machine. The 40 mismatch samples of the ratio bench each swept 34 temperatures, and every channel transient carried a second copy of both sources for the prediction, about 30% of each time point.
     - moderate
     - A mismatch sample sweeps eight temperatures, which gave the same worst error as the full grid (doc/failures/ci_runtime.md). The prediction comes from the sources alone at the corner (benches/prediction.sp), which the chan bench runs beside its conversion deck, so no channel transient carries the copy. Every row, corner and sample is kept. A looser charge tolerance was tried and dropped, because it moved a residue by 0.6 LSB.
     - .ci/run in a clean clone of 1fad09a: 15.0 minutes of wall time and 72.9 CPU-minutes on 8 cores, with the same figures as before (temp_error_mismatch 1.69 C at sample 17 on the sparse grid, as on the full one), and of 7007985 with the quiet comparator and its idle_ripple bench: 16.8 minutes and 80.8 CPU-minutes. With the logic's cells in the supply bench: 6916c9b 42.5 minutes (CI's landing run), 2168cfe 33.4 minutes and 220.5 CPU-minutes, 0bd4287 27.7 minutes and 195.8 CPU-minutes, 5bf83ad 27.2 minutes and 190.6 CPU-minutes, 298be9c 23.9 minutes and 169.9 CPU-minutes (doc/failures/logic_supply_runtime.md, doc/failures/ci_runtime.md)
     - open: the wall time is under 30 minutes; the CPU time stays over 150 minutes after four attempts and is pending as ci_cpu_minutes
   * - E4
     - The supply row left out the logic. The 2.5 MHz run with the synthesized sequencer on the kit's cells in place of d_cosim took 91 minutes, so CI judged the analog current alone.
     - moderate
     - The channel deck logs every clock of the sequencer in d_cosim (inputs and registers), and the sequencer's cells then run alone from that log in segments started by .ic from the logged state. Every flop of the cells is checked against the log at every clock. CI samples 25 clocks of the 2.5 MHz window (10 at its start, 12 across the change from charge to discharge, 3 at its end), every clock that opens or closes a phase among them, and gives every other clock the mean of the sampled inner clocks of its phase. One clkbuf_16 drives the cells' clock pins in place of the clock tree, since the bench's 2 ns edge on 64 clock pins let a counter flop take two counts in one clock. The 20 MHz deck runs k = 64 first, because a k = 32 charge at T1 = 128 and 20 MHz ended as a dead source and put a trip search into its window, and a window that holds a trip search fails the bench. The cells run on the 2.5 MHz window only, and each clock of the 20 MHz window takes the charge of its like there (1.2756 and 1.2797 pC a clock when both ran on the cells, 2168cfe). Both supply decks raise start with the reset, so the search owed after reset is the first conversion's own, and the 20 MHz deck starts out at vcm.
     - supply_current and supply_current_20mhz through thuslope.supply_bench, in the clean-clone run of 0bd4287: 40.37 uA at 2.5 MHz (37.19 analog, 3.19 cells, 0.05 into the clock input) and 68.88 uA at 20 MHz (43.36, 25.51, 0.39); every clock of the 2.5 MHz window of 2168cfe's deck on the cells gave 3.176 uA for the cells (outside CI); `make supply_logic` simulates every clock of both windows outside CI
     - fixed
   * - F1
     - The README and datasheet gave temp_error_mismatch 1.69 C and 1.95 C from an older run, against 1.82 C and 1.99 C in a clean clone of 7116b11, because the tables were copied by hand.
     - moderate
     - The results tables are written by python3 -m thuslope.results from the values of a sign-off run (spec/values.csv and report.json) and name its commit.
     - tests/test_results.py; the tables of README and datasheet
     - fixed
   * - F2
     - The eight-point grid of the mismatch samples might miss the worst error.
     - none
     - None needed: at tt the 20 samples on the full 34-point grid give 1.8226 C at sample 17, the same as on eight points.
     - the review's own run
     - dropped
   * - F3
     - Numerical error might move the codes.
     - none
     - None needed: chan at fast_hot with reltol 1e-5 moves the residues by under 0.003 LSB and no count.
     - the review's own run
     - dropped
   * - F4
     - layout/comparator.py is 886 lines, most of it track assignment and crossovers, a router in all but name.
     - minor
     - Not changed yet. The four leaves still to draw get explicit wires.
     - the drawing of the leaves
     - open
   * - F5
     - The CTAT OTA's tail leaves saturation at ss, 1.62 V and -40 C and gives most of the 0.81 C slow_cold error. The one cure tried took pm_ctat to 32 degrees.
     - moderate
     - The pair is 16/1.5 with a quarter of the degeneration, the Miller capacitor 23 pF and the zero resistor about 95 kOhm. The tail sits 16 mV inside saturation at slow_cold (doc/failures/ctat_ota_tail_saturation.md).
     - temp_error at slow_cold 0.118 C against 0.809 C, pm_ctat 68.9, 76.1 and 77.5 degrees in both rotation states (signoff sim at fd7cc89, schematic)
     - fixed
   * - F6
     - The mismatch error is a gain error of the ratio (sample 17 runs from -1.68 C at -40 C to +1.82 C at 125 C), which a one-point offset taken without a chamber cannot remove.
     - serious
     - Rotation mode: with dem high the CTAT pass and copy stacks, the CTAT flip, the reference master and copy and both OTAs swap between two sub-conversions, chosen by a mismatch budget (doc/mismatch_budget.md).
     - temp_error_dem, temp_error_dem_mismatch and temp_error_dem_fast_low_supply_mismatch (1.0 C); 0.299 C over the 20 samples at tt against 1.091 C with dem low (signoff sim at f8ea5ea, schematic)
     - fixed
   * - G1
     - After a done, out sits 29 to 37 mV below the trip point at fast_hot; half the charge of k = 16 is about 24 mV, so a dead-source check at each hold would flag a healthy channel at k = 16 to 18.
     - serious
     - A sub-conversion that ends its hold with cmp low keeps its residue and counts nothing; a dead source is flagged only when cmp is low at both holds of a conversion whose whole charge is 16·T1/128 clocks or more.
     - logic bench: k = 16 to 31 back to back on the fast_hot model with no overrange, and a dead I_CTAT at k = 16 still flagged
     - fixed
   * - G2
     - If a dem conversion ran state 0 then state 1, the next code would start charging on the swap back, which costs 1 to 3 LSB at T1 = 1024.
     - serious
     - A dem conversion runs a wait of G clocks into state 1, the sub-conversion in state 1, a wait back to state 0 and the sub-conversion in state 0. rot moves one clock after the selects leave sum, so no rotation switch moves while a current flows into sum. After a reset the first search wait lasts G only when dem is high at that load, so that dem-low conversions keep their timing clock for clock.
     - logic bench: rotation checks at every clock, a reset in every dem phase including G, dem toggled with start held
     - fixed
   * - G3
     - A code that starts on a state-0 residue and ends on a state-1 residue is off by the I_REF difference times the residue, 0.18 to 0.36 LSB at T1 = 1024.
     - moderate
     - Every code starts and ends in state 0. A small-k code whose second sub-conversion does not discharge still ends on a crossing made in state 1, and the next code gives it back (doc/failures/dem_state_one_end.md).
     - code_dem_typical and code_dem_odd_typical (k = 128 then 77 back to back, extracted core, tt), the other corners in doc/dem_corners.md
     - fixed
   * - G4
     - An offset taken with dem high and applied to dem-low codes moves sample 17 by about 4.7 C at 25 C.
     - serious
     - Each setting has its own 25 C offset, taken at the one insertion. The ratio bench prints the step between them (dem_step_c).
     - dem_step_c from -4.47 to 2.83 C over the 20 samples at tt (fresh-clone run of 319db1e)
     - fixed
   * - G5
     - The budget leaned on a tail cure that was not taken, and left out the drift of out with leakage in the two settle waits (0.13 C at 125 C and T1 = 1024 for two waits of 41 us).
     - moderate
     - The tail is cured (F5). G comes from the swap bench and is 64 clocks at T1 = 128 (25.6 us), which cuts the leakage drift to about 0.08 C.
     - swap_settle and swap_settle_mismatch (25.6 us); 9.2 us at worst at the corners and 19.1 us over the samples (slow_cold, signoff sim at 319db1e)
     - fixed
   * - H1
     - The benches took tc1 = -2.47e-3 from the combined library's resbody line, against -1.47e-3 on sky130_fd_pr's body. Through that fit the card's factor read 1.91 C.
     - serious
     - Card's factor in string_rt.spi, fit remade.
     - string_factor row
     - fixed
