// thuslope_seq on one input and one output vector for ngspice's d_cosim.
`timescale 1ns / 1ps

module thuslope_cosim (
    input  logic [26:0] din,
    output logic [19:0] dout
);

  thuslope_seq sequencer (
    .clk       (din[0]),
    .rst_n     (din[1]),
    .start     (din[2]),
    .cmp       (din[3]),
    .t1_long   (din[4]),
    .test_mode (din[5]),
    .k         (din[13:6]),
    .preload   (din[25:14]),
    .dem       (din[26]),
    .sel_ctat  (dout[0]),
    .sel_test  (dout[1]),
    .sel_ref   (dout[2]),
    .done      (dout[3]),
    .busy      (dout[4]),
    .k_error   (dout[5]),
    .overrange (dout[6]),
    .code      (dout[18:7]),
    .rot       (dout[19])
  );

endmodule
