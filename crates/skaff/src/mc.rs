//! Monte Carlo of an extracted cell under the kit's MOS mismatch (spec [mc]): per run the
//! clk-to-Q rise and fall, a failed capture (an output wrong after a clock edge) and lost state
//! (an output moving while it must hold), on the bench of the extracted-function check with
//! the Monte Carlo stimulus derived from the cell's function statement
//! (function::Stimulus::monte_carlo: captures through every synchronous input, held state).
//! CI's gate runs the stimulus of its verdict alone (McStimulus::Gate, Stimulus::mc_gate), every
//! cell's runs on one queue (run_cells), each worker keeping one ngspice (spice::Session: the
//! model library is parsed once a worker, not once a run; the measurements are the same digits).
//!
//! Beside clk-to-Q, the spread of setup and hold (`setup_hold_spread`): the characterizer's own
//! searches (the 10% push-out of clk-to-Q, on the grid of its bisection) at one constraint table
//! point, the cell drawn with the seeds of the first runs.
//!
//! Run i draws with its own seed, derived from the base seed and i (`.option seed=N` fixes the
//! draws; `set rndseed` does not). Runs are split over workers, one run folder and one ngspice
//! thread each; a run's deck does not depend on the worker, so neither do the results. Each
//! run leaves its deck and its ngspice output (.out) in its worker's folder.

pub mod record;

use crate::characterization::netlist_source::CellNetlist;
use crate::characterization::search::{Check, Search};
use crate::characterization::{self, Draws, Roles};
use crate::error::{Error, Result};
use crate::ff::Function;
use crate::kit::Kit;
use crate::progress::Progress;
use crate::signoff::extract::Extracted;
use crate::signoff::function::{self, BenchCorner, Failure, Stimulus, VerilogModel};
use crate::spec::Spec;
use crate::spice::{self, Counts, Session};
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::sync::Mutex;

/// A run deliberately given a clock period too short to capture: the planted failure that
/// proves the gate can fail.
#[derive(Clone, Copy, Debug)]
pub struct PlantedShortPeriod {
    pub run: usize,
    pub period_us: f64,
}

/// The stimulus of the runs.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub enum McStimulus {
    /// function::Stimulus::monte_carlo, each run a new ngspice (`skaff mc`, the report).
    #[default]
    Report,
    /// function::Stimulus::mc_gate, checked to hold every event of the verdict
    /// (Stimulus::check_gate), one ngspice a worker (CI's gate).
    Gate,
}

#[derive(Clone, Debug)]
pub struct McOptions {
    pub runs: usize,
    pub seed: u64,
    pub workers: usize,
    pub plant: Option<PlantedShortPeriod>,
    pub stimulus: McStimulus,
}

/// The outcome of one run.
#[derive(Clone, Debug, PartialEq)]
pub struct McRun {
    pub index: usize,
    pub seed: u64,
    pub tcq_rise_ns: Option<f64>,
    pub tcq_fall_ns: Option<f64>,
    /// How the run failed, by its first wrong Q; None when Q was right everywhere.
    pub failure: Option<Failure>,
    pub first_mismatch: Option<String>,
    pub deck: PathBuf,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Stats {
    pub n: usize,
    pub mean: f64,
    /// Sample standard deviation (n - 1).
    pub sigma: f64,
}

impl Stats {
    pub fn of(values: &[f64]) -> Stats {
        let n = values.len();
        let mean = if n > 0 { values.iter().sum::<f64>() / n as f64 } else { f64::NAN };
        let sigma = if n > 1 { (values.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / (n - 1) as f64).sqrt() } else { f64::NAN };
        Stats { n, mean, sigma }
    }
}

#[derive(Clone, Debug)]
pub struct McResult {
    pub cell: String,
    pub corner: BenchCorner,
    pub seed: u64,
    pub workers: usize,
    pub runs: Vec<McRun>,
    /// What the runs cost in their ngspice sessions (McStimulus::Gate: CPU, transients, time
    /// points, read from the session around each run); None for batch runs.
    pub counts: Option<Counts>,
}

impl McResult {
    fn count(&self, f: Failure) -> usize {
        self.runs.iter().filter(|r| r.failure == Some(f)).count()
    }
    pub fn failed_captures(&self) -> usize {
        self.count(Failure::FailedCapture)
    }
    pub fn lost_states(&self) -> usize {
        self.count(Failure::LostState)
    }
    pub fn failed_resets(&self) -> usize {
        self.count(Failure::FailedReset)
    }
    /// Runs with any wrong Q: the number the gate limits.
    pub fn failures(&self) -> usize {
        self.runs.iter().filter(|r| r.failure.is_some()).count()
    }
    /// clk-to-Q rise over the runs that captured right, ns.
    pub fn rise(&self) -> Stats {
        Stats::of(&self.runs.iter().filter_map(|r| r.tcq_rise_ns).collect::<Vec<_>>())
    }
    pub fn fall(&self) -> Stats {
        Stats::of(&self.runs.iter().filter_map(|r| r.tcq_fall_ns).collect::<Vec<_>>())
    }

    pub fn summary(&self) -> String {
        let (r, f) = (self.rise(), self.fall());
        let mut s = format!(
            "mc {} ({}, {}): {} runs, seed {}, {} workers\n",
            self.cell,
            self.corner.name,
            self.corner.conditions(),
            self.runs.len(),
            self.seed,
            self.workers
        );
        s += &format!("  clk-to-Q rise: mean {:.1} ns, sigma {:.1} ns ({} runs)\n", r.mean, r.sigma, r.n);
        s += &format!("  clk-to-Q fall: mean {:.1} ns, sigma {:.1} ns ({} runs)\n", f.mean, f.sigma, f.n);
        s += &format!(
            "  failed captures {}, lost states {}, failed resets {}: failures {}",
            self.failed_captures(),
            self.lost_states(),
            self.failed_resets(),
            self.failures()
        );
        for r in self.runs.iter().filter(|r| r.failure.is_some()) {
            s += &format!("\n  run {} (seed {}): {}", r.index, r.seed, r.first_mismatch.as_deref().unwrap_or(""));
        }
        s
    }

    /// The gate: failed captures plus lost states (plus failed resets) within `allowed`.
    pub fn gate(&self, allowed: u32) -> Result<()> {
        if self.failures() > allowed as usize {
            return Err(Error::Tool(format!(
                "mc {}: {} failing runs of {} (allowed {allowed}): failed captures {}, lost states {}, failed resets {}",
                self.cell,
                self.failures(),
                self.runs.len(),
                self.failed_captures(),
                self.lost_states(),
                self.failed_resets()
            )));
        }
        Ok(())
    }
}

/// The seed of run `i`: a splitmix64 step of the base seed and i, kept to a positive 31-bit int
/// (ngspice reads it as an int).
pub fn run_seed(seed: u64, i: usize) -> u64 {
    let mut z = seed.wrapping_mul(0x9E37_79B9_7F4A_7C15).wrapping_add(i as u64 + 1).wrapping_add(0x9E37_79B9_7F4A_7C15);
    z = (z ^ (z >> 30)).wrapping_mul(0xBF58_476D_1CE4_E5B9);
    z = (z ^ (z >> 27)).wrapping_mul(0x94D0_49BB_1331_11EB);
    z ^= z >> 31;
    (z & 0x7FFF_FFFF).max(1)
}

/// The Monte Carlo corner of the spec at `vdd`: [mc] models, temperature and period.
pub fn corner(spec: &Spec, vdd: f64) -> BenchCorner {
    BenchCorner {
        name: format!("mc_{}V_{}C", vdd, spec.mc.temp_c),
        models: spec.mc.models.clone(),
        vdd,
        temp_c: spec.mc.temp_c,
        period_us: spec.mc.period_us,
    }
}

/// Runs the Monte Carlo of an extracted cell in `dir` (one folder a worker): the stimulus from
/// the cell's function `statement`, the reference from `model` in Icarus. Errors with
/// nokit-mismatch when the kit has no mismatch section for the corner's models.
pub fn run(kit: &Kit, cell: &Extracted, statement: &Function, model: &VerilogModel, corner: &BenchCorner, opts: &McOptions, dir: &Path) -> Result<McResult> {
    let job = job(kit, cell, statement, model, corner, opts, &dir.join("icarus"))?;
    Ok(run_jobs(kit, vec![job], corner, opts, dir)?.remove(0))
}

/// One cell of a Monte Carlo run over several cells: extracted, its function statement and
/// its Verilog model.
pub type McCell<'a> = (&'a Extracted, &'a Function, &'a VerilogModel);

/// The Monte Carlo of several cells, each at `opts.runs` runs with the same seeds, all runs
/// sharing the workers (one queue; the worker folders `dir`/w<k>, each cell's Icarus run in
/// `dir`/<cell>/icarus). A plant applies to that run of every cell. The results in the
/// order of `cells`.
pub fn run_cells(kit: &Kit, cells: &[McCell], corner: &BenchCorner, opts: &McOptions, dir: &Path) -> Result<Vec<McResult>> {
    let jobs = cells.iter().map(|(ex, f, m)| job(kit, ex, f, m, corner, opts, &dir.join(&ex.cell).join("icarus"))).collect::<Result<Vec<_>>>()?;
    run_jobs(kit, jobs, corner, opts, dir)
}

/// A cell's runs, ready to simulate: its stimulus and the model's trace.
struct Job<'a> {
    cell: &'a Extracted,
    stim: Stimulus,
    reference: Vec<Vec<Option<bool>>>,
}

fn job<'a>(kit: &Kit, cell: &'a Extracted, statement: &Function, model: &VerilogModel, corner: &BenchCorner, opts: &McOptions, icarus: &Path) -> Result<Job<'a>> {
    if !kit.has_mismatch(&corner.models) {
        return Err(Error::NoKitMismatch(format!(
            "{} has no section {} with mismatch parameters; Monte Carlo of {} skipped",
            kit.models_dir().join("cornerMOSlv.lib").display(),
            corner.models,
            cell.cell
        )));
    }
    cell.require_pins(&function::bench_pins(statement))?;
    if opts.runs == 0 || opts.workers == 0 {
        return Err(Error::Input(format!("mc {}: runs and workers must be at least 1", cell.cell)));
    }
    let stim = match opts.stimulus {
        McStimulus::Report => Stimulus::monte_carlo(statement),
        McStimulus::Gate => Stimulus::mc_gate(statement).and_then(|s| s.check_gate(statement).map(|_| s)),
    }
    .map_err(function::naming(&cell.cell))?;
    // The model's trace is in slots, the same for every period.
    let reference = model.reference(&stim, corner.period_us * 1e3, icarus)?;
    Ok(Job { cell, stim, reference })
}

/// Where a worker runs its decks: a new ngspice each (batch), or one kept running (a session).
enum Runner {
    Batch,
    Session(Box<Session>),
}

fn run_jobs(kit: &Kit, jobs: Vec<Job>, corner: &BenchCorner, opts: &McOptions, dir: &Path) -> Result<Vec<McResult>> {
    let total = jobs.len() * opts.runs;
    let next = AtomicUsize::new(0);
    let stop = AtomicBool::new(false);
    let results: Mutex<Vec<Option<McRun>>> = Mutex::new(vec![None; total]);
    let counts: Vec<Mutex<Counts>> = jobs.iter().map(|_| Mutex::new(Counts::default())).collect();
    let first_error: Mutex<Option<Error>> = Mutex::new(None);
    let workers = opts.workers.min(total);
    let names: Vec<&str> = jobs.iter().map(|j| j.cell.cell.as_str()).collect();
    let progress = Progress::start(format!("mc {}", names.join(", ")), total);
    std::thread::scope(|scope| {
        for w in 0..workers {
            let (next, stop, results, counts, first_error, jobs, progress) = (&next, &stop, &results, &counts, &first_error, &jobs, &progress);
            scope.spawn(move || {
                let folder = dir.join(format!("w{w}"));
                let work = || -> Result<()> {
                    let runner = &mut (match opts.stimulus {
                        McStimulus::Report => {
                            spice::prepare(kit, &folder)?;
                            Runner::Batch
                        }
                        McStimulus::Gate => Runner::Session(Box::new(Session::start(kit, &folder)?)),
                    });
                    loop {
                        let k = next.fetch_add(1, Ordering::SeqCst);
                        if k >= total || stop.load(Ordering::SeqCst) {
                            return Ok(());
                        }
                        let job = &jobs[k / opts.runs];
                        let before = session_counts(runner);
                        let r = one_run(kit, runner, job, corner, opts, k % opts.runs, &folder)?;
                        if let (Some(b), Some(a)) = (before, session_counts(runner)) {
                            counts[k / opts.runs].lock().unwrap().add(&difference(&a, &b));
                        }
                        results.lock().unwrap()[k] = Some(r);
                        progress.advance(1);
                    }
                };
                if let Err(e) = work() {
                    stop.store(true, Ordering::SeqCst);
                    first_error.lock().unwrap().get_or_insert(e);
                }
            });
        }
    });
    if let Some(e) = first_error.into_inner().unwrap() {
        return Err(e);
    }
    let mut runs = results.into_inner().unwrap().into_iter().map(|r| r.expect("every run done"));
    Ok(jobs
        .iter()
        .zip(counts)
        .map(|(j, c)| McResult {
            cell: j.cell.cell.clone(),
            corner: corner.clone(),
            seed: opts.seed,
            workers,
            runs: runs.by_ref().take(opts.runs).collect(),
            counts: (opts.stimulus == McStimulus::Gate).then(|| c.into_inner().unwrap()),
        })
        .collect())
}

/// A session's counts now; None for batch runs.
fn session_counts(runner: &Runner) -> Option<Counts> {
    match runner {
        Runner::Batch => None,
        Runner::Session(s) => Some(s.counts()),
    }
}

fn difference(a: &Counts, b: &Counts) -> Counts {
    Counts {
        processes: a.processes - b.processes,
        circuits: a.circuits - b.circuits,
        transients: a.transients - b.transients,
        iterations: a.iterations - b.iterations,
        time_points: a.time_points - b.time_points,
        cpu_s: a.cpu_s - b.cpu_s,
    }
}

fn one_run(kit: &Kit, runner: &mut Runner, job: &Job, corner: &BenchCorner, opts: &McOptions, i: usize, folder: &Path) -> Result<McRun> {
    let seed = run_seed(opts.seed, i);
    let mut c = corner.clone();
    if let Some(p) = opts.plant.filter(|p| p.run == i) {
        c.period_us = p.period_us;
    }
    let name = format!("mc_{}_run{i}.sp", job.cell.cell);
    let deck = function::deck(job.cell, &job.stim, &c, Some(seed));
    let out = match runner {
        Runner::Batch => spice::run(kit, folder, &name, &deck)?,
        Runner::Session(s) => s.run_deck(&name, &deck)?,
    };
    // The raw output beside the deck: what an independent check of the figures reads.
    std::fs::write(out.deck.with_extension("out"), &out.stdout)?;
    let e = function::evaluate(&job.stim, &job.reference, &out, c.vdd)?;
    let first = e.mismatches.iter().min_by_key(|m| m.slot);
    Ok(McRun {
        index: i,
        seed,
        tcq_rise_ns: e.tcq_rise_ns,
        tcq_fall_ns: e.tcq_fall_ns,
        failure: e.first_failure(),
        first_mismatch: first.map(|m| m.what.clone()),
        deck: out.deck,
    })
}

/// The fewest draws a setup and hold spread is reported from.
pub const MIN_SPREAD_RUNS: usize = 50;

/// The constraint table point of the spread: (clock slew, data slew) indices of the axes.
pub const SPREAD_POINT: (usize, usize) = (1, 1);

#[derive(Clone, Debug)]
pub struct SpreadOptions {
    pub runs: usize,
    pub seed: u64,
    pub workers: usize,
}

/// One constraint over the draws.
#[derive(Clone, Debug, PartialEq)]
pub struct SpreadCheck {
    pub setup: bool,
    /// The data input rising.
    pub rising: bool,
    /// Each draw's figure, s.
    pub figures_s: Vec<f64>,
    /// The committed Liberty's figure at the point, s (None: no Liberty committed).
    pub nominal_s: Option<f64>,
    /// The largest step of the draws' grids, s: the resolution of a figure.
    pub grid_step_s: f64,
}

impl SpreadCheck {
    pub fn name(&self) -> String {
        format!("{} {}", if self.setup { "setup" } else { "hold" }, if self.rising { "rise" } else { "fall" })
    }
    /// Mean and sigma, ns.
    pub fn stats_ns(&self) -> Stats {
        Stats::of(&self.figures_s.iter().map(|x| x * 1e9).collect::<Vec<_>>())
    }
    /// How far the mean may lie from the nominal figure (s): 3 sigma/sqrt(n) (the mean's own
    /// spread), two grid steps (the figures' resolution) and `shift_sigmas` sigma (the shift of
    /// the mean that mismatch itself causes, which grows with the spread).
    pub fn tolerance_s(&self, shift_sigmas: f64) -> f64 {
        let st = Stats::of(&self.figures_s);
        (3.0 / (st.n as f64).sqrt() + shift_sigmas) * st.sigma + 2.0 * self.grid_step_s
    }
}

/// The setup and hold spread of the data input at one table point.
#[derive(Clone, Debug)]
pub struct Spread {
    pub cell: String,
    /// The Liberty corner whose nominal models the draws vary, and its point's slews (s).
    pub corner: String,
    pub clock_slew_s: f64,
    pub pin_slew_s: f64,
    /// The data input: the synchronous input through which the clock captures
    /// (ff::Function::capture_setting).
    pub pin: String,
    pub seeds: Vec<u64>,
    /// Setup rise, setup fall, hold rise, hold fall.
    pub checks: Vec<SpreadCheck>,
    /// Each draw's clk-to-Q rising and falling at the point's clock slew (s): the references
    /// of its push-out.
    pub references_s: Vec<(f64, f64)>,
    pub search_runs: u32,
    pub cpu_s: f64,
    pub wall_s: f64,
    pub workers: usize,
}

impl Spread {
    pub fn check(&self, setup: bool, rising: bool) -> &SpreadCheck {
        self.checks.iter().find(|c| c.setup == setup && c.rising == rising).expect("a spread holds all four checks")
    }

    pub fn summary(&self) -> String {
        let mut s = format!(
            "  setup and hold of {} at {} (clock slew {:.1} ns, {} slew {:.1} ns), {} draws (the seeds of runs 0..{}):",
            self.pin,
            self.corner,
            self.clock_slew_s * 1e9,
            self.pin,
            self.pin_slew_s * 1e9,
            self.seeds.len(),
            self.seeds.len()
        );
        for c in &self.checks {
            let st = c.stats_ns();
            let nominal = c.nominal_s.map(|x| format!("{:.1} ns", x * 1e9)).unwrap_or_else(|| "none committed".into());
            s += &format!("\n  {} {}: mean {:.1} ns, sigma {:.1} ns (Liberty {nominal}; grid step {:.2} ns)", self.pin, c.name(), st.mean, st.sigma, c.grid_step_s * 1e9);
        }
        s += &format!("\n  setup/hold cost: {} search runs, {:.1} CPU-s, {:.1} s wall on {} workers", self.search_runs, self.cpu_s, self.wall_s, self.workers);
        s
    }

    /// Each mean against the committed Liberty's figure, within SpreadCheck::tolerance_s; the
    /// error names the check and the figures.
    pub fn compare_with_liberty(&self, shift_sigmas: f64) -> Result<()> {
        for c in &self.checks {
            let nominal = c.nominal_s.ok_or_else(|| Error::Input(format!("{}: no committed Liberty figure of {} {} at {}", self.cell, self.pin, c.name(), self.corner)))?;
            let st = Stats::of(&c.figures_s);
            let tolerance = c.tolerance_s(shift_sigmas);
            if st.sigma.is_nan() || st.sigma <= 0.0 || (st.mean - nominal).abs() > tolerance {
                return Err(Error::Tool(format!(
                    "{} {} {}: Monte Carlo mean {:.2} ns (sigma {:.2} ns, {} draws) is {:.2} ns from the committed Liberty's {:.2} ns at {} (tolerance {:.2} ns: 3 sigma/sqrt(n) + 2 grid steps + {} sigma of shift)",
                    self.cell,
                    self.pin,
                    c.name(),
                    st.mean * 1e9,
                    st.sigma * 1e9,
                    st.n,
                    (st.mean - nominal).abs() * 1e9,
                    nominal * 1e9,
                    self.corner,
                    tolerance * 1e9,
                    shift_sigmas
                )));
            }
        }
        Ok(())
    }
}

/// The runs of a spread: at least MIN_SPREAD_RUNS.
pub fn check_spread_runs(runs: usize) -> Result<()> {
    if runs < MIN_SPREAD_RUNS {
        return Err(Error::Input(format!("--setup-hold-runs {runs}: the setup and hold spread needs at least {MIN_SPREAD_RUNS} runs")));
    }
    Ok(())
}

/// The Liberty corner of a Monte Carlo corner: the spec's corner with its models section
/// without mismatch, its supply and its temperature.
pub fn liberty_corner(spec: &Spec, corner: &BenchCorner) -> Result<String> {
    let nominal = corner.models.trim_end_matches("_mismatch");
    spec.corners
        .iter()
        .find(|(_, c)| c.models == nominal && (c.vdd - corner.vdd).abs() < 1e-9 && (c.temp_c - corner.temp_c).abs() < 1e-9)
        .map(|(name, _)| name.clone())
        .ok_or_else(|| Error::Input(format!("no corner of the spec has models {nominal} at {} V and {} C: the Monte Carlo corner {} has no Liberty to compare with", corner.vdd, corner.temp_c, corner.name)))
}

/// The setup and hold spread of release cell `cell` (its extracted netlist `ex`, the same file
/// the clk-to-Q runs read, so that run i's seed draws the same devices): the data input's setup
/// and hold, both edges, at SPREAD_POINT of the Liberty corner of `corner`, by the
/// characterizer's own searches, each started at the committed figure of the profile's Liberty
/// (where there is one) as its regeneration starts. At least MIN_SPREAD_RUNS draws.
#[allow(clippy::too_many_arguments)]
pub fn setup_hold_spread(spec: &Spec, kit: &Kit, cell: &str, profile: &str, ex: &Extracted, corner: &BenchCorner, opts: &SpreadOptions, dir: &Path) -> Result<Spread> {
    check_spread_runs(opts.runs)?;
    let seeds: Vec<u64> = (0..opts.runs).map(|i| run_seed(opts.seed, i)).collect();
    setup_hold_draws(spec, kit, cell, profile, ex, corner, &seeds, opts.workers, dir)
}

/// `setup_hold_spread` on the draws of `seeds`, however few (a part of a spread, for a test).
#[allow(clippy::too_many_arguments)]
pub fn setup_hold_draws(spec: &Spec, kit: &Kit, cell: &str, profile: &str, ex: &Extracted, corner: &BenchCorner, seeds: &[u64], workers: usize, dir: &Path) -> Result<Spread> {
    if !kit.has_mismatch(&corner.models) {
        return Err(Error::NoKitMismatch(format!(
            "{} has no section {} with mismatch parameters; setup and hold spread of {} skipped",
            kit.models_dir().join("cornerMOSlv.lib").display(),
            corner.models,
            ex.cell
        )));
    }
    let function = crate::cells::function(cell)?;
    let roles = Roles::of(&function)?;
    let lib_corner = liberty_corner(spec, corner)?;
    let (_, pin) = function.capture_setting(true)?;
    let path = crate::views::view_dir(cell, profile).join(crate::views::liberty::liberty_file(&ex.cell, &lib_corner));
    let committed = match std::fs::read_to_string(&path) {
        Ok(text) => Some(crate::views::liberty::parse(&text).map_err(|e| Error::Input(format!("{}: {e}", path.display())))?),
        Err(_) => None,
    };
    let hint = |s: &Search| committed.as_ref().and_then(|lib| crate::views::liberty::search_figure(lib, &roles, s));
    let kinds = [(true, true), (true, false), (false, true), (false, false)];
    let checks: Vec<Check> = kinds.iter().map(|&(setup, to)| if setup { Check::Setup { pin: pin.clone(), to } } else { Check::Hold { pin: pin.clone(), to } }).collect();
    let (rel, con) = SPREAD_POINT;
    let draws = Draws { models: &corner.models, seeds, checks: &checks, point: SPREAD_POINT, hints: committed.as_ref().map(|_| &hint as characterization::search::Hints) };
    let netlist = CellNetlist { path: ex.spice.clone(), subckt: ex.cell.clone(), pins: ex.pins.clone(), origin: "extracted, as the Monte Carlo runs".into(), width_nm: None };
    let found = characterization::constraints_under_draws(spec, kit, &function, &netlist, &lib_corner, &draws, workers, dir)?;
    let spread_checks = checks
        .iter()
        .zip(kinds)
        .enumerate()
        .map(|(k, (check, (setup, rising)))| SpreadCheck {
            setup,
            rising,
            figures_s: found.figures.iter().map(|d| d[k].0).collect(),
            nominal_s: hint(&Search { check: check.clone(), rel, con }),
            grid_step_s: found.figures.iter().map(|d| d[k].1).fold(0.0, f64::max),
        })
        .collect();
    let slews = &spec.corner_axes(&lib_corner)?.constraint_slew_ns;
    Ok(Spread {
        cell: ex.cell.clone(),
        corner: lib_corner.clone(),
        clock_slew_s: slews[rel] * 1e-9,
        pin_slew_s: slews[con] * 1e-9,
        pin,
        seeds: seeds.to_vec(),
        checks: spread_checks,
        references_s: found.references,
        search_runs: found.search_runs,
        cpu_s: found.counts.cpu_s,
        wall_s: found.wall_s,
        workers,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn seeds_are_fixed_distinct_and_positive() {
        let a: Vec<u64> = (0..200).map(|i| run_seed(7, i)).collect();
        assert_eq!(a, (0..200).map(|i| run_seed(7, i)).collect::<Vec<_>>());
        let set: std::collections::BTreeSet<_> = a.iter().collect();
        assert_eq!(set.len(), 200);
        assert!(a.iter().all(|s| (1..=0x7FFF_FFFF).contains(s)));
        assert_ne!(run_seed(7, 0), run_seed(8, 0));
    }

    #[test]
    fn stats_use_n_minus_1() {
        let s = Stats::of(&[1.0, 2.0, 3.0, 4.0]);
        assert!((s.mean - 2.5).abs() < 1e-12);
        assert!((s.sigma - (5.0f64 / 3.0).sqrt()).abs() < 1e-12);
    }
}
