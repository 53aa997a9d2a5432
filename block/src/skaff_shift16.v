// skaff_shift16: the spec's block ([block] of spec/skaff.toml), a 16-bit shift register with
// enable, asynchronous active-low reset and a scan chain. Flip-flops and kit glue are all
// instantiated by name so that synthesis keeps them as drawn here.
//
// Function (se low): with en high every edge shifts q[i] <= q[i-1], q[0] <= din; with en low the
// register holds. Scan (se high): every edge shifts along the scan chain whatever en is. The
// chain runs the other way, si -> q[15] -> q[14] -> ... -> q[0] -> so, so that the scan path and
// the functional path are different wires into every flop and the scan test exercises its own.
// rst_n low sets the register to its reset value, 16'h8888, at once.
//
// Each bit's flop, by i mod 4 (block/cells.mk lists the four cells):
//   0  skaff_sdfr_1, the scan flop: SI/SE take the chain; a kit mux before D holds with en low.
//   1  skaff_dfre_1, the enable flop: it holds by itself with DE low, so DE = en | se (one kit
//      or2 for the four) and a kit mux chooses D from the chain or the shift.
//   2  skaff_dfr_1: two kit muxes, hold (en) then scan (se).
//   3  skaff_dfrs_1, the preset bit: as dfr_1, with rst_n on SET_B (RESET_B tied high), so the
//      register resets to 16'h8888.
// Interleaving the cells makes every hand-off cross from one cell to another, in both
// directions (function one way, scan the other), and puts each cell on a parallel output.
//
// KIT_FLOPS (block/Makefile FLOP=kit) builds the same register from kit cells only: the kit's
// sg13g2_sdfrbpq_1 (scan flop with reset, Q only) on every bit behind a kit hold mux; a preset
// bit stores its inverse (kit inverters on D, on the scan input and on Q) since the kit has no
// scan flop with set and Q only.
module skaff_shift16 (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        en,   // 1: shift, 0: hold (function)
    input  wire        se,   // 1: scan shift
    input  wire        si,   // scan in
    input  wire        din,  // serial data in
    output wire        so,   // scan out
    output wire [15:0] q     // parallel out; q[15] is the serial data out
);
  wire [15:0] state;
  wire [15:0] hold;   // the hold muxes' outputs (en low: the bit's own state)
  wire [15:0] d;      // the scan muxes' outputs (se high: the chain)

`ifdef KIT_FLOPS
  // A preset bit (3, 7, 11, 15) stores ~state: the flop's reset 0 is the bit's 1.
  wire [15:0] si_n, stored_n;
  sg13g2_mux2_1 hold0 (.A0(state[0]), .A1(din), .S(en), .X(hold[0]));
  sg13g2_sdfrbpq_1 ff0 (.D(hold[0]), .SCD(state[1]), .SCE(se), .CLK(clk), .RESET_B(rst_n), .Q(state[0]));
  sg13g2_mux2_1 hold1 (.A0(state[1]), .A1(state[0]), .S(en), .X(hold[1]));
  sg13g2_sdfrbpq_1 ff1 (.D(hold[1]), .SCD(state[2]), .SCE(se), .CLK(clk), .RESET_B(rst_n), .Q(state[1]));
  sg13g2_mux2_1 hold2 (.A0(state[2]), .A1(state[1]), .S(en), .X(hold[2]));
  sg13g2_sdfrbpq_1 ff2 (.D(hold[2]), .SCD(state[3]), .SCE(se), .CLK(clk), .RESET_B(rst_n), .Q(state[2]));
  sg13g2_mux2_1 hold3 (.A0(state[3]), .A1(state[2]), .S(en), .X(hold[3]));
  sg13g2_inv_1 dinv3 (.A(hold[3]), .Y(d[3]));
  sg13g2_inv_1 siinv3 (.A(state[4]), .Y(si_n[3]));
  sg13g2_sdfrbpq_1 ff3 (.D(d[3]), .SCD(si_n[3]), .SCE(se), .CLK(clk), .RESET_B(rst_n), .Q(stored_n[3]));
  sg13g2_inv_1 qinv3 (.A(stored_n[3]), .Y(state[3]));
  sg13g2_mux2_1 hold4 (.A0(state[4]), .A1(state[3]), .S(en), .X(hold[4]));
  sg13g2_sdfrbpq_1 ff4 (.D(hold[4]), .SCD(state[5]), .SCE(se), .CLK(clk), .RESET_B(rst_n), .Q(state[4]));
  sg13g2_mux2_1 hold5 (.A0(state[5]), .A1(state[4]), .S(en), .X(hold[5]));
  sg13g2_sdfrbpq_1 ff5 (.D(hold[5]), .SCD(state[6]), .SCE(se), .CLK(clk), .RESET_B(rst_n), .Q(state[5]));
  sg13g2_mux2_1 hold6 (.A0(state[6]), .A1(state[5]), .S(en), .X(hold[6]));
  sg13g2_sdfrbpq_1 ff6 (.D(hold[6]), .SCD(state[7]), .SCE(se), .CLK(clk), .RESET_B(rst_n), .Q(state[6]));
  sg13g2_mux2_1 hold7 (.A0(state[7]), .A1(state[6]), .S(en), .X(hold[7]));
  sg13g2_inv_1 dinv7 (.A(hold[7]), .Y(d[7]));
  sg13g2_inv_1 siinv7 (.A(state[8]), .Y(si_n[7]));
  sg13g2_sdfrbpq_1 ff7 (.D(d[7]), .SCD(si_n[7]), .SCE(se), .CLK(clk), .RESET_B(rst_n), .Q(stored_n[7]));
  sg13g2_inv_1 qinv7 (.A(stored_n[7]), .Y(state[7]));
  sg13g2_mux2_1 hold8 (.A0(state[8]), .A1(state[7]), .S(en), .X(hold[8]));
  sg13g2_sdfrbpq_1 ff8 (.D(hold[8]), .SCD(state[9]), .SCE(se), .CLK(clk), .RESET_B(rst_n), .Q(state[8]));
  sg13g2_mux2_1 hold9 (.A0(state[9]), .A1(state[8]), .S(en), .X(hold[9]));
  sg13g2_sdfrbpq_1 ff9 (.D(hold[9]), .SCD(state[10]), .SCE(se), .CLK(clk), .RESET_B(rst_n), .Q(state[9]));
  sg13g2_mux2_1 hold10 (.A0(state[10]), .A1(state[9]), .S(en), .X(hold[10]));
  sg13g2_sdfrbpq_1 ff10 (.D(hold[10]), .SCD(state[11]), .SCE(se), .CLK(clk), .RESET_B(rst_n), .Q(state[10]));
  sg13g2_mux2_1 hold11 (.A0(state[11]), .A1(state[10]), .S(en), .X(hold[11]));
  sg13g2_inv_1 dinv11 (.A(hold[11]), .Y(d[11]));
  sg13g2_inv_1 siinv11 (.A(state[12]), .Y(si_n[11]));
  sg13g2_sdfrbpq_1 ff11 (.D(d[11]), .SCD(si_n[11]), .SCE(se), .CLK(clk), .RESET_B(rst_n), .Q(stored_n[11]));
  sg13g2_inv_1 qinv11 (.A(stored_n[11]), .Y(state[11]));
  sg13g2_mux2_1 hold12 (.A0(state[12]), .A1(state[11]), .S(en), .X(hold[12]));
  sg13g2_sdfrbpq_1 ff12 (.D(hold[12]), .SCD(state[13]), .SCE(se), .CLK(clk), .RESET_B(rst_n), .Q(state[12]));
  sg13g2_mux2_1 hold13 (.A0(state[13]), .A1(state[12]), .S(en), .X(hold[13]));
  sg13g2_sdfrbpq_1 ff13 (.D(hold[13]), .SCD(state[14]), .SCE(se), .CLK(clk), .RESET_B(rst_n), .Q(state[13]));
  sg13g2_mux2_1 hold14 (.A0(state[14]), .A1(state[13]), .S(en), .X(hold[14]));
  sg13g2_sdfrbpq_1 ff14 (.D(hold[14]), .SCD(state[15]), .SCE(se), .CLK(clk), .RESET_B(rst_n), .Q(state[14]));
  sg13g2_mux2_1 hold15 (.A0(state[15]), .A1(state[14]), .S(en), .X(hold[15]));
  sg13g2_inv_1 dinv15 (.A(hold[15]), .Y(d[15]));
  sg13g2_inv_1 siinv15 (.A(si), .Y(si_n[15]));
  sg13g2_sdfrbpq_1 ff15 (.D(d[15]), .SCD(si_n[15]), .SCE(se), .CLK(clk), .RESET_B(rst_n), .Q(stored_n[15]));
  sg13g2_inv_1 qinv15 (.A(stored_n[15]), .Y(state[15]));
`else
  wire de, tie_hi;
  sg13g2_or2_1 de_or (.A(en), .B(se), .X(de));
  sg13g2_tiehi tie (.L_HI(tie_hi));
  sg13g2_mux2_1 hold0 (.A0(state[0]), .A1(din), .S(en), .X(hold[0]));
  skaff_sdfr_1 ff0 (.D(hold[0]), .SI(state[1]), .SE(se), .CLK(clk), .RESET_B(rst_n), .Q(state[0]));
  sg13g2_mux2_1 scan1 (.A0(state[0]), .A1(state[2]), .S(se), .X(d[1]));
  skaff_dfre_1 ff1 (.D(d[1]), .DE(de), .CLK(clk), .RESET_B(rst_n), .Q(state[1]));
  sg13g2_mux2_1 hold2 (.A0(state[2]), .A1(state[1]), .S(en), .X(hold[2]));
  sg13g2_mux2_1 scan2 (.A0(hold[2]), .A1(state[3]), .S(se), .X(d[2]));
  skaff_dfr_1 ff2 (.D(d[2]), .CLK(clk), .RESET_B(rst_n), .Q(state[2]));
  sg13g2_mux2_1 hold3 (.A0(state[3]), .A1(state[2]), .S(en), .X(hold[3]));
  sg13g2_mux2_1 scan3 (.A0(hold[3]), .A1(state[4]), .S(se), .X(d[3]));
  skaff_dfrs_1 ff3 (.D(d[3]), .CLK(clk), .RESET_B(tie_hi), .SET_B(rst_n), .Q(state[3]));
  sg13g2_mux2_1 hold4 (.A0(state[4]), .A1(state[3]), .S(en), .X(hold[4]));
  skaff_sdfr_1 ff4 (.D(hold[4]), .SI(state[5]), .SE(se), .CLK(clk), .RESET_B(rst_n), .Q(state[4]));
  sg13g2_mux2_1 scan5 (.A0(state[4]), .A1(state[6]), .S(se), .X(d[5]));
  skaff_dfre_1 ff5 (.D(d[5]), .DE(de), .CLK(clk), .RESET_B(rst_n), .Q(state[5]));
  sg13g2_mux2_1 hold6 (.A0(state[6]), .A1(state[5]), .S(en), .X(hold[6]));
  sg13g2_mux2_1 scan6 (.A0(hold[6]), .A1(state[7]), .S(se), .X(d[6]));
  skaff_dfr_1 ff6 (.D(d[6]), .CLK(clk), .RESET_B(rst_n), .Q(state[6]));
  sg13g2_mux2_1 hold7 (.A0(state[7]), .A1(state[6]), .S(en), .X(hold[7]));
  sg13g2_mux2_1 scan7 (.A0(hold[7]), .A1(state[8]), .S(se), .X(d[7]));
  skaff_dfrs_1 ff7 (.D(d[7]), .CLK(clk), .RESET_B(tie_hi), .SET_B(rst_n), .Q(state[7]));
  sg13g2_mux2_1 hold8 (.A0(state[8]), .A1(state[7]), .S(en), .X(hold[8]));
  skaff_sdfr_1 ff8 (.D(hold[8]), .SI(state[9]), .SE(se), .CLK(clk), .RESET_B(rst_n), .Q(state[8]));
  sg13g2_mux2_1 scan9 (.A0(state[8]), .A1(state[10]), .S(se), .X(d[9]));
  skaff_dfre_1 ff9 (.D(d[9]), .DE(de), .CLK(clk), .RESET_B(rst_n), .Q(state[9]));
  sg13g2_mux2_1 hold10 (.A0(state[10]), .A1(state[9]), .S(en), .X(hold[10]));
  sg13g2_mux2_1 scan10 (.A0(hold[10]), .A1(state[11]), .S(se), .X(d[10]));
  skaff_dfr_1 ff10 (.D(d[10]), .CLK(clk), .RESET_B(rst_n), .Q(state[10]));
  sg13g2_mux2_1 hold11 (.A0(state[11]), .A1(state[10]), .S(en), .X(hold[11]));
  sg13g2_mux2_1 scan11 (.A0(hold[11]), .A1(state[12]), .S(se), .X(d[11]));
  skaff_dfrs_1 ff11 (.D(d[11]), .CLK(clk), .RESET_B(tie_hi), .SET_B(rst_n), .Q(state[11]));
  sg13g2_mux2_1 hold12 (.A0(state[12]), .A1(state[11]), .S(en), .X(hold[12]));
  skaff_sdfr_1 ff12 (.D(hold[12]), .SI(state[13]), .SE(se), .CLK(clk), .RESET_B(rst_n), .Q(state[12]));
  sg13g2_mux2_1 scan13 (.A0(state[12]), .A1(state[14]), .S(se), .X(d[13]));
  skaff_dfre_1 ff13 (.D(d[13]), .DE(de), .CLK(clk), .RESET_B(rst_n), .Q(state[13]));
  sg13g2_mux2_1 hold14 (.A0(state[14]), .A1(state[13]), .S(en), .X(hold[14]));
  sg13g2_mux2_1 scan14 (.A0(hold[14]), .A1(state[15]), .S(se), .X(d[14]));
  skaff_dfr_1 ff14 (.D(d[14]), .CLK(clk), .RESET_B(rst_n), .Q(state[14]));
  sg13g2_mux2_1 hold15 (.A0(state[15]), .A1(state[14]), .S(en), .X(hold[15]));
  sg13g2_mux2_1 scan15 (.A0(hold[15]), .A1(si), .S(se), .X(d[15]));
  skaff_dfrs_1 ff15 (.D(d[15]), .CLK(clk), .RESET_B(tie_hi), .SET_B(rst_n), .Q(state[15]));
`endif

  assign q  = state;
  assign so = state[0];
endmodule
