* thuslope prediction, I_CTAT/I_REF of the sources alone at the corner's temperature with their outputs at 0.6 V
.param vdd=1.8

.control
compose grid values $temp
.endc

.include sources_held.spi
.end
