# Ratio sweep voided under mismatch

With mismatch on, op at some temperatures printed "out of range" errors from the CTAT string under Newton, gmin and source stepping, which voids the run. Once, an op with a fixed 1.2 V locked the reference string top at 2.9 V.

The ratio bench now ramps every supply and source from zero and takes each temperature point as the settled end of a 100 us transient, checked to hold within 1e-5 over its last 10 us. The 20-sample run then completed.
