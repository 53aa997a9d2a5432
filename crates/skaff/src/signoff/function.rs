//! Extracted function: ngspice runs the extracted cell netlist with the same stimulus as the
//! cell's Verilog model run in Icarus (zero delay), and every output is compared at every clock
//! and asynchronous event (sampled just before the next one, and at the end) and over every hold
//! window, at the typical and the slow corner of the spec, with the spec's periods.
//!
//! Everything a bench knows of the cell comes from its function statement (crate::ff::Function):
//! the pins and their nets, the events, the reference state that places the clk-to-Q
//! measurements; no pin is named here. What each input does in the function check:
//! - the first asynchronous input, asserted from t = 0, is released while the clock waits for
//!   its active edge (a cell without one starts with the synchronous inputs set so that the
//!   first capture defines the state, and is compared from there);
//! - pseudo-random cycles drive every synchronous input from a fixed LFSR;
//! - every synchronous input in every setting of the other synchronous inputs and the state
//!   where it decides next_state: a capture with it at the value that keeps the state, then at
//!   the value that changes it (captures of 0 and 1 through every synchronous input); and in
//!   every setting where it does not decide, it flips at each of a few captures and the state
//!   must hold (dfre_1: DE = 0 with D toggling; D = Q with DE toggling);
//! - each asynchronous input asserted and released in each clock phase, with the synchronous
//!   inputs set to capture the opposite of what it forces; with clear and preset, both asserted
//!   and released in either order (clear_preset_var1 decides the state while both are);
//! - more pseudo-random cycles, then long holds of 1 and 0 with the clock stopped at its
//!   active and then its inactive level, while the synchronous inputs toggle in turn.
//!
//! The Monte Carlo run (crate::mc) is the release, the same captures through every synchronous
//! input with fewer flips where it does not decide, and short holds. Each bench loads the first
//! output and measures clk-to-Q on it at the first capture that raises it and the first that
//! lowers it; every output is compared.
//!
//! The stimulus lives on a grid of slots, a quarter clock period each, so that one sequence
//! serves every period: a cycle is [inactive-phase action, active edge, active-phase action,
//! inactive edge]. Synchronous inputs change in the middle of the active phase, as the output of
//! a preceding flop would, never at an edge: the next capture sees 3/4 of a period of setup and
//! the previous one 1/4 of hold. An asynchronous event stretches its phase to a full period, so
//! that it sits half a period from the clock edges on both sides: every clock or asynchronous
//! event leaves the outputs half a period to settle before the next one is compared.

use crate::error::{Error, Result};
use crate::ff::{AsyncPin, Function};
use crate::kit::Kit;
use crate::signoff::extract::Extracted;
use crate::spec::Spec;
use crate::spice;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;

/// Output load of every bench, fF (inside the spec's subthreshold load axis), on the first output.
pub const LOAD_FF: f64 = 5.0;
/// Input edges take this fraction of the clock period (0 to 100%).
pub const EDGE_OF_PERIOD: f64 = 1.0 / 200.0;
/// The outputs are sampled this fraction of the period before the next slot starts.
const SAMPLE_BEFORE_OF_PERIOD: f64 = 1.0 / 50.0;
/// The simulator's largest time step, as a fraction of the period (within 0.6% on delays).
const MAX_STEP_OF_PERIOD: f64 = 1.0 / 100.0;
/// Logic levels of an output, as fractions of VDD: at or above HIGH reads 1, at or below LOW reads 0.
const HIGH: f64 = 0.8;
const LOW: f64 = 0.2;
/// Clock periods the clock is stopped (active, then inactive) in each long hold of the function check.
const HOLD_PERIODS: usize = 8;
/// The same for each hold of a Monte Carlo run.
const MC_HOLD_PERIODS: usize = 2;
/// Slots a hold of the Monte Carlo gate stays quiet after its last input change: half a
/// period, as every compared output gets (see Stimulus::mc_gate for why that is enough).
const GATE_SETTLE_SLOTS: usize = 2;
/// Cycles of pseudo-random synchronous inputs in the function check.
const RANDOM_CYCLES: usize = 24;
/// Flips of a synchronous input, one a capture, in each setting where it does not decide
/// next_state: in the function check and in a Monte Carlo run.
const IDLE_FLIPS: usize = 2;
const MC_IDLE_FLIPS: usize = 1;
/// The supply pins, connected by name in every bench.
const SUPPLIES: [&str; 2] = ["VDD", "VSS"];

/// An input change at the start of a slot.
#[derive(Clone, Debug, PartialEq)]
pub struct Event {
    pub slot: usize,
    pub pin: String,
    pub high: bool,
}

/// What happens in a slot; a wrong output is blamed on the latest clock or asynchronous event.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum SlotKind {
    /// Nothing changes (the first slot: the first asynchronous input held from t = 0).
    Idle,
    /// The clock's active edge: a capture.
    Capture,
    /// The clock's other edge.
    OtherEdge,
    /// Synchronous inputs change with the clock running.
    Data,
    /// An asynchronous input is asserted or released.
    Async,
    /// Synchronous inputs change with the clock stopped: the state must be kept.
    Hold,
}

/// An input action in the middle of a clock phase.
#[derive(Clone, Debug)]
pub enum Act {
    None,
    /// Synchronous inputs driven to these levels (an event each, whether it changes or not).
    Set(Vec<(String, bool)>),
    /// An asynchronous input asserted (true) or released.
    Async(String, bool),
}

/// A stimulus on the slot grid, with the cell's pins it drives and reads.
#[derive(Clone, Debug)]
pub struct Stimulus {
    /// The clock pin and whether its active edge rises.
    pub clock: String,
    pub clock_rising: bool,
    /// Every input in the cell's pin order, with its level at t = 0.
    pub initial: Vec<(String, bool)>,
    /// The outputs; the first is loaded and measured.
    pub outputs: Vec<String>,
    pub events: Vec<Event>,
    pub kinds: Vec<SlotKind>,
    /// Slot ranges [from, to) with the clock stopped and the state settled: no output may move.
    pub holds: Vec<(usize, usize)>,
    /// The first slot where the state is known (0 for a cell with an asynchronous input):
    /// nothing before it is compared.
    pub known_from: usize,
    /// Slot of the first capture that raises the first output, and of the first that lowers it
    /// (where clk-to-Q is measured).
    pub first_rise_capture: Option<usize>,
    pub first_fall_capture: Option<usize>,
}

/// A setting of the synchronous inputs, in their pin order.
type Setting = Vec<bool>;

/// Builds a stimulus slot by slot; keeps the input levels and a reference state (next_state of
/// the function, and its asynchronous inputs) only to plan the captures, place the clk-to-Q
/// measurements and check coverage, never to judge the cell (Icarus does).
struct Builder {
    s: Stimulus,
    syncs: Vec<String>,
    asyncs: Vec<AsyncPin>,
    /// next_state for each setting of the synchronous inputs (binary count, first pin most
    /// significant) and each present state (0, 1).
    table: Vec<[bool; 2]>,
    /// For each synchronous input, the settings (of all of them, its own at 0) and states
    /// where it decides next_state: ff::Function::sensitizations, in its order.
    decides: Vec<Vec<(Setting, bool)>>,
    /// The state while every asynchronous input is asserted (clear_preset_var1).
    both: Option<bool>,
    /// Whether the first output follows the state (Q) or its inverse (QN).
    follows: bool,
    clk_active: bool,
    sync: Setting,
    asserted: Vec<bool>,
    q: Option<bool>,
    lfsr: u16,
}

fn index(s: &[bool]) -> usize {
    s.iter().fold(0, |i, &b| i << 1 | b as usize)
}

fn setting(i: usize, n: usize) -> Setting {
    (0..n).map(|k| i >> (n - 1 - k) & 1 == 1).collect()
}

impl Builder {
    fn new(f: &Function) -> Result<Builder> {
        let (clock, rising) = f.clock()?;
        let syncs = f.sync_pins()?;
        let asyncs = f.async_pins()?;
        let n = syncs.len();
        let mut table = Vec::new();
        for i in 0..1usize << n {
            let env = syncs.iter().cloned().zip(setting(i, n)).collect();
            table.push([f.next(&env, false)?, f.next(&env, true)?]);
        }
        let mut decides = Vec::new();
        for (p, pin) in syncs.iter().enumerate() {
            let mut v = Vec::new();
            for s in f.sensitizations(pin)? {
                let mut set: Setting = syncs.iter().map(|o| s.others.get(o).copied().unwrap_or(false)).collect();
                set[p] = false;
                v.push((set, s.iq));
            }
            decides.push(v);
        }
        let (first_out, _) = f.outputs.first().ok_or_else(|| Error::Input("function: no output".into()))?;
        let follows = f.output_follows_state(first_out)?;
        // The clock waits for its active edge, the synchronous inputs are low, the first
        // asynchronous input is asserted (it sets the state) and any other released.
        let initial = f
            .inputs
            .iter()
            .map(|pin| {
                let level = if *pin == clock {
                    !rising
                } else if let Some(k) = asyncs.iter().position(|a| a.pin == *pin) {
                    if k == 0 { asyncs[k].asserted() } else { !asyncs[k].asserted() }
                } else {
                    false
                };
                (pin.clone(), level)
            })
            .collect();
        let mut asserted = vec![false; asyncs.len()];
        if let Some(a) = asserted.first_mut() {
            *a = true;
        }
        let q = asyncs.first().map(|a| a.forces());
        let s = Stimulus {
            clock,
            clock_rising: rising,
            initial,
            outputs: f.outputs.iter().map(|(p, _)| p.clone()).collect(),
            events: vec![],
            kinds: vec![SlotKind::Idle],
            holds: vec![],
            known_from: 0,
            first_rise_capture: None,
            first_fall_capture: None,
        };
        let mut b = Builder { s, syncs, asyncs, table, decides, both: f.both_asserted_state()?, follows, clk_active: false, sync: vec![false; n], asserted, q, lfsr: 0xACE1 };
        if b.q.is_none() {
            // No asynchronous input: the first capture must define the state.
            let start = b.settle(false)?;
            for (k, v) in start.iter().enumerate() {
                if let Some(i) = b.s.initial.iter_mut().find(|(p, _)| *p == b.syncs[k]) {
                    i.1 = *v;
                }
            }
            b.sync = start;
        }
        Ok(b)
    }
    fn slot(&self) -> usize {
        self.s.kinds.len()
    }
    fn event(&mut self, pin: &str, high: bool) {
        let slot = self.slot();
        self.s.events.push(Event { slot, pin: pin.to_string(), high });
    }
    /// A synchronous input changes (an event, changed or not).
    fn drive(&mut self, pin: &str, v: bool) {
        self.event(pin, v);
        let k = self.syncs.iter().position(|p| p == pin).expect("a synchronous input");
        self.sync[k] = v;
    }
    fn next(&self, s: &[bool], q: bool) -> bool {
        self.table[index(s)][q as usize]
    }
    /// A setting that captures `v` whatever the state, or else from the present state.
    fn settle(&self, v: bool) -> Result<Setting> {
        let n = self.syncs.len();
        let found = (0..self.table.len())
            .find(|&i| self.table[i] == [v, v])
            .or_else(|| self.q.and_then(|q| (0..self.table.len()).find(|&i| self.table[i][q as usize] == v)));
        found.map(|i| setting(i, n)).ok_or_else(|| Error::Input(format!("function: no setting of {} captures {}", self.syncs.join(", "), v as u8)))
    }
    /// The changes that bring the synchronous inputs to `s`.
    fn to(&self, s: &[bool]) -> Act {
        let changes: Vec<(String, bool)> = self.syncs.iter().zip(s).zip(&self.sync).filter(|((_, new), old)| new != old).map(|((p, new), _)| (p.clone(), *new)).collect();
        if changes.is_empty() { Act::None } else { Act::Set(changes) }
    }
    /// The state the asynchronous inputs force now, if any is asserted.
    fn forced(&self) -> Option<bool> {
        let on: Vec<&AsyncPin> = self.asyncs.iter().zip(&self.asserted).filter(|(_, on)| **on).map(|(a, _)| a).collect();
        match on.as_slice() {
            [] => None,
            [a] => Some(a.forces()),
            _ => self.both,
        }
    }
    /// A slot in the middle of a clock phase.
    fn act(&mut self, act: Act) {
        let kind = match act {
            Act::None => SlotKind::Idle,
            Act::Set(changes) if changes.is_empty() => SlotKind::Idle,
            Act::Set(changes) => {
                for (pin, v) in changes {
                    self.drive(&pin, v);
                }
                SlotKind::Data
            }
            Act::Async(pin, assert) => {
                // The phase is stretched to a full period so that the event sits half a period
                // from the clock edges on both sides: everything gets half a period to settle,
                // as in the running clock.
                self.s.kinds.push(SlotKind::Idle);
                let k = self.asyncs.iter().position(|a| a.pin == pin).expect("an asynchronous input");
                let level = if assert { self.asyncs[k].asserted() } else { !self.asyncs[k].asserted() };
                self.event(&pin, level);
                self.asserted[k] = assert;
                self.q = self.forced().or(self.q);
                self.s.kinds.push(SlotKind::Async);
                SlotKind::Idle
            }
        };
        self.s.kinds.push(kind);
    }
    /// The first output's level for a state.
    fn out(&self, q: Option<bool>) -> Option<bool> {
        q.map(|v| v == self.follows)
    }
    /// The clock's active edge.
    fn capture(&mut self) {
        assert!(!self.clk_active);
        let clock = self.s.clock.clone();
        self.event(&clock, self.s.clock_rising);
        self.clk_active = true;
        let before = self.q;
        if self.forced().is_none() {
            let t = self.table[index(&self.sync)];
            self.q = match before {
                Some(v) => Some(t[v as usize]),
                None => (t[0] == t[1]).then_some(t[0]),
            };
        }
        let slot = self.slot();
        if before.is_none() && self.q.is_some() {
            self.s.known_from = slot;
        }
        let (from, to) = (self.out(before), self.out(self.q));
        if from == Some(false) && to == Some(true) && self.s.first_rise_capture.is_none() {
            self.s.first_rise_capture = Some(slot);
        }
        if from == Some(true) && to == Some(false) && self.s.first_fall_capture.is_none() {
            self.s.first_fall_capture = Some(slot);
        }
        self.s.kinds.push(SlotKind::Capture);
    }
    /// The clock's other edge.
    fn other_edge(&mut self) {
        assert!(self.clk_active);
        let clock = self.s.clock.clone();
        self.event(&clock, !self.s.clock_rising);
        self.clk_active = false;
        self.s.kinds.push(SlotKind::OtherEdge);
    }
    /// One clock period: inactive-phase action, active edge, active-phase action, other edge.
    fn cycle(&mut self, inactive: Act, active: Act) {
        self.act(inactive);
        self.capture();
        self.act(active);
        self.other_edge();
    }
    /// Cycles whose active-phase actions bring in `rises` in turn: each is captured by the next
    /// active edge, the last by the edge after these cycles. The first cycle's inactive phase
    /// does `first`.
    fn captures(&mut self, first: Act, rises: &[Setting]) {
        let mut first = Some(first);
        for r in rises {
            let act = self.to(r);
            self.cycle(first.take().unwrap_or(Act::None), act);
        }
        if let Some(first) = first {
            self.cycle(first, Act::None);
        }
    }
    /// `n` cycles, each driving every synchronous input with the next bits of the LFSR.
    fn random(&mut self, n: usize) {
        for _ in 0..n {
            let set = self.syncs.clone().into_iter().map(|p| (p, self.random_bit())).collect();
            self.cycle(Act::None, Act::Set(set));
        }
    }
    /// The clock stays where it is for `periods` periods while the synchronous inputs toggle,
    /// one a slot in turn; they then settle to `end` for the last half period (the setup
    /// before a following edge).
    fn hold(&mut self, periods: usize, end: &[bool]) {
        let from = self.slot();
        let slots = 4 * periods;
        for i in 0..slots {
            if i + 2 < slots {
                if !self.syncs.is_empty() {
                    let k = i % self.syncs.len();
                    let (pin, v) = (self.syncs[k].clone(), !self.sync[k]);
                    self.drive(&pin, v);
                }
            } else if let Act::Set(changes) = self.to(end) {
                for (pin, v) in changes {
                    self.drive(&pin, v);
                }
            }
            self.s.kinds.push(SlotKind::Hold);
        }
        self.s.holds.push((from, self.slot()));
    }
    /// Holds `v` with the clock stopped at its active level, then at its inactive level, for
    /// `periods` each; then captures `next`. The inputs in place must capture `v`.
    fn hold_both_levels(&mut self, periods: usize, v: bool, next: bool) -> Result<()> {
        let (keep, then) = (self.settle(v)?, self.settle(next)?);
        self.act(Act::None);
        self.capture();
        self.act(Act::None);
        self.hold(periods, &keep);
        self.other_edge();
        self.act(Act::None);
        self.hold(periods, &then);
        self.act(Act::None);
        self.capture();
        self.act(Act::None);
        self.other_edge();
        Ok(())
    }
    /// The next bit of a fixed 16-bit Fibonacci LFSR (taps 16, 14, 13, 11).
    fn random_bit(&mut self) -> bool {
        let l = self.lfsr;
        let bit = (l ^ (l >> 2) ^ (l >> 3) ^ (l >> 5)) & 1;
        self.lfsr = (l >> 1) | (bit << 15);
        bit == 1
    }
    /// The release of the first asynchronous input (asserted from t = 0), if there is one.
    fn first_release(&self) -> Act {
        self.asyncs.first().map(|a| Act::Async(a.pin.clone(), false)).unwrap_or(Act::None)
    }

    /// Settings for successive captures that exercise every synchronous input, starting after
    /// the capture pending (the next active edge captures the inputs in place, with every
    /// asynchronous input released by then). For each input in pin order: in each setting of
    /// the others and the state where it decides next_state, a capture with it at the value
    /// that keeps the state, then at the value that changes it; in each setting where it does
    /// not decide, `flips` more captures with it flipped each time. A state the setting needs
    /// is reached by a capture first; a capture identical to the one before it (same inputs,
    /// same state) is left out.
    fn plan(&self, flips: usize) -> Result<Vec<Setting>> {
        let pending = self.table[index(&self.sync)];
        let q = match self.q {
            Some(q0) => pending[q0 as usize],
            None if pending[0] == pending[1] => pending[0],
            None => return Err(Error::Input("function: the state is unknown where the captures start".into())),
        };
        let mut p = Plan { b: self, q, setting: self.sync.clone(), before: self.q, rises: vec![] };
        let n = self.syncs.len();
        for k in 0..n {
            for (s, iq) in &self.decides[k] {
                p.reach(*iq)?;
                let stay = self.next(s, *iq) != *iq;
                let mut s = s.clone();
                s[k] = stay;
                p.push(s.clone());
                s[k] = !stay;
                p.push(s);
            }
            // Every other setting of the others and the state (the same order as
            // ff::Function::sensitizations): this input must not matter there.
            for bits in 0..1usize << n {
                let mut s = setting(bits, n);
                if s[k] {
                    continue;
                }
                for iq in [false, true] {
                    if self.decides[k].iter().any(|(d, q)| *d == s && *q == iq) {
                        continue;
                    }
                    p.reach(iq)?;
                    s[k] = p.setting[k];
                    p.push(s.clone());
                    for _ in 0..flips {
                        s[k] = !s[k];
                        p.push(s.clone());
                    }
                    s[k] = false;
                }
            }
        }
        Ok(p.rises)
    }

    /// The state once the capture pending is taken (see `plan`).
    fn pending_state(&self) -> Result<bool> {
        let pending = self.table[index(&self.sync)];
        match self.q {
            Some(q0) => Ok(pending[q0 as usize]),
            None if pending[0] == pending[1] => Ok(pending[0]),
            None => Err(Error::Input("function: the state is unknown where the captures start".into())),
        }
    }

    /// The Monte Carlo gate's captures, after the capture pending: for each synchronous input
    /// in pin order and each value it can capture from the opposite state, the first setting of
    /// the others where it decides (ff::Function::sensitizations' order): a capture with it at
    /// the value that keeps the state, then at the value that changes it, so that its flip
    /// alone moves the state. No flips where it does not decide: `plan` has those.
    fn plan_gate(&self) -> Result<Vec<Setting>> {
        let q = self.pending_state()?;
        let mut p = Plan { b: self, q, setting: self.sync.clone(), before: self.q, rises: vec![] };
        for k in 0..self.syncs.len() {
            for v in [true, false] {
                let Some((s, iq)) = self.decides[k].iter().find(|(_, iq)| *iq != v) else { continue };
                p.reach(*iq)?;
                let stay = self.next(s, *iq) != *iq;
                let mut s = s.clone();
                s[k] = stay;
                p.push(s.clone());
                s[k] = !stay;
                p.push(s);
            }
        }
        Ok(p.rises)
    }

    /// A hold of the Monte Carlo gate, the clock stopped where it is: each synchronous input
    /// flips once, one a slot (the disturbance a held latch must withstand: the open latch
    /// follows it, the closed one must not), then they go to `end` (if given); the window
    /// ends GATE_SETTLE_SLOTS after the slot of the last change.
    fn gate_hold(&mut self, end: Option<&[bool]>) {
        let from = self.slot();
        for k in 0..self.syncs.len() {
            let (pin, v) = (self.syncs[k].clone(), !self.sync[k]);
            self.drive(&pin, v);
            self.s.kinds.push(SlotKind::Hold);
        }
        let mut last = self.slot().saturating_sub(1).max(from);
        if let Some(Act::Set(changes)) = end.map(|e| self.to(e)) {
            last = self.slot();
            for (pin, v) in changes {
                self.drive(&pin, v);
            }
        }
        while self.slot() < last + GATE_SETTLE_SLOTS {
            self.s.kinds.push(SlotKind::Hold);
        }
        self.s.holds.push((from, self.slot()));
    }

    /// Cycles capturing the pending setting and then `rises` in turn (as `captures`, and the
    /// last one captured too), each capture through `gate_capture`; a state none of them keeps
    /// is then brought in and kept by captures of its own.
    fn gate_captures(&mut self, first: Act, rises: &[Setting]) -> Result<()> {
        let mut first = Some(first);
        let mut held = [false, false];
        for r in rises.iter().map(Some).chain([None]) {
            self.act(first.take().unwrap_or(Act::None));
            let next = r.cloned().unwrap_or_else(|| self.sync.clone());
            self.gate_capture(&mut held, &next);
        }
        for v in [true, false] {
            if !held[v as usize] {
                let keep = self.settle(v)?;
                let act = self.to(&keep);
                self.cycle(Act::None, act);
                self.cycle(Act::None, Act::None);
                self.act(Act::None);
                self.gate_capture(&mut held, &keep);
            }
        }
        Ok(())
    }

    /// An active edge; its active phase brings in `next` by the inactive edge. After the first
    /// capture that keeps a state (1 or 0), that state is held instead: a gate hold with the
    /// clock stopped at its active level, the other edge, and a gate hold at its inactive level
    /// that ends at `next`. A capture that keeps the state is compared before nothing but the
    /// hold, so a wrong output in a window is lost state, never a failed capture.
    fn gate_capture(&mut self, held: &mut [bool; 2], next: &[bool]) {
        let before = self.q;
        self.capture();
        match self.q.filter(|v| before == Some(*v) && !held[*v as usize]) {
            Some(v) => {
                held[v as usize] = true;
                // The capture settles for a slot before the window opens.
                self.act(Act::None);
                // The inputs stay flipped at the other edge (which captures nothing), so that
                // the open latch presents the opposite of the state to the closed one through
                // the inactive-level hold.
                self.gate_hold(None);
                self.other_edge();
                self.gate_hold(Some(next));
            }
            None => {
                let act = self.to(next);
                self.act(act);
                self.other_edge();
            }
        }
    }

    fn finish(mut self) -> Stimulus {
        // One quiet slot at the end so that the last event is sampled too.
        self.s.kinds.push(SlotKind::Idle);
        self.s
    }
}

/// The captures a plan has chosen so far, and the state they leave.
struct Plan<'b> {
    b: &'b Builder,
    q: bool,
    /// The setting of the latest capture, and the state before it (None: unknown).
    setting: Setting,
    before: Option<bool>,
    rises: Vec<Setting>,
}

impl Plan<'_> {
    fn push(&mut self, s: Setting) {
        if s == self.setting && self.before == Some(self.q) {
            return;
        }
        self.before = Some(self.q);
        self.q = self.b.next(&s, self.q);
        self.setting = s.clone();
        self.rises.push(s);
    }
    /// A capture into state `v` unless the state is `v` already.
    fn reach(&mut self, v: bool) -> Result<()> {
        if self.q != v {
            let n = self.b.syncs.len();
            let i = (0..self.b.table.len())
                .find(|&i| self.b.table[i][self.q as usize] == v)
                .ok_or_else(|| Error::Input(format!("function: no setting of {} captures {} from {}", self.b.syncs.join(", "), v as u8, self.q as u8)))?;
            self.push(setting(i, n));
        }
        Ok(())
    }
}

impl Stimulus {
    pub fn slots(&self) -> usize {
        self.kinds.len()
    }

    /// The function check of a cell (see the module doc).
    pub fn function_check(f: &Function) -> Result<Stimulus> {
        let mut b = Builder::new(f)?;
        b.cycle(b.first_release(), Act::None);
        b.random(RANDOM_CYCLES / 2);
        let rises = b.plan(IDLE_FLIPS)?;
        b.captures(Act::None, &rises);
        for a in b.asyncs.clone() {
            // The synchronous inputs would capture the opposite of what the input forces: an
            // edge while it is asserted must not capture, the first after it is released must.
            let opposite = b.settle(!a.forces())?;
            let act = b.to(&opposite);
            b.cycle(Act::None, act);
            let (on, off) = (|| Act::Async(a.pin.clone(), true), || Act::Async(a.pin.clone(), false));
            // Asserted and released in the active phase, an edge between.
            b.cycle(Act::None, on());
            b.cycle(Act::None, off());
            // Asserted and released in the inactive phase.
            b.cycle(Act::None, Act::None);
            b.cycle(on(), Act::None);
            b.cycle(off(), Act::None);
            // Asserted in the active phase, released in the inactive one.
            b.cycle(Act::None, on());
            b.cycle(off(), Act::None);
            // Asserted in the inactive phase, released in the active one.
            b.cycle(Act::None, Act::None);
            b.cycle(on(), Act::None);
            b.cycle(Act::None, off());
        }
        if let [a, c] = b.asyncs.clone().as_slice() {
            // Both asserted (clear_preset_var1), released first one then the other, in the
            // inactive phase and then in the other order in the active phase.
            let on = |x: &AsyncPin, v: bool| Act::Async(x.pin.clone(), v);
            b.cycle(Act::None, Act::None);
            b.cycle(on(a, true), Act::None);
            b.cycle(on(c, true), Act::None);
            b.cycle(on(a, false), Act::None);
            b.cycle(on(c, false), Act::None);
            b.cycle(Act::None, on(a, true));
            b.cycle(Act::None, on(c, true));
            b.cycle(Act::None, on(c, false));
            b.cycle(Act::None, on(a, false));
        }
        b.random(RANDOM_CYCLES / 2);
        // Long holds of a 1 and of a 0, each with the clock stopped at both levels.
        let one = b.settle(true)?;
        let act = b.to(&one);
        b.cycle(Act::None, act);
        b.hold_both_levels(HOLD_PERIODS, true, false)?;
        b.hold_both_levels(HOLD_PERIODS, false, true)?;
        Ok(b.finish())
    }

    /// The Monte Carlo run: the release, captures through every synchronous input (in the
    /// function check's order, fewer flips where it does not decide), and short holds of a 1
    /// and a 0 with the clock stopped at both levels.
    pub fn monte_carlo(f: &Function) -> Result<Stimulus> {
        let mut b = Builder::new(f)?;
        let rises = b.plan(MC_IDLE_FLIPS)?;
        b.captures(b.first_release(), &rises);
        let one = b.settle(true)?;
        let act = b.to(&one);
        b.cycle(Act::None, act);
        b.hold_both_levels(MC_HOLD_PERIODS, true, false)?;
        b.hold_both_levels(MC_HOLD_PERIODS, false, true)?;
        Ok(b.finish())
    }

    /// The Monte Carlo gate of CI: only the events its verdict needs. The release of the
    /// first asynchronous input; a capture of 1 and of 0 through each synchronous input (the
    /// input's flip alone moves the state: `plan_gate`); held state of 1 and of 0 with the
    /// clock stopped at each level, after the first capture that keeps each; each asynchronous input asserted once, from the opposite of the state it forces,
    /// in the active phase, and released in the inactive phase with the synchronous inputs
    /// capturing that opposite again, so that the next edge shows the release.
    ///
    /// How long a hold needs: the cells are static (each latch node is driven by one stage at
    /// a time, and a closed latch keeps its state by feedback), so a state a draw cannot keep
    /// is lost by the latch's own regeneration, driven by on-currents as a capture is, not by
    /// leakage drifting a floating node. It shows within a few clk-to-Q (0.3 V tt: about
    /// 0.5 us, its sigma over draws about 15%, so under 1 us for a draw of 200), well inside
    /// the half period (GATE_SETTLE_SLOTS) every window leaves after its last input change,
    /// which the hold window's extremes watch at every time point. A hold longer than that
    /// adds simulated time, not evidence: `monte_carlo` holds two periods a level for the
    /// report, and the function check eight.
    pub fn mc_gate(f: &Function) -> Result<Stimulus> {
        let mut b = Builder::new(f)?;
        let rises = b.plan_gate()?;
        b.gate_captures(b.first_release(), &rises)?;
        // An input whose opposite the inputs in place capture already goes first: it needs no
        // cycle to bring them in.
        let mut asyncs = b.asyncs.clone();
        asyncs.sort_by_key(|a| b.table[index(&b.sync)] != [!a.forces(); 2]);
        for a in asyncs {
            let opposite = b.settle(!a.forces())?;
            if b.table[index(&b.sync)] != [!a.forces(); 2] {
                let act = b.to(&opposite);
                b.cycle(Act::None, act);
            }
            // The edge before the assertion captures the opposite of what it forces.
            b.cycle(Act::None, Act::Async(a.pin.clone(), true));
            b.cycle(Act::Async(a.pin.clone(), false), Act::None);
        }
        Ok(b.finish())
    }

    /// Whether the stimulus holds every event the Monte Carlo gate's verdict needs, replayed
    /// on the function statement apart from the builder: for each synchronous input and each
    /// value it can capture from the opposite state, two consecutive captures differing in
    /// that input alone, the second moving the state to the value; a hold of 1 and of 0 with
    /// the clock stopped at each level, every synchronous input flipping in it and the window
    /// lasting GATE_SETTLE_SLOTS after its last change; each asynchronous input asserted alone
    /// from the opposite of the state it forces, released, and the next capture moving the
    /// state. The error names the first event missing.
    pub fn check_gate(&self, f: &Function) -> Result<()> {
        let (clock, rising) = f.clock()?;
        let syncs = f.sync_pins()?;
        let asyncs = f.async_pins()?;
        let missing = |what: String| Err(Error::Input(format!("Monte Carlo gate stimulus: {what}")));
        let mut lv: std::collections::BTreeMap<String, bool> = self.initial.iter().cloned().collect();
        let on = |lv: &std::collections::BTreeMap<String, bool>| asyncs.iter().filter(|a| lv[&a.pin] == a.asserted()).map(|a| a.forces()).collect::<Vec<_>>();
        let forced = |lv: &std::collections::BTreeMap<String, bool>| -> Result<Option<bool>> {
            Ok(match on(lv).as_slice() {
                [] => None,
                [v] => Some(*v),
                _ => f.both_asserted_state()?,
            })
        };
        let mut q = forced(&lv)?;
        // Captures: (slot, synchronous inputs, before, after, asynchronous events so far).
        type Capture = (usize, Vec<bool>, Option<bool>, Option<bool>, usize);
        // Asynchronous events: (slot, pin, asserted, state before, state after, others asserted).
        type AsyncEvent = (usize, String, bool, Option<bool>, Option<bool>, usize);
        let mut caps: Vec<Capture> = vec![];
        let mut async_events: Vec<AsyncEvent> = vec![];
        // The state and the clock's level at each slot.
        let mut trace = vec![];
        for slot in 0..self.slots() {
            for e in self.events.iter().filter(|e| e.slot == slot) {
                lv.insert(e.pin.clone(), e.high);
                if e.pin == clock && e.high == rising && forced(&lv)?.is_none() {
                    let inputs: std::collections::BTreeMap<String, bool> = syncs.iter().map(|p| (p.clone(), lv[p])).collect();
                    let (n0, n1) = (f.next(&inputs, false)?, f.next(&inputs, true)?);
                    let after = match q {
                        Some(v) => Some(if v { n1 } else { n0 }),
                        None => (n0 == n1).then_some(n0),
                    };
                    caps.push((slot, syncs.iter().map(|p| lv[p]).collect(), q, after, async_events.len()));
                    q = after;
                }
                if let Some(a) = asyncs.iter().find(|a| a.pin == e.pin) {
                    let before = q;
                    q = forced(&lv)?.or(q);
                    let others = on(&lv).len() - (e.high == a.asserted()) as usize;
                    async_events.push((slot, a.pin.clone(), e.high == a.asserted(), before, q, others));
                }
            }
            trace.push((q, lv[&clock] == rising));
        }
        for (k, pin) in syncs.iter().enumerate() {
            for v in [true, false] {
                if !f.sensitizations(pin)?.iter().any(|s| s.iq != v) {
                    continue;
                }
                let through = caps.windows(2).any(|w| {
                    let alone = (0..syncs.len()).all(|j| (w[0].1[j] != w[1].1[j]) == (j == k));
                    alone && w[0].4 == w[1].4 && w[1].2 == Some(!v) && w[1].3 == Some(v)
                });
                if !through {
                    return missing(format!("no capture of {} through {pin} (consecutive captures differing in {pin} alone, the second moving the state to {})", v as u8, v as u8));
                }
            }
        }
        for v in [true, false] {
            for active in [true, false] {
                let found = self.holds.iter().any(|&(from, to)| {
                    let window = &trace[from..to];
                    let last = self.events.iter().filter(|e| e.slot >= from && e.slot < to).map(|e| e.slot).max().unwrap_or(from);
                    let flipped = syncs.iter().all(|p| self.events.iter().any(|e| e.slot >= from && e.slot < to && e.pin == *p));
                    let quiet = !self.events.iter().any(|e| e.slot >= from && e.slot < to && (e.pin == clock || asyncs.iter().any(|a| a.pin == e.pin)));
                    // The capture before the window kept the state: a wrong output in it is lost state.
                    let kept = caps.iter().rfind(|c| c.0 < from).is_some_and(|c| c.2 == Some(v) && c.3 == Some(v));
                    window.iter().all(|&(s, level)| s == Some(v) && level == active) && flipped && quiet && kept && to - last >= GATE_SETTLE_SLOTS
                });
                if !found {
                    return missing(format!("no hold of {} with the clock stopped at its {} level after a capture that keeps it, every synchronous input flipping and {GATE_SETTLE_SLOTS} slots quiet at its end", v as u8, if active { "active" } else { "inactive" }));
                }
            }
        }
        for a in &asyncs {
            let checked = async_events.iter().enumerate().any(|(i, e)| {
                let asserted = e.1 == a.pin && e.2 && e.3 == Some(!a.forces()) && e.5 == 0;
                // Its release, then the first capture before any other asynchronous event moves the state.
                let released = async_events.get(i + 1).is_some_and(|r| r.1 == a.pin && !r.2 && r.5 == 0);
                let shown = caps.iter().find(|c| c.4 == i + 2).is_some_and(|c| c.2 != c.3);
                asserted && released && shown
            });
            if !checked {
                return missing(format!("{} is not asserted alone from state {} (what it forces seen), released, and then a capture moving the state", a.pin, !a.forces() as u8));
            }
        }
        Ok(())
    }

    /// Whether a slot holds a clock or asynchronous event (what an output is compared after).
    fn is_checkpoint(&self, slot: usize) -> bool {
        matches!(self.kinds.get(slot), Some(SlotKind::Capture | SlotKind::OtherEdge | SlotKind::Async))
    }

    /// The slots after which the outputs are compared: the last one before each clock or
    /// asynchronous event, and the last slot, from where the state is known. The outputs have
    /// until the next such event to settle; synchronous input changes between them are
    /// stimulus, not checkpoints.
    pub fn compared_slots(&self) -> Vec<usize> {
        (self.known_from..self.slots()).filter(|&s| s + 1 == self.slots() || self.is_checkpoint(s + 1)).collect()
    }

    /// The latest slot at or before `slot` with a clock or asynchronous event (0 when none):
    /// what a wrong output at `slot` is blamed on.
    pub fn cause(&self, slot: usize) -> usize {
        (0..=slot).rev().find(|&s| self.is_checkpoint(s)).unwrap_or(0)
    }

    /// Start of slot `slot` in ns for a clock period `period_ns` (slot 0 starts at 0).
    pub fn t_ns(slot: usize, period_ns: f64) -> f64 {
        slot as f64 * period_ns / 4.0
    }

    /// Where the outputs are sampled for slot `slot`: just before the next slot starts.
    pub fn sample_ns(slot: usize, period_ns: f64) -> f64 {
        Self::t_ns(slot + 1, period_ns) - period_ns * SAMPLE_BEFORE_OF_PERIOD
    }

    /// The bench's net of a cell pin: the stimulus' pins and the supplies by their lower-case
    /// names, and a net of its own for any other pin.
    pub fn net(&self, pin: &str) -> String {
        let known = self.initial.iter().any(|(p, _)| p == pin) || self.outputs.iter().any(|p| p == pin) || SUPPLIES.contains(&pin);
        if known { pin.to_lowercase() } else { format!("nc_{}", pin.to_lowercase()) }
    }

    /// The inputs, the clock first and then the others in pin order.
    fn inputs_clock_first(&self) -> Vec<&(String, bool)> {
        let (clock, rest): (Vec<_>, Vec<_>) = self.initial.iter().partition(|(p, _)| *p == self.clock);
        clock.into_iter().chain(rest).collect()
    }

    /// A PWL source for an input: from its level at t = 0, each event ramps over EDGE_OF_PERIOD
    /// of the period.
    fn pwl(&self, pin: &str, initial: bool, period_ns: f64, vdd: f64) -> String {
        let edge = period_ns * EDGE_OF_PERIOD;
        let volts = |high: bool| if high { vdd } else { 0.0 };
        let mut level = volts(initial);
        let net = self.net(pin);
        let mut s = format!("V{net} {net} 0 PWL(0 {level}");
        for e in self.events.iter().filter(|e| e.pin == pin) {
            let t = Self::t_ns(e.slot, period_ns);
            let to = volts(e.high);
            let _ = write!(s, "\n+ {:.6}n {level} {:.6}n {to}", t, t + edge);
            level = to;
        }
        s.push_str(")\n");
        s
    }
}

/// An error in deriving a stimulus, with the cell's name in front.
pub(crate) fn naming(cell: &str) -> impl Fn(Error) -> Error + '_ {
    move |e| match e {
        Error::Input(s) => Error::Input(format!("{cell}: {s}")),
        e => e,
    }
}

/// The pins every bench needs on the cell: the function's inputs and outputs, and the supplies.
pub fn bench_pins(f: &Function) -> Vec<String> {
    f.inputs.iter().cloned().chain(f.outputs.iter().map(|(p, _)| p.clone())).chain(SUPPLIES.iter().map(|s| s.to_string())).collect()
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
    // A profile whose home corners hold no such corner (nominal: its ss corner is hot) gets the
    // spec's definition itself, named as the spec names corners (ss_1p08V_m40C).
    let (slow_name, slow_vdd, slow_temp_c) = match found(&slow_models, Some(slow_temp)) {
        Ok(c) => c,
        Err(_) => {
            let temp_c: f64 = slow_temp
                .strip_suffix('C')
                .map(|t| t.replacen('m', "-", 1))
                .and_then(|t| t.parse().ok())
                .ok_or_else(|| Error::Input(format!("spec [functional] slow_corner '{}': the temperature '{slow_temp}' is not as m40C or 25C", spec.functional.slow_corner)))?;
            let vdd = (0.9 * p.vdd * 1e6).round() / 1e6;
            let volts = format!("{vdd:.2}").replace('.', "p");
            (format!("{}_{volts}V_{slow_temp}", slow_models.trim_start_matches("mos_")), vdd, temp_c)
        }
    };
    // The spec defines the slow corner as VDD x 0.9: its home corner must say the same.
    if (slow_vdd - 0.9 * p.vdd).abs() > 1e-9 || (typ_vdd - p.vdd).abs() > 1e-9 {
        return Err(Error::Input(format!("profile {profile}: corners {typ_name}/{slow_name} do not sit at VDD / VDD x 0.9")));
    }
    Ok(vec![
        BenchCorner { name: typ_name, models: typ_models, vdd: typ_vdd, temp_c: typ_temp, period_us: period(&spec.functional.period_typ_us, "period_typ_us")? },
        BenchCorner { name: slow_name, models: slow_models, vdd: slow_vdd, temp_c: slow_temp_c, period_us: period(&spec.functional.period_slow_us, "period_slow_us")? },
    ])
}

/// The ngspice deck of a bench: the extracted cell with its pins connected by name, a PWL
/// source on every input, a load on the first output, one .meas a compared slot and output
/// (sampled), the extremes of each output in each hold window, and clk-to-Q of the first
/// capture that raises the first output and the first that lowers it. `seed` fixes the
/// mismatch draws.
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
    for (pin, initial) in stim.inputs_clock_first() {
        d.push_str(&stim.pwl(pin, *initial, period_ns, vdd));
    }
    d.push_str(&cell.instance("dut", |p| stim.net(p)));
    let measured = stim.net(&stim.outputs[0]);
    let _ = writeln!(d, "Cload {measured} 0 {LOAD_FF}f");
    let _ = writeln!(d, ".tran {:.6}n {:.6}n 0 {:.6}n", period_ns * MAX_STEP_OF_PERIOD, stop, period_ns * MAX_STEP_OF_PERIOD);
    let nets: Vec<String> = stim.outputs.iter().map(|o| stim.net(o)).collect();
    for s in stim.compared_slots() {
        for net in &nets {
            let _ = writeln!(d, ".meas tran {net}_{s} find v({net}) at={:.6}n", Stimulus::sample_ns(s, period_ns));
        }
    }
    for (i, &(from, to)) in stim.holds.iter().enumerate() {
        let (a, b) = (Stimulus::t_ns(from, period_ns), Stimulus::sample_ns(to - 1, period_ns));
        for net in &nets {
            let _ = writeln!(d, ".meas tran {net}_hold_min_{i} min v({net}) from={a:.6}n to={b:.6}n");
            let _ = writeln!(d, ".meas tran {net}_hold_max_{i} max v({net}) from={a:.6}n to={b:.6}n");
        }
    }
    let half = vdd / 2.0;
    let (clock, edge) = (stim.net(&stim.clock), if stim.clock_rising { "rise" } else { "fall" });
    for (name, slot, dir) in [("tcq_rise", stim.first_rise_capture, "rise"), ("tcq_fall", stim.first_fall_capture, "fall")] {
        if let Some(slot) = slot {
            let td = Stimulus::t_ns(slot, period_ns);
            let _ = writeln!(d, ".meas tran {name} trig v({clock}) val={half} td={td:.6}n {edge}=1 targ v({measured}) val={half} td={td:.6}n {dir}=1");
        }
    }
    d.push_str(".end\n");
    d
}

/// How a wrong output is counted.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Failure {
    /// An output wrong after a clock edge.
    FailedCapture,
    /// An output wrong after an asynchronous input (reset or set) was asserted or released.
    FailedReset,
    /// An output changed (or is wrong) where it had to keep its value.
    LostState,
}

/// One slot (or hold window) where ngspice's output differs from the Verilog model's.
#[derive(Clone, Debug)]
pub struct Mismatch {
    pub slot: usize,
    pub output: String,
    pub failure: Failure,
    /// What the model says (None: x).
    pub expected: Option<bool>,
    /// The sampled voltage (for a hold window: the extreme on the wrong side).
    pub volts: f64,
    pub what: String,
}

/// The comparison of one ngspice run with the reference.
#[derive(Clone, Debug)]
pub struct Evaluation {
    pub mismatches: Vec<Mismatch>,
    /// ns; None when the stimulus has no such capture or the output did not cross.
    pub tcq_rise_ns: Option<f64>,
    pub tcq_fall_ns: Option<f64>,
    /// Compared (slot, output) pairs, and (hold window, output) pairs.
    pub samples: usize,
    pub hold_windows: usize,
}

impl Evaluation {
    /// The first wrong output decides how a run counts (later ones follow from it).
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

/// Compares a finished run with the reference: one trace an output (in the stimulus' order),
/// one value a slot.
pub fn evaluate(stim: &Stimulus, reference: &[Vec<Option<bool>>], out: &spice::RunOutput, vdd: f64) -> Result<Evaluation> {
    if reference.len() != stim.outputs.len() || reference.iter().any(|r| r.len() != stim.slots()) {
        return Err(Error::Tool(format!("reference has {} traces of {:?} samples, the stimulus {} outputs and {} slots", reference.len(), reference.iter().map(|r| r.len()).collect::<Vec<_>>(), stim.outputs.len(), stim.slots())));
    }
    let mut mismatches = vec![];
    let compared = stim.compared_slots();
    for (o, trace) in stim.outputs.iter().zip(reference) {
        let net = stim.net(o);
        for &s in &compared {
            let v = out.get(&format!("{net}_{s}"))?;
            let expected = trace[s];
            if expected.is_none() || level(v, vdd) != expected {
                let cause = stim.cause(s);
                let failure = match stim.kinds[cause] {
                    SlotKind::Capture => Failure::FailedCapture,
                    SlotKind::Async => Failure::FailedReset,
                    _ => Failure::LostState,
                };
                let what = format!("slot {s} (after {:?} at slot {cause}): {o} = {v:.4} V, model {}", stim.kinds[cause], show(expected));
                mismatches.push(Mismatch { slot: s, output: o.clone(), failure, expected, volts: v, what });
            }
        }
        for (i, &(from, _)) in stim.holds.iter().enumerate() {
            let (lo, hi) = (out.get(&format!("{net}_hold_min_{i}"))?, out.get(&format!("{net}_hold_max_{i}"))?);
            let expected = trace[from];
            let wrong = match expected {
                Some(true) => (lo < HIGH * vdd).then_some(lo),
                Some(false) => (hi > LOW * vdd).then_some(hi),
                None => Some(lo),
            };
            if let Some(v) = wrong {
                let what = format!("hold window {i} from slot {from}: {o} reached {v:.4} V, model {}", show(expected));
                mismatches.push(Mismatch { slot: from, output: o.clone(), failure: Failure::LostState, expected, volts: v, what });
            }
        }
    }
    // A delay only where the capture itself came right: no mismatch is blamed on it.
    let ns = |slot: Option<usize>, name: &str| {
        slot.filter(|&c| !mismatches.iter().any(|m| stim.cause(m.slot) == c)).and_then(|_| out.measures.get(name)).map(|v| v * 1e9)
    };
    Ok(Evaluation {
        tcq_rise_ns: ns(stim.first_rise_capture, "tcq_rise"),
        tcq_fall_ns: ns(stim.first_fall_capture, "tcq_fall"),
        mismatches,
        samples: compared.len() * stim.outputs.len(),
        hold_windows: stim.holds.len() * stim.outputs.len(),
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
/// connected by name, as the function statement names the pins.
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

    /// A model written from a function statement alone (ff::Function::verilog_body, no
    /// specify block) into `dir`/<module>.v. For a cell whose Verilog view is not committed
    /// yet, and for planted faults; a caller asks for it by name, cell_view never falls back
    /// to it.
    pub fn from_function(f: &Function, module: &str, dir: &Path) -> Result<VerilogModel> {
        std::fs::create_dir_all(dir)?;
        let path = dir.join(format!("{module}.v"));
        std::fs::write(&path, crate::views::verilog::untimed(f, module)?)?;
        Ok(VerilogModel { files: vec![path], module: module.to_string() })
    }

    /// Runs the stimulus through the model in Icarus (iverilog -g2012, zero delay: the specify
    /// block is not compiled) and returns each output's value at each slot's sample time.
    pub fn reference(&self, stim: &Stimulus, period_ns: f64, dir: &Path) -> Result<Vec<Vec<Option<bool>>>> {
        self.reference_with(stim, period_ns, dir, false)
    }

    /// As `reference`; with `specify`, Icarus applies the specify block's delays (-gspecify).
    pub fn reference_with(&self, stim: &Stimulus, period_ns: f64, dir: &Path, specify: bool) -> Result<Vec<Vec<Option<bool>>>> {
        std::fs::create_dir_all(dir)?;
        let tb = dir.join("skaff_function_tb.v");
        std::fs::write(&tb, testbench(&self.module, stim, period_ns))?;
        let sim = dir.join("skaff_function_tb.vvp");
        let what = format!("Icarus run of {} ({})", self.module, tb.display());
        let out = Command::new("iverilog")
            .args(if specify { &["-g2012", "-gspecify", "-o"][..] } else { &["-g2012", "-o"][..] })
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
        let mut traces = vec![vec![None; stim.slots()]; stim.outputs.len()];
        let mut seen = 0;
        for line in text.lines() {
            let w: Vec<&str> = line.split_whitespace().collect();
            if w.len() == 2 + stim.outputs.len() && w[0] == "SAMPLE" {
                let s: usize = w[1].parse().map_err(|_| Error::Tool(format!("{what}: bad line '{line}'")))?;
                if s < stim.slots() {
                    for (trace, v) in traces.iter_mut().zip(&w[2..]) {
                        trace[s] = match *v {
                            "1" => Some(true),
                            "0" => Some(false),
                            _ => None,
                        };
                    }
                    seen += 1;
                }
            }
        }
        if seen != stim.slots() {
            return Err(Error::Tool(format!("{what}: {seen} samples printed, {} expected", stim.slots())));
        }
        Ok(traces)
    }
}

/// The Icarus testbench: inputs change at their slots, the outputs are printed at each slot's
/// sample time.
fn testbench(module: &str, stim: &Stimulus, period_ns: f64) -> String {
    // (time, order, statement); order puts a change before a sample at the same time.
    let mut steps: Vec<(f64, u8, String)> = stim.events.iter().map(|e| (Stimulus::t_ns(e.slot, period_ns), 0, format!("{} = 1'b{};", e.pin, e.high as u8))).collect();
    let formats = vec!["%b"; stim.outputs.len()].join(" ");
    for s in 0..stim.slots() {
        steps.push((Stimulus::sample_ns(s, period_ns), 1, format!("$display(\"SAMPLE {s} {formats}\", {});", stim.outputs.join(", "))));
    }
    steps.sort_by(|a, b| a.0.total_cmp(&b.0).then(a.1.cmp(&b.1)));
    let inputs: Vec<&str> = stim.initial.iter().map(|(p, _)| p.as_str()).collect();
    let ports: Vec<String> = stim.outputs.iter().map(|p| p.as_str()).chain(inputs.iter().copied()).map(|p| format!(".{p}({p})")).collect();
    let mut v = String::from("`timescale 1ns/1ps\nmodule skaff_function_tb;\n");
    let _ = writeln!(v, "  reg {};\n  wire {};", inputs.join(", "), stim.outputs.join(", "));
    let _ = writeln!(v, "  {module} dut ({});", ports.join(", "));
    // The inputs go from x to their first levels at time 0, so that an asserted asynchronous
    // input reaches edge-triggered models.
    let first: Vec<String> = stim.initial.iter().map(|(p, l)| format!("{p} = 1'b{};", *l as u8)).collect();
    let _ = writeln!(v, "  initial begin\n    {}", first.join(" "));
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

/// Runs the function check of an extracted cell at one corner in `dir`: the stimulus derived
/// from `function`, compared with `model` run in Icarus. The check passes when the report has
/// no mismatch.
pub fn check(kit: &Kit, cell: &Extracted, function: &Function, model: &VerilogModel, corner: &BenchCorner, dir: &Path) -> Result<FunctionReport> {
    cell.require_pins(&bench_pins(function))?;
    let stim = Stimulus::function_check(function).map_err(naming(&cell.cell))?;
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
    use std::collections::{BTreeMap, BTreeSet};

    fn dfr() -> Function {
        crate::cells::function("dfr_1").unwrap()
    }
    fn dfre() -> Function {
        crate::cells::function("dfre_1").unwrap()
    }
    /// A made-up flop with clear and preset (clear wins), and one with no asynchronous input.
    fn dfrs() -> Function {
        Function::ff("D", "CLK").clear("!RESET_B").preset("!SET_B").clear_preset_vars('L', 'H').inputs(&["D", "CLK", "SET_B", "RESET_B"]).output("Q", "IQ").output("QN", "IQN")
    }
    fn dfe_no_reset() -> Function {
        Function::ff("(DE&D)|(!DE&IQ)", "CLK").inputs(&["D", "DE", "CLK"]).output("Q", "IQ")
    }

    /// One capture seen by the replay: the synchronous inputs, the state before and after.
    #[derive(Debug, Clone, PartialEq)]
    struct Seen {
        slot: usize,
        inputs: BTreeMap<String, bool>,
        before: Option<bool>,
        after: Option<bool>,
    }

    /// What a replay saw.
    struct Replay {
        /// The state at each slot.
        trace: Vec<Option<bool>>,
        caps: Vec<Seen>,
        /// Each asynchronous event: (pin, asserted, clock at its active level).
        asyncs: BTreeSet<(String, bool, bool)>,
        /// Asynchronous inputs released while another was asserted.
        released_under_other: BTreeSet<String>,
    }

    /// The stimulus replayed on the function statement (ff semantics, written here apart from
    /// the builder).
    fn replay(f: &Function, s: &Stimulus) -> Replay {
        let (clock, rising) = f.clock().unwrap();
        let syncs = f.sync_pins().unwrap();
        let asyncs = f.async_pins().unwrap();
        let mut lv: BTreeMap<String, bool> = s.initial.iter().cloned().collect();
        let on = |lv: &BTreeMap<String, bool>| asyncs.iter().filter(|a| lv[&a.pin] == a.asserted()).collect::<Vec<_>>();
        let forced = |lv: &BTreeMap<String, bool>| match on(lv).as_slice() {
            [] => None,
            [a] => Some(a.forces()),
            _ => f.both_asserted_state().unwrap(),
        };
        let mut q = forced(&lv);
        let (mut trace, mut caps, mut asyncs_seen, mut under_other) = (vec![], vec![], BTreeSet::new(), BTreeSet::new());
        for slot in 0..s.slots() {
            for e in s.events.iter().filter(|e| e.slot == slot) {
                lv.insert(e.pin.clone(), e.high);
                if e.pin == clock && e.high == rising && forced(&lv).is_none() {
                    let inputs: BTreeMap<String, bool> = syncs.iter().map(|p| (p.clone(), lv[p])).collect();
                    let after = match q {
                        Some(v) => Some(f.next(&inputs, v).unwrap()),
                        None => Some(f.next(&inputs, false).unwrap()).filter(|&a| a == f.next(&inputs, true).unwrap()),
                    };
                    caps.push(Seen { slot, inputs, before: q, after });
                    q = after;
                }
                if let Some(a) = asyncs.iter().find(|a| a.pin == e.pin) {
                    asyncs_seen.insert((a.pin.clone(), e.high == a.asserted(), lv[&clock] == rising));
                    if e.high != a.asserted() && !on(&lv).is_empty() {
                        under_other.insert(a.pin.clone());
                    }
                    q = forced(&lv).or(q);
                }
            }
            trace.push(q);
        }
        Replay { trace, caps, asyncs: asyncs_seen, released_under_other: under_other }
    }

    /// Every stimulus of every statement: each synchronous input captured at 0 and 1 in every
    /// setting of the others and the state, flipped across consecutive edges wherever it does
    /// not decide next_state; each asynchronous input asserted and released in both clock
    /// phases; holds of both states at both clock levels; the clk-to-Q points found.
    #[test]
    fn function_stimulus_covers_every_input_in_every_state() {
        for f in [dfr(), dfre(), dfrs(), dfe_no_reset()] {
            let s = Stimulus::function_check(&f).unwrap();
            let Replay { trace, caps, asyncs: asyncs_seen, released_under_other } = replay(&f, &s);
            let syncs = f.sync_pins().unwrap();
            let n = syncs.len();
            let seen: BTreeSet<(Vec<bool>, bool)> = caps.iter().filter_map(|c| Some((syncs.iter().map(|p| c.inputs[p]).collect(), c.before?))).collect();
            assert_eq!(seen.len(), 1 << (n + 1), "{}: every setting of {syncs:?} captured in both states: {seen:?}", f.next_state);
            for (k, pin) in syncs.iter().enumerate() {
                let decides: Vec<_> = f.sensitizations(pin).unwrap();
                for bits in 0..1usize << n {
                    for iq in [false, true] {
                        let others: BTreeMap<String, bool> = syncs.iter().enumerate().filter(|(j, _)| *j != k).map(|(j, p)| (p.clone(), bits >> (n - 1 - j) & 1 == 1)).collect();
                        if decides.iter().any(|d| d.others == others && d.iq == iq) {
                            continue;
                        }
                        let same = |c: &Seen| c.before == Some(iq) && others.iter().all(|(p, v)| c.inputs[p] == *v);
                        let flipped = caps.windows(2).any(|w| same(&w[0]) && same(&w[1]) && w[0].inputs[pin] != w[1].inputs[pin]);
                        assert!(flipped, "{}: {pin} never flips across edges with {others:?}, state {}", f.next_state, iq as u8);
                    }
                }
            }
            for a in f.async_pins().unwrap() {
                for assert in [false, true] {
                    for clk_active in [false, true] {
                        assert!(asyncs_seen.contains(&(a.pin.clone(), assert, clk_active)), "{}: {} asserted {assert} with the clock active {clk_active}", f.next_state, a.pin);
                    }
                }
            }
            if f.both_asserted_state().unwrap().is_some() {
                // Both asserted, and released in either order.
                assert_eq!(released_under_other.len(), 2, "{released_under_other:?}");
            }
            let (clock, rising) = f.clock().unwrap();
            let holds: BTreeSet<(bool, Option<bool>)> = s
                .holds
                .iter()
                .map(|&(from, _)| (s.events.iter().rfind(|e| e.pin == clock && e.slot < from).is_some_and(|e| e.high == rising), trace[from]))
                .collect();
            assert_eq!(holds.len(), 4, "holds of 0 and 1 with the clock stopped at both levels: {holds:?}");
            assert!(s.first_rise_capture.is_some() && s.first_fall_capture.is_some());
            // No input changes in the slot of a clock edge; an asynchronous event sits half a
            // period (two slots) from the clock edges before and after it.
            let asyncs: Vec<String> = f.async_pins().unwrap().into_iter().map(|a| a.pin).collect();
            for e in s.events.iter().filter(|e| e.pin != clock) {
                assert!(!s.events.iter().any(|c| c.pin == clock && c.slot == e.slot));
                if asyncs.contains(&e.pin) {
                    assert!(!s.events.iter().any(|c| c.pin == clock && c.slot.abs_diff(e.slot) < 2), "{} at slot {}", e.pin, e.slot);
                }
            }
            // Every compared slot gives the outputs at least half a period after their cause,
            // and the state is known there.
            for c in s.compared_slots() {
                assert!(c + 1 - s.cause(c) >= 2, "slot {c}");
                assert!(trace[c].is_some(), "{}: slot {c} compared before the state is known", f.next_state);
            }
        }
    }

    /// dfr_1's Monte Carlo run is the one its committed figures were measured on: the same
    /// captures in the same order (D, state before -> after), and the same four holds.
    #[test]
    fn dfr_1_monte_carlo_keeps_its_captures() {
        let f = dfr();
        let s = Stimulus::monte_carlo(&f).unwrap();
        let caps = replay(&f, &s).caps;
        let got: Vec<(bool, bool, bool)> = caps.iter().map(|c| (c.inputs["D"], c.before.unwrap(), c.after.unwrap())).collect();
        let (o, i) = (false, true);
        assert_eq!(got, vec![(o, o, o), (i, o, i), (i, i, i), (o, i, o), (i, o, i), (o, i, o), (o, o, o), (i, o, i)]);
        assert_eq!(s.holds.len(), 4);
        assert_eq!((s.first_rise_capture, s.first_fall_capture, s.slots()), (Some(8), Some(16), 70));
    }

    /// dfre_1's Monte Carlo run captures through D (DE = 1) and through DE, and holds with
    /// DE = 0 while D flips across edges.
    #[test]
    fn dfre_1_monte_carlo_captures_through_each_input_and_holds() {
        let f = dfre();
        let s = Stimulus::monte_carlo(&f).unwrap();
        let caps = replay(&f, &s).caps;
        let changed_by = |pin: &str, other: &str, other_v: bool| {
            caps.windows(2).any(|w| w[1].before != w[1].after && w[0].inputs[pin] != w[1].inputs[pin] && w[0].inputs[other] == other_v && w[1].inputs[other] == other_v)
        };
        assert!(changed_by("D", "DE", true), "a capture through D with DE = 1");
        assert!(caps.windows(2).any(|w| w[1].before != w[1].after && w[0].inputs["DE"] != w[1].inputs["DE"] && w[0].inputs["D"] == w[1].inputs["D"]), "a capture through DE");
        assert!(caps.windows(2).any(|w| w[1].before == w[1].after && !w[1].inputs["DE"] && w[0].inputs["D"] != w[1].inputs["D"] && w[1].inputs["D"] != w[1].before.unwrap()), "DE = 0 holds against D");
        assert!(s.first_rise_capture.is_some() && s.first_fall_capture.is_some());
        assert_eq!(s.holds.len(), 4);
    }

    /// Nets come from the pin names; the bench knows no pin by name.
    #[test]
    fn nets_are_the_pin_names() {
        let s = Stimulus::monte_carlo(&dfre()).unwrap();
        assert_eq!(["D", "DE", "CLK", "RESET_B", "Q", "VDD", "X"].map(|p| s.net(p)), ["d", "de", "clk", "reset_b", "q", "vdd", "nc_x"]);
        assert_eq!(bench_pins(&dfre()), ["D", "DE", "CLK", "RESET_B", "Q", "VDD", "VSS"]);
    }

    /// A statement whose state cannot be captured is an error naming it, not a panic.
    #[test]
    fn a_state_no_input_reaches_is_an_error() {
        // Q can never rise: next_state IQ & D.
        let f = Function::ff("IQ&D", "CLK").clear("!RESET_B").inputs(&["D", "CLK", "RESET_B"]).output("Q", "IQ");
        let e = Stimulus::function_check(&f).unwrap_err().to_string();
        assert!(e.contains("captures 1"), "{e}");
    }

    /// Icarus runs a model written from each statement (VerilogModel::from_function) through
    /// its function check, and every output agrees with the replay wherever the state is
    /// known: the testbench connects and drives every pin the statement names, both outputs
    /// of a QN cell, and clear and preset together.
    #[test]
    fn icarus_runs_each_statement_as_the_replay() {
        for (name, f) in [("dfr", dfr()), ("dfre", dfre()), ("dfrs", dfrs()), ("dfe", dfe_no_reset())] {
            let dir = crate::spec::repo_root().join("build/unit/function").join(name);
            let model = VerilogModel::from_function(&f, &format!("m_{name}"), &dir).unwrap();
            for s in [Stimulus::function_check(&f).unwrap(), Stimulus::monte_carlo(&f).unwrap(), Stimulus::mc_gate(&f).unwrap()] {
                let traces = model.reference(&s, 10.0, &dir).unwrap();
                let trace = replay(&f, &s).trace;
                assert!(s.first_rise_capture.is_some() && s.first_fall_capture.is_some(), "{name}");
                for (o, got) in s.outputs.iter().zip(&traces) {
                    let follows = f.output_follows_state(o).unwrap();
                    for slot in s.known_from..s.slots() {
                        assert_eq!(got[slot], trace[slot].map(|q| q == follows), "{name}: {o} at slot {slot}");
                    }
                }
            }
        }
    }

    /// The Monte Carlo gate's stimulus of every cell (and of the made-up statements) holds
    /// every event of its verdict, in fewer slots than the report's Monte Carlo run.
    #[test]
    fn mc_gate_holds_every_event_of_the_verdict() {
        let cells: Vec<(String, Function)> = crate::cells::CELLS.iter().map(|c| (c.to_string(), crate::cells::function(c).unwrap())).chain([("dfrs".to_string(), dfrs()), ("dfe".to_string(), dfe_no_reset())]).collect();
        for (name, f) in cells {
            let (gate, report) = (Stimulus::mc_gate(&f).unwrap(), Stimulus::monte_carlo(&f).unwrap());
            gate.check_gate(&f).unwrap_or_else(|e| panic!("{name}: {e}"));
            let caps = replay(&f, &gate).caps.len();
            println!("{name}: gate {} slots ({} captures, {} holds), report run {} slots", gate.slots(), caps, gate.holds.len(), report.slots());
            assert!(gate.slots() < report.slots(), "{name}");
        }
        // dfr_1's: the release, 0 kept and held at both clock levels, D captured 1 (kept and
        // held) and 0, RESET_B asserted from Q = 1 and released with D = 1 in place.
        assert_eq!(Stimulus::mc_gate(&dfr()).unwrap().slots(), 46);
    }

    /// Every capture of `v` through `pin` taken out of a copy: each flip of `pin` that moved
    /// the state to `v` between captures differing in it alone is removed until none is left.
    fn without_captures(f: &Function, s: &Stimulus, pin: &str, v: bool) -> Stimulus {
        let mut s = s.clone();
        let syncs = f.sync_pins().unwrap();
        loop {
            let caps = replay(f, &s).caps;
            let pair = caps.windows(2).find(|w| {
                let alone = syncs.iter().all(|p| (w[0].inputs[p] != w[1].inputs[p]) == (p == pin));
                alone && w[1].before == Some(!v) && w[1].after == Some(v)
            });
            let Some(w) = pair else { return s };
            let k = s.events.iter().rposition(|e| e.pin == pin && e.slot > w[0].slot && e.slot < w[1].slot).unwrap();
            s.events.remove(k);
        }
    }

    /// Planted gate stimuli: a copy missing a capture of 0 or of 1 through an input, an
    /// asynchronous input's assertion, a hold window, or the settling at a hold's end, is
    /// rejected by check_gate naming what is missing.
    #[test]
    fn a_gate_stimulus_missing_an_event_is_rejected() {
        for c in crate::cells::CELLS {
            let f = crate::cells::function(c).unwrap();
            let gate = Stimulus::mc_gate(&f).unwrap();
            for pin in f.sync_pins().unwrap() {
                for v in [false, true] {
                    // Deliberate test bug: every capture of v through pin removed from a copy.
                    let planted = without_captures(&f, &gate, &pin, v);
                    let e = planted.check_gate(&f).unwrap_err().to_string();
                    assert!(e.contains(&format!("no capture of {} through {pin} ", v as u8)), "{c}: {e}");
                }
            }
            for a in f.async_pins().unwrap() {
                // Deliberate test bug: the asynchronous input's assertions removed from a copy.
                let mut planted = gate.clone();
                planted.events.retain(|e| !(e.pin == a.pin && e.high == a.asserted()));
                let e = planted.check_gate(&f).unwrap_err().to_string();
                assert!(e.contains(&format!("{} is not asserted alone", a.pin)), "{c}: {e}");
            }
            for k in 0..gate.holds.len() {
                // Deliberate test bug: one hold window left unwatched, then one cut short.
                let mut planted = gate.clone();
                planted.holds.remove(k);
                let e = planted.check_gate(&f).unwrap_err().to_string();
                assert!(e.contains("no hold of"), "{c}: {e}");
                let mut planted = gate.clone();
                planted.holds[k].1 -= 1;
                let e = planted.check_gate(&f).unwrap_err().to_string();
                assert!(e.contains("no hold of"), "{c}: {e}");
            }
        }
    }

    #[test]
    fn the_slow_corner_is_a_home_corner_or_the_specs_definition() {
        let mut spec = Spec::load().unwrap();
        let names = |p: &str, spec: &Spec| functional_corners(spec, p).unwrap().into_iter().map(|c| (c.name, c.models, c.vdd, c.temp_c, c.period_us)).collect::<Vec<_>>();
        assert_eq!(names("sensor-0v3", &spec), vec![("tt_0p30V_25C".to_string(), "mos_tt".to_string(), 0.3, 25.0, 10.0), ("ss_0p27V_m40C".to_string(), "mos_ss".to_string(), 0.27, -40.0, 2000.0)]);
        // nominal's ss home corner is at 125 C: the spec's definition, 1.08 V and -40 C.
        assert_eq!(names("nominal", &spec), vec![("tt_1p20V_25C".to_string(), "mos_tt".to_string(), 1.2, 25.0, 0.02), ("ss_1p08V_m40C".to_string(), "mos_ss".to_string(), 1.08, -40.0, 0.05)]);
        spec.functional.slow_corner = "ss_cold".into();
        let e = functional_corners(&spec, "nominal").unwrap_err().to_string();
        assert!(e.contains("ss_cold") && e.contains("cold"), "{e}");
    }
}
