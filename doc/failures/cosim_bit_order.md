# d_cosim lists a vector from its top bit

The first channel deck listed the nodes of the sequencer's input and output vectors from bit 0 up. d_cosim in Icarus maps the first node of a bracket to the vector's top bit, so clk and cmp were swapped. A scratch deck with the nodes in that order never produced a done strobe.

The channel rig now lists each vector from its top bit down, with a comment. A scratch deck that drove a 4-bit probe module showed the order, and a three-conversion cosimulation with a behavioural integrator then gave the expected codes.
