//! Characterization of a flip-flop cell at one corner with ngspice, every bench derived from
//! the cell's function statement (crate::ff::Function): the clock pin and its active edge, the
//! outputs and their polarity, the synchronous inputs, the asynchronous inputs with their
//! asserted level and what they force. No pin is named here.
//!
//! What is measured: clock-to-output of every output and the asynchronous arcs on the delay
//! axes; setup and hold of every synchronous input for both data edges, recovery and removal
//! of every asynchronous input, on the constraint axes; minimum pulse widths of the clock (high
//! and low) and of each asynchronous input (asserted); pin capacitance of every input; leakage
//! of every reachable state; internal energy of the clock edges.
//!
//! Converged figures: every bench but the probes starts from the settled state it needs (a DC
//! operating point of that state, .nodeset at its DC solution from the leakage walk,
//! walk::Walk::solutions) and simulates one event: no figure depends on how long a simulated
//! history settled. The step bounds (tmax) and settling windows below are chosen so that
//! halving every step and doubling every settling window moves no figure by more than 0.5% (a
//! time: or 0.5 ps; a search's figure: or two steps of its grid) (tests/liberty.rs checks a
//! sample at 0.3 V and 1.2 V; `skaff characterize --step-scale 0.5 --settle-scale 2` runs a
//! whole corner so).
//!
//! Cost: runs go to parallel workers, each with its own folder and one ngspice kept running
//! (spice::Session): a circuit (and the kit's model library) is read once a worker and start
//! state, and each run only alters its sources and loads. Constraint and pulse-width searches
//! land on the grid of `bisection_steps` bisection steps in fewer runs (grid.rs: regula falsi
//! with the Illinois rule on a log-scaled slack, each search started near its table
//! neighbours); a regeneration starts each at the committed figure and checks its grid bracket
//! (two runs). Every limit is a count, never a time. The same inputs give the same numbers: no
//! run depends on which worker ran it or what it ran before.
//!
//! Definitions (the independent benches in tests/cases/liberty/ follow them):
//! - Inputs are linear ramps; a slew s (lower-upper threshold) is a 0-100% ramp of s/0.6.
//!   Delays 50% to 50%, transitions 20-80%.
//! - Clock to output: from the settled state with the synchronous inputs set to capture 1 (then
//!   0, ff::capture_setting) and the other state, the clock's active edge. Asynchronous arcs:
//!   the worse of the clock at rest and active, from the state the input does not force.
//! - Setup and hold of a synchronous input for a data edge: in the setting of the other inputs
//!   and the state that ff::constraint_setting gives. Where the captured value differs from the
//!   state, the offset at which clk-to-output (1 fF, the first delay load, first output) grows
//!   by `constraint_pushout` over the reference (the input settled before the edge, a DC
//!   start), the output ending on the captured value; where it keeps the state (dfre_1: DE
//!   falling), the offset beyond which the output stays within `constraint_pushout` x VDD of
//!   its level. Recovery: the push-out as for setup, capturing the state the input does not
//!   force. Removal: the offset beyond which the edge is not taken, the output staying within
//!   `constraint_pushout` x VDD of the forced level. Minimum pulse widths (50% to 50%; a pulse
//!   narrower than its ramp is a triangle): the narrowest clock pulse that still captures within
//!   the push-out, the worse of capturing a 1 and a 0; the narrowest asynchronous pulse that
//!   forces the state for good, the worse of the clock at rest and active. Each is the smallest
//!   passing point of the grid that `bisection_steps` bisection steps of its offset window walk
//!   on, its lower neighbour failing (what the bisection finds).
//! - Timing types and senses: from what each output did on every input edge of the delay
//!   benches (arcs::derive_arcs), checked against the statement.
//! - Pin capacitance: for each input move of the leakage walk, from the settled state before
//!   it, the charge drawn from the input's source over three slots of the fastest delay point,
//!   less the settled (DC) current of the state after it over that window, over VDD; the mean
//!   over the moves of that direction.
//! - Leakage: VDD x the settled supply current in each state the walk visits: a DC point from
//!   the state a transient reached; cell_leakage_power is their mean.
//! - Internal energy: VDD x supply charge over the event's slot, less the settled leakage of
//!   the state before the edge (up to its 50% time) and after it, less each rising output's
//!   load charge (C V^2). It is given on the first output (the clock edges that make it rise
//!   and fall) and on the clock pin (edges that keep the state): an edge is counted once.

pub mod arcs;
pub mod bench;
pub mod grid;
pub mod netlist_source;
pub mod pool;
pub mod search;
pub mod walk;

use crate::error::{Error, Result};
use crate::ff::{AsyncPin, Function};
use crate::kit::Kit;
use crate::progress::Progress;
use crate::spec::Spec;
use crate::spice::{Run, Session};
use arcs::{Response, TimingArc};
use bench::{Bench, Setting, Start};
use netlist_source::CellNetlist;
use pool::Pool;
use search::{Check, Row, Search};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::Arc;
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
        self.function.forced(&self.all_asserted())
    }
    /// The state after every asynchronous input, all asserted, is released one at a time in
    /// pin order (None without one): with both clear and preset, releasing them at once would
    /// leave the state to a race the statement does not decide.
    pub fn released_in_order(&self) -> Result<Option<bool>> {
        let mut levels = self.all_asserted();
        let mut iq = self.forced_all()?;
        for a in &self.asyncs {
            iq = self.function.respond(&levels, &a.pin, !a.asserted(), iq)?;
            levels.insert(a.pin.clone(), !a.asserted());
        }
        Ok(iq)
    }
    /// Every input low but the asynchronous ones, which are asserted.
    fn all_asserted(&self) -> BTreeMap<String, bool> {
        self.inputs.iter().map(|p| (p.clone(), self.asyncs.iter().find(|a| a.pin == *p).map(|a| a.asserted()).unwrap_or(false))).collect()
    }
}

/// How fine the benches are: the time step bound and the settling windows, each as a factor
/// of the characterizer's own (1, 1). The convergence check runs a step of 0.5 and a settling
/// of 2 beside (1, 1): no figure may move by more than the gate.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Accuracy {
    pub step: f64,
    pub settle: f64,
}

impl Default for Accuracy {
    fn default() -> Self {
        Accuracy { step: 1.0, settle: 1.0 }
    }
}

/// A part of a corner's tables: the delay points (slew, load), the constraint points
/// (clock slew, pin slew) of every constraint table and the slews of every pulse width.
/// Figures outside it are NaN.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Sample {
    pub delay: Vec<(usize, usize)>,
    pub constraint: Vec<(usize, usize)>,
    pub pulse: Vec<usize>,
}

pub struct Options<'a> {
    /// Parallel ngspice runs (one thread each).
    pub workers: usize,
    /// Folder of the run folders (build/characterization/<cell>/<corner>).
    pub run_dir: PathBuf,
    pub accuracy: Accuracy,
    /// Where each constraint and pulse-width search starts: the committed figure (s), for a
    /// regeneration (None: searches start cold or near their neighbours).
    pub hints: Option<search::Hints<'a>>,
    /// Only these points (the convergence check); None: every point.
    pub sample: Option<Sample>,
}

impl<'a> Options<'a> {
    pub fn new(workers: usize, run_dir: PathBuf) -> Options<'a> {
        Options { workers, run_dir, accuracy: Accuracy::default(), hints: None, sample: None }
    }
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
    /// The drawn width of the cell characterized (nm; CellNetlist::width_nm), for its area.
    pub width_nm: Option<i64>,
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
    /// What the corner cost: ngspice processes, circuits read, transients, Newton iterations,
    /// time points, CPU seconds.
    pub counts: crate::spice::Counts,
    /// Constraint and pulse-width searches made, and the transients they ran.
    pub searches: (usize, u32),
    /// The grid of every search (its figure's resolution): a constraint table's point, a pulse
    /// width's slew (a pulse width: the grid of its first check).
    pub grids: Vec<(Search, grid::Grid)>,
    /// Whether the searches started at committed figures (a regeneration).
    pub from_committed: bool,
    /// Wall time of the corner (s) and the workers it ran on.
    pub wall_s: f64,
    pub workers: usize,
}

impl Characterization {
    /// The benchmark line of a corner: what it cost, in counts and CPU seconds.
    pub fn cost_line(&self) -> String {
        let c = &self.counts;
        format!(
            "cost {} {} ({}): {} ngspice processes, {} circuits read, {} transients ({} searches in {} runs), {} Newton iterations, {} time points, {:.1} CPU-s, {:.1} s wall on {} workers",
            self.cell,
            self.corner,
            if self.from_committed { "regeneration from the committed Liberty" } else { "fresh" },
            c.processes,
            c.circuits,
            c.transients,
            self.searches.0,
            self.searches.1,
            c.iterations,
            c.time_points,
            c.cpu_s,
            self.wall_s,
            self.workers
        )
    }
    pub fn cell_leakage(&self) -> f64 {
        self.leakage.iter().map(|l| l.1).sum::<f64>() / self.leakage.len().max(1) as f64
    }
    /// The delay arc of `output` from `related`.
    pub fn delay_arc(&self, output: &str, related: &str) -> Option<&DelayArc> {
        self.delay_arcs.iter().find(|a| a.output == output && a.related == related)
    }
    /// The grid step of a search: the resolution of its figure (s).
    pub fn grid_step(&self, s: &Search) -> Option<f64> {
        self.grids.iter().find(|g| g.0 == *s).map(|g| g.1.h())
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
#[derive(Clone)]
pub struct Ctx {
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
    accuracy: Accuracy,
    /// The settled states of the cell (after step 2): every bench but the probes and the
    /// walk starts from one of them.
    held: Option<Walk>,
    /// Counts every ngspice run of the corner (progress on stderr), shared by its draws.
    progress: Arc<Progress>,
}

/// Time scale of the cell at the corner from three probes: a linear model of (clock->output
/// delay plus output transition) in input slew and load, and of the output transition in load,
/// used only to size windows and steps.
#[derive(Debug, Clone, Copy)]
struct Scale {
    s0: f64,
    c0: f64,
    d00: f64,
    per_s: f64,
    per_c: f64,
    tr0: f64,
    tr_per_c: f64,
}

impl Scale {
    fn est(&self, s: f64, c: f64) -> f64 {
        (self.d00 + self.per_s * (s - self.s0) + self.per_c * (c - self.c0)).max(self.d00)
    }
    fn transition(&self, c: f64) -> f64 {
        (self.tr0 + self.tr_per_c * (c - self.c0)).max(self.tr0)
    }
}

/// A small lead so a ramp never starts exactly at a slot boundary.
const LEAD: f64 = 0.02;
/// Asynchronous inputs released one after the other (the probe, the leakage runs) are this
/// many slots apart: the state settles before the next one moves.
const RELEASE_GAP: f64 = 0.3;
/// A slot as the leads and the pin capacitances' windows see it: the ramp and this many
/// estimated delays.
const SLOT_DELAYS: f64 = 3.0;
/// An event of a delay point (and a constraint reference) lasts its ramp and this many
/// estimated delays: the output settles, and the supply current nearly (at 0.3 V the energy
/// of an edge still grew by 0.7% from three delays to six).
const EVENT_DELAYS: f64 = 5.0;
/// A search step judged on a capture is looked at this many reference clk-to-Q after its
/// last ramp (the output must have crossed within the push-out and stay there).
const CAPTURE_SETTLE_DELAYS: f64 = 2.0;
/// A step judged on the output staying put (removal, an enable that keeps the state) or on a
/// clock pulse's capture is looked at this many reference clk-to-Q after its last ramp: a
/// removal glitch near the limit peaks late (the figure moved by 1.2 ns from three clk-to-Q to
/// six), and a late capture can be lost again (a CLK-high width moved 6% from two to four).
const KEEP_SETTLE_DELAYS: f64 = 6.0;
/// ... and one judged on where an asynchronous pulse leaves the output, this many: a RESET_B
/// pulse 3% too short lets Q fall to 0.05 V and climb back over 3 to 6 clk-to-Q (0.3 V).
const PULSE_SETTLE_DELAYS: f64 = 10.0;
/// Time points a slot: the step is bounded by slot/STEPS_PER_SLOT (T/100).
const STEPS_PER_SLOT: f64 = 100.0;
/// Time points an estimated delay at least in a delay point's events and a pin capacitance's
/// move: halving the step moves none of their figures by more than 0.5% (at 1.2 V and 0.3 pF
/// the internal energy is a twelfth of the load's C V^2; with a hundred a delay it moved 0.6%).
const STEPS_PER_DELAY: f64 = 150.0;
/// Time points an output transition (20-80%) at least, in a delay point's events: at a slow
/// input into a light load the delay is long and the transition short (at 0.3 V, slew 800 ns
/// and 1 fF, a step of a hundredth of the slot, 47 ns, measured a 91 ns transition 7% long; at
/// 1.2 V, with ten a transition, halving the step moved one by 0.56%).
const STEPS_PER_TRANSITION: f64 = 15.0;
/// ... and this many the estimated delay into the lightest load: the cell's own nodes switch
/// on that time scale whatever the load, and the supply current with them (at 1.2 V, the
/// fastest slew and 0.3 pF, a step of a hundred-and-fiftieth of the loaded delay, 20 ps, left
/// the internal energy of Q falling 0.45% short; 10 ps, 0.07%).
const STEPS_PER_UNLOADED_DELAY: f64 = 20.0;
/// Time points the input's ramp at least in a pin capacitance's move: the charge is
/// integrated over the ramp alone, so the ramp sets the step (with 20, halving the step moves
/// a capacitance at most 0.375%, dfre_1's CLK at 0.3 V; dfrs_1's 0.13%).
const CAP_STEPS_PER_RAMP: f64 = 20.0;
/// Time points an estimated delay (at the clock's slew) at least in a constraint or pulse-width
/// search and its reference: a search turns an error of clk-to-Q into one of the constraint
/// (at 0.3 V, with fifty a delay, halving the step moved constraints by 2 ns, four grid steps).
const SEARCH_STEPS_PER_DELAY: f64 = 150.0;
/// ... or this many steps of the search's grid where that is the longer step: the grid step
/// grows with the ramps, and with it the precision a figure can have (at 1.32 V a slow
/// constrained pin's grid step is ten times a fast one's; six of them moved a figure by 13 ps).
const SEARCH_STEP_GRID_STEPS: f64 = 2.0;

impl Ctx {
    fn ramp(&self, s: f64) -> f64 {
        self.set.ramp(s)
    }
    fn fast(&self) -> f64 {
        self.slews[0]
    }
    /// A slot as the step and the leads see it: the ramp and three estimated delays.
    fn base_slot(&self, s: f64, c: f64) -> f64 {
        self.ramp(s) + SLOT_DELAYS * self.scale.est(s, c)
    }
    /// An event's slot: the ramp and the settling after it.
    fn slot(&self, s: f64, c: f64) -> f64 {
        self.ramp(s) + EVENT_DELAYS * self.accuracy.settle * self.scale.est(s, c)
    }
    fn vdd(&self) -> f64 {
        self.set.vdd
    }
    fn volts(&self, high: bool) -> f64 {
        if high { self.set.vdd } else { 0.0 }
    }
    /// Runs a bench on the worker's ngspice; a .meas that finds no crossing is left unset
    /// (searches ask "did Q switch?"), and RunOutput::get names it where a figure needs it.
    /// A mismatch draw's decks carry its seed in their names.
    fn run(&self, session: &mut Session, name: &str, b: &Bench) -> Result<crate::spice::RunOutput> {
        let (circuit, commands, deck) = (b.circuit(&self.set)?, b.commands(), b.deck(&self.set)?);
        let name = match self.set.seed {
            Some(seed) => format!("seed{seed}_{name}"),
            None => name.to_string(),
        };
        let out = session.run(&name, &Run { circuit: &circuit, commands: &commands, deck: &deck });
        self.progress.advance(1);
        out
    }
    /// Runs a whole deck once (the walk, the leakage's transient and DC point).
    fn run_deck(&self, session: &mut Session, name: &str, deck: &str) -> Result<crate::spice::RunOutput> {
        let out = session.run_deck(name, deck);
        self.progress.advance(1);
        out
    }
    fn new_bench(&self, title: &str, load: f64) -> Bench {
        let outputs: Vec<String> = self.roles.outputs.iter().map(|o| o.0.clone()).collect();
        Bench::new(title, &outputs, load)
    }
    /// A bench that starts from the settled `state`: every input's source at its level, every
    /// node of the cell at its DC solution.
    fn bench_at(&self, title: &str, load: f64, state: &State) -> Result<Bench> {
        let held = self.held.as_ref().ok_or_else(|| Error::Tool("characterization: a bench asked for a settled state before the walk".into()))?;
        let mut b = self.new_bench(title, load);
        for (pin, level) in self.roles.inputs.iter().zip(&state.levels) {
            b.input(pin, self.volts(*level));
        }
        let nodeset = held
            .solution(state)?
            .iter()
            .map(|(n, v)| (if self.roles.outputs.iter().any(|o| o.0 == *n) { Bench::out(n) } else { format!("xdut.{n}") }, *v))
            .collect();
        b.start = Some(Start { when: state.when(&self.roles), nodeset });
        Ok(b)
    }
    /// The settled state with the asynchronous inputs released, the clock at rest, the
    /// synchronous inputs set to capture `capture` and the state `iq`.
    fn released(&self, capture: bool, iq: bool) -> State {
        let r = &self.roles;
        let levels = r
            .inputs
            .iter()
            .map(|p| {
                if *p == r.clock {
                    r.clock_level(false)
                } else if let Some(a) = r.asyncs.iter().find(|a| a.pin == *p) {
                    !a.asserted()
                } else {
                    r.capture(capture)[p]
                }
            })
            .collect();
        State { levels, iq }
    }
}

/// The corner's context for `netlist` of a cell with `function`: its settings and axes; the
/// time scale (`measure_scale`) and the settled states are not known yet.
fn context(spec: &Spec, function: &Function, netlist: &CellNetlist, corner: &str, accuracy: Accuracy, progress: Progress) -> Result<Ctx> {
    let roles = Roles::of(function)?;
    let c = spec.corner(corner)?;
    let axes = spec.corner_axes(corner)?;
    let lib = &spec.liberty;
    for p in roles.inputs.iter().chain(roles.outputs.iter().map(|o| &o.0)) {
        if !netlist.pins.contains(p) {
            return Err(Error::Input(format!("netlist {}: subckt {} has no pin {p} (its function statement names it)", netlist.path.display(), netlist.subckt)));
        }
    }
    let set = Setting {
        models: c.models.clone(),
        vdd: c.vdd,
        temp_c: c.temp_c,
        ramp_per_slew: 100.0 / (lib.slew_upper_pct - lib.slew_lower_pct),
        netlist: netlist.clone(),
        seed: None,
    };
    let (ns, pf) = (1e-9, 1e-12);
    Ok(Ctx {
        set,
        roles,
        slews: axes.delay_slew_ns.iter().map(|v| v * ns).collect(),
        loads: axes.delay_load_pf.iter().map(|v| v * pf).collect(),
        cslews: axes.constraint_slew_ns.iter().map(|v| v * ns).collect(),
        pushout: lib.constraint_pushout,
        steps: lib.bisection_steps,
        vlo: c.vdd * lib.slew_lower_pct / 100.0,
        vhi: c.vdd * lib.slew_upper_pct / 100.0,
        scale: Scale { s0: 0.0, c0: 0.0, d00: 0.0, per_s: 0.0, per_c: 0.0, tr0: 0.0, tr_per_c: 0.0 },
        accuracy,
        held: None,
        progress: Arc::new(progress),
    })
}

/// Step 1 of a corner: the time scale from three probes (the fastest and the slowest slew at
/// the lightest load, the fastest slew at the heaviest).
fn measure_scale(ctx: &Ctx, pool: &Pool) -> Result<Scale> {
    let (s0, smax) = (ctx.slews[0], *ctx.slews.last().unwrap());
    let (c0, cmax) = (ctx.loads[0], *ctx.loads.last().unwrap());
    let probes = pool.run(&[(s0, c0), (smax, c0), (s0, cmax)], |w, &(s, l)| probe(ctx, w, s, l))?;
    Ok(Scale {
        s0,
        c0,
        d00: probes[0].0,
        per_s: ((probes[1].0 - probes[0].0) / (smax - s0)).max(0.0),
        per_c: ((probes[2].0 - probes[0].0) / (cmax - c0)).max(0.0),
        tr0: probes[0].1,
        tr_per_c: ((probes[2].1 - probes[0].1) / (cmax - c0)).max(0.0),
    })
}

/// Characterizes `netlist` of `cell` (its function statement from crate::cells) at `corner`.
pub fn characterize(spec: &Spec, kit: &Kit, cell: &str, netlist: &CellNetlist, corner: &str, opts: &Options) -> Result<Characterization> {
    let function = crate::cells::function(cell)?;
    let roles = Roles::of(&function)?;
    let c = spec.corner(corner)?;
    let axes = spec.corner_axes(corner)?;
    let lib = &spec.liberty;
    // The searches of step 4, listed first: with them the runs of the corner are known.
    let cn = axes.constraint_slew_ns.len();
    let mut checks = Vec::new();
    for p in &roles.syncs {
        for setup in [true, false] {
            for to in [true, false] {
                let pin = p.clone();
                checks.push(if setup { Check::Setup { pin, to } } else { Check::Hold { pin, to } });
            }
        }
    }
    for a in 0..roles.asyncs.len() {
        checks.push(Check::Recovery { a });
        checks.push(Check::Removal { a });
    }
    // Each pulse width is the worse of two searches: capturing a 1 and a 0 (clock), with the
    // clock at rest and active (asynchronous inputs).
    let mut pulses: Vec<(Check, Check)> = [true, false].into_iter().map(|high| (Check::ClockPulse { high, value: true }, Check::ClockPulse { high, value: false })).collect();
    for a in 0..roles.asyncs.len() {
        pulses.push((Check::AsyncPulse { a, clock_active: false }, Check::AsyncPulse { a, clock_active: true }));
    }
    let sample = opts.sample.as_ref();
    let mut rows = Vec::new();
    for check in &checks {
        let searches: Vec<Search> = (0..cn)
            .flat_map(|rel| (0..cn).map(move |con| (rel, con)))
            .filter(|p| sample.is_none_or(|s| s.constraint.contains(p)))
            .map(|(rel, con)| Search { check: check.clone(), rel, con })
            .collect();
        if !searches.is_empty() {
            rows.push(Row { searches, partner: None });
        }
    }
    for (check, partner) in &pulses {
        let searches: Vec<Search> = (0..cn).filter(|&k| sample.is_none_or(|s| s.pulse.contains(&k))).map(|k| Search { check: check.clone(), rel: k, con: k }).collect();
        if !searches.is_empty() {
            rows.push(Row { searches, partner: Some(partner.clone()) });
        }
    }
    let (n, m) = (axes.delay_slew_ns.len(), axes.delay_load_pf.len());
    let delay_points: Vec<(usize, usize)> = (0..n).rev().flat_map(|i| (0..m).rev().map(move |j| (i, j))).filter(|p| sample.is_none_or(|s| s.delay.contains(p))).collect();
    // Runs: 3 probes; the walk, the leakage's transient and DC point; two references a
    // constraint slew; each search at most its bisection's steps (two where it starts at a
    // committed figure); each delay point.
    // (A search from a committed figure: two runs, a pulse width three; from scratch: at most
    // its bisection's steps where its start is good. The count is what the progress lines
    // show; the searches' own limit is grid::search's.)
    let per_search = |r: &Row| if opts.hints.is_none() { lib.bisection_steps as usize } else if r.partner.is_some() { 3 } else { 2 };
    let search_runs_est: usize = rows.iter().map(|r| r.searches.len() * per_search(r)).sum();
    let events: usize = delay_points.iter().map(|&(_, j)| 2 + 2 * roles.asyncs.len() + if j == 0 { 3 } else { 0 }).sum();
    let runs = 3 + 2 + 2 * cn + search_runs_est + events + walk::moves(&roles)?.len();
    let mut ctx = context(spec, &function, netlist, corner, opts.accuracy, Progress::start(format!("characterize {cell} {corner}"), runs))?;
    let t0 = std::time::Instant::now();
    let pool = Pool::new(kit, &opts.run_dir, opts.workers)?;

    // 1. Probes: the time scale.
    ctx.scale = measure_scale(&ctx, &pool)?;

    // 2. The settled states the walk visits: their leakage (subtracted from the energies), DC
    //    solutions (every later bench starts from one) and input currents.
    let states: Vec<State> = walk::visited(&ctx.roles, &walk::plan(&ctx.roles)?)?.into_iter().map(|v| v.1).collect();
    ctx.held = Some(pool.run(&[()], |w, _| walk::held_leakage(&ctx, w, &states))?.remove(0));

    // 3. The constraint references: clk-to-output rising and falling at each constraint slew.
    let ref_jobs: Vec<(usize, bool)> = (0..cn).flat_map(|k| [(k, true), (k, false)]).collect();
    let ref_out = pool.run(&ref_jobs, |w, &(k, rise)| reference(&ctx, w, ctx.cslews[k], rise))?;
    let refs: Vec<(f64, f64)> = (0..cn).map(|k| (ref_out[2 * k], ref_out[2 * k + 1])).collect();

    // 4. Constraint searches (a table a job), delay points and the pin capacitances' moves
    //    in one pool, searches (the longer jobs) first.
    let moves = walk::moves(&ctx.roles)?;
    #[derive(Clone, Copy)]
    enum Job {
        Row(usize),
        Delay(usize, usize),
        Move(usize),
    }
    enum Out {
        Row(Vec<(f64, u32)>),
        Delay(Box<DelayPoint>),
        Charge(f64),
    }
    let mut jobs: Vec<Job> = (0..rows.len()).map(Job::Row).collect();
    jobs.extend(delay_points.iter().map(|&(i, j)| Job::Delay(i, j)));
    jobs.extend((0..moves.len()).map(Job::Move));
    let outs = pool.run(&jobs, |w, job| match *job {
        Job::Row(k) => search::run_row(&ctx, w, &rows[k], &refs, opts.hints).map(Out::Row),
        Job::Delay(i, j) => delay_point(&ctx, w, i, j).map(|p| Out::Delay(Box::new(p))),
        Job::Move(k) => walk::move_charge(&ctx, w, &moves[k], k).map(Out::Charge),
    })?;
    let counts = pool.close();
    ctx.progress.finish();
    let mut points: Vec<Vec<Option<DelayPoint>>> = vec![vec![None; m]; n];
    let mut results: Vec<(Search, f64)> = Vec::new();
    let mut charges = Vec::new();
    let mut search_runs = 0;
    for (job, out) in jobs.iter().zip(outs) {
        match (job, out) {
            (Job::Delay(i, j), Out::Delay(p)) => points[*i][*j] = Some(*p),
            (Job::Row(k), Out::Row(found)) => {
                for (s, (x, runs)) in rows[*k].searches.iter().zip(found) {
                    results.push((s.clone(), x));
                    search_runs += runs;
                }
            }
            (Job::Move(_), Out::Charge(q)) => charges.push(q),
            _ => unreachable!(),
        }
    }
    let caps = walk::capacitances(&ctx, &moves, &charges);
    let found = |check: &Check, a: usize, b: usize| -> f64 { results.iter().find(|(s, _)| s.check == *check && s.rel == a && s.con == b).map(|(_, r)| *r).unwrap_or(f64::NAN) };
    let ctab = |check: Check| Table::filled(&ctx.cslews, &ctx.cslews, |a, b| found(&check, a, b));
    // Each pulse width: the worse of its two searches (Row::partner).
    let width = |x: Check| -> Vec<f64> { (0..cn).map(|k| found(&x, k, k)).collect() };
    let slews = ctx.slews.clone();
    let loads = ctx.loads.clone();
    let delay_table = |f: &dyn Fn(&DelayPoint) -> f64| Table::filled(&slews, &loads, |i, j| points[i][j].as_ref().map(f).unwrap_or(f64::NAN));

    let responses: Vec<Response> = points.iter().flatten().flatten().flat_map(|p| p.responses.clone()).collect();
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
    let mut pulse_widths = vec![PulseWidth { pin: r.clock.clone(), high: Some(width(Check::ClockPulse { high: true, value: true })), low: Some(width(Check::ClockPulse { high: false, value: true })) }];
    for (n, ap) in r.asyncs.iter().enumerate() {
        let w = width(Check::AsyncPulse { a: n, clock_active: false });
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
    let at_first_load = |f: &dyn Fn(&DelayPoint) -> f64| -> Vec<f64> { (0..n).map(|i| points[i][0].as_ref().map(f).unwrap_or(f64::NAN)).collect() };
    let clock_power = (r.clock.clone(), at_first_load(&|p| p.clk_rise_energy), at_first_load(&|p| p.clk_fall_energy));
    let held = ctx.held.as_ref().expect("step 2 ran");
    Ok(Characterization {
        cell: spec.cell_name(cell),
        corner: corner.into(),
        vdd: c.vdd,
        temp_c: c.temp_c,
        netlist_origin: netlist.origin.clone(),
        width_nm: netlist.width_nm,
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
        pin_caps: caps,
        leakage: held.leakage.clone(),
        constraint_load: ctx.loads[0],
        counts,
        searches: (results.len(), search_runs),
        grids: results.iter().map(|(s, _)| (s.clone(), search::grid_of(&ctx, s, refs[s.rel]))).collect(),
        from_committed: opts.hints.is_some(),
        wall_s: t0.elapsed().as_secs_f64(),
        workers: opts.workers,
    })
}

/// Constraint searches at one table point under mismatch draws (crate::mc's setup and hold
/// spread): `checks` at constraint point `point` (clock slew, pin slew indices), the cell
/// drawn with each seed of `models` (a models section with mismatch).
pub struct Draws<'a> {
    pub models: &'a str,
    pub seeds: &'a [u64],
    pub checks: &'a [Check],
    pub point: (usize, usize),
    /// Where each nominal search starts (the committed figure, as a regeneration starts);
    /// None: cold.
    pub hints: Option<search::Hints<'a>>,
}

/// What the draws found.
#[derive(Debug, Clone)]
pub struct DrawnConstraints {
    /// [check]: the figure on the nominal models (s) and its grid step (s).
    pub nominal: Vec<(f64, f64)>,
    /// [draw][check]: the figure (s) and the step of the grid it lies on (s).
    pub figures: Vec<Vec<(f64, f64)>>,
    /// The references of each draw: clk-to-Q rising and falling at the point's clock slew (s).
    pub references: Vec<(f64, f64)>,
    /// Transients the searches ran.
    pub search_runs: u32,
    pub counts: crate::spice::Counts,
    pub wall_s: f64,
}

/// Runs `draws` on the characterizer's own benches, definitions and grid searches at `corner`
/// (the corner whose nominal models the draws vary). What every draw shares is measured once
/// on the nominal models: the time scale (the probes), the settled states the benches start
/// from (DC solutions; a draw's own operating point is found from them, .nodeset), and each
/// check's nominal figure (its search started at the hint, as a regeneration starts) and the
/// slope of its slack there. Each draw, one job, then measures its own references (the
/// clk-to-Q its push-out is measured from) and its searches, each started at the nominal
/// figure with the nominal slope: where a search starts changes only how many runs it takes,
/// not the grid point it ends on. A draw's figures depend only on its seed, not on the worker
/// or the other draws.
#[allow(clippy::too_many_arguments)]
pub fn constraints_under_draws(spec: &Spec, kit: &Kit, function: &Function, netlist: &CellNetlist, corner: &str, draws: &Draws, workers: usize, run_dir: &Path) -> Result<DrawnConstraints> {
    let (rel, con) = draws.point;
    let cn = spec.corner_axes(corner)?.constraint_slew_ns.len();
    if rel >= cn || con >= cn {
        return Err(Error::Input(format!("constraint point ({rel}, {con}): the constraint axes of {corner} have {cn} slews")));
    }
    if let Some(c) = draws.checks.iter().find(|c| c.is_pulse()) {
        return Err(Error::Input(format!("draws at a constraint point: {c:?} is a pulse width")));
    }
    // Runs: 3 probes, the walk's two decks; the nominal and each draw: 2 references and at
    // most a bisection a search.
    let runs = 5 + (1 + draws.seeds.len()) * (2 + draws.checks.len() * spec.liberty.bisection_steps as usize);
    let progress = Progress::start(format!("constraints of {} at {corner} under {} draws of {}", netlist.subckt, draws.seeds.len(), draws.models), runs);
    let mut ctx = context(spec, function, netlist, corner, Accuracy::default(), progress)?;
    let t0 = std::time::Instant::now();
    let pool = Pool::new(kit, run_dir, workers)?;
    ctx.scale = measure_scale(&ctx, &pool)?;
    // The settled states the references and the searches start from.
    let r = &ctx.roles;
    let mut states: Vec<State> = [true, false].iter().map(|&rise| ctx.released(rise == r.outputs[0].1, rise != r.outputs[0].1)).collect();
    for c in draws.checks {
        let s = c.start_state(&ctx)?;
        if !states.contains(&s) {
            states.push(s);
        }
    }
    ctx.held = Some(pool.run(&[()], |w, _| walk::held_leakage(&ctx, w, &states))?.remove(0));

    // One draw (or the nominal, seed None): its references, then each check's search from
    // `start` on its grid. Gives each check's (figure, grid step, slope per s), the
    // references and the runs.
    type Drawn = (Vec<(f64, f64, Option<f64>)>, (f64, f64), u32);
    let draw = |w: &mut Session, seed: Option<u64>, start: &dyn Fn(usize, grid::Grid) -> grid::Start| -> Result<Drawn> {
        let mut d = ctx.clone();
        if let Some(seed) = seed {
            d.set.models = draws.models.to_string();
            d.set.seed = Some(seed);
        }
        let s = d.cslews[rel];
        let refs = (reference(&d, w, s, true)?, reference(&d, w, s, false)?);
        let mut figures = Vec::new();
        let mut runs = 0;
        for (k, check) in draws.checks.iter().enumerate() {
            let search = Search { check: check.clone(), rel, con };
            let g = search::grid_of(&d, &search, refs);
            let (i, n, slope) = search::find(&d, w, &search, g, refs, start(k, g))?;
            figures.push((g.x(i), g.h(), slope.map(|m| m / g.h())));
            runs += n;
        }
        Ok((figures, refs, runs))
    };
    let nominal = pool
        .run(&[()], |w, _| {
            draw(w, None, &|k, g| {
                let hint = draws.hints.and_then(|h| h(&Search { check: draws.checks[k].clone(), rel, con }));
                hint.map(|x| grid::Start::At(g.index(x))).unwrap_or(grid::Start::Cold)
            })
        })?
        .remove(0);
    let per_draw = pool.run(draws.seeds, |w, &seed| {
        draw(w, Some(seed), &|k, g| {
            let (x, _, slope) = nominal.0[k];
            grid::Start::Near { k: g.index(x), slope: slope.map(|m| m * g.h()) }
        })
    })?;
    let counts = pool.close();
    ctx.progress.finish();
    let figures = |d: &Drawn| d.0.iter().map(|f| (f.0, f.1)).collect::<Vec<_>>();
    Ok(DrawnConstraints {
        nominal: figures(&nominal),
        figures: per_draw.iter().map(figures).collect(),
        references: per_draw.iter().map(|d| d.1).collect(),
        search_runs: nominal.2 + per_draw.iter().map(|d| d.2).sum::<u32>(),
        counts,
        wall_s: t0.elapsed().as_secs_f64(),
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

/// Probe: the first output rises and falls at one (slew, load) with slots long enough for any
/// cell the corner's axes were made for (ten times the last slew), before any settled state is
/// known: every asynchronous input asserted from t = 0 and released in slot 0, one after the
/// other in pin order (`RELEASE_GAP` slots apart; a cell without one captures 0 by a fast clock
/// pulse there), the synchronous inputs set to capture the other state than the one that
/// leaves; the clock's active edge in slot 1, back at rest in slot 2 with the synchronous
/// inputs set to capture the first state again, active again in slot 3. Returns max(delay +
/// transition) and the larger output transition.
fn probe(ctx: &Ctx, session: &mut Session, s: f64, load: f64) -> Result<(f64, f64)> {
    let r = &ctx.roles;
    let t = ctx.ramp(s) + 10.0 * ctx.slews.last().unwrap();
    let (f, ff) = (ctx.ramp(s), ctx.ramp(ctx.fast()));
    let ev = |k: usize| k as f64 * t + LEAD * t + f / 2.0;
    let (active, rest) = (ctx.volts(r.clock_level(true)), ctx.volts(r.clock_level(false)));
    // The state slot 0 leaves: what the releases leave, or the 0 the clock pulse captures.
    let first = r.released_in_order()?.unwrap_or(false);
    let mut b = ctx.new_bench("probe", load);
    for (k, a) in r.asyncs.iter().enumerate() {
        b.input(&a.pin, ctx.volts(a.asserted()));
        b.ramp(&a.pin, (LEAD + RELEASE_GAP * k as f64) * t + ff / 2.0, ctx.volts(!a.asserted()), ff)?;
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
            b.input(p, ctx.volts(r.capture(!first)[p]));
        }
    }
    b.ramp(&r.clock, ev(1), active, f)?;
    b.ramp(&r.clock, ev(2), rest, f)?;
    set_syncs(ctx, &mut b, r.capture(!first), r.capture(first), ev(2), ff)?;
    b.ramp(&r.clock, ev(3), active, f)?;
    let q = r.outputs[0].0.clone();
    let (kr, kf) = if r.out_level(0, !first) { (1, 3) } else { (3, 1) };
    b.meas_cross("lr", &q, ctx.vlo, true, kr as f64 * t);
    b.meas_cross("hr", &q, ctx.vhi, true, kr as f64 * t);
    b.meas_cross("hf", &q, ctx.vhi, false, kf as f64 * t);
    b.meas_cross("lf", &q, ctx.vlo, false, kf as f64 * t);
    b.tstop = 4.0 * t;
    b.tmax = t / STEPS_PER_SLOT;
    let o = ctx.run(session, &format!("probe_{}.sp", (load * 1e18).round()), &b)?;
    let m = |k: &str| o.measures.get(k).copied();
    let (Some(lr), Some(hr), Some(hf), Some(lf)) = (m("lr"), m("hr"), m("hf"), m("lf")) else {
        return Err(Error::Tool(format!(
            "{}: {q} did not switch within {t:e} s at slew {s:e} s, load {load:e} F: the cell is slower than the corner's axes assume",
            o.deck.display()
        )));
    };
    Ok(((hr - ev(kr)).max(lf - ev(kf)), (hr - lr).max(lf - hf)))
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

/// What one event of a delay point does: from a settled state, one input edge.
#[derive(Debug, Clone, Copy, PartialEq)]
enum Event {
    /// The clock's active edge captures `value` from the state !value (a clock arc, and the
    /// energy of the edge that makes the state rise or fall).
    Capture { value: bool },
    /// Asynchronous input `a` asserted from the state it does not force, the clock at rest or
    /// active (an arc).
    Assert { a: usize, clock_active: bool },
    /// The clock to its active level (`to_active`) or to rest, the state `iq` staying (the
    /// clock pin's energy).
    Clock { to_active: bool, iq: bool },
}

/// What an event measured: each output's (delay, transition) where it switched, the
/// internal energy of the edge (J), what each output did on the edge.
struct EventOut {
    arcs: Vec<Option<(f64, f64)>>,
    energy: f64,
    response: Response,
}

/// One event: a transient from the settled state the event starts from, one slot long (the
/// ramp and the settling after it), the edge at its start.
fn event(ctx: &Ctx, session: &mut Session, i: usize, j: usize, e: Event) -> Result<EventOut> {
    let r = &ctx.roles;
    let held = ctx.held.as_ref().expect("the settled states are known before the delay points");
    let (s, load) = (ctx.slews[i], ctx.loads[j]);
    // An event with an energy lasts a slot (the supply current settles); an asynchronous arc's
    // output settles within the base slot.
    let t = if matches!(e, Event::Assert { .. }) { ctx.ramp(s) + SLOT_DELAYS * ctx.accuracy.settle * ctx.scale.est(s, load) } else { ctx.slot(s, load) };
    let f = ctx.ramp(s);
    let v = ctx.vdd();
    let ev = LEAD * ctx.base_slot(s, load) + f / 2.0;
    let (start, pin, to, after_iq, tag) = match e {
        Event::Capture { value } => (ctx.released(value, !value), r.clock.clone(), r.clock_level(true), value, format!("capture{}", value as u8)),
        Event::Assert { a, clock_active } => {
            let ap = &r.asyncs[a];
            let from = !ap.forces();
            let mut st = ctx.released(from, from);
            let k = r.inputs.iter().position(|p| *p == r.clock).expect("the clock is an input");
            st.levels[k] = r.clock_level(clock_active);
            (st, ap.pin.clone(), ap.asserted(), ap.forces(), format!("{}_{}", ap.pin.to_lowercase(), if clock_active { "active" } else { "rest" }))
        }
        Event::Clock { to_active, iq } => {
            let mut st = ctx.released(iq, iq);
            let k = r.inputs.iter().position(|p| *p == r.clock).expect("the clock is an input");
            st.levels[k] = r.clock_level(!to_active);
            (st, r.clock.clone(), r.clock_level(to_active), iq, format!("clock{}_{}", to_active as u8, iq as u8))
        }
    };
    let mut b = ctx.bench_at(&format!("delay point slew {s:e} load {load:e}: {tag}"), load, &start)?;
    b.ramp(&pin, ev, ctx.volts(to), f)?;
    let switched: Vec<Option<bool>> = (0..r.outputs.len()).map(|o| (r.out_level(o, start.iq) != r.out_level(o, after_iq)).then_some(r.out_level(o, after_iq))).collect();
    for (o, (name, _)) in r.outputs.iter().enumerate() {
        if let Some(rise) = switched[o] {
            b.meas_cross(&format!("d_{o}"), name, v / 2.0, rise, 0.0);
            b.meas_cross(&format!("lo_{o}"), name, ctx.vlo, rise, 0.0);
            b.meas_cross(&format!("hi_{o}"), name, ctx.vhi, rise, 0.0);
            b.meas_integ(&format!("ql_{o}"), &Bench::load_current(name), 0.0, t);
        }
        b.meas_at(&format!("qb_{o}"), &Bench::v_out(name), ev - f / 2.0);
        b.meas_at(&format!("qa_{o}"), &Bench::v_out(name), t);
    }
    b.meas_integ("q", "i(vvdd)", 0.0, t);
    b.tstop = t;
    let unloaded = ctx.scale.est(s, ctx.loads[0]) / STEPS_PER_UNLOADED_DELAY;
    b.tmax = ctx.accuracy.step * (ctx.scale.est(s, load) / STEPS_PER_DELAY).min(ctx.scale.transition(load) / STEPS_PER_TRANSITION).min(unloaded);
    let o = ctx.run(session, &format!("delay_{i}_{j}_{tag}.sp"), &b)?;
    let level = |name: &str| -> Result<bool> { Ok(o.get(name)? > v / 2.0) };
    let mut arcs = Vec::new();
    let (mut before, mut after) = (Vec::new(), Vec::new());
    let mut ql = 0.0;
    for (o_k, (name, _)) in r.outputs.iter().enumerate() {
        before.push(level(&format!("qb_{o_k}"))?);
        let end = o.get(&format!("qa_{o_k}"))?;
        after.push(end > v / 2.0);
        arcs.push(match switched[o_k] {
            Some(rise) => {
                // The slot must end settled, or it was too short and the figures are wrong.
                if (rise && end < 0.95 * v) || (!rise && end > 0.05 * v) {
                    return Err(Error::Tool(format!("{}: {name} not settled at the end of its slot ({end} V)", o.deck.display())));
                }
                let (lo, hi) = (o.get(&format!("lo_{o_k}"))?, o.get(&format!("hi_{o_k}"))?);
                if rise {
                    ql += o.get(&format!("ql_{o_k}"))?;
                }
                Some((o.get(&format!("d_{o_k}"))? - ev, if rise { hi - lo } else { lo - hi }))
            }
            None => None,
        });
    }
    // Internal energy: supply energy less the leakage over the slot (the settled leakage of
    // the state before up to the edge's 50% time, of the state after from there on) and less
    // the charge the loads of the rising outputs took from the supply (measured in the same
    // run, so that integration errors cancel: at 1.2 V and 0.3 pF, C V^2 is thirty times the
    // internal energy).
    let mut end_state = start.clone();
    let k = r.inputs.iter().position(|p| *p == pin).expect("an input");
    end_state.levels[k] = to;
    end_state.iq = after_iq;
    let leak = held.current(&start)? * ev + held.current(&end_state)? * (t - ev);
    let energy = v * (-o.get("q")? - leak - ql);
    let response = Response { pin: pin.clone(), rising: to, levels: start.level_map(r), before, after };
    Ok(EventOut { arcs, energy, response })
}

/// The events of delay point (slew i, load j), each from its own settled state: the clock
/// capturing 1 and 0 (clock arcs and the output's energy), each asynchronous input asserted
/// with the clock at rest and active; at the first load also the clock edges that keep the
/// state (the clock pin's energy: active keeping 0; to rest keeping 0 and keeping 1).
fn delay_point(ctx: &Ctx, session: &mut Session, i: usize, j: usize) -> Result<DelayPoint> {
    let r = &ctx.roles;
    let rise = event(ctx, session, i, j, Event::Capture { value: true })?;
    let fall = event(ctx, session, i, j, Event::Capture { value: false })?;
    let mut responses = vec![rise.response.clone(), fall.response.clone()];
    let mut clock = Vec::new();
    for (out, (name, follows)) in r.outputs.iter().enumerate() {
        let (up, down) = if *follows { (&rise, &fall) } else { (&fall, &rise) };
        let missing = || Error::Tool(format!("delay point ({i}, {j}): {name} did not switch on the clock"));
        let (dr, tr) = up.arcs[out].ok_or_else(missing)?;
        let (df, tf) = down.arcs[out].ok_or_else(missing)?;
        clock.push([dr, df, tr, tf]);
    }
    let mut asyncs = vec![Vec::new(); r.outputs.len()];
    for a in 0..r.asyncs.len() {
        let rest = event(ctx, session, i, j, Event::Assert { a, clock_active: false })?;
        let active = event(ctx, session, i, j, Event::Assert { a, clock_active: true })?;
        for (out, per) in asyncs.iter_mut().enumerate() {
            let missing = || Error::Tool(format!("delay point ({i}, {j}): {} did not switch on {}", r.outputs[out].0, r.asyncs[a].pin));
            let (d0, t0) = rest.arcs[out].ok_or_else(missing)?;
            let (d1, t1) = active.arcs[out].ok_or_else(missing)?;
            per.push((d0.max(d1), t0.max(t1)));
        }
        responses.push(rest.response);
        responses.push(active.response);
    }
    let (mut clk_rise_energy, mut clk_fall_energy) = (f64::NAN, f64::NAN);
    if j == 0 {
        let up = event(ctx, session, i, j, Event::Clock { to_active: true, iq: false })?;
        let down0 = event(ctx, session, i, j, Event::Clock { to_active: false, iq: false })?;
        let down1 = event(ctx, session, i, j, Event::Clock { to_active: false, iq: true })?;
        (clk_rise_energy, clk_fall_energy) = (up.energy, (down0.energy + down1.energy) / 2.0);
        responses.extend([up.response, down0.response, down1.response]);
    }
    let (state_rise_energy, state_fall_energy) = (rise.energy, fall.energy);
    Ok(DelayPoint { clock, asyncs, state_rise_energy, state_fall_energy, clk_rise_energy, clk_fall_energy, responses })
}

/// Clock to the first output rising (`rise`) or falling at the constraint load and slew `s`,
/// from the settled state before the capture: the figures the constraint searches push out
/// by `constraint_pushout`.
fn reference(ctx: &Ctx, session: &mut Session, s: f64, rise: bool) -> Result<f64> {
    let r = &ctx.roles;
    let load = ctx.loads[0];
    let t = ctx.slot(s, load);
    let f = ctx.ramp(s);
    // The state that makes the first output rise (or fall) when the clock captures it.
    let captured = rise == r.outputs[0].1;
    let ev = LEAD * t + f / 2.0;
    let mut b = ctx.bench_at(&format!("constraint reference slew {s:e}"), load, &ctx.released(captured, !captured))?;
    b.ramp(&r.clock, ev, ctx.volts(r.clock_level(true)), f)?;
    let q = r.outputs[0].0.clone();
    b.meas_cross("d", &q, ctx.vdd() / 2.0, rise, 0.0);
    b.tstop = t;
    b.tmax = ctx.accuracy.step * ctx.scale.est(s, load) / SEARCH_STEPS_PER_DELAY;
    let o = ctx.run(session, &format!("reference_{}_{}.sp", (s * 1e15).round(), if rise { "rise" } else { "fall" }), &b)?;
    Ok(o.get("d")? - ev)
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
