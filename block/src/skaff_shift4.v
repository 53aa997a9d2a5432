// skaff_shift4: 4-bit shift register with enable and asynchronous active-low reset.
// Four flip-flops and kit glue, all instantiated by name so that synthesis keeps them.
// FLOP_CELL selects the flip-flop: skaff_dfr_1 (default) or the kit's sg13g2_dfrbp_1
// while the SKAFF cell is not yet drawn (block/Makefile FLOP=kit).
`ifndef FLOP_CELL
`define FLOP_CELL skaff_dfr_1
`endif

module skaff_shift4 (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       en,   // 1: shift, 0: hold
    input  wire       si,   // serial in
    output wire       so,   // serial out
    output wire [3:0] q     // parallel out
);
  wire [3:0] state;
  wire [3:0] next;

  // Hold path: with en low each flop takes its own output back.
  sg13g2_mux2_1 hold0 (.A0(state[0]), .A1(si),       .S(en), .X(next[0]));
  sg13g2_mux2_1 hold1 (.A0(state[1]), .A1(state[0]), .S(en), .X(next[1]));
  sg13g2_mux2_1 hold2 (.A0(state[2]), .A1(state[1]), .S(en), .X(next[2]));
  sg13g2_mux2_1 hold3 (.A0(state[3]), .A1(state[2]), .S(en), .X(next[3]));

  `FLOP_CELL ff0 (.D(next[0]), .CLK(clk), .RESET_B(rst_n), .Q(state[0]));
  `FLOP_CELL ff1 (.D(next[1]), .CLK(clk), .RESET_B(rst_n), .Q(state[1]));
  `FLOP_CELL ff2 (.D(next[2]), .CLK(clk), .RESET_B(rst_n), .Q(state[2]));
  `FLOP_CELL ff3 (.D(next[3]), .CLK(clk), .RESET_B(rst_n), .Q(state[3]));

  assign q  = state;
  assign so = state[3];
endmodule
