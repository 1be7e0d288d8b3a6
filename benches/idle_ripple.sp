thuslope idle ripple of out, every select line low and the clock running
.param fclk=2.5e6 tclk={1/fclk} tedge=2n
.csparam tclk={1/fclk}
.csparam settle_clocks=10
.csparam window_clocks=20

.include string_rt.spi

* SUPPLIES AND BENCH REFERENCES
Vdd vdd 0 {vdd}
Vref vref_src 0 1.2
Rref vref_src vref12 1k
Ibias vdd ibias 1u

* CLOCK, 100 OHM SOURCE
Vclk clk_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclk clk_src clk 100

* SEQUENCER IDLE
* every current in the dump
Vctat sel_ctat 0 0
Vtest sel_test 0 0
Vrefsel sel_ref 0 0
Vrot rot 0 0

* CHANNEL
.include ../spice/thuslope_chan.spice
.include ../spice/ctat_unit.spice
.include ../spice/ref_unit.spice
Xchan vdd 0 vref12 ibias clk sel_ctat sel_test sel_ref rot cmp out vcm thuslope_chan rt={rt}
Ccmp cmp 0 5f
* out just above the trip point, so the comparator decides the same way at every clock
.ic v(out)=0.65 v(xchan.sum)=0.6

.control
set num_threads=1
let tstep = tclk / 400
let tstop = (settle_clocks + window_clocks) * tclk
save v(vdd) v(clk) v(out) v(vcm) v(ibias) v(cmp)
tran $&tstep $&tstop
linearize v(vdd) v(clk) v(out) v(vcm) v(ibias) v(cmp)

* OPERATING POINT
let vsupply = v(vdd)[0]
let last = length(time) - 1
let vcm_end = v(vcm)[last]
let out_end = v(out)[last]
if (vcm_end lt 0.55) | (vcm_end gt 0.65)
  echo "error: vcm ends at $&vcm_end V"
  quit 1
end
if (out_end lt 0.4) | (out_end gt 1.0)
  echo "error: out ends at $&out_end V"
  quit 1
end

* WINDOW OF WHOLE CLOCKS
let step = time[1] - time[0]
let first = floor(settle_clocks * tclk / step + 0.5)
let count = floor(window_clocks * tclk / step + 0.5)
if (first + count gt last) | (abs(time[first] - settle_clocks * tclk) gt step)
  echo "error: the window runs past the end of the run"
  quit 1
end
let clock = v(clk)[first, first + count]
if (vecmax(clock) lt 0.9 * vsupply) | (vecmin(clock) gt 0.1 * vsupply)
  echo "error: no clock in the window"
  quit 1
end
let out_window = v(out)[first, first + count]
let ibias_window = v(ibias)[first, first + count]

* RIPPLE
let ripple_mv = (vecmax(out_window) - vecmin(out_window)) * 1e3
let drift_mv = (out_window[count] - out_window[0]) * 1e3
let ibias_ripple_mv = (vecmax(ibias_window) - vecmin(ibias_window)) * 1e3
echo "ripple_mv = $&ripple_mv"
echo "drift_mv = $&drift_mv"
echo "ibias_ripple_mv = $&ibias_ripple_mv"
.endc
.end
