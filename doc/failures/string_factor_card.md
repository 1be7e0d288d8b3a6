# String factor taken from the wrong card

ngspice drops tc1 and tc2 of the res_xhigh_po body, so every bench that holds a source lengthens the string units by R(T)/R(25 C) by hand. That factor was 1 - 2.47e-3·(T - 25) + 2.7e-6·(T - 25)², and thuslope/fit_tt.json was made with it.

## Cause

The -2.47e-3 came from the resbody model line of the combined library that the benches load, tc1 = -1.47e-3 - 5e-7·rs, with rs = 2000 ohm/sq at typical. sky130_fd_pr's own card for res_xhigh_po_1p41 instantiates res_xhigh_po__base, whose body resistor carries tc1 = -1.47e-3 and tc2 = 2.7e-6. The generic res_xhigh_po card in sky130_fd_pr has the same tc1 on its body, and its resbody model writes the extra term as 5e-7·var_mult·rsheet, a deviation from nominal that is zero at typical. The combined library puts the whole sheet resistance in its place, which adds -1e-3 per C. With the body's own coefficients a unit at 125 C is 0.880 of its 25 C value, not 0.780, and at -40 C 1.107, not 1.172.

The pnp is biased at V_EB/R, so the factor shapes I_CTAT/I_REF over temperature. A one-point offset at 25 C cannot remove a curve that differs from the fit's. The benches passed because the fit and every bench used the same factor. The check in `make tables` compared ngspice with the same value.

## Runs

All on the source schematics, `signoff sim signoff/thuslope.toml ratio --corner tt`:

| commit | factor | fit | string_factor | temp_error | worst of 20 samples | dem high, worst sample |
|---|---|---|---|---|---|---|
| 867b67d | -2.47e-3 | old | 11.36 % | 0.035 C | 1.091 C (13) | 0.299 C |
| 52cee70 | -1.47e-3 | old | 0.0002 % | 1.908 C | 2.940 C (13) | 2.033 C |
| d5c7931 | -1.47e-3 | remade | 0.0002 % | 0.044 C | 1.036 C (13) | 0.342 C |

At tt and 1.62 V the same three runs gave 1.192, 2.926 and 1.089 C over the samples.

## Fix

- benches/string_rt.spi holds the coefficients once (`string_tc1`, `string_tc2`) and the factor as one control function, `string_factor(t)`. benches/sources_held.spi calls the same function at each temperature, so the row that holds the sources bench's factor also holds the one that every other bench applies.
- thuslope/string_card.py reads tc1 and tc2 from sky130_fd_pr's card, and the ratio bench's post prints how far the factor that the bench applied strays from it (row string_factor, at most 0.1 %). `make tables` reads the same card.
- thuslope/fit_tt.json was remade by `python3 -m thuslope.fit make` from the tt ratio bench with the new factor.
