# Guard ring corners of the generated devices broke the mcon rules

The first drawing of the integrator asked Magic's device generator for metal1 on all four sides of every guard ring (viagb, viagt, viagl and viagr at 100%), so that a via could land anywhere on the ring. Magic's full DRC then reported 10 errors in each generated cell (mcon.1, mcon.2 and met1.1), all at the ring corners, where the contacts of two sides meet.

We now ask for metal1 along the bottom side only (viagb = 100) and tie each ring from the middle of that side, between the two middle source and drain contacts. The generated cells and the whole integrator then showed no Magic DRC error.
