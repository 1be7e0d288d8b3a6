* ctat_src forcing loop, Tian probe at the pass gate

.param vdd=1.8

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Xbias vdd 0 ibias ncas pbias pcas bias_gen

* SOURCE
Xctat vdd 0 ibias pbias og pg ictat ctat_src
Vout ictat hold 0
Vhold hold 0 0.6

* PROBE
* Vprobe and Iprobe take turns, voltage injection first, then current injection into pg
Vprobe pg og dc 0 ac 1
Iprobe 0 pg dc 0 ac 0

* start near the working point, because the xhigh_po card can lead op to a false one
.nodeset v(xctat.e)=0.65 v(xctat.r)=0.65 v(og)=0.5 v(pg)=0.5 v(xctat.tail)=1.3 v(xctat.sa)=1.25 v(xctat.sb)=1.25

.control
set num_threads=1
op
let vr = v(xctat.r)
let ve = v(xctat.e)
let iout = -i(vout)
echo "op: r = $&vr e = $&ve iout = $&iout"
if (vr < 0.3) | (vr > 1.0) | (abs(vr - ve) > 0.05)
  echo "error: ctat_src operating point is off, r = $&vr e = $&ve"
  quit 1
end

* VOLTAGE INJECTION
ac dec 40 1 100meg
let va1 = v(og)
let vb1 = v(pg)

* CURRENT INJECTION
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 100meg
let i2 = i(vprobe)

let tv = -ac1.va1 / ac1.vb1
let ti = i2 / (1 - i2)
let loop = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(loop)
let phase_deg = 180 / pi * cph(loop)

let ugf = -1
meas ac ugf when gain_db=0 fall=1
if ugf < 0
  echo "error: loop gain never falls through 0 dB"
  quit 1
end
meas ac phase_ugf find phase_deg at=ugf
let pm = 180 + phase_ugf
let dc_gain = gain_db[0]
echo "pm_deg = $&pm"
echo "ugf_hz = $&ugf"
echo "dc_gain_db = $&dc_gain"

.endc
.end
