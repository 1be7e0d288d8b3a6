# Mismatch budget of the ratio

The temperature error over the mismatch samples is a gain error of I_CTAT/I_REF, which the one-point offset at 25 C cannot remove. Before any rotation switch went into a schematic, we split that error among the groups of devices whose mismatch sets the ratio.

The sources bench writes the factors of the ratio at every temperature point (factors.dat beside ratio.dat). The ratio is their product:

    I_CTAT/I_REF = v_e * (v_r/v_e) * (1/v_x) * (R_B/R_A) * (I_copy/I_A) * (I_CTAT/I_copy) * (I_B/I_REF)

Here v_e is the emitter, v_r and v_x are the tops of the CTAT string (A) and the reference string (B), I_A is the pass cascode's current into string A, I_copy is the output copy's current into the NMOS flip, and I_B is the master's current into string B. `python3 -m thuslope.budget` moves the nominal run's ratio by one factor at a time, as far as that factor moved in a sample, and takes the error through the fixed typical fit after the 25 C offset, less the nominal run's own error. Because the errors are small, each sample's groups add up to its whole error within 0.02 C.

## Table at tt, 20 samples

`make budget` at 41e4983, schematic sources, with the earlier string factor 1 - 2.47e-3·(T - 25) + 2.7e-6·(T - 25)² and the fit made with it. This table was not run again, because the schematics have changed since. Errors through the fixed typical fit after the 25 C offset, less the nominal run's, each group's taken where the sample's whole error is worst, so that a sample's groups add up to its whole error to first order.

| group | devices | rms, C | largest, C (sample) | share of the summed variance | rms of its own worst, C |
|---|---|---|---|---|---|
| ctat_mirror | CTAT pass and copy stacks (I_copy/I_A) | 0.341 | +0.675 (17) | 26% | 0.347 |
| ctat_flip | CTAT NMOS flip (I_CTAT/I_copy) | 0.296 | +0.585 (19) | 20% | 0.312 |
| ref_mirror | reference master and copy (I_B/I_REF) | 0.283 | -0.647 (11) | 18% | 0.289 |
| ref_ota | reference OTA offset (1.2 V/v_x) | 0.274 | -0.606 (2) | 17% | 0.279 |
| ctat_ota | CTAT OTA offset (v_r/v_e) | 0.236 | -0.475 (18) | 13% | 0.246 |
| pnp_feed | pnp and its feed stack (V_EB) | 0.120 | +0.294 (18) | 3% | 0.125 |
| strings | the two strings (R_B/R_A) | 0.119 | +0.224 (5) | 3% | 0.134 |

Whole ratio: rms of the worst 0.768 C, largest +1.801 C (sample 17).

| sample | at, C | pnp_feed | ctat_ota | ref_ota | strings | ctat_mirror | ctat_flip | ref_mirror | sum of groups | whole ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 125 | +0.038 | -0.226 | +0.196 | -0.077 | +0.286 | -0.283 | +0.217 | +0.151 | +0.147 |
| 2 | 125 | +0.014 | -0.004 | -0.606 | +0.154 | -0.208 | +0.274 | -0.347 | -0.722 | -0.723 |
| 3 | 125 | +0.193 | -0.389 | +0.224 | +0.212 | -0.044 | +0.456 | -0.119 | +0.534 | +0.526 |
| 4 | -40 | -0.022 | +0.098 | -0.190 | +0.008 | -0.213 | -0.106 | -0.107 | -0.532 | -0.531 |
| 5 | 125 | -0.170 | +0.292 | -0.170 | +0.224 | +0.008 | +0.141 | +0.229 | +0.554 | +0.553 |
| 6 | 125 | -0.181 | +0.414 | -0.458 | +0.008 | +0.448 | -0.096 | -0.202 | -0.067 | -0.076 |
| 7 | 125 | -0.072 | +0.066 | +0.062 | +0.018 | -0.454 | +0.118 | +0.091 | -0.172 | -0.174 |
| 8 | 125 | +0.071 | -0.064 | +0.223 | -0.043 | +0.104 | -0.337 | +0.409 | +0.363 | +0.361 |
| 9 | 125 | +0.011 | -0.123 | -0.201 | +0.060 | -0.450 | +0.277 | -0.282 | -0.708 | -0.707 |
| 10 | 125 | +0.063 | -0.248 | -0.354 | -0.122 | -0.338 | +0.154 | -0.161 | -1.007 | -1.004 |
| 11 | 125 | -0.016 | -0.108 | -0.361 | +0.071 | +0.332 | +0.193 | -0.647 | -0.536 | -0.538 |
| 12 | -40 | -0.001 | +0.055 | +0.072 | -0.107 | +0.094 | -0.046 | -0.013 | +0.054 | +0.054 |
| 13 | -40 | -0.049 | +0.089 | -0.060 | +0.127 | -0.469 | -0.182 | +0.169 | -0.376 | -0.373 |
| 14 | 125 | +0.122 | -0.230 | +0.480 | -0.148 | +0.084 | +0.331 | +0.257 | +0.897 | +0.894 |
| 15 | -40 | -0.039 | +0.183 | +0.035 | -0.042 | +0.063 | +0.112 | -0.476 | -0.164 | -0.160 |
| 16 | 125 | +0.216 | -0.440 | +0.028 | +0.094 | -0.455 | -0.167 | +0.103 | -0.620 | -0.624 |
| 17 | 125 | +0.077 | -0.173 | +0.266 | +0.133 | +0.675 | +0.452 | +0.363 | +1.793 | +1.801 |
| 18 | 125 | +0.294 | -0.475 | -0.219 | -0.060 | -0.170 | -0.088 | +0.035 | -0.683 | -0.689 |
| 19 | 125 | +0.105 | -0.085 | +0.226 | +0.214 | -0.064 | +0.585 | -0.062 | +0.919 | +0.920 |
| 20 | -40 | -0.050 | +0.005 | +0.123 | -0.057 | +0.610 | +0.584 | +0.377 | +1.593 | +1.582 |

At 1.62 V and tt (same command, `--corner tt_vdd_1.62`) every share is within 1% of these, and the largest sample is again 17 (+1.78 C).

## What we rotate

- The mirrors hold 64% of the variance: the CTAT pass and copy stacks 26%, the CTAT NMOS flip 20%, the reference master and copy 18%. Each pair of stacks swaps roles between the two states.
- The two OTA offsets hold 30% (reference 17%, CTAT 13%). Both OTAs are chopped: input pair and load swap sides together, so the random offset changes sign.
- The two strings hold 3%, and the pnp with its feed stack 3%. Neither is rotated. Keeping the strings where they are leaves vcm on the reference string's mid-tap in both states and keeps the swap a small step, so the settle wait G is set by the mirrors and OTAs alone.

Without rotation, these two groups leave about 0.17 C rms of the worst error over the samples, and 0.41 C in the worst sample (sample 3 at 125 C), well under the dem rows' 1.0 C.

## After rotation

The mirrors and the OTAs now swap between the two rotation states, and both strings stay where they were. Adding the switches moved the order of the kit's mismatch draws, so the samples below are not the samples above one for one. The CTAT OTA also has a smaller pair degeneration and a larger Miller capacitor, which keeps its tail in saturation at slow_cold and lowers its share in state 0.

With dem high, each rotated group falls by a factor of 8 to 19, and the strings and the pnp feed now set most of what is left. In the same run the ratio bench gives a worst sample of 0.342 C with dem high (temp_error_dem_c) against 1.036 C with dem low (temp_error_c). Both tables below take the string factor of sky130_fd_pr's card and the fit made with it.

### Dem low (state 0), tt, 20 samples

`make budget` at d5c7931, schematic sources. Errors through the fixed typical fit after the 25 C offset, less the nominal run's, each group's taken where the sample's whole error is worst, so that a sample's groups add up to its whole error to first order.

| group | devices | rms, C | largest, C (sample) | share of the summed variance | rms of its own worst, C |
|---|---|---|---|---|---|
| ctat_mirror | CTAT pass and copy stacks (I_copy/I_A) | 0.325 | -0.618 (17) | 27% | 0.332 |
| ref_mirror | reference master and copy (I_B/I_REF) | 0.299 | +0.746 (16) | 23% | 0.300 |
| ctat_flip | CTAT NMOS flip (I_CTAT/I_copy) | 0.287 | -0.589 (19) | 21% | 0.293 |
| ref_ota | reference OTA offset (1.2 V/v_x) | 0.244 | +0.693 (13) | 15% | 0.262 |
| ctat_ota | CTAT OTA offset (v_r/v_e) | 0.185 | -0.365 (18) | 9% | 0.189 |
| strings | the two strings (R_B/R_A) | 0.123 | -0.317 (1) | 4% | 0.135 |
| pnp_feed | pnp and its feed stack (V_EB) | 0.095 | +0.232 (18) | 2% | 0.099 |

Whole ratio: rms of the worst 0.542 C, largest -1.017 C (sample 20).

### Dem high (mean of both states), tt, 20 samples

`make budget` at d5c7931 with --dem. Errors through the fixed typical fit after the 25 C offset, less the nominal run's, each group's taken where the sample's whole error is worst, so that a sample's groups add up to its whole error to first order.

| group | devices | rms, C | largest, C (sample) | share of the summed variance | rms of its own worst, C |
|---|---|---|---|---|---|
| strings | the two strings (R_B/R_A) | 0.134 | -0.315 (1) | 77% | 0.135 |
| pnp_feed | pnp and its feed stack (V_EB) | 0.049 | +0.109 (18) | 10% | 0.052 |
| ctat_flip | CTAT NMOS flip (I_CTAT/I_copy) | 0.036 | -0.064 (20) | 6% | 0.038 |
| ctat_mirror | CTAT pass and copy stacks (I_copy/I_A) | 0.030 | -0.077 (12) | 4% | 0.037 |
| ref_mirror | reference master and copy (I_B/I_REF) | 0.022 | -0.048 (9) | 2% | 0.025 |
| ref_ota | reference OTA offset (1.2 V/v_x) | 0.013 | +0.026 (19) | 1% | 0.014 |
| ctat_ota | CTAT OTA offset (v_r/v_e) | 0.013 | +0.034 (16) | 1% | 0.017 |

Whole ratio: rms of the worst 0.141 C, largest -0.363 C (sample 1).
