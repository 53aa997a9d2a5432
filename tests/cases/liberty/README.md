# Independent SPICE benches for the Liberty views (hand-written; not the characterizer's code)

Each deck includes `dut.spice`, which the test writes around the characterized netlist (the
same single netlist input as the characterizer): `.subckt dut Q CLK D RESET_B VDD VSS` for
dfr_1, `.subckt dut Q CLK D DE RESET_B VDD VSS` for dfre_1 (the de_* decks); and
`params.spice` with `.param` lines: the table point (input ramps, load) and, where a deck
needs them, offsets taken from the Liberty.
Thresholds: 50% delay, 20/80% slew; a slew s is a linear ramp of s/0.6 from 0 to 100%.
Constraint benches use 1 fF on Q (the first delay load, as the Liberty states) and judge an
offset as the characterizer's definition says: it passes when clk-to-Q is at most 1.1x the
reference instance's clk-to-Q and Q ends right; removal passes when Q stays below 10% of VDD,
and an edge that must keep Q high (DE falling before CLK, DE rising after it) when Q stays
above 90% of VDD.
A constraint figure L passes when the bench passes at L + m and fails at L - m, with
m = 10% of |L| + 1% of the corner's fastest clk-to-Q: the bench's own figure is within 10% of L.
Each 0.3 V deck has a 1.2 V twin (`_1p20`) with the same stimulus on a 1000x shorter time scale.
Steps: at most 10 ns (0.3 V) and 10 ps (1.2 V; 5 ps for delays and energies);
a finer step moves no figure by more than 0.5%.

| deck | checks |
|---|---|
| clk_q_0p30.sp, clk_q_1p20.sp | CLK->Q cell_rise, cell_fall, transitions at delay points (3,3) and (0,0); the re-simulation gate at (3,3); non_unate |
| clear_0p30.sp, clear_1p20.sp | RESET_B->Q clear with CLK low and high (Liberty holds the worse), fall transition, at (3,3) and (0,0); positive_unate |
| setup_rise_*.sp ... removal_*.sp | setup, hold (rise and fall), recovery, removal at constraint points (0,3) and (1,1) (recovery (2,1)): Liberty +- margin pass / fail |
| mpw_0p30.sp, mpw_1p20.sp | min_pulse_width at slew index 0 and 1 (`ramp` and widths from params.spice): CLK high and CLK low each capturing a 1 and a 0, RESET_B low clearing a held 1 with CLK high and low; the Liberty's width +10% passes, -10% fails |
| walk_0p30.sp, walk_1p20.sp, leakage_0p30.sp, leakage_1p20.sp | pin capacitances (rise, fall); leakage of four states, held 40 us |
| power_0p30.sp | internal energy of the CLK->Q rise and fall at (3,3), clock-pin energy at slew index 3 (within 3%: a rise/fall swap fails) |
| power_1p20.sp | the same at 1.2 V, at (3,3) and (0,0) (clock-pin energy at slew index 3 and 0) |
| de_setup_rise_*.sp ... de_hold_fall_*.sp | dfre_1: setup and hold on DE (rise and fall) at constraint points (0,3) and (1,1) (setup also (3,1), where a 1.2 V rise/fall swap shows), D = 0 and Q = 1: DE rising before CLK captures D (Q falls within 1.1x the reference), DE falling before it keeps Q (above 90% of VDD), DE rising after it must leave Q as DE = 0 kept it, DE falling after it must leave the capture of D; Liberty +- margin pass / fail, x2, x0.5 and rise/fall swapped fail |
| sta.tcl | OpenSTA times a register-to-register path through each cell (the test writes path.v and the checks from the cell's function statement) |
| tb_dfr_1.v | Icarus run of the Verilog model |
