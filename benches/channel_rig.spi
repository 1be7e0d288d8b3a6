* SUPPLIES AND BENCH REFERENCES
Vdd vdd 0 {vdd}
Vref vref_src 0 1.2
Rref vref_src vref12 1k
Ibias vdd ibias 1u

* CLOCK, 100 OHM SOURCE
Vclk clk_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclk clk_src clk 100

* CHANNEL
.include ../spice/thuslope_chan.spice
.include ../spice/ctat_unit.spice
.include ../spice/ref_unit.spice
Xchan vdd 0 vref12 ibias clk sel_ctat sel_test sel_ref cmp out vcm thuslope_chan rt={rt}
* out starts just above the trip point and sum at vcm rather than at a rail, which saves a 100 us search
.ic v(out)=0.65 v(xchan.sum)=0.6

* SEQUENCER IN D_COSIM
* d_cosim lists each vector from its top bit down
Abridge [cmp clk] [dcmp dclk] tologic
.model tologic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
Aseq [dcmp dclk] [dcode11 dcode10 dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+ doverrange dk_error dbusy ddone dsel_ref dsel_test dsel_ctat] null sequencer
Asel [dsel_ctat dsel_test dsel_ref] [sel_ctat sel_test sel_ref] fromlogic
Aflags [ddone doverrange dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 dcode8 dcode9 dcode10 dcode11]
+ [done overrange code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11] fromlogic
.model fromlogic dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* PREDICTION COPY ON ITS OWN SUPPLY
* outputs held at vcm through ammeters, so the currents are the channel's own at this corner
Vpred vddp 0 {vdd}
Ibiasp vddp ibiasp 1u
Xpbias vddp 0 ibiasp ncasp pbiasp pcasp bias_gen
Xpctat vddp 0 ibiasp pbiasp ictatp ctat_unit rt={rt}
Xpref vddp 0 vref12 ibiasp pcasp irefp itestp vcmp ref_unit rt={rt}
Vpctat hold ictatp 0
Vpref irefp hold 0
Vptest hold itestp 0
Vhold hold 0 0.6

.include string_rt.spi
