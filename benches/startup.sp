* ctat_src start-up from a supply ramp, in both rotation states

.param vdd=1.8
.param ramp_us=1
.csparam ramp_length = {ramp_us * 1u}

* SUPPLY
Vdd vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
Vhold hold 0 0.6

* STATE 0
* The bias current comes through a resistor from the ramping supply, so nothing in the bench
* starts the source on its own. The resistor gives about 1 uA once vdd is up.
.include spice/ctat_unit.spice
Rbias0 vdd ibias0 {(vdd - 0.65) / 1u}
Xbias0 vdd 0 ibias0 ncas0 pbias0 pcas0 cmp_ptail0 cmp_lbias0 bias_gen
Vstate s 0 0
Xctat0 vdd 0 ibias0 pbias0 ictat0 s ctat_unit rt={rt}
Vmeas0 ictat0 hold 0

* STATE 1
* a copy with a bias of its own and s on the supply, as a logic high follows it
Rbias1 vdd ibias1 {(vdd - 0.65) / 1u}
Xbias1 vdd 0 ibias1 ncas1 pbias1 pcas1 cmp_ptail1 cmp_lbias1 bias_gen
Xctat1 vdd 0 ibias1 pbias1 ictat1 vdd ctat_unit rt={rt}
Vmeas1 ictat1 hold 0

.include string_rt.spi

.control
set num_threads=1
save i(vmeas0) i(vmeas1)
let ramp = ramp_length
let window = 300e-6
let stop = ramp + window
set stop_text = "$&stop"
* Gear, because trapezoidal integration rings in the current through the held output
option method=gear
tran 50n $stop_text 0 200n

let probe = ramp + 200e-6
foreach state 0 1
  echo "start-up in state $state"
  let ictat = -i(vmeas$state)
  let final = ictat[length(ictat) - 1]
  let ictat_200 = -1
  meas tran ictat_200 find ictat at=probe
  if ictat_200 = -1
    echo "error: no current at 200 us in state $state"
    quit 1
  end
  let ictat_na = ictat_200 * 1e9
  echo "ictat_na = $&ictat_na"
  if final < 1e-8
    echo "error: ictat is $&final A at the end of the run in state $state, so the source never started"
    quit 1
  end

  * SETTLING
  * Settling is taken against the current at the end of the run, and counts from the end of the ramp.
  let deviation = abs(ictat - final) / final
  let last_out = -1
  meas tran last_out when deviation=0.01 cross=last
  if last_out < 0
    echo "error: ictat never crosses the 1% band in state $state"
    quit 1
  end
  let settle = (last_out - ramp) * 1e6
  if settle < 0
    let settle = 0
  end
  echo "settle_us = $&settle"
end
.endc
.end
