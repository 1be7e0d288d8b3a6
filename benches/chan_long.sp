thuslope channel, trip search then one conversion at k = 128, T1 = 1024 and 20 MHz
.param fclk=20e6 tclk={1/fclk} tedge=2n

.include channel_rig.spi
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/chan_long.vvp"]

.control
set num_threads=1
* XSPICE bridges would otherwise drop trtol to 1 for the whole deck and double the run time
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vdd) v(clk) v(done) v(overrange) v(sel_ctat) v(out) v(vcm) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11)
* 2400 clocks: reset and search, 1024 to charge, 2 to hold, about 560 to discharge, and margin
tran 12.5n 120u
let vsupply = v(vdd)
let sel_charge = v(sel_ctat)
wrdata chan_long.txt vsupply clk done overrange sel_charge out vcm code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
.endc
.end
