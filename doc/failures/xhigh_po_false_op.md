# False operating points from res_xhigh_po

The first OTAs of ctat_src and ref_src used res_xhigh_po units as source degeneration. op converged to nodes near -3e9 V, because the card's voltage term makes the resistance negative at kilovolts, and Newton stepped there.

The degeneration and zero-setting resistors are now res_high_po, whose card is linear. The string units stay res_xhigh_po, and the loop benches set .nodeset near the working point and check the operating point before the AC runs.
