// Icarus run of the skaff_dfr_1 Verilog model: reset, capture 1, capture 0, asynchronous reset
// while CLK is high, a clock edge while reset is low. Times in ns (0.3 V periods: 10 us).
`timescale 1ns/1ps
module tb;
  reg clk = 0, d = 0, rst_n = 0;
  wire q;
  integer errors = 0;
  skaff_dfr_1 dut (.Q(q), .CLK(clk), .D(d), .RESET_B(rst_n));
  task expect_q(input v, input [8*24-1:0] what);
    if (q !== v) begin
      errors = errors + 1;
      $display("FAIL %0s: Q = %b, expected %b at %0t", what, q, v, $time);
    end
  endtask
  initial begin
    #2000 expect_q(1'b0, "reset");
    rst_n = 1; d = 1;
    #3000 clk = 1;
    #4000 expect_q(1'b1, "capture 1");
    clk = 0; #1000 d = 0;
    #4000 clk = 1;
    #4000 expect_q(1'b0, "capture 0");
    clk = 0; #1000 d = 1;
    #4000 clk = 1;
    #4000 expect_q(1'b1, "capture 1 again");
    rst_n = 0;
    #4000 expect_q(1'b0, "async reset, CLK high");
    clk = 0;
    #4000 clk = 1;
    #4000 expect_q(1'b0, "edge during reset");
    clk = 0; rst_n = 1;
    #4000 clk = 1;
    #4000 expect_q(1'b1, "capture after reset");
    if (errors == 0) $display("PASS");
    $finish;
  end
endmodule
