thuslope model bench, input noise of the integrator and the comparator from .noise, and one string unit's noise
.param vcm0=0.59975

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Xbias vdd 0 ibias ncas pbias pcas cmp_ptail cmp_lbias bias_gen

* VCM NETWORK
* the reference string's mid-tap, six units above and six below, with its 2 pF
Vref vref12 0 dc 1.2 ac 1
Rref vref12 vtop 1k
XRtop vtop vcm 0 sky130_fd_pr__res_xhigh_po_1p41 l=810
XRbot vcm 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=810
XCcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* INTEGRATOR WITH ITS COMPARATOR LOAD
* 1 GH from out to sum closes the DC path and resonates with the feedback cap below 1 Hz
Xint vdd 0 ibias ncas sum sum vcm out integrator
Lfb out sum 1G
Csrc sum 0 60f
Vhigh clkhigh 0 {vdd}
Rclk clkhigh clk 50
Xload vdd 0 cmp_ptail cmp_lbias out vcm clk cmpload comparator

* COMPARATOR ALONE
* latch held in reset by clk high, so .noise sees the preamplifier
Vinp inp 0 dc {vcm0} ac 1
Vinn inn 0 dc {vcm0}
* a bias generator of its own, since each comparator takes its own sinks
Ibias2 vdd ibias2 1u
Xbias2 vdd 0 ibias2 ncas2 pbias2 pcas2 cmp_ptail2 cmp_lbias2 bias_gen
Xcmp vdd 0 cmp_ptail2 cmp_lbias2 inp inn clk cmp comparator

* ONE STRING UNIT
Istring 0 unit dc 1n ac 1
XRunit unit 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=135

.control
* the sparse solver, because KLU breaks .noise
option sparse
op
let vout = v(out)
let vvcm = v(vcm)
if (vout < 0.3) | (vout > 1.3) | (abs(vvcm - 0.6) > 0.02)
  echo "error: no operating point, out $&vout vcm $&vvcm"
  quit 1
end
let string_r_ohm = v(unit) / 1n
echo "string_r_ohm = $&string_r_ohm"

* INTEGRATOR
* from 5 kHz, about half the inverse of a conversion, because the trip crossings at its start and end
* cancel what is slower
noise v(out, vcm) vref dec 20 5k 1g
let integrator_noise_v = onoise_total
echo "integrator_noise_v = $&integrator_noise_v"

* COMPARATOR
ac lin 1 1k 1k
let gain_now = abs(v(xcmp.prem) - v(xcmp.prep))
echo "preamp_gain = $&gain_now"
set gain_text = "$&gain_now"
noise v(xcmp.prem, xcmp.prep) vinp dec 20 5k 1g
let comparator_noise_v = onoise_total / $gain_text
echo "comparator_noise_v = $&comparator_noise_v"

* AT THE DECISION
* the integrator's noise through the preamplifier that it drives, with the preamplifier's own, at its input
noise v(xload.prem, xload.prep) vref dec 20 5k 1g
let decision_noise_v = onoise_total / $gain_text
echo "decision_noise_v = $&decision_noise_v"

* STRING UNIT
noise v(unit) istring lin 1 10 10
* plots so far: op1, noise1 to noise6, ac1; this run's spectrum is noise7
setplot noise7
let string_noise_density = onoise_spectrum^2
echo "string_noise_density = $&string_noise_density"
.endc
.end
