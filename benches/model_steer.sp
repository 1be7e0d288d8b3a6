thuslope model bench, steering pairs of each source, leakage and a bench current into sum
.param fclk=2.5e6 tclk={1/fclk} tedge=2n
.param sel_edge=1n

.include channel_core.spi
Vrot rot 0 0
.include string_rt.spi

* SELECTS
* Edges one nanosecond after the rising clock, as the sequencer's registers give them. Clock numbers of
* each on and off edge are in thuslope/model_bench.py.
.param ref_a_on=20 ref_a_off=36 ref_b_on=42 ref_b_off=46
.param ctat_a_on=52 ctat_a_off=72 ctat_b_on=78 ctat_b_off=83
.param test_a_on=89 test_a_off=109 test_b_on=115 test_b_off=120
.param bench_on=126 bench_off=136 stop=142
Vsref sel_ref 0 pwl(0 0 {ref_a_on*tclk+sel_edge} 0 {ref_a_on*tclk+2*sel_edge} {vdd} {ref_a_off*tclk+sel_edge} {vdd}
+ {ref_a_off*tclk+2*sel_edge} 0 {ref_b_on*tclk+sel_edge} 0 {ref_b_on*tclk+2*sel_edge} {vdd} {ref_b_off*tclk+sel_edge} {vdd}
+ {ref_b_off*tclk+2*sel_edge} 0)
Vsctat sel_ctat 0 pwl(0 0 {ctat_a_on*tclk+sel_edge} 0 {ctat_a_on*tclk+2*sel_edge} {vdd} {ctat_a_off*tclk+sel_edge} {vdd}
+ {ctat_a_off*tclk+2*sel_edge} 0 {ctat_b_on*tclk+sel_edge} 0 {ctat_b_on*tclk+2*sel_edge} {vdd} {ctat_b_off*tclk+sel_edge} {vdd}
+ {ctat_b_off*tclk+2*sel_edge} 0)
Vstest sel_test 0 pwl(0 0 {test_a_on*tclk+sel_edge} 0 {test_a_on*tclk+2*sel_edge} {vdd} {test_a_off*tclk+sel_edge} {vdd}
+ {test_a_off*tclk+2*sel_edge} 0 {test_b_on*tclk+sel_edge} 0 {test_b_on*tclk+2*sel_edge} {vdd} {test_b_off*tclk+sel_edge} {vdd}
+ {test_b_off*tclk+2*sel_edge} 0)

* BENCH CURRENT
* 0.5 uA drawn from sum, which gives the integrator's own capacitance from the slope
Ibench xchan.sum 0 pwl(0 0 {bench_on*tclk+sel_edge} 0 {bench_on*tclk+2*sel_edge} 0.5u {bench_off*tclk+sel_edge} 0.5u
+ {bench_off*tclk+2*sel_edge} 0)

.tran 20n {stop*tclk}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(out) v(vcm) v(clk)
run
let out_above_vcm = v(out) - v(vcm)
wrdata steer.txt out_above_vcm
.endc
.end
