//! Characterization of a flip-flop cell at one corner with ngspice: the CLK->Q and clear
//! arcs on the delay axes, setup/hold/recovery/removal by bisection on the constraint axes,
//! minimum pulse widths, pin capacitances, leakage per state and internal energy.
//!
//! Cost is a design goal: one delay transient measures every arc of one (slew, load) point
//! (Q rise and fall, clock energy, the clear arc with CLK low and high); constraint searches
//! simulate only the window around one edge; runs go to parallel workers, each with its
//! own folder and one ngspice thread. Every limit is a count (bisection steps), never a time.
//! The same inputs give the same numbers: no run depends on which worker ran it.
//!
//! Definitions (the independent benches in tests/cases/liberty/ follow them):
//! - Inputs are linear ramps; a slew s (lower-upper threshold) is a 0-100% ramp of s/0.6.
//!   Delays 50% to 50%, transitions 20-80%.
//! - Clear (RESET_B->Q): the worse of CLK low and CLK high.
//! - Setup, hold, recovery: the offset at which clk-to-Q (1 fF, the first delay load) grows by
//!   `constraint_pushout` over the reference with the input settled long before; Q must also
//!   end on the captured value. Removal: the offset beyond which the edge is not taken, Q
//!   staying below `constraint_pushout` x VDD. Minimum pulse widths (50% to 50%; a pulse
//!   narrower than its ramp is a triangle): the narrowest CLK pulse that still captures within
//!   the pushout, the worse of capturing a 1 and a 0; the narrowest RESET_B pulse that clears
//!   a held 1 for good, the worse of CLK low and high. Each is a bisection of exactly
//!   `bisection_steps` runs; the smallest passing offset is kept.
//! - Timing types and senses: from what Q did on every input edge of the delay benches
//!   (`derive_arcs`), not from the pin names.
//! - Pin capacitance: charge drawn from the input's source over its transition, less its
//!   settled current, over VDD; the mean over the walk's transitions of that direction.
//! - Leakage: VDD x the settled supply current in each of the twelve states (RESET_B, CLK,
//!   D, Q): a DC point from the state a transient reached; cell_leakage_power is their mean.
//! - Internal energy: VDD x supply charge over the event's slot, less the settled leakage of
//!   the states before and after, less the load's charge on a rising Q (C V^2).

pub mod bench;
pub mod netlist_source;
pub mod pool;

use crate::error::{Error, Result};
use crate::kit::Kit;
use crate::progress::Progress;
use crate::spec::Spec;
use bench::{Bench, Setting};
use netlist_source::CellNetlist;
use pool::Pool;
use std::path::{Path, PathBuf};

/// Pin roles of a D flip-flop with asynchronous active-low clear.
#[derive(Debug, Clone)]
pub struct FlopPins {
    pub d: String,
    pub clk: String,
    pub reset_b: String,
    pub q: String,
}

impl FlopPins {
    pub fn dfr() -> FlopPins {
        FlopPins { d: "D".into(), clk: "CLK".into(), reset_b: "RESET_B".into(), q: "Q".into() }
    }
}

#[derive(Debug, Clone)]
pub struct Options {
    /// Parallel ngspice runs (one thread each).
    pub workers: usize,
    /// Folder of the run folders (build/characterization/<cell>/<corner>).
    pub run_dir: PathBuf,
}

/// Number of workers: SKAFF_WORKERS, else the machine's cores.
pub fn default_workers() -> usize {
    std::env::var("SKAFF_WORKERS")
        .ok()
        .and_then(|v| v.parse().ok())
        .filter(|n: &usize| *n > 0)
        .unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1))
}

/// values[i][j] at index_1[i], index_2[j]; SI units (s, F, J).
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    fn filled(index_1: &[f64], index_2: &[f64], f: impl Fn(usize, usize) -> f64) -> Table {
        let values = (0..index_1.len()).map(|i| (0..index_2.len()).map(|j| f(i, j)).collect()).collect();
        Table { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values }
    }
}

/// Everything the Liberty of one cell at one corner says, in SI units.
#[derive(Debug, Clone)]
pub struct Characterization {
    pub cell: String,
    pub corner: String,
    pub vdd: f64,
    pub temp_c: f64,
    pub netlist_origin: String,
    pub pins: FlopPins,
    /// CLK -> Q, rising_edge: index_1 CLK slew, index_2 load.
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
    /// Internal energy of the CLK edge that makes Q rise / fall (J), load energy excluded.
    pub rise_energy: Table,
    pub fall_energy: Table,
    /// RESET_B -> Q clear (worst of CLK low and CLK high): index_1 RESET_B slew, index_2 load.
    pub clear_fall: Table,
    pub clear_fall_transition: Table,
    /// Internal energy of a CLK edge that leaves Q as it is, by CLK slew (J).
    pub clk_rise_energy: Vec<f64>,
    pub clk_fall_energy: Vec<f64>,
    /// Constraints: index_1 CLK slew, index_2 constrained pin slew (s).
    pub setup_rise: Table,
    pub setup_fall: Table,
    pub hold_rise: Table,
    pub hold_fall: Table,
    pub recovery_rise: Table,
    pub removal_rise: Table,
    /// Minimum pulse widths by the pin's own slew (s).
    pub mpw_clk_high: Vec<f64>,
    pub mpw_clk_low: Vec<f64>,
    pub mpw_reset_low: Vec<f64>,
    pub constraint_slews: Vec<f64>,
    /// (pin, rise capacitance, fall capacitance) in F.
    pub pin_caps: Vec<(String, f64, f64)>,
    /// (Liberty `when`, leakage power in W).
    pub leakage: Vec<(String, f64)>,
    /// The load the constraint searches drive (F).
    pub constraint_load: f64,
    /// ngspice runs (transients and the leakage's DC point).
    pub simulations: usize,
    /// The arcs to Q as the delay benches showed them (their timing types and senses), and
    /// Q after a clock edge as a function of D.
    pub clock_arc: TimingArc,
    pub async_arc: TimingArc,
    pub next_state: String,
}

impl Characterization {
    pub fn cell_leakage(&self) -> f64 {
        self.leakage.iter().map(|l| l.1).sum::<f64>() / self.leakage.len().max(1) as f64
    }
}

/// The corner's settings, axes and time scale shared by every bench.
struct Ctx<'a> {
    kit: &'a Kit,
    set: Setting,
    pins: FlopPins,
    slews: Vec<f64>,
    loads: Vec<f64>,
    cslews: Vec<f64>,
    pushout: f64,
    steps: u32,
    vlo: f64,
    vhi: f64,
    scale: Scale,
    /// Counts every ngspice run of the corner (progress on stderr, `simulations`).
    progress: Progress,
}

/// Time scale of the cell at the corner from three probes: a linear model of (CLK->Q delay
/// plus output transition) in input slew and load, used only to size windows and steps.
#[derive(Debug, Clone, Copy)]
struct Scale {
    s0: f64,
    c0: f64,
    d00: f64,
    per_s: f64,
    per_c: f64,
}

impl Scale {
    fn est(&self, s: f64, c: f64) -> f64 {
        (self.d00 + self.per_s * (s - self.s0) + self.per_c * (c - self.c0)).max(self.d00)
    }
}

/// A small lead so a ramp never starts exactly at a slot boundary.
const LEAD: f64 = 0.02;
/// Slots are this many estimated delays long beyond their ramp: the output settles inside.
const SLOT_DELAYS: f64 = 3.0;
/// A pulse-width step is judged this many reference clk-to-Q after its pulse: a RESET_B pulse
/// 3% too short lets Q fall to 0.05 V and climb back over 3 to 6 clk-to-Q (0.3 V), so an
/// early look passes pulses that do not clear the flop.
const PULSE_SETTLE_DELAYS: f64 = 10.0;
/// Slots of the leakage walk, in slots of the fastest delay point.
const WALK_SLOT_DELAYS: f64 = 25.0;
/// Time points a slot: the step is bounded by slot/STEPS_PER_SLOT (T/100).
const STEPS_PER_SLOT: f64 = 100.0;

impl<'a> Ctx<'a> {
    fn ramp(&self, s: f64) -> f64 {
        self.set.ramp(s)
    }
    fn fast(&self) -> f64 {
        self.slews[0]
    }
    fn slot(&self, s: f64, c: f64) -> f64 {
        self.ramp(s) + SLOT_DELAYS * self.scale.est(s, c)
    }
    fn vdd(&self) -> f64 {
        self.set.vdd
    }
    /// Runs a bench; a .meas that finds no crossing is left unset (searches ask "did Q
    /// switch?"), and RunOutput::get names it where a figure needs it.
    fn run(&self, dir: &Path, name: &str, b: &Bench) -> Result<crate::spice::RunOutput> {
        self.spice(dir, name, &b.deck(&self.set)?)
    }
    /// Every ngspice run of a corner goes through here, to be counted.
    fn spice(&self, dir: &Path, name: &str, deck: &str) -> Result<crate::spice::RunOutput> {
        let out = crate::spice::run(self.kit, dir, name, deck);
        self.progress.advance(1);
        out
    }
    fn new_bench(&self, title: &str, load: f64) -> Bench {
        Bench::new(title, &self.pins.q, load)
    }
}

/// Characterizes `netlist` (a cell with FlopPins roles) at `corner`.
pub fn characterize(spec: &Spec, kit: &Kit, cell: &str, netlist: &CellNetlist, corner: &str, opts: &Options) -> Result<Characterization> {
    let c = spec.corner(corner)?;
    let axes = spec.corner_axes(corner)?;
    let lib = &spec.liberty;
    let ns = 1e-9;
    let pf = 1e-12;
    let set = Setting {
        models: c.models.clone(),
        vdd: c.vdd,
        temp_c: c.temp_c,
        ramp_per_slew: 100.0 / (lib.slew_upper_pct - lib.slew_lower_pct),
        netlist: netlist.clone(),
    };
    let pins = FlopPins::dfr();
    for p in [&pins.d, &pins.clk, &pins.reset_b, &pins.q] {
        if !netlist.pins.contains(p) {
            return Err(Error::Input(format!("netlist {}: subckt {} has no pin {p}", netlist.path.display(), netlist.subckt)));
        }
    }
    // The searches of step 3, listed first: with them the runs of the corner are known.
    let cn = axes.constraint_slew_ns.len();
    let kinds = [Kind::SetupRise, Kind::SetupFall, Kind::HoldRise, Kind::HoldFall, Kind::Recovery, Kind::Removal];
    let mut searches = Vec::new();
    for kind in kinds {
        for a in 0..cn {
            for b in 0..cn {
                searches.push(Search { kind, rel: a, con: b });
            }
        }
    }
    for kind in [Kind::MpwClkHigh1, Kind::MpwClkHigh0, Kind::MpwClkLow1, Kind::MpwClkLow0, Kind::MpwResetLowClk0, Kind::MpwResetLowClk1] {
        for a in 0..cn {
            searches.push(Search { kind, rel: a, con: a });
        }
    }
    // 3 probes; the capacitance walk and one reference a constraint slew; the leakage's
    // transient and DC point; each search's bisection steps; each delay point.
    let runs = 3 + 1 + cn + 2 + searches.len() * lib.bisection_steps as usize + axes.delay_slew_ns.len() * axes.delay_load_pf.len();
    let mut ctx = Ctx {
        kit,
        set,
        pins,
        slews: axes.delay_slew_ns.iter().map(|v| v * ns).collect(),
        loads: axes.delay_load_pf.iter().map(|v| v * pf).collect(),
        cslews: axes.constraint_slew_ns.iter().map(|v| v * ns).collect(),
        pushout: lib.constraint_pushout,
        steps: lib.bisection_steps,
        vlo: c.vdd * lib.slew_lower_pct / 100.0,
        vhi: c.vdd * lib.slew_upper_pct / 100.0,
        scale: Scale { s0: 0.0, c0: 0.0, d00: 0.0, per_s: 0.0, per_c: 0.0 },
        progress: Progress::start(format!("characterize {cell} {corner}"), runs),
    };
    let pool = Pool::new(kit, &opts.run_dir, opts.workers)?;

    // 1. Probes: the time scale.
    let (s0, smax) = (ctx.slews[0], *ctx.slews.last().unwrap());
    let (c0, cmax) = (ctx.loads[0], *ctx.loads.last().unwrap());
    let probes = pool.run(&[(s0, c0), (smax, c0), (s0, cmax)], |dir, &(s, l)| probe(&ctx, dir, s, l))?;
    ctx.scale = Scale {
        s0,
        c0,
        d00: probes[0],
        per_s: ((probes[1] - probes[0]) / (smax - s0)).max(0.0),
        per_c: ((probes[2] - probes[0]) / (cmax - c0)).max(0.0),
    };

    // 2. The capacitance walk and the constraint references, then the leakage of the states
    //    the walk visited (its currents are subtracted from the energies).
    let walk_and_refs: Vec<usize> = (0..=ctx.cslews.len()).collect();
    enum Out2 {
        Walk(Vec<(String, f64, f64)>, Vec<State>),
        Reference(f64, f64),
    }
    let outs = pool.run(&walk_and_refs, |dir, &k| {
        if k == 0 {
            capacitance_walk(&ctx, dir).map(|(c, s)| Out2::Walk(c, s))
        } else {
            reference(&ctx, dir, ctx.cslews[k - 1]).map(|(r, f)| Out2::Reference(r, f))
        }
    })?;
    let mut refs = Vec::new();
    let mut caps = Vec::new();
    let mut states = Vec::new();
    for o in outs {
        match o {
            Out2::Walk(c, s) => {
                caps = c;
                states = s;
            }
            Out2::Reference(r, f) => refs.push((r, f)),
        }
    }
    let mut walk = pool.run(&[()], |dir, _| held_leakage(&ctx, dir, &states))?.remove(0);
    walk.caps = caps;

    // 3. Constraint searches and delay points in one pool, searches (the longer jobs) first.
    #[derive(Clone, Copy)]
    enum Job {
        Search(usize),
        Delay(usize, usize),
    }
    enum Out {
        Search(f64),
        Delay(DelayPoint),
    }
    let mut jobs: Vec<Job> = (0..searches.len()).map(Job::Search).collect();
    for i in (0..ctx.slews.len()).rev() {
        for j in (0..ctx.loads.len()).rev() {
            jobs.push(Job::Delay(i, j));
        }
    }
    let outs = pool.run(&jobs, |dir, job| match *job {
        Job::Search(k) => search(&ctx, dir, &searches[k], refs[searches[k].rel]).map(Out::Search),
        Job::Delay(i, j) => delay_point(&ctx, dir, i, j, &walk).map(Out::Delay),
    })?;
    let n = ctx.slews.len();
    let m = ctx.loads.len();
    let mut points = vec![vec![None; m]; n];
    let mut results = vec![0.0; searches.len()];
    for (job, out) in jobs.iter().zip(outs) {
        match (job, out) {
            (Job::Delay(i, j), Out::Delay(p)) => points[*i][*j] = Some(p),
            (Job::Search(k), Out::Search(x)) => results[*k] = x,
            _ => unreachable!(),
        }
    }
    let pt = |i: usize, j: usize| points[i][j].clone().unwrap();
    let found = |kind: Kind, a: usize, b: usize| -> f64 {
        searches.iter().zip(&results).find(|(s, _)| s.kind == kind && s.rel == a && s.con == b).map(|(_, r)| *r).unwrap()
    };
    let ctab = |kind: Kind| Table::filled(&ctx.cslews, &ctx.cslews, |a, b| found(kind, a, b));
    let cvec = |kind: Kind| (0..cn).map(|a| found(kind, a, a)).collect::<Vec<f64>>();

    let slews = ctx.slews.clone();
    let loads = ctx.loads.clone();
    let responses: Vec<Response> = points.iter().flatten().flat_map(|p| p.clone().unwrap().responses).collect();
    let (clock_arc, async_arc, next_state) = derive_arcs(&ctx.pins, &responses)?;
    // Each pulse width is the worse of its two searches: capturing a 1 and a 0 (CLK), with
    // CLK low and high (RESET_B).
    let worst = |a: Kind, b: Kind| -> Vec<f64> { cvec(a).iter().zip(cvec(b)).map(|(x, y)| x.max(y)).collect() };
    Ok(Characterization {
        cell: spec.cell_name(cell),
        corner: corner.into(),
        vdd: c.vdd,
        temp_c: c.temp_c,
        netlist_origin: netlist.origin.clone(),
        pins: ctx.pins.clone(),
        cell_rise: Table::filled(&slews, &loads, |i, j| pt(i, j).rise),
        cell_fall: Table::filled(&slews, &loads, |i, j| pt(i, j).fall),
        rise_transition: Table::filled(&slews, &loads, |i, j| pt(i, j).rise_tr),
        fall_transition: Table::filled(&slews, &loads, |i, j| pt(i, j).fall_tr),
        rise_energy: Table::filled(&slews, &loads, |i, j| pt(i, j).rise_energy),
        fall_energy: Table::filled(&slews, &loads, |i, j| pt(i, j).fall_energy),
        clear_fall: Table::filled(&slews, &loads, |i, j| pt(i, j).clear),
        clear_fall_transition: Table::filled(&slews, &loads, |i, j| pt(i, j).clear_tr),
        clk_rise_energy: (0..n).map(|i| pt(i, 0).clk_rise_energy).collect(),
        clk_fall_energy: (0..n).map(|i| pt(i, 0).clk_fall_energy).collect(),
        setup_rise: ctab(Kind::SetupRise),
        setup_fall: ctab(Kind::SetupFall),
        hold_rise: ctab(Kind::HoldRise),
        hold_fall: ctab(Kind::HoldFall),
        recovery_rise: ctab(Kind::Recovery),
        removal_rise: ctab(Kind::Removal),
        mpw_clk_high: worst(Kind::MpwClkHigh1, Kind::MpwClkHigh0),
        mpw_clk_low: worst(Kind::MpwClkLow1, Kind::MpwClkLow0),
        mpw_reset_low: worst(Kind::MpwResetLowClk0, Kind::MpwResetLowClk1),
        constraint_slews: ctx.cslews.clone(),
        pin_caps: walk.caps.clone(),
        leakage: walk.leakage.clone(),
        constraint_load: ctx.loads[0],
        simulations: ctx.progress.done(),
        clock_arc,
        async_arc,
        next_state,
    })
}

/// Probe: Q rises then falls at one (slew, load) with slots long enough for any cell the
/// corner's axes were made for (ten times the last slew). Returns max(delay + transition).
fn probe(ctx: &Ctx, dir: &Path, s: f64, load: f64) -> Result<f64> {
    let t = ctx.ramp(s) + 10.0 * ctx.slews.last().unwrap();
    let mut b = ctx.new_bench("probe", load);
    let p = ctx.pins.clone();
    let (f, ff) = (ctx.ramp(s), ctx.ramp(ctx.fast()));
    let v = ctx.vdd();
    b.input(&p.reset_b, 0.0);
    b.input(&p.clk, 0.0);
    b.input(&p.d, v);
    b.ramp(&p.reset_b, LEAD * t + ff / 2.0, v, ff)?;
    let e1 = t + LEAD * t + f / 2.0;
    b.ramp(&p.clk, e1, v, f)?;
    b.ramp(&p.clk, 2.0 * t + LEAD * t + f / 2.0, 0.0, f)?;
    b.ramp(&p.d, 2.5 * t, 0.0, ff)?;
    let e3 = 3.0 * t + LEAD * t + f / 2.0;
    b.ramp(&p.clk, e3, v, f)?;
    b.meas_cross("dr", v / 2.0, true, t);
    b.meas_cross("hr", ctx.vhi, true, t);
    b.meas_cross("df", v / 2.0, false, 3.0 * t);
    b.meas_cross("lf", ctx.vlo, false, 3.0 * t);
    b.tstop = 4.0 * t;
    b.tmax = t / STEPS_PER_SLOT;
    let o = ctx.run(dir, &format!("probe_{}.sp", (load * 1e18).round()), &b)?;
    let (Some(hr), Some(lf)) = (o.measures.get("hr"), o.measures.get("lf")) else {
        return Err(Error::Tool(format!(
            "{}: Q did not switch within {t:e} s at slew {s:e} s, load {load:e} F: the cell is slower than the corner's axes assume",
            o.deck.display()
        )));
    };
    Ok((hr - e1).max(lf - e3))
}

#[derive(Debug, Clone)]
struct DelayPoint {
    rise: f64,
    fall: f64,
    rise_tr: f64,
    fall_tr: f64,
    rise_energy: f64,
    fall_energy: f64,
    clear: f64,
    clear_tr: f64,
    clk_rise_energy: f64,
    clk_fall_energy: f64,
    responses: Vec<Response>,
}

/// The opening of the delay and reference benches: RESET_B released in slot 0, Q captures 1
/// at the clock edge of slot 1 and, with D lowered at 2.5 slots, 0 at slot 3. Slots are t
/// long; f and ff are the full ramps of the slew under test and of a fast edge.
fn capture_opening(ctx: &Ctx, title: &str, load: f64, t: f64, f: f64, ff: f64) -> Result<Bench> {
    let (v, p) = (ctx.vdd(), &ctx.pins);
    let ev = |k: f64| k * t + LEAD * t + f / 2.0;
    let mut b = ctx.new_bench(title, load);
    b.input(&p.reset_b, 0.0);
    b.input(&p.clk, 0.0);
    b.input(&p.d, v);
    b.ramp(&p.reset_b, LEAD * t + ff / 2.0, v, ff)?;
    b.ramp(&p.clk, ev(1.0), v, f)?;
    b.ramp(&p.clk, ev(2.0), 0.0, f)?;
    b.ramp(&p.d, 2.5 * t, 0.0, ff)?;
    b.ramp(&p.clk, ev(3.0), v, f)?;
    Ok(b)
}

/// One transient for delay point (slew i, load j). Slots of length T, each one event:
///  0 RESET_B up (fast) | 1 CLK up, Q rises | 2 CLK down, D down at mid | 3 CLK up, Q falls
///  4 CLK down (clock energy, Q=0) | 5 CLK up, Q stays 0 (clock energy) | 6 CLK down, D up at mid
///  7 CLK up, Q rises | 8 CLK down (clock energy, Q=1) | 9 RESET_B down with CLK low: clear
///  10 RESET_B up (fast) | 11 CLK up, Q rises | 12 RESET_B down with CLK high: clear.
fn delay_point(ctx: &Ctx, dir: &Path, i: usize, j: usize, walk: &Walk) -> Result<DelayPoint> {
    let (s, load) = (ctx.slews[i], ctx.loads[j]);
    let t = ctx.slot(s, load);
    let (f, ff) = (ctx.ramp(s), ctx.ramp(ctx.fast()));
    let v = ctx.vdd();
    let p = ctx.pins.clone();
    let ev = |k: f64| k * t + LEAD * t + f / 2.0;
    let mut b = capture_opening(ctx, &format!("delay point slew {s:e} load {load:e}"), load, t, f, ff)?;
    b.ramp(&p.clk, ev(4.0), 0.0, f)?;
    b.ramp(&p.clk, ev(5.0), v, f)?;
    b.ramp(&p.clk, ev(6.0), 0.0, f)?;
    b.ramp(&p.d, 6.5 * t, v, ff)?;
    b.ramp(&p.clk, ev(7.0), v, f)?;
    b.ramp(&p.clk, ev(8.0), 0.0, f)?;
    b.ramp(&p.reset_b, ev(9.0), 0.0, f)?;
    b.ramp(&p.reset_b, 10.0 * t + LEAD * t + ff / 2.0, v, ff)?;
    b.ramp(&p.clk, ev(11.0), v, f)?;
    b.ramp(&p.reset_b, ev(12.0), 0.0, f)?;
    for (k, rise) in [(1, true), (3, false), (9, false), (12, false)] {
        let from = k as f64 * t;
        b.meas_cross(&format!("d{k}"), v / 2.0, rise, from);
        b.meas_cross(&format!("lo{k}"), ctx.vlo, rise, from);
        b.meas_cross(&format!("hi{k}"), ctx.vhi, rise, from);
        b.meas_at(&format!("end{k}"), "v(out)", from + t);
    }
    for k in [1, 3, 4, 5, 8] {
        let from = k as f64 * t;
        b.meas_integ(&format!("q{k}"), "i(vvdd)", from, from + t);
        b.meas_integ(&format!("ql{k}"), "i(vload)", from, from + t);
    }
    b.tstop = 13.0 * t;
    b.tmax = t / STEPS_PER_SLOT;
    // Q just before each input edge starts and just before the next one (or the end): what
    // Q did on that edge, from which the arcs' types and senses are derived.
    let edges = b.edges();
    for (k, e) in edges.iter().enumerate() {
        let next = edges.get(k + 1).map(|n| n.start).unwrap_or(b.tstop);
        b.meas_at(&format!("qb{k}"), "v(out)", e.start);
        b.meas_at(&format!("qa{k}"), "v(out)", next);
    }
    let o = ctx.run(dir, &format!("delay_{i}_{j}.sp"), &b)?;
    let mut responses = Vec::new();
    for (k, e) in edges.iter().enumerate() {
        let d = b.inputs.get(&p.d).map(|w| w.level_at(e.start) > v / 2.0).unwrap_or(false);
        let (qb, qa) = (o.get(&format!("qb{k}"))?, o.get(&format!("qa{k}"))?);
        responses.push(Response { pin: e.pin.clone(), rising: e.rising, q_before: qb > v / 2.0, q_after: qa > v / 2.0, d });
    }
    // Every slot must end settled, or the slot was too short and the figures are wrong.
    for (k, high) in [(1, true), (3, false), (9, false), (12, false)] {
        let e = o.get(&format!("end{k}"))?;
        if (high && e < 0.95 * v) || (!high && e > 0.05 * v) {
            return Err(Error::Tool(format!("{}: Q not settled at the end of slot {k} ({e} V)", o.deck.display())));
        }
    }
    let delay = |k: usize| -> Result<f64> { Ok(o.get(&format!("d{k}"))? - ev(k as f64)) };
    let tran = |k: usize, rise: bool| -> Result<f64> {
        let (lo, hi) = (o.get(&format!("lo{k}"))?, o.get(&format!("hi{k}"))?);
        Ok(if rise { hi - lo } else { lo - hi })
    };
    // Internal energy of slot k: supply energy less the leakage over the slot (the mean of
    // the settled leakage of the states before and after, from the walk) and less the charge
    // the load took from the supply on a rising Q (measured in the same run, so that
    // integration errors cancel: at 1.2 V and 0.3 pF, C V^2 is thirty times the internal energy).
    let energy = |k: usize, before: State, after: State, load_charged: bool| -> Result<f64> {
        let q = -o.get(&format!("q{k}"))?;
        let leak = (walk.current(before)? + walk.current(after)?) / 2.0 * t;
        let ql = if load_charged { o.get(&format!("ql{k}"))? } else { 0.0 };
        Ok(v * (q - leak - ql))
    };
    // States (RESET_B, CLK, D, Q) around the measured slots.
    let st = |r: bool, c: bool, d: bool, q: bool| State { r, c, d, q };
    let (t_, f_) = (true, false);
    let (ca, cb) = (delay(9)?, delay(12)?);
    Ok(DelayPoint {
        rise: delay(1)?,
        fall: delay(3)?,
        rise_tr: tran(1, true)?,
        fall_tr: tran(3, false)?,
        rise_energy: energy(1, st(t_, f_, t_, f_), st(t_, t_, t_, t_), true)?,
        fall_energy: energy(3, st(t_, f_, f_, t_), st(t_, t_, f_, f_), false)?,
        clear: ca.max(cb),
        clear_tr: tran(9, false)?.max(tran(12, false)?),
        clk_rise_energy: energy(5, st(t_, f_, f_, f_), st(t_, t_, f_, f_), false)?,
        clk_fall_energy: (energy(4, st(t_, t_, f_, f_), st(t_, f_, f_, f_), false)? + energy(8, st(t_, t_, t_, t_), st(t_, f_, t_, t_), false)?) / 2.0,
        responses,
    })
}

/// What Q did on one input edge of a delay bench, and D's level at that edge.
#[derive(Debug, Clone, PartialEq)]
pub struct Response {
    pub pin: String,
    pub rising: bool,
    pub q_before: bool,
    pub q_after: bool,
    pub d: bool,
}

/// A timing arc to Q as simulated: the pin, the edge of it that moves Q, the ways Q moved.
#[derive(Debug, Clone, PartialEq)]
pub struct TimingArc {
    pub pin: String,
    pub rising: bool,
    pub q_rises: bool,
    pub q_falls: bool,
}

impl TimingArc {
    /// Q moved both ways on one edge: an edge arc; one way only: asynchronous clear or preset.
    pub fn timing_type(&self) -> &'static str {
        match (self.q_rises && self.q_falls, self.rising, self.q_falls) {
            (true, true, _) => "rising_edge",
            (true, false, _) => "falling_edge",
            (false, _, true) => "clear",
            (false, _, false) => "preset",
        }
    }
    /// non_unate when Q moved both ways; else positive_unate when Q moves the way the pin does.
    pub fn timing_sense(&self) -> &'static str {
        if self.q_rises && self.q_falls {
            "non_unate"
        } else if self.q_rises == self.rising {
            "positive_unate"
        } else {
            "negative_unate"
        }
    }
    /// The pin as Liberty's ff group names its acting edge or level: CLK (rising, high) or !CLK.
    pub fn active(&self) -> String {
        if self.rising {
            self.pin.clone()
        } else {
            format!("!{}", self.pin)
        }
    }
}

/// The clock arc, the asynchronous arc and the next state (D or !D) from what Q did on every
/// input edge. A pin that moves Q on both its edges, D moving Q, a clock that does not move Q
/// both ways, or a reset that does, is not the flop the pins name: an error saying what was seen.
pub fn derive_arcs(pins: &FlopPins, seen: &[Response]) -> Result<(TimingArc, TimingArc, String)> {
    let arc_of = |pin: &str| -> Result<Option<TimingArc>> {
        let moved: Vec<&Response> = seen.iter().filter(|r| r.pin == pin && r.q_before != r.q_after).collect();
        let Some(first) = moved.first() else { return Ok(None) };
        if moved.iter().any(|r| r.rising != first.rising) {
            return Err(Error::Tool(format!("delay benches: Q changed on both the rising and the falling edges of {pin}")));
        }
        Ok(Some(TimingArc { pin: pin.into(), rising: first.rising, q_rises: moved.iter().any(|r| r.q_after), q_falls: moved.iter().any(|r| !r.q_after) }))
    };
    if let Some(a) = arc_of(&pins.d)? {
        return Err(Error::Tool(format!("delay benches: an edge of {} moved Q ({a:?}): it is not only sampled by the clock", pins.d)));
    }
    let clock = match arc_of(&pins.clk)? {
        Some(a) if a.q_rises && a.q_falls => a,
        other => return Err(Error::Tool(format!("delay benches: {} did not move Q both ways on one of its edges ({other:?}): no clock arc", pins.clk))),
    };
    let reset = match arc_of(&pins.reset_b)? {
        Some(a) if a.q_rises != a.q_falls => a,
        other => return Err(Error::Tool(format!("delay benches: {} did not move Q one way only ({other:?}): no clear or preset arc", pins.reset_b))),
    };
    let captures: Vec<&Response> = seen.iter().filter(|r| r.pin == pins.clk && r.rising == clock.rising).collect();
    let next_state = if captures.iter().all(|r| r.q_after == r.d) {
        pins.d.clone()
    } else if captures.iter().all(|r| r.q_after != r.d) {
        format!("!{}", pins.d)
    } else {
        return Err(Error::Tool(format!("delay benches: Q after the {} edges is neither {} nor its inverse", pins.clk, pins.d)));
    };
    Ok((clock, reset, next_state))
}

/// CLK->Q rise and fall at the constraint load with D settled long before: the figures the
/// constraint searches push out by `constraint_pushout`.
fn reference(ctx: &Ctx, dir: &Path, s: f64) -> Result<(f64, f64)> {
    let load = ctx.loads[0];
    let t = ctx.slot(s, load);
    let (f, ff) = (ctx.ramp(s), ctx.ramp(ctx.fast()));
    let v = ctx.vdd();
    let ev = |k: f64| k * t + LEAD * t + f / 2.0;
    let mut b = capture_opening(ctx, &format!("constraint reference slew {s:e}"), load, t, f, ff)?;
    b.meas_cross("dr", v / 2.0, true, t);
    b.meas_cross("df", v / 2.0, false, 3.0 * t);
    b.tstop = 4.0 * t;
    b.tmax = t / STEPS_PER_SLOT;
    let o = ctx.run(dir, &format!("reference_{}.sp", (s * 1e15).round()), &b)?;
    Ok((o.get("dr")? - ev(1.0), o.get("df")? - ev(3.0)))
}

/// Walks the twelve states (RESET_B, CLK, D, Q), measuring the charge each input transition
/// draws from its source; returns the capacitances and the states in the order visited.
#[allow(clippy::type_complexity)]
fn capacitance_walk(ctx: &Ctx, dir: &Path) -> Result<(Vec<(String, f64, f64)>, Vec<State>)> {
    let p = ctx.pins.clone();
    let s = ctx.fast();
    let load = ctx.loads[0];
    // Long slots: subthreshold nodes settle slowly after a transition (at 0.3 V the supply
    // current is still 20% high three clk-to-Q after an edge, within 1% after thirty). The
    // step stays that of a short slot, so that the input charges are integrated finely.
    let short = 3.0 * ctx.slot(s, load);
    let t = WALK_SLOT_DELAYS / 3.0 * short;
    let f = ctx.ramp(s);
    let v = ctx.vdd();
    // (pin to move, to level) per slot; slot 0 moves nothing.
    let (r, c, d) = (p.reset_b.as_str(), p.clk.as_str(), p.d.as_str());
    let walk: [(&str, bool); 16] = [
        ("", false),
        (d, true),
        (c, true),
        (d, false),
        (c, false),
        (r, true),
        (d, true),
        (d, false),
        (c, true),
        (d, true),
        (c, false),
        (c, true),
        (d, false),
        (c, false),
        (d, true),
        (r, false),
    ];
    let mut b = ctx.new_bench("leakage and pin capacitance walk", load);
    for pin in [r, c, d] {
        b.input(pin, 0.0);
    }
    let (mut lr, mut lc, mut ld, mut lq) = (false, false, false, false);
    let mut seen: Vec<(bool, bool, bool, bool)> = Vec::new();
    let mut states = Vec::new();
    let mut charges: Vec<(String, bool, usize)> = Vec::new();
    for (k, (pin, to)) in walk.iter().enumerate() {
        let t0 = k as f64 * t;
        if !pin.is_empty() {
            b.ramp(pin, t0 + LEAD * t + f / 2.0, if *to { v } else { 0.0 }, f)?;
            // The charge of the transition: over a short window, less the source's settled
            // (leakage) current over that window: a pin that drives a transparent latch
            // carries a steady current that is not capacitance.
            let src = format!("i(v{})", pin.to_lowercase());
            b.meas_integ(&format!("c{k}"), &src, t0, t0 + short);
            b.meas_avg(&format!("cl{k}"), &src, t0 + 0.9 * t, t0 + t);
            charges.push((pin.to_string(), *to, k));
            // The flop's own logic: the state after this slot.
            match *pin {
                x if x == r => lr = *to,
                x if x == c => {
                    if *to && lr {
                        lq = ld;
                    }
                    lc = *to
                }
                _ => ld = *to,
            }
            if !lr {
                lq = false;
            }
        }
        let state = (lr, lc, ld, lq);
        if !seen.contains(&state) {
            seen.push(state);
            b.meas_at(&format!("q{k}"), "v(out)", t0 + t);
            states.push((k, state));
        }
    }
    b.tstop = walk.len() as f64 * t;
    b.tmax = short / STEPS_PER_SLOT;
    let o = ctx.run(dir, "walk.sp", &b)?;
    let mut visited = Vec::new();
    for (k, (lr, lc, ld, lq)) in &states {
        let qv = o.get(&format!("q{k}"))?;
        if (*lq && qv < 0.9 * v) || (!*lq && qv > 0.1 * v) {
            return Err(Error::Tool(format!("{}: Q is {qv} V in state slot {k}, expected {}", o.deck.display(), *lq as u8)));
        }
        visited.push(State { r: *lr, c: *lc, d: *ld, q: *lq });
    }
    let mut caps = Vec::new();
    for pin in [d, c, r] {
        let mean = |rise: bool| -> Result<f64> {
            let ks: Vec<usize> = charges.iter().filter(|x| x.0 == pin && x.1 == rise).map(|x| x.2).collect();
            let mut sum = 0.0;
            for k in &ks {
                sum += (o.get(&format!("c{k}"))? - o.get(&format!("cl{k}"))? * short).abs() / v;
            }
            Ok(sum / ks.len() as f64)
        };
        caps.push((pin.to_string(), mean(true)?, mean(false)?));
    }
    Ok((caps, visited))
}

/// Slots of the leakage run that bring each flop into its state (a few edges, then quiet).
const HOLD_SLOTS: f64 = 30.0;

/// Leakage of each state: one flop per state, each with its own supply, brought into its
/// state by a few edges in a transient; then a DC operating point from the transient's last
/// node voltages (.nodeset on every node of the cell) with the inputs at the state's levels.
/// Why DC: after an edge the supply current settles slowly and not in proportion to the delays
/// (at 1.2 V still 13% high 2 us after it, within 0.1% of DC only after 40 us), and a long
/// transient's last digits follow its step; the DC point is the settled state itself.
fn held_leakage(ctx: &Ctx, dir: &Path, states: &[State]) -> Result<Walk> {
    let p = ctx.pins.clone();
    // Flop k's nets: its own supply and inputs, a shared VSS.
    let net_of = |pin: &str, k: usize| -> String {
        match pin {
            "VDD" => format!("vdd{k}"),
            "VSS" => "vss".to_string(),
            x if x == p.q => format!("q{k}"),
            x if x == p.clk => format!("c{k}"),
            x if x == p.d => format!("d{k}"),
            x if x == p.reset_b => format!("r{k}"),
            x => format!("unconnected_{x}_{k}"),
        }
    };
    let v = ctx.vdd();
    let load = ctx.loads[0];
    let slot = ctx.slot(ctx.fast(), load);
    let f = ctx.ramp(ctx.fast());
    let ev = |k: f64| k * slot + LEAD * slot + f / 2.0;
    let t_end = HOLD_SLOTS * slot;
    let mut d = Bench::head(&ctx.set, "leakage of the held states");
    d.push_str("VVSS vss 0 0\n");
    for (k, st) in states.iter().enumerate() {
        // Reset low from the start sets Q = 0 in the DC solution; Q = 1 needs one capture
        // of D = 1, then CLK and D go to the state's levels.
        let capture = st.r && st.q;
        let level = |b: bool| if b { v } else { 0.0 };
        let (mut r, mut c, mut dd) = (bench::Pwl::new(0.0), bench::Pwl::new(level(st.c && !capture)), bench::Pwl::new(level(st.d || capture)));
        if st.r {
            r.ramp(ev(0.0), v, f)?;
        }
        if capture {
            c.ramp(ev(1.0), v, f)?;
            if !st.c {
                c.ramp(ev(2.0), 0.0, f)?;
            }
            if !st.d {
                dd.ramp(ev(3.0), 0.0, f)?;
            }
        }
        d.push_str(&format!("VVDD{k} vdd{k} 0 {v:e}\nVR{k} r{k} 0 {}\nVC{k} c{k} 0 {}\nVD{k} d{k} 0 {}\n", r.spice(), c.spice(), dd.spice()));
        let nets: Vec<String> = ctx.set.netlist.pins.iter().map(|pin| net_of(pin, k)).collect();
        d.push_str(&format!("X{k} {} {}\nCL{k} q{k} 0 {load:e}\n", nets.join(" "), ctx.set.netlist.subckt));
    }
    let tmax = slot / STEPS_PER_SLOT;
    d.push_str(&format!(".tran {tmax:e} {:e} 0 {tmax:e}\n", t_end + tmax));
    let inner = inner_nodes(&ctx.set.netlist)?;
    for k in 0..states.len() {
        d.push_str(&format!(".meas tran q{k} find v(q{k}) at={t_end:e}\n"));
        for (j, n) in inner.iter().enumerate() {
            d.push_str(&format!(".meas tran n{k}_{j} find v(x{k}.{n}) at={t_end:e}\n"));
        }
    }
    d.push_str(".end\n");
    let o = ctx.spice(dir, "leakage_reach.sp", &d)?;
    // The DC deck: the same flops, inputs at their final levels, every node set to where the
    // transient left it.
    let mut dc = Bench::head(&ctx.set, "leakage of the held states: DC from the reached states");
    dc.push_str("VVSS vss 0 0\n");
    let level = |b: bool| if b { v } else { 0.0 };
    for (k, st) in states.iter().enumerate() {
        dc.push_str(&format!("VVDD{k} vdd{k} 0 {v:e}\nVR{k} r{k} 0 {:e}\nVC{k} c{k} 0 {:e}\nVD{k} d{k} 0 {:e}\n", level(st.r), level(st.c), level(st.d)));
        let nets: Vec<String> = ctx.set.netlist.pins.iter().map(|pin| net_of(pin, k)).collect();
        dc.push_str(&format!("X{k} {} {}\nCL{k} q{k} 0 {load:e}\n", nets.join(" "), ctx.set.netlist.subckt));
        dc.push_str(&format!(".nodeset v(q{k})={:e}\n", o.get(&format!("q{k}"))?));
        for (j, n) in inner.iter().enumerate() {
            dc.push_str(&format!(".nodeset v(x{k}.{n})={:e}\n", o.get(&format!("n{k}_{j}"))?));
        }
    }
    dc.push_str(".control\nop\n");
    for k in 0..states.len() {
        dc.push_str(&format!("let l{k} = i(vvdd{k})\nlet q{k} = v(q{k})\nprint l{k} q{k}\n"));
    }
    dc.push_str(".endc\n.end\n");
    let o = ctx.spice(dir, "leakage_dc.sp", &dc)?;
    let mut leak = Vec::new();
    let mut currents = Vec::new();
    for (k, st) in states.iter().enumerate() {
        let qv = o.get(&format!("q{k}"))?;
        if (st.q && qv < 0.9 * v) || (!st.q && qv > 0.1 * v) {
            return Err(Error::Tool(format!("{}: flop {k} did not reach its state (Q {qv} V)", o.deck.display())));
        }
        let bang = |b: bool, n: &str| if b { n.to_string() } else { format!("!{n}") };
        let when = [bang(st.c, &p.clk), bang(st.d, &p.d), bang(st.r, &p.reset_b), bang(st.q, &p.q)].join("&");
        let i = -o.get(&format!("l{k}"))?;
        leak.push((when, i * v));
        currents.push((*st, i));
    }
    Ok(Walk { leakage: leak, caps: Vec::new(), currents })
}

/// The nodes inside a flat subckt (not its pins): from the element lines of its body.
fn inner_nodes(n: &CellNetlist) -> Result<Vec<String>> {
    let text = std::fs::read_to_string(&n.path).map_err(|e| Error::Input(format!("netlist {}: {e}", n.path.display())))?;
    let mut inside = false;
    let mut nodes: Vec<String> = Vec::new();
    for line in text.lines() {
        let w: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = w.first() else { continue };
        let lower = first.to_lowercase();
        if lower == ".subckt" {
            inside = w.get(1) == Some(&n.subckt.as_str());
            continue;
        }
        if lower == ".ends" {
            inside = false;
            continue;
        }
        if !inside {
            continue;
        }
        let terminals: Vec<&str> = match lower.chars().next() {
            // X call: nodes up to the model name (the last word before the first parameter).
            Some('x') => {
                let k = w.iter().position(|t| t.contains('=')).unwrap_or(w.len());
                w[1..k.saturating_sub(1)].to_vec()
            }
            Some('c') | Some('r') => w.get(1..3).map(|s| s.to_vec()).unwrap_or_default(),
            Some('m') => w.get(1..5).map(|s| s.to_vec()).unwrap_or_default(),
            _ => Vec::new(),
        };
        for t in terminals {
            if t != "0" && !n.pins.iter().any(|p| p == t) && !nodes.iter().any(|x| x == t) {
                nodes.push(t.to_string());
            }
        }
    }
    if nodes.is_empty() {
        return Err(Error::Input(format!("netlist {}: no inner nodes found in .subckt {}", n.path.display(), n.subckt)));
    }
    Ok(nodes)
}

/// A static state of the flop: RESET_B, CLK, D, Q.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
struct State {
    r: bool,
    c: bool,
    d: bool,
    q: bool,
}

/// What the leakage walk found: Liberty leakage by state, pin capacitances, supply currents.
#[derive(Debug, Clone)]
struct Walk {
    leakage: Vec<(String, f64)>,
    caps: Vec<(String, f64, f64)>,
    currents: Vec<(State, f64)>,
}

impl Walk {
    fn current(&self, s: State) -> Result<f64> {
        self.currents.iter().find(|c| c.0 == s).map(|c| c.1).ok_or_else(|| Error::Tool(format!("leakage walk: state {s:?} not visited")))
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Kind {
    SetupRise,
    SetupFall,
    HoldRise,
    HoldFall,
    Recovery,
    Removal,
    /// CLK high pulse capturing a 1 (Q low before) and a 0 (Q high before).
    MpwClkHigh1,
    MpwClkHigh0,
    /// CLK low pulse (CLK high before and after) capturing a 1 and a 0 at its rising edge.
    MpwClkLow1,
    MpwClkLow0,
    /// RESET_B low pulse with CLK low and with CLK high, Q high before.
    MpwResetLowClk0,
    MpwResetLowClk1,
}

/// One constraint search: `rel` indexes the CLK slew, `con` the constrained pin's slew.
#[derive(Debug, Clone, Copy)]
struct Search {
    kind: Kind,
    rel: usize,
    con: usize,
}

/// How one search step is judged.
enum Judge {
    /// Q must cross 50% in direction `rise` within (1+pushout) x reference after `t_clk`
    /// and end on that side.
    Capture { rise: bool, t_clk: f64, limit: f64 },
    /// Q must stay below pushout x VDD (the edge is not taken).
    StaysLow { from: f64 },
    /// Q must end low.
    EndsLow,
}

/// Bisection on the offset (larger always passes) with exactly `steps` simulations; the
/// result is the smallest passing offset seen. A search that never passes, or never fails,
/// did not bracket the constraint: an error.
fn search(ctx: &Ctx, dir: &Path, s: &Search, reference: (f64, f64)) -> Result<f64> {
    let (srel, scon) = (ctx.cslews[s.rel], ctx.cslews[s.con]);
    let (fc, fd) = (ctx.ramp(srel), ctx.ramp(scon));
    let r = reference.0.max(reference.1);
    let (lo, hi) = match s.kind {
        Kind::SetupRise | Kind::SetupFall | Kind::Recovery => (-(fc + fd) / 2.0 - r, (fc + fd) / 2.0 + 2.0 * r),
        Kind::HoldRise | Kind::HoldFall | Kind::Removal => (-(fc + fd) / 2.0 - 2.0 * r, (fc + fd) / 2.0 + r),
        // A pulse narrower than its ramp is a triangle (Pwl::pulse): widths start at zero.
        _ => (0.0, fd + 3.0 * r),
    };
    let (mut fail, mut pass) = (lo, hi);
    let (mut passed, mut failed) = (false, false);
    for step in 0..ctx.steps {
        let x = (fail + pass) / 2.0;
        if step_passes(ctx, dir, s, x, (lo, hi), reference, step)? {
            pass = x;
            passed = true;
        } else {
            fail = x;
            failed = true;
        }
    }
    if !passed || !failed {
        return Err(Error::Tool(format!(
            "{:?} search (CLK slew {srel:e} s, pin slew {scon:e} s) did not bracket the constraint in [{lo:e}, {hi:e}] s (run folder {})",
            s.kind,
            dir.display()
        )));
    }
    Ok(pass)
}

/// Builds and runs one step of a search at offset `x`.
fn step_passes(ctx: &Ctx, dir: &Path, s: &Search, x: f64, range: (f64, f64), reference: (f64, f64), step: u32) -> Result<bool> {
    let p = ctx.pins.clone();
    let v = ctx.vdd();
    let load = ctx.loads[0];
    let (srel, scon) = (ctx.cslews[s.rel], ctx.cslews[s.con]);
    let (fc, fd, ff) = (ctx.ramp(srel), ctx.ramp(scon), ctx.ramp(ctx.fast()));
    let r = reference.0.max(reference.1);
    let tp = ctx.slot(ctx.fast(), load);
    let te = ctx.ramp(srel.max(scon)) + SLOT_DELAYS * ctx.scale.est(srel, load);
    let (lo, hi) = range;
    let mut b = ctx.new_bench(&format!("{:?} step {step} offset {x:e}", s.kind), load);
    let limit_r = (1.0 + ctx.pushout) * reference.0;
    let limit_f = (1.0 + ctx.pushout) * reference.1;
    let lead = LEAD * tp;
    // Initial levels (DC with RESET_B low: a defined state) and the precondition slots.
    let (d0, c0) = match s.kind {
        Kind::SetupRise => (0.0, 0.0),
        Kind::MpwClkLow1 => (v, v),
        _ => (v, 0.0),
    };
    b.input(&p.reset_b, 0.0);
    b.input(&p.clk, c0);
    b.input(&p.d, d0);
    let release_reset = |b: &mut Bench| b.ramp(&p.reset_b, lead + ff / 2.0, v, ff);
    // Q = 1 by one fast clock edge, then CLK low again; returns the time the slots end.
    let capture_one = |b: &mut Bench, clk_low_after: bool| -> Result<f64> {
        b.ramp(&p.clk, tp + lead + ff / 2.0, v, ff)?;
        if clk_low_after {
            b.ramp(&p.clk, 2.0 * tp + lead + ff / 2.0, 0.0, ff)?;
            Ok(3.0 * tp)
        } else {
            Ok(2.0 * tp)
        }
    };
    let judge;
    let tstop;
    // Q's level before a pulse (time, high): the search needs it, so a bench that did not reach
    // it is an error, not a failing step.
    let mut before: Option<(f64, bool)> = None;
    match s.kind {
        Kind::SetupRise | Kind::SetupFall | Kind::Recovery => {
            let rise = s.kind != Kind::SetupFall;
            let base = match s.kind {
                Kind::SetupRise => {
                    release_reset(&mut b)?;
                    tp
                }
                Kind::SetupFall => {
                    release_reset(&mut b)?;
                    capture_one(&mut b, true)?
                }
                _ => 0.0,
            };
            let t_clk = base + lead + hi + (fc + fd) / 2.0;
            let (pin, to) = match s.kind {
                Kind::Recovery => (&p.reset_b, v),
                Kind::SetupRise => (&p.d, v),
                _ => (&p.d, 0.0),
            };
            b.ramp(pin, t_clk - x, to, fd)?;
            b.ramp(&p.clk, t_clk, v, fc)?;
            judge = Judge::Capture { rise, t_clk, limit: if rise { limit_r } else { limit_f } };
            tstop = t_clk + fc / 2.0 + SLOT_DELAYS * r;
        }
        Kind::HoldRise | Kind::HoldFall | Kind::Removal => {
            release_reset_if(&mut b, s.kind != Kind::Removal, &p.reset_b, lead + ff / 2.0, v, ff)?;
            let base = match s.kind {
                Kind::HoldRise => {
                    // Q = 1, then D = 0 long before the edge that captures it.
                    let end = capture_one(&mut b, true)?;
                    b.ramp(&p.d, 2.5 * tp, 0.0, ff)?;
                    end
                }
                Kind::HoldFall => tp,
                _ => 0.0,
            };
            let t_clk = base + lead + (-lo).max(0.0) + (fc + fd) / 2.0;
            b.ramp(&p.clk, t_clk, v, fc)?;
            let (pin, to) = match s.kind {
                Kind::Removal => (&p.reset_b, v),
                Kind::HoldRise => (&p.d, v),
                _ => (&p.d, 0.0),
            };
            b.ramp(pin, t_clk + x, to, fd)?;
            judge = match s.kind {
                Kind::HoldRise => Judge::Capture { rise: false, t_clk, limit: limit_f },
                Kind::HoldFall => Judge::Capture { rise: true, t_clk, limit: limit_r },
                _ => Judge::StaysLow { from: t_clk - fc / 2.0 },
            };
            tstop = t_clk + (x + fd / 2.0).max(fc / 2.0) + SLOT_DELAYS * r;
        }
        Kind::MpwClkHigh1 | Kind::MpwClkHigh0 | Kind::MpwClkLow1 | Kind::MpwClkLow0 => {
            release_reset(&mut b)?;
            let high = matches!(s.kind, Kind::MpwClkHigh1 | Kind::MpwClkHigh0);
            let one = matches!(s.kind, Kind::MpwClkHigh1 | Kind::MpwClkLow1);
            // Q before the pulse is the other value: 0 from the reset (MpwClkLow1 starts with
            // CLK high), or 1 captured by a fast edge, then D lowered while the clock holds Q.
            let base = match s.kind {
                Kind::MpwClkHigh0 => {
                    let end = capture_one(&mut b, true)?;
                    b.ramp(&p.d, 2.5 * tp, 0.0, ff)?;
                    end
                }
                Kind::MpwClkLow0 => {
                    let end = capture_one(&mut b, false)?;
                    b.ramp(&p.d, 1.5 * tp, 0.0, ff)?;
                    end
                }
                _ => tp,
            };
            let t1 = base + lead + fc / 2.0;
            b.pulse(&p.clk, t1, x, if high { v } else { 0.0 }, fc)?;
            // The capturing edge: the pulse's rising one.
            let t_clk = if high { t1 } else { t1 + x };
            judge = Judge::Capture { rise: one, t_clk, limit: if one { limit_r } else { limit_f } };
            before = Some((t1 - fc / 2.0, !one));
            tstop = t1 + x + fc / 2.0 + PULSE_SETTLE_DELAYS * r;
        }
        Kind::MpwResetLowClk0 | Kind::MpwResetLowClk1 => {
            release_reset(&mut b)?;
            let base = capture_one(&mut b, s.kind == Kind::MpwResetLowClk0)?;
            let t1 = base + lead + fd / 2.0;
            b.pulse(&p.reset_b, t1, x, 0.0, fd)?;
            judge = Judge::EndsLow;
            before = Some((t1 - fd / 2.0, true));
            tstop = t1 + x + fd / 2.0 + PULSE_SETTLE_DELAYS * r;
        }
    }
    b.tstop = tstop;
    b.tmax = te / STEPS_PER_SLOT;
    match &judge {
        Judge::Capture { rise, t_clk, .. } => {
            b.meas_cross("tq", v / 2.0, *rise, t_clk - fc / 2.0);
            b.meas_at("qend", "v(out)", tstop);
        }
        Judge::StaysLow { from } => b.meas_max("qmax", "v(out)", *from, tstop),
        Judge::EndsLow => b.meas_at("qend", "v(out)", tstop),
    }
    if let Some((t, _)) = before {
        b.meas_at("qbefore", "v(out)", t);
    }
    let _ = hi;
    let name = format!("{:?}_{}_{}.sp", s.kind, s.rel, s.con).to_lowercase();
    let o = ctx.run(dir, &name, &b)?;
    if let Some((_, high)) = before {
        let q = o.get("qbefore")?;
        if (q > 0.5 * v) != high {
            return Err(Error::Tool(format!("{}: Q is {q} V before the pulse; the {:?} search needs it {}", o.deck.display(), s.kind, if high { "high" } else { "low" })));
        }
    }
    Ok(match judge {
        Judge::Capture { rise, t_clk, limit } => {
            let end_ok = o.measures.get("qend").map(|&q| if rise { q > 0.5 * v } else { q < 0.5 * v }).unwrap_or(false);
            let in_time = o.measures.get("tq").map(|&tq| tq - t_clk <= limit).unwrap_or(false);
            end_ok && in_time
        }
        Judge::StaysLow { .. } => o.get("qmax")? < ctx.pushout * v,
        Judge::EndsLow => o.get("qend")? < 0.5 * v,
    })
}

fn release_reset_if(b: &mut Bench, yes: bool, pin: &str, t50: f64, v: f64, full: f64) -> Result<()> {
    if yes {
        b.ramp(pin, t50, v, full)?;
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    /// What Q did on the edges of the delay bench of a rising-edge flop with active-low clear:
    /// (pin, rising, Q before, Q after, D).
    fn dfr_seen() -> Vec<Response> {
        let r = |pin: &str, rising: bool, q_before: bool, q_after: bool, d: bool| Response { pin: pin.into(), rising, q_before, q_after, d };
        vec![
            r("RESET_B", true, false, false, true),
            r("CLK", true, false, true, true),
            r("CLK", false, true, true, true),
            r("D", false, true, true, true),
            r("CLK", true, true, false, false),
            r("CLK", false, false, false, false),
            r("CLK", true, false, false, false),
            r("CLK", false, false, false, false),
            r("D", true, false, false, false),
            r("CLK", true, false, true, true),
            r("CLK", false, true, true, true),
            r("RESET_B", false, true, false, true),
            r("RESET_B", true, false, false, true),
            r("CLK", true, false, true, true),
            r("RESET_B", false, true, false, true),
        ]
    }

    fn kinds(seen: &[Response]) -> Result<[String; 7]> {
        let (c, a, n) = derive_arcs(&FlopPins::dfr(), seen)?;
        Ok([c.timing_type(), c.timing_sense(), &c.active(), a.timing_type(), a.timing_sense(), &a.active(), &n].map(|s| s.to_string()))
    }

    #[test]
    fn arcs_follow_what_q_did() {
        assert_eq!(kinds(&dfr_seen()).unwrap(), ["rising_edge", "non_unate", "CLK", "clear", "positive_unate", "!RESET_B", "D"]);
        // Planted: every CLK edge flipped (a falling-edge flop).
        let flip = |v: Vec<Response>, pin: &str| -> Vec<Response> { v.into_iter().map(|mut x| { if x.pin == pin { x.rising = !x.rising; } x }).collect() };
        assert_eq!(kinds(&flip(dfr_seen(), "CLK")).unwrap()[..3], ["falling_edge", "non_unate", "!CLK"]);
        // An active-high clear: RESET_B's edges flipped.
        assert_eq!(kinds(&flip(dfr_seen(), "RESET_B")).unwrap()[3..6], ["clear", "negative_unate", "RESET_B"]);
        // A preset: Q rises where it fell on RESET_B.
        let preset: Vec<Response> = dfr_seen().into_iter().map(|mut x| { if x.pin == "RESET_B" && !x.rising { x.q_before = false; x.q_after = true; } x }).collect();
        assert_eq!(kinds(&preset).unwrap()[3..6], ["preset", "negative_unate", "!RESET_B"]);
        // Q the inverse of D after every clock edge.
        let inverse: Vec<Response> = dfr_seen().into_iter().map(|mut x| { if x.pin == "CLK" && x.rising { x.d = !x.q_after; } x }).collect();
        assert_eq!(kinds(&inverse).unwrap()[6], "!D");
    }

    #[test]
    fn arcs_refuse_what_is_not_the_flop() {
        let mut seen = dfr_seen();
        // Q moved on a falling CLK edge as well (a latch): an error naming CLK.
        seen[2].q_after = false;
        let e = derive_arcs(&FlopPins::dfr(), &seen).unwrap_err().to_string();
        assert!(e.contains("CLK") && e.contains("both the rising and the falling"), "{e}");
        // D moved Q.
        let mut seen = dfr_seen();
        seen[3].q_after = false;
        assert!(derive_arcs(&FlopPins::dfr(), &seen).unwrap_err().to_string().contains("D"));
        // RESET_B did nothing: no clear arc.
        let seen: Vec<Response> = dfr_seen().into_iter().filter(|x| x.pin != "RESET_B").collect();
        assert!(derive_arcs(&FlopPins::dfr(), &seen).unwrap_err().to_string().contains("no clear or preset arc"));
        // Q after a clock edge neither D nor its inverse.
        let mut seen = dfr_seen();
        seen[6].d = true;
        assert!(derive_arcs(&FlopPins::dfr(), &seen).unwrap_err().to_string().contains("neither"));
    }
}
