integrator loop gain by Tian's probe

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Xbias vdd 0 ibias ncas pbias pcas bias_gen
Vcm vcmsrc 0 0.6
Rcm vcmsrc vcm 100k
Ccm vcm 0 10p

* INTEGRATOR
* 1 GH from out to sum closes the DC path and is open from a few hertz up
Xint vdd 0 ibias ncas sum inm vcm out integrator
Lfb out sum 1G

* SOURCE OUTPUTS AND STEERING SWITCHES ON SUM
Csrc sum 0 60f

* COMPARATOR LOAD
* clk held high through its source impedance, so the latch sits in reset
Xcmp vdd 0 ibias out vcm clk cmp comparator
Vclk clksrc 0 {vdd}
Rclk clksrc clk 50
Ccmp cmp 0 5f

* TIAN PROBE
.param vinj=1 iinj=0
Vprobe inm sum dc 0 ac {vinj}
Iprobe 0 sum dc 0 ac {iinj}

.control
set num_threads=1
save v(sum) v(inm) i(vprobe)

* VOLTAGE INJECTION
ac dec 20 1m 1g
let vret = v(sum)
let vfwd = v(inm)

* CURRENT INJECTION
alterparam vinj=0
alterparam iinj=1
reset
ac dec 20 1m 1g
let iprobe = i(vprobe)

* LOOP GAIN
* T = (Tv Ti - 1)/(Tv + Ti + 2), Tv from the voltage run, Ti from the current run
let tv = -ac1.vret/ac1.vfwd
let ti = (1 + iprobe)/(-iprobe)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loopdb = db(loop)
let loopdeg = cph(loop)*180/pi

let ugf_hz = -1
let phase_deg = 1000
meas ac ugf_hz when loopdb=0 fall=1
meas ac phase_deg find loopdeg at=ugf_hz
if ugf_hz < 0
  echo "error: loop gain never crosses unity"
  quit 1
end
if phase_deg > 999
  echo "error: no phase at the crossover"
  quit 1
end

* a positive-feedback loop would otherwise read as a wide margin
let dc_phase = abs(loopdeg[0])
if dc_phase > 90
  echo "error: the loop is positive feedback at DC"
  quit 1
end

let pm_deg = 180 + phase_deg
let dc_gain_db = loopdb[0]
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"
echo "dc_gain_db = $&dc_gain_db"
quit 0
.endc
.end
