* ref_unit
.subckt ref_unit vdd vss vref12 ibias pcas iref itest vcm rt=1
Xsrc vdd vss vref12 ibias pcas top top iref itest vcm ref_src rt={rt}
.ends
