* thuslope comparator decisions on a slow sine through zero from the integrator, inn on the channel's vcm network
.param fclk=2.5e6 tedge=2n
.param vcm0=0.5985 swing=15m
.param tlead={4.25/fclk} period={78.5/fclk} tstop={tlead+2.5*period}
.csparam tclk={1/fclk}
.csparam tstop={tstop}
.csparam tedge={tedge}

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

* INTEGRATOR
* inp sees the integrator's own output impedance, as in the channel, driven by a sine of current into sum. A
* square wave would step out by 2I/gm at each reversal, and at 20 MHz that step alone was wider than the swing.
* 1.2 mV a clock through zero, so the inputs near zero fall at a new place on every crossing
.param iramp={40p*6.2832*swing/period}
Iramp sum 0 sin(0 {iramp} {1/period} {tlead})
Xint vdd 0 ibias ncas sum sum inn inp integrator
* wire loads of the channel top
Csum sum 0 20f
Cout inp 0 30f
.ic v(inp)={vcm0-swing} v(sum)=0.6

* CLOCK
* clk starts high, so the latch sits in reset until the first falling edge at half a period
Vclk clksrc 0 pulse({vdd} 0 {1/(2*fclk)-tedge/2} {tedge} {tedge} {1/(2*fclk)-tedge} {1/fclk})
Rclk clksrc clk 100

* COMPARATOR
Xcmp vdd 0 cmp_ptail cmp_lbias inp inn clk cmp comparator
Ccmp cmp 0 5f

.tran {1/(200*fclk)} {tstop}

.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(cmp)
run
linearize v(vdd) v(inp) v(inn) v(cmp)

* OPERATING POINT
* the xhigh_po divider can land on a false operating point, so vcm is checked first
let vsupply = v(vdd)[0]
let vcm_start = v(inn)[0]
if (vcm_start lt 0.55) | (vcm_start gt 0.65)
  echo "error: vcm starts at $&vcm_start V"
  quit 1
end

* DECISIONS
* input one edge time before the falling edge, cmp at the next rising edge
let step = time[1] - time[0]
let last = length(time) - 1
let vin = v(inp) - v(inn)
let lead = floor(tedge / step + 0.5)
let decisions = 0
let wrong_decisions = 0
let worst_wrong_mv = 0
let edge = 2
let edges = floor(tstop / tclk) - 1
while edge lt edges
  let index_in = floor((edge + 0.5) * tclk / step + 0.5) - lead
  let index_out = floor((edge + 1) * tclk / step + 0.5)
  if (index_out gt last) | (abs(time[index_in] - (edge + 0.5) * tclk + tedge) gt step)
    echo "error: no sample for decision $&edge"
    quit 1
  end
  let vin_edge = vin[index_in]
  let cmp_next = v(cmp)[index_out]
  if abs(vin_edge) gt 0.5e-3
    let decisions = decisions + 1
    let decided_high = cmp_next gt vsupply / 2
    let input_high = vin_edge gt 0
    if decided_high ne input_high
      let wrong_decisions = wrong_decisions + 1
      let worst_wrong_mv = max(worst_wrong_mv, abs(vin_edge) * 1e3)
    end
  end
  let edge = edge + 1
end

let vin_high = vecmax(vin)
let vin_low = vecmin(vin)
if (vin_high lt 5e-3) | (vin_low gt -5e-3)
  echo "error: the input spans only $&vin_low to $&vin_high V"
  quit 1
end
if decisions lt 20
  echo "error: only $&decisions decisions beyond 0.5 mV"
  quit 1
end
echo "wrong_decisions = $&wrong_decisions"
echo "decisions = $&decisions"
echo "worst_wrong_mv = $&worst_wrong_mv"
.endc
.end
