* thuslope sequencer on the kit's cells alone, one segment of the supply run's conversions
* thuslope.supply_bench appends the segment: fclk, tstop, the inputs of each clock and the state of every flop at its start
.param tedge=2n tclk={1/fclk}

* CELLS
* build/synth/thuslope_seq.spice comes from `make synth`
.include ../build/synth/thuslope_seq.spice
Vdd vdd 0 {vdd}
Xseq clk rst_n start k_7 k_6 k_5 k_4 k_3 k_2 k_1 k_0
+ preload_11 preload_10 preload_9 preload_8 preload_7 preload_6 preload_5 preload_4 preload_3 preload_2 preload_1 preload_0
+ t1_long test_mode dem cmp code_11 code_10 code_9 code_8 code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0
+ done busy k_error overrange sel_ctat sel_test sel_ref rot vdd 0 thuslope_seq

* CLOCK, 100 OHM SOURCE
* It drives the cells' clock buffer, which stands in for the routed block's clock tree.
* The segment starts a quarter period before a rising edge, with the clock low and every slave latch holding.
Vclk clk_src 0 pulse(0 {vdd} {tclk/4} {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclk clk_src clk 100

* LOADS
* the steer's select drivers, on a supply of their own so that their current stays with the analog blocks
Vsteer vdd_steer 0 {vdd}
Vheld held 0 0.6
Xsteer vdd_steer 0 vdd_steer held held held held sel_ctat sel_test sel_ref steer
Crot rot 0 20f
Cdone done 0 20f
Cbusy busy 0 20f
Ck_error k_error 0 20f
Coverrange overrange 0 20f
Ccode_0 code_0 0 20f
Ccode_1 code_1 0 20f
Ccode_2 code_2 0 20f
Ccode_3 code_3 0 20f
Ccode_4 code_4 0 20f
Ccode_5 code_5 0 20f
Ccode_6 code_6 0 20f
Ccode_7 code_7 0 20f
Ccode_8 code_8 0 20f
Ccode_9 code_9 0 20f
Ccode_10 code_10 0 20f
Ccode_11 code_11 0 20f

* reltol 1e-3 ran three times faster, but a counter flop then missed an edge in some segments (trtol 2 and 3, and
* vntol 1e-4 with the default trtol), so the project's reltol stays. KLU halves the time of these 4,458 transistors.
.option klu
* With every slave latch held by .ic the first Newton run fails after 100 iterations anyway, so gmin stepping starts
* at once.
.option noopiter
.tran {tclk/4} {tstop}

.control
set num_threads=1
run

* the state of every flop, and both currents for the charge of each clock
set wr_singlescale
set wr_vecnames
wrdata states.txt all
let tend = time[length(time)-1]
echo "segment_time = $&tend"
.endc
.end
