* ctat_src start-up from a supply ramp

.param vdd=1.8
.param ramp_us=1
.csparam ramp_length = {ramp_us * 1u}

* SUPPLY AND BIAS
* The bias current comes through a resistor from the ramping supply, so nothing in the bench
* starts the source on its own. The resistor gives about 1 uA once vdd is up.
Vdd vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
Rbias vdd ibias {(vdd - 0.65) / 1u}
Xbias vdd 0 ibias ncas pbias pcas cmp_ptail cmp_lbias bias_gen

* SOURCE
.include spice/ctat_unit.spice
Vstate s 0 0
Xctat vdd 0 ibias pbias ictat s ctat_unit rt={rt}
Vmeas ictat hold 0
Vhold hold 0 0.6

.include string_rt.spi

.control
set num_threads=1
save i(vmeas)
let ramp = ramp_length
let window = 300e-6
let stop = ramp + window
set stop_text = "$&stop"
* Gear, because trapezoidal integration rings in the current through the held output
option method=gear
tran 50n $stop_text 0 200n

let ictat = -i(vmeas)
let final = ictat[length(ictat) - 1]
let probe = ramp + 200e-6
meas tran ictat_200 find ictat at=probe
let ictat_na = ictat_200 * 1e9
echo "ictat_na = $&ictat_na"
if final < 1e-8
  echo "error: ictat is $&final A at the end of the run, so the source never started"
  quit 1
end

* SETTLING
* Settling is taken against the current at the end of the run, and counts from the end of the ramp.
let deviation = abs(ictat - final) / final
let last_out = -1
meas tran last_out when deviation=0.01 cross=last
if last_out < 0
  echo "error: ictat never crosses the 1% band"
  quit 1
end
let settle = (last_out - ramp) * 1e6
if settle < 0
  let settle = 0
end
echo "settle_us = $&settle"
.endc
.end
