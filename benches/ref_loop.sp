* ref_src forcing loop, Tian probe between fb and x

.param vdd=1.8

* SUPPLY, BIAS AND REFERENCE
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Vref vref12 0 1.2
Xbias vdd 0 ibias ncas pbias pcas cmp_ptail cmp_lbias bias_gen

* SOURCE
Vstate s 0 0
Xref vdd 0 vref12 ibias pcas ret fwd iref itest vcm s ref_src rt={rt}

* LOADS
* outputs held at the integrator's 0.6 V, vcm loaded by a gate of the size of an lvt input device
Viref hold iref 0
Vitest itest hold 0
Vhold hold 0 0.6
XMgate vdd vcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

* PROBE
* the loop leaves from fb and comes back to the string top x
Vprobe fwd ret dc 0 ac 1
Iprobe 0 ret dc 0 ac 0

* start near the working point, because the xhigh_po card can lead op to a false one
.nodeset v(ret)=1.2 v(fwd)=1.2 v(xref.mg)=0.5 v(xref.sa)=0.5 v(xref.sb)=0.5 v(xref.tail)=0.4 v(vcm)=0.6

.include string_rt.spi

.control
set num_threads=1
op
let vx = v(ret)
let iout = -i(viref)
echo "op: x = $&vx iref = $&iout"
if abs(vx - 1.2) > 0.01
  echo "error: ref_src operating point is off, x = $&vx"
  quit 1
end
.endc

.include loop_gain.spi
.end
