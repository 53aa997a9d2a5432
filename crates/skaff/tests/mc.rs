//! Monte Carlo (issue 2, item 10; issue 7): a planted failing run that must fail the gate,
//! results independent of the number of workers, mean and sigma against a hand-written bench
//! (tests/cases/mc/dfr_tcq.sp) on the same draws, dfre_1 on the stimulus derived from its
//! function statement, nokit-mismatch, the command line, and a setup and hold spread of fewer
//! than 50 runs an error. The Monte Carlo gate of CI (issue 16): every cell at the spec's 200
//! runs on the gate stimulus (Stimulus::mc_gate), all cells' runs on one queue of workers, one
//! ngspice a worker; one planted run of every cell fails it; the session gives the batch
//! figures. The report's runs on the report stimulus, the kit peers' 30 runs and the setup and
//! hold spread of every cell (issue 9, item 6) are the runs of reports/*.md, judged in
//! tests/report.rs.

mod common;

use skaff::error::Error;
use skaff::ff::Function;
use skaff::kit::Kit;
use skaff::mc::{self, record, McOptions, McResult, McStimulus, PlantedShortPeriod, SpreadOptions, Stats};
use skaff::signoff::extract::{self, Extracted};
use skaff::signoff::function::VerilogModel;
use skaff::spec::{repo_root, Spec};
use skaff::spice;
use std::collections::BTreeMap;
use std::path::PathBuf;
use std::sync::{Mutex, OnceLock};

/// Tests of this file take turns: each already runs its ngspice in parallel workers.
static HEAVY: Mutex<()> = Mutex::new(());

fn workers() -> usize {
    std::env::var("SKAFF_WORKERS").ok().and_then(|v| v.parse().ok()).unwrap_or(3)
}

/// The spec and the kit, or None after printing nokit (a failure when CI=true).
fn kit() -> Option<(Spec, Kit)> {
    common::spec_and_kit()
}

fn build(dir: &str) -> PathBuf {
    repo_root().join("build/mc-tests").join(dir)
}

/// A cell under test: extracted, its function statement and its Verilog model.
type Dut = (Extracted, Function, VerilogModel);

/// The extracted kit peer of dfr_1 and its Verilog model, extracted once for all tests.
fn kit_peer(spec: &Spec, kit: &Kit) -> Dut {
    static PEER: OnceLock<Dut> = OnceLock::new();
    PEER.get_or_init(|| {
        let peer = &spec.cell("dfr_1").unwrap().kit_peer[0];
        let dir = build(peer);
        let ex = extract::extract(spec, kit, &kit.stdcell_gds(), peer, &dir.join("extract"), extract::BENCH_RC).unwrap();
        let model = VerilogModel::kit_cell(kit, peer, &dir.join("verilog")).unwrap();
        (ex, skaff::report::kit_cell_function(peer).unwrap(), model)
    })
    .clone()
}

const PROFILE: &str = "sensor-0v3";

/// A cell of sensor-0v3, drawn from its layout source and extracted as `skaff mc` and the
/// report extract it (its devices in a fixed order, so that a seed draws what it draws there).
fn drawn(spec: &Spec, kit: &Kit, cell: &str) -> Extracted {
    let top = spec.cell_name(cell);
    let dir = build(&top);
    let drawn = skaff::layout::draw_cell(spec, kit, cell, PROFILE, &dir.join("sizing")).unwrap();
    let gds = skaff::layout::write_gds(spec, &drawn, &dir.join("gds")).unwrap();
    extract::extract_for_bench(spec, kit, &gds, &top, &dir.join("extract")).unwrap()
}

/// The cell under test: skaff_dfr_1 with its committed Verilog view, once for all tests.
fn dut(spec: &Spec, kit: &Kit) -> Dut {
    static DUT: OnceLock<Dut> = OnceLock::new();
    DUT.get_or_init(|| (drawn(spec, kit, "dfr_1"), skaff::cells::function("dfr_1").unwrap(), VerilogModel::cell_view(spec, "dfr_1", PROFILE).unwrap())).clone()
}

fn run(spec: &Spec, kit: &Kit, cell: &Dut, opts: &McOptions, dir: &str) -> Result<McResult, Error> {
    mc::run(kit, &cell.0, &cell.1, &cell.2, &mc::corner(spec, spec.mc.vdd), opts, &build(dir))
}

fn opts(spec: &Spec, runs: usize) -> McOptions {
    McOptions { runs, seed: spec.mc.seed, workers: workers(), plant: None, stimulus: McStimulus::Report }
}

/// A result, or None after printing nokit-mismatch (a failure when CI=true).
fn or_skip(r: Result<McResult, Error>) -> Option<McResult> {
    match r {
        Err(Error::NoKitMismatch(s)) => {
            assert!(std::env::var("CI").as_deref() != Ok("true"), "nokit-mismatch in CI: {s}");
            println!("nokit-mismatch: {s}");
            None
        }
        r => Some(r.unwrap()),
    }
}

/// One run given a clock period far too short to capture: one failure, and the gate fails.
#[test]
fn one_planted_failure_fails_the_gate() {
    let Some((spec, kit)) = kit() else { return };
    let _turn = HEAVY.lock();
    let cell = dut(&spec, &kit);
    let mut o = opts(&spec, 4);
    o.plant = Some(PlantedShortPeriod { run: 2, period_us: spec.mc.period_us / 50.0 });
    let Some(r) = or_skip(run(&spec, &kit, &cell, &o, "planted")) else { return };
    println!("{}", r.summary());
    assert_eq!(r.failures(), 1);
    assert_eq!(r.failed_captures(), 1);
    assert!(r.runs[2].failure.is_some());
    // A capture that came wrong gives no clk-to-Q: the plant is not averaged in.
    assert_eq!((r.rise().n, r.runs[2].tcq_rise_ns), (3, None));
    let e = r.gate(spec.mc.failures_allowed).unwrap_err().to_string();
    assert!(e.contains("1 failing runs"), "{e}");
    // The same runs without the plant pass.
    let Some(clean) = or_skip(run(&spec, &kit, &cell, &opts(&spec, 4), "planted-clean")) else { return };
    clean.gate(spec.mc.failures_allowed).unwrap();
}

#[test]
fn workers_do_not_change_the_results() {
    let Some((spec, kit)) = kit() else { return };
    let _turn = HEAVY.lock();
    let cell = dut(&spec, &kit);
    let mut one = opts(&spec, 3);
    one.workers = 1;
    let mut three = opts(&spec, 3);
    three.workers = 3;
    let (Some(a), Some(b)) = (or_skip(run(&spec, &kit, &cell, &one, "workers1")), or_skip(run(&spec, &kit, &cell, &three, "workers3"))) else { return };
    for (x, y) in a.runs.iter().zip(&b.runs) {
        assert_eq!((x.seed, x.tcq_rise_ns, x.tcq_fall_ns, x.failure), (y.seed, y.tcq_rise_ns, y.tcq_fall_ns, y.failure));
    }
    // Different seeds draw different devices.
    assert_ne!(a.runs[0].tcq_rise_ns, a.runs[1].tcq_rise_ns);
}

/// skaff_dfre_1 on the Monte Carlo stimulus its function statement gives (captures through D
/// and through DE, DE = 0 holding against D), against its committed Verilog view: the runs
/// pass, and one run planted with a clock period too short to capture fails the gate as a
/// failed capture.
#[test]
fn dfre_1_runs_on_its_own_stimulus() {
    let Some((spec, kit)) = kit() else { return };
    let _turn = HEAVY.lock();
    let ex = drawn(&spec, &kit, "dfre_1");
    let f = skaff::cells::function("dfre_1").unwrap();
    let model = VerilogModel::cell_view(&spec, "dfre_1", PROFILE).unwrap();
    let cell = (ex, f, model);
    let mut o = opts(&spec, 3);
    o.plant = Some(PlantedShortPeriod { run: 1, period_us: spec.mc.period_us / 50.0 });
    let Some(r) = or_skip(run(&spec, &kit, &cell, &o, "dfre_1")) else { return };
    println!("{}", r.summary());
    assert_eq!((r.failures(), r.failed_captures()), (1, 1));
    assert!(r.runs[1].failure.is_some() && r.runs[0].failure.is_none() && r.runs[2].failure.is_none());
    assert_eq!(r.rise().n, 2, "the planted run gives no clk-to-Q");
    assert!(r.runs[0].tcq_rise_ns.is_some() && r.runs[0].tcq_fall_ns.is_some());
    assert!(r.gate(spec.mc.failures_allowed).is_err());
}

/// The hand-written bench on the draws of the first runs: per run within 2%, mean within 2%,
/// sigma within 10%. Rise and fall differ by far more than that, so a swap is caught too.
#[test]
fn mean_and_sigma_match_the_hand_bench() {
    let Some((spec, kit)) = kit() else { return };
    let _turn = HEAVY.lock();
    let cell = dut(&spec, &kit);
    let runs = 5;
    let Some(r) = or_skip(run(&spec, &kit, &cell, &opts(&spec, runs), "hand")) else { return };

    let deck = std::fs::read_to_string(repo_root().join("tests/cases/mc/dfr_tcq.sp")).unwrap();
    let dir = build("hand/bench");
    spice::prepare(&kit, &dir).unwrap();
    std::fs::write(dir.join("dut.inc"), dut_include(&cell.0)).unwrap();
    let (mut rise, mut fall) = (vec![], vec![]);
    for run in &r.runs {
        std::fs::write(dir.join("seed.inc"), format!(".option seed={}\n", run.seed)).unwrap();
        let out = spice::run(&kit, &dir, "dfr_tcq.sp", &deck).unwrap();
        let (hr, hf) = (out.get("hand_rise").unwrap() * 1e9, out.get("hand_fall").unwrap() * 1e9);
        let (q0, q1, q2) = (out.get("hand_q0").unwrap(), out.get("hand_q1").unwrap(), out.get("hand_q2").unwrap());
        assert!(q0 < 0.06 && q1 > 0.24 && q2 < 0.06, "hand bench seed {}: Q {q0} {q1} {q2}", run.seed);
        let (mr, mf) = (run.tcq_rise_ns.unwrap(), run.tcq_fall_ns.unwrap());
        println!("seed {}: rise {mr:.1} (hand {hr:.1}) ns, fall {mf:.1} (hand {hf:.1}) ns", run.seed);
        assert!((mr / hr - 1.0).abs() < 0.02, "seed {}: rise {mr} against hand {hr}", run.seed);
        assert!((mf / hf - 1.0).abs() < 0.02, "seed {}: fall {mf} against hand {hf}", run.seed);
        rise.push(hr);
        fall.push(hf);
    }
    let (hr, hf) = (Stats::of(&rise), Stats::of(&fall));
    let (mr, mf) = (r.rise(), r.fall());
    println!("mc rise {:.1} +- {:.1}, hand {:.1} +- {:.1}; mc fall {:.1} +- {:.1}, hand {:.1} +- {:.1} ns", mr.mean, mr.sigma, hr.mean, hr.sigma, mf.mean, mf.sigma, hf.mean, hf.sigma);
    assert!((mr.mean / hr.mean - 1.0).abs() < 0.02 && (mf.mean / hf.mean - 1.0).abs() < 0.02);
    assert!((mr.sigma / hr.sigma - 1.0).abs() < 0.10 && (mf.sigma / hf.sigma - 1.0).abs() < 0.10);
    // The comparison can tell rise from fall.
    assert!((hr.mean / hf.mean - 1.0).abs() > 0.05, "rise and fall too close to catch a swap: {} {}", hr.mean, hf.mean);
}

/// dut.inc for the hand bench: the extracted netlist and a wrapper with the bench's pin order,
/// read from the .subckt line here (not through the tool's instance code).
fn dut_include(ex: &Extracted) -> String {
    let text = std::fs::read_to_string(&ex.spice).unwrap();
    let header = text.lines().find(|l| l.starts_with(&format!(".subckt {} ", ex.cell))).unwrap();
    let pins: Vec<String> = header
        .split_whitespace()
        .skip(2)
        .map(|p| match p {
            "D" | "CLK" | "Q" | "VDD" | "VSS" => p.to_lowercase(),
            "RESET_B" => "rb".into(),
            other => format!("open_{other}"),
        })
        .collect();
    format!(".include {}\n.subckt dut d clk rb q vdd vss\nXcell {} {}\n.ends\n", ex.spice.display(), pins.join(" "), ex.cell)
}

#[test]
fn a_kit_without_mismatch_reports_nokit_mismatch() {
    let Some((spec, kit)) = kit() else { return };
    // A kit tree whose MOS library has no mismatch section.
    let root = build("nomismatch/pdk");
    let fake = Kit { root: root.clone(), dir: root.join(&spec.kit.name) };
    std::fs::create_dir_all(fake.models_dir()).unwrap();
    std::fs::write(fake.models_dir().join("cornerMOSlv.lib"), "* no mismatch here\n.LIB mos_tt\n.ENDL mos_tt\n").unwrap();
    let cell = kit_peer(&spec, &kit);
    let e = run(&spec, &fake, &cell, &opts(&spec, 2), "nomismatch").unwrap_err();
    assert!(matches!(e, Error::NoKitMismatch(_)), "{e}");
    assert!(e.to_string().starts_with("nokit-mismatch"), "{e}");
}

/// The command line: `skaff mc` prints the figures and the gate; bad input names the input.
#[test]
fn skaff_mc_command() {
    let Some((_spec, _kit)) = kit() else { return };
    let _turn = HEAVY.lock();
    let skaff = env!("CARGO_BIN_EXE_skaff");
    let out = std::process::Command::new(skaff).args(["mc", "dfr_1", "--vdd", "0.3", "--runs", "3", "--seed", "7", "--workers", "3", "--no-setup-hold"]).output().unwrap();
    let text = String::from_utf8_lossy(&out.stdout);
    println!("{text}{}", String::from_utf8_lossy(&out.stderr));
    assert!(out.status.success());
    for want in ["mc skaff_dfr_1", "clk-to-Q rise: mean", "clk-to-Q fall: mean", "failed captures 0, lost states 0", "gate: 0 failures, 0 allowed: pass"] {
        assert!(text.contains(want), "missing '{want}'");
    }
    for (args, want) in [(vec!["mc", "dfr_1", "--vdd", "0.3", "--setup-hold-runs", "49"], "needs at least 50 runs"), (vec!["mc", "dfr_9", "--vdd", "0.3"], "unknown cell 'dfr_9'"), (vec!["mc", "dfr_1", "--vdd", "0.5"], "--vdd 0.5: no profile"), (vec!["mc", "dfr_1", "--vdd", "0.3", "--peer", "sg13g2_inv_1"], "not a kit column"), (vec!["mc", "dfr_1", "--profile", "nominal", "--record"], "--record: the gate holds the cells of sensor-0v3 (spec [mc] vdd), not nominal"), (vec!["mc", "dfr_1", "--record", "--runs", "3"], "cannot be used with")] {
        let out = std::process::Command::new(skaff).args(&args).output().unwrap();
        let err = String::from_utf8_lossy(&out.stderr);
        assert!(!out.status.success() && err.contains(want), "{args:?}: {err}");
    }
}


/// Fewer than mc::MIN_SPREAD_RUNS runs: an error naming the option, before any simulation.
#[test]
fn a_spread_of_fewer_than_50_runs_is_an_error() {
    let Some((spec, kit)) = kit() else { return };
    let ex = Extracted { cell: "skaff_dfr_1".into(), spice: build("none.spice"), pins: vec![], rc: false, devices: 0, resistors: 0, capacitors: 0, total_cap_ff: 0.0 };
    let o = SpreadOptions { runs: 49, seed: spec.mc.seed, workers: 1 };
    let e = mc::setup_hold_spread(&spec, &kit, "dfr_1", PROFILE, &ex, &mc::corner(&spec, spec.mc.vdd), &o, &build("spread/too-few")).unwrap_err();
    assert!(matches!(e, Error::Input(_)) && e.to_string().contains("--setup-hold-runs 49: the setup and hold spread needs at least 50 runs"), "{e}");
    assert!(!build("spread/too-few").exists(), "nothing written");
}

/// Every cell of sensor-0v3, drawn and extracted as `dut` draws dfr_1, with its function
/// statement and committed Verilog view.
fn every_cell(spec: &Spec, kit: &Kit) -> Vec<Dut> {
    skaff::cells::CELLS.iter().map(|c| (drawn(spec, kit, c), skaff::cells::function(c).unwrap(), VerilogModel::cell_view(spec, c, PROFILE).unwrap())).collect()
}

fn gate_opts(spec: &Spec, runs: usize) -> McOptions {
    McOptions { runs, seed: spec.mc.seed, workers: skaff::characterization::default_workers(), plant: None, stimulus: McStimulus::Gate }
}

fn run_cells(spec: &Spec, kit: &Kit, cells: &[Dut], opts: &McOptions, dir: &str) -> Result<Vec<McResult>, Error> {
    let cells: Vec<mc::McCell> = cells.iter().map(|(ex, f, m)| (ex, f, m)).collect();
    // Outputs of an earlier run must not sit beside these.
    let _ = std::fs::remove_dir_all(build(dir));
    mc::run_cells(kit, &cells, &mc::corner(spec, spec.mc.vdd), opts, &build(dir))
}

/// The runs of the Monte Carlo gate that this landing simulates: every cell's first
/// record::RESIMULATED runs in CI, all spec [mc] runs in the release check, at the spec's [mc]
/// corner and seed on the gate stimulus (Stimulus::mc_gate: only the events of the verdict),
/// all cells' runs on one queue of workers, one ngspice a worker. Simulated once for the tests
/// below; prints what it cost.
fn gate_runs(spec: &Spec, kit: &Kit) -> Option<&'static (Vec<Dut>, Vec<McResult>)> {
    static RUNS: OnceLock<Option<(Vec<Dut>, Vec<McResult>)>> = OnceLock::new();
    RUNS.get_or_init(|| {
        let cells = every_cell(spec, kit);
        let runs = if release_check() { spec.mc.runs as usize } else { record::RESIMULATED };
        let start = std::time::Instant::now();
        let results = or_skip_all(run_cells(spec, kit, &cells, &gate_opts(spec, runs), "gate"))?;
        let wall = start.elapsed().as_secs_f64();
        let mut total = skaff::spice::Counts::default();
        for r in &results {
            let c = r.counts.expect("a gate run counts its sessions");
            println!("{}", r.summary());
            println!("  gate cost: {:.1} CPU-s ({:.2} a run), {} transients, {} time points", c.cpu_s, c.cpu_s / r.runs.len() as f64, c.transients, c.time_points);
            total.add(&c);
            assert_eq!(r.runs.len(), runs);
            assert_eq!(c.transients, r.runs.len(), "{}: one transient a run", r.cell);
        }
        println!("gate runs of {} cells x {runs}: {:.1} CPU-s, {} transients, {} time points, {wall:.1} s wall on {} workers", results.len(), total.cpu_s, total.transients, total.time_points, results[0].workers);
        Some((cells, results))
    })
    .as_ref()
}

fn release_check() -> bool {
    std::env::var("SKAFF_RELEASE_CHECK").is_ok_and(|v| v == "1")
}

/// Every cell's simulated netlist, by cell name (the text the runs read).
fn gate_netlists(cells: &[Dut]) -> BTreeMap<String, String> {
    cells.iter().map(|(ex, _, _)| (ex.cell.clone(), std::fs::read_to_string(&ex.spice).unwrap())).collect()
}

/// Judges every cell's gate record under `records_root` (the repository or a planted copy)
/// against the inputs now (`netlists`: each cell's simulated netlist) and the runs simulated
/// now: every miss, each naming its record.
fn judge_records(spec: &Spec, kit: &Kit, records_root: &std::path::Path, netlists: &BTreeMap<String, String>, results: &[McResult]) -> Vec<String> {
    let profile = record::gate_profile(spec).unwrap();
    let mut misses = Vec::new();
    for (cell, result) in skaff::cells::CELLS.iter().zip(results) {
        assert_eq!(result.cell, spec.cell_name(cell));
        let rel = record::rel_path(spec, cell, &profile);
        let what = rel.display().to_string();
        let text = match std::fs::read_to_string(records_root.join(&rel)) {
            Ok(t) => t,
            Err(e) => {
                misses.push(format!("{what}: cannot be read ({e}); run `{}`", record::command(cell, &profile)));
                continue;
            }
        };
        let rec = match record::parse(&text, &what) {
            Ok(r) => r,
            Err(e) => {
                misses.push(format!("{what}: unreadable ({e}); run `{}`", record::command(cell, &profile)));
                continue;
            }
        };
        let inputs = record::inputs(&repo_root(), spec, kit, cell, &profile, &netlists[&result.cell]).unwrap();
        misses.extend(record::check(spec, cell, &profile, &rec, &inputs, &what));
        misses.extend(record::compare_runs(&rec, &result.runs, &what));
        if result.runs.len() == spec.mc.runs as usize {
            // The release check: every run again, the record byte for byte.
            let written = record::write(spec, cell, &profile, result, &inputs);
            if written != text {
                let again = build("gate/records").join(rel.file_name().unwrap());
                std::fs::create_dir_all(again.parent().unwrap()).unwrap();
                std::fs::write(&again, &written).unwrap();
                misses.push(format!("{what}: every run simulated again gives {} instead (diff them)", again.display()));
            }
        }
    }
    misses
}

/// The Monte Carlo gate of CI (spec [mc]: 200 runs at 0.3 V tt, zero failing, every
/// sensor-0v3 cell), held by each cell's record (skaff::mc::record): its digests against the
/// inputs now, its verdict recomputed from its runs and judged against the spec, its first runs
/// simulated again and every run in the release check.
#[test]
fn monte_carlo_gate_records_hold_and_their_runs_come_out_as_written() {
    let Some((spec, kit)) = kit() else { return };
    let _turn = HEAVY.lock();
    let Some((cells, results)) = gate_runs(&spec, &kit) else { return };
    for r in results {
        for run in &r.runs {
            assert!(run.tcq_rise_ns.is_some() && run.tcq_fall_ns.is_some(), "{} run {} (seed {}) not measured: {:?}", r.cell, run.index, run.seed, run.first_mismatch);
        }
    }
    let misses = judge_records(&spec, &kit, &repo_root(), &gate_netlists(cells), results);
    assert!(misses.is_empty(), "the Monte Carlo gate's records:\n{}", misses.join("\n"));
    println!("{} records hold; runs 0-{} of each simulated again, as written", results.len(), results[0].runs.len() - 1);
}

/// A copy of the committed records in build/mc-tests/plants/<name>, for a plant to edit.
fn records_copy(name: &str) -> PathBuf {
    let root = build("plants").join(name);
    let _ = std::fs::remove_dir_all(&root);
    let dir = root.join(record::DIR);
    std::fs::create_dir_all(&dir).unwrap();
    for e in std::fs::read_dir(repo_root().join(record::DIR)).unwrap() {
        let p = e.unwrap().path();
        std::fs::copy(&p, dir.join(p.file_name().unwrap())).unwrap();
    }
    root
}

/// In the copy at `root`, `cell`'s record with `edit` applied to its text.
fn plant_record(spec: &Spec, root: &std::path::Path, cell: &str, edit: impl Fn(&str) -> String) {
    let p = root.join(record::rel_path(spec, cell, &record::gate_profile(spec).unwrap()));
    let text = std::fs::read_to_string(&p).unwrap();
    let edited = edit(&text);
    assert_ne!(edited, text, "{cell}: the plant changed nothing");
    std::fs::write(&p, edited).unwrap();
}

/// The misses of a plant: at least one, every one naming `cell`'s record and `reason`.
fn assert_only(spec: &Spec, name: &str, misses: &[String], cell: &str, reason: &str) {
    let rel = record::rel_path(spec, cell, &record::gate_profile(spec).unwrap()).display().to_string();
    assert!(!misses.is_empty(), "{name}: no miss");
    for m in misses {
        assert!(m.starts_with(&rel) && m.contains(reason), "{name}: a miss for another record or reason than {rel}, '{reason}': {m}");
    }
    println!("{name}: {} miss(es), each of {rel} for '{reason}'", misses.len());
}

/// Each way a record can be wrong, planted on one cell while the others stay as committed:
/// one run failing (the gate fails for that cell alone), a verdict that does not follow from
/// the runs, a run outcome edited (the digests as they are now), an input changed (a device of
/// the netlist 5 nm wider), the record removed, a line garbled.
#[test]
fn each_planted_record_fault_fails_its_cell_alone() {
    let Some((spec, kit)) = kit() else { return };
    let _turn = HEAVY.lock();
    let Some((cells, results)) = gate_runs(&spec, &kit) else { return };
    let netlists = gate_netlists(cells);
    // The plants are judged against CI's runs (the first record::RESIMULATED) in both scopes:
    // in the release check every run is simulated, and a planted run past them would be named
    // again as differing from the simulation.
    let ci_runs: Vec<McResult> = results.iter().map(|r| McResult { runs: r.runs[..record::RESIMULATED].to_vec(), ..r.clone() }).collect();
    let judge = |root: &std::path::Path, n: &BTreeMap<String, String>| judge_records(&spec, &kit, root, n, &ci_runs);
    let beyond = record::RESIMULATED + 40;
    // A deliberate test bug: sdfr_1's run past the re-simulated ones failing, its verdict as the
    // runs give it (fail).
    let root = records_copy("one_failing");
    plant_record(&spec, &root, "sdfr_1", |t| {
        let line = t.lines().find(|l| l.starts_with(&format!("run {beyond} "))).unwrap();
        let v = t.lines().last().unwrap();
        t.replace(line, &line.replace(", pass", ", failed capture (planted)")).replace(v, &v.replace("failed captures 0", "failed captures 1").replace("; 0 failing", "; 1 failing").replace(": pass", ": fail"))
    });
    assert_only(&spec, "one failing run", &judge(&root, &netlists), "sdfr_1", &format!("the gate fails: 1 failing runs of 200, spec [mc] allows 0: run {beyond}"));
    // A deliberate test bug: dfre_1's verdict says a run failed that its runs do not show.
    let root = records_copy("verdict");
    plant_record(&spec, &root, "dfre_1", |t| t.replace("failed captures 0", "failed captures 1").replace("; 0 failing", "; 1 failing").replace(": pass", ": fail"));
    assert_only(&spec, "verdict edited", &judge(&root, &netlists), "dfre_1", "the verdict does not follow from the runs");
    // A deliberate test bug: dfr_1's run 3 with its rise one digit off.
    let root = records_copy("outcome");
    plant_record(&spec, &root, "dfr_1", |t| {
        let line = t.lines().find(|l| l.starts_with("run 3 ")).unwrap();
        let rise = line.split("rise ").nth(1).unwrap().split(' ').next().unwrap();
        let d = rise.chars().next().unwrap();
        let other = if d == '9' { '8' } else { char::from(d as u8 + 1) };
        t.replace(line, &line.replacen(&format!("rise {rise}"), &format!("rise {}", rise.replacen(d, &other.to_string(), 1)), 1))
    });
    assert_only(&spec, "run 3 edited", &judge(&root, &netlists), "dfr_1", "run 3 simulated now gives");
    // A deliberate test bug: one device of dfrs_1's netlist 5 nm wider.
    let mut wider = netlists.clone();
    let name = spec.cell_name("dfrs_1");
    let text = wider[&name].clone();
    let line = text.lines().find(|l| l.starts_with('X') && l.contains(" w=")).unwrap().to_string();
    let w = line.split_whitespace().find_map(|t| t.strip_prefix("w=")).unwrap().to_string();
    let um: f64 = w.trim_end_matches('u').parse().unwrap();
    wider.insert(name, text.replacen(&line, &line.replace(&format!("w={w}"), &format!("w={}u", um + 0.005)), 1));
    assert_only(&spec, "netlist changed", &judge(&repo_root(), &wider), "dfrs_1", "input netlist changed since the record was written; run `make records CELL=dfrs_1 PROFILE=sensor-0v3`");
    // A deliberate test bug: sdfr_1's record removed; then dfr_1's with a run line cut short.
    let root = records_copy("removed");
    std::fs::remove_file(root.join(record::rel_path(&spec, "sdfr_1", "sensor-0v3"))).unwrap();
    assert_only(&spec, "record removed", &judge(&root, &netlists), "sdfr_1", "cannot be read");
    let root = records_copy("garbled");
    plant_record(&spec, &root, "dfr_1", |t| {
        let line = t.lines().find(|l| l.starts_with("run 120 ")).unwrap();
        t.replace(line, &line[..line.len() / 2])
    });
    assert_only(&spec, "run line cut short", &judge(&root, &netlists), "dfr_1", "line 124: not a run line");
}

/// Every cell's gate with one run planted with a clock period too short to capture among
/// passing runs: the gate fails, and the summary names that run.
#[test]
fn the_gate_fails_on_one_planted_run_of_every_cell() {
    let Some((spec, kit)) = kit() else { return };
    let _turn = HEAVY.lock();
    let cells = every_cell(&spec, &kit);
    let mut o = gate_opts(&spec, 3);
    o.plant = Some(PlantedShortPeriod { run: 1, period_us: spec.mc.period_us / 50.0 });
    let Some(results) = or_skip_all(run_cells(&spec, &kit, &cells, &o, "gate-planted")) else { return };
    for r in &results {
        println!("{}", r.summary());
        assert_eq!(r.failures(), 1, "{}", r.cell);
        assert!(r.runs[1].failure.is_some() && r.runs[0].failure.is_none() && r.runs[2].failure.is_none(), "{}", r.cell);
        let e = r.gate(spec.mc.failures_allowed).unwrap_err().to_string();
        assert!(e.contains("1 failing runs"), "{e}");
        assert!(r.summary().contains(&format!("run 1 (seed {})", r.runs[1].seed)), "{}", r.summary());
    }
}

/// One ngspice a worker gives the figures of a new ngspice a run: the gate's decks run again
/// in batch give the same measurements, digit for digit.
#[test]
fn a_gate_session_gives_the_batch_figures() {
    let Some((spec, kit)) = kit() else { return };
    let _turn = HEAVY.lock();
    let cells = vec![dut(&spec, &kit)];
    let Some(results) = or_skip_all(run_cells(&spec, &kit, &cells, &gate_opts(&spec, 3), "gate-session")) else { return };
    let dir = build("gate-session/batch");
    spice::prepare(&kit, &dir).unwrap();
    for run in &results[0].runs {
        let deck = std::fs::read_to_string(&run.deck).unwrap();
        let session = spice::parse_measures(&std::fs::read_to_string(run.deck.with_extension("out")).unwrap());
        let batch = spice::run(&kit, &dir, run.deck.file_name().unwrap().to_str().unwrap(), &deck).unwrap();
        // Every .meas of the deck, as both print it (batch prints more: its run statistics).
        let measured: Vec<String> = deck.lines().filter_map(|l| l.strip_prefix(".meas tran ")).map(|l| l.split_whitespace().next().unwrap().to_lowercase()).collect();
        assert!(measured.len() > 10);
        for m in &measured {
            assert_eq!(session.get(m), batch.measures.get(m), "run {} (seed {}): {m}", run.index, run.seed);
            assert!(session.contains_key(m), "run {}: {m} not measured", run.index);
        }
    }
}

fn or_skip_all(r: Result<Vec<McResult>, Error>) -> Option<Vec<McResult>> {
    match r {
        Err(Error::NoKitMismatch(s)) => {
            assert!(std::env::var("CI").as_deref() != Ok("true"), "nokit-mismatch in CI: {s}");
            println!("nokit-mismatch: {s}");
            None
        }
        r => Some(r.unwrap()),
    }
}
