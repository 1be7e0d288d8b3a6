* thuslope supply current over one k = 128 conversion that follows a k = 32 one, T1 = 128
.param fclk=2.5e6 tclk={1/fclk} tedge=2n
.param tstop={300/fclk}

.include channel_rig.spi
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/supply.vvp"]

* The window runs from one done to the next, so each phase counts by its length.
.meas tran t_first when v(done)={vdd/2} rise=1
.meas tran t_second when v(done)={vdd/2} rise=2
.meas tran idd_mean avg i(vdd) from=t_first to=t_second
.tran {tclk/4} {tstop}

.control
save v(done) i(vdd)
set xtrtol=7
run
if t_second <= t_first
  echo "error: no whole conversion between two done strobes"
  quit 1
end
let idd_ua = -idd_mean*1e6
let conversion_us = (t_second - t_first)*1e6
echo "idd_ua = $&idd_ua"
echo "conversion_us = $&conversion_us"
.endc
.end
