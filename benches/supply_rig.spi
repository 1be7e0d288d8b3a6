* SUPPLY RUN
* the channel with the sequencer in d_cosim; the deck that includes this names the image and sets fclk and tstop
.include channel_rig.spi
.tran {tclk/4} {tstop}

.control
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
echo "t_first = $&t_first"
echo "t_second = $&t_second"
.endc
