# SKAFF: subthreshold flip-flops for IHP SG13G2

Flip-flops sized for the always-on domain of a battery sensor node that runs from 0.3 V, where
the kit's cells (sized for 1.2 V) are slow and fragile. `skaff` (Rust) ports Keane et al.'s
subthreshold stack sizing to double-height cells (7.56 um, own site `skaff_dh_site`, VSS on
both outer rails, VDD in the middle), draws them, writes their views, and signs them off with
the kit's own DRC, LVS, ngspice models and OpenROAD flow.

## On a fresh machine

    make all     # builds skaff, sizes and draws dfr_1 (sensor-0v3), writes its views
    make test    # the tests, in CI's order (.ci/run calls this)

`make release-check` runs what CI does not repeat on every landing (below); it must pass before
a release is cut.

Needs PDK_ROOT (the kit at $PDK_ROOT/ihp-sg13g2), PYTHON_EXE (a Python with klayout),
ngspice, Magic, KLayout, Icarus Verilog, OpenSTA and OpenROAD-flow-scripts ($FLOW_HOME).
`.ci/run` sets the defaults of this machine, installs what is missing and runs `make test`
with CI=true: then a missing kit fails every test that needs it, and the switches that replace a
committed input for work by hand (SKAFF_BLOCK_FLOP, SKAFF_SHARED, SKAFF_ROOT,
crates/skaff/src/switches.rs; SKAFF_LIB_<cell>, SKAFF_LEF_<cell>, block/switches.mk) are errors
naming themselves.

## The flow, and where it lives

| step | command | code |
|---|---|---|
| sizing | `skaff alpha --device sg13_lv_nmos [--vdd V or --profile P] [--corner tt]`, `skaff size dfr_1 [--profile P] [--cdl FILE]` | crates/skaff/src/sizing/ |
| layout | `skaff draw dfr_1 [--profile P] -o build/gds` (or `draw all`) | template/, crates/skaff/src/layout/, cells/dfr_1/layout.rs |
| views | `skaff views dfr_1 [--profile P] [--only layout, timing, untimed or verilog] [--workers N] [--fresh] [-o DIR]` (CDL, LEF, Liberty at every corner of the profile, Verilog; untimed: CDL, LEF and a Verilog model without delays, before characterization; verilog: the timed model alone, from the home corner, for a cell characterized corner by corner) | crates/skaff/src/views/, cells/dfr_1/<profile>/ |
| characterization | `skaff characterize dfr_1 --corner tt_0p30V_25C [--profile P] [--workers N] [--fresh] [--schematic] [--step-scale X] [--settle-scale X]` (the Liberty on stdout, its cost on stderr) | crates/skaff/src/characterization/, crates/skaff/src/spice/session.rs |
| sign-off | kit DRC, LVS, XOR, abutment, LEF against GDS, the power grid (no Metal2+ where its via stacks land on the rails; a grid array through DRC and LVS); Magic extraction, extracted function against the Verilog model | signoff/, crates/skaff/src/signoff/ |
| Monte Carlo | `skaff mc dfr_1 [--profile P or --vdd V] [--runs 200] [--seed 7] [--workers W] [--setup-hold-runs 50 or --no-setup-hold] [--peer KIT_COLUMN] [--gds FILE] [--function-model] [--record]` (--record: the gate's runs written as the cell's record, `make records`) (the stimulus from the cell's function statement; beside clk-to-Q, the mean and sigma of the data input's setup and hold, both edges, at the constraint point (1,1) of the Liberty corner, by the characterizer's own searches on the seeds of the first runs, at least 50; --peer runs a kit column of the cell's report instead, a wired pair named a+b, a kit cell wired to the cell's pins by its own name; --function-model compares with a model written from it where no Verilog view is committed) | crates/skaff/src/mc.rs |
| reports | `skaff report dfr_1 [more cells] [--not-met or --write] [--workers N] [--function-model]`: reports/dfr_1.md on stdout (with --write: written, with its provenance line, and the cell's rows put into FIGURES.md), every figure measured now beside the cell's named kit peer and its like-for-like kit equivalent, on benches written from each one's function statement (with --not-met, the cell's rows of FIGURES.md's figures not met) | crates/skaff/src/report/, tests/cases/report/ |
| sizing speedup | `skaff report --speedup dfr_1 [more cells] [--write] [--workers N]`: reports/sizing.md, each cell sized by both profiles of spec [mc] compare_profiles (nominal's strong-inversion sizing, sensor-0v3's subthreshold stack sizing), drawn, extracted and put on one bench: clk-to-Q rise, fall and worst edge, setup and hold of the captured input, energy per clock and leakage at 0.3 V and 1.2 V tt, area, and a 200-run Monte Carlo of both at 0.3 V; a summary of every cell's worst edge beside the paper's range (with --write: every cell built in both profiles, with its provenance line, and a row in FIGURES.md for a cell whose sensor-0v3 worst edge at 0.3 V is not the shorter; each cell's table also goes into reports/<cell>.md's section "Beside its nominal sizing", which that report's own provenance leaves out and the provenance check holds to reports/sizing.md) | crates/skaff/src/speedup.rs, tests/cases/speedup/ |
| block | `make block`: skaff_shift16, the spec's 16-bit scan shift register with enable and asynchronous reset, of the four release cells and kit glue (block/src/skaff_shift16.v, block/cells.mk), through ORFS, STA at the three 1.2 V corners, DRC, LVS, and a 0.3 V extracted shift of the spec's pattern through the scan chain; its steps are `skaff block check-spec`, `cdl`, `spef` (a corner's RC), `check-sta` (tt, ss, ff at 1.2 V), `under-stripe`, `shift`, `figures`, and `report --write` (reports/block.md, beside the same block with the kit's sg13g2_sdfrbpq_1, `make -C block all FLOP=kit`); one flop of each cell sits under a VDD stripe and one under a VSS stripe | block/, crates/skaff/src/block/ |
| geometry, GDS | | crates/geom, crates/gds |

`skaff --help` and `skaff <command> --help` show every option. --profile is one of the spec's
profiles (nominal, sensor-0v3, deep-0v2) and defaults to sensor-0v3; `mc` and `alpha` take
--vdd instead where a supply is meant. Exit codes: 0 done, 1 an error (it names the cell,
profile, corner or file at fault), 2 a wrong option or missing argument, 3 the kit is missing
(nokit). views, characterize and mc print their progress on stderr as runs done of runs to do
("characterize dfr_1 tt_0p30V_25C: 213/1403 runs"), a line every 5% of the runs.

Characterization runs one ngspice a worker, kept running (pipe mode): each circuit is read
once and every run only alters its sources. Every bench starts from the settled DC state it
needs, and steps and settling windows are chosen so that halving every step and doubling every
settling window moves no committed figure by more than 0.5% (a time: or 0.5 ps; a constraint or
pulse width: or two steps of its search's grid, the resolution 12 bisection steps give it); `--step-scale 0.5` and `--settle-scale 2` run a corner so, and
tests/liberty.rs checks a sample at 0.3 V and 1.2 V. Constraint and pulse-width searches land
on the grid of the spec's 12 bisection steps in fewer runs; `skaff views` and `skaff
characterize` start each search at the figure of the Liberty already in the cell's folder and
check its grid bracket (two runs), searching on only where it does not hold; `--fresh` searches
from scratch (the same figures). A corner's cost is printed as `cost <cell> <corner> (...): N
ngspice processes, circuits read, transients, searches and their runs, Newton iterations, time
points, CPU-s, wall`; the Liberty test prints it for every corner CI regenerates, and `make test`
prints each step's wall time and CPU seconds.

A whole corner (`skaff views <cell> --only timing`, or `skaff characterize`) gives the
committed file byte for byte. A pin capacitance is the charge the pin's source gives during its
ramp (the fastest slew, 0 to 100%), over VDD.

### Provenance: what every committed figure was made from

Each generated file carries one provenance line (crates/skaff/src/provenance.rs), written by
the command that writes the file: the digests (SHA-256, 16 hex digits) of the cell's extracted
netlist in canonical form, its committed CDL and LEF (the LEF's SIZE is the drawn width, the
area it states; tests/cell_signoff.rs holds the LEF to the GDS), the source files of the code
that wrote it (the characterizer and the writers; the layout code is none of them: a drawing
reaches a figure only through the netlist and the LEF), the kit files ngspice read, what
ngspice says it is (`ngspice -v`), the spec entries of its cell, profile and corner(s), and its settings
(steps, settling, seeds, run counts), and a digest of its own figures:

| file | provenance line | written by |
|---|---|---|
| cells/<cell>/<profile>/skaff_<cell>__<corner>.lib | second line, `/* provenance cdl=… code=… lef=… models=… simulator=… netlist=… settings=… spec=… figures=… */` | `skaff views <cell> --only timing` (every corner), `skaff characterize` (one, on stdout) |
| cells/<cell>/<profile>/skaff_<cell>.v | `// provenance …` before `timescale | `skaff views <cell> --only timing` (or `--only verilog`) |
| reports/<cell>.md, with the cell's rows of FIGURES.md's "Figures not yet met" | last line, `<!-- provenance … views=… figures=… -->` (views: the figures digests of the Verilog model and home-corner Liberty it reads) | `skaff report <cell>... --write` |
| reports/sizing.md, with its rows of FIGURES.md | last line, as a report's: every cell's netlists, CDLs and LEFs in both compared profiles, the code, the kit, the spec entries, the settings, and the figures digests of the Verilog models its Monte Carlo compares with | `skaff report --speedup <every cell built in both profiles> --write` |

The characterizer is deterministic, so a file whose inputs still have their recorded digests
needs no new simulation: on every landing CI recomputes every digest of every committed file
(tests/provenance.rs); a changed input or an edited figure fails, naming the file and the
command that regenerates it. `make release-check` regenerates every file.

### What CI runs, and what only the release check runs

| on every landing (.ci/run, `make test`) | only in `make release-check` (before a release is cut) |
|---|---|
| unit tests; spec, sizing and CLI checks | |
| every sign-off gate of every cell and profile in full: kit DRC, abutment, grid array, LVS (and in every cell a copy of its CDL with one device's W, and one with its L, one 5 nm step off, each failing the kit's LVS; one with two ports swapped on its .SUBCKT line failing the grid array's LVS, whose instances take their port order from the spec's pins and the function statement, skaff::cells::port_order), XOR, LEF (a garbled RECT or no SIZE an error), pin access, extraction, extracted function at tt and slow (cell_signoff, extract, function); every cell with every device at 1x, 2x and 3x its strip's room through kit DRC and LVS, against its fixed list of the cases that fail today (fold_stress) | |
| the digests of every committed Liberty file, Verilog model, report and row of FIGURES.md against their inputs now, with a plant of each input (provenance) | every corner of every cell, in every profile it is built for, regenerated in full: byte for byte the committed file, its provenance line included (liberty) |
| the routed block skaff_shift16: ORFS; STA at tt, ss and ff 1.2 V with a plant past and inside each limit, one corner failing alone; DRC with a planted marker; LVS with four cut pins; the 0.3 V extracted shift with the scan input of a flop cut; the SKAFF column of reports/block.md against this run (block) | the block's shift with a flop's D, an enable flop's DE and a preset flop's SET_B cut; the same block with the kit's flops through every step, the kit column of reports/block.md against its run (block, `SKAFF_BLOCK_FLOP=kit`) |
| for every cell the record of its regeneration sample at tt_0p30V_25C and tt_1p20V_25C (tests/cases/liberty/regen/: every figure of the sample (the delay table's far corners, one point of each constraint table and pulse width, the pin capacitances, the leakage) regenerated from the committed Liberty, and each corner's verdict) held to its inputs (the committed Liberty, the code that runs and judges it, ngspice's version), each verdict recomputed from its figures against the Liberty gate, and a fixed part of each sample (the delay point (6,0), every pin capacitance and leakage) simulated again, each figure as recorded, its own regeneration within the gate with its plants; a plant of each fault on one cell's record failing that record alone; the record of the convergence check (tests/cases/liberty/convergence.txt: step x0.5, then settling x2, every figure of a sample of every sensor-0v3 cell at both tt corners and of every nominal cell at tt 1.2 V within 0.5%, every sampled figure recorded) held to its inputs, the sampled corners' committed Liberty and the check's code (the characterizer is deterministic: the same inputs give the same verdict), each run's summary recomputed from its recorded figures, and one fixed run (dfr_1, sensor-0v3, tt 0.3 V, step x0.5) simulated again at the delay point (6,0) and every pin capacitance and leakage, each figure as recorded; the hand bench of every entry type at tt 0.3 V and tt 1.2 V on the cell that introduced it, and at tt 1.2 V on its nominal netlist (three nominal constraint entries stand as listed misses), each constraint at one table point where every plant is told apart, each pulse width at one slew; OpenSTA and Icarus on the views (liberty) | the sampled regeneration of every corner, the tt records written again byte for byte; the convergence check run anew, its record equal to the committed one byte for byte; the hand benches at ss_0p27V_m40C and ff_1p32V_m40C (the nominal ones at ff_1p32V_m40C) and at every table point of the tt benches; a sample from scratch equal, bit for bit, to the committed figures, of dfr_1 in sensor-0v3 at tt 0.3 V and in nominal at tt 1.2 V (liberty) |
| the Monte Carlo gate (200 runs at 0.3 V tt of every sensor-0v3 cell, zero failures, on a stimulus with only the events the verdict needs) held by each cell's record, tests/cases/mc/gate/ (crates/skaff/src/mc/record.rs, written by `make records CELL=dfr_1 PROFILE=sensor-0v3`): its digests of every input (extracted netlist, CDL, Verilog view, the code that runs and judges it, the kit's models, ngspice's and Icarus's versions, the spec entries, seed and run count) against the inputs now, its verdict recomputed from its 200 runs, and runs 0-9 of every cell simulated again, each as written; a plant of each fault on one cell fails that cell alone (mc) | every run of every gate record simulated again: each record byte for byte (mc); the reports measured anew (every figure within the Liberty gate, kit columns, the Monte Carlo means and sigmas against numpy, setup and hold spreads; report) |
| the kit circuits of the reports' columns against their function statements in Icarus; reports/sizing.md's clk-to-Q of every cell in both profiles at both supplies against a bench of its own (tests/cases/speedup/clkq.sp), each within 3%, its plants failing (report) | reports/sizing.md measured anew, every figure within the Liberty gate, every Monte Carlo run measured (report) |

Why: the committed figures are covered on every landing by their digests, and what a digest
cannot see (that the simulation still gives them) is the fixed sample above at the two tt
corners, where every entry type has its hand bench. The release check, which regenerates every corner and
report, took 23,094 CPU-s with four cells (FIGURES.md), more than three times what a 2-core
machine gives CI in an hour.
Each step of `make test` prints its wall time, CPU seconds and what ngspice simulated (processes,
transients, time points; crates/skaff/src/spice/ledger.rs); FIGURES.md's cost table projects
CI for the core library from them.

Each cell lives in cells/<name>/: its topology (circuit.rs), its layout source (layout.rs),
its function statement in the Liberty ff group's terms (function.rs: next_state, clocked_on,
clear, preset, the outputs) and one folder of views per profile. Every bench, the Liberty's
ff group and arcs and the Verilog model are derived from the function statement (crate::ff). spec/skaff.toml is the project's copy of the shared
spec; template/ holds the site, rails, ties, well edges and the layer map.
A layout source places its devices in strips of shared diffusions, on numbered columns
(crates/skaff/src/layout/canvas.rs). A device wider than its strip is drawn in as many fingers as
share its width within the strip (the CDL's ng), each pass mirrored so that neighbouring fingers
share a diffusion, into columns that the fold inserts, each a whole site, so that everything
right of it moves by whole sites with its pins: past the strip's end, before its start, or
inside the strip beside the diffusion it ends at (a rail, or a signal net), across a break after
which a copy of that net continues the strip (no break where an odd number of fingers ends on
that copy); copies of signal nets are wired as the layout source says (copy_role), or the fold
is refused naming device and net; a folded 2-stack's inner node is contacted and joined to its
copies in Metal2 (the kit's LVS joins no split stack nodes), and fingers that lie apart from
their gate are joined by the layout source. The CDL writes each device's whole width with ng, its
fingers, as the kit does; LVS adds the fingers' widths. The nominal profile's PMOS of 1.37 um
fold so (cells/*/nominal/); sensor-0v3 folds nothing and draws as before.

Tests live in crates/*/tests (one binary a step of the flow, run by `make test` in CI's
order, after the unit tests of every crate and binary); hand-written SPICE benches and other inputs the project writes in tests/cases/.
reports/ compares each cell with its named kit peer and with what synthesis builds from kit cells for
the same function (reports/dfre_1.md: sg13g2_mux2_1 in front of sg13g2_dfrbpq_1); a kit cell with
pins the cell lacks is wired to the cell's function (sg13g2_sdfbbp_1 beside skaff_sdfr_1: SCD on
SI, SCE on SE, SET_B tied high). Figures the library does not meet yet are
listed in FIGURES.md, with everything of the spec not built yet. `skaff report` prints both
(the report, and FIGURES.md's rows of figures not met) and `--write` writes both; CI checks them
by their provenance (tests/provenance.rs), and `make release-check` compares them with a fresh
run (tests/report.rs), each figure within the Liberty gate, every reported cell in one run
(skaff::report::measure_cells: a kit circuit beside several cells is extracted, checked and run in
Monte Carlo once).
