# Reference OTA offset up to 25 mV under mismatch

The loads of the first reference OTA had no degeneration, so their mismatch reached the input about six times larger than that of the degenerated pair. The offset scales I_REF, so it survives the 25 C offset correction as a slope error.

The loads now carry the same degeneration as the pair and a larger area, and the CTAT OTA got the same change. The worst temp_error over 20 mismatch samples at tt then came to 1.71 C (ratio bench, schematic).
