# The sizing method's speedup: sensor-0v3 against nominal sizing, after extraction

Written by `skaff report --speedup dfr_1 dfre_1 dfrs_1 sdfr_1 --write`. CI checks it by its provenance line
(tests/provenance.rs); `make release-check` runs it anew and fails when a figure here is more
than 1% from the fresh run (spec [gates] liberty_rel; twice that for a percentage), a count
differs, or any other word.

Each cell is sized by both profiles' methods (nominal: strong-inversion; sensor-0v3: subthreshold), drawn from its
layout source and extracted by Magic (parasitic C); both sit in one deck of the report's
benches (skaff::report::bench, the benches of reports/<cell>.md), each on its own supply, Q
loaded with 5 fF, at tt 25 C. Setup and hold: the characterizer's own searches (the Liberty's
definitions: clk-to-Q pushed out by 10%, 1 fF on Q), cold, on each supply's corner at the
constraint point (1, 1) of its axes. Monte Carlo: the bench of `skaff mc` at spec [mc]
(0.3 V, mos_tt_mismatch, seed 7, 200 runs a cell and profile). A percentage is the sensor-0v3 cell's figure
over the nominal cell's, less 1: negative where the method's is shorter or smaller.

## Summary: the worst clk-to-Q edge

| cell | nominal, 0.3 V | sensor-0v3, 0.3 V | sensor-0v3 over nominal, 0.3 V | nominal, 1.2 V | sensor-0v3, 1.2 V | sensor-0v3 over nominal, 1.2 V | area nominal / sensor-0v3 |
|---|---|---|---|---|---|---|---|
| skaff_dfr_1 | 844 ns | 681 ns | -19.3% | 321 ps | 321 ps | -0.2% | 112.5 / 61.7 um2 |
| skaff_dfre_1 | 853 ns | 678 ns | -20.5% | 326 ps | 322 ps | -1.2% | 123.4 / 72.6 um2 |
| skaff_dfrs_1 | 853 ns | 679 ns | -20.4% | 323 ps | 320 ps | -0.9% | 170.6 / 76.2 um2 |
| skaff_sdfr_1 | 854 ns | 680 ns | -20.5% | 326 ps | 322 ps | -1.2% | 123.4 / 72.6 um2 |

As context: Keane et al. ("Stack Sizing for Optimal Current Drivability in Subthreshold
Circuits", Section IV, Table III) report critical paths 4.4-33.1% faster at 0.3 V with their
subthreshold stack sizing than with strong-inversion sizing, on logic chains dominated by
stacks; a flip-flop's clock-to-output path here holds inverters, transmission gates and one
2-stack gate a latch.

## skaff_dfr_1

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

## skaff_dfre_1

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

## skaff_dfrs_1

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

## skaff_sdfr_1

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

<!-- provenance cdl=724a3068568f84e4 code=d3e2116a812d6b18 lef=932ee8378a1c7da1 models=e20c7967af644daf netlist=28afd8f52369a1d7 settings=875d28dedfd435c4 simulator=4ba45d2dac783167 spec=5a01f7a5a7c9ac6c views=de59f6bd14939428 figures=8e6580cdbed993cc -->
