# Dem codes at the extreme corners

The chan_dem bench runs a trip search and then two back-to-back dem conversions, k = 128 and k = 77, on the extracted core at T1 = 128 and 2.5 MHz. Each count is held against k·(T1/128)·(r0 + r1)/2, where r0 and r1 are the ratios of the same corner's sources in the two rotation states from the prediction deck. CI judges tt alone (code_dem_typical and code_dem_odd_typical, ±1 LSB), because three corners of this 300 us deck took 66 of the 351 CPU-minutes of the clean-clone run of 3d9ba80, which ran 51.7 minutes. `make dem_corners` runs the other two corners, which we hold to ±2 LSB as code_corners holds the dem-low codes.

The figures below come from `signoff sim signoff/thuslope.toml chan_dem --corner slow_cold,fast_hot` at commit d07ee67 (extracted integrator and comparator, the other blocks from their schematics). The tt figures are those of the clean-clone run of 3d9ba80. Both runs took the earlier string factor, 1 - 2.47e-3·(T - 25) + 2.7e-6·(T - 25)², and were not made again with the card's. The prediction comes from the same factor as the count, so the factor moves both.

| corner | count k = 128 | prediction | error (LSB) | count k = 77 | prediction | error (LSB) |
|---|---|---|---|---|---|---|
| tt | 70 | 69.287 | +0.713 | 41 | 41.680 | -0.680 |
| slow_cold | 83 | 83.419 | -0.419 | 50 | 50.182 | -0.182 |
| fast_hot | 46 | 46.780 | -0.780 | 29 | 28.141 | +0.859 |

Every error lies within ±1 LSB, inside the ±2 LSB that we hold the extreme corners to.

| corner | residue at the start of k = 128 (LSB) | at its end | at the end of k = 77 |
|---|---|---|---|
| slow_cold | -3.573 | -1.567 | -1.409 |
| fast_hot | -4.748 | -1.734 | -2.655 |
