//! Constraint and pulse-width searches: each a grid search (grid.rs) on an offset or a width,
//! on the grid of `bisection_steps` bisection steps, the bench of every step built from the
//! function statement (ff::Function::constraint_setting and capture_setting), never from pin
//! names. Every step starts from the settled state it needs (a DC operating point of that
//! state, walk::Walk::solutions) and simulates only the window around the tested edge.
//!
//! The searches of a table row run in one job, in the order of the constrained pin's slew,
//! each starting near its neighbour's result (extrapolated along the row); a regeneration
//! starts each at the committed value instead (`Hints`).

use super::bench::Bench;
use super::grid::{self, Grid, Outcome, Start};
use super::walk::State;
use super::{Ctx, CAPTURE_SETTLE_DELAYS, KEEP_SETTLE_DELAYS, LEAD, PULSE_SETTLE_DELAYS, SEARCH_STEPS_PER_DELAY, SEARCH_STEP_GRID_STEPS};
use crate::error::{Error, Result};
use crate::spice::Session;
use std::collections::BTreeMap;

/// What one search finds.
#[derive(Debug, Clone, PartialEq)]
pub enum Check {
    /// Setup of synchronous input `pin` changing to `to` before the clock's active edge.
    Setup { pin: String, to: bool },
    /// Hold of `pin` changing to `to` after the edge.
    Hold { pin: String, to: bool },
    /// Recovery of the asynchronous input `Roles::asyncs[a]`: released before the edge.
    Recovery { a: usize },
    /// Removal: released after the edge, which must then not be taken.
    Removal { a: usize },
    /// The clock high (or low) for a pulse, capturing `value` at its active edge.
    ClockPulse { high: bool, value: bool },
    /// An asynchronous input asserted for a pulse, with the clock at its active level or at
    /// rest: it must force its state for good.
    AsyncPulse { a: usize, clock_active: bool },
}

impl Check {
    /// The run file's stem: setup_rise_d, recovery_reset_b, clock_high_1, ...
    pub fn tag(&self, ctx: &Ctx) -> String {
        let edge = |to: &bool| if *to { "rise" } else { "fall" };
        let t = match self {
            Check::Setup { pin, to } => format!("setup_{}_{pin}", edge(to)),
            Check::Hold { pin, to } => format!("hold_{}_{pin}", edge(to)),
            Check::Recovery { a } => format!("recovery_{}", ctx.roles.asyncs[*a].pin),
            Check::Removal { a } => format!("removal_{}", ctx.roles.asyncs[*a].pin),
            Check::ClockPulse { high, value } => format!("clock_{}_{}", if *high { "high" } else { "low" }, *value as u8),
            Check::AsyncPulse { a, clock_active } => format!("pulse_{}_clock_{}", ctx.roles.asyncs[*a].pin, if *clock_active { "active" } else { "rest" }),
        };
        t.to_lowercase()
    }
    pub fn is_pulse(&self) -> bool {
        matches!(self, Check::ClockPulse { .. } | Check::AsyncPulse { .. })
    }
    /// Larger offsets move the constrained input before the edge (setup, recovery).
    fn before_edge(&self) -> bool {
        matches!(self, Check::Setup { .. } | Check::Recovery { .. })
    }

    /// The settled state a step starts from: every input at its level before the tested
    /// edge or pulse, and the state.
    pub fn start_state(&self, ctx: &Ctx) -> Result<State> {
        let r = &ctx.roles;
        let mut levels: BTreeMap<String, bool> = BTreeMap::new();
        for a in &r.asyncs {
            levels.insert(a.pin.clone(), !a.asserted());
        }
        let mut clock_active = false;
        let iq = match self {
            Check::Setup { pin, to } | Check::Hold { pin, to } => {
                let setup = matches!(self, Check::Setup { .. });
                let setting = r.function.constraint_setting(pin, *to, setup)?;
                levels.extend(setting.others.clone());
                levels.insert(pin.clone(), !to);
                setting.iq
            }
            Check::Recovery { a } | Check::Removal { a } => {
                // Asserted from the start (any other released), the synchronous inputs set to
                // capture the state it does not force.
                let ap = &r.asyncs[*a];
                levels.insert(ap.pin.clone(), ap.asserted());
                levels.extend(r.capture(!ap.forces()).clone());
                ap.forces()
            }
            Check::ClockPulse { high, value } => {
                // The pulse's active edge captures `value` from the other state: the first edge
                // of a pulse to the active level, the second of one to the rest level.
                clock_active = *high != r.clock_level(true);
                levels.extend(r.capture(*value).clone());
                !value
            }
            Check::AsyncPulse { a, clock_active: active } => {
                // From the state it does not force, the synchronous inputs keeping that state.
                let from = !r.asyncs[*a].forces();
                clock_active = *active;
                levels.extend(r.capture(from).clone());
                from
            }
        };
        levels.insert(r.clock.clone(), r.clock_level(clock_active));
        Ok(State { levels: r.inputs.iter().map(|p| levels[p]).collect(), iq })
    }
}

/// One search: `rel` indexes the clock slew, `con` the constrained pin's slew (a pulse width
/// search: the pulsed pin's slew, rel = con).
#[derive(Debug, Clone, PartialEq)]
pub struct Search {
    pub check: Check,
    pub rel: usize,
    pub con: usize,
}

/// The searches of one job, in order: a constraint table row by row (clock slew, then the
/// constrained pin's slew), or a pulse width's slews. A pulse width is the worse of two
/// searches (capturing a 1 and a 0; the clock at rest and active): `partner` is the other
/// check, searched at each point only as far as the worse of the two needs.
#[derive(Debug, Clone)]
pub struct Row {
    pub searches: Vec<Search>,
    pub partner: Option<Check>,
}

/// Where each search of a regeneration starts: the committed figure (s), where there is one.
pub type Hints<'a> = &'a (dyn Fn(&Search) -> Option<f64> + Sync);

/// How one step is judged, on the first output.
enum Judge {
    /// The output must cross 50% towards `high` within `limit` after `t_clk` and end there.
    Capture { high: bool, t_clk: f64, limit: f64 },
    /// The output must stay within pushout x VDD of its `high` or low level from `from` on.
    Stays { high: bool, from: f64 },
    /// The output must end at `high`.
    Ends { high: bool },
}

/// The grid of a search: the bisection interval of its offsets (or widths), in reference
/// clk-to-Q r beyond the ramps: a constraint reaches 2r past the edge and 4r before it (at
/// ss 0.27 V -40 C, dfre_1's D passes its enable mux so slowly that a D falling 2r before the
/// clock still pushes clk-to-Q out by 16%: its setup is 2.4r).
pub fn grid_of(ctx: &Ctx, s: &Search, reference: (f64, f64)) -> Grid {
    let (srel, scon) = (ctx.cslews[s.rel], ctx.cslews[s.con]);
    let (fc, fd) = (ctx.ramp(srel), ctx.ramp(scon));
    let r = reference.0.max(reference.1);
    let (lo, hi) = if s.check.is_pulse() {
        // A pulse narrower than its ramp is a triangle (Pwl::pulse): widths start at zero.
        (0.0, fd + 3.0 * r)
    } else if s.check.before_edge() {
        (-(fc + fd) / 2.0 - 2.0 * r, (fc + fd) / 2.0 + 4.0 * r)
    } else {
        (-(fc + fd) / 2.0 - 4.0 * r, (fc + fd) / 2.0 + 2.0 * r)
    };
    Grid { lo, hi, steps: ctx.steps }
}

/// The searches of a job, each started near the results before it (or at its hint): their
/// figures (s) and the runs each took.
pub fn run_row(ctx: &Ctx, session: &mut Session, row: &Row, refs: &[(f64, f64)], hints: Option<Hints>) -> Result<Vec<(f64, u32)>> {
    let mut out: Vec<(f64, u32)> = Vec::new();
    // The searches done: (search, figure, slope of the slack per second of offset).
    let mut done: Vec<(&Search, f64, Option<f64>)> = Vec::new();
    for s in &row.searches {
        let reference = refs[s.rel];
        let g = grid_of(ctx, s, reference);
        let hint = hints.and_then(|h| h(s)).map(|x| g.index(x));
        let near = |done: &[(&Search, f64, Option<f64>)]| match guess(ctx, s, done) {
            Some(x) => Start::Near { k: g.index(x), slope: done.last().and_then(|d| d.2).map(|m| m * g.h()) },
            None => Start::Cold,
        };
        let (k, runs, slope) = match &row.partner {
            None => {
                let found = find(ctx, session, s, g, reference, hint.map(Start::At).unwrap_or_else(|| near(&done)))?;
                (found.0, found.1, found.2)
            }
            Some(other) => {
                let t = Search { check: other.clone(), ..s.clone() };
                let (k, runs) = worse_of_two(ctx, session, s, &t, g, reference, hint, near(&done))?;
                (k, runs, None)
            }
        };
        done.push((s, g.x(k), slope.map(|m| m / g.h())));
        out.push((g.x(k), runs));
    }
    Ok(out)
}

/// One grid search: the smallest passing index, the runs, the slack's slope per step.
pub(super) fn find(ctx: &Ctx, session: &mut Session, s: &Search, g: Grid, reference: (f64, f64), start: Start) -> Result<(i64, u32, Option<f64>)> {
    let found = grid::search(g, start, |run, k| step(ctx, session, s, g.x(k), reference, run))?;
    let k = found.k.ok_or_else(|| {
        Error::Tool(format!(
            "{} search (clock slew {:e} s, pin slew {:e} s) did not bracket the constraint in [{:e}, {:e}] s (run folder {})",
            s.check.tag(ctx),
            ctx.cslews[s.rel],
            ctx.cslews[s.con],
            g.lo,
            g.hi,
            session.dir().display()
        ))
    })?;
    Ok((k, found.runs, found.slope))
}

/// The worse (larger) of two searches on one grid, as their two full searches would give it:
/// at a committed figure k, three runs (a passing at k - 1 or failing there and passing at k,
/// then the other checked at k, or at k - 1 and k); otherwise `a` searched whole and `b` one
/// run at a's result, searched on only where it fails there.
fn worse_of_two(ctx: &Ctx, session: &mut Session, a: &Search, b: &Search, g: Grid, reference: (f64, f64), hint: Option<i64>, near: Start) -> Result<(i64, u32)> {
    let mut runs = 0u32;
    let probe = |session: &mut Session, s: &Search, k: i64, runs: &mut u32| -> Result<bool> {
        *runs += 1;
        Ok(step(ctx, session, s, g.x(k), reference, *runs)?.pass)
    };
    if let Some(k) = hint.filter(|k| (2..g.n()).contains(k)) {
        // The committed figure is the worse of the two: one has its limit at k (fails at
        // k - 1, passes at k), the other passes at k.
        let ok = if !probe(session, a, k - 1, &mut runs)? {
            probe(session, a, k, &mut runs)? && probe(session, b, k, &mut runs)?
        } else {
            !probe(session, b, k - 1, &mut runs)? && probe(session, b, k, &mut runs)?
        };
        if ok {
            return Ok((k, runs));
        }
    }
    let (ka, ra, _) = find(ctx, session, a, g, reference, near)?;
    runs += ra;
    if probe(session, b, ka, &mut runs)? {
        return Ok((ka, runs));
    }
    let (kb, rb, _) = find(ctx, session, b, g, reference, Start::Near { k: ka + 1, slope: None })?;
    Ok((kb.max(ka), runs + rb))
}

/// Where a search is likely to end, from the searches before it in its job: in a table, the
/// neighbours before it in the row and the column (x(r, c-1) + x(r-1, c) - x(r-1, c-1)),
/// else extrapolated along the row or the column from the two before it; a pulse width from
/// the widths at the slews before it.
fn guess(ctx: &Ctx, s: &Search, done: &[(&Search, f64, Option<f64>)]) -> Option<f64> {
    let at = |rel: usize, con: usize| done.iter().find(|(d, _, _)| d.rel == rel && d.con == con).map(|d| d.1);
    let along = |pick: &dyn Fn(&Search) -> Option<usize>, at: f64| -> Option<f64> {
        let pts: Vec<(f64, f64)> = done.iter().filter_map(|(d, x, _)| pick(d).map(|i| (ctx.cslews[i], *x))).collect();
        match pts.as_slice() {
            [] => None,
            [(_, x)] => Some(*x),
            [.., (s0, x0), (s1, x1)] => Some(x1 + (x1 - x0) / (s1 - s0) * (at - s1)),
        }
    };
    if s.check.is_pulse() {
        return along(&|d| Some(d.con), ctx.cslews[s.con]);
    }
    if s.rel > 0 && s.con > 0 {
        if let (Some(left), Some(up), Some(diag)) = (at(s.rel, s.con - 1), at(s.rel - 1, s.con), at(s.rel - 1, s.con - 1)) {
            return Some(left + up - diag);
        }
    }
    along(&|d| (d.con == s.con).then_some(d.rel), ctx.cslews[s.rel]).or_else(|| along(&|d| (d.rel == s.rel).then_some(d.con), ctx.cslews[s.con]))
}

/// Builds and runs one step of a search at offset (or width) `x`: its verdict and slack.
fn step(ctx: &Ctx, session: &mut Session, s: &Search, x: f64, reference: (f64, f64), run: u32) -> Result<Outcome> {
    let r = &ctx.roles;
    let v = ctx.vdd();
    let volts = |b: bool| if b { v } else { 0.0 };
    let load = ctx.loads[0];
    let (srel, scon) = (ctx.cslews[s.rel], ctx.cslews[s.con]);
    let (fc, fd) = (ctx.ramp(srel), ctx.ramp(scon));
    let rmax = reference.0.max(reference.1);
    // The window after the tested edge in which the output must settle, and the step.
    let settle = CAPTURE_SETTLE_DELAYS * ctx.accuracy.settle * rmax;
    let keep = KEEP_SETTLE_DELAYS * ctx.accuracy.settle * rmax;
    let lead = LEAD * ctx.base_slot(ctx.fast(), load);
    // The clock edge and the constrained pin's edge `d` after it (negative: before), placed so
    // that the earlier ramp starts at `lead`: the settled state holds until then.
    let place = |d: f64| -> (f64, f64) {
        let t_clk = lead + (fc / 2.0).max(fd / 2.0 - d);
        (t_clk, t_clk + d)
    };
    let state = s.check.start_state(ctx)?;
    let mut b = ctx.bench_at(&format!("{} step {run} offset {x:e}", s.check.tag(ctx)), load, &state)?;
    let active = r.clock_level(true);
    // The judged (first) output's level for a state, and the push-out limit of its move.
    let out = |state: bool| r.out_level(0, state);
    let limit = |high: bool| (1.0 + ctx.pushout) * if high { reference.0 } else { reference.1 };
    let judge_move = |state_before: bool, captured: bool, t_clk: f64, from: f64| -> Judge {
        if captured != state_before {
            Judge::Capture { high: out(captured), t_clk, limit: limit(out(captured)) }
        } else {
            // The edge keeps the state (dfre_1: DE falling keeps IQ): the output must not move.
            Judge::Stays { high: out(state_before), from }
        }
    };
    let judge;
    let tstop;
    match &s.check {
        Check::Setup { pin, to } | Check::Hold { pin, to } => {
            let setup = matches!(s.check, Check::Setup { .. });
            let setting = r.function.constraint_setting(pin, *to, setup)?;
            let mut at_edge = setting.others.clone();
            at_edge.insert(pin.clone(), if setup { *to } else { !to });
            let captured = r.function.next(&at_edge, setting.iq)?;
            let (t_clk, t_pin) = place(if setup { -x } else { x });
            b.ramp(&r.clock, t_clk, volts(active), fc)?;
            b.ramp(pin, t_pin, volts(*to), fd)?;
            judge = judge_move(setting.iq, captured, t_clk, (t_clk - fc / 2.0).min(t_pin - fd / 2.0));
            tstop = (t_clk + fc / 2.0).max(t_pin + fd / 2.0) + if captured != setting.iq { settle } else { keep };
        }
        Check::Recovery { a } | Check::Removal { a } => {
            let ap = &r.asyncs[*a];
            let recovery = matches!(s.check, Check::Recovery { .. });
            let want = !ap.forces();
            let (t_clk, t_pin) = place(if recovery { -x } else { x });
            b.ramp(&r.clock, t_clk, volts(active), fc)?;
            b.ramp(&ap.pin, t_pin, volts(!ap.asserted()), fd)?;
            judge = if recovery { Judge::Capture { high: out(want), t_clk, limit: limit(out(want)) } } else { Judge::Stays { high: out(ap.forces()), from: t_clk - fc / 2.0 } };
            tstop = (t_clk + fc / 2.0).max(t_pin + fd / 2.0) + if recovery { settle } else { keep };
        }
        Check::ClockPulse { high, value } => {
            let to_active = *high == active;
            let t1 = lead + fc / 2.0;
            b.pulse(&r.clock, t1, x, volts(*high), fc)?;
            let t_clk = if to_active { t1 } else { t1 + x };
            judge = Judge::Capture { high: out(*value), t_clk, limit: limit(out(*value)) };
            // A pulse that captures late can lose the state again: looked at as long as a keep.
            tstop = t1 + x + fc / 2.0 + keep;
        }
        Check::AsyncPulse { a, .. } => {
            let ap = &r.asyncs[*a];
            let t1 = lead + fd / 2.0;
            b.pulse(&ap.pin, t1, x, volts(ap.asserted()), fd)?;
            judge = Judge::Ends { high: out(ap.forces()) };
            tstop = t1 + x + fd / 2.0 + PULSE_SETTLE_DELAYS * ctx.accuracy.settle * rmax;
        }
    }
    let q = &r.outputs[0].0;
    let vq = Bench::v_out(q);
    b.tstop = tstop;
    b.tmax = ctx.accuracy.step * (ctx.scale.est(srel, load) / SEARCH_STEPS_PER_DELAY).max(SEARCH_STEP_GRID_STEPS * grid_of(ctx, s, reference).h());
    match &judge {
        Judge::Capture { high, t_clk, .. } => {
            b.meas_cross("tq", q, v / 2.0, *high, t_clk - fc / 2.0);
            b.meas_at("qend", &vq, tstop);
        }
        Judge::Stays { high: true, from } => b.meas_min("qext", &vq, *from, tstop),
        Judge::Stays { high: false, from } => b.meas_max("qext", &vq, *from, tstop),
        Judge::Ends { .. } => b.meas_at("qend", &vq, tstop),
    }
    // The output's level before anything moves: a start that did not take is an error, not a
    // failing step.
    b.meas_at("qbefore", &vq, lead / 2.0);
    let name = format!("{}_{}_{}.sp", s.check.tag(ctx), s.rel, s.con);
    let o = ctx.run(session, &name, &b)?;
    let level = o.get("qbefore")?;
    if (level > 0.5 * v) != out(state.iq) {
        return Err(Error::Tool(format!("{}: {q} is {level} V at the start; the {} search needs it {}", o.deck.display(), s.check.tag(ctx), if out(state.iq) { "high" } else { "low" })));
    }
    let ends_at = |name: &str, high: bool| o.measures.get(name).map(|&l| if high { l > 0.5 * v } else { l < 0.5 * v }).unwrap_or(false);
    // Slacks on a log scale, nearly straight in the offset around the limit (clk-to-Q grows
    // without bound towards the offset the capture fails at): Illinois lands within a grid
    // step or two of the limit from two steps.
    let log_slack = |margin: f64, excess: f64| (margin / excess.max(1e-6 * margin)).ln();
    let outcome = match judge {
        Judge::Capture { high, t_clk, limit } if s.check.is_pulse() => {
            // A clock pulse fails by not capturing at all while clk-to-Q is still short: its
            // delay says nothing of the distance to the limit.
            let delay = o.measures.get("tq").map(|&tq| tq - t_clk);
            Outcome { pass: ends_at("qend", high) && delay.is_some_and(|d| d <= limit), slack: None }
        }
        Judge::Capture { high, t_clk, limit } => {
            let reference = limit / (1.0 + ctx.pushout);
            let delay = o.measures.get("tq").map(|&tq| tq - t_clk);
            let ended = ends_at("qend", high);
            let pass = ended && delay.is_some_and(|d| d <= limit);
            // A step whose output came back is judged, but says nothing of how far it was.
            let slack = delay.filter(|_| ended).map(|d| log_slack(limit - reference, d - reference));
            Outcome { pass, slack }
        }
        Judge::Stays { high, .. } => {
            let ext = o.get("qext")?;
            let deviation = if high { v - ext } else { ext };
            // An output that flipped says nothing of how far the step was from the limit.
            let slack = (deviation < 0.5 * v).then(|| log_slack(ctx.pushout * v, deviation));
            Outcome { pass: deviation < ctx.pushout * v, slack }
        }
        // Whether a pulse forced the state for good shows only at the end: no slack.
        Judge::Ends { high } => {
            o.get("qend")?;
            Outcome { pass: ends_at("qend", high), slack: None }
        }
    };
    Ok(outcome)
}
