* SUPPLIES AND BENCH REFERENCES
* the sequencer shares vdd with the analog blocks, so i(vdd) holds its current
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

* SEQUENCER ON STANDARD CELLS
* build/synth/thuslope_seq.spice comes from `make synth`
.include ../build/synth/thuslope_seq.spice
Xseq clk rst_n start k7 k6 k5 k4 k3 k2 k1 k0 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 t1_long test_mode cmp
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ done busy k_error overrange sel_ctat sel_test sel_ref vdd 0 thuslope_seq

* host inputs and the wire to them
Cdone done 0 20f
Cbusy busy 0 20f
Ck_error k_error 0 20f
Coverrange overrange 0 20f
Ccode0 code0 0 20f
Ccode1 code1 0 20f
Ccode2 code2 0 20f
Ccode3 code3 0 20f
Ccode4 code4 0 20f
Ccode5 code5 0 20f
Ccode6 code6 0 20f
Ccode7 code7 0 20f
Ccode8 code8 0 20f
Ccode9 code9 0 20f
Ccode10 code10 0 20f
Ccode11 code11 0 20f

* HOST IN D_COSIM
* d_cosim lists each vector from its top bit down
Aread [done busy clk] [ddone dbusy dclk] tohost
.model tohost adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
Ahost [ddone dbusy dclk] [drst_n dstart dt1_long dtest_mode dk7 dk6 dk5 dk4 dk3 dk2 dk1 dk0
+ dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0] null host
Adrive [drst_n dstart dt1_long dtest_mode dk7 dk6 dk5 dk4 dk3 dk2 dk1 dk0 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0]
+ [hrst_n hstart ht1_long htest_mode hk7 hk6 hk5 hk4 hk3 hk2 hk1 hk0 hp11 hp10 hp9 hp8 hp7 hp6 hp5 hp4 hp3 hp2 hp1 hp0] fromhost
.model fromhost dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)

* host outputs through 1 kOhm of driver and wire
Rrst_n hrst_n rst_n 1k
Rstart hstart start 1k
Rt1_long ht1_long t1_long 1k
Rtest_mode htest_mode test_mode 1k
Rk7 hk7 k7 1k
Rk6 hk6 k6 1k
Rk5 hk5 k5 1k
Rk4 hk4 k4 1k
Rk3 hk3 k3 1k
Rk2 hk2 k2 1k
Rk1 hk1 k1 1k
Rk0 hk0 k0 1k
Rp11 hp11 p11 1k
Rp10 hp10 p10 1k
Rp9 hp9 p9 1k
Rp8 hp8 p8 1k
Rp7 hp7 p7 1k
Rp6 hp6 p6 1k
Rp5 hp5 p5 1k
Rp4 hp4 p4 1k
Rp3 hp3 p3 1k
Rp2 hp2 p2 1k
Rp1 hp1 p1 1k
Rp0 hp0 p0 1k

* PREDICTION COPY ON ITS OWN SUPPLY
* outputs held at vcm through ammeters, so the currents are the channel's own at this corner
Vpred vddp 0 {vdd}
Ibiasp vddp ibiasp 1u
Xpbias vddp 0 ibiasp ncasp pbiasp pcasp cmp_ptailp cmp_lbiasp bias_gen
Xpctat vddp 0 ibiasp pbiasp ictatp ctat_unit rt={rt}
Xpref vddp 0 vref12 ibiasp pcasp irefp itestp vcmp ref_unit rt={rt}
Vpctat hold ictatp 0
Vpref irefp hold 0
Vptest hold itestp 0
Vhold hold 0 0.6

.include string_rt.spi
