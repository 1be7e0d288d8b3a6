* ctat_src start-up from the zero-current state on a steady supply

.param vdd=1.8

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Rbias vdd ibias {(vdd - 0.65) / 1u}
Xbias vdd 0 ibias ncas pbias pcas cmp_ptail cmp_lbias bias_gen

* SOURCE
.include spice/ctat_unit.spice
Vstate s 0 0
Xctat vdd 0 ibias pbias ictat s ctat_unit rt={rt}
Vmeas ictat hold 0
Vhold hold 0 0.6

* ZERO-CURRENT STATE
* pass and mirror gates at vdd, emitter, string top and flip gate at vss
.ic v(xctat.loop)={vdd} v(xctat.xsrc.e)=0 v(xctat.xsrc.r)=0 v(xctat.xsrc.nin)=0

.include string_rt.spi

.control
set num_threads=1
save i(vmeas) v(vdd) v(xctat.loop) v(xctat.xsrc.e)
option method=gear
tran 50n 300u 0 200n

* the held state must be the one asked for, or the run shows nothing
let loop_start = v(xctat.loop)[0]
let emitter_start = v(xctat.xsrc.e)[0]
let supply_start = v(vdd)[0]
if (abs(loop_start - supply_start) > 0.01) | (abs(emitter_start) > 0.01)
  echo "error: the run did not start from the zero state, loop = $&loop_start e = $&emitter_start"
  quit 1
end

let ictat = -i(vmeas)
let final = ictat[length(ictat) - 1]
meas tran ictat_200 find ictat at=200u
let ictat_na = ictat_200 * 1e9
echo "ictat_na = $&ictat_na"

* A source that stays off has no running value to settle to, so it is given the whole window,
* which fails the row as the current does.
if final < 1e-8
  echo "ictat is $&final A at the end of the run, so the source never started"
  echo "settle_us = 300"
  quit 0
end

* SETTLING
let deviation = abs(ictat - final) / final
let last_out = -1
meas tran last_out when deviation=0.01 cross=last
if last_out < 0
  echo "error: ictat never crosses the 1% band"
  quit 1
end
let settle = last_out * 1e6
echo "settle_us = $&settle"
.endc
.end
