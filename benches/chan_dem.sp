thuslope channel, trip search then back-to-back dem conversions at k = 128 and 77
.param fclk=2.5e6 tclk={1/fclk} tedge=2n

.include channel_rig.spi
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/chan_dem.vvp"]

.csparam tstop=300u
.include channel_record.spi
.end
