* test-mode replica ratio 128*I_TEST/I_REF of ref_src, outputs held at the sum voltage

.param vdd=1.8

* SUPPLY, BIAS AND REFERENCE
* ramped from zero, so the point is the settled end of a power-up transient
Vdd vdd 0 pwl(0 0 1u {vdd})
Ibias vdd ibias pwl(0 0 1u 1u)
Vref vref12 0 pwl(0 0 1u 1.2)
Xbias vdd 0 ibias ncas pbias pcas cmp_ptail cmp_lbias bias_gen

* SOURCE
* state 0 from the power-up, then state 1 from 101 us
.include spice/ref_unit.spice
Vstate s 0 pwl(0 0 101u 0 101.001u {vdd})
Xref vdd 0 vref12 ibias pcas iref itest vcm s ref_unit rt={rt}

* OUTPUTS HELD AT 0.6 V
Viref hold iref 0
Vitest itest hold 0
Vhold hold 0 pwl(0 0 1u 0.6)

.include string_rt.spi

.control
set num_threads=1
option method=gear
save v(xref.top) i(viref) i(vitest)
* from the all-zero state, as the sources bench starts
tran 1u 201u 0 5u uic

* SETTLED POINT OF EACH STATE
foreach state 0 1
  let settled = 100u + $state * 100u
  let before = settled - 10u
  let vx = 0
  let iref_end = 0
  let itest_end = 0
  let itest_before = 0
  meas tran vx find v(xref.top) at=settled
  meas tran iref_end find i(viref) at=settled
  meas tran itest_end find i(vitest) at=settled
  meas tran itest_before find i(vitest) at=before
  let iref = -iref_end
  let itest = -itest_end
  let drift = abs(itest - (-itest_before)) / itest
  if (abs(vx - 1.2) > 0.02) | (iref < 5e-8) | (itest < 2.5e-8) | (drift > 1e-5)
    echo "error: no settled operating point in state $state, x = $&vx iref = $&iref itest = $&itest"
    quit 1
  end

  let code = 128 * itest / iref
  let iref_na = iref * 1e9
  let itest_na = itest * 1e9
  echo "state = $state"
  echo "iref_na = $&iref_na"
  echo "itest_na = $&itest_na"
  echo "code = $&code"
end
.endc
.end
