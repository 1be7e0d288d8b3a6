* ctat_unit
.subckt ctat_unit vdd vss ibias pbias ictat s rt=1
Xsrc vdd vss ibias pbias loop loop ictat s ctat_src rt={rt}
.ends
