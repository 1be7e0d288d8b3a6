* thuslope supply current over one k = 128 conversion at 20 MHz that follows a k = 64 one, T1 = 128
.param fclk=20e6 tclk={1/fclk} tedge=2n
* At T1 = 128 and 20 MHz a k = 32 charge moves out by about as much as the I_REF step of the integrator's input,
* so the first conversion would end as a dead source and put a trip search into the window; k = 64 moves it twice
* as far.
.param tstop={345/fclk}
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/supply_20mhz.vvp"]
.include supply_rig.spi
* The search after reset moves out by eight times fewer volts a clock than at 2.5 MHz, so out starts at vcm, about
* 12 mV above the trip point, rather than at the core's 0.65 V; this later .ic is the one that ngspice keeps.
.ic v(out)=0.6
.end
