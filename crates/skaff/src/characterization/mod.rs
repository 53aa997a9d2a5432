//! Characterization of a flip-flop cell at one corner with ngspice, every bench derived from
//! the cell's function statement (crate::ff::Function): the clock pin and its active edge, the
//! outputs and their polarity, the synchronous inputs, the asynchronous inputs with their
//! asserted level and what they force. No pin is named here.
//!
//! What is measured: clock-to-output of every output and the asynchronous arcs on the delay
//! axes; setup and hold of every synchronous input for both data edges, recovery and removal
//! of every asynchronous input, by bisection on the constraint axes; minimum pulse widths of
//! the clock (high and low) and of each asynchronous input (asserted); pin capacitance of every
//! input; leakage of every reachable state; internal energy of the clock edges.
//!
//! Cost is a design goal: one delay transient measures every arc of one (slew, load) point
//! (clock to each output rising and falling, clock energy, each asynchronous arc with the clock
//! at rest and active); constraint searches simulate only the window around one edge; runs go
//! to parallel workers, each with its own folder and one ngspice thread. Every limit is a count
//! (bisection steps), never a time. The same inputs give the same numbers: no run depends on
//! which worker ran it.
//!
//! Definitions (the independent benches in tests/cases/liberty/ follow them):
//! - Inputs are linear ramps; a slew s (lower-upper threshold) is a 0-100% ramp of s/0.6.
//!   Delays 50% to 50%, transitions 20-80%.
//! - Clock to output: the synchronous inputs set to capture 1, then 0 (ff::capture_setting).
//!   Asynchronous arcs: the worse of the clock at rest and active, from the state the input
//!   does not force.
//! - Setup and hold of a synchronous input for a data edge: in the setting of the other inputs
//!   and the state that ff::constraint_setting gives. Where the captured value differs from the
//!   state, the offset at which clk-to-output (1 fF, the first delay load, first output) grows
//!   by `constraint_pushout` over the reference with the input settled long before, the output
//!   ending on the captured value; where it keeps the state (dfre_1: DE falling), the offset
//!   beyond which the output stays within `constraint_pushout` x VDD of its level. Recovery:
//!   the push-out as for setup, capturing the state the input does not force. Removal: the
//!   offset beyond which the edge is not taken, the output staying within `constraint_pushout`
//!   x VDD of the forced level. Minimum pulse widths (50% to 50%; a pulse narrower than its ramp
//!   is a triangle): the narrowest clock pulse that still captures within the push-out, the
//!   worse of capturing a 1 and a 0; the narrowest asynchronous pulse that forces the state
//!   for good, the worse of the clock at rest and active. Each is a bisection of exactly
//!   `bisection_steps` runs; the smallest passing offset is kept.
//! - Timing types and senses: from what each output did on every input edge of the delay
//!   benches (arcs::derive_arcs), checked against the statement.
//! - Pin capacitance: charge drawn from the input's source over its transition, less its
//!   settled current, over VDD; the mean over the walk's transitions of that direction.
//! - Leakage: VDD x the settled supply current in each state the walk visits: a DC point from
//!   the state a transient reached; cell_leakage_power is their mean.
//! - Internal energy: VDD x supply charge over the event's slot, less the settled leakage of
//!   the states before and after, less each rising output's load charge (C V^2). It is given
//!   on the first output (the clock edges that make it rise and fall) and on the clock pin
//!   (edges that keep the state): the energy of an edge is counted once.

pub mod arcs;
pub mod bench;
pub mod netlist_source;
pub mod pool;
pub mod search;
pub mod walk;

use crate::error::{Error, Result};
use crate::ff::{AsyncPin, Function};
use crate::kit::Kit;
use crate::progress::Progress;
use crate::spec::Spec;
use arcs::{Response, TimingArc};
use bench::{Bench, Setting};
use netlist_source::CellNetlist;
use pool::Pool;
use search::{Check, Search};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use walk::{State, Walk};

/// The cell's pins in their roles, from its function statement.
#[derive(Debug, Clone)]
pub struct Roles {
    pub function: Function,
    pub clock: String,
    /// The clock's active edge rises.
    pub rising: bool,
    pub syncs: Vec<String>,
    pub asyncs: Vec<AsyncPin>,
    /// (output, whether it follows the state: Q = IQ).
    pub outputs: Vec<(String, bool)>,
    /// The inputs in the order of the Liberty's pins and `when` strings: the clock, the
    /// synchronous inputs, the asynchronous inputs (each group in pin order).
    pub inputs: Vec<String>,
    /// Settings of the synchronous inputs that capture 0 and 1 (ff::capture_setting).
    captures: [BTreeMap<String, bool>; 2],
}

impl Roles {
    pub fn of(f: &Function) -> Result<Roles> {
        let (clock, rising) = f.clock()?;
        let syncs = f.sync_pins()?;
        let asyncs = f.async_pins()?;
        let mut outputs = Vec::new();
        for (o, _) in &f.outputs {
            outputs.push((o.clone(), f.output_follows_state(o)?));
        }
        if outputs.is_empty() {
            return Err(Error::Input("function: no output".into()));
        }
        let mut inputs = vec![clock.clone()];
        inputs.extend(syncs.iter().cloned());
        inputs.extend(asyncs.iter().map(|a| a.pin.clone()));
        let captures = [f.capture_setting(false)?.0, f.capture_setting(true)?.0];
        Ok(Roles { function: f.clone(), clock, rising, syncs, asyncs, outputs, inputs, captures })
    }
    /// The clock's level in its active phase (true) or at rest.
    pub fn clock_level(&self, active: bool) -> bool {
        active == self.rising
    }
    /// The synchronous inputs that capture `v`.
    pub fn capture(&self, v: bool) -> &BTreeMap<String, bool> {
        &self.captures[v as usize]
    }
    /// Output k's level in state `iq`.
    pub fn out_level(&self, k: usize, iq: bool) -> bool {
        iq == self.outputs[k].1
    }
    /// The state with every asynchronous input asserted (None without one).
    pub fn forced_all(&self) -> Result<Option<bool>> {
        let levels = self.inputs.iter().map(|p| (p.clone(), self.asyncs.iter().find(|a| a.pin == *p).map(|a| a.asserted()).unwrap_or(false))).collect();
        self.function.forced(&levels)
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

/// A delay arc to an output: index_1 the related pin's slew, index_2 the load. `rise` and
/// `fall` are (delay, transition) of the output rising and falling, where it does.
#[derive(Debug, Clone)]
pub struct DelayArc {
    pub output: String,
    pub related: String,
    /// rising_edge, falling_edge, clear, preset; and non_unate, positive_unate,
    /// negative_unate: as the delay benches showed them.
    pub timing_type: String,
    pub timing_sense: String,
    pub rise: Option<(Table, Table)>,
    pub fall: Option<(Table, Table)>,
}

/// A constraint arc on an input: index_1 the related (clock) pin's slew, index_2 the
/// constrained pin's. `rise` and `fall` are the constrained pin rising and falling.
#[derive(Debug, Clone)]
pub struct ConstraintArc {
    pub pin: String,
    pub related: String,
    /// setup_rising, hold_rising, recovery_rising, removal_rising (or _falling).
    pub timing_type: String,
    pub rise: Option<Table>,
    pub fall: Option<Table>,
}

/// Minimum pulse widths of a pin by its own slew (s): high and low pulses, where it has them.
#[derive(Debug, Clone)]
pub struct PulseWidth {
    pub pin: String,
    pub high: Option<Vec<f64>>,
    pub low: Option<Vec<f64>>,
}

/// Internal energy (J) of the related pin's edges that make the output rise and fall:
/// index_1 the related pin's slew, index_2 the load.
#[derive(Debug, Clone)]
pub struct PowerArc {
    pub output: String,
    pub related: String,
    pub rise: Table,
    pub fall: Table,
}

/// Everything the Liberty of one cell at one corner says, in SI units.
#[derive(Debug, Clone)]
pub struct Characterization {
    pub cell: String,
    pub corner: String,
    pub vdd: f64,
    pub temp_c: f64,
    pub netlist_origin: String,
    /// The function statement the benches were derived from (the Liberty's ff group).
    pub function: Function,
    pub roles: Roles,
    pub delay_slews: Vec<f64>,
    pub delay_loads: Vec<f64>,
    pub constraint_slews: Vec<f64>,
    /// Each output's arcs: from the clock, then from each asynchronous input.
    pub delay_arcs: Vec<DelayArc>,
    /// Setup and hold of each synchronous input, recovery and removal of each asynchronous one.
    pub constraint_arcs: Vec<ConstraintArc>,
    /// The clock's, then each asynchronous input's.
    pub pulse_widths: Vec<PulseWidth>,
    pub output_power: Vec<PowerArc>,
    /// Internal energy of a clock edge that leaves the state as it is, by clock slew (J):
    /// (pin, rising edge, falling edge).
    pub clock_power: (String, Vec<f64>, Vec<f64>),
    /// (pin, rise capacitance, fall capacitance) in F.
    pub pin_caps: Vec<(String, f64, f64)>,
    /// (Liberty `when`, leakage power in W).
    pub leakage: Vec<(String, f64)>,
    /// The load the constraint searches drive (F).
    pub constraint_load: f64,
    /// ngspice runs (transients and the leakage's DC point).
    pub simulations: usize,
}

impl Characterization {
    pub fn cell_leakage(&self) -> f64 {
        self.leakage.iter().map(|l| l.1).sum::<f64>() / self.leakage.len().max(1) as f64
    }
    /// The delay arc of `output` from `related`.
    pub fn delay_arc(&self, output: &str, related: &str) -> Option<&DelayArc> {
        self.delay_arcs.iter().find(|a| a.output == output && a.related == related)
    }
    /// The constraint arc of `pin` whose timing type starts with `kind` (setup, hold, recovery, removal).
    pub fn constraint_arc(&self, pin: &str, kind: &str) -> Option<&ConstraintArc> {
        self.constraint_arcs.iter().find(|a| a.pin == pin && a.timing_type.starts_with(kind))
    }
    pub fn pulse_width(&self, pin: &str) -> Option<&PulseWidth> {
        self.pulse_widths.iter().find(|p| p.pin == pin)
    }
}

/// The corner's settings, axes and time scale shared by every bench.
pub struct Ctx<'a> {
    kit: &'a Kit,
    set: Setting,
    pub roles: Roles,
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

/// Time scale of the cell at the corner from three probes: a linear model of (clock->output
/// delay plus output transition) in input slew and load, used only to size windows and steps.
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
    fn volts(&self, high: bool) -> f64 {
        if high { self.set.vdd } else { 0.0 }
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
        let outputs: Vec<String> = self.roles.outputs.iter().map(|o| o.0.clone()).collect();
        Bench::new(title, &outputs, load)
    }
}

/// Characterizes `netlist` of `cell` (its function statement from crate::cells) at `corner`.
pub fn characterize(spec: &Spec, kit: &Kit, cell: &str, netlist: &CellNetlist, corner: &str, opts: &Options) -> Result<Characterization> {
    let function = crate::cells::function(cell)?;
    let roles = Roles::of(&function)?;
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
    for p in roles.inputs.iter().chain(roles.outputs.iter().map(|o| &o.0)) {
        if !netlist.pins.contains(p) {
            return Err(Error::Input(format!("netlist {}: subckt {} has no pin {p} (function statement of {cell})", netlist.path.display(), netlist.subckt)));
        }
    }
    // The searches of step 3, listed first: with them the runs of the corner are known.
    let cn = axes.constraint_slew_ns.len();
    let mut tables = Vec::new();
    for p in &roles.syncs {
        for setup in [true, false] {
            for to in [true, false] {
                let pin = p.clone();
                tables.push(if setup { Check::Setup { pin, to } } else { Check::Hold { pin, to } });
            }
        }
    }
    for a in 0..roles.asyncs.len() {
        tables.push(Check::Recovery { a });
        tables.push(Check::Removal { a });
    }
    let mut searches = Vec::new();
    for check in &tables {
        for rel in 0..cn {
            for con in 0..cn {
                searches.push(Search { check: check.clone(), rel, con });
            }
        }
    }
    let mut pulses: Vec<Check> = [(true, true), (true, false), (false, true), (false, false)].into_iter().map(|(high, value)| Check::ClockPulse { high, value }).collect();
    for a in 0..roles.asyncs.len() {
        for clock_active in [false, true] {
            pulses.push(Check::AsyncPulse { a, clock_active });
        }
    }
    for check in &pulses {
        for k in 0..cn {
            searches.push(Search { check: check.clone(), rel: k, con: k });
        }
    }
    // 3 probes; the capacitance walk and one reference a constraint slew; the leakage's
    // transient and DC point; each search's bisection steps; each delay point.
    let runs = 3 + 1 + cn + 2 + searches.len() * lib.bisection_steps as usize + axes.delay_slew_ns.len() * axes.delay_load_pf.len();
    let mut ctx = Ctx {
        kit,
        set,
        roles,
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
            walk::capacitance_walk(&ctx, dir).map(|(c, s)| Out2::Walk(c, s))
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
    let mut held = pool.run(&[()], |dir, _| walk::held_leakage(&ctx, dir, &states))?.remove(0);
    held.caps = caps;

    // 3. Constraint searches and delay points in one pool, searches (the longer jobs) first.
    #[derive(Clone, Copy)]
    enum Job {
        Search(usize),
        Delay(usize, usize),
    }
    enum Out {
        Search(f64),
        Delay(Box<DelayPoint>),
    }
    let mut jobs: Vec<Job> = (0..searches.len()).map(Job::Search).collect();
    for i in (0..ctx.slews.len()).rev() {
        for j in (0..ctx.loads.len()).rev() {
            jobs.push(Job::Delay(i, j));
        }
    }
    let outs = pool.run(&jobs, |dir, job| match *job {
        Job::Search(k) => search::search(&ctx, dir, &searches[k], refs[searches[k].rel]).map(Out::Search),
        Job::Delay(i, j) => delay_point(&ctx, dir, i, j, &held).map(|p| Out::Delay(Box::new(p))),
    })?;
    let n = ctx.slews.len();
    let m = ctx.loads.len();
    let mut points: Vec<Vec<Option<DelayPoint>>> = vec![vec![None; m]; n];
    let mut results = vec![0.0; searches.len()];
    for (job, out) in jobs.iter().zip(outs) {
        match (job, out) {
            (Job::Delay(i, j), Out::Delay(p)) => points[*i][*j] = Some(*p),
            (Job::Search(k), Out::Search(x)) => results[*k] = x,
            _ => unreachable!(),
        }
    }
    let pt = |i: usize, j: usize| points[i][j].as_ref().unwrap();
    let found = |check: &Check, a: usize, b: usize| -> f64 {
        searches.iter().zip(&results).find(|(s, _)| s.check == *check && s.rel == a && s.con == b).map(|(_, r)| *r).unwrap()
    };
    let ctab = |check: Check| Table::filled(&ctx.cslews, &ctx.cslews, |a, b| found(&check, a, b));
    // Each pulse width is the worse of its two searches: capturing a 1 and a 0 (clock), with
    // the clock at rest and active (asynchronous inputs).
    let worst = |x: Check, y: Check| -> Vec<f64> { (0..cn).map(|k| found(&x, k, k).max(found(&y, k, k))).collect() };
    let slews = ctx.slews.clone();
    let loads = ctx.loads.clone();
    let delay_table = |f: &dyn Fn(&DelayPoint) -> f64| Table::filled(&slews, &loads, |i, j| f(pt(i, j)));

    let responses: Vec<Response> = points.iter().flatten().flat_map(|p| p.as_ref().unwrap().responses.clone()).collect();
    let measured = arcs::derive_arcs(&ctx.roles, &responses)?;
    let r = &ctx.roles;
    let arc_of = |output: &str, pin: &str| -> &TimingArc { measured.iter().find(|a| a.output == output && a.pin == pin).expect("derive_arcs gives every arc") };
    let mut delay_arcs = Vec::new();
    for (k, (output, _)) in r.outputs.iter().enumerate() {
        let a = arc_of(output, &r.clock);
        delay_arcs.push(DelayArc {
            output: output.clone(),
            related: r.clock.clone(),
            timing_type: a.timing_type().into(),
            timing_sense: a.timing_sense().into(),
            rise: Some((delay_table(&|p| p.clock[k][0]), delay_table(&|p| p.clock[k][2]))),
            fall: Some((delay_table(&|p| p.clock[k][1]), delay_table(&|p| p.clock[k][3]))),
        });
        for (n, ap) in r.asyncs.iter().enumerate() {
            let a = arc_of(output, &ap.pin);
            let tables = (delay_table(&|p| p.asyncs[k][n].0), delay_table(&|p| p.asyncs[k][n].1));
            let rises = r.out_level(k, ap.forces());
            delay_arcs.push(DelayArc {
                output: output.clone(),
                related: ap.pin.clone(),
                timing_type: a.timing_type().into(),
                timing_sense: a.timing_sense().into(),
                rise: rises.then(|| tables.clone()),
                fall: (!rises).then_some(tables),
            });
        }
    }
    let edge = if r.rising { "rising" } else { "falling" };
    let mut constraint_arcs = Vec::new();
    for p in &r.syncs {
        for (kind, setup) in [("setup", true), ("hold", false)] {
            let check = |to: bool| if setup { Check::Setup { pin: p.clone(), to } } else { Check::Hold { pin: p.clone(), to } };
            constraint_arcs.push(ConstraintArc { pin: p.clone(), related: r.clock.clone(), timing_type: format!("{kind}_{edge}"), rise: Some(ctab(check(true))), fall: Some(ctab(check(false))) });
        }
    }
    for (n, ap) in r.asyncs.iter().enumerate() {
        // The constraint is on the releasing edge: rising for an active-low input.
        let releases_rising = !ap.asserted();
        for (kind, check) in [("recovery", Check::Recovery { a: n }), ("removal", Check::Removal { a: n })] {
            let t = ctab(check);
            constraint_arcs.push(ConstraintArc {
                pin: ap.pin.clone(),
                related: r.clock.clone(),
                timing_type: format!("{kind}_{edge}"),
                rise: releases_rising.then(|| t.clone()),
                fall: (!releases_rising).then_some(t),
            });
        }
    }
    let mut pulse_widths = vec![PulseWidth {
        pin: r.clock.clone(),
        high: Some(worst(Check::ClockPulse { high: true, value: true }, Check::ClockPulse { high: true, value: false })),
        low: Some(worst(Check::ClockPulse { high: false, value: true }, Check::ClockPulse { high: false, value: false })),
    }];
    for (n, ap) in r.asyncs.iter().enumerate() {
        let w = worst(Check::AsyncPulse { a: n, clock_active: false }, Check::AsyncPulse { a: n, clock_active: true });
        let high = ap.asserted();
        pulse_widths.push(PulseWidth { pin: ap.pin.clone(), high: high.then(|| w.clone()), low: (!high).then_some(w) });
    }
    // The first output's internal power: the clock edges that make it rise and fall.
    let (first, follows) = &r.outputs[0];
    let (state_rise, state_fall) = (delay_table(&|p| p.state_rise_energy), delay_table(&|p| p.state_fall_energy));
    let output_power = vec![PowerArc {
        output: first.clone(),
        related: r.clock.clone(),
        rise: if *follows { state_rise.clone() } else { state_fall.clone() },
        fall: if *follows { state_fall } else { state_rise },
    }];
    let clock_power = (r.clock.clone(), (0..n).map(|i| pt(i, 0).clk_rise_energy).collect(), (0..n).map(|i| pt(i, 0).clk_fall_energy).collect());
    Ok(Characterization {
        cell: spec.cell_name(cell),
        corner: corner.into(),
        vdd: c.vdd,
        temp_c: c.temp_c,
        netlist_origin: netlist.origin.clone(),
        function,
        roles: ctx.roles.clone(),
        delay_slews: slews.clone(),
        delay_loads: loads.clone(),
        constraint_slews: ctx.cslews.clone(),
        delay_arcs,
        constraint_arcs,
        pulse_widths,
        output_power,
        clock_power,
        pin_caps: held.caps.clone(),
        leakage: held.leakage.clone(),
        constraint_load: ctx.loads[0],
        simulations: ctx.progress.done(),
    })
}

/// Moves the synchronous inputs that differ from `from` to their level in `to`.
fn set_syncs(ctx: &Ctx, b: &mut Bench, from: &BTreeMap<String, bool>, to: &BTreeMap<String, bool>, t50: f64, full: f64) -> Result<()> {
    for p in &ctx.roles.syncs {
        if from[p] != to[p] {
            b.ramp(p, t50, ctx.volts(to[p]), full)?;
        }
    }
    Ok(())
}

/// The opening of the delay, reference and probe benches, in slots t long (f and ff the full
/// ramps of the slew under test and of a fast edge): every asynchronous input asserted from
/// t = 0 and released in slot 0 (fast), the synchronous inputs set to capture 1; the clock's
/// active edge in slot 1 (the state rises), back at rest in slot 2 with the synchronous inputs
/// set to capture 0 as it goes (the same 50% time), active again in slot 3 (the state falls).
/// The inputs change a whole slot before the edge that captures them: at half a slot, dfre_1's
/// clk-to-Q at 0.3 V was 6% long (its D passes the enable's mux; setup about 870 ns) and
/// dfr_1's 0.9%. A cell without an asynchronous input captures 0 by a fast clock pulse in
/// slot 0 first.
fn capture_opening(ctx: &Ctx, title: &str, load: f64, t: f64, f: f64, ff: f64) -> Result<Bench> {
    let r = &ctx.roles;
    let ev = |k: f64| k * t + LEAD * t + f / 2.0;
    let (active, rest) = (ctx.volts(r.clock_level(true)), ctx.volts(r.clock_level(false)));
    let mut b = ctx.new_bench(title, load);
    for a in &r.asyncs {
        b.input(&a.pin, ctx.volts(a.asserted()));
        b.ramp(&a.pin, LEAD * t + ff / 2.0, ctx.volts(!a.asserted()), ff)?;
    }
    b.input(&r.clock, rest);
    if r.asyncs.is_empty() {
        for p in &r.syncs {
            b.input(p, ctx.volts(r.capture(false)[p]));
        }
        b.pulse(&r.clock, LEAD * t + ff / 2.0, 0.4 * t, active, ff)?;
        set_syncs(ctx, &mut b, r.capture(false), r.capture(true), 0.75 * t, ff)?;
    } else {
        for p in &r.syncs {
            b.input(p, ctx.volts(r.capture(true)[p]));
        }
    }
    b.ramp(&r.clock, ev(1.0), active, f)?;
    b.ramp(&r.clock, ev(2.0), rest, f)?;
    set_syncs(ctx, &mut b, r.capture(true), r.capture(false), ev(2.0), ff)?;
    b.ramp(&r.clock, ev(3.0), active, f)?;
    Ok(b)
}

/// The slots of the opening where the first output rises and falls.
fn first_output_slots(ctx: &Ctx) -> (usize, usize) {
    if ctx.roles.outputs[0].1 { (1, 3) } else { (3, 1) }
}

/// Probe: the first output rises and falls at one (slew, load) with slots long enough for any
/// cell the corner's axes were made for (ten times the last slew). Returns max(delay +
/// transition).
fn probe(ctx: &Ctx, dir: &Path, s: f64, load: f64) -> Result<f64> {
    let t = ctx.ramp(s) + 10.0 * ctx.slews.last().unwrap();
    let (f, ff) = (ctx.ramp(s), ctx.ramp(ctx.fast()));
    let v = ctx.vdd();
    let ev = |k: usize| k as f64 * t + LEAD * t + f / 2.0;
    let mut b = capture_opening(ctx, "probe", load, t, f, ff)?;
    let q = ctx.roles.outputs[0].0.clone();
    let (kr, kf) = first_output_slots(ctx);
    b.meas_cross("dr", &q, v / 2.0, true, kr as f64 * t);
    b.meas_cross("hr", &q, ctx.vhi, true, kr as f64 * t);
    b.meas_cross("df", &q, v / 2.0, false, kf as f64 * t);
    b.meas_cross("lf", &q, ctx.vlo, false, kf as f64 * t);
    b.tstop = 4.0 * t;
    b.tmax = t / STEPS_PER_SLOT;
    let o = ctx.run(dir, &format!("probe_{}.sp", (load * 1e18).round()), &b)?;
    let (Some(hr), Some(lf)) = (o.measures.get("hr"), o.measures.get("lf")) else {
        return Err(Error::Tool(format!(
            "{}: {q} did not switch within {t:e} s at slew {s:e} s, load {load:e} F: the cell is slower than the corner's axes assume",
            o.deck.display()
        )));
    };
    Ok((hr - ev(kr)).max(lf - ev(kf)))
}

#[derive(Debug, Clone)]
struct DelayPoint {
    /// Each output's clock arc: delay rising, delay falling, transition rising, falling.
    clock: Vec<[f64; 4]>,
    /// [output][asynchronous input]: (delay, transition), the worse of the clock at rest and active.
    asyncs: Vec<Vec<(f64, f64)>>,
    /// Internal energy of the clock edge that makes the state rise / fall (J), loads excluded.
    state_rise_energy: f64,
    state_fall_energy: f64,
    /// Internal energy of a clock edge that leaves the state as it is.
    clk_rise_energy: f64,
    clk_fall_energy: f64,
    responses: Vec<Response>,
}

/// (time, every input's level in Roles::inputs order, state) after each input edge.
type Timeline = Vec<(f64, Vec<bool>, Option<bool>)>;

/// The state the statement gives after each input edge of `b` (at its 50% time).
fn logic(ctx: &Ctx, b: &Bench) -> Result<Timeline> {
    let r = &ctx.roles;
    let v = ctx.vdd();
    let mut levels: BTreeMap<String, bool> = BTreeMap::new();
    for p in &r.inputs {
        let w = b.inputs.get(p).ok_or_else(|| Error::Tool(format!("bench {}: no source on {p}", b.title)))?;
        levels.insert(p.clone(), w.initial() > v / 2.0);
    }
    let as_vec = |l: &BTreeMap<String, bool>| r.inputs.iter().map(|p| l[p]).collect::<Vec<bool>>();
    let mut iq = r.function.forced(&levels)?;
    let mut out = vec![(f64::NEG_INFINITY, as_vec(&levels), iq)];
    let mut edges = b.edges();
    edges.sort_by(|x, y| (x.start + x.end).total_cmp(&(y.start + y.end)));
    for e in edges {
        iq = r.function.respond(&levels, &e.pin, e.rising, iq)?;
        levels.insert(e.pin.clone(), e.rising);
        out.push(((e.start + e.end) / 2.0, as_vec(&levels), iq));
    }
    Ok(out)
}

/// One transient for delay point (slew i, load j). Slots of length T, each one event:
///  0-3 the opening (capture_opening): the state rises in slot 1, falls in slot 3
///  4 clock to rest (clock energy, state 0) | 5 clock active, the state stays 0 (clock energy)
///  6 clock to rest, the synchronous inputs set to capture 1 with it | 7 clock active, state 1
///  8 clock to rest (clock energy, state 1)
///  then for each asynchronous input, from the state it does not force: asserted with the
///  clock at rest (an arc) | released (fast) | clock active | asserted with the clock active
///  (an arc); a second one first releases the first and brings the clock to rest, and sets
///  the synchronous inputs and the state it needs. dfr_1: 9 RESET_B down, 10 up, 11 CLK up,
///  12 RESET_B down.
fn delay_point(ctx: &Ctx, dir: &Path, i: usize, j: usize, held: &Walk) -> Result<DelayPoint> {
    let r = &ctx.roles;
    let (s, load) = (ctx.slews[i], ctx.loads[j]);
    let t = ctx.slot(s, load);
    let (f, ff) = (ctx.ramp(s), ctx.ramp(ctx.fast()));
    let v = ctx.vdd();
    let ev = |k: usize| k as f64 * t + LEAD * t + f / 2.0;
    let fast_ev = |k: usize| k as f64 * t + LEAD * t + ff / 2.0;
    let (active, rest) = (ctx.volts(r.clock_level(true)), ctx.volts(r.clock_level(false)));
    let mut b = capture_opening(ctx, &format!("delay point slew {s:e} load {load:e}"), load, t, f, ff)?;
    b.ramp(&r.clock, ev(4), rest, f)?;
    b.ramp(&r.clock, ev(5), active, f)?;
    b.ramp(&r.clock, ev(6), rest, f)?;
    set_syncs(ctx, &mut b, r.capture(false), r.capture(true), ev(6), ff)?;
    b.ramp(&r.clock, ev(7), active, f)?;
    b.ramp(&r.clock, ev(8), rest, f)?;
    let mut k = 9;
    let (mut state, mut syncs) = (true, r.capture(true).clone());
    let mut async_slots = Vec::new();
    for (n, a) in r.asyncs.iter().enumerate() {
        if n > 0 {
            let prev = &r.asyncs[n - 1];
            b.ramp(&prev.pin, fast_ev(k), ctx.volts(!prev.asserted()), ff)?;
            b.ramp(&r.clock, ev(k + 1), rest, f)?;
            k += 2;
        }
        let from = !a.forces();
        if syncs != *r.capture(from) {
            set_syncs(ctx, &mut b, &syncs, r.capture(from), fast_ev(k), ff)?;
            syncs = r.capture(from).clone();
            k += 1;
        }
        if state != from {
            b.ramp(&r.clock, ev(k), active, f)?;
            b.ramp(&r.clock, ev(k + 1), rest, f)?;
            k += 2;
        }
        b.ramp(&a.pin, ev(k), ctx.volts(a.asserted()), f)?;
        b.ramp(&a.pin, fast_ev(k + 1), ctx.volts(!a.asserted()), ff)?;
        b.ramp(&r.clock, ev(k + 2), active, f)?;
        b.ramp(&a.pin, ev(k + 3), ctx.volts(a.asserted()), f)?;
        async_slots.push([k, k + 3]);
        k += 4;
        state = a.forces();
    }
    // Measured slots of each output: (slot, rises).
    let mut settled: Vec<(usize, usize, bool)> = Vec::new();
    for (o, (pin, follows)) in r.outputs.iter().enumerate() {
        let mut slots = vec![(1, *follows), (3, !*follows)];
        for (n, a) in r.asyncs.iter().enumerate() {
            for slot in async_slots[n] {
                slots.push((slot, r.out_level(o, a.forces())));
            }
        }
        for (slot, rise) in slots {
            let from = slot as f64 * t;
            b.meas_cross(&format!("d{slot}_{o}"), pin, v / 2.0, rise, from);
            b.meas_cross(&format!("lo{slot}_{o}"), pin, ctx.vlo, rise, from);
            b.meas_cross(&format!("hi{slot}_{o}"), pin, ctx.vhi, rise, from);
            b.meas_at(&format!("end{slot}_{o}"), &Bench::v_out(pin), from + t);
            settled.push((o, slot, rise));
        }
    }
    for slot in [1, 3, 4, 5, 8] {
        let from = slot as f64 * t;
        b.meas_integ(&format!("q{slot}"), "i(vvdd)", from, from + t);
    }
    for slot in [1, 3] {
        let from = slot as f64 * t;
        for (o, (pin, _)) in r.outputs.iter().enumerate() {
            b.meas_integ(&format!("ql{slot}_{o}"), &Bench::load_current(pin), from, from + t);
        }
    }
    b.tstop = k as f64 * t;
    b.tmax = t / STEPS_PER_SLOT;
    // Each output just before each input edge starts and just before the next one (or the
    // end): what it did on that edge, from which the arcs' types and senses are derived.
    let edges = b.edges();
    for (e_k, e) in edges.iter().enumerate() {
        let next = edges.get(e_k + 1).map(|n| n.start).unwrap_or(b.tstop);
        for (o, (pin, _)) in r.outputs.iter().enumerate() {
            b.meas_at(&format!("qb{e_k}_{o}"), &Bench::v_out(pin), e.start);
            b.meas_at(&format!("qa{e_k}_{o}"), &Bench::v_out(pin), next);
        }
    }
    let o = ctx.run(dir, &format!("delay_{i}_{j}.sp"), &b)?;
    let mut responses = Vec::new();
    for (e_k, e) in edges.iter().enumerate() {
        let levels = r.inputs.iter().map(|p| (p.clone(), b.inputs[p].level_at(e.start) > v / 2.0)).collect();
        let (mut before, mut after) = (Vec::new(), Vec::new());
        for out in 0..r.outputs.len() {
            before.push(o.get(&format!("qb{e_k}_{out}"))? > v / 2.0);
            after.push(o.get(&format!("qa{e_k}_{out}"))? > v / 2.0);
        }
        responses.push(Response { pin: e.pin.clone(), rising: e.rising, levels, before, after });
    }
    // Every measured slot must end settled, or the slot was too short and the figures are wrong.
    for &(out, slot, high) in &settled {
        let e = o.get(&format!("end{slot}_{out}"))?;
        if (high && e < 0.95 * v) || (!high && e > 0.05 * v) {
            return Err(Error::Tool(format!("{}: {} not settled at the end of slot {slot} ({e} V)", o.deck.display(), r.outputs[out].0)));
        }
    }
    let delay = |slot: usize, out: usize| -> Result<f64> { Ok(o.get(&format!("d{slot}_{out}"))? - ev(slot)) };
    let tran = |slot: usize, out: usize, rise: bool| -> Result<f64> {
        let (lo, hi) = (o.get(&format!("lo{slot}_{out}"))?, o.get(&format!("hi{slot}_{out}"))?);
        Ok(if rise { hi - lo } else { lo - hi })
    };
    // Internal energy of slot k: supply energy less the leakage over the slot (the mean of
    // the settled leakage of the states before and after, from the walk) and less the charge
    // the loads of the rising outputs took from the supply (measured in the same run, so that
    // integration errors cancel: at 1.2 V and 0.3 pF, C V^2 is thirty times the internal energy).
    let states = logic(ctx, &b)?;
    let state_at = |time: f64| -> Result<State> {
        let (_, levels, iq) = states.iter().rev().find(|s| s.0 <= time).expect("the first entry is at -inf");
        let iq = iq.ok_or_else(|| Error::Tool(format!("delay bench: the state is not known at {time:e} s")))?;
        Ok(State { levels: levels.clone(), iq })
    };
    let energy = |slot: usize, rising_loads: &[usize]| -> Result<f64> {
        let from = slot as f64 * t;
        let q = -o.get(&format!("q{slot}"))?;
        let leak = (held.current(&state_at(from)?)? + held.current(&state_at(from + t)?)?) / 2.0 * t;
        let mut ql = 0.0;
        for out in rising_loads {
            ql += o.get(&format!("ql{slot}_{out}"))?;
        }
        Ok(v * (q - leak - ql))
    };
    let rising_with = |state_rises: bool| -> Vec<usize> { (0..r.outputs.len()).filter(|&out| r.outputs[out].1 == state_rises).collect() };
    let mut clock = Vec::new();
    let mut asyncs = Vec::new();
    for (out, (_, follows)) in r.outputs.iter().enumerate() {
        let (kr, kf) = if *follows { (1, 3) } else { (3, 1) };
        clock.push([delay(kr, out)?, delay(kf, out)?, tran(kr, out, true)?, tran(kf, out, false)?]);
        let mut per = Vec::new();
        for (n, a) in r.asyncs.iter().enumerate() {
            let rise = r.out_level(out, a.forces());
            let [lo_clk, hi_clk] = async_slots[n];
            per.push((delay(lo_clk, out)?.max(delay(hi_clk, out)?), tran(lo_clk, out, rise)?.max(tran(hi_clk, out, rise)?)));
        }
        asyncs.push(per);
    }
    Ok(DelayPoint {
        clock,
        asyncs,
        state_rise_energy: energy(1, &rising_with(true))?,
        state_fall_energy: energy(3, &rising_with(false))?,
        clk_rise_energy: energy(5, &[])?,
        clk_fall_energy: (energy(4, &[])? + energy(8, &[])?) / 2.0,
        responses,
    })
}

/// Clock to the first output, rising and falling, at the constraint load with the inputs
/// settled long before: the figures the constraint searches push out by `constraint_pushout`.
fn reference(ctx: &Ctx, dir: &Path, s: f64) -> Result<(f64, f64)> {
    let load = ctx.loads[0];
    let t = ctx.slot(s, load);
    let (f, ff) = (ctx.ramp(s), ctx.ramp(ctx.fast()));
    let v = ctx.vdd();
    let ev = |k: usize| k as f64 * t + LEAD * t + f / 2.0;
    let mut b = capture_opening(ctx, &format!("constraint reference slew {s:e}"), load, t, f, ff)?;
    let q = ctx.roles.outputs[0].0.clone();
    let (kr, kf) = first_output_slots(ctx);
    b.meas_cross("dr", &q, v / 2.0, true, kr as f64 * t);
    b.meas_cross("df", &q, v / 2.0, false, kf as f64 * t);
    b.tstop = 4.0 * t;
    b.tmax = t / STEPS_PER_SLOT;
    let o = ctx.run(dir, &format!("reference_{}.sp", (s * 1e15).round()), &b)?;
    Ok((o.get("dr")? - ev(kr), o.get("df")? - ev(kf)))
}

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
