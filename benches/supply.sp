* thuslope supply current over one k = 128 conversion that follows a k = 32 one, T1 = 128
.param fclk=2.5e6 tclk={1/fclk} tedge=2n
.param tstop={285/fclk}
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/supply.vvp"]
.include supply_rig.spi
.end
