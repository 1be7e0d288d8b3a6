// Model bench: the channel model through one conversion as the transistor bench runs it, or a sweep of the ratio.
`timescale 1ns / 1ps

module model_tb #(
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
    parameter real TAU_SWAP   = 2000.0,
    parameter real CLOCK_NS   = 400.0,
    parameter bit  T1_LONG    = 1'b0,
    parameter bit  DEM        = 1'b0
);

  logic        clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic [7:0]  k = 8'd128;
  logic [11:0] code;
  logic        done, busy, k_error, overrange;

  always #(CLOCK_NS / 2) clk = ~clk;

  thuslope_channel_model #(
      .I_CTAT(I_CTAT), .I_TEST(I_TEST), .I_REF(I_REF), .C_FB(C_FB), .C_SUM(C_SUM), .GAIN(GAIN),
      .I_LEAK(I_LEAK), .Q_CTAT(Q_CTAT), .Q_TEST(Q_TEST), .Q_REF(Q_REF),
      .STEP_CTAT(STEP_CTAT), .STEP_TEST(STEP_TEST), .STEP_REF(STEP_REF),
      .V_OS(V_OS), .T_CMP(T_CMP), .OUT_START(OUT_START),
      .V_INT(V_INT), .RATIO_1(RATIO_1), .I_REF_1(I_REF_1), .I_TEST_1(I_TEST_1), .V_INT_1(V_INT_1),
      .TAU_SWAP(TAU_SWAP)
  ) channel (
      .clk, .rst_n, .start, .k, .preload(12'd0), .t1_long(T1_LONG), .test_mode(1'b0), .dem(DEM),
      .code, .done, .busy, .k_error, .overrange
  );

  // RESIDUE AT THE CHARGE START
  // The falling edge half a clock before the charge, with every current in the dump.
  function automatic bit charge_next();
    return channel.sequencer.state == 3'd4 && channel.sequencer.second && channel.sequencer.convert;
  endfunction

  // ONE CONVERSION
  // Reset, power-up search, idle, then start: the clocks of benches/chan_stim.sv. With +residue=V the
  // model's out less vcm is set to V before the charge, as the transistor run had it.
  task automatic conversion();
    real residue_start, residue_end;
    int  clocks;

    repeat (4) @(posedge clk);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    start = 1'b1;

    clocks = 0;
    while (!charge_next()) begin
      @(negedge clk);
      clocks++;
      if (clocks > 4096) $fatal(1, "no charge after the search");
    end
    start = 1'b0;
    if ($value$plusargs("residue=%f", residue_start)) begin
      channel.analog.advance();
      channel.analog.settled = residue_start;
    end
    residue_start = channel.analog.out_above_vcm();

    @(posedge done);
    #(CLOCK_NS / 2);
    residue_end = channel.analog.out_above_vcm();
    $display("code = %0d", $signed(code));
    $display("overrange = %0d", overrange);
    $display("residue_start_v = %.6e", residue_start);
    $display("residue_end_v = %.6e", residue_end);
  endtask

  // RATIO SWEEP
  // At each ratio the first conversion follows a search and the next ones carry its residue; their mean
  // count is printed.
  task automatic sweep(input real low, input real high, input int points, input int conversions);
    int total, seen;
    real ratio;

    repeat (4) @(posedge clk);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    for (int point = 0; point < points; point++) begin
      ratio = low + (high - low) * point / (points - 1);
      channel.analog.advance();
      channel.analog.i_ctat = ratio * I_REF;
      total = 0;
      seen = 0;
      start = 1'b1;
      while (seen <= conversions) begin
        @(posedge done);
        if (overrange) $fatal(1, "overrange at ratio %f", ratio);
        if (seen > 0) total += -$signed(code);
        seen++;
        if (seen == conversions) start = 1'b0;
      end
      repeat (4) @(posedge clk);
      $display("point %.8f %.6f", ratio, real'(total) / conversions);
    end
  endtask

  // MODE
  initial begin
    real low, high;
    int points, conversions;

    if ($value$plusargs("sweep_low=%f", low) && $value$plusargs("sweep_high=%f", high)) begin
      if (!$value$plusargs("points=%d", points)) points = 64;
      if (!$value$plusargs("conversions=%d", conversions)) conversions = 8;
      sweep(low, high, points, conversions);
    end else
      conversion();
    $display("model_done = 1");
    $finish;
  end

endmodule
