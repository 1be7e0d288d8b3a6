// Host side of the channel benches: reset, then start held high while k steps through a list.
`timescale 1ns / 1ps

module chan_stim #(
    parameter int K_FIRST = 128,
    parameter int K_SECOND = 32,
    parameter int K_THIRD = 96,
    parameter int CONVERSIONS = 3,
    parameter bit TEST_MODE = 1'b0,
    parameter int PRELOAD = 0,
    parameter bit T1_LONG = 1'b0
) (
    input  logic [1:0]  din,  // clk, cmp
    output logic [18:0] dout  // as thuslope_cosim
);

  logic clk, cmp, rst_n, start;
  logic [7:0] k;
  logic [3:0] reset_clocks = 0;
  int started = 0;

  assign clk = din[0];
  assign cmp = din[1];

  // RESET
  always_ff @(posedge clk)
    if (reset_clocks != 4'd15) reset_clocks <= reset_clocks + 4'd1;

  assign rst_n = reset_clocks >= 4'd4;

  // CONVERSION LIST
  // The sequencer samples k and start at its own load edge, which for a back-to-back
  // conversion is the edge of the previous done, so the list follows its loads.
  always_ff @(posedge clk)
    if (channel.sequencer.load && channel.sequencer.reset_n && start) started <= started + 1;

  assign start = reset_clocks >= 4'd8 && started < CONVERSIONS;

  always_comb
    case (started)
      0: k = 8'(K_FIRST);
      1: k = 8'(K_SECOND);
      default: k = 8'(K_THIRD);
    endcase

  thuslope_cosim channel (
      .din ({12'(PRELOAD), k, TEST_MODE, T1_LONG, cmp, start, rst_n, clk}),
      .dout(dout)
  );

endmodule
