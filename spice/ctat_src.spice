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

* PASS DEVICE
* five in series stand for one 7.1/85 device (kit L ends at 20 um), 0.30 V overdrive at tt and 604 um2
XMP1 p1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP2 p2 pg p1 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP3 p3 pg p2 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP4 p4 pg p3 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP5 pa pg p4 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
* cascode gate on pg, so the wide device leaves about 0.35 V across the stack
XMP6 r pg pa vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* PNP FEED
XMP7 q1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=2.84 l=17 ad=0.82 as=0.82 pd=6.3 ps=6.3 ; pass density, 1% error moves V_EB by 0.26 mV only
XMP8 qa pg q1 vdd sky130_fd_pr__pfet_01v8 w=2.84 l=17 ad=0.82 as=0.82 pd=6.3 ps=6.3
XMP9 e pg qa vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* OUTPUT COPY
XMP10 o1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP11 o2 pg o1 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP12 o3 pg o2 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP13 o4 pg o3 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP14 oa pg o4 vdd sky130_fd_pr__pfet_01v8 w=7.1 l=17 ad=2.06 as=2.06 pd=14.8 ps=14.8
XMP15 nin pg oa vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* NMOS FLIP
* 2.1/97.5 in five pieces, 0.35 V overdrive at tt and 205 um2; cascodes self-biased from nin leave about 0.33 V on the stacks
XMN1 n1a nin vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=19.5 ad=0.61 as=0.61 pd=4.8 ps=4.8
XMN2 n2a nin n1a vss sky130_fd_pr__nfet_01v8 w=2.1 l=19.5 ad=0.61 as=0.61 pd=4.8 ps=4.8
XMN3 n3a nin n2a vss sky130_fd_pr__nfet_01v8 w=2.1 l=19.5 ad=0.61 as=0.61 pd=4.8 ps=4.8
XMN4 n4a nin n3a vss sky130_fd_pr__nfet_01v8 w=2.1 l=19.5 ad=0.61 as=0.61 pd=4.8 ps=4.8
XMN5 na nin n4a vss sky130_fd_pr__nfet_01v8 w=2.1 l=19.5 ad=0.61 as=0.61 pd=4.8 ps=4.8
XMN6 nin nin na vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 ; wide, so ictat holds down to 0.45 V
XMN7 n1b nin vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=19.5 ad=0.61 as=0.61 pd=4.8 ps=4.8
XMN8 n2b nin n1b vss sky130_fd_pr__nfet_01v8 w=2.1 l=19.5 ad=0.61 as=0.61 pd=4.8 ps=4.8
XMN9 n3b nin n2b vss sky130_fd_pr__nfet_01v8 w=2.1 l=19.5 ad=0.61 as=0.61 pd=4.8 ps=4.8
XMN10 n4b nin n3b vss sky130_fd_pr__nfet_01v8 w=2.1 l=19.5 ad=0.61 as=0.61 pd=4.8 ps=4.8
XMN11 nb nin n4b vss sky130_fd_pr__nfet_01v8 w=2.1 l=19.5 ad=0.61 as=0.61 pd=4.8 ps=4.8
XMN12 ictat nin nb vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* OTA FIRST STAGE
XMP16 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 uA
* res_high_po has a linear card; xhigh_po here let the operating point run off to kilovolts
* degeneration lowers the pair's gm, so the loop gain of about 5 in the pass device fits under a 10 pF Miller cap
XRSA tail sa vss sky130_fd_pr__res_high_po_0p35 l=430
XRSB tail sb vss sky130_fd_pr__res_high_po_0p35 l=430
XMP17 da e sa vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; weak inversion, Vsg near 0.5 V
XMP18 n1 r sb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
* the loads carry the same degeneration, so their mismatch is not magnified at the input
* lvt at W/L = 1 holds the load stack near 0.6 V at ff and 125 C, where the pair's sources sit
* at only 0.84 V. Regular 2/8 loads put the pair in triode there.
XMN13 da da la vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 16 um2 for matching
XMN14 n1 da lb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRLA la vss vss sky130_fd_pr__res_high_po_0p35 l=430
XRLB lb vss vss sky130_fd_pr__res_high_po_0p35 l=430

* OTA SECOND STAGE
XMP19 og pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; 2 uA
* sized to need the loads' gate drive plus their degeneration drop at 2 uA, so n1 sits within 60 mV of da
XMN15 og n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98
XRZ og cz vss sky130_fd_pr__res_high_po_0p35 l=215 ; 200 kOhm, zero near the unity-gain frequency
XCC cz n1 sky130_fd_pr__cap_mim_m3_1 w=70 l=70 ; 10 pF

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
.ends
