// The thuslope channel with its analog blocks as the real-number model and the sequencer as built.
`timescale 1ns / 1ps

module thuslope_channel_model #(
    parameter real I_CTAT     = 0.27e-6,
    parameter real I_TEST     = 0.25e-6,
    parameter real I_REF      = 0.50e-6,
    parameter real C_FB       = 40e-12,
    parameter real C_SUM      = 0.1e-12,
    parameter real GAIN       = 1e4,
    parameter real I_LEAK     = 0.0,
    parameter real Q_CTAT     = 0.0,
    parameter real Q_TEST     = 0.0,
    parameter real Q_REF      = 0.0,
    parameter real STEP_CTAT  = 0.0,
    parameter real STEP_TEST  = 0.0,
    parameter real STEP_REF   = 0.0,
    parameter real V_OS       = 0.0,
    parameter real T_CMP      = 2.0,
    parameter real OUT_START  = 0.05,
    parameter real V_INT      = 0.0,
    parameter real RATIO_1    = I_CTAT / I_REF,
    parameter real I_REF_1    = I_REF,
    parameter real I_TEST_1   = I_TEST,
    parameter real V_INT_1    = V_INT,
    parameter real TAU_SWAP   = 2000.0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [7:0]  k,
    input  logic [11:0] preload,
    input  logic        t1_long,
    input  logic        test_mode,
    input  logic        dem,
    output logic [11:0] code,
    output logic        done,
    output logic        busy,
    output logic        k_error,
    output logic        overrange
);

  logic sel_ctat, sel_test, sel_ref, rot, cmp;

  thuslope_seq sequencer (
      .clk, .rst_n, .start, .k, .preload, .t1_long, .test_mode, .dem, .cmp,
      .code, .done, .busy, .k_error, .overrange, .sel_ctat, .sel_test, .sel_ref, .rot
  );

  thuslope_model #(
      .I_CTAT(I_CTAT), .I_TEST(I_TEST), .I_REF(I_REF), .C_FB(C_FB), .C_SUM(C_SUM), .GAIN(GAIN),
      .I_LEAK(I_LEAK), .Q_CTAT(Q_CTAT), .Q_TEST(Q_TEST), .Q_REF(Q_REF),
      .STEP_CTAT(STEP_CTAT), .STEP_TEST(STEP_TEST), .STEP_REF(STEP_REF),
      .V_OS(V_OS), .T_CMP(T_CMP), .OUT_START(OUT_START),
      .V_INT(V_INT), .RATIO_1(RATIO_1), .I_REF_1(I_REF_1), .I_TEST_1(I_TEST_1), .V_INT_1(V_INT_1),
      .TAU_SWAP(TAU_SWAP)
  ) analog (
      .clk, .sel_ctat, .sel_test, .sel_ref, .rot, .cmp
  );

endmodule
