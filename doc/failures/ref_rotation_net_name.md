# Rotation driver on the pair's source node

The first netlist of the rotation in ref_src called the inverted state sb. That name already belonged to the source of XMN15, the far end of the pair's degeneration resistor XRSB. The first inverter then held the pair's source at vdd in state 0 and at vss in state 1. The operating point showed it at once: in state 0 at tt the pair carried no current, mg sat at 0 V with the master in triode, and x stood at 1.72 V (1.83 V at ff, 1.98 V and 125 C).

The inverted state is now ns, and sbuf the buffered one. Both states then give x within 0.2 mV of 1.2 V at the three corners, and the same operating point with the two unit pairs and the two pair sides exchanged. ref_loop stops with an error if x is more than 10 mV from 1.2 V in either state, so a short of this kind cannot pass as a margin.
