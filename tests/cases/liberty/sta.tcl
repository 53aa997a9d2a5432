# OpenSTA: time the register-to-register path of path.v with one skaff Liberty.
# The test writes path.v from the cell's function statement (two registers din -> r1 -> r2 ->
# dout on clock clk, every other input from a port of its own) and replaces @LIB@, @PERIOD@
# (ns), @SLEW@ (ns), @LOAD@ (pF), @INPUTS@ (the input ports but clk) and @CHECKS@ (setup and
# hold at each synchronous input of r2, recovery at each asynchronous one).
read_liberty @LIB@
read_verilog path.v
link_design path
create_clock -name clk -period @PERIOD@ [get_ports clk]
set_input_delay 0 -clock clk [get_ports {@INPUTS@}]
set_output_delay 0 -clock clk [get_ports dout]
set_input_transition @SLEW@ [all_inputs]
set_clock_transition @SLEW@ [get_clocks clk]
set_load @LOAD@ [get_ports dout]
@CHECKS@
exit
