* ctat_src forcing loop, Tian probe at the pass gate

.param vdd=1.8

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
.nodeset v(xctat.e)=0.65 v(xctat.r)=0.65 v(ret)=0.5 v(fwd)=0.5 v(xctat.tail)=1.3 v(xctat.sa)=1.25 v(xctat.sb)=1.25

* 1 TOhm from every node to ground. With the comparator's sinks in bias_gen, op at fast_hot settled on a false
* point with the string top at 3.07 V, nodesets or not. The shunts draw under 1 pA against 0.25 uA.
.option rshunt=1e12

.include string_rt.spi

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
.endc

.include loop_gain.spi
.end
