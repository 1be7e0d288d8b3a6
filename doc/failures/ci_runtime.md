# Mismatch runs and the prediction copy held CI above 30 minutes

A clean-clone `.ci/run` of 168f804 took 46.9 minutes and 300 CPU-minutes on one machine. The two largest shares were the 40 mismatch samples of the ratio bench (34 power-up transients each, about 2.3 minutes a sample there) and the whole-channel transients, which each carried a second copy of both sources for the prediction.

## Ratio bench under mismatch

A mismatch sample now sweeps eight temperatures (-40, -20, 0, 25, 50, 75, 100 and 125 C) and a nominal run keeps all 34. The deck tells the two apart by the kit's mismatch switch (MC_MM_SWITCH), which signoff sets in a sample's header. The temperature error of a sample is smooth and largest at one end of the range, so the sparse grid finds the same worst error. We compared the two grids on the ratio.dat files of the first seven tt samples of `signoff sim signoff/thuslope.toml ratio --corner tt` (full grid, before the change) by reading the worst error from each file with both sets of points. All seven gave the same worst error to the last digit (0.13 to 0.91 C, each at -40 or 125 C). A sample now takes 11 s against 47 s for a nominal run on one core of this machine. Over all 20 samples the clean-clone sign-off run of 1fad09a on the sparse grid gave the same worst cases as the last full-grid run of bcdab70: 1.69 C at tt (sample 17) and 1.95 C at fast_hot on 1.62 V (sample 17).

`compose grid values -40 -20 ...` in ngspice reads "-40 -20" as one expression and gives -60, so the negative values are written in parentheses. The first sparse run showed it as a -60 C point, and the fit check passed it because -60 to 125 C still covers the range. The deck now writes the values in parentheses.

## Prediction copy

The channel benches carried a copy of bias_gen, ctat_src and ref_src on their own supply, outputs held at 0.6 V, to give I_CTAT/I_REF of the same corner. With its expression resistors the copy cost about 30% of every time point (a 16 us chan run at tt: 32.9 s with it, 23.1 s without). Only the chan bench uses the prediction. It is now a command bench that runs the conversion deck and benches/prediction.sp beside it. The prediction deck is the ratio bench's settled power-up at the corner's own temperature alone (benches/sources_held.spi holds both). The testmode, supply and model conversion decks lost the copy.

An error in a .control block does not stop ngspice, and the first prediction run printed a row without its temperature after a failed index. The command benches now fail on any error line of an ngspice log, and the chan bench checks that the prediction ran at the corner's temperature.

## Charge tolerance tried and dropped

Most time points of a channel transient sit on the clock edges, about 130 a clock. With `.option chgtol=1e-13` (ten times ngspice's default) the points fell by 44% and chan at tt took 2.8 instead of 4.6 CPU-minutes with the same counts. At fast_hot (`signoff sim signoff/thuslope.toml chan --corner fast_hot`, extracted core) the residue left by the first trip search moved by 0.63 LSB (-4.86 against -4.23 LSB), which moved one count from the k = 128 conversion to the k = 96 one (errors -0.78, +0.5 and +1.5 LSB against +0.22, +0.25 and -0.25). The channel decks keep the default charge tolerance.

## Result

`time bash .ci/run` in a clean clone of 1fad09a, with ../shared beside it and HOME empty, took 15.0 minutes of wall time and 72.9 CPU-minutes (user 72.4, sys 0.6) on 8 cores and ended SIGNOFF PASS for all three configurations with the same figures as before. A run of each bench alone at tt on one core (`signoff sim ... --corner tt -j 1`): chan 4.6 CPU-minutes (6.4 with the copy), testmode 2.6, model 5.7 (7.2 with the copy), the ratio bench 47 s nominal and 11 s a sample.

After the comparator moved to bias branches of its own and the idle_ripple bench joined, the clean-clone run of 7007985 took 16.8 minutes of wall time and 80.8 CPU-minutes (user 80.1, sys 0.7) and ended SIGNOFF PASS for all three configurations.

The logic's cells then joined the supply bench. The clean-clone runs of 6916c9b (42.5 minutes, CI's landing run), 2168cfe (33.4 minutes and 220.5 CPU-minutes) 0bd4287 (27.7 minutes and 195.8 CPU-minutes, user 194.0 and sys 1.8) 5bf83ad (27.2 minutes and 190.6 CPU-minutes) and 298be9c (23.9 minutes and 169.9 CPU-minutes, in a clone with no ../shared beside it) all ended SIGNOFF PASS. doc/failures/logic_supply_runtime.md has what each changed. The wall time is under 30 minutes again, and the CPU time is over 150 minutes.

## CPU time over 150 minutes

Four recorded attempts (2168cfe, 0bd4287, 5bf83ad, 298be9c) brought the clean-clone CPU time from 220.5 to 169.9 minutes, and it stays over 150. Three causes remain, and none of them can go without dropping a row, a corner or a sample:
- signoff benches share no results, so the model bench runs its own sources sweep, steering deck and k = 128 conversion at each corner beside the ratio, steering and chan benches. In the clean clone of 298be9c those three took 134, 192 and 410 s at tt, about a third of the model and chan benches' time.
- The kit's res_xhigh_po body is a behavioural resistor with a voltage-dependent expression. A profile of a 6 us chan run at tt (perf, one core) spent 23% of its time in ngspice's expression evaluator, with most of the libm time beside it.
- The machine is full for most of the run, and a loaded run takes longer on every core. The same chan deck at tt took 4.6 to 5.8 CPU-minutes alone (1fad09a, 7007985) and about 13 minutes in the clean clone of 298be9c, and two ratio sims took 170 s alone against 211 to 273 s with four side by side.
The sparse solver and KLU gave the same time on that 16 us chan run (41.5 and 46.5 s in one pair of runs, 30.6 and 28.3 s in the next), so the solver is not the cost. The item stays in signoff/pending as ci_cpu_minutes with its best figure.

## Rotation mode

The clean-clone run of 3d9ba80, the first with the rotation mode, took 51.7 minutes of wall time and 351.5 CPU-minutes (user 349.0 at 8 cores' load near 9) and ended SIGNOFF FAIL on one planted fault. Summed run times of its benches: chan_dem 66 minutes at three corners, chan 56, ratio 54 (each point now settles in both rotation states), model 44, testmode 30, supply 28. Every bench that also ran at 298be9c took 30% to 85% longer, because more runs shared the cores.

The chan_dem bench now runs at tt alone in CI, and slow_cold and fast_hot run in `make dem_corners` (doc/dem_corners.md). The planted slip in the CTAT chopper left state 1 unsettled, and the swap measurement reported an error where signoff needs a figure that misses the row. A state still moving at the end of its segment is now given the whole segment as a lower bound of its settling time (150 us against the row's 25.6 us). Both times stay open in signoff/pending as ci_cpu_minutes and ci_wall_minutes.

## Fresh clone of 319db1e

`/usr/bin/time -v bash .ci/run` in a fresh clone of 319db1e, with nothing beside it and HOME empty, took 16.8 minutes of wall time and 110.2 CPU-minutes (user 108.6, sys 1.6) on 8 cores and ended SIGNOFF PASS for all three configurations. Its benches are those of f15a0a8 with one more row on the ratio bench's post, so the time fell with the machine's load rather than with the work: nothing else ran on the machine during it, and the ratio bench at tt alone took 2.2 minutes of wall time and about 17 CPU-minutes. One run within both aims on an idle machine does not yet show that the landing's CI keeps within them, so both items stay in signoff/pending with these figures.

The fresh-clone run of 655dcef, on the same idle machine, took 18.0 minutes of wall time and 116.9 CPU-minutes (user 115.3, sys 1.6), with values.csv equal to that of 319db1e in all three configurations.
