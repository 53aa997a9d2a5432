# skaff_dfrs_1 (sensor-0v3) beside the kit's sg13g2_sdfbbp_1

Written by `skaff report dfrs_1 --write`. CI checks it by its provenance line (tests/provenance.rs:
its inputs and figures unchanged); `make release-check` runs it anew and fails when a figure here
is more than 1% from the fresh run (spec [gates] liberty_rel; twice that for a ratio), a count
differs, or any other word. Every column is extracted by Magic (parasitic C) and run on the same benches,
tt, 25 C, Q loaded with 5 fF:
- sg13g2_sdfbbp_1, the cell's named peer (spec kit_peer) and also its like-for-like equivalent: what a
  synthesis tool takes from the kit for next_state D (also has Q_N),
  SCD tied low and SCE tied low. The same kit circuit is both, so it is one column, not two.

| figure | skaff_dfrs_1 | sg13g2_sdfbbp_1 | ratio to sg13g2_sdfbbp_1 |
|---|---|---|---|
| area | 10.08 x 7.56 = 76.2 um2 (21 sites, double height) | 16.80 x 3.78 = 63.5 um2 (also has Q_N) | 1.20 |
| clk-to-Q rise / fall, 0.3 V | 679.2 / 495.4 ns | 1085.8 / 1004.3 ns | 0.63 / 0.49 |
| clk-to-Q rise / fall, 1.2 V | 319.9 / 278.5 ps | 480.1 / 421.3 ps | 0.67 / 0.66 |
| SET_B to Q rise, 0.3 V | 1075.4 ns | 282.4 ns | 3.81 |
| SET_B to Q rise, 1.2 V | 371.1 ps | 148.9 ps | 2.49 |
| setup on D rise / fall, 0.3 V | 184.3 / 396.9 ns | 873.3 / 508.9 ns | 0.21 / 0.78 |
| leakage, 0.3 V (mean of held states) | 24.6 pW | 45.4 pW | 0.54 |
| leakage, 1.2 V | 403 pW | 689 pW | 0.58 |
| energy per clock, 0.3 V, Q held / Q toggling | 1.91 / 3.78 fJ | 2.18 / 4.81 fJ | 0.88 / 0.79 |
| energy per clock, 1.2 V, Q held / Q toggling | 27.5 / 57.2 fJ | 28.7 / 72.6 fJ | 0.96 / 0.79 |
| Monte Carlo 0.3 V (mos_tt_mismatch, seed 7): clk-to-Q rise | 663.8 +- 79.3 ns (200 runs) | 1131.2 +- 164.1 ns (30 runs) | |
| Monte Carlo 0.3 V: clk-to-Q fall | 470.4 +- 73.6 ns | 1018.9 +- 167.0 ns | |
| Monte Carlo 0.3 V: setup on D rise / fall (Liberty bench) | 190.3 +- 108.5 / 435.1 +- 196.8 ns (50 runs) | | |
| Monte Carlo 0.3 V: hold on D rise / fall (Liberty bench) | 156.0 +- 39.8 / -54.8 +- 39.0 ns | | |
| Monte Carlo 0.3 V: failing runs (failed captures, lost states, failed resets) | 0 of 200 | 0 of 30 | gate: 0 |
| function, ss 0.27 V -40 C (T = 2 ms) | pass, 320 / 230 us | pass, 565 / 502 us | |

Delay, energy and leakage: benches written from each column's function statement, every column in
one deck on its own supply (skaff::report::bench; tests/cases/report/ holds the hand-written decks
they reproduce for skaff_dfr_1 and sg13g2_dfrbp_1). Q held: two clocks with the inputs still at a
setting that keeps Q at 0; Q toggling: two clocks that capture 1 and then 0.
SET_B to Q rise: after those clocks, with the clock still and RESET_B released, SET_B is asserted; from
SET_B's 50% to Q's. Clock-to-Q, setup and energy are measured with SET_B released.
Setup: the offset of the input's 50% before the clock's 50% at which clk-to-Q grows by 10% over the
input settled long before, Q ending on the new value, as the Liberty defines it: 0.3 V, clock and
input slew 50 ns (the constraint axis' (1,1) point), 5 fF on Q, 12 bisection steps.
Monte Carlo: the bench of `skaff mc` (`skaff mc dfrs_1 --runs 200 --seed 7`; each kit column with
`--peer <column> --runs 30`); CI's Monte Carlo gate runs the same draws on a stimulus of
the events its verdict needs (tests/mc.rs). Function: the extracted-function bench at the spec's
slow corner.
Setup and hold spread: the characterizer's own searches (its bench, 1 fF on Q, clk-to-Q of each
draw pushed out by 10%), at tt_0p30V_25C's constraint point (1,1), on the seeds of the first 50
runs; the committed Liberty has setup 185.2 / 401.2 ns and hold 144.2 / -47.5 ns there.

## What it shows
- At 0.3 V the rise is faster and the fall faster than every kit column's.
- Leakage at 0.3 V is 0.54 of sg13g2_sdfbbp_1's: 34 devices against 48, no Q_N stage, no keepers fighting; set and reset each act through one static gate a latch.
- The stacks drawn by the method carry more current than the unit device they should match
  (equivalent width +23% N, +15% P, see FIGURES.md): alpha is fitted on 1 um devices and current per um
  grows with width at 0.3 V.
- No Monte Carlo run failed; sigma/mean is 12% (rise) and 16% (fall); sg13g2_sdfbbp_1's 15% / 16%.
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
| area | 170.6 um2 (47 sites) | 76.2 um2 (21 sites) | -55% |
| clk-to-Q rise / fall / worst edge, 0.3 V, ns | 853 / 529 / 853 | 679 / 495 / 679 | -20 / -6 / -20 |
| setup on D rise / fall, 0.3 V | 504.4 / 513.4 ns | 185.2 / 401.2 ns | -319.2 / -112.2 ns (difference) |
| hold on D rise / fall, 0.3 V | 184.7 / -18.0 ns | 144.2 / -47.5 ns | -40.5 / -29.5 ns (difference) |
| energy per clock, Q held / Q toggling, 0.3 V, fJ | 2.63 / 5.71 | 1.91 / 3.78 | -27 / -34 |
| leakage (mean of held states), 0.3 V, pW | 42.9 | 24.6 | -43 |
| clk-to-Q rise / fall / worst edge, 1.2 V, ps | 323 / 295 / 323 | 320 / 279 / 320 | -1 / -5 / -1 |
| setup on D rise / fall, 1.2 V | 147.6 / 259.6 ps | 116.2 / 289.4 ps | -31.4 / +29.9 ps (difference) |
| hold on D rise / fall, 1.2 V | 82.9 / -89.7 ps | 61.6 / -158.6 ps | -21.3 / -68.8 ps (difference) |
| energy per clock, Q held / Q toggling, 1.2 V, fJ | 37.0 / 85.0 | 27.5 / 57.2 | -26 / -33 |
| leakage (mean of held states), 1.2 V, pW | 648 | 403 | -38 |
| Monte Carlo 0.3 V (200 runs): failed captures / lost states / failed resets | 0 / 0 / 0 | 0 / 0 / 0 | |
| Monte Carlo 0.3 V (200 runs): clk-to-Q rise, mean +- sigma | 815.8 +- 113.8 ns | 663.8 +- 79.3 ns | -19% |
| Monte Carlo 0.3 V (200 runs): clk-to-Q fall, mean +- sigma | 506.5 +- 94.0 ns | 470.4 +- 73.6 ns | -7% |
<!-- provenance cdl=3474c7a3edc779a4 code=a607886e4baaf1e4 lef=f458e218f48fcc13 models=e20c7967af644daf netlist=4ae418859faf1239 settings=d524b816ab3590af simulator=4ba45d2dac783167 spec=50ec4fa3eb2890c9 views=373c24eec415ca36 figures=fc9f219c523bd5df -->
