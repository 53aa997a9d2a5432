# Figures not yet met

One row a figure of the spec or the issue that the library does not meet yet, with what is
short. No release is cut while this table holds a row. The rows are printed by
`skaff report <cell> --not-met`; tests/report.rs compares them with a fresh run in CI.

| figure | where | target | measured | what is short |
|---|---|---|---|---|
| stack equivalent width of skaff_dfr_1 at sensor-0v3 (the method sizes each stack to carry the unit device's current) | `skaff size dfr_1 --profile sensor-0v3` | N 2-stacks 0.380 um, P 2-stack 0.301 um (the unit widths) | N 0.470 um (+23%), P 0.345 um (+15%), ngspice | alpha is fitted on 1 um devices while the drawn NMOS are 0.380-1.055 um, and current per um grows with width at 0.3 V (0.78 at 0.3 um, 1.27 at 2 um): the paper's factor oversizes narrow stacks. Fitting alpha at the drawn widths would close it. |
| clk-to-Q rise of skaff_dfr_1 at 0.3 V tt, beside the kit's sg13g2_dfrbp_1 and sg13g2_dfrbpq_1 on the same bench (extracted, 5 fF) | `skaff report dfr_1` | no slower than the kit's: sg13g2_dfrbp_1 560.6 ns, sg13g2_dfrbpq_1 502.7 ns | 680.9 ns (+21% over sg13g2_dfrbp_1, +35% over sg13g2_dfrbpq_1) | Q rises when the slave node falls, which waits for clkp behind two inverters; the first, CK0, drives clkn into CK1, TG1, TG2, TG3 and FB0. A wider CK0 would close it at some area and clock power (in the schematic a wider clkp driver or slave gate only loads clkn more and slows the rise). |
| clk-to-Q rise of skaff_dfr_1 at 1.2 V tt, beside the kit's sg13g2_dfrbpq_1 on the same bench (extracted, 5 fF) | `skaff report dfr_1` | no slower than the kit's: sg13g2_dfrbpq_1 290.1 ps | 320.6 ps (+11% over sg13g2_dfrbpq_1) | Q rises when the slave node falls, which waits for clkp behind two inverters; the first, CK0, drives clkn into CK1, TG1, TG2, TG3 and FB0. A wider CK0 would close it at some area and clock power (in the schematic a wider clkp driver or slave gate only loads clkn more and slows the rise). |
| setup on D fall of skaff_dfr_1 at 0.3 V tt, beside the kit's sg13g2_dfrbp_1 and sg13g2_dfrbpq_1 on the same bench (extracted, 5 fF) | `skaff report dfr_1` | no longer than the kit's: sg13g2_dfrbp_1 312.8 ns, sg13g2_dfrbpq_1 317.1 ns | 497.5 ns (+59% over sg13g2_dfrbp_1, +57% over sg13g2_dfrbpq_1) | A falling D must pull n1 low through TG1's NMOS, which clkn closes one inverter after CLK rises, and raise n2 through the master NAND's unit PMOS; a rising D is still written through TG1's PMOS until clkp closes it. A wider TG1 NMOS or NAND PMOS would close it at some area and D capacitance (each shortens it in the schematic). |
| stack equivalent width of skaff_dfre_1 at sensor-0v3 (the method sizes each stack to carry the unit device's current) | `skaff size dfre_1 --profile sensor-0v3` | N 2-stacks 0.380 um, P 2-stack 0.301 um (the unit widths) | N 0.470 um (+23%), P 0.345 um (+15%), ngspice | alpha is fitted on 1 um devices while the drawn NMOS are 0.380-1.055 um, and current per um grows with width at 0.3 V (0.78 at 0.3 um, 1.27 at 2 um): the paper's factor oversizes narrow stacks. Fitting alpha at the drawn widths would close it. |
| clk-to-Q rise of skaff_dfre_1 at 0.3 V tt, beside the kit's sg13g2_dfrbp_1 and sg13g2_mux2_1+sg13g2_dfrbpq_1 on the same bench (extracted, 5 fF) | `skaff report dfre_1` | no slower than the kit's: sg13g2_dfrbp_1 560.6 ns, sg13g2_mux2_1+sg13g2_dfrbpq_1 512.1 ns | 677.7 ns (+21% over sg13g2_dfrbp_1, +32% over sg13g2_mux2_1+sg13g2_dfrbpq_1) | Q rises when the slave node falls, which waits for clkp behind two inverters; the first, CK0, drives clkn into CK1, TG1, TG2, TG3 and FB0. A wider CK0 would close it at some area and clock power (in the schematic a wider clkp driver or slave gate only loads clkn more and slows the rise). |
| clk-to-Q rise of skaff_dfre_1 at 1.2 V tt, beside the kit's sg13g2_mux2_1+sg13g2_dfrbpq_1 on the same bench (extracted, 5 fF) | `skaff report dfre_1` | no slower than the kit's: sg13g2_mux2_1+sg13g2_dfrbpq_1 296.8 ps | 321.7 ps (+8% over sg13g2_mux2_1+sg13g2_dfrbpq_1) | Q rises when the slave node falls, which waits for clkp behind two inverters; the first, CK0, drives clkn into CK1, TG1, TG2, TG3 and FB0. A wider CK0 would close it at some area and clock power (in the schematic a wider clkp driver or slave gate only loads clkn more and slows the rise). |
| setup on D fall of skaff_dfre_1 at 0.3 V tt, beside the kit's sg13g2_dfrbp_1 and sg13g2_mux2_1+sg13g2_dfrbpq_1 on the same bench (extracted, 5 fF) | `skaff report dfre_1` | no longer than the kit's: sg13g2_dfrbp_1 312.8 ns, sg13g2_mux2_1+sg13g2_dfrbpq_1 587.2 ns | 899.0 ns (+187% over sg13g2_dfrbp_1, +53% over sg13g2_mux2_1+sg13g2_dfrbpq_1) | D reaches n1 through the mux's transmission gate in series with TG1, both of unit width, and a falling D must then raise n2 through the master NAND's unit PMOS before clkn closes TG1's NMOS; the kit's mux drives the flop from a buffered output. A wider mux gate would close it at some area (in the schematic it shortens it most, before TG1 and the NAND PMOS). |
| setup on DE rise of skaff_dfre_1 at 0.3 V tt, beside the kit's sg13g2_mux2_1+sg13g2_dfrbpq_1 on the same bench (extracted, 5 fF) | `skaff report dfre_1` | no longer than the kit's: sg13g2_mux2_1+sg13g2_dfrbpq_1 745.5 ns | 946.7 ns (+27% over sg13g2_mux2_1+sg13g2_dfrbpq_1) | DE rising opens the mux's NMOS at once, and D = 0 must then reach n1 through it and TG1, both of unit width, and raise n2 through the master NAND's unit PMOS before clkn closes TG1's NMOS. A wider mux gate would close it at some area (the enable inverter does not count: the low passes through the NMOS). |
| stack equivalent width of skaff_dfrs_1 at sensor-0v3 (the method sizes each stack to carry the unit device's current) | `skaff size dfrs_1 --profile sensor-0v3` | N 2-stacks 0.380 um, P 2-stacks 0.301 um (the unit widths) | N 0.470 um (+23%), P 0.345 um (+15%), ngspice | alpha is fitted on 1 um devices while the drawn NMOS are 0.380-1.055 um, and current per um grows with width at 0.3 V (0.78 at 0.3 um, 1.27 at 2 um): the paper's factor oversizes narrow stacks. Fitting alpha at the drawn widths would close it. |
| SET_B to Q rise of skaff_dfrs_1 at 0.3 V tt, beside the kit's sg13g2_sdfbbp_1 on the same bench (extracted, 5 fF) | `skaff report dfrs_1` | no slower than the kit's: sg13g2_sdfbbp_1 282.4 ns | 1075.4 ns (+281% over sg13g2_sdfbbp_1) | SET_B reaches Q through four stages: the unit set inverter drives sn into the gates of both latches' AOIs (each AOI's sn NMOS and the sn PMOS at the rail end of both its pull-up stacks), sn pulls n5 low through the slave AOI's unit NMOS, TG3 passes that low to n3, and the output inverter raises Q. The kit's sg13g2_sdfbbp_1 gates SET_B straight onto its slave node through a PMOS, one stage from Q. A wider set inverter, or SET_B on the slave directly, would shorten it (not yet tried on the schematic). |
| SET_B to Q rise of skaff_dfrs_1 at 1.2 V tt, beside the kit's sg13g2_sdfbbp_1 on the same bench (extracted, 5 fF) | `skaff report dfrs_1` | no slower than the kit's: sg13g2_sdfbbp_1 148.9 ps | 371.1 ps (+149% over sg13g2_sdfbbp_1) | SET_B reaches Q through four stages: the unit set inverter drives sn into the gates of both latches' AOIs (each AOI's sn NMOS and the sn PMOS at the rail end of both its pull-up stacks), sn pulls n5 low through the slave AOI's unit NMOS, TG3 passes that low to n3, and the output inverter raises Q. The kit's sg13g2_sdfbbp_1 gates SET_B straight onto its slave node through a PMOS, one stage from Q. A wider set inverter, or SET_B on the slave directly, would shorten it (not yet tried on the schematic). |
| stack equivalent width of skaff_sdfr_1 at sensor-0v3 (the method sizes each stack to carry the unit device's current) | `skaff size sdfr_1 --profile sensor-0v3` | N 2-stacks 0.380 um, P 2-stack 0.301 um (the unit widths) | N 0.470 um (+23%), P 0.345 um (+15%), ngspice | alpha is fitted on 1 um devices while the drawn NMOS are 0.380-1.055 um, and current per um grows with width at 0.3 V (0.78 at 0.3 um, 1.27 at 2 um): the paper's factor oversizes narrow stacks. Fitting alpha at the drawn widths would close it. |
| setup on D fall of skaff_sdfr_1 at 0.3 V tt, beside the kit's sg13g2_sdfbbp_1 and sg13g2_sdfrbpq_1 on the same bench (extracted, 5 fF) | `skaff report sdfr_1` | no longer than the kit's: sg13g2_sdfbbp_1 508.9 ns, sg13g2_sdfrbpq_1 566.3 ns | 907.1 ns (+78% over sg13g2_sdfbbp_1, +60% over sg13g2_sdfrbpq_1) | The falling input reaches n1 through the scan mux's unit transmission gate in series with TG1, and must then raise n2 through the master NAND's unit PMOS before clkn closes TG1's NMOS, as dfre_1's D through its enable mux. A wider mux gate would shorten it (on dfre_1's schematic it shortens it most; not yet tried on sdfr_1's). |
| setup on SI fall of skaff_sdfr_1 at 0.3 V tt, beside the kit's sg13g2_sdfbbp_1 and sg13g2_sdfrbpq_1 on the same bench (extracted, 5 fF) | `skaff report sdfr_1` | no longer than the kit's: sg13g2_sdfbbp_1 557.3 ns, sg13g2_sdfrbpq_1 577.0 ns | 895.2 ns (+61% over sg13g2_sdfbbp_1, +55% over sg13g2_sdfrbpq_1) | The falling input reaches n1 through the scan mux's unit transmission gate in series with TG1, and must then raise n2 through the master NAND's unit PMOS before clkn closes TG1's NMOS, as dfre_1's D through its enable mux. A wider mux gate would shorten it (on dfre_1's schematic it shortens it most; not yet tried on sdfr_1's). |
| setup on SE fall of skaff_sdfr_1 at 0.3 V tt, beside the kit's sg13g2_sdfbbp_1 and sg13g2_sdfrbpq_1 on the same bench (extracted, 5 fF) | `skaff report sdfr_1` | no longer than the kit's: sg13g2_sdfbbp_1 494.6 ns, sg13g2_sdfrbpq_1 555.6 ns | 1009.3 ns (+104% over sg13g2_sdfbbp_1, +82% over sg13g2_sdfrbpq_1) | SE opens one of the mux's gates at once but the other only after the scan-enable inverter has moved sen, and the newly selected input must then pass the mux's unit gate and TG1 before clkn closes TG1. A wider mux gate or scan-enable inverter would shorten it (not yet tried on the schematic). |

# Cost and CI time

One row a cost target of the spec or an open issue that is not met, measured on this machine
(8 cores, shared; `make test` prints each step's wall time, CPU seconds and what ngspice ran,
`skaff characterize` a corner's counts, the Liberty step the cost of every sample it ran).

CI on a fresh clone of 16805ce with an empty HOME, `taskset -c 0,1 bash .ci/run`, the other six
cores busy with other work: green in 46.0 minutes of tests (47 in all), 4,836 CPU-s. By step,
and how each grows (per cell-profile: eight today, four cells in sensor-0v3 and nominal):

| step | wall on 2 cores | CPU-s | grows with |
|---|---|---|---|
| build, unit tests, geom and gds | 1.3 min | 132 | fixed |
| spec, sizing, cli | 0.5 min | 29 | fixed |
| cell_signoff (kit DRC, abutment, grid array, LVS and its damaged copies, XOR, LEF) | 6.9 min | 517 | about 65 a cell-profile |
| fold_stress (12 cases and the folds drawn alone) | 1.5 min | 165 | about 35 a cell, 25 fixed |
| extract, function (tt and slow, cuts) | 2.8 min | 313 | about 38 a cell-profile |
| provenance | 0.4 min | 27 | about 3 a cell-profile |
| block (skaff_shift16: ORFS, STA, DRC, LVS, 0.3 V shift) | 6.2 min | 644 | fixed |
| liberty: regeneration records' fixed part simulated again | (in the step) | 917 | about 115 a cell-profile (12 samples: 27-150 each) |
| liberty: hand benches, OpenSTA, Icarus, plants | (in the step) | 1,794 | fixed, with the entry types |
| liberty, whole step | 22.7 min | 2,711 | |
| mc (the gate records' runs 0-9, plants, hand bench) | 1.5 min | 147 | about 20 a sensor-0v3 cell |
| report | 2.4 min | 151 | fixed |

Since 16805ce CI also simulates one fixed run of the convergence record again (about 20 CPU-s),
and (dccba6a) one LVS of a W and of an L plant in every cell and a grid array with two ports
swapped in every cell. CI of 469f362, run while `make release-check` loaded the other six
cores: green in 53.8 minutes of tests, 5,442 CPU-s (the block 10.1 minutes, the Liberty step
24.8: the load costs every step 10-60% more wall time).
The records that CI holds instead of simulating (the Monte Carlo gate's 200 runs a cell, the
whole regeneration samples at tt, the convergence samples) are run anew, every one, by `make
release-check`: the Monte Carlo records reproduced byte for byte in 3.6 minutes on 6 cores (960
CPU-s, 2026-12-19), the convergence record in 17.7 minutes on 3 cores (3,099 CPU-s); the last
whole `make release-check` that ran green is a86c3fb's (2026-12-18, 84.6 minutes on 6 cores,
23,094 CPU-s), before the nominal views, the speedup report and the records.

| figure | where | target | measured | what is short |
|---|---|---|---|---|
| a fresh 0.3 V corner (skaff_dfr_1, tt_0p30V_25C, every search from scratch) | `skaff characterize dfr_1 --corner tt_0p30V_25C --fresh` | at most 100 CPU-s (issue 8; 557 before it) | 457 CPU-s, 101 s wall on 8 workers (4.6x the target), byte for byte the committed file: 8 ngspice processes (1400 before issue 8), 47 circuits read, 942 transients (108 searches in 698 runs), 1.64 M Newton iterations, 718 k time points | Converging the figures (150 time points a delay, events of five delays, a step of a twentieth of the unloaded delay) doubled the time points a run, and PSP evaluation of the extracted netlist costs about 0.5 ms a point. What is left is the 49 delay points' 200 event runs and the searches' 698: fewer points need fewer runs a figure (every load of a slew in one transient, several instances a circuit), not a faster step. |
| a regeneration of a 0.3 V corner from the committed Liberty (skaff_dfr_1, tt_0p30V_25C) | `skaff characterize dfr_1 --corner tt_0p30V_25C` | at most 60 CPU-s | 255 CPU-s, 58 s wall on 8 workers (4.2x the target), byte for byte the committed file: 60 circuits read, 472 transients (108 searches in 228 runs), 725 k Newton iterations, 315 k time points; on one worker 232 CPU-s (skaff_dfre_1 419, skaff_dfrs_1 459, skaff_sdfr_1 563; a 1.2 V corner 1.5-1.9x its 0.3 V one) | Each search takes two runs (its committed bracket), and a pin capacitance one ramp, but the delay points and the leakage walk (one transient and one DC point with a flop in each state) have no bracket to check and run in full. |
| CI time on 2 cores (issue 25) | `taskset -c 0,1 bash .ci/run` on a fresh clone with an empty HOME | within 30 minutes on 2 cores | 46.0 minutes of tests (16805ce, above) | The Liberty step (22.7 minutes) and the block (6.2) and cell sign-off (6.9) are two thirds of it. The regeneration records' fixed part still costs 917 CPU-s: each sample reads its circuits, runs its probes, references, walk and pin moves whatever its points, and a smaller fixed part needs the characterizer to skip them (a change of its code, every view's provenance). The hand benches (1,794 CPU-s) run every entry type at both tt corners on every landing. |
| CI time of the core library (about 18 flops x 2 profiles, the block) | projected from the steps of CI on 2 cores of 16805ce (above) | within 45 minutes on 2 cores (issue 25) | per cell-profile about 221 CPU-s (sign-off 65, function 38, provenance 3, the regeneration record's fixed part 115), per sensor-0v3 cell 55 (fold stress 35, Monte Carlo 20), fixed about 3,700 (the hand benches with half again as many entry types, the block, the report, the build): for 36 cell-profiles about 12,600 CPU-s, some 120 minutes on 2 cores at the 1.75 cores CI keeps busy | The per-cell-profile part (8,000 CPU-s of it) is what grows: sign-off, the extracted function and the regeneration records' fixed part. What would close it: CI re-simulating only the cells whose inputs changed (the digests say which), one DRC and LVS run for the library, and a fixed part of the regeneration sample without the walk and references. |
| the setup and hold spread of a release cell (issue 9, item 6: 50 draws, setup and hold of D on both edges at tt_0p30V_25C's constraint point (1,1)) | `skaff mc dfr_1`; `make release-check` (tests/report.rs) | cheap enough to run for four cells in CI | skaff_dfr_1 416 CPU-s (245 s wall on 2 workers; 1023 search runs, 5.1 a search), skaff_dfre_1 619 CPU-s (353 s); the release check's report step of a86c3fb, which runs the four spreads with the reports, took 5,059 CPU-s in all | Each draw runs its own two references and four searches of about 0.45 CPU-s a run; a draw's figure lies some hundred grid steps from the nominal one (sigma 37-270 ns on a 1.2 ns grid). CI no longer runs them: it checks the committed spreads by the reports' provenance lines, and the release check measures them anew. |

# Not built yet

One row a cell, profile, corner, view, block feature, report or planted fault of the spec, the
brief or an open issue that does not exist in the repository yet; "issue" names the open issue
that builds it (none: no issue filed). `cargo test -p skaff --test spec` fails when a cell,
profile or corner of spec/skaff.toml is neither built nor listed here (by its name in the first
column; a corner row names each cell and profile that lacks its Liberty), or is listed but built.

| item | what is missing | issue |
|---|---|---|
| non_seq checks of dfrs_1 | the kit's sg13g2_sdfbbp_1 states non_seq_setup_rising / non_seq_hold_rising between SET_B and RESET_B (which release wins); skaff_dfrs_1's Liberty has no such group: the characterizer measures no check between two asynchronous inputs | 9 |
| scan attributes of sdfr_1 | skaff_sdfr_1's Liberty writes nextstate_type data for SI and SE where the kit writes scan_in and scan_enable, and has no test_cell group (a DFT tool cannot see it as a scan flop) | 9 |
| SET_B pin capacitance bench | the pin capacitance of skaff_dfrs_1's SET_B is judged only by the Liberty tests' generic checks and the convergence sample, not by a hand-written bench of its own (dfr_1's pins have one) | 9 |
| sdfr_1 beside sg13g2_sdfrbp_1 | spec [cells.sdfr_1] kit_peer names sg13g2_sdfrbp_1 after sg13g2_sdfbbp_1; reports/sdfr_1.md has the first and the like-for-like sg13g2_sdfrbpq_1, not sg13g2_sdfrbp_1 (the report takes the first kit_peer only) | 9 |
| dfr_2 | spec [cells.dfr_2], release 2: drive 2 of dfr_1 (D, CLK, RESET_B, Q), beside sg13g2_dfrbp_2; no circuit, layout or views yet | 27 |
| dfre_2 | spec [cells.dfre_2], release 2: drive 2 of dfre_1 (D, DE, CLK, RESET_B, Q), beside sg13g2_dfrbp_2; no circuit, layout or views yet | 27 |
| dfrs_2 | spec [cells.dfrs_2], release 2: drive 2 of dfrs_1 (D, CLK, SET_B, RESET_B, Q), beside sg13g2_sdfbbp_1; no circuit, layout or views yet | 27 |
| sdfr_2 | spec [cells.sdfr_2], release 2: drive 2 of sdfr_1 (D, SI, SE, CLK, RESET_B, Q), beside sg13g2_sdfrbp_2; no circuit, layout or views yet | 27 |
| dfrb_1 | spec [cells.dfrb_1], release 2: Q and Q_N outputs (D, CLK, RESET_B, Q, Q_N), beside sg13g2_dfrbp_1; no circuit, layout or views yet | 28 |
| dfrb_2 | spec [cells.dfrb_2], release 2: Q and Q_N outputs at drive 2, beside sg13g2_dfrbp_2; no circuit, layout or views yet | 28 |
| sdfrb_1 | spec [cells.sdfrb_1], release 2: scan with Q and Q_N (D, SI, SE, CLK, RESET_B, Q, Q_N), beside sg13g2_sdfrbp_1; no circuit, layout or views yet | 28 |
| dfrsb_1 | spec [cells.dfrsb_1], release 2: set and reset with Q and Q_N (D, CLK, SET_B, RESET_B, Q, Q_N), beside sg13g2_sdfbbp_1; no circuit, layout or views yet | 28 |
| dfnr_1 | spec [cells.dfnr_1], release 2: negative edge (D, CLK_N, RESET_B, Q); the kit has no negative-edge flop, its report starts from sg13g2_dfrbp_1; no circuit, layout or views yet | 29 |
| dfnrb_1 | spec [cells.dfnrb_1], release 2: negative edge with Q and Q_N (D, CLK_N, RESET_B, Q, Q_N), report from sg13g2_dfrbp_1; no circuit, layout or views yet | 29 |
| sdfre_1 | spec [cells.sdfre_1], release 2: scan with enable (D, DE, SI, SE, CLK, RESET_B, Q), beside sg13g2_sdfrbp_1; no circuit, layout or views yet | 29 |
| sdfre_2 | spec [cells.sdfre_2], release 2: scan with enable at drive 2, beside sg13g2_sdfrbp_2; no circuit, layout or views yet | 29 |
| sdfrs_1 | spec [cells.sdfrs_1], release 2: scan with set and reset (D, SI, SE, CLK, SET_B, RESET_B, Q), beside sg13g2_sdfbbp_1; no circuit, layout or views yet | 29 |
| sdfrsb_1 | spec [cells.sdfrsb_1], release 2: scan with set and reset, Q and Q_N (D, SI, SE, CLK, SET_B, RESET_B, Q, Q_N), beside sg13g2_sdfbbp_1; no circuit, layout or views yet | 29 |
| drive 4 | the library of up to 40 cells with drive-4 flops, after deep-0v2 | none |
| nominal gates | built: the nominal cells pass every sign-off gate of tests/cell_signoff.rs, the extracted function at tt_1p20V_25C and the spec's slow corner with an inner-node cut of each failing (tests/function.rs), a regeneration sample of every cell at tt_1p20V_25C, OpenSTA on every corner, the convergence check of every cell at tt_1p20V_25C (tests/cases/liberty/convergence.txt), a sample of dfr_1 from scratch equal bit for bit to its committed figures (release check), and the hand benches of every entry type on the cell that brings it, on its nominal netlist, at tt_1p20V_25C in CI and at ss_1p08V_125C (the `_ss1p08` twins) and ff_1p32V_m40C in the release check (tests/liberty.rs). Short: three entries' benches disagree with the committed Liberty, six cases that stand as listed misses (NOMINAL_DE_SE_SI_MISSES): dfre_1's DE setup fall at (3,1) at tt and ss, where the bench's Q dips to 1.15 V (tt) at L - margin and holds, dfre_1's DE hold fall at (0,3) and (1,1) at tt and sdfr_1's SI hold fall at (0,3) at tt and ff, where the bench fails at L + margin too. dfr_1's nominal benches met the same on inner nodes that float after a clock or reset edge (one at 0.63 V against 1.16 V at the operating point, 300 ns on) and pass from settled starts (tests/cases/liberty/*_settled_*.sp; from the transient lead-in its CLK rise internal power is 9% below the Liberty's and its hold on D falling 29 ps above it); the DE and SI decks have no settled-start twins yet | 17 |
| fold stress test | tests/fold_stress.rs draws every cell with every device at 1x, 2x and 3x its strip's room (all at once) through kit DRC and LVS: dfrs_1 at 1x passes (DRC clean, LVS matched, every device paired at its whole width); the other eleven cases fail and stand as its listed misses. The planner folds every device (any number of fingers, at a strip's end, beside a rail or between two signal nets; each kind drawn alone passes kit DRC and LVS in the same test), and every cell wires each copy of a signal net a fold adds (a stub to its net's Metal2 track). 1x: dfr_1 is DRC clean and fails LVS: NB0's gate at k5 of its row 1 leaves the clock swap's clkn poly jog meeting the clkp pads (CLKP merged with clkn), and n2's NMOS stub at k16 meets the full-height PMOS's VDD contacts (N2 merged with VDD); dfre_1 and sdfr_1 fail DRC (Cnt.b Cnt.f Cnt.j Gat.a Gat.a1 Gat.c Gat.f M1.b, 14 markers, from 29) and LVS at the columns whose N and P gates carry two nets (the mux at k5/k7, the clock swap at k11/k13): a poly contact, Gat.b and a poly line (610 nm) do not fit the 670 nm between two full-height strips less Gat.d on each side (530 nm). 2x and 3x, every cell: drawing stops at MN_FB0's second finger, N (clkp) and P (clkn) at one x, full height, with room between the strips for one pad, not one of each clock. What would close them: floorplans with those gates in separate columns (every layout of the real profiles stays byte for byte as it is: the cases move pads only where a device reaches them). The kit's LVS does not compare ng (a CDL with ng=1 against two drawn fingers matches): the test's own check holds the CDL's ng to the drawn fingers | 17 |
| deep-0v2 | 0.2 V: no layout or views of any cell (`skaff draw dfr_1 --profile deep-0v2` stops on a PMOS narrower than a contacted diffusion), no Liberty at tt_0p20V_25C, ss_0p18V_m40C, ff_0p22V_125C; released only when its Monte Carlo passes | none |
| datasheet | a datasheet of each cell (the views today: CDL, LEF, Verilog, Liberty) | 20 |
| release check after the records | issue 25: `make release-check` passes and reproduces every record byte for byte. Run on 469f362 (6 cores): the Liberty step green (40 tests, 108.9 minutes, 27,955 CPU-s: every corner regenerated byte for byte, every regeneration and convergence record written again equal); the mc step red on a test's plant (judged against every run in the release scope; mended in the next commit, not run again in release scope); the report and block steps did not run | 25 |
| skaff restamp | issue 25 item 3: no command shows from the decks that a code change moves nothing a simulator reads and rewrites the provenance lines; every restamp so far was a one-off check, each in its commit | 25 |
| CI's list of what it simulates | issue 25 item 2: CI is not yet the spec's own list (one arc a cell against arc_resim_rel, the hand benches on the cell that brought each entry type once, one extraction shared by every gate); the hand benches still run every entry type at both tt corners, 1,794 CPU-s a landing | 25 |
| provenance apart from the products | issue 25 item 4: crates/skaff/src/provenance.rs names the products it stamps (speedup, block, report) and views imports it, an import circle; the Monte Carlo record, the regeneration records and the provenance line each read `ngspice -v` on their own | 25 |
| min and max tests | the brief and issue 18 item 2: worse_of_two, the async arc's and the probe's max, the Verilog checks' worse of rise and fall, default and pin max_capacitance, grid_step_s, the report's worse row and narrowest/widest NMOS have no unit test on unequal inputs in both orders; clear and preset min-for-max plants are skipped where CLK low and high lie within 5% | 18 |
| plants out of the product | the brief and issue 18 item 5: McOptions.plant (mc.rs), the gap argument of the abutment array (signoff/abut.py, klayout.rs) and block/scripts/plant_drc.py are switches in the product, not patches a test applies to a copy | 18 |
| bad input of the other parsers | issue 18 item 4: the Liberty parser accepts a truncated file and text after the library group; OpenSTA's non-numeric value and ngspice's truncated output have no plant (DRC, LVS and LEF outputs are done) | 18 |
| the block's CDL port order | issue 18 item 1: block/schematic.rs takes each instance's port order from the cell's CDL, so a CDL with two ports swapped still joins the right nets in the block's LVS (the grid array takes it from skaff::cells::port_order) | 18 |
| one item failing among several | issue 18 item 3: an extracted-function plant that fails only at the slow corner while tt passes (the grid band, regeneration gate, SDC, derate and corner-RC cases are done) | 18 |
| history-independent constraints | issue 26: on the extracted nominal cells at tt_1p20V_25C an independent bench with a transient lead-in needs hold on D rise 0.322 ns on skaff_dfr_1 against the Liberty's 0.232 (x1.39), 0.276 against 0.167 on skaff_dfre_1 (x1.66), 0.280 against 0.170 on skaff_sdfr_1 (x1.64), 0.162 against 0.111 on skaff_dfrs_1: the Liberty's settled-state figures are optimistic where inner nodes float; no check of floating nodes, no worse-of-two-starts constraints yet | 26 |
| gates part 2 | issue 30: the block's STA reads no annotation report, the nominal Verilog delays are compared with nothing, the Monte Carlo's lost-state term and its crash, no-operating-point and no-mismatch-file cases have no plant, the speedup report's setup, hold, energy and leakage have no bench of their own, the block report's provenance names no code or cell GDS | 30 |
| the library in a user's ORFS design | issue 20 item 4: README.md does not say how to use the library in an ORFS design of one's own (platform variables, site, DONT_USE of the kit's flops, corner files), nor shows it on a design of the flow's examples | 20 |
