* LOOP GAIN BY TIAN'S PROBE
* The deck breaks its loop with Vprobe fwd ret dc 0 ac 1 and Iprobe 0 ret dc 0 ac 0, where ret is
* the node the loop comes back to and fwd the node it leaves from. Voltage injection runs first.
.control
ac dec 20 1m 1g
let vfwd = v(fwd)
let vret = v(ret)

alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1m 1g
let iprobe = i(vprobe)

* T = (Tv Ti - 1)/(Tv + Ti + 2), Tv from the voltage run, Ti from the current run
let tv = -ac1.vret/ac1.vfwd
let ti = (1 + iprobe)/(-iprobe)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loopdb = db(loop)
let loopdeg = cph(loop)*180/pi
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt loopdb loopdeg

* a positive-feedback loop would otherwise read as a wide margin
let dc_phase = abs(loopdeg[0])
if dc_phase > 90
  echo "error: the loop is positive feedback at DC"
  quit 1
end

let ugf_hz = -1
meas ac ugf_hz when loopdb=0 fall=1
if ugf_hz < 0
  echo "error: loop gain never falls through 0 dB"
  quit 1
end
let phase_deg = 1000
meas ac phase_deg find loopdeg at=ugf_hz
if phase_deg > 999
  echo "error: no phase at the crossover"
  quit 1
end

let pm_deg = 180 + phase_deg
let dc_gain_db = loopdb[0]
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"
echo "dc_gain_db = $&dc_gain_db"
quit 0
.endc
