//! The extracted block in ngspice ([block.shift_0v3]). After the initial reset the spec's pattern
//! is shifted in through the scan input with se high (en toggling, din showing noise: scan
//! ignores both) and out at the scan output, every pattern bit checked there; the scan-out fill
//! leaves the register in a state from which the functional shifts that follow (se low, en high,
//! din) make every flop capture a 0 and a 1 through D, the hold cycles (en low) keep every flop
//! against a different input, and the register ends at the inverse of its reset value; an
//! asynchronous reset then drives every flop to the reset value. After every clock edge the scan
//! and parallel outputs are sampled and compared with a reference model of the register
//! (block/src/skaff_shift16.v); coverage_gaps shows that the stimulus does all of this.

use crate::error::{Error, Result};
use crate::kit::Kit;
use crate::spec::BlockShift;
use crate::spice;
use std::path::Path;

/// One clock cycle of the stimulus: the inputs seen at the cycle's rising edge.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Cycle {
    pub en: bool,
    pub se: bool,
    pub si: bool,
    pub din: bool,
    /// Reset asserted (mid-cycle, before this edge) and held through the edge.
    pub reset: bool,
    /// The pattern bit that si carries in this cycle, if any.
    pub bit: Option<usize>,
}

/// How a flop took its value at an edge (the model's record, for the coverage of the stimulus).
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Capture {
    Scan,
    Function,
    /// en and se low, with the functional input differing from the flop's state.
    HoldAgainst,
    Reset,
}

/// The stimulus for a register that resets to `reset` (bit i at index i; its length is the bit
/// count), with n functional shifts (n >= 4: a flop sees a period of the reset value pass):
/// 1. scan: the pattern in through si (se high, en toggling, din the inverse of si), then a fill
///    until the last pattern bit is at so. The fill leaves the chain in the state F that n
///    functional shifts turn into the inverse of the reset value, F[j] = !reset[j + n], so that
///    the reset drives every flop;
/// 2. function: n shifts (se low, en high, din the bits that end in q[0..n] inverted from the
///    reset value), each followed by a hold (en low, din and si the other value of q[0]);
/// 3. an asynchronous reset.
pub fn cycles(pattern: &[bool], reset: &[bool]) -> Result<Vec<Cycle>> {
    let bits = reset.len();
    let last = *pattern.last().ok_or_else(|| Error::Input("block shift: empty pattern".into()))?;
    if pattern.len() < bits {
        return Err(Error::Input(format!("block shift: a pattern of {} bits does not fill the {bits}-bit chain", pattern.len())));
    }
    // F[0] is the last pattern bit: n is the first count from 4 with !reset[n] equal to it.
    let n = (4..bits).find(|&n| reset[n] != last).ok_or_else(|| Error::Input(format!("block shift: no shift count brings pattern bit {} to the inverse of the reset value", last as u8)))?;
    let target = |j: usize| !reset[(j + n) % bits];
    let mut c = Vec::new();
    for (i, &b) in pattern.iter().enumerate() {
        c.push(Cycle { en: i % 2 == 1, se: true, si: b, din: !b, reset: false, bit: Some(i) });
    }
    for j in 1..bits {
        let fill = target(j);
        c.push(Cycle { en: j % 2 == 0, se: true, si: fill, din: !fill, reset: false, bit: None });
    }
    let mut q0 = last;
    for k in 1..=n {
        let din = !reset[n - k];
        c.push(Cycle { en: true, se: false, si: !din, din, reset: false, bit: None });
        q0 = din;
        c.push(Cycle { en: false, se: false, si: !q0, din: !q0, reset: false, bit: None });
    }
    c.push(Cycle { en: true, se: false, si: !q0, din: !q0, reset: true, bit: None });
    Ok(c)
}

/// Rising clock edges at k*T (k = 1..); inputs change at the falling edges (k*T + T/2);
/// outputs are sampled at k*T + 0.45 T; a reset falls with the inputs, at the falling edge
/// before its rising edge, and is sampled 0.45 T later, before the rising edge: at 0.3 V the
/// kit's input and fanout buffers of rst_n take microseconds (the routed skaff_shift16 missed
/// a sample 0.3 T after the fall, measured 2026-12-18).
#[derive(Debug, Clone, Copy)]
pub struct Timing {
    pub period_s: f64,
}

impl Timing {
    pub fn edge(&self, k: usize) -> f64 {
        k as f64 * self.period_s
    }
    pub fn sample_after(&self, k: usize) -> f64 {
        self.edge(k) + 0.45 * self.period_s
    }
    pub fn reset_fall_before(&self, k: usize) -> f64 {
        self.edge(k - 1) + 0.5 * self.period_s
    }
    pub fn reset_sample_before(&self, k: usize) -> f64 {
        self.edge(k - 1) + 0.95 * self.period_s
    }
    /// The initial reset is released at T/2, before the first edge.
    pub fn initial_reset_release(&self) -> f64 {
        0.5 * self.period_s
    }
}

/// What the outputs must show at one sample time.
#[derive(Debug, Clone, PartialEq)]
pub struct Expect {
    pub t_s: f64,
    pub what: String,
    /// so, then q[0], q[1], ...
    pub outputs: Vec<bool>,
    /// The pattern bit that the scan output shows at this sample, if any.
    pub so_bit: Option<usize>,
}

/// The reference model of block/src/skaff_shift16.v: `reset` is the register's reset value
/// (bit i at index i); so is q[0]. Se high shifts the chain toward bit 0 (q[i] <= q[i+1],
/// q[last] <= si), else en high shifts q[i] <= q[i-1], q[0] <= din, else the register holds.
/// The samples the outputs must match: after the initial reset, after every edge, and after
/// each reset assertion before its edge; and each flop's capture record (flop, path, value).
pub fn model(cycles: &[Cycle], reset: &[bool], timing: Timing) -> (Vec<Expect>, Vec<(usize, Capture, bool)>) {
    let bits = reset.len();
    let reset_state: Vec<(bool, Option<usize>)> = reset.iter().map(|&b| (b, None)).collect();
    let mut state = reset_state.clone();
    let snap = |state: &[(bool, Option<usize>)], t_s: f64, what: String| Expect {
        t_s,
        what,
        outputs: std::iter::once(state[0].0).chain(state.iter().map(|s| s.0)).collect(),
        so_bit: state[0].1,
    };
    let mut out = vec![snap(&state, 0.45 * timing.period_s, "initial reset".into())];
    let mut captures = Vec::new();
    let mut in_reset = false;
    for (i, c) in cycles.iter().enumerate() {
        let k = i + 1;
        let old = state.clone();
        if c.reset {
            state = reset_state.clone();
            for (f, s) in state.iter().enumerate() {
                if s.0 != old[f].0 {
                    captures.push((f, Capture::Reset, s.0));
                }
            }
            if !in_reset {
                out.push(snap(&state, timing.reset_sample_before(k), format!("reset asserted before edge {k}")));
            }
        } else if c.se {
            for f in 0..bits {
                state[f] = if f + 1 < bits { old[f + 1] } else { (c.si, c.bit) };
                captures.push((f, Capture::Scan, state[f].0));
            }
        } else if c.en {
            for f in 0..bits {
                state[f] = if f == 0 { (c.din, None) } else { old[f - 1] };
                captures.push((f, Capture::Function, state[f].0));
            }
        } else {
            for f in 0..bits {
                let input = if f == 0 { c.din } else { old[f - 1].0 };
                if input != old[f].0 {
                    captures.push((f, Capture::HoldAgainst, old[f].0));
                }
            }
        }
        in_reset = c.reset;
        let what = match (c.reset, c.se, c.en) {
            (true, _, _) => format!("edge {k} in reset"),
            (false, true, _) => format!("edge {k}, scan"),
            (false, false, false) => format!("edge {k}, hold (en low)"),
            (false, false, true) => format!("edge {k}, shift"),
        };
        out.push(snap(&state, timing.sample_after(k), what));
    }
    (out, captures)
}

/// What the stimulus fails to make a flop do: each flop must take a 0 and a 1 through the scan
/// path and through the functional path, hold a 0 and a 1 against a differing input, and be
/// driven to its reset value by the asynchronous reset from the other value. Empty: full cover.
pub fn coverage_gaps(captures: &[(usize, Capture, bool)], reset: &[bool]) -> Vec<String> {
    let mut gaps = Vec::new();
    for (f, &r) in reset.iter().enumerate() {
        let mut want = vec![];
        for path in [Capture::Scan, Capture::Function, Capture::HoldAgainst] {
            want.push((path, false));
            want.push((path, true));
        }
        want.push((Capture::Reset, r));
        for (path, value) in want {
            if !captures.contains(&(f, path, value)) {
                gaps.push(format!("q[{f}] never takes {} by {path:?}", value as u8));
            }
        }
    }
    gaps
}

/// A PWL source: `levels[i]` holds from `times[i]` on, edges `tr` long.
fn pwl(name: &str, node: &str, vdd: f64, start: bool, changes: &[(f64, bool)], tr: f64) -> String {
    let v = |b: bool| if b { vdd } else { 0.0 };
    let mut s = format!("V{name} {node} 0 PWL(0 {:.4}", v(start));
    let mut level = start;
    for &(t, b) in changes {
        if b != level {
            s.push_str(&format!(" {:.6e} {:.4} {:.6e} {:.4}", t, v(level), t + tr, v(b)));
            level = b;
        }
    }
    s.push_str(")\n");
    s
}

/// The ports of `.subckt top ...` in an extracted netlist.
pub fn subckt_ports(netlist: &str, top: &str) -> Result<Vec<String>> {
    let lines = joined_lines(netlist);
    for l in &lines {
        let w: Vec<&str> = l.split_whitespace().collect();
        if w.len() >= 2 && w[0].eq_ignore_ascii_case(".subckt") && w[1] == top {
            return Ok(w[2..].iter().filter(|p| !p.contains('=')).map(|s| s.to_string()).collect());
        }
    }
    Err(Error::Input(format!("extracted netlist has no .subckt {top}")))
}

/// SPICE lines with their `+` continuations joined.
fn joined_lines(netlist: &str) -> Vec<String> {
    let mut out: Vec<String> = Vec::new();
    for l in netlist.lines() {
        match (l.strip_prefix('+'), out.last_mut()) {
            (Some(rest), Some(prev)) => {
                prev.push(' ');
                prev.push_str(rest.trim());
            }
            _ => out.push(l.to_string()),
        }
    }
    out
}

/// The planted fault: the net on pin `pin` of the `nth` instance of `cell` in `top` is cut
/// from the rest of its net (the pin gets a net of its own, held at VSS through 1 GOhm so that
/// the operating point exists).
pub fn cut_instance_pin(netlist: &str, top: &str, cell: &str, pin: &str, nth: usize) -> Result<String> {
    let lines = joined_lines(netlist);
    let pins = subckt_ports(netlist, cell)?;
    let at = pins.iter().position(|p| p == pin).ok_or_else(|| Error::Input(format!("{cell} has no pin {pin}")))?;
    let mut in_top = false;
    let mut seen = 0usize;
    let mut cut = None;
    let mut out = Vec::new();
    for l in lines {
        let w: Vec<&str> = l.split_whitespace().collect();
        if w.len() >= 2 && w[0].eq_ignore_ascii_case(".subckt") {
            in_top = w[1] == top;
        }
        if in_top && cut.is_none() && w.first().is_some_and(|x| x.starts_with(['X', 'x'])) && w.last() == Some(&cell) {
            if seen == nth {
                let mut w: Vec<String> = w.iter().map(|s| s.to_string()).collect();
                let old = std::mem::replace(&mut w[1 + at], "skaff_cut_net".to_string());
                cut = Some(format!("{} {pin} (was {old})", w[0]));
                out.push(w.join(" "));
                out.push("Rskaff_cut skaff_cut_net VSS 1e9".to_string());
                continue;
            }
            seen += 1;
        }
        out.push(l);
    }
    match cut {
        Some(_) => Ok(out.join("\n") + "\n"),
        None => Err(Error::Input(format!("{top} has no instance {nth} of {cell}"))),
    }
}

/// The deck and the samples it measures.
pub struct Bench {
    pub deck: String,
    pub expect: Vec<Expect>,
    pub outputs: Vec<String>,
}

/// The block's inputs (block/src/skaff_shift16.v); its outputs are so and q[0..bits].
pub const INPUTS: [&str; 6] = ["clk", "rst_n", "en", "se", "si", "din"];

/// The bench of the block whose reset value is `reset` (bit i at index i).
pub fn bench(shift: &BlockShift, netlist_path: &Path, ports: &[String], top: &str, reset: &[bool]) -> Result<Bench> {
    let pattern: Vec<bool> = shift
        .pattern
        .chars()
        .map(|c| match c {
            '0' => Ok(false),
            '1' => Ok(true),
            _ => Err(Error::Input(format!("spec: block pattern '{}' holds '{c}'", shift.pattern))),
        })
        .collect::<Result<_>>()?;
    let t = Timing { period_s: 1.0 / shift.clock_hz };
    let bits = reset.len();
    let cyc = cycles(&pattern, reset)?;
    let (expect, _) = model(&cyc, reset, t);
    let outputs: Vec<String> = std::iter::once("so".to_string()).chain((0..bits).map(|i| format!("q[{i}]"))).collect();
    for p in INPUTS.iter().chain(&["VDD", "VSS"]).map(|s| s.to_string()).chain(outputs.iter().cloned()) {
        if !ports.contains(&p) {
            return Err(Error::Input(format!("{top} in {} has no port {p} (ports: {})", netlist_path.display(), ports.join(" "))));
        }
    }
    // Node names of the bench: brackets out (q[0] -> q0).
    let node = |p: &str| if p == "VSS" { "0".to_string() } else { p.replace(['[', ']'], "") };
    let tr = t.period_s / 200.0;
    let vdd = shift.vdd;
    let n = cyc.len();
    let t_stop = t.edge(n) + 0.6 * t.period_s;

    let mut d = format!("* {top}: extracted block, shift of the spec pattern {} at {vdd} V, {} C, {}\n", shift.pattern, shift.temp_c, shift.models);
    d.push_str(&spice::models_line(&shift.models));
    d.push('\n');
    d.push_str(&format!(".include {}\n", netlist_path.display()));
    // Gear integration: with the trapezoidal rule the routed block stopped on "Timestep too
    // small" at an output while en and the clock switched together (measured 2026-12-16).
    // reltol 1e-4: at ngspice's default 1e-3 (1,944 time points, 74 s) skaff_shift16 stopped on
    // "Timestep too small" at the rst_n fanout buffer's output, as it did with itl4=100, a
    // 0.5 us step limit or rshunt=1e9; at 1e-4 it runs through (6,743 points, 205 s; measured
    // 2026-12-18).
    d.push_str(&format!(".temp {}\n.option reltol=1e-4 method=gear\n", shift.temp_c));
    d.push_str(&format!("Vdd VDD 0 {vdd}\n"));
    let call: Vec<String> = ports.iter().map(|p| node(p)).collect();
    d.push_str(&format!("Xblock {} {top}\n", call.join(" ")));
    for o in &outputs {
        d.push_str(&format!("Cload_{} {} 0 5f\n", node(o), node(o)));
    }
    // Clock: low until T, rising at k*T, falling at k*T + T/2.
    let mut clk = Vec::new();
    for k in 1..=n {
        clk.push((t.edge(k), true));
        clk.push((t.edge(k) + 0.5 * t.period_s, false));
    }
    d.push_str(&pwl("clk", "clk", vdd, false, &clk, tr));
    // Data for edge k from the falling edge before it (from t = 0 for the first).
    let change = |k: usize| if k == 1 { 0.0 } else { t.edge(k - 1) + 0.5 * t.period_s };
    type Level = fn(&Cycle) -> bool;
    let input: [(&str, Level); 4] = [("en", |c| c.en), ("se", |c| c.se), ("si", |c| c.si), ("din", |c| c.din)];
    for (name, level) in input {
        let changes: Vec<(f64, bool)> = cyc.iter().enumerate().map(|(i, c)| (change(i + 1), level(c))).collect();
        d.push_str(&pwl(name, name, vdd, level(&cyc[0]), &changes, tr));
    }
    let mut rst = vec![(t.initial_reset_release(), true)];
    for (i, c) in cyc.iter().enumerate() {
        let k = i + 1;
        let was = i > 0 && cyc[i - 1].reset;
        if c.reset && !was {
            rst.push((t.reset_fall_before(k), false));
        } else if !c.reset && was {
            rst.push((t.edge(k - 1) + 0.25 * t.period_s, true));
        }
    }
    d.push_str(&pwl("rst", "rst_n", vdd, false, &rst, tr));
    d.push_str(&format!(".tran {:.6e} {:.6e}\n", t.period_s / 100.0, t_stop));
    for (s, e) in expect.iter().enumerate() {
        for o in &outputs {
            d.push_str(&format!(".meas tran v_{s}_{} FIND v({}) AT={:.6e}\n", node(o), node(o), e.t_s));
        }
    }
    d.push_str(".end\n");
    Ok(Bench { deck: d, expect, outputs })
}

/// The outcome: every sample compared, the failures named.
#[derive(Debug, Clone)]
pub struct ShiftResult {
    pub samples: usize,
    /// Pattern bits seen (and checked) at the serial output.
    pub so_bits_checked: Vec<usize>,
    pub failures: Vec<String>,
}

/// Compares measured voltages with the expectation: a 1 above 0.8 VDD, a 0 below 0.2 VDD.
/// `flip_expected_bit` inverts the expectation of one pattern bit at the serial output (the
/// planted case that must fail).
pub fn judge(bench: &Bench, measured: &dyn Fn(&str) -> Result<f64>, vdd: f64, flip_expected_bit: Option<usize>) -> Result<ShiftResult> {
    let mut failures = Vec::new();
    let mut so_bits = Vec::new();
    for (s, e) in bench.expect.iter().enumerate() {
        if let Some(b) = e.so_bit
            && !so_bits.contains(&b)
        {
            so_bits.push(b);
        }
        for (j, o) in bench.outputs.iter().enumerate() {
            let v = measured(&format!("v_{s}_{}", o.replace(['[', ']'], "")))?;
            let mut want = e.outputs[j];
            if j == 0 && e.so_bit.is_some() && e.so_bit == flip_expected_bit {
                want = !want;
            }
            let got = if v > 0.8 * vdd {
                Some(true)
            } else if v < 0.2 * vdd {
                Some(false)
            } else {
                None
            };
            if got != Some(want) {
                failures.push(format!("{} at {:.2} us ({}): {o} = {:.3} V, want {}", s, e.t_s * 1e6, e.what, v, want as u8));
            }
        }
    }
    Ok(ShiftResult { samples: bench.expect.len(), so_bits_checked: so_bits, failures })
}

/// Builds the bench for an extracted netlist (the same bench for every run of that netlist).
pub fn bench_for(shift: &BlockShift, netlist_path: &Path, top: &str, reset: &[bool]) -> Result<Bench> {
    let netlist = std::fs::read_to_string(netlist_path).map_err(|e| Error::Input(format!("{}: {e}", netlist_path.display())))?;
    let ports = subckt_ports(&netlist, top)?;
    let netlist_path = netlist_path.canonicalize()?;
    bench(shift, &netlist_path, &ports, top, reset)
}

/// Judges ngspice's printed output of a bench (its .meas lines).
pub fn judge_output(bench: &Bench, stdout: &str, vdd: f64, n_bits: usize, flip_expected_bit: Option<usize>) -> Result<ShiftResult> {
    let m = spice::parse_measures(stdout);
    let get = |name: &str| m.get(&name.to_lowercase()).copied().ok_or_else(|| Error::Tool(format!("shift bench: measurement {name} missing")));
    let result = judge(bench, &get, vdd, flip_expected_bit)?;
    if result.so_bits_checked.len() != n_bits {
        return Err(Error::Tool(format!("shift bench checks {} of the {n_bits} pattern bits at so", result.so_bits_checked.len())));
    }
    Ok(result)
}

/// Runs the shift on an extracted netlist in `dir` through the spice runner; ngspice's output
/// is kept as dir/shift.out so that the result can be judged again.
pub fn run(kit: &Kit, shift: &BlockShift, netlist_path: &Path, top: &str, reset: &[bool], dir: &Path, flip_expected_bit: Option<usize>) -> Result<ShiftResult> {
    let b = bench_for(shift, netlist_path, top, reset)?;
    spice::prepare(kit, dir)?;
    let out = spice::run(kit, dir, "shift.sp", &b.deck)?;
    std::fs::write(dir.join("shift.out"), &out.stdout)?;
    judge_output(&b, &out.stdout, shift.vdd, shift.pattern.len(), flip_expected_bit)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn bits(s: &str) -> Vec<bool> {
        s.chars().map(|c| c == '1').collect()
    }

    /// The block's reset value 16'h8888, bit i at index i.
    fn reset() -> Vec<bool> {
        (0..16).map(|i| i % 4 == 3).collect()
    }

    #[test]
    fn model_shows_every_bit_at_so_and_covers_every_flop() {
        let p = bits("1010010111000011");
        let r = reset();
        let c = cycles(&p, &r).unwrap();
        // 16 in, 15 fill, 4 shifts with a hold each, the reset.
        assert_eq!(c.len(), 16 + 15 + 8 + 1);
        let (e, captures) = model(&c, &r, Timing { period_s: 1e-5 });
        let mut seen: Vec<usize> = e.iter().filter_map(|x| x.so_bit).collect();
        seen.dedup();
        assert_eq!(seen, (0..16).collect::<Vec<_>>());
        for x in &e {
            if let Some(b) = x.so_bit {
                assert_eq!(x.outputs[0], p[b]);
            }
        }
        // After 16 scan edges q shows the pattern, its first bit at q[0].
        assert_eq!(&e[16].outputs[1..], &p[..], "{}", e[16].what);
        // A hold edge keeps the state of the edge before it.
        let hold = e.iter().position(|x| x.what.contains("hold")).unwrap();
        assert_eq!(e[hold].outputs, e[hold - 1].outputs);
        // The reset: from the inverse of the reset value to it, before and at the edge.
        let at = e.iter().position(|x| x.what.contains("reset asserted")).unwrap();
        assert!(e[at - 1].outputs[1..].iter().zip(&r).all(|(q, r)| q != r), "{:?}", e[at - 1].outputs);
        assert_eq!(&e[at].outputs[1..], &r[..]);
        assert_eq!(&e[0].outputs[1..], &r[..], "initial reset");
        let gaps = coverage_gaps(&captures, &r);
        assert!(gaps.is_empty(), "{gaps:?}");
    }

    /// Each part of the stimulus is needed: without the holds, with the scan phase only, or
    /// with the reset left out the cover has gaps; and a pattern shorter than the chain is refused.
    #[test]
    fn coverage_finds_each_missing_part() {
        let p = bits("1010010111000011");
        let r = reset();
        let full = cycles(&p, &r).unwrap();
        let t = Timing { period_s: 1e-5 };
        let no_holds: Vec<Cycle> = full.iter().copied().filter(|c| c.se || c.en || c.reset).collect();
        let scan_only: Vec<Cycle> = full.iter().copied().filter(|c| c.se).collect();
        let no_reset: Vec<Cycle> = full.iter().copied().filter(|c| !c.reset).collect();
        for (name, cyc, kind) in [("no holds", &no_holds, "HoldAgainst"), ("scan only", &scan_only, "Function"), ("no reset", &no_reset, "Reset")] {
            let gaps = coverage_gaps(&model(cyc, &r, t).1, &r);
            for f in 0..16 {
                assert!(gaps.iter().any(|g| g.starts_with(&format!("q[{f}] ")) && g.contains(kind)), "{name}: q[{f}] {kind}: {gaps:?}");
            }
        }
        assert!(cycles(&p[..15], &r).is_err());
        assert!(cycles(&[], &r).is_err());
    }

    #[test]
    fn cut_replaces_one_pin_net() {
        let n = ".subckt ff CLK D Q VDD VSS\n.ends\n.subckt top a b VDD VSS\nX1 c a\n+ q VDD VSS ff\nX2 c q b VDD VSS ff\n.ends\n";
        let cut = cut_instance_pin(n, "top", "ff", "D", 1).unwrap();
        assert!(cut.contains("X1 c a q VDD VSS ff\nX2 c skaff_cut_net b VDD VSS ff\nRskaff_cut skaff_cut_net VSS 1e9\n"), "{cut}");
        assert!(cut_instance_pin(n, "top", "ff", "D", 2).is_err());
    }
}
