* ref_unit
.subckt ref_unit vdd vss vref12 ibias pcas iref itest vcm s rt=1
Xsrc vdd vss vref12 ibias pcas top top iref itest vcm s ref_src rt={rt}
.ends
