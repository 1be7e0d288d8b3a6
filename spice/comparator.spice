* comparator
.subckt comparator vdd vss ptail lbias inp inn clk cmp

* PREAMPLIFIER TAIL
* 1 uA sunk by a branch of bias_gen's own, so no clocked node sits on the shared ibias line
XMPTB ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* MOS capacitor to vdd, in inversion at the diode's own gate voltage, holds ptail through the clock edges; its
* 50 um2 (about 0.4 pF) doubles what the tail copy's own gate puts on ptail
XMPDP vdd ptail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 8x copy of ptail rather than 4x, so the preamplifier outputs recover faster from the longer wiring
* of the common-centroid pairs
XMPT tail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58

* PREAMPLIFIER
* diode loads hold the latch gates at low impedance, which keeps the kick off inp
XMPA prem inp tail tail sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPB prep inn tail tail sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* twice the width for twice the tail current, so prem and prep keep their voltage
XMNLA prem prem vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNLB prep prep vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled pair at 0.8 of the diode width cancels most of the load conductance, for a gain near 5, and
* doubles with the loads
* Every twin-capacitance imbalance behind the preamplifier is divided by this gain.
XMNXA prem prep vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMNXB prep prem vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78

* small caps damp the kick from the latch input drains, which swing rail to rail
* Larger caps divide the clock kick on prem and prep but slow the preamplifier. At 8 um a side its 33 ns time
* constant at slow_cold lagged the bench's ramp by 1 mV (schematic).
* bottom plate on vss, so its plate-to-substrate capacitance stays off the preamplifier outputs
XCKA prem vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCKB prep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* CLOCK BUFFER
XMPK1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drawn as two mirrored halves of the smallest NMOS, 0.42 each, so the clock buffer sits on both sides of the axis
XMNK1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPK2 clkl clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNK2 clkl clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STRONGARM LATCH
* PMOS tail, so the latch evaluates while clk is low and resets its nodes to vss while clk is high
* The tail is a 6x copy of its own diode with the clock switch below it, not a bare switch. A switched tail put the
* whole supply across the latch pair, which then resolved within 1 ns at about 1 V of overdrive, so at fast_hot
* a few mV at prem and prep moved its currents by well under 1% and decisions below 5 mV went either way.
* The switch stays below the mirror. Above it, the mirror held the pair to 4 uA from the edge, which cut the
* offset from a latch imbalance by 4 but took 14 ns to decide 1 mV at slow_cold (schematic).
* 6x rather than 4x. With the wiring of the common-centroid pairs and the faster preamplifier, a 4x tail left the
* winning output near 1 V at the end of the evaluation at slow_cold, so the SR latch held the last decision up to
* 1.4 mV (extracted). An 8x tail left 0.6 mV of offset at fast_hot.
* The tail's diode is not ptail. lsrc swings by about a volt at every edge, and through XMPLC's gate capacitance
* that kick moved the preamplifier tail and, behind it, inp.
* lbias gets the same diode and capacitor
XMPLB lbias lbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPDL vdd lbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPLC lsrc lbias vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMPLT latchtail clkl lsrc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wide pair at lower overdrive, and its drains add to xset and xrst, so a twin imbalance there counts less
XMPL1 xset prem latchtail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPL2 xrst prep latchtail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* w=2 cross-coupled pair puts more device capacitance on oset and orst against the same wiring imbalance
XMPL3 oset orst xset vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPL4 orst oset xrst vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL5 oset orst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL6 orst oset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR1 xset clkl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNR2 xrst clkl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNR3 oset clkl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNR4 orst clkl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LATCH OUTPUT INVERTERS
* weak NMOS puts the threshold high, so the common-mode rise of both outputs before they split never reaches the SR latch
XMPIS setb oset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNIS setb oset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPIR rstb orst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNIR rstb orst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SR LATCH
* NAND pair with active-low set and reset, both high during reset, so it holds the last decision
XMPQ1 q setb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPQ2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNQ1 q setb nq vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNQ2 nq qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPQ3 qb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPQ4 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNQ3 qb rstb nqb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNQ4 nqb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT BUFFER
XMPB1 qbuf q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB1 qbuf q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPB2 cmp qbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB2 cmp qbuf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
