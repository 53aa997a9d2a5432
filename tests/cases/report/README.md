# Benches of the reports (reports/<cell>.md)

`skaff report <cell>` (crates/skaff/src/report/) writes its benches from each column's function
statement (skaff::report::bench): every column (the cell, its named kit peer, its like-for-like
kit equivalent) in one deck, each on its own supply, Q loaded with 5 fF. The decks here are the
hand-written ones those benches were first measured on, skaff_dfr_1 (`dut.spice`,
`.subckt dut Q CLK D RESET_B VDD VSS`) beside sg13g2_dfrbp_1 (`peer.spice`,
`.subckt peer Q Q_N CLK D RESET_B VDD VSS`): the unit test
report::bench::tests::written_decks_are_the_hand_written_ones requires the written decks to
drive the same waveform on every input of every instance, with the same measurement windows,
run length, step and models, and catches a D edge moved by one ramp and a window cut short.

| deck | measures |
|---|---|
| peer_0p30.sp, peer_1p20.sp | clk-to-Q rise and fall (50%), energy per clock with D = 0 and with Q toggling each clock (charge from each supply over two clocks); CLK slew 100 ns at 0.3 V, 0.3294 ns at 1.2 V (20-80%) |
| peer_leak_0p30.sp, peer_leak_1p20.sp | leakage: supply current of each cell held with Q = 0 and with Q = 1, CLK low, averaged over the last tenth of the hold (200 us at 0.3 V, 10 us at 1.2 V) |
| mc_stats.py | mean and sigma (n - 1) of clk-to-Q over a Monte Carlo's runs, with numpy, from the raw ngspice output each run leaves beside its deck: the independent check of the printed Monte Carlo figures (tests/report.rs) |
| set_0p30.sp, set_1p20.sp | the set arc of a flop with set and reset (reports/dfrs_1.md: the cell and its kit column), SET_B's 50% to Q's 50% with Q cleared by RESET_B, the clock low and D low; tests/report.rs writes `dut.spice` around the extracted netlist (`.subckt dut Q CLK D RESET_B SET_B VDD VSS`, pins by name) and requires the report's figure within 3% |
