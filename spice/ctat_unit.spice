* ctat_unit
.subckt ctat_unit vdd vss ibias pbias ictat rt=1
Xsrc vdd vss ibias pbias loop loop ictat ctat_src rt={rt}
.ends
