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
use skaff::mc::{self, McOptions, McResult, McStimulus, PlantedShortPeriod, SpreadOptions, Stats};
use skaff::signoff::extract::{self, Extracted};
use skaff::signoff::function::VerilogModel;
use skaff::spec::{repo_root, Spec};
use skaff::spice;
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
    for (args, want) in [(vec!["mc", "dfr_1", "--vdd", "0.3", "--setup-hold-runs", "49"], "needs at least 50 runs"), (vec!["mc", "dfr_9", "--vdd", "0.3"], "unknown cell 'dfr_9'"), (vec!["mc", "dfr_1", "--vdd", "0.5"], "--vdd 0.5: no profile"), (vec!["mc", "dfr_1", "--vdd", "0.3", "--peer", "sg13g2_inv_1"], "not a kit column")] {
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

/// The Monte Carlo gate of CI: every cell at the spec's [mc] corner, runs and seed, on the
/// gate stimulus (Stimulus::mc_gate: only the events of the verdict), all cells' runs on one
/// queue of workers, one ngspice a worker. Every run measured (clk-to-Q rise and fall), and
/// no more failing runs than spec.mc.failures_allowed. Prints what it cost.
#[test]
fn monte_carlo_gate_of_every_cell() {
    let Some((spec, kit)) = kit() else { return };
    let _turn = HEAVY.lock();
    let cells = every_cell(&spec, &kit);
    let start = std::time::Instant::now();
    let Some(results) = or_skip_all(run_cells(&spec, &kit, &cells, &gate_opts(&spec, spec.mc.runs as usize), "gate")) else { return };
    let wall = start.elapsed().as_secs_f64();
    let mut total = skaff::spice::Counts::default();
    for r in &results {
        let c = r.counts.expect("a gate run counts its sessions");
        println!("{}", r.summary());
        println!("  gate cost: {:.1} CPU-s ({:.2} a run), {} transients, {} time points", c.cpu_s, c.cpu_s / r.runs.len() as f64, c.transients, c.time_points);
        total.add(&c);
        assert_eq!(r.runs.len(), spec.mc.runs as usize);
        assert_eq!(c.transients, r.runs.len(), "{}: one transient a run", r.cell);
        for run in &r.runs {
            assert!(run.tcq_rise_ns.is_some() && run.tcq_fall_ns.is_some(), "{} run {} (seed {}) not measured: {:?}", r.cell, run.index, run.seed, run.first_mismatch);
        }
        r.gate(spec.mc.failures_allowed).unwrap();
    }
    println!("gate of {} cells x {} runs: {:.1} CPU-s, {} transients, {} time points, {wall:.1} s wall on {} workers", results.len(), spec.mc.runs, total.cpu_s, total.transients, total.time_points, results[0].workers);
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
