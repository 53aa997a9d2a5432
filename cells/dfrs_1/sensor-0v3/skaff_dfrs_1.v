// skaff_dfrs_1: written from the function statement (next_state D), no delays: no specify block.
// Behavioural model for simulation (Icarus: iverilog -g2012). `skaff views --only timing` writes the
// model with the delays and timing checks of the characterized cell.
`timescale 1ns/1ps
`celldefine
module skaff_dfrs_1 (Q, D, CLK, SET_B, RESET_B);
  output Q;
  input D, CLK, SET_B, RESET_B;
  reg IQ;
  // The clock edge captures next_state while no asynchronous input is asserted.
  always @(posedge CLK)
    if (RESET_B && SET_B) IQ <= D;
  // Asynchronous inputs act while asserted, whatever the clock does.
  always @(RESET_B or SET_B)
    if (!RESET_B && !SET_B) IQ <= 1'b1;
    else if (!RESET_B) IQ <= 1'b0;
    else if (!SET_B) IQ <= 1'b1;
  // One already asserted when the simulation starts acts as well.
  initial #0 if (RESET_B === 1'b0 && SET_B === 1'b0) IQ = 1'b1; else if (RESET_B === 1'b0) IQ = 1'b0; else if (SET_B === 1'b0) IQ = 1'b1;
  buf (Q, IQ);
endmodule
`endcelldefine
