# Benches of the reports (reports/<cell>.md), hand-written

`skaff report <cell>` (crates/skaff/src/report/) runs these decks with two wrappers it writes
beside each: `dut.spice`, `.subckt dut Q CLK D RESET_B VDD VSS` around the cell extracted by
Magic, and `peer.spice`, `.subckt peer Q Q_N CLK D RESET_B VDD VSS` around its kit peer
extracted the same way. Both cells sit in one deck, each on its own supply, Q loaded with 5 fF.

| deck | measures |
|---|---|
| peer_0p30.sp, peer_1p20.sp | clk-to-Q rise and fall (50%), energy per clock with D = 0 and with Q toggling each clock (charge from each supply over two clocks); CLK slew 100 ns at 0.3 V, 0.3294 ns at 1.2 V (20-80%) |
| peer_leak_0p30.sp, peer_leak_1p20.sp | leakage: supply current of each cell held with Q = 0 and with Q = 1, CLK low, averaged over the last tenth of the hold (200 us at 0.3 V, 10 us at 1.2 V) |
| mc_stats.py | mean and sigma (n - 1) of clk-to-Q over a Monte Carlo's runs, with numpy, from the raw ngspice output each run leaves beside its deck: the independent check of the printed Monte Carlo figures (tests/report.rs) |
