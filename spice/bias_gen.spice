* bias_gen
.subckt bias_gen vdd vss ibias ncas pbias pcas cmp_ptail cmp_lbias

* INPUT DIODE
* 1 uA unit nfet W=2 L=2, about 0.15 V overdrive; every NMOS sink is a W multiple of it at L=2
XMN0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS CASCODE LINE
* quarter-W diode on top of a unit sink sets ncas one overdrive above the sinks' saturation edge
XMN1 pd1 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 pd1 pd1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 ncas pd1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PMOS BIAS LINE
* 1 uA unit pfet W=4 L=2; every PMOS source is a W multiple of it at L=2
XMN3 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS CASCODE LINE
XMN4 pcas ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* COMPARATOR SINKS
* one unit sink into each of the comparator's PMOS diodes, so its clocked nodes stay off the ibias line
XMN5 cmp_ptail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN6 cmp_lbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
Cwi ibias vss 10f
Cwn ncas vss 10f
Cwp pbias vss 10f
Cwc pcas vss 10f
Cwt cmp_ptail vss 10f
Cwl cmp_lbias vss 10f
.ends
