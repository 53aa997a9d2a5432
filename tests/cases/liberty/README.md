# Independent SPICE benches for the Liberty views (hand-written; not the characterizer's code)

Each deck includes `dut.spice`, which the test writes around the characterized netlist (the
same single netlist input as the characterizer): `.subckt dut Q CLK D RESET_B VDD VSS` for
dfr_1, `.subckt dut Q CLK D DE RESET_B VDD VSS` for dfre_1 (the de_* decks),
`.subckt dut Q CLK D RESET_B SET_B VDD VSS` for dfrs_1 (the preset_* and set_* decks);
`.subckt dut Q CLK D SI SE RESET_B VDD VSS` for sdfr_1 (the se_* and si_* decks), and for
sdfr_1's D `.subckt dut Q CLK D RESET_B VDD VSS` with SI and SE tied to VSS inside the
wrapper, so that dfr_1's setup and hold decks run on it unchanged; and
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

Corners: every deck has a twin for each corner the tests run it at. CI runs the tt twins
(`_0p30`, `_1p20`); the release check (`SKAFF_RELEASE_CHECK=1`, `make release-check`) runs
the ss and ff twins too (tests/liberty.rs, scoped_bench_corners).

| twin | corner | stimulus | table points |
|---|---|---|---|
| `_0p30` | tt_0p30V_25C | times in us | two or three a table (below) |
| `_1p20` | tt_1p20V_25C | the 0.3 V stimulus on a 1000x shorter time scale (ns) | as at 0.3 V |
| `_ss0p27` | ss_0p27V_m40C: mos_ss, 0.27 V, -40 C | the 0.3 V twin's on a 600x longer time scale: delays are 500-640x those at tt 0.3 V (the slews of the table, 300x) | one an entry type |
| `_ff1p32` | ff_1p32V_m40C: mos_ff, 1.32 V, -40 C | the 1.2 V twin's on the same time scale (delays 0.6-0.9x) | one an entry type |
| `_ss1p08` | ss_1p08V_125C (the nominal profile's slow corner): mos_ss, 1.08 V, 125 C | the 1.2 V twin's, every voltage and threshold scaled by 1.08/1.2 | one an entry type |

The nominal cells run the `_1p20` twins in CI and the `_ss1p08` and `_ff1p32` twins in the
release check, on their nominal netlists; their delay benches at ss and ff run at (3,3), (0,0)
and (6,0), where the nominal sizing's close rise and fall are told apart (liberty.rs,
delay_points_in). The `_settled_` decks (and their first steps `constraint_states_*` and
`power_clock_states_*`) start each flop from its settled DC state, for the nominal dfr_1,
whose folded cell holds inner nodes that float after an edge.

At the slow and the fast corner each entry type runs at one table point (the release check's cost, measured
on a shared machine: about 115 CPU-s at ss and 210 at ff; 530 for the two tt corners), chosen
where every plant of the entry is told apart at both corners: delays, transitions, clear and
energies at (3,3), where CLK->Q rise and fall differ by 20-30% (transitions by 38-94%), clear
with CLK low and high by 8-10%, the arc energies by 10-13% and the clock pin's by 26-27%;
constraints off the diagonal (a transposed table shows) where x2, x0.5, the rise/fall
(recovery/removal) swap and the transposed table each lie at least twice the two margins from
the figure (liberty.rs, constraint_cases); pulse widths at slew index 2, where the bench lies
within 2% of the Liberty (a width 15% off is told only while the bench is within 3.5%).

Steps: at most 10 ns (0.3 V) and 10 ps (1.2 V; 5 ps for delays and energies; the walk a twentieth
of its ramp, 0.4 ns and 1.5 ps);
a finer step moves no figure by more than 0.5%. At ss at most 6 us (3 us for energies, pulse
widths; the walk a twentieth of its ramp; 12 us in the leakage hold), at ff 5 ps (the walk 1.5 ps;
20 ns in the leakage hold):
halving the step moves no figure of the new corners by more than 0.5%: delays, transitions,
energies, capacitances and leakage by at most 0.3%, the constraint each bench places (where it
flips from fail to pass, searched to 0.03%) by at most 0.3% (ss) and 0.4% (ff), the pulse
widths by less than the 0.5% a search resolves. (At ff with 10 ps the hold rise moved 2.4%:
the ff constraint decks use 5 ps.)

Settling at 1.2 V: the hold-rise decks (`hold_rise_1p20.sp`, `hold_rise_ff1p32.sp`) hold D
low for 300 ns before the checked edge. With 6.5 ns, as first written, the master had not
settled (the Liberty starts from the settled state): the pushed-out clk-to-Q at (1,1) came out
0.8% slower than with 300 ns (0.25% with 100 ns), and the Liberty's L + m failed the 1.1x
push-out by 0.2%; with 300 ns it passes by 0.5%. The bench was wrong, not the figure.

Settling at ss -40 C: a flop's state settles through off-currents over tens of ms, while its
delays are 0.2-0.7 ms. The 600x stimulus leaves about 1-2 ms between the last precondition edge
and the checked one: clk-to-Q fall comes out up to 2.5% slower than from a settled state (the
Liberty's), within every gate. The pulse widths are the exception: with 0.9 ms a CLK-high pulse
needed 6-10% more width to capture a 0 than the Liberty's, a CLK-low pulse 6-10% less (2-4% more
and 0-2% less with 7 ms), so that a plant 15% off could not be told. The ss pulse-width bench
therefore starts each flop from its settled state: `mpw_states_ss0p27.sp` brings the 14 flops
into their states and writes every node's voltage (`states.raw`), the test writes a `.nodeset`
of each net inside the flops (`states.spice`), and `mpw_ss0p27.sp` starts from that DC point
(ngspice solves the settled state), its pulses at 0.6 ms. Its references then agree with the
Liberty's clk-to-Q within 0.2%.

| deck | checks |
|---|---|
| clk_q_*.sp | CLK->Q cell_rise, cell_fall, transitions at delay points (3,3) and (0,0) (ss, ff: (3,3)); the re-simulation gate at (3,3); non_unate |
| clear_*.sp | RESET_B->Q clear with CLK low and high (Liberty holds the worse), fall transition, at (3,3) and (0,0) (ss, ff: (3,3)); positive_unate |
| setup_rise_*.sp ... removal_*.sp | setup, hold (rise and fall), recovery, removal at constraint points (0,3) and (1,1) (recovery (2,1)); ss and ff: setup (0,3), hold rise (0,2), hold fall (0,3), recovery (0,3), removal (3,0): Liberty +- margin pass / fail |
| mpw_0p30.sp, mpw_1p20.sp, mpw_ff1p32.sp | min_pulse_width at slew index 0 and 1 (ff: 2) (`ramp` and widths from params.spice): CLK high and CLK low each capturing a 1 and a 0, RESET_B low clearing a held 1 with CLK high and low; the Liberty's width +10% passes, -10% fails |
| mpw_states_ss0p27.sp, mpw_ss0p27.sp | the same at ss, slew index 2, from settled states (above) |
| walk_*.sp, leakage_*.sp | pin capacitances (rise, fall): the charge each input source gives over its ramp at the fastest slew (ss: 2.5 us), the step a twentieth of the ramp, RESET_B's rise on a second flop from the operating point; within 1% (the bench lies within 0.5%); leakage of four states, held 40 us (ss: 24 ms) |
| power_0p30.sp | internal energy of the CLK->Q rise and fall at (3,3), clock-pin energy at slew index 3 (within 3%: a rise/fall swap fails) |
| power_1p20.sp, power_ss0p27.sp, power_ff1p32.sp | the same with the table point from params.spice: 1.2 V at (3,3) and (0,0) (clock-pin energy at slew index 3 and 0), ss and ff at (3,3); within 5% |
| de_setup_rise_*.sp ... de_hold_fall_*.sp | dfre_1: setup and hold on DE (rise and fall) at constraint points (0,3) and (1,1) (setup also (3,1), where a 1.2 V rise/fall swap shows); ss and ff: setup rise and hold rise (3,0), setup fall and hold fall (3,1); D = 0 and Q = 1: DE rising before CLK captures D (Q falls within 1.1x the reference), DE falling before it keeps Q (above 90% of VDD), DE rising after it must leave Q as DE = 0 kept it, DE falling after it must leave the capture of D; Liberty +- margin pass / fail, x2, x0.5 and rise/fall swapped fail |
| preset_*.sp | dfrs_1: SET_B->Q preset with CLK low and high (Liberty holds the worse), rise transition, at (3,3) and (0,0) (ss, ff: (3,3)); SET_B rising must leave Q: negative_unate |
| set_recovery_*.sp, set_removal_*.sp | dfrs_1, D = 0, RESET_B high, SET_B low from the start (Q = 1): released before CLK the edge must capture 0 (Q falls within 1.1x the reference); held past it, Q stays above 90% of VDD; at (0,3) and (1,1), ss and ff (0,3); Liberty +- margin pass / fail, x2, x0.5, recovery/removal swapped and the table transposed fail |
| set_mpw_*.sp | dfrs_1: a SET_B low pulse sets a held 0 for good with CLK high and with CLK low; slew index 0 and 1 (ss, ff: 2); the Liberty's width +10% passes, -10% fails, 15% off fails |
| set_leakage_*.sp | dfrs_1: leakage of four states, two with SET_B and RESET_B both low, where Q must be 1 (clear_preset_var1 H); held 40 us (ss: 24 ms) |
| se_setup_rise_*.sp ... si_hold_fall_*.sp | sdfr_1: setup and hold on SE and SI (rise and fall), one constraint point an entry at every corner (liberty.rs, constraint_cases): SE setup rise (3,2) at tt, (3,1) at ss and ff; SE setup fall (3,0); SE hold rise and fall (0,3); SI setup rise (0,3), setup fall (3,0), hold rise (2,3) at tt 0.3 V, (2,0) elsewhere, hold fall (0,3). The settings are ff::Function::constraint_setting's, so that every checked edge makes Q switch (within 1.1x the reference's clk-to-Q): SE with D = 0 and SI = 1: SE rising before CLK captures SI (Q rises from the reset 0), falling before it captures D (Q falls from a 1 set by a first CLK edge), rising after it must leave the capture of D (Q falls), falling after it the capture of SI (Q rises); SI with D = 0 and SE = 1, as D of dfr_1. Liberty +- margin pass / fail; x2, x0.5, rise/fall swapped and the table transposed fail |
| setup_rise_0p30.sp ... hold_fall_0p30.sp on sdfr_1 | sdfr_1's D through the scan mux, with SI and SE tied low in the wrapper (constraint_setting's setting for D), at tt 0.3 V only: setup rise (0,2), setup fall (3,1), hold rise (0,2), hold fall (0,3); the same plants fail |
| sta.tcl | OpenSTA times a register-to-register path through each cell (the test writes path.v and the checks from the cell's function statement) |
| tb_dfr_1.v | Icarus run of the Verilog model |

The plants at every corner: delays and transitions x2 and x0.5, rise/fall swapped, clear min
for max, the unatenesses swapped; constraints x2, x0.5, rise/fall (recovery/removal) swapped,
the table transposed (each left out, and named, where it lies within the margins); pulse widths
15% off either way; the D rise/fall capacitance swap, CLK and RESET_B capacitance x2 and x0.5,
a leakage state x2 and x0.5, the cell leakage as the largest state; energies x2 and x0.5, rise
and fall swapped (Q and CLK), the clock energy for the arc's, the load's C V^2 counted as
internal.

## The nominal dfr_1 (tests/liberty.rs, `nominal_*`)

The `_1p20` decks also judge the nominal profile's dfr_1 (1.2 V strong-inversion sizing, folded
layout) at tt_1p20V_25C, on its own netlist (the cell drawn with the nominal sizing and extracted,
as the characterizer takes it), in build/tests/liberty/nominal/: CLK->Q and clear at (3,3) and
(0,0) with the re-simulation gate at (3,3), the power bench at (3,3) and (0,0), one constraint
point an entry ((0,3)), the pulse widths at slew index 0, the walk and the leakage.

The nominal cell has inner nodes that float, whose transient-reached voltage is not the settled
one the Liberty's figures start from: 7.4 ns after RESET_B rises one sits at -0.13 V (0.05 V at
the operating point); after a CLK fall another sits at 0.63 V, 3.5 ns and 300 ns later alike
(1.16 V at the operating point). Two entry types depend on it beyond their tolerance:

- The clock pin's energy: power_1p20.sp's CLK rise (window W5, after W4's CLK fall) draws 1.2 fC
  less than from the settled state, 9% below the Liberty (slew index 3: 15.01 fJ against
  16.49). `power_clock_states_1p20.sp` brings three flops into their states and writes
  states.raw; the test writes a .nodeset of each net inside them (states.spice), and
  `power_clock_settled_1p20.sp` measures CLK rise keeping Q = 0 and CLK fall keeping Q = 0 and
  Q = 1 from the settled DC state: 16.50 and 20.63 fJ at slew index 3 (the Liberty 16.49 and
  20.62), 16.86 and 21.08 at index 0 (16.83 and 21.08). The arc energies stay power_1p20.sp's.
- Setup and hold on D: the push-out is flat near its 10% point (at (0,3) 1.5% of clk-to-Q over
  60 ps of offset), so that the reset and capture preambles move a figure: hold_fall_1p20.sp's own
  figure at (0,3) is -31 ps, from the settled state -61 ps; the Liberty's -60 ps (margin 8 ps).
  `constraint_states_1p20.sp` brings one flop into each state (XS0 Q = 0, D = 0; XS1 Q = 1, D = 1;
  XS2 Q = 1, D = 0; XS3 Q = 0, D = 1; CLK low, RESET_B high); the test renames each flop's
  .nodeset lines to the instances that start from it (liberty.rs, SETTLED_CONSTRAINT_DECKS), and
  `setup_rise_settled_1p20.sp`, `setup_fall_settled_1p20.sp`, `hold_rise_settled_1p20.sp`,
  `hold_fall_settled_1p20.sp` and `recovery_settled_1p20.sp` start there, the checked edge at
  6 ns, at most 5 ps a step (10 ps moved hold_fall's own figure by 5 ps, 5 ps by 0.7 ps against
  2 ps). Removal starts from RESET_B low (a state the inputs set) in removal_1p20.sp as before.

The delay decks' rise and fall lie within 5% of each other at (3,3) for the nominal cell
(CLK->Q 0.488 / 0.479 ns, transitions 0.235 / 0.225 ns): a rise/fall swap is told at (0,0)
(0.182 / 0.162 ns, 0.033 / 0.037 ns), and the test names it as not distinguishable at (3,3).

dfrs_1's decks (preset_*, set_*) lay their stimulus out in a time unit: 1 us at 0.3 V, 2 ns at
1.2 V and ff (its slews reach 2.5 ns), 600 us at ss. Steps at most 10 ns (0.3 V), 5 ps (1.2 V
preset and ff), 10 ps (1.2 V constraints and pulses), 6 us (ss); leakage 20 ns (12 us at ss).
Halving the step moved the preset figures at (3,3) by at most 0.12% (0.3 V, 1.2 V, ss).
At ss the SET_B pulses come 12 units (7.2 ms) after the last precondition edge, as the settling
note above asks. Until the Liberty of the extracted dfrs_1 is committed
(cells/dfrs_1/sensor-0v3/skaff_dfrs_1__<corner>.lib) their tests fail naming the missing file;
they were checked against Liberty files of the sized schematic (the full 0.3 V corner, and
samples at the decks' table points at 1.2 V, ss and ff), each plant failing.
