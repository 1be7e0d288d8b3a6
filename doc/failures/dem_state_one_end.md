# A small dem code can end on a crossing in state 1

The first logic bench with dem read N2 = 20 against 18.64 at k = 1 and T1 = 1024 on the fast_hot model. The bench gives state 1 an integrator offset 1.5 mV above state 0's, and the expected count took every discharge as ending at the same level.

At a small k the charge of one sub-conversion is less than the distance that a done leaves out below the trip point, so a discharge can come in the first sub-conversion and none in the second. The code then ends on a crossing made in state 1, lower by the offset between the states. rot is back at 0 for the done, as required, but that code reads the offset difference over one LSB high (1.36 LSB for 1.5 mV at 20 MHz) and the next code that discharges in state 0 reads it low. The sum over a run is right. A code that discharges in its second sub-conversion carries no part of it.

The sequencer was left as it is. The bench now adds to each discharge's expected count the change of offset since the last discharge ended, and judges out after a done against the level of the state in which the last discharge ended. With these terms every code of the dem cases is within 1 LSB of its expected count. The swap bench has to give the difference of the trip level between the states after the settle time, because it goes once into each code that ends in state 1.
