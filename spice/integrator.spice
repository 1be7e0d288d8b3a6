* integrator
.subckt integrator vdd vss ibias ncas sum inm vcm out

* TAIL BIAS
* local low-overdrive diode keeps the tail saturated above a 0.6 V lvt pair at 1.62 V
XMNTB ptail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPTB ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPT tail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58

* INPUT PAIR
* bodies on the tail for headroom at slow_cold
XMPA foldl vcm tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPB foldr inm tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* FOLDING SINKS
* 6.4 uA each, leaving 2.8 uA for each output branch
XMNSL foldl ibias vss vss sky130_fd_pr__nfet_01v8 w=11 l=2 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMNSR foldr ibias vss vss sky130_fd_pr__nfet_01v8 w=11 l=2 ad=3.19 as=3.19 pd=22.58 ps=22.58

* NMOS CASCODES
XMNCL mirror ncas foldl vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNCR out ncas foldr vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS CASCODE MIRROR
* wide for a low saturation voltage at the top of the output swing
XMPML upl mirror vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPMR upr mirror vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPCL mirror pcascode upl vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPCR out pcascode upr vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* PMOS CASCODE BIAS
* long diode leaves the mirror devices about 0.2 V across drain and source
XMNPB pcascode ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPPB pcascode pcascode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT LOAD
* 0.5 pF to vss sets the loop crossover near 13 MHz, because the 40 pF alone leaves only the 100 fF or so on sum as load
XCL out vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* FEEDBACK CAPACITOR
* 20 equal units of 2 pF, drawn directly because the generator stops at 30 um
* top plate (capm) on sum, so the metal3 bottom plate with its larger parasitic hangs on out
XCF0 sum out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCF1 sum out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCF2 sum out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCF3 sum out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCF4 sum out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCF5 sum out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCF6 sum out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCF7 sum out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCF8 sum out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCF9 sum out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCF10 sum out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCF11 sum out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCF12 sum out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCF13 sum out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCF14 sum out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCF15 sum out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCF16 sum out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCF17 sum out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCF18 sum out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCF19 sum out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.ends
