# skaff_dfr_1 (sensor-0v3) beside the kit's sg13g2_dfrbp_1 and sg13g2_dfrbpq_1

Written by `skaff report dfr_1 --write`. CI checks it by its provenance line (tests/provenance.rs:
its inputs and figures unchanged); `make release-check` runs it anew and fails when a figure here
is more than 1% from the fresh run (spec [gates] liberty_rel; twice that for a ratio), a count
differs, or any other word. Every column is extracted by Magic (parasitic C) and run on the same benches,
tt, 25 C, Q loaded with 5 fF:
- sg13g2_dfrbp_1, the cell's named peer (spec kit_peer);
- sg13g2_dfrbpq_1, its like-for-like equivalent: what a synthesis tool takes from the kit for next_state
  D (Q only, as the cell).

| figure | skaff_dfr_1 | sg13g2_dfrbp_1 | sg13g2_dfrbpq_1 | ratio to sg13g2_dfrbp_1 | ratio to sg13g2_dfrbpq_1 |
|---|---|---|---|---|---|
| area | 8.16 x 7.56 = 61.7 um2 (17 sites, double height) | 13.92 x 3.78 = 52.6 um2 (also has Q_N) | 12.96 x 3.78 = 49.0 um2 | 1.17 | 1.26 |
| clk-to-Q rise / fall, 0.3 V | 680.9 / 533.4 ns | 560.6 / 794.6 ns | 502.7 / 685.8 ns | 1.21 / 0.67 | 1.35 / 0.78 |
| clk-to-Q rise / fall, 1.2 V | 320.6 / 285.0 ps | 327.6 / 317.9 ps | 290.1 / 298.0 ps | 0.98 / 0.90 | 1.11 / 0.96 |
| setup on D rise / fall, 0.3 V | 146.7 / 497.5 ns | 1005.3 / 312.8 ns | 993.4 / 317.1 ns | 0.15 / 1.59 | 0.15 / 1.57 |
| leakage, 0.3 V (mean of held states) | 17.4 pW | 33.5 pW | 29.6 pW | 0.52 | 0.59 |
| leakage, 1.2 V | 281 pW | 491 pW | 431 pW | 0.57 | 0.65 |
| energy per clock, 0.3 V, Q held / Q toggling | 1.87 / 3.49 fJ | 1.89 / 4.48 fJ | 1.86 / 4.19 fJ | 0.99 / 0.78 | 1.00 / 0.83 |
| energy per clock, 1.2 V, Q held / Q toggling | 27.5 / 53.6 fJ | 26.9 / 68.3 fJ | 26.9 / 64.0 fJ | 1.02 / 0.78 | 1.02 / 0.84 |
| Monte Carlo 0.3 V (mos_tt_mismatch, seed 7): clk-to-Q rise | 669.0 +- 77.8 ns (200 runs) | 537.1 +- 69.8 ns (30 runs) | 485.8 +- 67.5 ns (30 runs) | | |
| Monte Carlo 0.3 V: clk-to-Q fall | 507.5 +- 78.9 ns | 806.1 +- 119.4 ns | 701.1 +- 107.8 ns | | |
| Monte Carlo 0.3 V: setup on D rise / fall (Liberty bench) | 159.7 +- 118.2 / 581.7 +- 168.9 ns (50 runs) | | | | |
| Monte Carlo 0.3 V: hold on D rise / fall (Liberty bench) | 171.8 +- 52.6 / -63.2 +- 36.4 ns | | | | |
| Monte Carlo 0.3 V: failing runs (failed captures, lost states, failed resets) | 0 of 200 | 0 of 30 | 0 of 30 | gate: 0 | |
| function, ss 0.27 V -40 C (T = 2 ms) | pass, 320 / 262 us | pass, 263 / 401 us | pass, 234 / 341 us | | |

Delay, energy and leakage: benches written from each column's function statement, every column in
one deck on its own supply (skaff::report::bench; tests/cases/report/ holds the hand-written decks
they reproduce for skaff_dfr_1 and sg13g2_dfrbp_1). Q held: two clocks with the inputs still at a
setting that keeps Q at 0; Q toggling: two clocks that capture 1 and then 0.
Setup: the offset of the input's 50% before the clock's 50% at which clk-to-Q grows by 10% over the
input settled long before, Q ending on the new value, as the Liberty defines it: 0.3 V, clock and
input slew 50 ns (the constraint axis' (1,1) point), 5 fF on Q, 12 bisection steps.
Monte Carlo: the bench of `skaff mc` (`skaff mc dfr_1 --runs 200 --seed 7`; each kit column with
`--peer <column> --runs 30`); CI's Monte Carlo gate runs the same draws on a stimulus of
the events its verdict needs (tests/mc.rs). Function: the extracted-function bench at the spec's
slow corner.
Setup and hold spread: the characterizer's own searches (its bench, 1 fF on Q, clk-to-Q of each
draw pushed out by 10%), at tt_0p30V_25C's constraint point (1,1), on the seeds of the first 50
runs; the committed Liberty has setup 146.9 / 510.3 ns and hold 161.6 / -55.8 ns there.

## What it shows
- At 0.3 V the rise is slower and the fall faster than every kit column's:
  Q rises when the slave node n3 falls, which waits for clkp (two inverters) to open the NMOS of
  the slave gate, since a PMOS passes a low poorly in subthreshold; Q falls through the PMOS, opened
  by clkn after one inverter. The slave gate, the clock inverters and the output are drawn at twice
  the unit width for the rise; in the schematic it is a wider first clock inverter, which drives
  clkn into five gates, that shortens the rise.
- Leakage at 0.3 V is 0.52 of sg13g2_dfrbp_1's and 0.59 of sg13g2_dfrbpq_1's: 26 devices against 34 and 32, no Q_N stage, no keepers fighting.
- The stacks drawn by the method carry more current than the unit device they should match
  (equivalent width +23% N, +15% P, see FIGURES.md): alpha is fitted on 1 um devices and current per um
  grows with width at 0.3 V.
- No Monte Carlo run failed; sigma/mean is 12% (rise) and 16% (fall); sg13g2_dfrbp_1's 13% / 15% and sg13g2_dfrbpq_1's 14% / 15%.
- Grid-safe: no Metal2 or above within the power grid's band around any rail (template
  [grid_band]); clkp, clkn, n2 and RESET_B cross from row to row in GatPoly under the VDD rail.
  An array with the platform's via stack at each of the 17 site offsets is clean in the kit's
  DRC and LVS.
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
| area | 112.5 um2 (31 sites) | 61.7 um2 (17 sites) | -45% |
| clk-to-Q rise / fall / worst edge, 0.3 V, ns | 844 / 535 / 844 | 681 / 533 / 681 | -19 / -0 / -19 |
| setup on D rise / fall, 0.3 V | 292.3 / 440.2 ns | 146.9 / 510.3 ns | -145.4 / +70.1 ns (difference) |
| hold on D rise / fall, 0.3 V | 201.8 / -17.8 ns | 161.6 / -55.8 ns | -40.3 / -38.0 ns (difference) |
| energy per clock, Q held / Q toggling, 0.3 V, fJ | 2.54 / 4.85 | 1.87 / 3.49 | -26 / -28 |
| leakage (mean of held states), 0.3 V, pW | 29.6 | 17.4 | -41 |
| clk-to-Q rise / fall / worst edge, 1.2 V, ps | 321 / 302 / 321 | 321 / 285 / 321 | -0 / -6 / -0 |
| setup on D rise / fall, 1.2 V | 94.3 / 231.1 ps | 99.5 / 312.7 ps | +5.1 / +81.5 ps (difference) |
| hold on D rise / fall, 1.2 V | 141.1 / -93.4 ps | 112.8 / -169.0 ps | -28.3 / -75.6 ps (difference) |
| energy per clock, Q held / Q toggling, 1.2 V, fJ | 36.6 / 73.1 | 27.5 / 53.6 | -25 / -27 |
| leakage (mean of held states), 1.2 V, pW | 420 | 281 | -33 |
| Monte Carlo 0.3 V (200 runs): failed captures / lost states / failed resets | 0 / 0 / 0 | 0 / 0 / 0 | |
| Monte Carlo 0.3 V (200 runs): clk-to-Q rise, mean +- sigma | 830.2 +- 127.2 ns | 669.0 +- 77.8 ns | -19% |
| Monte Carlo 0.3 V (200 runs): clk-to-Q fall, mean +- sigma | 502.6 +- 95.1 ns | 507.5 +- 78.9 ns | +1% |
<!-- provenance cdl=dc04729eebbe8b9d code=11729ee854f476b0 lef=6e89b8a48c36597b models=e20c7967af644daf netlist=274a30dbadb53e67 settings=d524b816ab3590af simulator=4ba45d2dac783167 spec=204889742d64ba7c views=4b290cebeff89b57 figures=1a4e591e0c9f8d15 -->
