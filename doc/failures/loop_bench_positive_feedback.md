# Loop bench passed a positive-feedback loop

The first int_loop control block read the margin as 180 degrees plus the phase at unity gain. A loop with its sign swapped then read 259 degrees and would have passed the 55 degree row.

The deck now checks the loop phase at DC and exits with an error when it lies beyond ±90 degrees, as it does when a measure fails. Toy two-pole loops with known margins, a loop below unity gain and a sign-swapped loop were run through the same control block.
