* thuslope supply current over one k = 128 conversion at 20 MHz that follows a k = 96 one, T1 = 128
.param fclk=20e6 tclk={1/fclk} tedge=2n
* The first trip search takes eight times as many clocks as at 2.5 MHz, since the LSB at out is that much smaller.
* At T1 = 128 and 20 MHz a k = 32 charge moves out by less than the I_REF step of the integrator's input, so the
* first conversion would end as a dead source and put a trip search into the window.
.param tstop={620/fclk}
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/supply_20mhz.vvp"]
.include supply_rig.spi
.end
