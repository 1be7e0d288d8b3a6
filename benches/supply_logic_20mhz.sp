thuslope supply current over one k = 128 conversion at 20 MHz, T1 = 128, sequencer on standard cells
.include supply_logic.sp
.param fclk=20e6
* the first trip search takes eight times as many clocks as at 2.5 MHz, since the LSB at out is that much smaller
.param tstop={560/fclk}
