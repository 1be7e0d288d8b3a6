// Host side of the channel benches: reset, then start held high while k steps through a list.
`timescale 1ns / 1ps

module chan_stim #(
    parameter int K_FIRST = 128,
    parameter int K_SECOND = 32,
    parameter int K_THIRD = 96,
    parameter int CONVERSIONS = 3,
    parameter bit TEST_MODE = 1'b0,
    parameter int PRELOAD = 0,
    parameter bit T1_LONG = 1'b0,
    parameter bit DEM = 1'b0,
    parameter bit LOG_CLOCKS = 1'b0,  // write clocks.txt for the logic's supply decks
    // clocks until start rises; at 4, with rst_n, the search owed after reset is the first conversion's own
    parameter int START_CLOCKS = 8
) (
    input  logic [1:0]  din,  // clk, cmp
    output logic [19:0] dout  // as thuslope_cosim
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

  assign start = reset_clocks >= 4'(START_CLOCKS) && started < CONVERSIONS;

  always_comb
    case (started)
      0: k = 8'(K_FIRST);
      1: k = 8'(K_SECOND);
      default: k = 8'(K_THIRD);
    endcase

  // CLOCK LOG
  // One line a rising edge with the values from just before it: what the sequencer samples, and every register
  // of it, so that the cells can be started at any clock and checked at every one.
  int log_file;
  int edge_index = 0;

  if (LOG_CLOCKS) begin : clock_log
    string head;

    initial begin
      log_file = $fopen("clocks.txt", "w");
      head = $sformatf("edge rst_n start t1_long test_mode dem k:8 preload:12 cmp reset_sync:2 cmp_q state:4 second");
      $fdisplay(log_file, "%s count:13 power_up convert busy done sel_ctat sel_test sel_ref rot phase:%0d settle",
                head, $bits(channel.sequencer.phase),
                " first_low failed turn k_q:8 k_over preload_q:12 t1_q test_q dem_q code:12 k_error overrange");
    end

    // one write a line, so that a run cut short leaves whole records
    always @(posedge clk) begin
      head = $sformatf("%0d %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b",
                       edge_index, rst_n, start, T1_LONG, TEST_MODE, DEM, k, 12'(PRELOAD), cmp,
                       channel.sequencer.reset_sync, channel.sequencer.cmp_q, channel.sequencer.state,
                       channel.sequencer.second, channel.sequencer.count, channel.sequencer.power_up,
                       channel.sequencer.convert, channel.sequencer.busy, channel.sequencer.done,
                       channel.sequencer.sel_ctat, channel.sequencer.sel_test, channel.sequencer.sel_ref);
      $fdisplay(log_file, "%s %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b",
                head, channel.sequencer.rot, channel.sequencer.phase, channel.sequencer.settle,
                channel.sequencer.first_low, channel.sequencer.failed, channel.sequencer.turn,
                channel.sequencer.k_q, channel.sequencer.k_over, channel.sequencer.preload_q,
                channel.sequencer.t1_q, channel.sequencer.test_q, channel.sequencer.dem_q, channel.sequencer.code,
                channel.sequencer.k_error, channel.sequencer.overrange);
      $fflush(log_file);
      edge_index <= edge_index + 1;
    end
  end

  thuslope_cosim channel (
      .din ({DEM, 12'(PRELOAD), k, TEST_MODE, T1_LONG, cmp, start, rst_n, clk}),
      .dout(dout)
  );

endmodule
