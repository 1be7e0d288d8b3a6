# thuslope

thuslope is the temperature channel of one heater site of a gas-sensor chip, on SKY130. It is a multiplying dual-slope converter. A CTAT current I_CTAT = V_EB/R is integrated for k·T1/128 clocks, and a reference current I_REF = 1.2 V/R then discharges the integrator back to the comparator trip point while a counter counts down from the host's preload. The PID controller of the site gets

    code = preload - N2,   N2 = k·(T1/128)·I_CTAT/I_REF

which is c·(r_set - r(T))·T1 with c = k/128, so the site needs no multiplier. Both currents come from strings of the same res_xhigh_po units, so R cancels in the ratio.

```
 vref12 ──► ref_src ──I_REF (sourced)──────┐        ┌──────── 40 pF cap_mim_m3_1 ──────┐
   │           │                           ▼        │                                  │
   │           └─I_TEST = I_REF/2 (sunk)─► steer ──► sum ──► integrator ──► out ──► comparator ──► cmp
   │                                        ▲  ▲            ▲ (PMOS-input                      ▲ clk
   │ ctat_src ──I_CTAT (sunk)───────────────┘  │            │  folded cascode)                 │
   │  (pnp_05v5, string, start-up)             │            vcm 0.6 V                          │
   └──► vcm 0.6 V (two string units)           sel_ctat sel_test sel_ref ◄── thuslope_seq ◄────┘
 ibias ──► bias_gen ──► every tail and cascode      (SystemVerilog: sequencer, 12-bit up/down counter)
```

## Results

RESULTS_TABLE

## Using it

Two commands set up and run everything on a fresh machine of this kind (SKY130 under `$PDK_ROOT`, ngspice 45, Icarus Verilog 13 and the `signoff` command on the path):

| command | what it does |
|---|---|
| `make chan` | builds the sequencer image and runs one whole-channel conversion on transistors (`make chan CORNER=ss VDD=1.62 T=125 K=32`), printing the code beside k·I_CTAT/I_REF of the same corner |
| `make check` | installs pytest if it is missing, runs the tests, prints `signoff/pending` and runs `signoff run signoff/thuslope.toml` |

Other targets: `make testmode` prints the test-mode code against 64, `make tables` writes the gm/ID, pnp, delay and string R(T) tables to build/tables.

`signoff` is the sign-off command that the project needs. It is installed on the machine and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`. CI runs `.ci/run`, which calls `make check`.

## Repository

| folder | contents |
|---|---|
| spice/ | one leaf subcircuit a file, the channel top and the source wiring |
| benches/ | ngspice decks, one a bench, and the host side of the channel benches |
| rtl/ | the sequencer and its d_cosim wrapper |
| thuslope/ | Python: sizing tables, code measurement, temperature fit, one-conversion runner |
| tests/ | pytest tests, the sequencer's Icarus testbench |
| signoff/ | configuration, the copy of the locked limits, pending list |
| doc/ | plan review table and design notes |
