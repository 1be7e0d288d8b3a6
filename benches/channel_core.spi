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
Xchan vdd 0 vref12 ibias clk sel_ctat sel_test sel_ref rot cmp out vcm thuslope_chan rt={rt}
* out starts just above the trip point and sum at vcm rather than at a rail, which saves a 100 us search
.ic v(out)=0.65 v(xchan.sum)=0.6
