// skaff_shift4: 4-bit shift register with enable and asynchronous active-low reset.
// Flip-flops and kit glue, all instantiated by name so that synthesis keeps them.
//
// The block uses both SKAFF flops (block/cells.mk lists them):
//   ff0, ff2: skaff_dfre_1, the enable flop: DE = en, D = the stage before, no kit mux (the
//             cell holds its own state when DE is low).
//   ff1, ff3: skaff_dfr_1 behind a kit sg13g2_mux2_1 that feeds its output back when en is low.
// Alternating the cells makes every stage-to-stage hand-off cross from one cell to the other:
// dfre_1's Q drives a kit mux into dfr_1, and dfr_1's Q drives dfre_1's D directly (the
// tightest hold path of the block, with no mux delay in it); each cell sits on a parallel
// output and dfr_1 drives the serial output.
//
// KIT_FLOPS (block/Makefile FLOP=kit) builds the same register from kit cells only: the kit's
// sg13g2_dfrbpq_1 (Q only, as skaff_dfr_1) on every bit, each behind a kit mux.
`ifdef KIT_FLOPS
`define FLOP_CELL sg13g2_dfrbpq_1
`else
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
  wire [3:0] next;  // mux outputs (bits 1 and 3; all four with KIT_FLOPS)

  // Bits 1 and 3: a kit mux holds the flop's own output while en is low.
  sg13g2_mux2_1 hold1 (.A0(state[1]), .A1(state[0]), .S(en), .X(next[1]));
  sg13g2_mux2_1 hold3 (.A0(state[3]), .A1(state[2]), .S(en), .X(next[3]));
  `FLOP_CELL ff1 (.D(next[1]), .CLK(clk), .RESET_B(rst_n), .Q(state[1]));
  `FLOP_CELL ff3 (.D(next[3]), .CLK(clk), .RESET_B(rst_n), .Q(state[3]));

  // Bits 0 and 2: the enable flop, or the kit flop behind a kit mux.
`ifdef KIT_FLOPS
  sg13g2_mux2_1 hold0 (.A0(state[0]), .A1(si),       .S(en), .X(next[0]));
  sg13g2_mux2_1 hold2 (.A0(state[2]), .A1(state[1]), .S(en), .X(next[2]));
  `FLOP_CELL ff0 (.D(next[0]), .CLK(clk), .RESET_B(rst_n), .Q(state[0]));
  `FLOP_CELL ff2 (.D(next[2]), .CLK(clk), .RESET_B(rst_n), .Q(state[2]));
`else
  skaff_dfre_1 ff0 (.D(si),       .DE(en), .CLK(clk), .RESET_B(rst_n), .Q(state[0]));
  skaff_dfre_1 ff2 (.D(state[1]), .DE(en), .CLK(clk), .RESET_B(rst_n), .Q(state[2]));
`endif

  assign q  = state;
  assign so = state[3];
endmodule
