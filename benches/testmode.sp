thuslope test mode, half-scale replica of I_REF at k = 128 with preload 128
.param fclk=2.5e6 tclk={1/fclk} tedge=2n

.include channel_rig.spi
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/testmode.vvp"]

.control
* XSPICE bridges would otherwise drop trtol to 1 for the whole deck and double the run time
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vdd) v(clk) v(done) v(overrange) v(sel_test) v(out) v(vcm) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11)
tran 100n 100u
let vsupply = v(vdd)
let sel_charge = v(sel_test)
wrdata testmode.txt vsupply clk done overrange sel_charge out vcm code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
.endc
.end
