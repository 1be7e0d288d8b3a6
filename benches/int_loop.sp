integrator loop gain by Tian's probe

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Xbias vdd 0 ibias ncas pbias pcas cmp_ptail cmp_lbias bias_gen
* vcm as the reference string's mid-tap: two 1.2 MOhm halves and its 2 pF
Vcm vcmsrc 0 0.6
Rcm vcmsrc vcm 600k
Ccm vcm 0 2p

* INTEGRATOR
* 1 GH from out to sum closes the DC path and is open from a few hertz up
Xint vdd 0 ibias ncas ret fwd vcm out integrator
Lfb out ret 1G

* SOURCE OUTPUTS AND STEERING SWITCHES ON SUM
Csrc ret 0 60f

* COMPARATOR LOAD
* clk held high through its source impedance, so the latch sits in reset
Xcmp vdd 0 cmp_ptail cmp_lbias out vcm clk cmp comparator
Vclk clksrc 0 {vdd}
Rclk clksrc clk 50
Ccmp cmp 0 5f

* TIAN PROBE
* the loop leaves from inm and comes back to sum
Vprobe fwd ret dc 0 ac 1
Iprobe 0 ret dc 0 ac 0

.include loop_gain.spi
.end
