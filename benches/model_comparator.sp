thuslope model bench, comparator trip point and decision delay, inn on the channel's vcm network
.param fclk=2.5e6 tedge=2n
.param vcm0=0.59975 span=3m ramp_clocks=60 step=5m
.param tramp={ramp_clocks/fclk} tstop={(2*ramp_clocks+8)/fclk}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Xbias vdd 0 ibias ncas pbias pcas cmp_ptail cmp_lbias bias_gen

* VCM NETWORK
* the reference string's mid-tap, six units above and six below, with its 2 pF
Vref vref12 0 1.2
Rref vref12 vtop 1k
XRtop vtop inn 0 sky130_fd_pr__res_xhigh_po_1p41 l=810
XRbot inn 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=810
XCcm inn 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* gate of the integrator input pair
XMload vdd inn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* INTEGRATOR OUTPUT
* 0.1 mV a clock up through the trip point and back down, then a 5 mV step each way for the delay
Vtri tri 0 pwl(0 {vcm0-span} {tramp} {vcm0+span} {2*tramp} {vcm0-span} {2*tramp+2/fclk} {vcm0-span}
+ {2*tramp+2/fclk+tedge} {vcm0+step} {2*tramp+5/fclk} {vcm0+step} {2*tramp+5/fclk+tedge} {vcm0-step})
Rout tri inp 1k
Cout inp 0 40p

* CLOCK
* rising edges at whole clocks, as in the channel
Vclk clksrc 0 pulse(0 {vdd} 0 {tedge} {tedge} {1/(2*fclk)-tedge} {1/fclk})
Rclk clksrc clk 100

* COMPARATOR
Xcmp vdd 0 cmp_ptail cmp_lbias inp inn clk cmp comparator
Ccmp cmp 0 5f

.tran {1/(200*fclk)} {tstop}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(inp) v(inn) v(clk) v(cmp)
run
let vin = v(inp) - v(inn)
let clock = v(clk)
let decision = v(cmp)
wrdata comparator.txt vin clock decision
.endc
.end
