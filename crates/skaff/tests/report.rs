//! reports/*.md and the rows of FIGURES.md's "Figures not yet met" against a fresh run of
//! `skaff report` (in-process: skaff::report::measure_cells on every cell with a report at
//! once, then the texts it prints), for every cell with a report: every figure within the
//! Liberty gate (spec [gates] liberty_rel; twice that for a ratio), every count exact, every
//! other word as printed; the Monte Carlo of that run within the gate, and the mean and sigma of
//! every column's Monte Carlo compared with numpy on the raw output of each run
//! (tests/cases/report/mc_stats.py). Each comparison has plants just past its limit that must
//! fail, and just inside it that must pass. The setup and hold spread of each cell (issue 9,
//! item 6), from the same run: each mean against the committed Liberty, planted nominal figures
//! that must fail, the draws of the clk-to-Q runs, and two draws again on one worker bit for bit.
//! That run is the release check's (`make release-check`, about 7,300 CPU-s): on every landing
//! CI checks the committed reports by their provenance digests (tests/provenance.rs) and runs
//! the Monte Carlo gate on the same draws (tests/mc.rs).
//!
//! On every landing: the like-for-like kit circuit of kit cells wired as one is checked in Icarus
//! against its function statement, with a miswired copy that must differ.

mod common;

use skaff::error::Error;
use skaff::report::text::{Kind, Text};
use skaff::report::{self, Measured, Side};
use skaff::signoff::function::{Stimulus, VerilogModel};
use skaff::spec::{repo_root, Spec};
use std::collections::BTreeMap;

/// The profile `skaff report` reports when given none.
const PROFILE: &str = "sensor-0v3";

/// Runs of a Monte Carlo whose mean and sigma are checked against numpy: at least this many.
const MIN_CHECKED_RUNS: usize = 30;

fn read(rel_path: &str) -> String {
    let p = repo_root().join(rel_path);
    std::fs::read_to_string(&p).unwrap_or_else(|e| panic!("{}: {e}", p.display()))
}

/// The cells with a report: reports/<cell>.md, each a cell of the spec.
fn reported_cells(spec: &Spec) -> Vec<String> {
    let mut cells: Vec<String> = std::fs::read_dir(repo_root().join("reports"))
        .unwrap()
        .map(|e| e.unwrap().path())
        .filter(|p| p.extension().is_some_and(|x| x == "md"))
        .map(|p| p.file_stem().unwrap().to_string_lossy().to_string())
        .collect();
    cells.sort();
    for c in &cells {
        assert!(spec.cells.contains_key(c), "reports/{c}.md: no cell {c} in spec/skaff.toml, so no command prints it");
    }
    assert!(!cells.is_empty(), "no reports/*.md");
    cells
}

/// The release check's run (`make release-check`): CI checks the committed reports by their
/// provenance digests (tests/provenance.rs) and runs the Monte Carlo gate in tests/mc.rs.
#[test]
fn committed_figures_match_a_fresh_run() {
    if common::release_check_only("every report measured anew against the committed text") {
        return;
    }
    let Some((spec, kit)) = common::spec_and_kit() else { return };
    let rel = spec.gates.liberty_rel;
    let workers = skaff::characterization::default_workers();
    let cells = reported_cells(&spec);
    // Every cell in one run: their jobs share the workers, and a kit circuit beside several
    // cells is measured once where its figures depend on it alone.
    let measured = match report::measure_cells(&spec, &kit, &cells, PROFILE, workers, report::CellModel::View, &repo_root().join("build/tests/report")) {
        Err(Error::NoKitMismatch(s)) => {
            assert_ne!(std::env::var("CI").as_deref(), Ok("true"), "nokit-mismatch in CI: {s}");
            println!("nokit-mismatch: {s}");
            return;
        }
        r => r.unwrap_or_else(|e| panic!("skaff report {}: {e}", cells.join(", "))),
    };
    // Every fresh text first, printed and in build/tests/report/fresh/ (what `skaff report`
    // and `--not-met` print), so that one run shows all of them whatever fails below.
    let texts: Vec<Text> = measured.iter().map(|m| report::report(&spec, m)).collect();
    let rows = report::rows_text(&measured.iter().flat_map(report::not_met).collect::<Vec<_>>());
    let fresh_dir = repo_root().join("build/tests/report/fresh");
    std::fs::create_dir_all(&fresh_dir).unwrap();
    for (cell, t) in cells.iter().zip(&texts) {
        println!("{}", t.render());
        std::fs::write(fresh_dir.join(format!("{cell}.md")), t.render()).unwrap();
    }
    println!("{}", rows.render());
    std::fs::write(fresh_dir.join("not_met_rows.md"), rows.render()).unwrap();

    // The measurements' own checks, then the committed texts.
    for (m, fresh) in measured.iter().zip(&texts) {
        monte_carlo_gate(&spec, m);
        mean_and_sigma_match_numpy(m, fresh);
        arcs_match_hand_written_benches(&kit, m);
        spread_means_match_the_liberty(m);
        spread_uses_the_draws_of_the_clk_to_q_runs(m);
    }
    spread_draws_do_not_depend_on_workers(&spec, &kit, measured.iter().find(|m| m.cell == "dfr_1").expect("reports/dfr_1.md"));
    for (cell, fresh) in cells.iter().zip(&texts) {
        let path = format!("reports/{cell}.md");
        // The committed text without its provenance line (tests/provenance.rs judges that).
        let subject = skaff::provenance::Subject::report(cell, PROFILE);
        let (body, record) = skaff::provenance::read_record(&read(&path), &subject, &path).unwrap();
        assert!(record.is_some(), "{path}: no provenance line");
        committed_text_within_the_gate(fresh, &body, rel, &path);
    }
    // The cells' rows of the table (reports/sizing.md's rows are its own: speedup_figures_match_a_fresh_run).
    let md = read("FIGURES.md");
    let committed: String = cells.iter().map(|c| skaff::provenance::rows_of_cell(&md, c).unwrap()).collect();
    committed_text_within_the_gate(&rows, &committed, rel, &format!("FIGURES.md, '# {}'", report::NOT_MET));
}

/// reports/sizing.md and its rows of FIGURES.md against a fresh `skaff report --speedup` of
/// every cell built in both compared profiles (the release check's, about 2,000 CPU-s): every
/// figure within the Liberty gate, every count exact, every other word as printed; each
/// Monte Carlo with every run measured.
#[test]
fn speedup_figures_match_a_fresh_run() {
    if common::release_check_only("reports/sizing.md measured anew against the committed text") {
        return;
    }
    let Some((spec, kit)) = common::spec_and_kit() else { return };
    let cells = skaff::speedup::compared_cells(&repo_root(), &spec).unwrap();
    let workers = skaff::characterization::default_workers();
    let measured = skaff::speedup::measure(&spec, &kit, &cells, workers, &repo_root().join("build/tests/report/speedup")).unwrap();
    let text = skaff::speedup::report(&spec, &measured).unwrap();
    let rows = report::rows_text(&skaff::speedup::not_met(&spec, &measured).unwrap());
    println!("{}\n{}", text.render(), rows.render());
    for m in &measured {
        for t in &m.twins {
            assert_eq!(t.mc.runs.len(), spec.mc.runs as usize, "{} ({})", m.name, t.profile);
            let measured_runs = t.mc.runs.iter().filter(|r| r.failure.is_none()).count();
            assert_eq!((t.mc.rise().n, t.mc.fall().n), (measured_runs, measured_runs), "{} ({}): every run that captured measured both edges", m.name, t.profile);
        }
    }
    let path = skaff::speedup::REPORT;
    let subject = skaff::provenance::Subject::speedup(&cells, &skaff::speedup::profiles(&spec).unwrap().1);
    let (body, record) = skaff::provenance::read_record(&read(path), &subject, path).unwrap();
    assert!(record.is_some(), "{path}: no provenance line");
    committed_text_within_the_gate(&text, &body, spec.gates.liberty_rel, path);
    let committed = skaff::provenance::rows_of_cell(&read("FIGURES.md"), skaff::speedup::ROWS_KEY).unwrap();
    if rows.render().is_empty() {
        assert!(committed.is_empty(), "FIGURES.md holds rows of {path} that a fresh run does not write:\n{committed}");
    } else {
        committed_text_within_the_gate(&rows, &committed, spec.gates.liberty_rel, &format!("FIGURES.md, rows of {path}"));
    }
}

/// The extracted netlist of `cell` in `profile` (drawn and extracted now), renamed and wrapped as
/// `.subckt <name> Q CLK D RESET_B VDD VSS`: an enable held on, a set and a scan enable held off.
fn dut_wrapper(spec: &Spec, kit: &skaff::kit::Kit, cell: &str, profile: &str, name: &str) -> String {
    let n = skaff::characterization::netlist_source::extracted(spec, kit, cell, profile, &repo_root().join("build/tests/report/speedup_bench/extract").join(cell).join(profile)).unwrap();
    let nets: Vec<&str> = n
        .pins
        .iter()
        .map(|p| match p.as_str() {
            "Q" | "CLK" | "D" | "RESET_B" | "VDD" | "VSS" => p.as_str(),
            "DE" | "SET_B" => "VDD",
            "SE" | "SI" => "VSS",
            other => panic!("{cell}: pin {other} has no place on the speedup bench"),
        })
        .collect();
    // Both profiles' netlists define the same subckt: each is copied in under a name of its own.
    let text = std::fs::read_to_string(&n.path).unwrap();
    let own = format!("{name}_cell");
    let renamed: String = text
        .lines()
        .map(|l| {
            let w: Vec<&str> = l.split_whitespace().collect();
            if matches!(w.first().map(|x| x.to_ascii_lowercase()).as_deref(), Some(".subckt") | Some(".ends")) && w.get(1) == Some(&n.subckt.as_str()) {
                format!("{} {own}{}\n", w[0], l.splitn(3, char::is_whitespace).nth(2).map(|r| format!(" {r}")).unwrap_or_default())
            } else {
                format!("{l}\n")
            }
        })
        .collect();
    assert!(renamed.contains(&format!(".subckt {own} ")), "{}: no .subckt {}", n.path.display(), n.subckt);
    format!("{renamed}.subckt {name} Q CLK D RESET_B VDD VSS\nX1 {} {own}\n.ends\n", nets.join(" "))
}

/// The clk-to-Q row of `supply` ("0.3 V") of a cell's table in reports/sizing.md: (reference,
/// method), each (rise, fall, worst edge), in the printed unit.
fn committed_clk_q(text: &str, name: &str, supply: &str) -> ([f64; 3], [f64; 3]) {
    let section = text.split(&format!("## {name}\n")).nth(1).unwrap_or_else(|| panic!("{}: no section {name}", skaff::speedup::REPORT));
    let row = section.lines().find(|l| l.starts_with(&format!("| clk-to-Q rise / fall / worst edge, {supply},"))).unwrap_or_else(|| panic!("{name}: no clk-to-Q row at {supply}"));
    let cols: Vec<&str> = row.split('|').map(str::trim).collect();
    let three = |c: &str| -> [f64; 3] {
        let v: Vec<f64> = c.split('/').map(|x| x.trim().parse().unwrap_or_else(|_| panic!("{name}: '{c}' is not three figures"))).collect();
        [v[0], v[1], v[2]]
    };
    (three(cols[2]), three(cols[3]))
}

/// Printed figures as far from a bench's as this are the same figure (rounding to three
/// digits, the bench's own time step and stimulus).
const SPEEDUP_BENCH_REL: f64 = 0.03;

/// reports/sizing.md's clk-to-Q of every cell, both profiles, both supplies, against a bench of
/// its own (tests/cases/speedup/clkq.sp: another stimulus, period, step and measurement, the
/// netlists extracted now): each rise and fall within SPEEDUP_BENCH_REL, the worst edge the
/// longer of the two, the method's percentage over the reference within 2 x that. Plants: a
/// figure doubled or halved, rise and fall swapped, the shorter edge given as the worst, and the
/// reference and the method swapped must fail.
#[test]
fn committed_speedup_matches_an_independent_bench() {
    let Some((spec, kit)) = common::spec_and_kit() else { return };
    let cells = skaff::speedup::compared_cells(&repo_root(), &spec).unwrap();
    let (reference, method) = skaff::speedup::profiles(&spec).unwrap();
    let text = read(skaff::speedup::REPORT);
    let deck = read("tests/cases/speedup/clkq.sp");
    let supplies = skaff::report::bench::supplies(&spec, &method).unwrap();
    for cell in &cells {
        let name = spec.cell_name(cell);
        let dir = repo_root().join("build/tests/report/speedup_bench").join(cell);
        std::fs::create_dir_all(&dir).unwrap();
        std::fs::write(dir.join("dut_a.spice"), dut_wrapper(&spec, &kit, cell, &reference, "dut_a")).unwrap();
        std::fs::write(dir.join("dut_b.spice"), dut_wrapper(&spec, &kit, cell, &method, "dut_b")).unwrap();
        for s in &supplies {
            let vdd = s.vdd();
            let (unit, scale, per) = if vdd < 0.6 { ("ns", 1e9, 20e-6) } else { ("ps", 1e12, 20e-9) };
            let run = dir.join(&s.corner.name);
            skaff::spice::prepare(&kit, &run).unwrap();
            for f in ["dut_a.spice", "dut_b.spice"] {
                std::fs::copy(dir.join(f), run.join(f)).unwrap();
            }
            std::fs::write(run.join("params.spice"), format!(".param vdd={vdd} per={per:e} r={:e}\n", s.clock_slew_s * s.ramp_per_slew)).unwrap();
            let o = skaff::spice::run(&kit, &run, "clkq.sp", &deck).unwrap();
            let bench = |tag: &str| -> [f64; 2] {
                let end = o.get(&format!("q_end_{tag}")).unwrap();
                assert!(end < 0.1 * vdd, "{name} ({tag}) at {vdd} V: Q ends at {end} V, not low ({})", o.deck.display());
                [o.get(&format!("cq_rise_{tag}")).unwrap() * scale, o.get(&format!("cq_fall_{tag}")).unwrap() * scale]
            };
            let (ba, bb) = (bench("a"), bench("b"));
            let supply = format!("{vdd} V");
            let (ca, cb) = committed_clk_q(&text, &name, &supply);
            // The judgement: each edge within the tolerance, the worst edge the longer.
            let misses = |ca: &[f64; 3], cb: &[f64; 3]| -> Vec<String> {
                let mut m = Vec::new();
                for (who, c, b) in [(&reference, ca, ba), (&method, cb, bb)] {
                    for (k, edge) in ["rise", "fall"].iter().enumerate() {
                        if (c[k] / b[k] - 1.0).abs() > SPEEDUP_BENCH_REL {
                            m.push(format!("{name} {who} clk-to-Q {edge} at {supply}: {} {unit} printed, {:.1} {unit} on the bench", c[k], b[k]));
                        }
                    }
                    let worst = b[0].max(b[1]);
                    if (c[2] / worst - 1.0).abs() > SPEEDUP_BENCH_REL {
                        m.push(format!("{name} {who} worst edge at {supply}: {} {unit} printed, the bench's longer edge {worst:.1} {unit}", c[2]));
                    }
                }
                let pct = |a: &[f64; 3], b: &[f64; 3]| (b[2] / a[2] - 1.0) * 100.0;
                let bench_pct = (bb[0].max(bb[1]) / ba[0].max(ba[1]) - 1.0) * 100.0;
                if (pct(ca, cb) - bench_pct).abs() > 2.0 * SPEEDUP_BENCH_REL * 100.0 {
                    m.push(format!("{name} {method} over {reference} at {supply}: {:.1}% printed, {bench_pct:.1}% on the bench", pct(ca, cb)));
                }
                m
            };
            let found = misses(&ca, &cb);
            assert!(found.is_empty(), "{}", found.join("\n"));
            println!("{name} at {supply}: {reference} {ba:?} {unit}, {method} {bb:?} {unit} on the bench; printed {ca:?} and {cb:?}");
            // Plants: each must fail.
            let differ = |x: f64, y: f64| (x / y - 1.0).abs() > 2.0 * SPEEDUP_BENCH_REL;
            let mut plants: Vec<(&str, [f64; 3], [f64; 3])> = vec![("method doubled", ca, cb.map(|x| 2.0 * x)), ("reference halved", ca.map(|x| 0.5 * x), cb)];
            if differ(cb[0], cb[1]) {
                plants.push(("rise and fall swapped", ca, [cb[1], cb[0], cb[2]]));
                plants.push(("the shorter edge as the worst", ca, [cb[0], cb[1], cb[0].min(cb[1])]));
            }
            if differ(ca[2], cb[2]) {
                plants.push(("reference and method swapped", cb, ca));
            }
            for (what, pa, pb) in plants {
                assert!(!misses(&pa, &pb).is_empty(), "{name} at {supply}: the plant '{what}' passes");
            }
        }
    }
}

/// The Monte Carlo gate on the report's own run of the cell: the spec's runs, every run
/// measured, failures within the spec's allowance.
fn monte_carlo_gate(spec: &Spec, m: &Measured) {
    let r = &m.ours().mc;
    println!("{}", r.summary());
    assert_eq!(r.runs.len(), spec.mc.runs as usize);
    r.gate(spec.mc.failures_allowed).unwrap();
    assert_eq!(r.rise().n, r.runs.len(), "every run measured a rise");
    assert_eq!(r.fall().n, r.runs.len(), "every run measured a fall");
}

/// The committed text passes; each figure of it moved just past its gate fails naming that
/// figure (a count moved by one), and moved just inside it passes.
fn committed_text_within_the_gate(fresh: &Text, committed: &str, rel: f64, what: &str) {
    let misses = fresh.misses(committed, rel, what);
    assert!(misses.is_empty(), "{}\n(`skaff report <cell>` prints the report, `--not-met` the rows)", misses.join("\n"));
    let found = fresh.read(committed, what).unwrap();
    assert!(!found.is_empty(), "{what}: no figure");
    for f in &found {
        let fig = &f.figure;
        let planted = |v: f64, decimals: usize| format!("{}{:.*}{}", &committed[..f.span.start], decimals, v, &committed[f.span.end..]);
        let fails = |v: f64, decimals: usize, why: &str| {
            let e = fresh.misses(&planted(v, decimals), rel, what);
            assert!(e.len() == 1 && e[0].contains(&fig.name), "{what}: {} {why} did not fail alone: {e:?}", fig.name);
        };
        if fig.kind == Kind::Count {
            fails(fig.value + 1.0, 0, "one more");
            continue;
        }
        let d = fig.allowed(rel);
        assert!(d > 0.0, "{what}: {} allows nothing", fig.name);
        // Three more digits than printed: their rounding is far inside the 1% step.
        let digits = fig.decimals + 3;
        fails(fig.value + 1.01 * d, digits, "moved 1.01 x its gate up");
        fails(fig.value - 1.01 * d, digits, "moved 1.01 x its gate down");
        for v in [fig.value + 0.9 * d, fig.value - 0.9 * d] {
            let e = fresh.misses(&planted(v, digits), rel, what);
            assert!(e.is_empty(), "{what}: {} moved 0.9 x its gate failed: {e:?}", fig.name);
        }
    }
    println!("{what}: {} figures within the gate; each fails at 1.01 x its gate, passes at 0.9 x", found.len());
}

/// An asynchronous arc the report prints against its hand-written bench: at most this far.
const ARC_REL: f64 = 0.03;

/// Each asynchronous arc the report prints (dfrs_1's set, for the cell and each kit column)
/// against a hand-written bench run on the same extracted netlist (tests/cases/report/
/// set_0p30.sp and set_1p20.sp: Q cleared, then SET_B falling with the clock still), within
/// ARC_REL. Plants: the printed figure doubled or halved must fail.
fn arcs_match_hand_written_benches(kit: &skaff::kit::Kit, m: &Measured) {
    for side in &m.sides {
        for b in &side.benches {
            for (pin, delay) in &b.arcs {
                assert_eq!(pin, "SET_B", "{}: no hand-written bench for the arc of {pin}", side.name);
                let vdd = b.vdd;
                let deck = read(&format!("tests/cases/report/set_{}.sp", if vdd < 1.0 { "0p30" } else { "1p20" }));
                let dir = repo_root().join("build/tests/report/hand").join(&side.extracted.cell).join(format!("{vdd}"));
                skaff::spice::prepare(kit, &dir).unwrap();
                // The deck's dut: the extracted netlist, its pins by name.
                let ex = &side.extracted;
                let dut = format!(
                    ".include {}\n.subckt dut Q CLK D RESET_B SET_B VDD VSS\n{}.ends\n",
                    ex.spice.display(),
                    ex.instance("1", |p| if ["Q", "CLK", "D", "RESET_B", "SET_B", "VDD", "VSS"].contains(&p) { p.to_string() } else { format!("nc_{p}") })
                );
                std::fs::write(dir.join("dut.spice"), dut).unwrap();
                let o = skaff::spice::run(kit, &dir, "set.sp", &deck).unwrap();
                let (cleared, set, hand) = (o.get("q_cleared").unwrap(), o.get("q_set").unwrap(), o.get("set_rise").unwrap());
                assert!(cleared < 0.1 * vdd && set > 0.9 * vdd, "{}: Q {cleared} V before the set and {set} V after ({})", side.name, o.deck.display());
                let within = |x: f64| (x / hand - 1.0).abs() <= ARC_REL;
                println!("{}: {pin} to Q at {vdd} V: report {delay:e} s, hand-written bench {hand:e} s", side.name);
                assert!(within(*delay), "{}: {pin} to Q at {vdd} V: the report's {delay:e} s against the hand-written bench's {hand:e} s", side.name);
                assert!(!within(2.0 * delay) && !within(0.5 * delay), "{}: a factor of 2 passes", side.name);
            }
        }
    }
}

/// numpy's figures of one Monte Carlo, from the runs' raw outputs: name -> (runs, mean,
/// sample sigma, population sigma), ns.
fn numpy_stats(side: &Side) -> BTreeMap<String, (usize, f64, f64, f64)> {
    let py = std::env::var("PYTHON_EXE").unwrap_or_else(|_| "python3".into());
    let script = repo_root().join("tests/cases/report/mc_stats.py");
    // The runs' files carry the netlist's name (a kit circuit's wrapper .subckt).
    let out = std::process::Command::new(&py).arg(&script).arg(&side.mc_dir).arg(&side.extracted.cell).arg(side.mc.runs.len().to_string()).output().unwrap();
    assert!(out.status.success(), "{}: {}", script.display(), String::from_utf8_lossy(&out.stderr));
    String::from_utf8_lossy(&out.stdout)
        .lines()
        .map(|l| {
            let w: Vec<&str> = l.split_whitespace().collect();
            let x = |i: usize| w[i].parse::<f64>().unwrap_or_else(|_| panic!("mc_stats.py: bad line '{l}'"));
            (w[0].to_string(), (w[1].parse().unwrap(), x(2), x(3), x(4)))
        })
        .collect()
}

/// The printed mean and sigma of each Monte Carlo against numpy on the raw per-run values, to
/// half a unit of the printed digit. Plants: the population sigma and a mean moved by
/// 3 sigma / sqrt(n) must not pass as the printed figures.
fn mean_and_sigma_match_numpy(m: &Measured, fresh: &Text) {
    let printed = |name: &str| {
        let f = fresh.figures().find(|f| f.name == name).unwrap_or_else(|| panic!("no figure '{name}' in the report"));
        (f.printed().parse::<f64>().unwrap(), 0.5 * 10f64.powi(-(f.decimals as i32)) + 1e-9)
    };
    let agrees = |name: &str, v: f64| {
        let (p, half_unit) = printed(name);
        (p - v).abs() <= half_unit
    };
    for side in &m.sides {
        let runs = side.mc.runs.len();
        assert!(runs >= MIN_CHECKED_RUNS, "{}: {runs} Monte Carlo runs, at least {MIN_CHECKED_RUNS} checked", side.name);
        let stats = numpy_stats(side);
        for edge in ["rise", "fall"] {
            let (n, mean, sample, population) = stats[&format!("tcq_{edge}")];
            assert_eq!(n, runs, "{}: numpy read {n} runs of {runs}", side.name);
            let (mean_name, sigma_name) = report::mc_figure_names(edge, &side.name);
            println!("{}: numpy {edge} mean {mean:.3} ns, sigma {sample:.3} ns (population {population:.3}); printed {} +- {}", side.name, printed(&mean_name).0, printed(&sigma_name).0);
            assert!(agrees(&mean_name, mean), "{mean_name}: printed {}, numpy {mean}", printed(&mean_name).0);
            assert!(agrees(&sigma_name, sample), "{sigma_name}: printed {}, numpy {sample}", printed(&sigma_name).0);
            assert!(!agrees(&sigma_name, population), "{sigma_name}: the population sigma {population} passes as the printed sample sigma");
            assert!(!agrees(&mean_name, mean + 3.0 * sample / (n as f64).sqrt()), "{mean_name}: a mean 3 sigma/sqrt(n) off passes");
        }
    }
}

/// Every kit circuit wired (kit cells wired as one, as sg13g2_mux2_1 in front of
/// sg13g2_dfrbpq_1 for dfre_1; a kit cell with pins tied or renamed, as sg13g2_sdfbbp_1 beside
/// dfrs_1 and sdfr_1) behaves as its function statement: the kit's Verilog models wired as
/// report::kit wires them give, in Icarus, the trace of a model written from the statement on
/// the function check's stimulus. Plant: the first part's first two nets swapped and every tie
/// to a supply flipped must differ.
#[test]
fn wired_kit_circuits_are_their_function_statements() {
    let Some((spec, kit)) = common::spec_and_kit() else { return };
    let dir = repo_root().join("build/tests/report/kit_circuit");
    let mut checked = Vec::new();
    for cell in skaff::cells::CELLS {
        for c in report::kit::comparisons(&spec, cell).unwrap() {
            if c.parts.iter().all(|p| p.nets.is_empty()) || checked.iter().any(|(_, p): &(String, Vec<report::kit::Part>)| *p == c.parts) {
                continue;
            }
            let dir = dir.join(format!("{cell}_{}", c.name));
            let stim = Stimulus::function_check(&c.function).unwrap();
            let statement = VerilogModel::from_function(&c.function, "statement", &dir.join("statement")).unwrap();
            let expected = statement.reference(&stim, 10.0, &dir.join("statement")).unwrap();
            let (_, wired) = report::kit::extract_circuit(&spec, &kit, &c, &dir.join("wired")).unwrap();
            assert_eq!(wired.reference(&stim, 10.0, &dir.join("wired_run")).unwrap(), expected, "{cell}, {}: the kit models wired differ from next_state {}", c.name, c.function.next_state);
            let mut miswired = c.clone();
            let nets = &mut miswired.parts[0].nets;
            if nets.len() > 1 {
                let (a, b) = (nets[0].1.clone(), nets[1].1.clone());
                nets[0].1 = b;
                nets[1].1 = a;
            }
            for (_, n) in nets.iter_mut() {
                *n = match n.as_str() {
                    "VSS" => "VDD".into(),
                    "VDD" => "VSS".into(),
                    x => x.into(),
                };
            }
            let (_, planted) = report::kit::extract_circuit(&spec, &kit, &miswired, &dir.join("miswired")).unwrap();
            assert_ne!(planted.reference(&stim, 10.0, &dir.join("miswired_run")).unwrap(), expected, "{cell}, {}: a miswired copy ({:?}) passes", c.name, miswired.parts[0].nets);
            println!("{cell}, {} ({:?}): the wired kit models give next_state {}; miswired they differ", c.name, c.parts.iter().map(|p| &p.nets).collect::<Vec<_>>(), c.function.next_state);
            checked.push((cell.to_string(), c.parts.clone()));
        }
    }
    // The mux in front of dfrbpq_1 (dfre_1), sdfbbp_1 tied for dfrs_1 and wired for sdfr_1, sdfrbpq_1 wired for sdfr_1.
    assert_eq!(checked.len(), 4, "{checked:?}");
}

/// The shift of a setup or hold mean that mismatch itself causes, in sigmas of its spread.
/// Measured (mean over the draws less the committed Liberty's figure, over sigma): skaff_dfr_1
/// over 200 draws +0.16, +0.22, +0.16, -0.16 (setup rise, setup fall, hold rise, hold fall;
/// each +-0.07, one standard error); skaff_dfre_1 over 100 draws +0.21, +0.27, +0.17, -0.13
/// (+-0.10). In subthreshold a device's current is exponential in its Vth, so the figures are
/// not linear in the draws and their mean is not the nominal device's figure. The allowance is
/// the largest shift measured plus two of its standard errors (0.27 + 0.20), rounded up.
const MEAN_SHIFT_SIGMAS: f64 = 0.5;

/// Each mean of the cell's spread within 3 sigma/sqrt(n) + 2 grid steps + MEAN_SHIFT_SIGMAS
/// sigma of the committed Liberty's figure, every sigma above zero; a nominal figure just past
/// the tolerance, doubled, or setup given for hold, fails naming the check; just inside, passes.
fn spread_means_match_the_liberty(m: &Measured) {
    let cell = &m.cell;
    let s = m.ours().spread.as_ref().unwrap_or_else(|| panic!("{cell}: no setup and hold spread"));
    assert_eq!(s.seeds.len(), skaff::mc::MIN_SPREAD_RUNS);
    let pin = s.pin.clone();
    for c in &s.checks {
        let st = c.stats_ns();
        assert!(st.sigma > 0.0 && st.n == s.seeds.len() && c.figures_s.iter().all(|x| x.is_finite()), "{cell} {}: {st:?}", c.name());
    }
    s.compare_with_liberty(MEAN_SHIFT_SIGMAS).unwrap();
    for k in 0..4 {
        let name = s.checks[k].name();
        let mean = skaff::mc::Stats::of(&s.checks[k].figures_s).mean;
        let tol = s.checks[k].tolerance_s(MEAN_SHIFT_SIGMAS);
        let planted = |nominal: f64| {
            let mut p = s.clone();
            p.checks[k].nominal_s = Some(nominal);
            p.compare_with_liberty(MEAN_SHIFT_SIGMAS)
        };
        for (what, nominal) in [("just past the tolerance", mean + 1.01 * tol), ("just past below", mean - 1.01 * tol), ("doubled", 2.0 * s.checks[k].nominal_s.unwrap())] {
            let e = planted(nominal).expect_err(&format!("{cell} {name}: a nominal figure {what} must fail")).to_string();
            assert!(e.contains(&format!("{pin} {name}: Monte Carlo mean")), "{cell} {name} {what}: {e}");
        }
        planted(mean + 0.99 * tol).unwrap();
        planted(mean - 0.99 * tol).unwrap();
    }
    // Setup given for hold (and hold for setup): the figures of the other check.
    let mut swapped = s.clone();
    for k in 0..2 {
        let (a, b) = (s.checks[k].nominal_s, s.checks[k + 2].nominal_s);
        swapped.checks[k].nominal_s = b;
        swapped.checks[k + 2].nominal_s = a;
    }
    let e = swapped.compare_with_liberty(MEAN_SHIFT_SIGMAS).unwrap_err().to_string();
    assert!(e.contains(&format!("{pin} setup ")) && e.contains(": Monte Carlo mean"), "{cell}, setup for hold: {e}");
    println!("{cell}: setup and hold spread means within the committed Liberty's figures; every plant fails");
}

/// Draw i of the spread is the devices of clk-to-Q run i: the spread's clk-to-Q references
/// (Liberty bench, 1 fF) follow the Monte Carlo's clk-to-Q (function bench, 5 fF) run by run,
/// and do not follow them one run off.
fn spread_uses_the_draws_of_the_clk_to_q_runs(m: &Measured) {
    let s = m.ours().spread.as_ref().unwrap();
    let runs = s.seeds.len();
    let tcq: Vec<f64> = m.ours().mc.runs[..runs].iter().map(|x| x.tcq_rise_ns.unwrap()).collect();
    let refs: Vec<f64> = s.references_s.iter().map(|x| x.0 * 1e9).collect();
    let same = correlation(&tcq, &refs);
    let shifted = correlation(&tcq[1..], &refs[..runs - 1]);
    println!("{}: clk-to-Q rise against the spread's reference: correlation {same:.3} on the same seeds, {shifted:.3} one run off", m.cell);
    assert!(same > 0.9 && shifted.abs() < 0.6, "{}: {same} {shifted}", m.cell);
}

fn correlation(a: &[f64], b: &[f64]) -> f64 {
    let (sa, sb) = (skaff::mc::Stats::of(a), skaff::mc::Stats::of(b));
    a.iter().zip(b).map(|(x, y)| (x - sa.mean) * (y - sb.mean)).sum::<f64>() / ((a.len() - 1) as f64 * sa.sigma * sb.sigma)
}

/// The first two draws of dfr_1's spread again on one worker, alone: the same figures, bit for
/// bit (the report's spread ran on every worker, each draw after other draws in its ngspice).
fn spread_draws_do_not_depend_on_workers(spec: &Spec, kit: &skaff::kit::Kit, m: &Measured) {
    let s = m.ours().spread.as_ref().unwrap();
    let dir = repo_root().join("build/tests/report/spread-one-worker");
    let part = skaff::mc::setup_hold_draws(spec, kit, &m.cell, PROFILE, &m.ours().extracted, &skaff::mc::corner(spec, spec.mc.vdd), &s.seeds[..2], 1, &dir).unwrap();
    for (k, c) in part.checks.iter().enumerate() {
        assert_eq!(c.figures_s[..], s.checks[k].figures_s[..2], "{}", c.name());
        assert_eq!(c.nominal_s, s.checks[k].nominal_s);
    }
    assert_eq!(part.references_s[..], s.references_s[..2]);
    println!("{}: two draws of the spread on one worker equal the report's, bit for bit", m.cell);
}
