* thuslope rotation swap, the sources stepped from state 0 to 1 and back with their outputs held at 0.6 V
.param vdd=1.8
.param swap_up=100u swap_down=250u
.csparam tstop=400u

* SUPPLY, BIAS AND REFERENCE
* ramped from zero, so state 0 is the settled end of a power-up transient before the first swap
Vdd vdd 0 pwl(0 0 1u {vdd})
Ibias vdd ibias pwl(0 0 1u 1u)
Vref vref12 0 pwl(0 0 1u 1.2)
Xbias vdd 0 ibias ncas pbias pcas cmp_ptail cmp_lbias bias_gen

* ROTATION STATE
* edges of the sequencer's output bridge
Vstate s 0 pwl(0 0 {swap_up} 0 {swap_up+1n} {vdd} {swap_down} {vdd} {swap_down+1n} 0)

* SOURCES
.include ../spice/ctat_unit.spice
.include ../spice/ref_unit.spice
Xctat vdd 0 ibias pbias ictat s ctat_unit rt={rt}
Xref vdd 0 vref12 ibias pcas iref itest vcm s ref_unit rt={rt}

* OUTPUTS HELD AT 0.6 V
Victat ictat hold 0
Viref hold iref 0
Vitest itest hold 0
Vhold hold 0 pwl(0 0 1u 0.6)

.include string_rt.spi

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
option method=gear
save i(victat) i(viref) v(vcm) v(s)
* from the all-zero state, as the sources bench starts
tran 100n $&tstop 0 200n uic
let ictat = -i(victat)
let iref = -i(viref)
let state = v(s)
let vcm_v = v(vcm)
wrdata swap.txt ictat iref state vcm_v
.endc
.end
