# skaff_dfre_1 (sensor-0v3) beside the kit's sg13g2_dfrbp_1 and sg13g2_mux2_1+sg13g2_dfrbpq_1

Written by `skaff report dfre_1 --write`. CI checks it by its provenance line (tests/provenance.rs:
its inputs and figures unchanged); `make release-check` runs it anew and fails when a figure here
is more than 1% from the fresh run (spec [gates] liberty_rel; twice that for a ratio), a count
differs, or any other word. Every column is extracted by Magic (parasitic C) and run on the same benches,
tt, 25 C, Q loaded with 5 fF:
- sg13g2_dfrbp_1, the cell's named peer (spec kit_peer);
- sg13g2_mux2_1+sg13g2_dfrbpq_1, its like-for-like equivalent: what a synthesis tool builds from kit cells for
  next_state (DE&D)|(!DE&IQ): sg13g2_mux2_1 (A0 on Q, A1 on D, S on DE, X on mux_x) and sg13g2_dfrbpq_1 (D on mux_x),
  each extracted, wired as one cell and measured as one, so that setup on D and DE counts the path
  through sg13g2_mux2_1; its area is the sum of its cells'.

| figure | skaff_dfre_1 | sg13g2_dfrbp_1 | sg13g2_mux2_1+sg13g2_dfrbpq_1 | ratio to sg13g2_dfrbp_1 | ratio to sg13g2_mux2_1+sg13g2_dfrbpq_1 |
|---|---|---|---|---|---|
| area | 9.60 x 7.56 = 72.6 um2 (20 sites, double height) | 13.92 x 3.78 = 52.6 um2 (also has Q_N) | (4.80 + 12.96) x 3.78 = 67.1 um2 | 1.38 | 1.08 |
| clk-to-Q rise / fall, 0.3 V | 677.7 / 558.0 ns | 560.6 / 794.6 ns | 512.1 / 705.3 ns | 1.21 / 0.70 | 1.32 / 0.79 |
| clk-to-Q rise / fall, 1.2 V | 321.7 / 286.0 ps | 327.6 / 317.9 ps | 296.8 / 303.8 ps | 0.98 / 0.90 | 1.08 / 0.94 |
| setup on D rise / fall, 0.3 V | 473.3 / 899.0 ns | 1005.3 / 312.8 ns | 1392.5 / 587.2 ns | 0.47 / 2.87 | 0.34 / 1.53 |
| setup on DE rise / fall, 0.3 V | 946.7 / 450.1 ns | - | 745.5 / 1015.4 ns | - | 1.27 / 0.44 |
| leakage, 0.3 V (mean of held states) | 19.3 pW | 33.5 pW | 43.5 pW | 0.58 | 0.44 |
| leakage, 1.2 V | 297 pW | 491 pW | 631 pW | 0.60 | 0.47 |
| energy per clock, 0.3 V, Q held / Q toggling | 1.90 / 3.62 fJ | 1.89 / 4.48 fJ | 1.99 / 5.21 fJ | 1.01 / 0.81 | 0.95 / 0.70 |
| energy per clock, 1.2 V, Q held / Q toggling | 27.7 / 55.7 fJ | 26.9 / 68.3 fJ | 26.9 / 79.1 fJ | 1.03 / 0.81 | 1.03 / 0.70 |
| Monte Carlo 0.3 V (mos_tt_mismatch, seed 7): clk-to-Q rise | 660.8 +- 76.8 ns (200 runs) | 537.1 +- 69.8 ns (30 runs) | 516.5 +- 91.1 ns (30 runs) | | |
| Monte Carlo 0.3 V: clk-to-Q fall | 532.2 +- 83.5 ns | 806.1 +- 119.4 ns | 760.1 +- 116.4 ns | | |
| Monte Carlo 0.3 V: setup on D rise / fall (Liberty bench) | 499.5 +- 145.4 / 1031.1 +- 285.4 ns (50 runs) | | | | |
| Monte Carlo 0.3 V: hold on D rise / fall (Liberty bench) | 75.8 +- 38.8 / -275.9 +- 98.2 ns | | | | |
| Monte Carlo 0.3 V: failing runs (failed captures, lost states, failed resets) | 0 of 200 | 0 of 30 | 0 of 30 | gate: 0 | |
| function, ss 0.27 V -40 C (T = 2 ms) | pass, 319 / 283 us | pass, 263 / 401 us | pass, 239 / 350 us | | |

Delay, energy and leakage: benches written from each column's function statement, every column in
one deck on its own supply (skaff::report::bench; tests/cases/report/ holds the hand-written decks
they reproduce for skaff_dfr_1 and sg13g2_dfrbp_1). Q held: two clocks with the inputs still at a
setting that keeps Q at 0; Q toggling: two clocks that capture 1 and then 0.
Setup: the offset of the input's 50% before the clock's 50% at which clk-to-Q grows by 10% over the
input settled long before, Q ending on the new value, as the Liberty defines it: 0.3 V, clock and
input slew 50 ns (the constraint axis' (1,1) point), 5 fF on Q, 12 bisection steps.
Where the new value keeps Q (DE falling), Q must instead stay within 10% of VDD of its level.
Monte Carlo: the bench of `skaff mc` (`skaff mc dfre_1 --runs 200 --seed 7`; each kit column with
`--peer <column> --runs 30`); CI's Monte Carlo gate runs the same draws on a stimulus of
the events its verdict needs (tests/mc.rs). Function: the extracted-function bench at the spec's
slow corner.
Setup and hold spread: the characterizer's own searches (its bench, 1 fF on Q, clk-to-Q of each
draw pushed out by 10%), at tt_0p30V_25C's constraint point (1,1), on the seeds of the first 50
runs; the committed Liberty has setup 467.2 / 917.4 ns and hold 67.7 / -255.6 ns there.

## What it shows
- At 0.3 V the rise is slower and the fall faster than every kit column's:
  Q rises when the slave node n3 falls, which waits for clkp (two inverters) to open the NMOS of
  the slave gate, since a PMOS passes a low poorly in subthreshold; Q falls through the PMOS, opened
  by clkn after one inverter. The slave gate, the clock inverters and the output are drawn at twice
  the unit width for the rise; in the schematic it is a wider first clock inverter, which drives
  clkn into five gates, that shortens the rise.
- Leakage at 0.3 V is 0.58 of sg13g2_dfrbp_1's and 0.44 of sg13g2_mux2_1+sg13g2_dfrbpq_1's: 32 devices against 34 and 44, no Q_N stage, no keepers fighting; its mux is two transmission gates and an inverter.
- The stacks drawn by the method carry more current than the unit device they should match
  (equivalent width +23% N, +15% P, see FIGURES.md): alpha is fitted on 1 um devices and current per um
  grows with width at 0.3 V.
- No Monte Carlo run failed; sigma/mean is 12% (rise) and 16% (fall); sg13g2_dfrbp_1's 13% / 15% and sg13g2_mux2_1+sg13g2_dfrbpq_1's 18% / 15%.
- DE = 0 holds Q by reloading the master from n4, equal to Q, through the mux's second
  transmission gate: no keeper, no extra inverter, and Q is not loaded. D and DE reach the master
  through the mux's unit gates in series with TG1: that is where its setup on D falling and on
  DE rising goes (see FIGURES.md).
- Grid-safe: no Metal2 or above within the power grid's band around any rail (template
  [grid_band]); n4, clkp, clkn, n2 and RESET_B cross from row to row in GatPoly under the VDD
  rail. An array with the platform's via stack at each of the 20 site offsets is clean in the
  kit's DRC and LVS.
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
| clk-to-Q rise / fall / worst edge, 0.3 V, ns | 853 / 553 / 853 | 678 / 558 / 678 | -21 / +1 / -21 |
| setup on D rise / fall, 0.3 V | 446.3 / 981.0 ns | 467.2 / 917.4 ns | +20.9 / -63.5 ns (difference) |
| hold on D rise / fall, 0.3 V | 139.4 / -160.3 ns | 67.7 / -255.6 ns | -71.7 / -95.3 ns (difference) |
| energy per clock, Q held / Q toggling, 0.3 V, fJ | 2.66 / 5.10 | 1.90 / 3.62 | -29 / -29 |
| leakage (mean of held states), 0.3 V, pW | 33.6 | 19.3 | -43 |
| clk-to-Q rise / fall / worst edge, 1.2 V, ps | 326 / 306 / 326 | 322 / 286 / 322 | -1 / -7 / -1 |
| setup on D rise / fall, 1.2 V | 185.9 / 299.5 ps | 215.1 / 372.6 ps | +29.2 / +73.2 ps (difference) |
| hold on D rise / fall, 1.2 V | 63.8 / -175.6 ps | 52.8 / -243.2 ps | -11.0 / -67.6 ps (difference) |
| energy per clock, Q held / Q toggling, 1.2 V, fJ | 37.9 / 76.5 | 27.7 / 55.7 | -27 / -27 |
| leakage (mean of held states), 1.2 V, pW | 457 | 297 | -35 |
| Monte Carlo 0.3 V (200 runs): failed captures / lost states / failed resets | 0 / 0 / 0 | 0 / 0 / 0 | |
| Monte Carlo 0.3 V (200 runs): clk-to-Q rise, mean +- sigma | 841.9 +- 120.7 ns | 660.8 +- 76.8 ns | -22% |
| Monte Carlo 0.3 V (200 runs): clk-to-Q fall, mean +- sigma | 519.3 +- 95.1 ns | 532.2 +- 83.5 ns | +2% |
<!-- provenance cdl=bb3c88218b0e95fa code=a864d8be74e212ba lef=dc587471bdb36ad9 models=e20c7967af644daf netlist=906511a81cc69fb9 settings=d524b816ab3590af simulator=4ba45d2dac783167 spec=4704dad590d420db views=32995182be6b185c figures=fa3a52d8732f829d -->
