* SOURCES WITH THEIR OUTPUTS HELD AT 0.6 V
* Every source ramps from zero, so each point is reached by a power-up transient from the
* all-zero state at t = 0. The rotation state steps to 1 at 100 us, and the
* same transient settles in state 1 by 160 us.
.include string_rt.spi

* SUPPLY, BIAS AND REFERENCE
Vdd vdd 0 pwl(0 0 1u {vdd})
Ibias vdd ibias pwl(0 0 1u 1u)
Vref vref12 0 pwl(0 0 1u 1.2)
Xbias vdd 0 ibias ncas pbias pcas cmp_ptail cmp_lbias bias_gen

* SOURCES
.include ../spice/ctat_unit.spice
.include ../spice/ref_unit.spice
Vstate s 0 pwl(0 0 100u 0 100.001u {vdd})
Xctat vdd 0 ibias pbias ictat s ctat_unit rt={rt}
Xref vdd 0 vref12 ibias pcas iref itest vcm s ref_unit rt={rt}

* OUTPUTS HELD AT 0.6 V
Victat ictat hold 0
Viref hold iref 0
Vitest itest hold 0
Vhold hold 0 pwl(0 0 1u 0.6)

.control
set num_threads=1
echo "# temp_c ratio ictat_a iref_a rt itest_a" > ratio.dat
echo "# temp_c ratio_0 ratio_1 ictat_1_a iref_1_a itest_1_a" > ratio_dem.dat
echo "# temp_c v_e v_r v_x i_a i_copy i_ctat i_b i_ref_copy i_ref" > factors.dat
echo "# temp_c v_e v_r v_x i_a i_copy i_ctat i_b i_ref_copy i_ref" > factors_1.dat
let offset_125 = 1e3

* the deck composes grid, the temperatures in C
let points = length(grid)
let step = 0
while step < points
  * ngspice keeps a vector of one value as a scalar, which cannot be indexed
  if points = 1
    let tc = grid
  else
    let tc = grid[step]
  end
  let factor = string_factor(tc)
  set factor_text = "$&factor"
  set temp_text = "$&tc"
  alterparam rt = $factor_text

  * OPERATING POINT
  * Each point is the settled end of a power-up transient. op's Newton, gmin and source
  * stepping all can run the xhigh_po card out of range (kilovolts and beyond) once
  * mismatch is on, while the transient follows the physical path from zero.
  reset
  set temp = $temp_text
  option method=gear
  save v(xctat.xsrc.r) v(xctat.xsrc.e) v(xref.top) i(victat) i(viref) i(vitest)
  * the stacks that feed each string and its copies, for the mismatch budget (thuslope.budget)
  save @r.xctat.xsrc.xr1.x0.rend1[i] @m.xctat.xsrc.xmp15.msky130_fd_pr__pfet_01v8[id]
  save @r.xref.xsrc.xr1.x0.rend1[i] @m.xref.xsrc.xmp21.msky130_fd_pr__pfet_01v8[id]
  * uic, because under mismatch the operating point at t = 0 can itself put the strings' inner nodes at
  * kilovolts with every source at zero
  tran 1u 160u 0 5u uic

  * STATE 0
  * the last point before the swap, which the pwl's corner puts at 100 us
  let last = 0
  while time[last + 1] <= 100u
    let last = last + 1
  end
  let vr = v(xctat.xsrc.r)[last]
  let ve = v(xctat.xsrc.e)[last]
  let vx = v(xref.top)[last]
  let ictat = -i(victat)[last]
  let iref = -i(viref)[last]
  let itest = -i(vitest)[last]
  meas tran ictat_90 find i(victat) at=90u
  let drift = abs(ictat + ictat_90) / ictat
  if (abs(vr - ve) > 0.05) | (abs(vx - 1.2) > 0.02) | (ictat < 5e-8) | (iref < 5e-8) | (drift > 1e-5)
    echo "error: no settled operating point at $temp_text C, r = $&vr e = $&ve x = $&vx"
    quit 1
  end
  let ratio = ictat / iref
  echo "$temp_text $&ratio $&ictat $&iref $factor_text $&itest" >> ratio.dat

  * FACTORS OF THE RATIO
  * I_CTAT/I_REF = (v(r)/v(x)) (R_B/R_A) (I_copy/I_A) (I_CTAT/I_copy) / (I_REF/I_B), with I_A and I_B
  * the currents of each string's top unit, I_copy the output copy's into the flip and I_REF the held
  * output; the reference copy's own drain current is printed beside it
  let ia = abs(@r.xctat.xsrc.xr1.x0.rend1[i][last])
  let icopy = abs(@m.xctat.xsrc.xmp15.msky130_fd_pr__pfet_01v8[id][last])
  let ib = abs(@r.xref.xsrc.xr1.x0.rend1[i][last])
  let irc = abs(@m.xref.xsrc.xmp21.msky130_fd_pr__pfet_01v8[id][last])
  echo "$temp_text $&ve $&vr $&vx $&ia $&icopy $&ictat $&ib $&irc $&iref" >> factors.dat

  * CTAT OTA OFFSET AT 125 C
  if tc = 125
    let offset_125 = (vr - ve) * 1e3
  end

  * STATE 1
  let last = length(time) - 1
  let vr = v(xctat.xsrc.r)[last]
  let ve = v(xctat.xsrc.e)[last]
  let vx = v(xref.top)[last]
  let ictat_1 = -i(victat)[last]
  let iref_1 = -i(viref)[last]
  let itest_1 = -i(vitest)[last]
  meas tran ictat_150 find i(victat) at=150u
  let drift = abs(ictat_1 + ictat_150) / ictat_1
  if (abs(vr - ve) > 0.05) | (abs(vx - 1.2) > 0.02) | (ictat_1 < 5e-8) | (iref_1 < 5e-8) | (drift > 1e-5)
    echo "error: no settled operating point in state 1 at $temp_text C, r = $&vr e = $&ve x = $&vx"
    quit 1
  end
  let ratio_1 = ictat_1 / iref_1
  echo "$temp_text $&ratio $&ratio_1 $&ictat_1 $&iref_1 $&itest_1" >> ratio_dem.dat
  let ia = abs(@r.xctat.xsrc.xr1.x0.rend1[i][last])
  let icopy = abs(@m.xctat.xsrc.xmp15.msky130_fd_pr__pfet_01v8[id][last])
  let ib = abs(@r.xref.xsrc.xr1.x0.rend1[i][last])
  let irc = abs(@m.xref.xsrc.xmp21.msky130_fd_pr__pfet_01v8[id][last])
  echo "$temp_text $&ve $&vr $&vx $&ia $&icopy $&ictat_1 $&ib $&irc $&iref_1" >> factors_1.dat
  let step = step + 1
end
echo "ratio steps = $&points"
.endc
