# OpenSTA: time the register-to-register path of path.v with one skaff Liberty.
# The test replaces @LIB@, @PERIOD@ (ns), @SLEW@ (ns) and @LOAD@ (pF).
read_liberty @LIB@
read_verilog path.v
link_design path
create_clock -name clk -period @PERIOD@ [get_ports clk]
set_input_delay 0 -clock clk [get_ports {din rst_n}]
set_output_delay 0 -clock clk [get_ports dout]
set_input_transition @SLEW@ [all_inputs]
set_clock_transition @SLEW@ [get_clocks clk]
set_load @LOAD@ [get_ports dout]
report_checks -path_delay max -from [get_pins r1/CLK] -to [get_pins r2/D] -format full -digits 4
report_checks -path_delay min -from [get_pins r1/CLK] -to [get_pins r2/D] -format full -digits 4
report_checks -path_delay max -to [get_pins r2/RESET_B] -format full -digits 4
exit
