thuslope supply current over one k = 128 conversion at 20 MHz, T1 = 128
.include supply.sp
.param fclk=20e6
