// Host of the channel benches whose sequencer runs on standard cells: reset, then start held high while k steps through a list.
`timescale 1ns / 1ps

module host_stim #(
    parameter int K_FIRST = 128,
    parameter int K_SECOND = 32,
    parameter int K_THIRD = 96,
    parameter int CONVERSIONS = 3,
    parameter bit TEST_MODE = 1'b0,
    parameter int PRELOAD = 0,
    parameter bit T1_LONG = 1'b0
) (
    input  logic [2:0]  din,  // clk, busy, done
    output logic [23:0] dout  // rst_n, start, t1_long, test_mode, k, preload
);

  logic clk, busy, done, rst_n, start;
  logic start_last;         // start at the previous edge
  logic [7:0] k;
  logic [3:0] reset_clocks = 0;
  int started = 0;

  assign clk  = din[0];
  assign busy = din[1];
  assign done = din[2];

  // RESET
  always_ff @(posedge clk)
    if (reset_clocks != 4'd15) reset_clocks <= reset_clocks + 4'd1;

  assign rst_n = reset_clocks >= 4'd4;

  // CONVERSION LIST
  // The sequencer loads k and start when it leaves idle, and at the edge that ends a conversion,
  // which it shows one clock later as done. busy is low exactly while it is idle.
  always_ff @(posedge clk) begin
    start_last <= start;
    if ((start && !busy) || (done && start_last)) started <= started + 1;
  end

  assign start = reset_clocks >= 4'd8 && started < CONVERSIONS;

  always_comb
    case (started)
      0: k = 8'(K_FIRST);
      1: k = 8'(K_SECOND);
      default: k = 8'(K_THIRD);
    endcase

  assign dout = {rst_n, start, T1_LONG, TEST_MODE, k, 12'(PRELOAD)};

endmodule
