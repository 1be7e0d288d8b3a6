* STRING R(T)
* ngspice drops tc1 and tc2 of the res_xhigh_po body, so every string unit is lengthened by
* R(T)/R(25 C) at the corner temperature instead. The coefficients are the body's in sky130_fd_pr's
* card for res_xhigh_po_1p41 (thuslope.string_card reads them there, and the ratio bench holds
* its factor against them). The combined library writes -1.47e-3 - 5e-7*rs, with the sheet
* resistance where sky130_fd_pr's card has its deviation from nominal. The deck's sources take rt={rt}.
.param rt=1
.csparam string_tc1=-1.47e-3
.csparam string_tc2=2.7e-6
.control
* one expression for every bench; the sources bench calls it at each of its temperatures
define string_factor(t) 1 + string_tc1*(t - 25) + string_tc2*(t - 25)^2
let rt_factor = string_factor($temp)
set rt_text = "$&rt_factor"
alterparam rt = $rt_text
reset
.endc
