# Whole-channel transient took 20 minutes a corner

The first chan run needed about 17 s of CPU for every 4 us of simulated time at tt, so a 260 us run took close to 20 minutes. Three things added up. Any XSPICE device makes ngspice drop trtol from 7 to 1 for the whole circuit, which nearly doubled the time points. The res_xhigh_po units are expression resistors, so the two pairs of sources (channel and prediction copy) took more than half the load time. The integrator also started at the rail from the operating point, so the first trip search spent 100 us slewing down.

The channel decks now set xtrtol=7 (the SPICE default, with reltol = 1e-4 kept), start out at 0.65 V with .ic, and stop once the last conversion is done. The prediction copy stays in the deck, because signoff benches share no results.
