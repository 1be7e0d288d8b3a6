* ctat_src start-up from the zero-current state on a steady supply, in both rotation states

.param vdd=1.8

* SUPPLY
Vdd vdd 0 {vdd}
Vhold hold 0 0.6

* STATE 0
.include spice/ctat_unit.spice
Rbias0 vdd ibias0 {(vdd - 0.65) / 1u}
Xbias0 vdd 0 ibias0 ncas0 pbias0 pcas0 cmp_ptail0 cmp_lbias0 bias_gen
Vstate s 0 0
Xctat0 vdd 0 ibias0 pbias0 ictat0 s ctat_unit rt={rt}
Vmeas0 ictat0 hold 0

* STATE 1
* a copy with a bias of its own and s on the supply
Rbias1 vdd ibias1 {(vdd - 0.65) / 1u}
Xbias1 vdd 0 ibias1 ncas1 pbias1 pcas1 cmp_ptail1 cmp_lbias1 bias_gen
Xctat1 vdd 0 ibias1 pbias1 ictat1 vdd ctat_unit rt={rt}
Vmeas1 ictat1 hold 0

* ZERO-CURRENT STATE
* pass and mirror gates at vdd, emitter, string top and flip gate at vss
.ic v(xctat0.loop)={vdd} v(xctat0.xsrc.e)=0 v(xctat0.xsrc.r)=0 v(xctat0.xsrc.nin)=0
.ic v(xctat1.loop)={vdd} v(xctat1.xsrc.e)=0 v(xctat1.xsrc.r)=0 v(xctat1.xsrc.nin)=0

.include string_rt.spi

.control
set num_threads=1
save i(vmeas0) i(vmeas1) v(vdd) v(xctat0.loop) v(xctat0.xsrc.e) v(xctat1.loop) v(xctat1.xsrc.e)
option method=gear
tran 50n 300u 0 200n

let supply_start = v(vdd)[0]
let loop_starts = vector(2)
let emitter_starts = vector(2)
let loop_starts[0] = v(xctat0.loop)[0]
let loop_starts[1] = v(xctat1.loop)[0]
let emitter_starts[0] = v(xctat0.xsrc.e)[0]
let emitter_starts[1] = v(xctat1.xsrc.e)[0]
foreach state 0 1
  echo "start from zero current in state $state"

  * the held state must be the one asked for, or the run shows nothing
  let loop_start = loop_starts[$state]
  let emitter_start = emitter_starts[$state]
  if (abs(loop_start - supply_start) > 0.01) | (abs(emitter_start) > 0.01)
    echo "error: the run in state $state did not start from the zero state, loop = $&loop_start e = $&emitter_start"
    quit 1
  end

  let ictat = -i(vmeas$state)
  let final = ictat[length(ictat) - 1]
  let ictat_200 = -1
  meas tran ictat_200 find ictat at=200u
  if ictat_200 = -1
    echo "error: no current at 200 us in state $state"
    quit 1
  end
  let ictat_na = ictat_200 * 1e9
  echo "ictat_na = $&ictat_na"

  * A source that stays off has no running value to settle to, so it is given the whole window,
  * which fails the row as the current does.
  if final < 1e-8
    echo "ictat is $&final A at the end of the run in state $state, so the source never started"
    echo "settle_us = 300"
  else

    * SETTLING
    let deviation = abs(ictat - final) / final
    let last_out = -1
    meas tran last_out when deviation=0.01 cross=last
    if last_out < 0
      echo "error: ictat never crosses the 1% band in state $state"
      quit 1
    end
    let settle = last_out * 1e6
    echo "settle_us = $&settle"
  end
end
.endc
.end
