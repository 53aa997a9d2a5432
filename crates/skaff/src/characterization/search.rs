//! Constraint and pulse-width searches: each a bisection of exactly `bisection_steps`
//! transients on an offset or a width, the bench of every step built from the function
//! statement (ff::Function::constraint_setting and capture_setting), never from pin names.

use super::bench::Bench;
use super::{Ctx, LEAD, PULSE_SETTLE_DELAYS, SLOT_DELAYS, STEPS_PER_SLOT};
use crate::error::{Error, Result};
use std::collections::BTreeMap;
use std::path::Path;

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
    fn is_pulse(&self) -> bool {
        matches!(self, Check::ClockPulse { .. } | Check::AsyncPulse { .. })
    }
    /// Larger offsets move the constrained input before the edge (setup, recovery).
    fn before_edge(&self) -> bool {
        matches!(self, Check::Setup { .. } | Check::Recovery { .. })
    }
}

/// One search: `rel` indexes the clock slew, `con` the constrained pin's slew (a pulse width
/// search: the pulsed pin's slew, rel = con).
#[derive(Debug, Clone)]
pub struct Search {
    pub check: Check,
    pub rel: usize,
    pub con: usize,
}

/// How one step is judged, on the first output.
enum Judge {
    /// The output must cross 50% towards `high` within `limit` after `t_clk` and end there.
    Capture { high: bool, t_clk: f64, limit: f64 },
    /// The output must stay within pushout x VDD of its `high` or low level from `from` on.
    Stays { high: bool, from: f64 },
    /// The output must end at `high`.
    Ends { high: bool },
}

/// Bisection on the offset (larger always passes) with exactly `steps` simulations; the
/// result is the smallest passing offset seen. A search that never passes, or never fails,
/// did not bracket the constraint: an error.
pub fn search(ctx: &Ctx, dir: &Path, s: &Search, reference: (f64, f64)) -> Result<f64> {
    let (srel, scon) = (ctx.cslews[s.rel], ctx.cslews[s.con]);
    let (fc, fd) = (ctx.ramp(srel), ctx.ramp(scon));
    let r = reference.0.max(reference.1);
    let (lo, hi) = if s.check.is_pulse() {
        // A pulse narrower than its ramp is a triangle (Pwl::pulse): widths start at zero.
        (0.0, fd + 3.0 * r)
    } else if s.check.before_edge() {
        (-(fc + fd) / 2.0 - r, (fc + fd) / 2.0 + 2.0 * r)
    } else {
        (-(fc + fd) / 2.0 - 2.0 * r, (fc + fd) / 2.0 + r)
    };
    bisect(lo, hi, ctx.steps, |step, x| step_passes(ctx, dir, s, x, (lo, hi), reference, step))?.ok_or_else(|| {
        Error::Tool(format!(
            "{} search (clock slew {srel:e} s, pin slew {scon:e} s) did not bracket the constraint in [{lo:e}, {hi:e}] s (run folder {})",
            s.check.tag(ctx),
            dir.display()
        ))
    })
}

/// Bisection of [lo, hi] (larger always passes) with exactly `steps` calls of `passes(step, x)`:
/// the smallest passing x seen, or None where the steps never passed or never failed (the
/// interval did not bracket the limit). The one search of the characterizer and the report.
pub fn bisect(lo: f64, hi: f64, steps: u32, mut passes: impl FnMut(u32, f64) -> Result<bool>) -> Result<Option<f64>> {
    let (mut fail, mut pass) = (lo, hi);
    let (mut passed, mut failed) = (false, false);
    for step in 0..steps {
        let x = (fail + pass) / 2.0;
        if passes(step, x)? {
            pass = x;
            passed = true;
        } else {
            fail = x;
            failed = true;
        }
    }
    Ok(if passed && failed { Some(pass) } else { None })
}

/// Brings the cell to state `iq` with the synchronous inputs at `pre` and the clock at rest
/// (or at its active level), every input's source created on `b`: every asynchronous input
/// asserted at t = 0 and released in slot 0; where that does not leave the state at `iq`, the
/// synchronous inputs capture it by a fast clock edge in slot 1 and then go to `pre` (as the
/// clock returns to rest, a slot before anything is tested; or half a slot after the edge when
/// it stays active, where the tested low pulse opens the latch that takes them).
/// Returns the time the preparing slots end.
fn prepare(ctx: &Ctx, b: &mut Bench, iq: bool, pre: &BTreeMap<String, bool>, clock_active: bool, tp: f64) -> Result<f64> {
    let r = &ctx.roles;
    let v = ctx.vdd();
    let volts = |x: bool| if x { v } else { 0.0 };
    let ff = ctx.ramp(ctx.fast());
    let lead = LEAD * tp;
    let direct = r.forced_all()? == Some(iq);
    for a in &r.asyncs {
        b.input(&a.pin, volts(a.asserted()));
    }
    b.input(&r.clock, volts(r.clock_level(clock_active && direct)));
    for p in &r.syncs {
        b.input(p, volts(if direct { pre[p] } else { r.capture(iq)[p] }));
    }
    for a in &r.asyncs {
        b.ramp(&a.pin, lead + ff / 2.0, volts(!a.asserted()), ff)?;
    }
    if direct {
        return Ok(tp);
    }
    b.ramp(&r.clock, tp + lead + ff / 2.0, volts(r.clock_level(true)), ff)?;
    let (t_set, end) = if clock_active {
        (1.5 * tp, 2.0 * tp)
    } else {
        let t_rest = 2.0 * tp + lead + ff / 2.0;
        b.ramp(&r.clock, t_rest, volts(r.clock_level(false)), ff)?;
        (t_rest, 3.0 * tp)
    };
    for p in &r.syncs {
        if pre[p] != r.capture(iq)[p] {
            b.ramp(p, t_set, volts(pre[p]), ff)?;
        }
    }
    Ok(end)
}

/// Builds and runs one step of a search at offset (or width) `x`.
fn step_passes(ctx: &Ctx, dir: &Path, s: &Search, x: f64, range: (f64, f64), reference: (f64, f64), step: u32) -> Result<bool> {
    let r = &ctx.roles;
    let v = ctx.vdd();
    let volts = |b: bool| if b { v } else { 0.0 };
    let load = ctx.loads[0];
    let (srel, scon) = (ctx.cslews[s.rel], ctx.cslews[s.con]);
    let (fc, fd) = (ctx.ramp(srel), ctx.ramp(scon));
    let rmax = reference.0.max(reference.1);
    let tp = ctx.slot(ctx.fast(), load);
    let te = ctx.ramp(srel.max(scon)) + SLOT_DELAYS * ctx.scale.est(srel, load);
    let (lo, hi) = range;
    let mut b = ctx.new_bench(&format!("{} step {step} offset {x:e}", s.check.tag(ctx)), load);
    let lead = LEAD * tp;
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
    // The output's level before the tested edge or pulse (time, high): a bench that did not
    // reach it is an error, not a failing step.
    let before: Option<(f64, bool)>;
    match &s.check {
        Check::Setup { pin, to } | Check::Hold { pin, to } => {
            let setup = matches!(s.check, Check::Setup { .. });
            let setting = r.function.constraint_setting(pin, *to, setup)?;
            let mut pre = setting.others.clone();
            pre.insert(pin.clone(), !to);
            let base = prepare(ctx, &mut b, setting.iq, &pre, false, tp)?;
            let mut at_edge = setting.others.clone();
            at_edge.insert(pin.clone(), if setup { *to } else { !to });
            let captured = r.function.next(&at_edge, setting.iq)?;
            let (t_clk, t_pin) = if setup {
                let t_clk = base + lead + hi + (fc + fd) / 2.0;
                (t_clk, t_clk - x)
            } else {
                let t_clk = base + lead + (-lo).max(0.0) + (fc + fd) / 2.0;
                (t_clk, t_clk + x)
            };
            if setup {
                b.ramp(pin, t_pin, volts(*to), fd)?;
                b.ramp(&r.clock, t_clk, volts(active), fc)?;
            } else {
                b.ramp(&r.clock, t_clk, volts(active), fc)?;
                b.ramp(pin, t_pin, volts(*to), fd)?;
            }
            judge = judge_move(setting.iq, captured, t_clk, (t_clk - fc / 2.0).min(t_pin - fd / 2.0));
            before = Some((base, out(setting.iq)));
            tstop = if setup { t_clk + fc / 2.0 + SLOT_DELAYS * rmax } else { t_clk + (x + fd / 2.0).max(fc / 2.0) + SLOT_DELAYS * rmax };
        }
        Check::Recovery { a } | Check::Removal { a } => {
            // The input asserted from the start (any other released), the synchronous inputs set
            // to capture the other state; released just before (recovery) or after (removal) the edge.
            let ap = &r.asyncs[*a];
            let recovery = matches!(s.check, Check::Recovery { .. });
            for (k, o) in r.asyncs.iter().enumerate() {
                b.input(&o.pin, volts(if k == *a { o.asserted() } else { !o.asserted() }));
            }
            b.input(&r.clock, volts(r.clock_level(false)));
            let want = !ap.forces();
            for p in &r.syncs {
                b.input(p, volts(r.capture(want)[p]));
            }
            let released = volts(!ap.asserted());
            if recovery {
                let t_clk = lead + hi + (fc + fd) / 2.0;
                b.ramp(&ap.pin, t_clk - x, released, fd)?;
                b.ramp(&r.clock, t_clk, volts(active), fc)?;
                judge = Judge::Capture { high: out(want), t_clk, limit: limit(out(want)) };
                tstop = t_clk + fc / 2.0 + SLOT_DELAYS * rmax;
            } else {
                let t_clk = lead + (-lo).max(0.0) + (fc + fd) / 2.0;
                b.ramp(&r.clock, t_clk, volts(active), fc)?;
                b.ramp(&ap.pin, t_clk + x, released, fd)?;
                judge = Judge::Stays { high: out(ap.forces()), from: t_clk - fc / 2.0 };
                tstop = t_clk + (x + fd / 2.0).max(fc / 2.0) + SLOT_DELAYS * rmax;
            }
            before = None;
        }
        Check::ClockPulse { high, value } => {
            // The pulse's active edge captures `value` from the other state: the first edge of
            // a pulse to the active level, the second of one to the rest level.
            let to_active = *high == active;
            let base = prepare(ctx, &mut b, !value, r.capture(*value), !to_active, tp)?;
            let t1 = base + lead + fc / 2.0;
            b.pulse(&r.clock, t1, x, volts(*high), fc)?;
            let t_clk = if to_active { t1 } else { t1 + x };
            judge = Judge::Capture { high: out(*value), t_clk, limit: limit(out(*value)) };
            before = Some((t1 - fc / 2.0, out(!value)));
            tstop = t1 + x + fc / 2.0 + PULSE_SETTLE_DELAYS * rmax;
        }
        Check::AsyncPulse { a, clock_active } => {
            // From the state it does not force, the synchronous inputs keeping that state.
            let ap = &r.asyncs[*a];
            let from = !ap.forces();
            let base = prepare(ctx, &mut b, from, r.capture(from), *clock_active, tp)?;
            let t1 = base + lead + fd / 2.0;
            b.pulse(&ap.pin, t1, x, volts(ap.asserted()), fd)?;
            judge = Judge::Ends { high: out(ap.forces()) };
            before = Some((t1 - fd / 2.0, out(from)));
            tstop = t1 + x + fd / 2.0 + PULSE_SETTLE_DELAYS * rmax;
        }
    }
    let q = &r.outputs[0].0;
    let vq = Bench::v_out(q);
    b.tstop = tstop;
    b.tmax = te / STEPS_PER_SLOT;
    match &judge {
        Judge::Capture { high, t_clk, .. } => {
            b.meas_cross("tq", q, v / 2.0, *high, t_clk - fc / 2.0);
            b.meas_at("qend", &vq, tstop);
        }
        Judge::Stays { high: true, from } => b.meas_min("qext", &vq, *from, tstop),
        Judge::Stays { high: false, from } => b.meas_max("qext", &vq, *from, tstop),
        Judge::Ends { .. } => b.meas_at("qend", &vq, tstop),
    }
    if let Some((t, _)) = before {
        b.meas_at("qbefore", &vq, t);
    }
    let name = format!("{}_{}_{}.sp", s.check.tag(ctx), s.rel, s.con);
    let o = ctx.run(dir, &name, &b)?;
    if let Some((_, high)) = before {
        let level = o.get("qbefore")?;
        if (level > 0.5 * v) != high {
            return Err(Error::Tool(format!("{}: {q} is {level} V before the tested edge; the {} search needs it {}", o.deck.display(), s.check.tag(ctx), if high { "high" } else { "low" })));
        }
    }
    let ends_at = |name: &str, high: bool| o.measures.get(name).map(|&l| if high { l > 0.5 * v } else { l < 0.5 * v }).unwrap_or(false);
    Ok(match judge {
        Judge::Capture { high, t_clk, limit } => {
            let in_time = o.measures.get("tq").map(|&tq| tq - t_clk <= limit).unwrap_or(false);
            ends_at("qend", high) && in_time
        }
        Judge::Stays { high, .. } => {
            let ext = o.get("qext")?;
            if high { ext > (1.0 - ctx.pushout) * v } else { ext < ctx.pushout * v }
        }
        Judge::Ends { high } => {
            o.get("qend")?;
            ends_at("qend", high)
        }
    })
}
