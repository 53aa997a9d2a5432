// Two skaff_dfr_1 registers: din -> r1 -> r2 -> dout, one clock, one reset.
module path (clk, rst_n, din, dout);
  input clk, rst_n, din;
  output dout;
  wire q1;
  skaff_dfr_1 r1 (.Q(q1), .CLK(clk), .D(din), .RESET_B(rst_n));
  skaff_dfr_1 r2 (.Q(dout), .CLK(clk), .D(q1), .RESET_B(rst_n));
endmodule
