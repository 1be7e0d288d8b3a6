# Start-up current ringing in the bench

The current through the held output of the start-up bench jumped by ±40% from step to step while every node was still. This was trapezoidal integration ringing, not the circuit.

The startup and ratio benches run with Gear integration.
