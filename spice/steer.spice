* steer
.subckt steer vdd vss pbias ictat itest iref sum sel_ctat sel_test sel_ref

* DUMP BUFFER
* five-transistor follower holds the shared dump at the sum voltage, so a source output moves only a few millivolts when it changes sides
* the dump carries iref less ictat and itest, under 0.8 uA either way, and the 1.5 uA tail covers it
XMPT tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPA mirror sum tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB dump dump tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNA mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB dump mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCD dump vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* CTAT SWITCHES
* minimum NMOS switches, under 0.4 fC of channel charge each
XMSC1 ictat gsum_ctat sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSC2 ictat gdump_ctat dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CTAT DRIVER
* cross-coupled NANDs turn the new switch on before the old one turns off, so the source output never floats
XMPIC nsel_ctat sel_ctat vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNIC nsel_ctat sel_ctat vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPSC1 gsum_ctat nsel_ctat vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPSC2 gsum_ctat gdump_ctat vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNSC1 gsum_ctat nsel_ctat nsum_ctat vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNSC2 nsum_ctat gdump_ctat vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPDC1 gdump_ctat sel_ctat vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPDC2 gdump_ctat gsum_ctat vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNDC1 gdump_ctat sel_ctat ndump_ctat vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNDC2 ndump_ctat gsum_ctat vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* TEST SWITCHES
XMST1 itest gsum_test sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMST2 itest gdump_test dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* TEST DRIVER
XMPIT nsel_test sel_test vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNIT nsel_test sel_test vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPST1 gsum_test nsel_test vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPST2 gsum_test gdump_test vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNST1 gsum_test nsel_test nsum_test vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNST2 nsum_test gdump_test vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPDT1 gdump_test sel_test vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPDT2 gdump_test gsum_test vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNDT1 gdump_test sel_test ndump_test vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNDT2 ndump_test gsum_test vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* REFERENCE SWITCHES
XMSR1 iref gsum_ref sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSR2 iref gdump_ref dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* REFERENCE DRIVER
XMPIR nsel_ref sel_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNIR nsel_ref sel_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPSR1 gsum_ref nsel_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPSR2 gsum_ref gdump_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNSR1 gsum_ref nsel_ref nsum_ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNSR2 nsum_ref gdump_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPDR1 gdump_ref sel_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPDR2 gdump_ref gsum_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNDR1 gdump_ref sel_ref ndump_ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNDR2 ndump_ref gsum_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE LOADS
Cwsum sum vss 5f
Cwdump dump vss 10f
Cwmir mirror vss 2f
Cwtail tail vss 2f
Cwictat ictat vss 3f
Cwitest itest vss 3f
Cwiref iref vss 3f
Cwgsc gsum_ctat vss 2f
Cwgdc gdump_ctat vss 2f
Cwgst gsum_test vss 2f
Cwgdt gdump_test vss 2f
Cwgsr gsum_ref vss 2f
Cwgdr gdump_ref vss 2f
.ends
