* thuslope channel analog top
.subckt thuslope_chan vdd vss vref12 ibias clk sel_ctat sel_test sel_ref rot cmp out vcm rt=1

Xbias vdd vss ibias ncas pbias pcas cmp_ptail cmp_lbias bias_gen
Xctat vdd vss ibias pbias ictat rot ctat_unit rt={rt}
Xref vdd vss vref12 ibias pcas iref itest vcm rot ref_unit rt={rt}
Xsteer vdd vss pbias ictat itest iref sum sel_ctat sel_test sel_ref steer
Xint vdd vss ibias ncas sum sum vcm out integrator
Xcmp vdd vss cmp_ptail cmp_lbias out vcm clk cmp comparator

* WIRE LOADS
Csum sum vss 20f
Cout out vss 30f
Cictat ictat vss 10f
Ciref iref vss 10f
Citest itest vss 10f
.ends
