# CTAT loop bench on a false operating point after the chopper went in

With the chopper in ctat_src, the OTA's pair no longer sits on e and r but on ga and gb, each reached through an lvt switch. While the Miller cap and zero resistor were being sized, one sizing (Miller cap w=l=120, zero resistor l=105) made op in the ctat_loop deck settle at fast_hot with the string top at 3.07 V and the emitter at 0.53 V. The loop then read as positive feedback at DC and the deck stopped. The 1 TOhm shunts that cure the same false point without the chopper did not help, because the nodesets on e and r no longer reach the pair's gates.

The deck now also sets nodesets of 0.65 V on xctat.ga and xctat.gb. The same sizing then gave 85.4 degrees at fast_hot (scratch loop runs on the schematic). The committed sizing converges at every corner in both states with the nodesets in place.
