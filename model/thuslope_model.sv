// Real-number model of the thuslope channel's analog blocks, from the steering switches to the comparator.
`timescale 1ns / 1ps

module thuslope_model #(
    parameter real I_CTAT     = 0.27e-6,  // A, each source at its output held at vcm
    parameter real I_TEST     = 0.25e-6,
    parameter real I_REF      = 0.50e-6,
    parameter real C_FB       = 40e-12,   // F, feedback capacitance
    parameter real C_SUM      = 0.1e-12,  // F, everything else on sum
    parameter real GAIN       = 1e4,      // integrator DC gain
    parameter real I_LEAK     = 0.0,      // A, leakage with every current in the dump, positive raises out
    parameter real Q_CTAT     = 0.0,      // C, charge of one steering pair, half at each edge, positive raises out
    parameter real Q_TEST     = 0.0,
    parameter real Q_REF      = 0.0,
    parameter real STEP_CTAT  = 0.0,      // V, out less its settled value while the current is in sum
    parameter real STEP_TEST  = 0.0,
    parameter real STEP_REF   = 0.0,
    parameter real V_OS       = 0.0,      // V, comparator trip point above vcm
    parameter real T_CMP      = 2.0,      // ns, comparator decision after the falling clock edge
    parameter real OUT_START  = 0.05,     // V, out above vcm at time zero
    parameter real OUT_LOW    = -0.3,     // V, output range about vcm
    parameter real OUT_HIGH   = 0.7,
    parameter real V_INT      = 0.0,      // V, integrator offset seen at out in state 0
    parameter real RATIO_1    = I_CTAT / I_REF,  // state 1, I_CTAT/I_REF
    parameter real I_REF_1    = I_REF,
    parameter real I_TEST_1   = I_TEST,
    parameter real V_INT_1    = V_INT,
    parameter real TAU_SWAP   = 2000.0    // ns, sources and offset after a swap of state
) (
    input  logic clk,
    input  logic sel_ctat,
    input  logic sel_test,
    input  logic sel_ref,
    input  logic rot,
    output logic cmp
);

  // STATE
  // The source values are variables, so a bench can kill a source or add leakage while it runs.
  real      i_ctat = I_CTAT;
  real      i_test = I_TEST;
  real      i_ref  = I_REF;
  real      i_ctat_1 = RATIO_1 * I_REF_1;
  real      i_test_1 = I_TEST_1;
  real      i_ref_1  = I_REF_1;
  real      i_leak = I_LEAK;
  real      settled = OUT_START;  // V, out less vcm with no current in sum
  realtime  last_update = 0;
  real      c_eff;

  // A finite gain leaves (out - vcm)/GAIN across sum's own capacitance and the feedback cap,
  // so each coulomb moves out by 1/c_eff rather than 1/C_FB.
  initial c_eff = C_FB + (C_FB + C_SUM) / GAIN;

  // ROTATION STATE
  // After a swap each source and the offset approach the new state's value exponentially. Each step is the
  // distance left at the swap, so a bench may still change a source's value while it settles.
  bit       state_1 = 1'b0;
  realtime  swap_time = 0;
  real      ctat_step = 0.0, test_step = 0.0, ref_step = 0.0, offset_step = 0.0;

  function automatic real decay(input realtime moment);
    return TAU_SWAP > 0.0 ? $exp(-(moment - swap_time) / TAU_SWAP) : 0.0;
  endfunction

  function automatic real ctat_target();
    return state_1 ? i_ctat_1 : i_ctat;
  endfunction

  function automatic real test_target();
    return state_1 ? i_test_1 : i_test;
  endfunction

  function automatic real ref_target();
    return state_1 ? i_ref_1 : i_ref;
  endfunction

  function automatic real integrator_offset();
    return (state_1 ? V_INT_1 : V_INT) + offset_step * decay($realtime);
  endfunction

  // CURRENT INTO THE INTEGRATOR
  // Positive raises out: I_CTAT and I_TEST are drawn from sum, I_REF is pushed into it.
  logic ctat_on = 1'b0, test_on = 1'b0, ref_on = 1'b0;

  function automatic real steered_current();
    return (ctat_on ? ctat_target() : 0.0) + (test_on ? test_target() : 0.0) - (ref_on ? ref_target() : 0.0)
           + i_leak;
  endfunction

  // Charge, in A ns, that the steps of the steered sources add from last_update to now, integrated exactly.
  function automatic real settling_charge();
    real span;

    span = (decay(last_update) - decay($realtime)) * TAU_SWAP;
    return ((ctat_on ? ctat_step : 0.0) + (test_on ? test_step : 0.0) - (ref_on ? ref_step : 0.0)) * span;
  endfunction

  function automatic real offset_while_steered();
    return (ctat_on ? STEP_CTAT : 0.0) + (test_on ? STEP_TEST : 0.0) + (ref_on ? STEP_REF : 0.0);
  endfunction

  // INTEGRATION
  // Between steering edges each current is a constant plus a decaying step, so each update is exact.
  task automatic advance();
    settled = settled + (steered_current() * ($realtime - last_update) + settling_charge()) * 1e-9 / c_eff;
    if (settled > OUT_HIGH) settled = OUT_HIGH;
    if (settled < OUT_LOW)  settled = OUT_LOW;
    last_update = $realtime;
  endtask

  function automatic real out_above_vcm();
    real out;
    out = settled + (steered_current() * ($realtime - last_update) + settling_charge()) * 1e-9 / c_eff;
    if (out > OUT_HIGH) out = OUT_HIGH;
    if (out < OUT_LOW)  out = OUT_LOW;
    return out + offset_while_steered() + integrator_offset();
  endfunction

  // STEERING EDGES
  // Each edge brings half of its pair's injected charge. An unknown select counts as off.
  always @(sel_ctat or sel_test or sel_ref) begin
    advance();
    if ((sel_ctat === 1'b1) != ctat_on) settled = settled + 0.5 * Q_CTAT / c_eff;
    if ((sel_test === 1'b1) != test_on) settled = settled + 0.5 * Q_TEST / c_eff;
    if ((sel_ref === 1'b1) != ref_on)   settled = settled + 0.5 * Q_REF / c_eff;
    ctat_on = sel_ctat === 1'b1;
    test_on = sel_test === 1'b1;
    ref_on  = sel_ref === 1'b1;
  end

  // SWAP
  // The sources keep running in the dump, so each starts the new state from its present value.
  always @(rot) if ((rot === 1'b1) != state_1) begin
    real ctat_now, test_now, ref_now, offset_now;

    advance();
    ctat_now    = ctat_target() + ctat_step * decay($realtime);
    test_now    = test_target() + test_step * decay($realtime);
    ref_now     = ref_target() + ref_step * decay($realtime);
    offset_now  = integrator_offset();
    state_1     = rot === 1'b1;
    swap_time   = $realtime;
    ctat_step   = ctat_now - ctat_target();
    test_step   = test_now - test_target();
    ref_step    = ref_now - ref_target();
    offset_step = offset_now - (state_1 ? V_INT_1 : V_INT);
  end

  // COMPARATOR
  // The latch decides on the falling edge and holds its output until the next decision.
  logic decision;

  initial cmp = 1'b0;

  always @(negedge clk) begin
    decision = out_above_vcm() > V_OS;
    cmp <= #(T_CMP) decision;
  end

endmodule
