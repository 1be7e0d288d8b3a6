thuslope channel, trip search then back-to-back conversions at k = 128, 32 and 96
.param fclk=2.5e6 tclk={1/fclk} tedge=2n

.include channel_rig.spi
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/chan.vvp"]

.csparam tstop=200u
.include channel_record.spi
.end
