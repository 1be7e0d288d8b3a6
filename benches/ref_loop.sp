* ref_src forcing loop, Tian probe between fb and x

.param vdd=1.8

* SUPPLY, BIAS AND REFERENCE
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Vref vref12 0 1.2
Xbias vdd 0 ibias ncas pbias pcas bias_gen

* SOURCE
Xref vdd 0 vref12 ibias pcas x fb iref itest vcm ref_src

* LOADS
* outputs held at the integrator's 0.6 V, vcm loaded by a gate of the size of an lvt input device
Viref hold iref 0
Vitest itest hold 0
Vhold hold 0 0.6
XMgate vdd vcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

* PROBE
* Vprobe and Iprobe take turns, voltage injection first, then current injection into fb
Vprobe fb x dc 0 ac 1
Iprobe 0 fb dc 0 ac 0

* start near the working point, because the xhigh_po card can lead op to a false one
.nodeset v(x)=1.2 v(fb)=1.2 v(xref.mg)=0.5 v(xref.sa)=0.5 v(xref.sb)=0.5 v(xref.tail)=0.4 v(vcm)=0.6

.control
set num_threads=1
op
let vx = v(x)
let iout = -i(viref)
echo "op: x = $&vx iref = $&iout"
if abs(vx - 1.2) > 0.01
  echo "error: ref_src operating point is off, x = $&vx"
  quit 1
end

* VOLTAGE INJECTION
ac dec 40 1 100meg
let va1 = v(x)
let vb1 = v(fb)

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
