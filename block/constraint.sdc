# Constraints of the block. Every number is a copy of ../spec/skaff.toml [block];
# crates/skaff/tests/block.rs reads the spec and compares each value here with it.
current_design skaff_shift16

set clk_port_name clk
set clk_period 10.0

create_clock -name clk -period $clk_period [get_ports $clk_port_name]
set_clock_uncertainty 0.10 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

set non_clock_inputs [all_inputs -no_clocks]
set_input_delay 2.0 -clock clk $non_clock_inputs
set_output_delay 2.0 -clock clk [all_outputs]
set_input_transition 0.15 [all_inputs]
set_load 0.005 [all_outputs]

set_max_transition 2.5074 [current_design]
set_max_capacitance 0.3 [current_design]
set_max_fanout 8 [current_design]

set_timing_derate -late 1.05
set_timing_derate -early 0.95
