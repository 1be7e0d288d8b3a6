* ref_src forcing loop in both rotation states, Tian probe between fb and x

.param vdd=1.8

* SUPPLY, BIAS AND REFERENCE
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Vref vref12 0 1.2
Xbias vdd 0 ibias ncas pbias pcas cmp_ptail cmp_lbias bias_gen

* SOURCE
Vstate s 0 0
Xref vdd 0 vref12 ibias pcas ret fwd iref itest vcm s ref_src rt={rt}

* LOADS
* outputs held at the integrator's 0.6 V, vcm loaded by a gate of the size of an lvt input device
Viref hold iref 0
Vitest itest hold 0
Vhold hold 0 0.6
XMgate vdd vcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

* PROBE
* the loop leaves from fb and comes back to the string top x
Vprobe fwd ret dc 0 ac 1
Iprobe 0 ret dc 0 ac 0

* start near the working point, because the xhigh_po card can lead op to a false one
.nodeset v(ret)=1.2 v(fwd)=1.2 v(xref.mg)=0.5 v(xref.sa)=0.5 v(xref.sb)=0.5 v(xref.tail)=0.4 v(vcm)=0.6

.include string_rt.spi

.csparam supply={vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Each state prints its own pm_deg, ugf_hz and dc_gain_db. loop_gain.spi quits after one
* loop, so the same Tian calculation is written out here for two.
foreach state 0 1
  let level = $state * supply
  alter vstate dc = $&level

  * OPERATING POINT
  op
  let vx = v(ret)
  let iout = -i(viref)
  echo "op, state $state: x = $&vx iref = $&iout"
  if abs(vx - 1.2) > 0.01
    echo "error: ref_src operating point is off in state $state, x = $&vx"
    quit 1
  end

  * VOLTAGE AND CURRENT INJECTION
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 20 1m 1g
  set voltage_plot = $curplot
  let vfwd = v(fwd)
  let vret = v(ret)
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 1m 1g
  let iprobe = i(vprobe)

  * T = (Tv Ti - 1)/(Tv + Ti + 2), Tv from the voltage run, Ti from the current run
  let tv = -{$voltage_plot}.vret/{$voltage_plot}.vfwd
  let ti = (1 + iprobe)/(-iprobe)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loopdb = db(loop)
  let loopdeg = cph(loop)*180/pi
  wrdata loop_gain_state{$state}.txt loopdb loopdeg

  * a positive-feedback loop would otherwise read as a wide margin
  let dc_phase = abs(loopdeg[0])
  if dc_phase > 90
    echo "error: the loop is positive feedback at DC in state $state"
    quit 1
  end

  let ugf_hz = -1
  meas ac ugf_hz when loopdb=0 fall=1
  if ugf_hz < 0
    echo "error: loop gain never falls through 0 dB in state $state"
    quit 1
  end
  let phase_deg = 1000
  meas ac phase_deg find loopdeg at=ugf_hz
  if phase_deg > 999
    echo "error: no phase at the crossover in state $state"
    quit 1
  end

  let pm_deg = 180 + phase_deg
  let dc_gain_db = loopdb[0]
  echo "state = $state"
  echo "pm_deg = $&pm_deg"
  echo "ugf_hz = $&ugf_hz"
  echo "dc_gain_db = $&dc_gain_db"
end
quit 0
.endc
.end
