* ctat_src
.subckt ctat_src vdd vss ibias pbias og pg ictat s rt=1

* PNP
Xq vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40 ; large emitter, V_EB near 0.65 V at 0.27 uA

* CTAT STRING
* rt stands for R(T)/R(25) because ngspice drops the card's tc1 and tc2 on this resistor
XR1 r r1 vss sky130_fd_pr__res_xhigh_po_1p41 l={0.0592+135*rt}
XR2 r1 r2 vss sky130_fd_pr__res_xhigh_po_1p41 l={0.0592+135*rt}
XR3 r2 r3 vss sky130_fd_pr__res_xhigh_po_1p41 l={0.0592+135*rt}
XR4 r3 r4 vss sky130_fd_pr__res_xhigh_po_1p41 l={0.0592+135*rt}
XR5 r4 r5 vss sky130_fd_pr__res_xhigh_po_1p41 l={0.0592+135*rt}
XR6 r5 r6 vss sky130_fd_pr__res_xhigh_po_1p41 l={0.0592+135*rt}
XR7 r6 r7 vss sky130_fd_pr__res_xhigh_po_1p41 l={0.0592+135*rt}
XR8 r7 r8 vss sky130_fd_pr__res_xhigh_po_1p41 l={0.0592+135*rt}
XR9 r8 r9 vss sky130_fd_pr__res_xhigh_po_1p41 l={0.0592+135*rt}
XR10 r9 r10 vss sky130_fd_pr__res_xhigh_po_1p41 l={0.0592+135*rt}
XR11 r10 r11 vss sky130_fd_pr__res_xhigh_po_1p41 l={0.0592+135*rt}
XR12 r11 vss vss sky130_fd_pr__res_xhigh_po_1p41 l={0.0592+135*rt}

* PASS STACK P
* five in series stand for one 7.1/85 device (kit L ends at 20 um), 0.30 V overdrive at tt and 604 um2
XMP1 p1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP2 p2 pg p1 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP3 p3 pg p2 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP4 p4 pg p3 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP5 p5 pg p4 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
* cascode gate on pg, so the wide device leaves about 0.35 V across the stack and its switch
XMP6 r pg pa vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* PNP FEED
XMP7 q1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=2.84 l=17 ad=0.82 as=0.82 pd=6.3 ps=6.3 ; pass density, 1% error moves V_EB by 0.26 mV only
XMP8 qa pg q1 vdd sky130_fd_pr__pfet_01v8 w=2.84 l=17 ad=0.82 as=0.82 pd=6.3 ps=6.3
XMP9 e pg qa vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* COPY STACK Q
XMP10 o1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP11 o2 pg o1 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP12 o3 pg o2 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP13 o4 pg o3 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP14 o5 pg o4 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP15 nin pg oa vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* NMOS FLIP
* 2.1/97.5 in five pieces, 0.35 V overdrive at tt and 205 um2; cascodes self-biased from nin leave about 0.33 V on the stacks
XMN1 n1a nin vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=19.5 ad=0.61 as=0.61 pd=4.8 ps=4.8
XMN2 n2a nin n1a vss sky130_fd_pr__nfet_01v8 w=2.1 l=19.5 ad=0.61 as=0.61 pd=4.8 ps=4.8
XMN3 n3a nin n2a vss sky130_fd_pr__nfet_01v8 w=2.1 l=19.5 ad=0.61 as=0.61 pd=4.8 ps=4.8
XMN4 n4a nin n3a vss sky130_fd_pr__nfet_01v8 w=2.1 l=19.5 ad=0.61 as=0.61 pd=4.8 ps=4.8
XMN5 n5a nin n4a vss sky130_fd_pr__nfet_01v8 w=2.1 l=19.5 ad=0.61 as=0.61 pd=4.8 ps=4.8
XMN6 nin nin na vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 ; wide, so ictat holds down to 0.45 V
XMN7 n1b nin vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=19.5 ad=0.61 as=0.61 pd=4.8 ps=4.8
XMN8 n2b nin n1b vss sky130_fd_pr__nfet_01v8 w=2.1 l=19.5 ad=0.61 as=0.61 pd=4.8 ps=4.8
XMN9 n3b nin n2b vss sky130_fd_pr__nfet_01v8 w=2.1 l=19.5 ad=0.61 as=0.61 pd=4.8 ps=4.8
XMN10 n4b nin n3b vss sky130_fd_pr__nfet_01v8 w=2.1 l=19.5 ad=0.61 as=0.61 pd=4.8 ps=4.8
XMN11 n5b nin n4b vss sky130_fd_pr__nfet_01v8 w=2.1 l=19.5 ad=0.61 as=0.61 pd=4.8 ps=4.8
XMN12 ictat nin nb vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* OTA FIRST STAGE
* The pair's degeneration is a quarter of what it was and the pair is 10.7 squares, because at ss, 1.62 V and
* -40 C V_EB, the pair and the drop across the resistors left the tail 50 mV. The tail now keeps about 15 mV
* beyond saturation there and its current stays within 3% of its 25 C value.
XMP16 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 0.6 uA
* res_high_po has a linear card; xhigh_po here let the operating point run off to kilovolts
XRSA tail sa vss sky130_fd_pr__res_high_po_0p35 l=107 ; about 110 kOhm
XRSB tail sb vss sky130_fd_pr__res_high_po_0p35 l=107
* side A senses e and side B senses r in state 0, and the other way round in state 1
XMP17 da ga sa vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1.5 ad=4.64 as=4.64 pd=32.6 ps=32.6 ; weak inversion, 24 um2
XMP18 db gb sb vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
* the loads keep their degeneration, four times the pair's, so their mismatch shrinks at the input
* lvt at W/L = 1 holds the load stack near 0.6 V at ff and 125 C, where the pair's sources sit
* at only 0.84 V. Regular 2/8 loads put the pair in triode there.
XMN13 da lg la vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 16 um2 for matching
XMN14 db lg lb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRLA la vss vss sky130_fd_pr__res_high_po_0p35 l=430
XRLB lb vss vss sky130_fd_pr__res_high_po_0p35 l=430

* OTA SECOND STAGE
XMP19 og pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; 2 uA
* sized to need the loads' gate drive plus their degeneration drop at 2 uA, so n1 sits within 60 mV of da
XMN15 og n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98
* the pair's transconductance is 2.2 to 2.6 times what it was, so the Miller cap is 2.4 times larger
XRZ og cz vss sky130_fd_pr__res_high_po_0p35 l=95 ; about 95 kOhm, zero near the unity-gain frequency
XCC cz n1 sky130_fd_pr__cap_mim_m3_1 w=108 l=108 ; 23 pF

* STATE DRIVERS
* state0 is high in state 0 and state1 in state 1. The load is about 40 fF of switch gates, and a swap
* has a whole settle wait, so the inverters are small and long, which keeps their edges and kick soft.
XDN1 state0 s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP1 state0 s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN2 state1 state0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP2 state1 state0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MIRROR SWITCHES
* Stack P feeds the string through XMP6 in state 0 and the flip through XMP15 in state 1, stack Q the
* other way round. lvt, so a gate at vss leaves over 0.5 V of overdrive at ss and -40 C, where the stack
* tops sit near 1.34 V; the drop is about 1 mV and the cascodes hold the stacks' drains.
XSP1 p5 state1 pa vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP2 o5 state1 oa vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP3 p5 state0 oa vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP4 o5 state0 pa vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FLIP SWITCHES
* the lower stacks swap between the diode cascode XMN6 and the output cascode XMN12; a gate at vdd
* leaves about 0.5 V of overdrive over the 0.26 to 0.41 V of the stack tops
XSN1 n5a state0 na vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN2 n5b state0 nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN3 n5a state1 nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN4 n5b state1 na vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CHOPPER
* The pair's gates swap between e and r, and the load's diode side swaps with the node that feeds the
* second stage, so the offset changes sign while the loop stays negative. The input switches carry no
* current and are the smallest lvt devices, because their junctions leak out of r and e at 125 C.
XSI1 ga state0 e vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSI2 gb state0 r vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSI3 ga state1 r vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSI4 gb state1 e vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL1 lg state0 da vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSL2 n1 state0 db vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSL3 lg state1 db vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSL4 n1 state1 da vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* START-UP
* a small copy holds sn high once current flows; at zero current sn falls and XMS2 lifts the emitter
XMS1 sn pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.42 l=17 ad=0.41 as=0.41 pd=3.4 ps=3.4 ; pass density, about I_CTAT
XMS3 sn ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; about 50 nA, well under I_CTAT
XMS2 e sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; small, off with Vsg near zero

* WIRE LOADS
Cwe e vss 5f
Cwr r vss 5f
Cwn1 n1 vss 3f
Cwog og vss 5f
Cwpg pg vss 10f
Cwnin nin vss 5f
Cwsn sn vss 3f
Cwo ictat vss 5f
Cwga ga vss 3f
Cwgb gb vss 3f
Cwstate0 state0 vss 5f
Cwstate1 state1 vss 5f
.ends
