//! The report's benches, written from each cell's function statement (no pin is named here).
//! Every cell of a report sits in one deck, each on its own supply with its own sources, Q
//! loaded with function::LOAD_FF; where two statements agree the stimulus is the same.
//!
//! - Delay and energy, one deck a supply (period T, the functional check's typical period):
//!   the first asynchronous input is asserted from t = 0 and released at T/10; the clock's
//!   active edge comes at T/2 + kT (k = 0..5), its slew the middle of the corner's delay axis;
//!   the synchronous inputs change at kT + T/10, 0.4 T before the next active edge, each change
//!   a ramp of T/1000. Edge 1 captures the state the asynchronous input does not
//!   force and edge 2 the forced one back (clk-to-Q of both output edges, 50% to 50%); edges 3-4
//!   keep the forced state with the inputs still (energy per clock, activity 0, over [2T, 4T]);
//!   edges 5-6 capture the other state and back (energy per clock, activity 1, over [4T, 6T]).
//!   The other asynchronous inputs are held released until then; each that forces the other
//!   state (dfrs_1's set) then gets a period of its own, the clock still: asserted at 0.1 T
//!   (its arc: input 50% to output 50%), released at 0.5 T, the first one pulsed at 0.6-0.8 T
//!   to force the state back.
//! - Leakage, one deck a supply: each cell twice, each on a supply of its own, held in the
//!   forced state and in the other (captured by one clock pulse), the clock at its inactive
//!   level; the supply current averaged over the last tenth of the hold.
//! - Setup on each synchronous input, both data edges, one cell a deck: a push-out search as the
//!   Liberty's (characterization module doc): the offset from the input's 50% to the clock's
//!   50% at which clk-to-Q grows by the spec's constraint_pushout over the input settled long
//!   before, in exactly the spec's bisection_steps runs, the smallest passing offset kept. The
//!   setting of the other inputs and the state is ff::Function::constraint_setting's: where the
//!   new value changes the state, Q must switch within the push-out and end there; where it
//!   keeps the state (dfre_1's DE falling, Q held against D), Q must stay within
//!   constraint_pushout x VDD of its level.
//!
//! tests/cases/report/peer_*.sp are the hand-written decks these were first measured on
//! (skaff_dfr_1 beside sg13g2_dfrbp_1); a test compares the written decks' sources with them.

use crate::error::{Error, Result};
use crate::ff::{AsyncPin, Function};
use crate::kit::Kit;
use crate::signoff::extract::Extracted;
use crate::signoff::function::{self, BenchCorner};
use crate::spec::Spec;
use crate::spice;
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

/// Per supply (V): the delay deck's time step (s), and the leakage deck's event spacing and
/// hold (s). The state's supply current settles slowly after an edge at 0.3 V.
const SETTINGS: [(f64, f64, f64, f64); 2] = [(0.3, 5e-9, 1e-6, 200e-6), (1.2, 5e-12, 1e-9, 10e-6)];

/// A synchronous input change takes this fraction of the period; it comes this fraction of
/// the period after the clock's inactive edge, and the first asynchronous input is released at it.
const RAMP_OF_PERIOD: f64 = 1e-3;
const AFTER_EDGE_OF_PERIOD: f64 = 0.1;

/// The times of an asynchronous arc's period, fractions of it: the input asserted, released,
/// then the first asynchronous input asserted and released.
const ARC_TIMES: [f64; 4] = [0.1, 0.5, 0.6, 0.8];

/// The index of the delay axis whose slew drives the clock (its middle).
const CLOCK_SLEW_INDEX: usize = 3;
/// The (clock, data) slew point of the setup search on the constraint axis.
const SETUP_SLEW_INDEX: usize = 1;

/// One bench supply: its corner and the stimulus' times.
#[derive(Clone, Debug)]
pub struct Supply {
    pub corner: BenchCorner,
    /// 20-80% slew of the clock, s.
    pub clock_slew_s: f64,
    /// 0-100% ramp of a 20-80% slew (1/0.6 with the spec's thresholds).
    pub ramp_per_slew: f64,
    pub step_s: f64,
    pub leak_unit_s: f64,
    pub leak_hold_s: f64,
}

impl Supply {
    pub fn vdd(&self) -> f64 {
        self.corner.vdd
    }
    pub fn period_s(&self) -> f64 {
        self.corner.period_us * 1e-6
    }
}

/// The report's two supplies: the profile's typical corner and the typical corner at 1.2 V,
/// each with the functional check's typical period.
pub fn supplies(spec: &Spec, profile: &str) -> Result<Vec<Supply>> {
    let at_1v2 = spec.profiles.iter().find(|(_, p)| (p.vdd - 1.2).abs() < 1e-9).map(|(n, _)| n.clone()).ok_or_else(|| Error::Input("spec: no profile at 1.2 V".into()))?;
    let ramp_per_slew = 100.0 / (spec.liberty.slew_upper_pct - spec.liberty.slew_lower_pct);
    let mut out = Vec::new();
    for p in [profile, at_1v2.as_str()] {
        // The profile's home corner with the functional check's typical models.
        let typ = format!("mos_{}", spec.functional.typ_corner);
        let name = spec.profile(p)?.home_corners.iter().find(|c| spec.corner(c).is_ok_and(|c| c.models == typ)).cloned().ok_or_else(|| Error::Input(format!("profile {p}: no home corner with {typ}")))?;
        let corner = BenchCorner::typical_at(spec, &name)?;
        let &(_, step_s, leak_unit_s, leak_hold_s) = SETTINGS
            .iter()
            .find(|s| (s.0 - corner.vdd).abs() < 1e-9)
            .ok_or_else(|| Error::Input(format!("report of profile {profile}: the report's benches have settings at {} V, not at {} V", SETTINGS.map(|s| s.0.to_string()).join(" V and "), corner.vdd)))?;
        let axes = spec.corner_axes(&corner.name)?;
        let clock_slew_s = axes.delay_slew_ns.get(CLOCK_SLEW_INDEX).ok_or_else(|| Error::Input(format!("corner {}: delay axis too short", corner.name)))? * 1e-9;
        out.push(Supply { corner, clock_slew_s, ramp_per_slew, step_s, leak_unit_s, leak_hold_s });
    }
    Ok(out)
}

type Levels = BTreeMap<String, bool>;

/// What the benches drive and read on one cell, from its function statement.
#[derive(Clone, Debug)]
pub struct Drive {
    pub clock: String,
    pub rising: bool,
    /// The first asynchronous input, its asserted level, and the state it forces.
    pub reset: String,
    pub reset_asserted: bool,
    pub forced: bool,
    /// Other asynchronous inputs, held at their released level.
    pub released: Levels,
    /// Those of them that force the other state: each one's arc to the output is measured.
    pub arcs: Vec<AsyncPin>,
    /// Synchronous inputs: a setting that captures the other state from the forced one
    /// (`away`), one that captures the forced state from the other (`back`), one that keeps the
    /// forced state (`keep`).
    pub away: Levels,
    pub back: Levels,
    pub keep: Levels,
    /// The output loaded and measured (the first), and whether it follows the state.
    pub output: String,
    pub follows: bool,
    pub function: Function,
}

impl Drive {
    /// Errors name the cell when its statement has no asynchronous input (the benches start
    /// from the state it forces).
    pub fn of(cell: &str, f: &Function) -> Result<Drive> {
        let naming = function::naming(cell);
        let (clock, rising) = f.clock().map_err(&naming)?;
        let asyncs = f.async_pins().map_err(&naming)?;
        let first = asyncs.first().ok_or_else(|| Error::Input(format!("{cell}: the report's benches start from an asynchronous input's state; the function has none")))?;
        let forced = first.forces();
        let released = asyncs[1..].iter().map(|a| (a.pin.clone(), !a.asserted())).collect();
        let arcs = asyncs[1..].iter().filter(|a| a.forces() != forced).cloned().collect();
        let (away, _) = f.capture_setting(!forced).map_err(&naming)?;
        let (back, _) = f.capture_setting(forced).map_err(&naming)?;
        let keep = if f.next(&back, forced)? == forced {
            back.clone()
        } else {
            let syncs = f.sync_pins()?;
            (0..1usize << syncs.len())
                .map(|bits| syncs.iter().enumerate().map(|(k, p)| (p.clone(), bits >> k & 1 == 1)).collect::<Levels>())
                .find(|s| f.next(s, forced).unwrap_or(!forced) == forced)
                .ok_or_else(|| Error::Input(format!("{cell}: no setting keeps the state {}", forced as u8)))?
        };
        let (output, _) = f.outputs.first().cloned().ok_or_else(|| Error::Input(format!("{cell}: function has no output")))?;
        let follows = f.output_follows_state(&output)?;
        Ok(Drive { clock, rising, reset: first.pin.clone(), reset_asserted: first.asserted(), forced, released, arcs, away, back, keep, output, follows, function: f.clone() })
    }

    /// The measured output's level for a state.
    fn out(&self, state: bool) -> bool {
        state == self.follows
    }
}

/// A cell on a bench: its tag (a, b, c: a prefix of its nets), netlist and drive.
pub struct OnBench<'a> {
    pub tag: String,
    pub cell: &'a Extracted,
    pub drive: &'a Drive,
}

/// A piecewise-linear source built from ramps.
struct Wave {
    points: Vec<(f64, f64)>,
}

impl Wave {
    fn new(v0: f64) -> Wave {
        Wave { points: vec![(0.0, v0)] }
    }
    fn level(&self) -> f64 {
        self.points.last().unwrap().1
    }
    /// To `to` over [t0, t0 + full]; nothing if it is there already.
    fn ramp_from(&mut self, t0: f64, full: f64, to: f64) {
        let from = self.level();
        if from != to {
            self.points.push((t0, from));
            self.points.push((t0 + full, to));
        }
    }
    fn ramp_centred(&mut self, t50: f64, full: f64, to: f64) {
        self.ramp_from(t50 - full / 2.0, full, to);
    }
    fn spice(&self, name: &str, net: &str) -> String {
        if self.points.len() == 1 {
            return format!("V{name} {net} 0 {:e}\n", self.points[0].1);
        }
        let pts: Vec<String> = self.points.iter().map(|(t, v)| format!("{t:e} {v:e}")).collect();
        format!("V{name} {net} 0 PWL({})\n", pts.join(" "))
    }
}

fn volts(high: bool, vdd: f64) -> f64 {
    if high { vdd } else { 0.0 }
}

/// The nets of an instance: supplies by tag, the statement's pins by tag and name, any other
/// pin (a kit cell's Q_N) on a net of its own.
fn instance(c: &Extracted, f: &Function, tag: &str) -> String {
    let pins = function::bench_pins(f);
    c.instance(tag, |p| match p {
        "VDD" => format!("vdd_{tag}"),
        "VSS" => "0".into(),
        p if pins.iter().any(|x| x == p) => format!("{tag}_{}", p.to_lowercase()),
        p => format!("{tag}_nc_{}", p.to_lowercase()),
    })
}

fn head(title: &str, cells: &[OnBench], corner: &BenchCorner, reltol: bool) -> String {
    let mut d = format!("* {title}\n");
    for c in cells {
        let _ = writeln!(d, "*   {}: {}", c.tag, c.cell.cell);
    }
    let _ = writeln!(d, "{}\n.temp {}", spice::models_line(&corner.models), corner.temp_c);
    if reltol {
        // At 1.2 V the default reltol (1e-3) puts clk-to-Q 14% off.
        d.push_str(".option reltol=1e-4\n");
    }
    let mut seen = Vec::new();
    for c in cells {
        if !seen.contains(&&c.cell.spice) {
            let _ = writeln!(d, ".include {}", c.cell.spice.display());
            seen.push(&c.cell.spice);
        }
    }
    d
}

/// The delay and energy deck of one supply (see the module doc).
pub fn delay_deck(cells: &[OnBench], s: &Supply) -> String {
    let (t, v) = (s.period_s(), s.vdd());
    let ramp = t * RAMP_OF_PERIOD;
    let fc = s.clock_slew_s * s.ramp_per_slew;
    let mut d = head(&format!("Report bench: delay and energy at {v} V, period {t:e} s, clock slew {:e} s, {} fF on the output", s.clock_slew_s, function::LOAD_FF), cells, &s.corner, true);
    for c in cells {
        let (tag, dr) = (&c.tag, c.drive);
        let _ = writeln!(d, "Vdd_{tag} vdd_{tag} 0 {v}");
        let mut clock = Wave::new(volts(!dr.rising, v));
        for k in 0..6 {
            let k = k as f64;
            clock.ramp_centred(t / 2.0 + k * t, fc, volts(dr.rising, v));
            clock.ramp_centred(t + k * t, fc, volts(!dr.rising, v));
        }
        let mut reset = Wave::new(volts(dr.reset_asserted, v));
        reset.ramp_centred(AFTER_EDGE_OF_PERIOD * t, ramp, volts(!dr.reset_asserted, v));
        // After edge 6, one period an arc: its input asserted and released, then the first
        // asynchronous input pulsed to force the state back.
        let mut arc_waves = BTreeMap::new();
        for (j, a) in dr.arcs.iter().enumerate() {
            let t0 = (6 + j) as f64 * t;
            let mut w = Wave::new(volts(!a.asserted(), v));
            w.ramp_centred(t0 + ARC_TIMES[0] * t, ramp, volts(a.asserted(), v));
            w.ramp_centred(t0 + ARC_TIMES[1] * t, ramp, volts(!a.asserted(), v));
            reset.ramp_centred(t0 + ARC_TIMES[2] * t, ramp, volts(dr.reset_asserted, v));
            reset.ramp_centred(t0 + ARC_TIMES[3] * t, ramp, volts(!dr.reset_asserted, v));
            arc_waves.insert(a.pin.clone(), w);
        }
        // The settings in place before edges 1 to 6.
        let settings = [&dr.away, &dr.back, &dr.keep, &dr.keep, &dr.away, &dr.back];
        for pin in dr.function.inputs.iter() {
            let net = format!("{tag}_{}", pin.to_lowercase());
            let wave = if *pin == dr.clock {
                &clock
            } else if *pin == dr.reset {
                &reset
            } else if let Some(w) = arc_waves.get(pin) {
                w
            } else if let Some(&l) = dr.released.get(pin) {
                d += &Wave::new(volts(l, v)).spice(&net, &net);
                continue;
            } else {
                let mut w = Wave::new(volts(settings[0][pin], v));
                for (k, set) in settings.iter().enumerate().skip(1) {
                    w.ramp_centred(k as f64 * t + AFTER_EDGE_OF_PERIOD * t, ramp, volts(set[pin], v));
                }
                d += &w.spice(&net, &net);
                continue;
            };
            d += &wave.spice(&net, &net);
        }
        d += &instance(c.cell, &dr.function, tag);
        let _ = writeln!(d, "C{tag} {tag}_{} 0 {}f", dr.output.to_lowercase(), function::LOAD_FF);
    }
    let arcs = cells.iter().map(|c| c.drive.arcs.len()).max().unwrap_or(0);
    let _ = writeln!(d, ".tran {:e} {:e}", s.step_s, (6 + arcs) as f64 * t);
    for c in cells {
        let (tag, dr) = (&c.tag, c.drive);
        let (clk, q) = (format!("{tag}_{}", dr.clock.to_lowercase()), format!("{tag}_{}", dr.output.to_lowercase()));
        let edge = if dr.rising { "rise" } else { "fall" };
        // Edge 1 moves the output to out(!forced), edge 2 back.
        let (rise_edge, fall_edge) = if dr.out(!dr.forced) { (1, 2) } else { (2, 1) };
        let _ = writeln!(d, ".meas tran cq_rise_{tag} trig v({clk}) val={} {edge}={rise_edge} targ v({q}) val={} rise=1", v / 2.0, v / 2.0);
        let _ = writeln!(d, ".meas tran cq_fall_{tag} trig v({clk}) val={} {edge}={fall_edge} targ v({q}) val={} fall=1", v / 2.0, v / 2.0);
        let _ = writeln!(d, ".meas tran q_idle_{tag} integ i(vdd_{tag}) from={:e} to={:e}", 2.0 * t, 4.0 * t);
        let _ = writeln!(d, ".meas tran q_toggle_{tag} integ i(vdd_{tag}) from={:e} to={:e}", 4.0 * t, 6.0 * t);
        let _ = writeln!(d, ".meas tran q_end_{tag} find v({q}) at={:e}", 5.9 * t);
        for (j, a) in dr.arcs.iter().enumerate() {
            let input = format!("{tag}_{}", a.pin.to_lowercase());
            let (from, to) = (if a.asserted() { "rise" } else { "fall" }, if dr.out(a.forces()) { "rise" } else { "fall" });
            let _ = writeln!(d, ".meas tran arc{j}_{tag} trig v({input}) val={} {from}=1 targ v({q}) val={} {to}=1 td={:e}", v / 2.0, v / 2.0, (6 + j) as f64 * t);
        }
    }
    d.push_str(".end\n");
    d
}

/// The leakage deck of one supply: each cell held in the forced state (instance <tag>0) and in
/// the other (<tag>1).
pub fn leakage_deck(cells: &[OnBench], s: &Supply) -> String {
    let (u, hold, v) = (s.leak_unit_s, s.leak_hold_s, s.vdd());
    let ramp = u / 100.0;
    let mut d = head(&format!("Report bench: leakage at {v} V, each cell held in both states for {hold:e} s"), cells, &s.corner, false);
    for c in cells {
        let dr = c.drive;
        for other in [false, true] {
            let tag = format!("{}{}", c.tag, other as u8);
            let _ = writeln!(d, "Vdd_{tag} vdd_{tag} 0 {v}");
            let setting = if other { &dr.away } else { &dr.keep };
            for pin in dr.function.inputs.iter() {
                let net = format!("{tag}_{}", pin.to_lowercase());
                let mut w;
                if *pin == dr.clock {
                    w = Wave::new(volts(!dr.rising, v));
                    if other {
                        w.ramp_from(2.0 * u, ramp, volts(dr.rising, v));
                        w.ramp_from(3.0 * u, ramp, volts(!dr.rising, v));
                    }
                } else if *pin == dr.reset {
                    w = Wave::new(volts(dr.reset_asserted, v));
                    w.ramp_from(u, ramp, volts(!dr.reset_asserted, v));
                } else if let Some(&l) = dr.released.get(pin) {
                    w = Wave::new(volts(l, v));
                } else {
                    w = Wave::new(volts(setting[pin], v));
                }
                d += &w.spice(&net, &net);
            }
            d += &instance(c.cell, &dr.function, &tag);
        }
    }
    let _ = writeln!(d, ".tran {:e} {:e}", hold / 1000.0, hold);
    for c in cells {
        let q = c.drive.output.to_lowercase();
        for other in [0, 1] {
            let tag = format!("{}{other}", c.tag);
            let _ = writeln!(d, ".meas tran i_s{other}_{} avg i(vdd_{tag}) from={:e} to={:e}", c.tag, 0.9 * hold, hold);
            let _ = writeln!(d, ".meas tran q_end{other}_{} find v({tag}_{q}) at={:e}", c.tag, hold);
        }
    }
    d.push_str(".end\n");
    d
}

/// One cell's figures on one supply.
#[derive(Clone, Debug)]
pub struct BenchFigures {
    pub vdd: f64,
    pub rise_s: f64,
    pub fall_s: f64,
    /// Mean of the two held states.
    pub leakage_w: f64,
    /// Energy per clock from the cell's supply with the inputs still (the state kept) and with
    /// the state toggling each clock.
    pub energy_idle_j: f64,
    pub energy_toggle_j: f64,
    /// Each arc of Drive::arcs: its input and the delay from its 50% to the output's, s.
    pub arcs: Vec<(String, f64)>,
}

/// Runs both decks of one supply in `dir` and reads every cell's figures; a cell whose output
/// did not end or hold where its statement puts it is an error naming the cell and the deck.
pub fn run(kit: &Kit, cells: &[OnBench], s: &Supply, dir: &Path) -> Result<Vec<BenchFigures>> {
    let v = s.vdd();
    let name = format!("{}", s.corner.name);
    spice::prepare(kit, dir)?;
    let o = spice::run(kit, dir, &format!("report_{name}.sp"), &delay_deck(cells, s))?;
    let l = spice::run(kit, dir, &format!("report_leak_{name}.sp"), &leakage_deck(cells, s))?;
    let level = |x: f64| if x > 0.9 * v { Some(true) } else if x < 0.1 * v { Some(false) } else { None };
    let mut out = Vec::new();
    for c in cells {
        let (tag, dr, cell) = (&c.tag, c.drive, &c.cell.cell);
        let g = |n: &str| o.get(&format!("{n}_{tag}"));
        let gl = |n: &str| l.get(&format!("{n}_{tag}"));
        let (h0, h1) = (gl("q_end0")?, gl("q_end1")?);
        if level(h0) != Some(dr.out(dr.forced)) || level(h1) != Some(dr.out(!dr.forced)) {
            return Err(Error::Tool(format!("{}: {cell} is not in its held states ({} at {h0} V and {h1} V)", l.deck.display(), dr.output)));
        }
        let end = g("q_end")?;
        if level(end) != Some(dr.out(dr.forced)) {
            return Err(Error::Tool(format!("{}: {cell}'s {} did not end at {} ({end} V)", o.deck.display(), dr.output, dr.out(dr.forced) as u8)));
        }
        out.push(BenchFigures {
            vdd: v,
            rise_s: g("cq_rise")?,
            fall_s: g("cq_fall")?,
            leakage_w: -(gl("i_s0")? + gl("i_s1")?) / 2.0 * v,
            // Each window holds two clocks; the charge is drawn from the supply (negative current).
            energy_idle_j: -g("q_idle")? * v / 2.0,
            energy_toggle_j: -g("q_toggle")? * v / 2.0,
            arcs: dr.arcs.iter().enumerate().map(|(j, a)| Ok((a.pin.clone(), g(&format!("arc{j}"))?))).collect::<Result<_>>()?,
        });
    }
    Ok(out)
}

// ---------------------------------------------------------------------------------------
// Setup

/// The point and rules of the setup searches.
#[derive(Clone, Debug)]
pub struct SetupPoint {
    pub corner: BenchCorner,
    /// 20-80% slews of the clock and the data input, s.
    pub clock_slew_s: f64,
    pub data_slew_s: f64,
    pub ramp_per_slew: f64,
    pub pushout: f64,
    pub steps: u32,
}

impl SetupPoint {
    /// At the supply's corner, on the constraint axis' (SETUP_SLEW_INDEX, SETUP_SLEW_INDEX)
    /// point, with the spec's push-out and bisection steps.
    pub fn at(spec: &Spec, s: &Supply) -> Result<SetupPoint> {
        let axes = spec.corner_axes(&s.corner.name)?;
        let slew = axes.constraint_slew_ns.get(SETUP_SLEW_INDEX).ok_or_else(|| Error::Input(format!("corner {}: constraint axis too short", s.corner.name)))? * 1e-9;
        Ok(SetupPoint { corner: s.corner.clone(), clock_slew_s: slew, data_slew_s: slew, ramp_per_slew: s.ramp_per_slew, pushout: spec.liberty.constraint_pushout, steps: spec.liberty.bisection_steps })
    }
}

/// One setup search: the cell, the input and the edge it makes.
#[derive(Clone, Debug)]
pub struct SetupSearch {
    pub pin: String,
    pub rising: bool,
}

/// The setup searches of a statement: each synchronous input, rising then falling.
pub fn setup_searches(f: &Function) -> Result<Vec<SetupSearch>> {
    Ok(f.sync_pins()?.into_iter().flat_map(|pin| [true, false].map(|rising| SetupSearch { pin: pin.clone(), rising })).collect())
}

/// The times of a setup bench: slot, window of offsets, the clock edge under test, the end.
struct SetupTimes {
    slot: f64,
    lo: f64,
    hi: f64,
    t_clk: f64,
    stop: f64,
    fc: f64,
    fd: f64,
}

impl SetupTimes {
    /// `r`: the cell's clk-to-Q at this supply, s (from the delay bench), sizes the windows.
    fn new(p: &SetupPoint, r: f64) -> SetupTimes {
        let (fc, fd) = (p.clock_slew_s * p.ramp_per_slew, p.data_slew_s * p.ramp_per_slew);
        let slot = fc.max(fd) + 3.0 * r;
        let (lo, hi) = (-(fc + fd) / 2.0 - r, (fc + fd) / 2.0 + 3.0 * r);
        let t_clk = 3.0 * slot + hi + fd;
        SetupTimes { slot, lo, hi, t_clk, stop: t_clk + fc + fd + 4.0 * r, fc, fd }
    }
}

/// The deck of one step: offset `x` (None: the reference, the input settled with the others).
/// The state is set by the asynchronous input and one capture, the other inputs and the old
/// level of the input under test come in 2.5 slots, and the input moves to its new level at
/// `x` before the clock edge at t_clk.
fn setup_deck(c: &OnBench, p: &SetupPoint, t: &SetupTimes, s: &SetupSearch, x: Option<f64>) -> Result<(String, bool, bool)> {
    let (dr, f, v) = (c.drive, &c.drive.function, p.corner.vdd);
    let set = f.constraint_setting(&s.pin, s.rising, true)?;
    let captured = if s.rising { set.next_if_high } else { set.next_if_low };
    let prep = if set.iq == dr.forced { &dr.keep } else { &dr.away };
    let mut before = set.others.clone();
    before.insert(s.pin.clone(), if x.is_some() { !s.rising } else { s.rising });
    let tag = &c.tag;
    let title = match x {
        Some(x) => format!("Report bench: setup of {} {} at offset {x:e} s", s.pin, if s.rising { "rising" } else { "falling" }),
        None => format!("Report bench: setup reference of {} {}", s.pin, if s.rising { "rising" } else { "falling" }),
    };
    let mut d = head(&title, std::slice::from_ref(c), &p.corner, true);
    let _ = writeln!(d, "Vdd_{tag} vdd_{tag} 0 {v}");
    for pin in &f.inputs {
        let net = format!("{tag}_{}", pin.to_lowercase());
        let mut w;
        if *pin == dr.clock {
            w = Wave::new(volts(!dr.rising, v));
            w.ramp_centred(t.slot, t.fc, volts(dr.rising, v));
            w.ramp_centred(2.0 * t.slot, t.fc, volts(!dr.rising, v));
            w.ramp_centred(t.t_clk, t.fc, volts(dr.rising, v));
        } else if *pin == dr.reset {
            w = Wave::new(volts(dr.reset_asserted, v));
            w.ramp_centred(0.25 * t.slot, t.fd, volts(!dr.reset_asserted, v));
        } else if let Some(&l) = dr.released.get(pin) {
            w = Wave::new(volts(l, v));
        } else {
            w = Wave::new(volts(prep[pin], v));
            w.ramp_centred(2.5 * t.slot, t.fd, volts(before[pin], v));
            if let (Some(x), true) = (x, *pin == s.pin) {
                w.ramp_centred(t.t_clk - x, t.fd, volts(s.rising, v));
            }
        }
        d += &w.spice(&net, &net);
    }
    d += &instance(c.cell, f, tag);
    let q = format!("{tag}_{}", dr.output.to_lowercase());
    let _ = writeln!(d, "C{tag} {q} 0 {}f", function::LOAD_FF);
    let step = t.slot / 100.0;
    let _ = writeln!(d, ".tran {step:e} {:e} 0 {step:e}", t.stop + step);
    let _ = writeln!(d, ".meas tran q_before find v({q}) at={:e}", 2.9 * t.slot);
    let from = t.t_clk - t.fc / 2.0;
    if captured != set.iq {
        let dir = if dr.out(captured) { "rise" } else { "fall" };
        let _ = writeln!(d, ".meas tran tq when v({q})={} {dir}=1 td={from:e}", v / 2.0);
        let _ = writeln!(d, ".meas tran q_end find v({q}) at={:e}", t.stop);
    } else {
        let ext = if dr.out(set.iq) { "min" } else { "max" };
        let _ = writeln!(d, ".meas tran q_ext {ext} v({q}) from={from:e} to={:e}", t.stop);
    }
    d.push_str(".end\n");
    Ok((d, set.iq, captured))
}

/// The result of one search.
#[derive(Clone, Debug)]
pub struct Setup {
    pub search: SetupSearch,
    /// s.
    pub setup_s: f64,
    /// clk-to-Q with the input settled long before (None where the state is kept), s.
    pub reference_s: Option<f64>,
    pub runs: usize,
}

/// Searches the setup of one input edge of one cell in `dir` (prepared): a reference run, then
/// exactly `steps` bisection runs. A search that never passes or never fails did not bracket
/// the setup: an error naming the cell, the input and the folder.
pub fn setup(kit: &Kit, c: &OnBench, p: &SetupPoint, r: f64, s: &SetupSearch, dir: &Path) -> Result<Setup> {
    let t = SetupTimes::new(p, r);
    let v = p.corner.vdd;
    let what = format!("setup of {} {} on {}", s.pin, if s.rising { "rising" } else { "falling" }, c.cell.cell);
    let stem = format!("setup_{}_{}_{}", c.cell.cell, s.pin.to_lowercase(), if s.rising { "rise" } else { "fall" });
    let level = |state: bool| volts(c.drive.out(state), v);
    let judge = |x: Option<f64>, name: &str, reference: Option<f64>| -> Result<(bool, Option<f64>)> {
        let (deck, iq, captured) = setup_deck(c, p, &t, s, x)?;
        let o = spice::run(kit, dir, name, &deck)?;
        let qb = o.get("q_before")?;
        if (qb - level(iq)).abs() > 0.1 * v {
            return Err(Error::Tool(format!("{}: {what}: the output is {qb} V before the edge; the search needs it at {}", o.deck.display(), level(iq))));
        }
        if captured != iq {
            let delay = o.measures.get("tq").map(|tq| tq - t.t_clk);
            let ended = o.measures.get("q_end").is_some_and(|q| (q - level(captured)).abs() < 0.5 * v);
            let in_time = match (delay, reference) {
                (Some(d), Some(r)) => d <= (1.0 + p.pushout) * r,
                (Some(_), None) => true,
                _ => false,
            };
            Ok((ended && in_time, delay))
        } else {
            Ok(((o.get("q_ext")? - level(iq)).abs() < p.pushout * v, None))
        }
    };
    // The reference must pass: where Q switches, it gives the clk-to-Q the steps are held to.
    let (ok, reference) = judge(None, &format!("{stem}_reference.sp"), None)?;
    if !ok {
        return Err(Error::Tool(format!("{what}: the reference (input settled long before) fails, folder {}", dir.display())));
    }
    let pass = crate::characterization::grid::bisect(t.lo, t.hi, p.steps, |step, x| Ok(judge(Some(x), &format!("{stem}_{step}.sp"), reference)?.0))?
        .ok_or_else(|| Error::Tool(format!("{what}: the search did not bracket the setup in [{:e}, {:e}] s (folder {})", t.lo, t.hi, dir.display())))?;
    Ok(Setup { search: s.clone(), setup_s: pass, reference_s: reference, runs: 1 + p.steps as usize })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::signoff::extract::spice_number;
    use std::path::PathBuf;

    fn drive(cell: &str) -> Drive {
        Drive::of(cell, &crate::cells::function(cell).unwrap()).unwrap()
    }

    #[test]
    fn drives_come_from_the_statements() {
        let d = drive("dfre_1");
        assert_eq!((d.clock.as_str(), d.rising, d.reset.as_str(), d.reset_asserted, d.forced), ("CLK", true, "RESET_B", false, false));
        let lv = |m: &Levels| (m["D"], m["DE"]);
        assert_eq!((lv(&d.away), lv(&d.back), lv(&d.keep)), ((true, true), (false, true), (false, true)));
        let d = drive("dfr_1");
        assert_eq!((d.away["D"], d.back["D"], d.keep["D"]), (true, false, false));
        let s: Vec<(String, bool)> = setup_searches(&d.function).unwrap().into_iter().map(|s| (s.pin, s.rising)).collect();
        assert_eq!(s, vec![("D".into(), true), ("D".into(), false)]);
        let none = Function::ff("D", "CLK").inputs(&["D", "CLK"]).output("Q", "IQ");
        assert!(Drive::of("nor", &none).unwrap_err().to_string().contains("nor"));
    }

    /// A deck read back: every source's waveform by net, every instance's nets by pin, the
    /// measurements' parameters by name, and the other control lines.
    struct Read {
        waves: BTreeMap<String, Vec<(f64, f64)>>,
        instances: BTreeMap<String, BTreeMap<String, String>>,
        meas: BTreeMap<String, Vec<(String, f64)>>,
        tran: Vec<f64>,
        control: Vec<String>,
    }

    /// `ports`: each subckt's pins in its .subckt order.
    fn read(deck: &str, ports: &BTreeMap<String, Vec<String>>) -> Read {
        let mut r = Read { waves: BTreeMap::new(), instances: BTreeMap::new(), meas: BTreeMap::new(), tran: vec![], control: vec![] };
        let num = |w: &str| spice_number(w).unwrap_or_else(|| panic!("not a number: {w}"));
        for l in deck.lines().filter(|l| !l.starts_with('*')) {
            let w: Vec<&str> = l.split_whitespace().collect();
            match w.first().map(|x| x.chars().next().unwrap().to_ascii_uppercase()) {
                Some('V') => {
                    let rest = w[3..].join(" ");
                    let pts: Vec<f64> = match rest.strip_prefix("PWL(") {
                        Some(p) => p.trim_end_matches(')').split_whitespace().map(num).collect(),
                        None => vec![0.0, num(w[3])],
                    };
                    r.waves.insert(w[1].to_string(), pts.chunks(2).map(|c| (c[0], c[1])).collect());
                }
                Some('X') => {
                    let sub = w.last().unwrap();
                    let pins = &ports[*sub];
                    r.instances.insert(w[0].to_string(), pins.iter().cloned().zip(w[1..w.len() - 1].iter().map(|n| n.to_string())).collect());
                }
                _ if l.starts_with(".meas") => {
                    let params = w.iter().filter_map(|x| x.split_once('=')).filter(|(k, _)| *k != "val").map(|(k, v)| (k.to_string(), num(v))).collect();
                    r.meas.insert(w[2].replace("i_q", "i_s"), params);
                }
                _ if l.starts_with(".tran") => r.tran = w[1..].iter().map(|x| num(x)).collect(),
                _ if l.starts_with(".include") || l.trim().is_empty() || l.starts_with('C') => {}
                _ => r.control.push(l.to_string()),
            }
        }
        r
    }

    /// The level of a waveform at t.
    fn at(w: &[(f64, f64)], t: f64) -> f64 {
        let mut v = w[0].1;
        for p in w.windows(2) {
            if t >= p[1].0 {
                v = p[1].1;
            } else if t > p[0].0 {
                return p[0].1 + (p[1].1 - p[0].1) * (t - p[0].0) / (p[1].0 - p[0].0);
            }
        }
        v
    }

    /// Every way the written deck differs from the hand-written one: the instances (hand name,
    /// written name) get the same waveform on every input pin; the same measurements over the
    /// same windows; the same run and control lines.
    fn differences(hand: &Read, written: &Read, pairs: &[(&str, &str)], inputs: &[&str], period: f64) -> Vec<String> {
        let mut d = vec![];
        for (h, w) in pairs {
            for pin in inputs {
                let (hw, ww) = (&hand.waves[&hand.instances[*h][*pin]], &written.waves[&written.instances[*w][*pin]]);
                for t in hw.iter().chain(ww).map(|p| p.0) {
                    // Just after each breakpoint too; the hand-written times are rounded to 7 digits.
                    for t in [t, t + period * 1e-4] {
                        if (at(hw, t) - at(ww, t)).abs() > 1e-4 {
                            d.push(format!("{w} {pin} at {t:e} s: {} V, hand-written {} V", at(ww, t), at(hw, t)));
                        }
                    }
                }
            }
        }
        let close = |a: f64, b: f64| (a - b).abs() <= 1e-6 * period.max(a.abs());
        for (name, params) in &hand.meas {
            match written.meas.get(name) {
                Some(p) if p.len() == params.len() && p.iter().zip(params).all(|(x, y)| x.0 == y.0 && close(x.1, y.1)) => {}
                other => d.push(format!(".meas {name}: {other:?}, hand-written {params:?}")),
            }
        }
        if hand.meas.len() != written.meas.len() {
            d.push(format!("{} measurements, hand-written {}", written.meas.len(), hand.meas.len()));
        }
        if hand.tran.len() != written.tran.len() || hand.tran.iter().zip(&written.tran).any(|(a, b)| !close(*a, *b)) {
            d.push(format!(".tran {:?}, hand-written {:?}", written.tran, hand.tran));
        }
        if hand.control != written.control {
            d.push(format!("{:?}, hand-written {:?}", written.control, hand.control));
        }
        d
    }

    /// The decks written for skaff_dfr_1 beside sg13g2_dfrbp_1 are tests/cases/report/'s
    /// hand-written ones: the same waveform on every input of every instance, the same
    /// measurement windows, run length, step and models. Plants: D's first change in the
    /// written deck moved by one ramp, and a measurement window cut short, are caught.
    #[test]
    fn written_decks_are_the_hand_written_ones() {
        let spec = Spec::load().unwrap();
        let ours = crate::cells::function("dfr_1").unwrap();
        let peer = crate::report::kit_cell_function("sg13g2_dfrbp_1").unwrap();
        // Netlists as the benches see them (pins in Magic's order); no file is read.
        let fake = |cell: &str, pins: &[&str]| Extracted {
            cell: cell.into(),
            spice: PathBuf::from(format!("{cell}.spice")),
            pins: pins.iter().map(|p| p.to_string()).collect(),
            rc: false,
            devices: 1,
            resistors: 0,
            capacitors: 1,
            total_cap_ff: 1.0,
        };
        let (a, b) = (fake("skaff_dfr_1", &["VSS", "VDD", "CLK", "D", "Q", "RESET_B"]), fake("sg13g2_dfrbp_1", &["D", "Q", "CLK", "VSS", "RESET_B", "Q_N", "VDD"]));
        let (da, db) = (Drive::of("dfr_1", &ours).unwrap(), Drive::of("sg13g2_dfrbp_1", &peer).unwrap());
        let cells = [OnBench { tag: "a".into(), cell: &a, drive: &da }, OnBench { tag: "b".into(), cell: &b, drive: &db }];
        let to_strings = |v: &[&str]| v.iter().map(|p| p.to_string()).collect::<Vec<_>>();
        let ports: BTreeMap<String, Vec<String>> = [
            ("dut", to_strings(&["Q", "CLK", "D", "RESET_B", "VDD", "VSS"])),
            ("peer", to_strings(&["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"])),
            ("skaff_dfr_1", a.pins.clone()),
            ("sg13g2_dfrbp_1", b.pins.clone()),
        ]
        .into_iter()
        .map(|(k, v)| (k.to_string(), v))
        .collect();
        let inputs = ["CLK", "D", "RESET_B"];
        let dir = crate::spec::repo_root().join("tests/cases/report");
        let supplies = supplies(&spec, "sensor-0v3").unwrap();
        for (s, (delay, leak)) in supplies.iter().zip([("peer_0p30.sp", "peer_leak_0p30.sp"), ("peer_1p20.sp", "peer_leak_1p20.sp")]) {
            let hand = |f: &str| read(&std::fs::read_to_string(dir.join(f)).unwrap(), &ports);
            let written = read(&delay_deck(&cells, s), &ports);
            let d = differences(&hand(delay), &written, &[("X1", "Xa"), ("X2", "Xb")], &inputs, s.period_s());
            assert!(d.is_empty(), "{delay}: {d:#?}");
            let leak_pairs = [("XA0", "Xa0"), ("XA1", "Xa1"), ("XB0", "Xb0"), ("XB1", "Xb1")];
            let d = differences(&hand(leak), &read(&leakage_deck(&cells, s), &ports), &leak_pairs, &inputs, s.leak_hold_s);
            assert!(d.is_empty(), "{leak}: {d:#?}");

            // Plants.
            let mut moved = written.waves.clone();
            let w = moved.get_mut("a_d").unwrap();
            let ramp = w[2].0 - w[1].0;
            w[1].0 += ramp;
            w[2].0 += ramp;
            let planted = Read { waves: moved, instances: written.instances.clone(), meas: written.meas.clone(), tran: written.tran.clone(), control: written.control.clone() };
            let d = differences(&hand(delay), &planted, &[("X1", "Xa"), ("X2", "Xb")], &inputs, s.period_s());
            assert!(!d.is_empty() && d.iter().all(|x| x.starts_with("Xa D")), "{delay}: D moved by a ramp: {d:#?}");
            let mut cut = Read { waves: written.waves.clone(), instances: written.instances.clone(), meas: written.meas.clone(), tran: written.tran.clone(), control: written.control.clone() };
            cut.meas.get_mut("q_idle_b").unwrap()[1].1 *= 0.99;
            let d = differences(&hand(delay), &cut, &[("X1", "Xa"), ("X2", "Xb")], &inputs, s.period_s());
            assert!(d.len() == 1 && d[0].contains("q_idle_b"), "{delay}: a window cut short: {d:#?}");
        }
    }

    /// dfrs_1 beside its kit column (sg13g2_sdfbbp_1, scan tied low): after the six clocks each
    /// gets a period for its set, SET_B asserted (falling) at 0.1 T and released at 0.5 T with
    /// the clock still, RESET_B pulsed at 0.6-0.8 T; the arc is measured from SET_B falling to Q
    /// rising after 6 T, and the run is one period longer. A cell without a preset adds nothing.
    #[test]
    fn a_set_gets_a_period_of_its_own() {
        let spec = Spec::load().unwrap();
        let s = &supplies(&spec, "sensor-0v3").unwrap()[0];
        let (t, v) = (s.period_s(), s.vdd());
        let ours = crate::cells::function("dfrs_1").unwrap();
        let kit = crate::report::kit::comparisons(&spec, "dfrs_1").unwrap().remove(0);
        let fake = |cell: &str, f: &Function| Extracted {
            cell: cell.into(),
            spice: PathBuf::from(format!("{cell}.spice")),
            pins: crate::signoff::function::bench_pins(f),
            rc: false,
            devices: 1,
            resistors: 0,
            capacitors: 1,
            total_cap_ff: 1.0,
        };
        let (a, b) = (fake("skaff_dfrs_1", &ours), fake("kit_sdfbbp_1", &kit.function));
        let (da, db) = (Drive::of("dfrs_1", &ours).unwrap(), Drive::of(&kit.name, &kit.function).unwrap());
        assert_eq!((da.reset.as_str(), da.arcs.len(), da.arcs[0].pin.as_str()), ("RESET_B", 1, "SET_B"));
        let cells = [OnBench { tag: "a".into(), cell: &a, drive: &da }, OnBench { tag: "b".into(), cell: &b, drive: &db }];
        let deck = delay_deck(&cells, s);
        let ports: BTreeMap<String, Vec<String>> = [(a.cell.clone(), a.pins.clone()), (b.cell.clone(), b.pins.clone())].into_iter().collect();
        let r = read(&deck, &ports);
        assert!((r.tran[1] - 7.0 * t).abs() < 1e-6 * t, "{:?}", r.tran);
        for tag in ["a", "b"] {
            let set = &r.waves[&format!("{tag}_set_b")];
            let reset = &r.waves[&format!("{tag}_reset_b")];
            for (time, set_level, reset_level) in [(5.9, v, v), (6.2, 0.0, v), (6.55, v, v), (6.7, v, 0.0), (6.9, v, v)] {
                assert!((at(set, time * t) - set_level).abs() < 1e-9 && (at(reset, time * t) - reset_level).abs() < 1e-9, "{tag} at {time} T");
            }
            let arc = &r.meas[&format!("arc0_{tag}")];
            assert_eq!(arc.iter().map(|(k, _)| k.as_str()).collect::<Vec<_>>(), ["fall", "rise", "td"], "{tag}");
            assert!((arc[2].1 - 6.0 * t).abs() < 1e-6 * t);
        }
        // dfr_1 has no other asynchronous input: no arc, six periods.
        let dfr = Drive::of("dfr_1", &crate::cells::function("dfr_1").unwrap()).unwrap();
        let c = fake("skaff_dfr_1", &dfr.function);
        let only = [OnBench { tag: "a".into(), cell: &c, drive: &dfr }];
        let r = read(&delay_deck(&only, s), &[(c.cell.clone(), c.pins.clone())].into_iter().collect());
        assert!(dfr.arcs.is_empty() && (r.tran[1] - 6.0 * t).abs() < 1e-6 * t && !r.meas.keys().any(|k| k.starts_with("arc")));
    }
}
