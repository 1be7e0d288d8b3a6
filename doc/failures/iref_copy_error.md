# I_REF copy 0.6% low

The cascodes of the I_REF copies were biased from the master's gate, which held the copies' drains 0.25 V away from the master's drain at 1.2 V.

The cascodes now take pcas, which puts the copies' drains near 1.15 V, and the copy error fell to 0.02%.
