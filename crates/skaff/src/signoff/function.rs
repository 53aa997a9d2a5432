//! Extracted function: ngspice runs the extracted cell netlist with the same stimulus as the
//! cell's Verilog model run in Icarus (zero delay), and Q is compared at every clock and reset
//! event (sampled just before it, and at the end) and over every hold window, at the typical and
//! the slow corner of the spec, with the spec's periods.
//!
//! The stimulus lives on a grid of slots, a quarter clock period each, so that one sequence
//! serves every period: a cycle is [low-phase action, CLK rises, high-phase action, CLK falls].
//! D changes in the middle of a clock phase, never at an edge. A reset event stretches its phase
//! to a full period, so that it sits half a period from the clock edges on both sides: every
//! clock or reset event leaves Q half a period to settle before the next one is compared.
//! The same bench (stimulus, deck, sampling) serves the Monte Carlo (crate::mc).

use crate::error::{Error, Result};
use crate::kit::Kit;
use crate::signoff::extract::Extracted;
use crate::spec::Spec;
use crate::spice;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;

/// Output load of every bench, fF (inside the spec's subthreshold load axis).
pub const LOAD_FF: f64 = 5.0;
/// Input edges take this fraction of the clock period (0 to 100%).
pub const EDGE_OF_PERIOD: f64 = 1.0 / 200.0;
/// Q is sampled this fraction of the period before the next slot starts.
const SAMPLE_BEFORE_OF_PERIOD: f64 = 1.0 / 50.0;
/// The simulator's largest time step, as a fraction of the period (within 0.6% on delays).
const MAX_STEP_OF_PERIOD: f64 = 1.0 / 100.0;
/// Logic levels of Q, as fractions of VDD: at or above HIGH reads 1, at or below LOW reads 0.
const HIGH: f64 = 0.8;
const LOW: f64 = 0.2;
/// Clock periods the clock is stopped (high, then low) in each long hold of the function check.
const HOLD_PERIODS: usize = 8;
/// The same for each hold of a Monte Carlo run.
const MC_HOLD_PERIODS: usize = 2;
/// Cycles of pseudo-random D in the function check.
const RANDOM_CYCLES: usize = 24;

/// The cell's input pins as the benches name them; the nets are the lower-case names.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Pin {
    Clk,
    D,
    ResetB,
}

impl Pin {
    pub fn name(self) -> &'static str {
        match self {
            Pin::Clk => "CLK",
            Pin::D => "D",
            Pin::ResetB => "RESET_B",
        }
    }
    fn net(self) -> &'static str {
        match self {
            Pin::Clk => "clk",
            Pin::D => "d",
            Pin::ResetB => "rb",
        }
    }
}

/// An input change at the start of a slot.
#[derive(Clone, Copy, Debug)]
pub struct Event {
    pub slot: usize,
    pub pin: Pin,
    pub high: bool,
}

/// What happens in a slot; a wrong Q is blamed on the latest clock or reset event.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum SlotKind {
    /// Nothing changes (the first slot: reset held from t = 0).
    Idle,
    /// CLK rises: a capture.
    Rise,
    /// CLK falls.
    Fall,
    /// D changes with the clock running.
    Data,
    /// RESET_B falls or rises.
    Reset,
    /// D changes with the clock stopped: the state must be kept.
    Hold,
}

/// An input action in the middle of a clock phase.
#[derive(Clone, Copy, Debug)]
pub enum Act {
    None,
    D(bool),
    /// true asserts the reset (RESET_B falls), false releases it.
    Reset(bool),
}

/// A stimulus on the slot grid. Every input starts low (CLK 0, D 0, RESET_B 0: in reset).
#[derive(Clone, Debug)]
pub struct Stimulus {
    pub events: Vec<Event>,
    pub kinds: Vec<SlotKind>,
    /// Slot ranges [from, to) with the clock stopped and Q settled: Q must not move in them.
    pub holds: Vec<(usize, usize)>,
    /// First slot of a 0->1 capture and of a 1->0 capture (where clk-to-Q is measured).
    pub first_rise_capture: Option<usize>,
    pub first_fall_capture: Option<usize>,
}

/// Builds a stimulus slot by slot; keeps the input levels and a reference Q (async reset D flop)
/// only to place the clk-to-Q measurements and to check coverage, never to judge the cell.
struct Builder {
    s: Stimulus,
    clk: bool,
    d: bool,
    reset: bool,
    q: bool,
    lfsr: u16,
}

impl Builder {
    fn new() -> Builder {
        Builder {
            s: Stimulus { events: vec![], kinds: vec![SlotKind::Idle], holds: vec![], first_rise_capture: None, first_fall_capture: None },
            clk: false,
            d: false,
            reset: true,
            q: false,
            lfsr: 0xACE1,
        }
    }
    fn slot(&self) -> usize {
        self.s.kinds.len()
    }
    fn event(&mut self, pin: Pin, high: bool) {
        let slot = self.slot();
        self.s.events.push(Event { slot, pin, high });
    }
    /// A slot in the middle of a clock phase.
    fn act(&mut self, act: Act) {
        let kind = match act {
            Act::None => SlotKind::Idle,
            Act::D(v) => {
                self.event(Pin::D, v);
                self.d = v;
                SlotKind::Data
            }
            Act::Reset(assert) => {
                // The phase is stretched to a full period so that the reset event sits half a
                // period from the clock edges on both sides: everything gets half a period to
                // settle, as in the running clock.
                self.s.kinds.push(SlotKind::Idle);
                self.event(Pin::ResetB, !assert);
                self.reset = assert;
                if assert {
                    self.q = false;
                }
                self.s.kinds.push(SlotKind::Reset);
                SlotKind::Idle
            }
        };
        self.s.kinds.push(kind);
    }
    fn rise(&mut self) {
        assert!(!self.clk);
        self.event(Pin::Clk, true);
        self.clk = true;
        let next = if self.reset { false } else { self.d };
        let slot = self.slot();
        if !self.q && next && self.s.first_rise_capture.is_none() {
            self.s.first_rise_capture = Some(slot);
        }
        if self.q && !next && self.s.first_fall_capture.is_none() {
            self.s.first_fall_capture = Some(slot);
        }
        self.q = next;
        self.s.kinds.push(SlotKind::Rise);
    }
    fn fall(&mut self) {
        assert!(self.clk);
        self.event(Pin::Clk, false);
        self.clk = false;
        self.s.kinds.push(SlotKind::Fall);
    }
    /// One clock period: low-phase action, rise, high-phase action, fall.
    fn cycle(&mut self, low: Act, high: Act) {
        self.act(low);
        self.rise();
        self.act(high);
        self.fall();
    }
    /// The clock stays where it is for `periods` periods while D toggles every slot; D then
    /// settles to `end_d` for the last half period (the setup before a following rise).
    fn hold(&mut self, periods: usize, end_d: bool) {
        let from = self.slot();
        let slots = 4 * periods;
        for i in 0..slots {
            let v = if i + 2 < slots { !self.d } else { end_d };
            if v != self.d {
                self.event(Pin::D, v);
                self.d = v;
            }
            self.s.kinds.push(SlotKind::Hold);
        }
        self.s.holds.push((from, self.slot()));
    }
    /// Holds `v` with the clock stopped high, then low, for `periods` each; then captures `next`.
    /// Q must already be `v` with D = `v`.
    fn hold_both_levels(&mut self, periods: usize, v: bool, next: bool) {
        self.act(Act::None);
        self.rise();
        self.act(Act::None);
        self.hold(periods, v);
        self.fall();
        self.act(Act::None);
        self.hold(periods, next);
        self.act(Act::None);
        self.rise();
        self.act(Act::None);
        self.fall();
    }
    /// The next bit of a fixed 16-bit Fibonacci LFSR (taps 16, 14, 13, 11).
    fn random_bit(&mut self) -> bool {
        let l = self.lfsr;
        let bit = (l ^ (l >> 2) ^ (l >> 3) ^ (l >> 5)) & 1;
        self.lfsr = (l >> 1) | (bit << 15);
        bit == 1
    }
    fn finish(mut self) -> Stimulus {
        // One quiet slot at the end so that the last event is sampled too.
        self.s.kinds.push(SlotKind::Idle);
        self.s
    }
}

impl Stimulus {
    pub fn slots(&self) -> usize {
        self.kinds.len()
    }

    /// The function check: reset released in each clock phase and asserted in each, captures of
    /// a pseudo-random D covering 0->0, 0->1, 1->0 and 1->1, and long holds with the clock
    /// stopped high and stopped low, holding a 1 and a 0 while D toggles.
    /// D changes in the middle of the high phase, as the output of a preceding flop would: the
    /// next rise sees 3/4 of a period of setup and the previous one 1/4 of hold.
    pub fn function_check() -> Stimulus {
        let mut b = Builder::new();
        // Released while CLK is low; the rise then captures D = 0 (0->0).
        b.cycle(Act::Reset(false), Act::None);
        for _ in 0..RANDOM_CYCLES / 2 {
            let v = b.random_bit();
            b.cycle(Act::None, Act::D(v));
        }
        // Asserted and released while CLK is high; the rise between keeps Q = 0 with D = 1.
        b.cycle(Act::None, Act::D(true));
        b.cycle(Act::None, Act::Reset(true));
        b.cycle(Act::None, Act::Reset(false));
        // Asserted while CLK is low, released while CLK is low.
        b.cycle(Act::None, Act::None);
        b.cycle(Act::Reset(true), Act::None);
        b.cycle(Act::Reset(false), Act::None);
        // Asserted while CLK is high, released while CLK is low.
        b.cycle(Act::None, Act::Reset(true));
        b.cycle(Act::Reset(false), Act::None);
        // Asserted while CLK is low, released while CLK is high.
        b.cycle(Act::None, Act::None);
        b.cycle(Act::Reset(true), Act::None);
        b.cycle(Act::None, Act::Reset(false));
        for _ in 0..RANDOM_CYCLES / 2 {
            let v = b.random_bit();
            b.cycle(Act::None, Act::D(v));
        }
        // Long holds of a 1 and of a 0, each with the clock stopped high and then low.
        b.cycle(Act::None, Act::D(true));
        b.hold_both_levels(HOLD_PERIODS, true, false);
        b.hold_both_levels(HOLD_PERIODS, false, true);
        b.finish()
    }

    /// The Monte Carlo run: reset released, the captures 0->0, 0->1, 1->1, 1->0, and short holds
    /// of a 1 and a 0 with the clock stopped high and low.
    pub fn monte_carlo() -> Stimulus {
        let mut b = Builder::new();
        b.cycle(Act::Reset(false), Act::D(true));
        b.cycle(Act::None, Act::None);
        b.cycle(Act::None, Act::D(false));
        b.cycle(Act::None, Act::D(true));
        b.hold_both_levels(MC_HOLD_PERIODS, true, false);
        b.hold_both_levels(MC_HOLD_PERIODS, false, true);
        b.finish()
    }

    /// The slots after which Q is compared: the last one before each clock or reset event, and
    /// the last slot. Q has until the next clock or reset event to settle; D changes between
    /// them are stimulus, not checkpoints.
    pub fn compared_slots(&self) -> Vec<usize> {
        (0..self.slots())
            .filter(|&s| s + 1 == self.slots() || self.events.iter().any(|e| e.slot == s + 1 && e.pin != Pin::D))
            .collect()
    }

    /// The latest slot at or before `slot` with a clock or reset event (0 when none): what a
    /// wrong Q at `slot` is blamed on.
    pub fn cause(&self, slot: usize) -> usize {
        (0..=slot).rev().find(|&s| self.events.iter().any(|e| e.slot == s && e.pin != Pin::D)).unwrap_or(0)
    }

    /// Start of slot `slot` in ns for a clock period `period_ns` (slot 0 starts at 0).
    pub fn t_ns(slot: usize, period_ns: f64) -> f64 {
        slot as f64 * period_ns / 4.0
    }

    /// Where Q is sampled for slot `slot`: just before the next slot starts.
    pub fn sample_ns(slot: usize, period_ns: f64) -> f64 {
        Self::t_ns(slot + 1, period_ns) - period_ns * SAMPLE_BEFORE_OF_PERIOD
    }

    /// A PWL source for `pin`: starts low, each event ramps over EDGE_OF_PERIOD of the period.
    fn pwl(&self, pin: Pin, period_ns: f64, vdd: f64) -> String {
        let edge = period_ns * EDGE_OF_PERIOD;
        let mut level = 0.0;
        let mut s = format!("V{} {} 0 PWL(0 0", pin.net(), pin.net());
        for e in self.events.iter().filter(|e| e.pin == pin) {
            let t = Self::t_ns(e.slot, period_ns);
            let to = if e.high { vdd } else { 0.0 };
            let _ = write!(s, "\n+ {:.6}n {level} {:.6}n {to}", t, t + edge);
            level = to;
        }
        s.push_str(")\n");
        s
    }
}

/// Nets of the bench for a cell pin: inputs and Q by their lower-case names, supplies, and a
/// net of its own for any other pin (Q_N of the kit peer).
pub fn bench_net(pin: &str) -> String {
    match pin {
        "D" => "d".into(),
        "CLK" => "clk".into(),
        "RESET_B" => "rb".into(),
        "Q" => "q".into(),
        "VDD" => "vdd".into(),
        "VSS" => "vss".into(),
        other => format!("nc_{}", other.to_lowercase()),
    }
}

/// The pins every bench needs on the cell.
pub fn bench_pins() -> Vec<String> {
    ["D", "CLK", "RESET_B", "Q", "VDD", "VSS"].iter().map(|s| s.to_string()).collect()
}

/// Models, supply, temperature and clock period of one bench run.
#[derive(Clone, Debug)]
pub struct BenchCorner {
    pub name: String,
    /// Section of cornerMOSlv.lib: mos_tt, mos_ss, mos_tt_mismatch ...
    pub models: String,
    pub vdd: f64,
    pub temp_c: f64,
    pub period_us: f64,
}

impl BenchCorner {
    /// "models vdd V temp C, T = period us", as the summaries print a bench corner.
    pub fn conditions(&self) -> String {
        format!("{} {} V {} C, T = {} us", self.models, self.vdd, self.temp_c, self.period_us)
    }
    /// A corner of the spec's [corners] table with the [functional] typical period at its VDD.
    pub fn typical_at(spec: &Spec, corner: &str) -> Result<BenchCorner> {
        let c = spec.corner(corner)?;
        let key = format!("{}", c.vdd);
        let period_us = *spec.functional.period_typ_us.get(&key).ok_or_else(|| Error::Input(format!("spec [functional] period_typ_us has no entry \"{key}\"")))?;
        Ok(BenchCorner { name: corner.to_string(), models: c.models.clone(), vdd: c.vdd, temp_c: c.temp_c, period_us })
    }
}

/// The two corners of the spec's [functional] check for a profile: typical (the home corner with
/// the typical models at the profile's VDD) and slow ("ss_m40C": ss models, -40 C, VDD x 0.9).
pub fn functional_corners(spec: &Spec, profile: &str) -> Result<Vec<BenchCorner>> {
    let p = spec.profile(profile)?;
    let key = format!("{}", p.vdd);
    let period = |table: &std::collections::BTreeMap<String, f64>, what: &str| {
        table.get(&key).copied().ok_or_else(|| Error::Input(format!("spec [functional] {what} has no entry \"{key}\" for profile {profile}")))
    };
    let typ_models = format!("mos_{}", spec.functional.typ_corner);
    let (slow_models, slow_temp) = spec
        .functional
        .slow_corner
        .split_once('_')
        .ok_or_else(|| Error::Input(format!("spec [functional] slow_corner '{}' is not <models>_<temp>", spec.functional.slow_corner)))?;
    let slow_models = format!("mos_{slow_models}");
    let found = |models: &str, temp_tag: Option<&str>| -> Result<(String, f64, f64)> {
        for name in &p.home_corners {
            let c = spec.corner(name)?;
            if c.models == models && temp_tag.is_none_or(|t| name.ends_with(&format!("_{t}"))) {
                return Ok((name.clone(), c.vdd, c.temp_c));
            }
        }
        Err(Error::Input(format!("profile {profile}: no home corner with {models} {}", temp_tag.unwrap_or(""))))
    };
    let (typ_name, typ_vdd, typ_temp) = found(&typ_models, None)?;
    let (slow_name, slow_vdd, slow_temp_c) = found(&slow_models, Some(slow_temp))?;
    // The spec defines the slow corner as VDD x 0.9: its home corner must say the same.
    if (slow_vdd - 0.9 * p.vdd).abs() > 1e-9 || (typ_vdd - p.vdd).abs() > 1e-9 {
        return Err(Error::Input(format!("profile {profile}: corners {typ_name}/{slow_name} do not sit at VDD / VDD x 0.9")));
    }
    Ok(vec![
        BenchCorner { name: typ_name, models: typ_models, vdd: typ_vdd, temp_c: typ_temp, period_us: period(&spec.functional.period_typ_us, "period_typ_us")? },
        BenchCorner { name: slow_name, models: slow_models, vdd: slow_vdd, temp_c: slow_temp_c, period_us: period(&spec.functional.period_slow_us, "period_slow_us")? },
    ])
}

/// The ngspice deck of a bench: the extracted cell with its pins connected by name, PWL inputs,
/// a load on Q, one .meas a slot (Q sampled), the extremes of Q in each hold window, and
/// clk-to-Q of the first 0->1 and 1->0 capture. `seed` fixes the mismatch draws.
pub fn deck(cell: &Extracted, stim: &Stimulus, corner: &BenchCorner, seed: Option<u64>) -> String {
    let period_ns = corner.period_us * 1e3;
    let vdd = corner.vdd;
    let stop = Stimulus::t_ns(stim.slots(), period_ns);
    let mut d = String::new();
    let _ = writeln!(d, "* SKAFF bench: extracted {} ({}), {} ({} {} V {} C), period {} us", cell.cell, if cell.rc { "RC" } else { "C" }, corner.name, corner.models, vdd, corner.temp_c, corner.period_us);
    d.push_str(&spice::models_line(&corner.models));
    d.push('\n');
    let _ = writeln!(d, ".include {}", cell.spice.display());
    let _ = writeln!(d, ".temp {}", corner.temp_c);
    // With the default reltol (1e-3) one Monte Carlo draw in 200 stopped on "Timestep too small".
    d.push_str(".option reltol=1e-4\n");
    if let Some(seed) = seed {
        let _ = writeln!(d, ".option seed={seed}");
    }
    let _ = writeln!(d, "Vvdd vdd 0 {vdd}\nVvss vss 0 0");
    for pin in [Pin::Clk, Pin::D, Pin::ResetB] {
        d.push_str(&stim.pwl(pin, period_ns, vdd));
    }
    d.push_str(&cell.instance("dut", bench_net));
    let _ = writeln!(d, "Cload q 0 {LOAD_FF}f");
    let _ = writeln!(d, ".tran {:.6}n {:.6}n 0 {:.6}n", period_ns * MAX_STEP_OF_PERIOD, stop, period_ns * MAX_STEP_OF_PERIOD);
    for s in stim.compared_slots() {
        let _ = writeln!(d, ".meas tran q_{s} find v(q) at={:.6}n", Stimulus::sample_ns(s, period_ns));
    }
    for (i, &(from, to)) in stim.holds.iter().enumerate() {
        let (a, b) = (Stimulus::t_ns(from, period_ns), Stimulus::sample_ns(to - 1, period_ns));
        let _ = writeln!(d, ".meas tran hold_min_{i} min v(q) from={a:.6}n to={b:.6}n");
        let _ = writeln!(d, ".meas tran hold_max_{i} max v(q) from={a:.6}n to={b:.6}n");
    }
    let half = vdd / 2.0;
    for (name, slot, dir) in [("tcq_rise", stim.first_rise_capture, "rise"), ("tcq_fall", stim.first_fall_capture, "fall")] {
        if let Some(slot) = slot {
            let td = Stimulus::t_ns(slot, period_ns);
            let _ = writeln!(d, ".meas tran {name} trig v(clk) val={half} td={td:.6}n rise=1 targ v(q) val={half} td={td:.6}n {dir}=1");
        }
    }
    d.push_str(".end\n");
    d
}

/// How a wrong Q is counted.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Failure {
    /// Q wrong after a clock edge.
    FailedCapture,
    /// Q wrong after a reset assertion or release.
    FailedReset,
    /// Q changed (or is wrong) where it had to keep its value.
    LostState,
}

/// One slot (or hold window) where ngspice's Q differs from the Verilog model's.
#[derive(Clone, Debug)]
pub struct Mismatch {
    pub slot: usize,
    pub failure: Failure,
    /// What the model says (None: x).
    pub expected: Option<bool>,
    /// The sampled voltage of Q (for a hold window: the extreme on the wrong side).
    pub q_volts: f64,
    pub what: String,
}

/// The comparison of one ngspice run with the reference.
#[derive(Clone, Debug)]
pub struct Evaluation {
    pub mismatches: Vec<Mismatch>,
    /// ns; None when the stimulus has no such capture or Q did not cross.
    pub tcq_rise_ns: Option<f64>,
    pub tcq_fall_ns: Option<f64>,
    pub samples: usize,
    pub hold_windows: usize,
}

impl Evaluation {
    /// The first wrong Q decides how a run counts (later ones follow from it).
    pub fn first_failure(&self) -> Option<Failure> {
        self.mismatches.iter().min_by_key(|m| m.slot).map(|m| m.failure)
    }
}

fn level(v: f64, vdd: f64) -> Option<bool> {
    if v >= HIGH * vdd {
        Some(true)
    } else if v <= LOW * vdd {
        Some(false)
    } else {
        None
    }
}

/// Compares a finished run with the reference trace (one value a slot).
pub fn evaluate(stim: &Stimulus, reference: &[Option<bool>], out: &spice::RunOutput, vdd: f64) -> Result<Evaluation> {
    if reference.len() != stim.slots() {
        return Err(Error::Tool(format!("reference has {} samples, the stimulus {} slots", reference.len(), stim.slots())));
    }
    let mut mismatches = vec![];
    for s in stim.compared_slots() {
        let v = out.get(&format!("q_{s}"))?;
        let expected = reference[s];
        if expected.is_none() || level(v, vdd) != expected {
            let cause = stim.cause(s);
            let failure = match stim.kinds[cause] {
                SlotKind::Rise => Failure::FailedCapture,
                SlotKind::Reset => Failure::FailedReset,
                _ => Failure::LostState,
            };
            let what = format!("slot {s} (after {:?} at slot {cause}): Q = {v:.4} V, model {}", stim.kinds[cause], show(expected));
            mismatches.push(Mismatch { slot: s, failure, expected, q_volts: v, what });
        }
    }
    for (i, &(from, _)) in stim.holds.iter().enumerate() {
        let (lo, hi) = (out.get(&format!("hold_min_{i}"))?, out.get(&format!("hold_max_{i}"))?);
        let expected = reference[from];
        let wrong = match expected {
            Some(true) => (lo < HIGH * vdd).then_some(lo),
            Some(false) => (hi > LOW * vdd).then_some(hi),
            None => Some(lo),
        };
        if let Some(v) = wrong {
            let what = format!("hold window {i} from slot {from}: Q reached {v:.4} V, model {}", show(expected));
            mismatches.push(Mismatch { slot: from, failure: Failure::LostState, expected, q_volts: v, what });
        }
    }
    // A delay only where the capture itself came right.
    let ns = |slot: Option<usize>, name: &str| {
        slot.filter(|s| !mismatches.iter().any(|m| m.slot == *s)).and_then(|_| out.measures.get(name)).map(|v| v * 1e9)
    };
    Ok(Evaluation {
        tcq_rise_ns: ns(stim.first_rise_capture, "tcq_rise"),
        tcq_fall_ns: ns(stim.first_fall_capture, "tcq_fall"),
        mismatches,
        samples: stim.compared_slots().len(),
        hold_windows: stim.holds.len(),
    })
}

fn show(v: Option<bool>) -> &'static str {
    match v {
        Some(true) => "1",
        Some(false) => "0",
        None => "x",
    }
}

/// A Verilog model of a cell: the files Icarus compiles and the module name. Its ports are
/// connected by name: D, CLK, RESET_B, Q.
#[derive(Clone, Debug)]
pub struct VerilogModel {
    pub files: Vec<PathBuf>,
    pub module: String,
}

impl VerilogModel {
    /// A kit cell's model: its module cut out of the kit's library file into `dir` (Icarus cannot
    /// compile the whole file), with the kit's UDPs.
    pub fn kit_cell(kit: &Kit, cell: &str, dir: &Path) -> Result<VerilogModel> {
        let lib = std::fs::read_to_string(kit.stdcell_verilog()).map_err(|e| Error::NoKit(format!("{}: {e}", kit.stdcell_verilog().display())))?;
        let start = lib
            .find(&format!("module {cell} "))
            .or_else(|| lib.find(&format!("module {cell}(")))
            .ok_or_else(|| Error::Input(format!("no module {cell} in {}", kit.stdcell_verilog().display())))?;
        let end = lib[start..].find("endmodule").map(|e| start + e + "endmodule".len()).ok_or_else(|| Error::Input(format!("module {cell} has no endmodule")))?;
        std::fs::create_dir_all(dir)?;
        let path = dir.join(format!("{cell}.v"));
        std::fs::write(&path, format!("`timescale 1ns/10ps\n{}\n", &lib[start..end]))?;
        Ok(VerilogModel { files: vec![path, kit.stdcell_udp()], module: cell.to_string() })
    }

    /// A cell's committed Verilog view, cells/<cell>/<profile>/<prefix><cell>.v. A view that is
    /// missing, or that does not declare its module, is an error naming the file: no model
    /// stands in for it.
    pub fn cell_view(spec: &Spec, cell: &str, profile: &str) -> Result<VerilogModel> {
        let module = spec.cell_name(cell);
        let view = crate::views::view_dir(cell, profile).join(format!("{module}.v"));
        let text = std::fs::read_to_string(&view).map_err(|e| Error::Input(format!("Verilog view of {cell} ({profile}) {}: {e}", view.display())))?;
        if !text.contains(&format!("module {module} ")) && !text.contains(&format!("module {module}(")) {
            return Err(Error::Input(format!("Verilog view {}: no module {module}", view.display())));
        }
        Ok(VerilogModel { files: vec![view], module })
    }

    /// Runs the stimulus through the model in Icarus (iverilog -g2012, zero delay: the specify
    /// block is not compiled) and returns Q at each slot's sample time.
    pub fn reference(&self, stim: &Stimulus, period_ns: f64, dir: &Path) -> Result<Vec<Option<bool>>> {
        std::fs::create_dir_all(dir)?;
        let tb = dir.join("skaff_function_tb.v");
        std::fs::write(&tb, testbench(&self.module, stim, period_ns))?;
        let sim = dir.join("skaff_function_tb.vvp");
        let what = format!("Icarus run of {} ({})", self.module, tb.display());
        let out = Command::new("iverilog")
            .args(["-g2012", "-o"])
            .arg(&sim)
            .arg(&tb)
            .args(&self.files)
            .output()
            .map_err(|e| Error::Tool(format!("{what}: cannot start iverilog: {e}")))?;
        if !out.status.success() {
            return Err(Error::Tool(format!("{what}: iverilog failed: {}", String::from_utf8_lossy(&out.stderr).lines().next().unwrap_or(""))));
        }
        let out = Command::new("vvp").arg("-n").arg(&sim).output().map_err(|e| Error::Tool(format!("{what}: cannot start vvp: {e}")))?;
        let text = String::from_utf8_lossy(&out.stdout);
        let mut q = vec![None; stim.slots()];
        let mut seen = 0;
        for line in text.lines() {
            let w: Vec<&str> = line.split_whitespace().collect();
            if w.len() == 3 && w[0] == "SAMPLE" {
                let s: usize = w[1].parse().map_err(|_| Error::Tool(format!("{what}: bad line '{line}'")))?;
                if s < q.len() {
                    q[s] = match w[2] {
                        "1" => Some(true),
                        "0" => Some(false),
                        _ => None,
                    };
                    seen += 1;
                }
            }
        }
        if seen != stim.slots() {
            return Err(Error::Tool(format!("{what}: {seen} samples printed, {} expected", stim.slots())));
        }
        Ok(q)
    }
}

/// The Icarus testbench: inputs change at their slots, Q is printed at each slot's sample time.
fn testbench(module: &str, stim: &Stimulus, period_ns: f64) -> String {
    // (time, order, statement); order puts a change before a sample at the same time.
    let mut steps: Vec<(f64, u8, String)> = stim
        .events
        .iter()
        .map(|e| (Stimulus::t_ns(e.slot, period_ns), 0, format!("{} = 1'b{};", e.pin.name(), e.high as u8)))
        .collect();
    for s in 0..stim.slots() {
        steps.push((Stimulus::sample_ns(s, period_ns), 1, format!("$display(\"SAMPLE {s} %b\", Q);")));
    }
    steps.sort_by(|a, b| a.0.total_cmp(&b.0).then(a.1.cmp(&b.1)));
    // The inputs go from x to 0 at time 0, so that the reset edge reaches edge-triggered models.
    let mut v = String::from("`timescale 1ns/1ps\nmodule skaff_function_tb;\n  reg CLK, D, RESET_B;\n  wire Q;\n");
    let _ = writeln!(v, "  {module} dut (.D(D), .CLK(CLK), .RESET_B(RESET_B), .Q(Q));");
    v.push_str("  initial begin\n    CLK = 1'b0; D = 1'b0; RESET_B = 1'b0;\n");
    let mut now = 0.0;
    for (t, _, stmt) in steps {
        if t > now {
            let _ = writeln!(v, "    #({:.3});", t - now);
            now = t;
        }
        let _ = writeln!(v, "    {stmt}");
    }
    v.push_str("    $finish;\n  end\nendmodule\n");
    v
}

/// The result of the function check at one corner.
#[derive(Clone, Debug)]
pub struct FunctionReport {
    pub cell: String,
    pub corner: BenchCorner,
    pub deck: PathBuf,
    pub evaluation: Evaluation,
}

impl FunctionReport {
    pub fn passed(&self) -> bool {
        self.evaluation.mismatches.is_empty()
    }
    /// One line for logs and reports.
    pub fn summary(&self) -> String {
        let e = &self.evaluation;
        let t = |v: Option<f64>| v.map(|x| if x < 10.0 { format!("{x:.4} ns") } else { format!("{x:.1} ns") }).unwrap_or_else(|| "-".into());
        format!(
            "{} {} ({}): {} samples and {} hold windows, {} mismatches; clk-to-Q rise {} fall {}",
            self.cell,
            self.corner.name,
            self.corner.conditions(),
            e.samples,
            e.hold_windows,
            e.mismatches.len(),
            t(e.tcq_rise_ns),
            t(e.tcq_fall_ns)
        )
    }
}

/// Runs the function check of an extracted cell at one corner in `dir` and compares it with
/// `model` run in Icarus. The check passes when the report has no mismatch.
pub fn check(kit: &Kit, cell: &Extracted, model: &VerilogModel, corner: &BenchCorner, dir: &Path) -> Result<FunctionReport> {
    cell.require_pins(&bench_pins())?;
    let stim = Stimulus::function_check();
    let period_ns = corner.period_us * 1e3;
    let reference = model.reference(&stim, period_ns, &dir.join("icarus"))?;
    spice::prepare(kit, dir)?;
    let name = format!("function_{}_{}.sp", cell.cell, corner.name);
    let out = spice::run(kit, dir, &name, &deck(cell, &stim, corner, None))?;
    let evaluation = evaluate(&stim, &reference, &out, corner.vdd)?;
    Ok(FunctionReport { cell: cell.cell.clone(), corner: corner.clone(), deck: out.deck, evaluation })
}

#[cfg(test)]
mod tests {
    use super::*;

    /// The reference flop of the builder, replayed: the stimuli must cover every capture
    /// transition, resets in both clock phases, and holds of both values in both clock levels.
    #[test]
    fn function_stimulus_covers_the_cases() {
        let s = Stimulus::function_check();
        let mut b = (false, false, true, false); // clk, d, reset asserted, q
        let mut q = vec![];
        let mut caps = std::collections::BTreeSet::new();
        let mut resets = std::collections::BTreeSet::new();
        for slot in 0..s.slots() {
            for e in s.events.iter().filter(|e| e.slot == slot) {
                match e.pin {
                    Pin::Clk => {
                        if e.high && !b.2 {
                            caps.insert((b.3, b.1));
                            b.3 = b.1;
                        }
                        b.0 = e.high;
                    }
                    Pin::D => b.1 = e.high,
                    Pin::ResetB => {
                        resets.insert((!e.high, b.0));
                        b.2 = !e.high;
                        if b.2 {
                            b.3 = false;
                        }
                    }
                }
            }
            q.push(b.3);
        }
        assert_eq!(caps.len(), 4, "captures 0->0, 0->1, 1->0, 1->1: {caps:?}");
        assert_eq!(resets.len(), 4, "reset asserted and released with CLK high and low: {resets:?}");
        let holds: std::collections::BTreeSet<(bool, bool)> = s
            .holds
            .iter()
            .map(|&(from, _)| {
                let clk_high = s.events.iter().rfind(|e| e.pin == Pin::Clk && e.slot < from).is_some_and(|e| e.high);
                (clk_high, q[from])
            })
            .collect();
        assert_eq!(holds.len(), 4, "holds of 0 and 1 with CLK stopped high and low: {holds:?}");
        assert!(s.first_rise_capture.is_some() && s.first_fall_capture.is_some());
        // D and RESET_B never change in the slot of a clock edge; a reset event sits half a
        // period (two slots) from the clock edges before and after it.
        for e in &s.events {
            if e.pin != Pin::Clk {
                assert!(!s.events.iter().any(|c| c.pin == Pin::Clk && c.slot == e.slot));
            }
            if e.pin == Pin::ResetB {
                assert!(!s.events.iter().any(|c| c.pin == Pin::Clk && c.slot.abs_diff(e.slot) < 2), "reset at slot {}", e.slot);
            }
        }
        // Every compared slot gives Q at least half a period after its cause.
        for c in s.compared_slots() {
            assert!(c + 1 - s.cause(c) >= 2, "slot {c}");
        }
    }

    #[test]
    fn monte_carlo_stimulus_has_both_captures_and_holds() {
        let s = Stimulus::monte_carlo();
        assert!(s.first_rise_capture.is_some() && s.first_fall_capture.is_some());
        assert_eq!(s.holds.len(), 4);
    }
}
