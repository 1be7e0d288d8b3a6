.include channel_core.spi

* SEQUENCER IN D_COSIM
* d_cosim lists each vector from its top bit down
Abridge [cmp clk] [dcmp dclk] tologic
.model tologic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
Aseq [dcmp dclk] [drot dcode11 dcode10 dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+ doverrange dk_error dbusy ddone dsel_ref dsel_test dsel_ctat] null sequencer
* rot sets the rotation state of the sources, 0 with dem low
Asel [dsel_ctat dsel_test dsel_ref drot] [sel_ctat sel_test sel_ref rot] fromlogic
Aflags [ddone doverrange dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 dcode8 dcode9 dcode10 dcode11]
+ [done overrange code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11] fromlogic
.model fromlogic dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

.include string_rt.spi
