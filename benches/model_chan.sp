thuslope model bench, trip search then one k = 128 conversion on transistors
.param fclk=2.5e6 tclk={1/fclk} tedge=2n

.include channel_rig.spi
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/single.vvp"]

.csparam tstop=112u
.include channel_record.spi
.end
