* ref_src
.subckt ref_src vdd vss vref12 ibias pcas x fb iref itest vcm s rt=1

* REFERENCE STRING
* rt stands for R(T)/R(25) because ngspice drops the card's tc1 and tc2 on this resistor
XR1 x s1 vss sky130_fd_pr__res_xhigh_po_1p41 l={0.0592+135*rt}
XR2 s1 s2 vss sky130_fd_pr__res_xhigh_po_1p41 l={0.0592+135*rt}
XR3 s2 s3 vss sky130_fd_pr__res_xhigh_po_1p41 l={0.0592+135*rt}
XR4 s3 s4 vss sky130_fd_pr__res_xhigh_po_1p41 l={0.0592+135*rt}
XR5 s4 s5 vss sky130_fd_pr__res_xhigh_po_1p41 l={0.0592+135*rt}
XR6 s5 vcm vss sky130_fd_pr__res_xhigh_po_1p41 l={0.0592+135*rt}
XR7 vcm s7 vss sky130_fd_pr__res_xhigh_po_1p41 l={0.0592+135*rt}
XR8 s7 s8 vss sky130_fd_pr__res_xhigh_po_1p41 l={0.0592+135*rt}
XR9 s8 s9 vss sky130_fd_pr__res_xhigh_po_1p41 l={0.0592+135*rt}
XR10 s9 s10 vss sky130_fd_pr__res_xhigh_po_1p41 l={0.0592+135*rt}
XR11 s10 s11 vss sky130_fd_pr__res_xhigh_po_1p41 l={0.0592+135*rt}
XR12 s11 vss vss sky130_fd_pr__res_xhigh_po_1p41 l={0.0592+135*rt}

* VCM
* vcm is the string's mid-tap, so it draws nothing from vref12. The capacitor sits inside the
* forcing loop, and a larger one costs phase margin.
XCV vcm vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 2 pF

* UNITS 1 AND 2
* master in state 0 and copy in state 1
* two units of 7.1/85, five in series each because kit L ends at 20 um; 0.29 V overdrive at tt
XMP1 m1 mg vdd vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP2 m2 mg m1 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP3 m3 mg m2 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP4 m4 mg m3 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP5 u12 mg m4 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP6 m5 mg vdd vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP7 m6 mg m5 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP8 m7 mg m6 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP9 m8 mg m7 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP10 u12 mg m8 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8

* UNITS 3 AND 4
* copy in state 0 and master in state 1
XMP11 c1 mg vdd vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP12 c2 mg c1 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP13 c3 mg c2 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP14 c4 mg c3 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP15 u34 mg c4 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP16 c5 mg vdd vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP17 c6 mg c5 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP18 c7 mg c6 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP19 c8 mg c7 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP20 u34 mg c8 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8

* IREF CASCODE
* pcas puts the copy drains between 1.21 and 1.37 V over the corners, close to the master's 1.2 V
XMP21 iref pcas ca vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; wide, so iref holds up to 1.0 V

* REPLICA
* one unit against the master's two, for I_TEST = I_REF/2
XMP22 h1 mg vdd vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP23 h2 mg h1 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP24 h3 mg h2 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP25 h4 mg h3 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP26 ha mg h4 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP27 nin pcas ha vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* NMOS FLIP
* 2.1/97.5 in five pieces, 0.34 V overdrive at tt and 205 um2; cascodes self-biased from nin leave about 0.33 V on the stacks
XMN1 n1a nin vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=19.5 ad=0.61 as=0.61 pd=4.8 ps=4.8
XMN2 n2a nin n1a vss sky130_fd_pr__nfet_01v8 w=2.1 l=19.5 ad=0.61 as=0.61 pd=4.8 ps=4.8
XMN3 n3a nin n2a vss sky130_fd_pr__nfet_01v8 w=2.1 l=19.5 ad=0.61 as=0.61 pd=4.8 ps=4.8
XMN4 n4a nin n3a vss sky130_fd_pr__nfet_01v8 w=2.1 l=19.5 ad=0.61 as=0.61 pd=4.8 ps=4.8
XMN5 na nin n4a vss sky130_fd_pr__nfet_01v8 w=2.1 l=19.5 ad=0.61 as=0.61 pd=4.8 ps=4.8
XMN6 nin nin na vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 ; wide, so itest holds down to 0.45 V
XMN7 n1b nin vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=19.5 ad=0.61 as=0.61 pd=4.8 ps=4.8
XMN8 n2b nin n1b vss sky130_fd_pr__nfet_01v8 w=2.1 l=19.5 ad=0.61 as=0.61 pd=4.8 ps=4.8
XMN9 n3b nin n2b vss sky130_fd_pr__nfet_01v8 w=2.1 l=19.5 ad=0.61 as=0.61 pd=4.8 ps=4.8
XMN10 n4b nin n3b vss sky130_fd_pr__nfet_01v8 w=2.1 l=19.5 ad=0.61 as=0.61 pd=4.8 ps=4.8
XMN11 nb nin n4b vss sky130_fd_pr__nfet_01v8 w=2.1 l=19.5 ad=0.61 as=0.61 pd=4.8 ps=4.8
XMN12 itest nin nb vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* OTA FIRST STAGE
XMN13 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.5 uA
* res_high_po has a linear card; xhigh_po here let the operating point run off to kilovolts
* degeneration lowers the pair's gm, so the loop gain of about 10 in the master fits under a 16 pF Miller cap
XRSA tail sa vss sky130_fd_pr__res_high_po_0p35 l=860
XRSB tail sb vss sky130_fd_pr__res_high_po_0p35 l=860
* In state 0 ga is vref12 and gb is fb, and db feeds the second stage because the master inverts.
* State 1 swaps the gates, the diode and the output together, so the loop stays negative and the
* pair's and loads' offsets change sign.
XMN14 da ga sa vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; 16 um2 for matching
XMN15 db gb sb vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
* the loads carry the same degeneration, so their mismatch is not magnified at the input;
* lvt at W/L = 2 leaves the pair 150 mV beyond saturation at ss, 1.62 V and -40 C
XMP28 da lg la vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 32 um2 for matching
XMP29 db lg lb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRLA vdd la vss sky130_fd_pr__res_high_po_0p35 l=860
XRLB vdd lb vss sky130_fd_pr__res_high_po_0p35 l=860

* OTA SECOND STAGE
* two 1/2 devices, sized to need the loads' gate drive plus their degeneration drop at 2 uA,
* which keeps the systematic offset within 2 mV
XMP31 mg n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP30 mg n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN16 mg ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 uA
XRZ mg cz vss sky130_fd_pr__res_high_po_0p35 l=215 ; 200 kOhm, zero near the unity-gain frequency
XCC cz n1 sky130_fd_pr__cap_mim_m3_1 w=90 l=90 ; 16 pF

* WIRE LOADS
Cwx x vss 5f
Cwfb fb vss 3f
Cwn1 n1 vss 3f
Cwmg mg vss 15f
Cwnin nin vss 5f
Cwvcm vcm vss 5f
Cwi iref vss 5f
Cwt itest vss 5f
Cwu12 u12 vss 5f
Cwu34 u34 vss 5f
Cwga ga vss 3f
Cwgb gb vss 3f
Cwda da vss 3f
Cwdb db vss 3f
Cwlg lg vss 3f
Cwns ns vss 10f
Cwsbuf sbuf vss 10f

* ROTATION
* The rotation devices sit below the wire loads, so that every transistor above keeps its mismatch
* draw in a sample. The resistors' draws still move with any added device.

* STATE DRIVERS
* minimum inverters, because each net drives eight switch gates (about 15 fF) and nothing is timed
XMND1 ns s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPD1 ns s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMND2 sbuf ns vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPD2 sbuf ns vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* UNIT SWITCHES
* lvt, because a regular PMOS with its source at x or ca has under 0.1 V of overdrive at ss and -40 C
* 1/0.35 drops about 3 mV at slow_cold and leaks about 3 pA a junction at fast_hot
XMS1 x sbuf u12 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 ca ns u12 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 ca sbuf u34 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 x ns u34 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PAIR GATE SWITCHES
* no current flows, so the smallest device serves, lvt for the same reason as the unit switches
XMS5 ga sbuf vref12 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS6 ga ns fb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS7 gb sbuf fb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS8 gb ns vref12 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* LOAD SWITCHES
* smallest transmission gates, because no current flows and da and db sit near 0.7 V at slow_cold
* and 1.47 V at fast_hot
XMS9 lg ns da vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS10 lg sbuf da vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS11 lg sbuf db vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS12 lg ns db vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS13 n1 ns db vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS14 n1 sbuf db vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS15 n1 sbuf da vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS16 n1 ns da vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
