* STRING R(T)
* ngspice drops tc1 and tc2 of the kit's resbody card (tc1 = -1.47e-3 - 5e-7*rs = -2.47e-3,
* tc2 = 2.7e-6, about 25 C), so every string unit is lengthened by the card's factor at the
* corner temperature instead. The deck's sources take rt={rt}.
.param rt=1
.control
let rt_factor = 1 - 2.47e-3*($temp - 25) + 2.7e-6*($temp - 25)^2
set rt_text = "$&rt_factor"
alterparam rt = $rt_text
reset
.endc
