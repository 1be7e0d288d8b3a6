/* Two kit cells in the form that Yosys writes: a flop that toggles through an inverter. */

(* top =  1  *)
module toggle(clk, rst_n, q);
  (* src = "toggle.sv:2.9-2.12" *)
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  output [1:0] q;
  wire [1:0] q;
  wire _0_;
  wire \state[0] ;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(\state[0] ),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PN0_  (
    .CLK(clk),
    .D(_0_),
    .Q(\state[0] ),
    .RESET_B(rst_n)
  );
  assign q[0] = \state[0] ;
  assign q[1] = _0_;
endmodule
