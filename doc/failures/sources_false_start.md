# Sources bench started on a false operating point

With the rotation switches in both sources, two of the 20 tt samples of the ratio bench stopped with "no settled operating point" (sample 12 at -20 C, sample 19 at 125 C), so temp_error_mismatch had no value. A trace of sample 12 showed the CTAT string top at 1.29 V and its inner nodes at 487 V, 2.9 kV and 2.3 kV at t = 0, with every source still at zero. The operating point that ngspice computes before the transient had converged to a false solution of the res_xhigh_po bodies, whose resistance is a voltage-dependent expression. The string never left it, and r ended at 3.09 V with the pass device off. The switches only moved the order of the mismatch draws; the same card had already been seen to run away in op and in op-based loops.

The sources bench, the replica deck and the swap deck now start their transients with `uic`, from the all-zero state that the power-up ramps assume. All 20 samples then settle, and the nominal ratios are unchanged to the last printed digit.
