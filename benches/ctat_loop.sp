* ctat_src forcing loop, Tian probe at the pass gate, in both rotation states

.param vdd=1.8
.csparam supply = {vdd}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Xbias vdd 0 ibias ncas pbias pcas cmp_ptail cmp_lbias bias_gen

* SOURCE
Vstate s 0 0
Xctat vdd 0 ibias pbias ret fwd ictat s ctat_src rt={rt}
Vout ictat hold 0
Vhold hold 0 0.6

* PROBE
* the loop leaves from the pass gate pg and comes back to the OTA output og
Vprobe fwd ret dc 0 ac 1
Iprobe 0 ret dc 0 ac 0

* start near the working point, because the xhigh_po card can lead op to a false one
* The chopper's pair gates ga and gb need nodesets of their own. Without them op at fast_hot found the
* string top at 3.07 V in some sizings.
.nodeset v(xctat.e)=0.65 v(xctat.r)=0.65 v(ret)=0.5 v(fwd)=0.5 v(xctat.tail)=1.3 v(xctat.sa)=1.25 v(xctat.sb)=1.25
.nodeset v(xctat.ga)=0.65 v(xctat.gb)=0.65

* 1 TOhm from every node to ground. With the comparator's sinks in bias_gen, op at fast_hot settled on a false
* point with the string top at 3.07 V, nodesets or not. The shunts draw under 1 pA against 0.25 uA.
.option rshunt=1e12

.include string_rt.spi

* STATE 1
* loop_gain.spi measures whatever state is set when it runs and then quits, so state 1 is measured
* here first with the same probe arithmetic, and state 0 is left to it.
.control
set num_threads=1
alter vstate dc = $&supply
op
let vr = v(xctat.r)
let ve = v(xctat.e)
let iout = -i(vout)
echo "op in state 1: r = $&vr e = $&ve iout = $&iout"
if (vr < 0.3) | (vr > 1.0) | (abs(vr - ve) > 0.05)
  echo "error: ctat_src operating point in state 1 is off, r = $&vr e = $&ve"
  quit 1
end

ac dec 20 1m 1g
let vfwd_one = v(fwd)
let vret_one = v(ret)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1m 1g
let iprobe_one = i(vprobe)
let tv = -ac1.vret_one/ac1.vfwd_one
let ti = (1 + iprobe_one)/(-iprobe_one)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loopdb = db(loop)
let loopdeg = cph(loop)*180/pi
set wr_singlescale
set wr_vecnames
wrdata loop_gain_state1.txt loopdb loopdeg

let dc_phase = abs(loopdeg[0])
if dc_phase > 90
  echo "error: the loop is positive feedback at DC in state 1"
  quit 1
end
let ugf_hz = -1
meas ac ugf_hz when loopdb=0 fall=1
if ugf_hz < 0
  echo "error: loop gain never falls through 0 dB in state 1"
  quit 1
end
let phase_deg = 1000
meas ac phase_deg find loopdeg at=ugf_hz
if phase_deg > 999
  echo "error: no phase at the crossover in state 1"
  quit 1
end
let pm_deg = 180 + phase_deg
let dc_gain_db = loopdb[0]
echo "loop in state 1"
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"
echo "dc_gain_db = $&dc_gain_db"

* STATE 0
* loop_gain.spi takes its voltage run as ac1, so every plot of state 1 goes first
destroy all
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
alter vstate dc = 0
op
let vr = v(xctat.r)
let ve = v(xctat.e)
let iout = -i(vout)
echo "op in state 0: r = $&vr e = $&ve iout = $&iout"
if (vr < 0.3) | (vr > 1.0) | (abs(vr - ve) > 0.05)
  echo "error: ctat_src operating point in state 0 is off, r = $&vr e = $&ve"
  quit 1
end
echo "loop in state 0"
.endc

.include loop_gain.spi
.end
