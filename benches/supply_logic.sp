* thuslope supply current over one k = 128 conversion that follows a k = 32 one, T1 = 128, sequencer on standard cells
.param fclk=2.5e6 tclk={1/fclk} tedge=2n
.param tstop={300/fclk}

.include logic_rig.spi
.model host d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/host_supply.vvp"]
.tran {tclk/4} {tstop}
* KLU halves the run time with the logic's 4,458 kit transistors (the first 20 clocks at tt took 359 s against 762 s, with the same mean current)
.option klu

.control
set num_threads=1
save v(vdd) v(done) i(vdd)
* XSPICE bridges would otherwise drop trtol to 1 for the whole deck
set xtrtol=7
run

* The window runs from one done to the next, so each phase counts by its length.
let half = v(vdd)[0]/2
meas tran t_first when v(done)=$&half rise=1
meas tran t_second when v(done)=$&half rise=2
meas tran idd_mean avg i(vdd) from=$&t_first to=$&t_second
let idd_ua = -idd_mean*1e6
let conversion_us = (t_second - t_first)*1e6
echo "idd_ua = $&idd_ua"
echo "conversion_us = $&conversion_us"
.endc
.end
