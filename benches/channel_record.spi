* CONVERSION RECORD
* the deck sets tstop with .csparam
.control
* XSPICE bridges would otherwise drop trtol to 1 for the whole deck and double the run time
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vdd) v(clk) v(done) v(overrange) v(sel_ctat) v(out) v(vcm) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11)
tran 100n $&tstop
let vsupply = v(vdd)
let sel_charge = v(sel_ctat)
wrdata chan.txt vsupply clk done overrange sel_charge out vcm code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
.endc
