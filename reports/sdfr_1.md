# skaff_sdfr_1 (sensor-0v3) beside the kit's sg13g2_sdfbbp_1 and sg13g2_sdfrbpq_1

Written by `skaff report sdfr_1 --write`. CI checks it by its provenance line (tests/provenance.rs:
its inputs and figures unchanged); `make release-check` runs it anew and fails when a figure here
is more than 1% from the fresh run (spec [gates] liberty_rel; twice that for a ratio), a count
differs, or any other word. Every column is extracted by Magic (parasitic C) and run on the same benches,
tt, 25 C, Q loaded with 5 fF:
- sg13g2_sdfbbp_1, the cell's named peer (spec kit_peer), wired to do what the cell does:
  SCD on SI, SCE on SE and SET_B tied high;
- sg13g2_sdfrbpq_1, its like-for-like equivalent: what a synthesis tool takes from the kit for next_state
  (SE&SI)|(!SE&D) (Q only, as the cell), SCD on SI and SCE on SE.

| figure | skaff_sdfr_1 | sg13g2_sdfbbp_1 | sg13g2_sdfrbpq_1 | ratio to sg13g2_sdfbbp_1 | ratio to sg13g2_sdfrbpq_1 |
|---|---|---|---|---|---|
| area | 9.60 x 7.56 = 72.6 um2 (20 sites, double height) | 16.80 x 3.78 = 63.5 um2 (also has Q_N) | 16.80 x 3.78 = 63.5 um2 | 1.14 | 1.14 |
| clk-to-Q rise / fall, 0.3 V | 679.6 / 560.4 ns | 1085.8 / 1004.3 ns | 801.9 / 708.7 ns | 0.63 / 0.56 | 0.85 / 0.79 |
| clk-to-Q rise / fall, 1.2 V | 322.0 / 286.9 ps | 480.1 / 421.3 ps | 327.1 / 344.5 ps | 0.67 / 0.68 | 0.98 / 0.83 |
| setup on D rise / fall, 0.3 V | 455.6 / 907.1 ns | 873.3 / 508.9 ns | 1261.5 / 566.3 ns | 0.52 / 1.78 | 0.36 / 1.60 |
| setup on SI rise / fall, 0.3 V | 471.1 / 895.2 ns | 987.8 / 557.3 ns | 1271.4 / 577.0 ns | 0.48 / 1.61 | 0.37 / 1.55 |
| setup on SE rise / fall, 0.3 V | 578.2 / 1009.3 ns | 906.4 / 494.6 ns | 1252.5 / 555.6 ns | 0.64 / 2.04 | 0.46 / 1.82 |
| leakage, 0.3 V (mean of held states) | 18.3 pW | 45.5 pW | 37.6 pW | 0.40 | 0.49 |
| leakage, 1.2 V | 299 pW | 730 pW | 585 pW | 0.41 | 0.51 |
| energy per clock, 0.3 V, Q held / Q toggling | 1.89 / 3.52 fJ | 2.18 / 4.81 fJ | 1.97 / 4.72 fJ | 0.87 / 0.73 | 0.96 / 0.75 |
| energy per clock, 1.2 V, Q held / Q toggling | 27.7 / 54.3 fJ | 28.7 / 72.6 fJ | 27.2 / 71.5 fJ | 0.97 / 0.75 | 1.02 / 0.76 |
| Monte Carlo 0.3 V (mos_tt_mismatch, seed 7): clk-to-Q rise | 657.7 +- 89.2 ns (200 runs) | 1131.2 +- 164.1 ns (30 runs) | 830.1 +- 199.7 ns (30 runs) | | |
| Monte Carlo 0.3 V: clk-to-Q fall | 529.7 +- 85.3 ns | 1018.9 +- 167.0 ns | 701.6 +- 105.5 ns | | |
| Monte Carlo 0.3 V: setup on D rise / fall (Liberty bench) | 464.7 +- 121.5 / 1003.4 +- 270.4 ns (50 runs) | | | | |
| Monte Carlo 0.3 V: hold on D rise / fall (Liberty bench) | 85.9 +- 41.5 / -283.0 +- 90.4 ns | | | | |
| Monte Carlo 0.3 V: failing runs (failed captures, lost states, failed resets) | 0 of 200 | 0 of 30 | 0 of 30 | gate: 0 | |
| function, ss 0.27 V -40 C (T = 2 ms) | pass, 320 / 284 us | pass, 565 / 502 us | pass, 444 / 349 us | | |

Delay, energy and leakage: benches written from each column's function statement, every column in
one deck on its own supply (skaff::report::bench; tests/cases/report/ holds the hand-written decks
they reproduce for skaff_dfr_1 and sg13g2_dfrbp_1). Q held: two clocks with the inputs still at a
setting that keeps Q at 0; Q toggling: two clocks that capture 1 and then 0.
Setup: the offset of the input's 50% before the clock's 50% at which clk-to-Q grows by 10% over the
input settled long before, Q ending on the new value, as the Liberty defines it: 0.3 V, clock and
input slew 50 ns (the constraint axis' (1,1) point), 5 fF on Q, 12 bisection steps.
Monte Carlo: the bench of `skaff mc` (`skaff mc sdfr_1 --runs 200 --seed 7`; each kit column with
`--peer <column> --runs 30`); CI's Monte Carlo gate runs the same draws on a stimulus of
the events its verdict needs (tests/mc.rs). Function: the extracted-function bench at the spec's
slow corner.
Setup and hold spread: the characterizer's own searches (its bench, 1 fF on Q, clk-to-Q of each
draw pushed out by 10%), at tt_0p30V_25C's constraint point (1,1), on the seeds of the first 50
runs; the committed Liberty has setup 450.3 / 926.9 ns and hold 75.8 / -265.6 ns there.

## What it shows
- At 0.3 V the rise is faster and the fall faster than every kit column's.
- Leakage at 0.3 V is 0.40 of sg13g2_sdfbbp_1's and 0.49 of sg13g2_sdfrbpq_1's: 32 devices against 48 and 42, no Q_N stage, no keepers fighting; its scan mux is two transmission gates and an inverter.
- The stacks drawn by the method carry more current than the unit device they should match
  (equivalent width +23% N, +15% P, see FIGURES.md): alpha is fitted on 1 um devices and current per um
  grows with width at 0.3 V.
- No Monte Carlo run failed; sigma/mean is 14% (rise) and 16% (fall); sg13g2_sdfbbp_1's 15% / 16% and sg13g2_sdfrbpq_1's 24% / 15%.
- The routed block skaff_shift16 (reports/block.md: a 16-bit scan shift register of
  skaff_sdfr_1, skaff_dfre_1, skaff_dfr_1 and skaff_dfrs_1 with kit glue) meets setup and hold at
  the three 1.2 V corners, is clean in the kit's DRC and LVS, and after extraction shifts the spec's
  pattern ([block.shift_0v3]) through its scan chain at 0.3 V, with one flop of each cell under a
  VDD stripe and one under a VSS stripe.

## Beside its nominal sizing
The same cell sized by the nominal profile's method, drawn and extracted, beside this one
on one bench, as reports/sizing.md measures it (`skaff report --speedup`, which writes this section
too): a percentage is the sensor-0v3 cell's figure over the nominal cell's, less 1.

| figure | nominal | sensor-0v3 | sensor-0v3 over nominal |
|---|---|---|---|
| area | 123.4 um2 (34 sites) | 72.6 um2 (20 sites) | -41% |
| clk-to-Q rise / fall / worst edge, 0.3 V, ns | 854 / 553 / 854 | 680 / 560 / 680 | -20 / +1 / -20 |
| setup on D rise / fall, 0.3 V | 422.7 / 984.8 ns | 450.3 / 926.9 ns | +27.6 / -57.9 ns (difference) |
| hold on D rise / fall, 0.3 V | 159.9 / -167.2 ns | 75.8 / -265.6 ns | -84.1 / -98.5 ns (difference) |
| energy per clock, Q held / Q toggling, 0.3 V, fJ | 2.63 / 4.96 | 1.89 / 3.52 | -28 / -29 |
| leakage (mean of held states), 0.3 V, pW | 30.5 | 18.3 | -40 |
| clk-to-Q rise / fall / worst edge, 1.2 V, ps | 326 / 307 / 326 | 322 / 287 / 322 | -1 / -6 / -1 |
| setup on D rise / fall, 1.2 V | 183.1 / 299.5 ps | 211.6 / 373.6 ps | +28.5 / +74.1 ps (difference) |
| hold on D rise / fall, 1.2 V | 68.5 / -175.6 ps | 59.1 / -245.1 ps | -9.4 / -69.5 ps (difference) |
| energy per clock, Q held / Q toggling, 1.2 V, fJ | 38.0 / 74.9 | 27.7 / 54.3 | -27 / -28 |
| leakage (mean of held states), 1.2 V, pW | 447 | 299 | -33 |
| Monte Carlo 0.3 V (200 runs): failed captures / lost states / failed resets | 0 / 0 / 0 | 0 / 0 / 0 | |
| Monte Carlo 0.3 V (200 runs): clk-to-Q rise, mean +- sigma | 835.6 +- 114.5 ns | 657.7 +- 89.2 ns | -21% |
| Monte Carlo 0.3 V (200 runs): clk-to-Q fall, mean +- sigma | 515.1 +- 89.3 ns | 529.7 +- 85.3 ns | +3% |
<!-- provenance cdl=e5a697a2f49c13ba code=a43041b58ad67972 lef=ca9b61e5be66a250 models=e20c7967af644daf netlist=c89ca95ccbb3db54 settings=d524b816ab3590af simulator=4ba45d2dac783167 spec=bb5fd313a1ba01bb views=137615a88e6308cc figures=e5a5cd8674832e9e -->
