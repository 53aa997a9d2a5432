//! The extracted block in ngspice ([block.shift_0v3]): the spec's pattern is shifted in through
//! the serial input with enable high, one cycle holds with enable low (the serial input showing
//! the wrong bit), the pattern is shifted out, and an asynchronous reset clears the register.
//! After every clock edge the serial and parallel outputs are sampled and compared with a
//! reference model of the register; every pattern bit is checked at the serial output.

use crate::error::{Error, Result};
use crate::kit::Kit;
use crate::spec::BlockShift;
use crate::spice;
use std::path::Path;

/// One clock cycle of the stimulus: the inputs seen at the cycle's rising edge.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Cycle {
    pub en: bool,
    pub si: bool,
    /// Reset asserted (mid-cycle, before this edge) and held through the edge.
    pub reset: bool,
    /// The pattern bit this cycle shifts in, if any.
    pub bit: Option<usize>,
}

/// The stimulus: the pattern in, with one hold cycle in its middle (si showing the wrong bit),
/// then ones until the last pattern bit has reached the serial output, then a reset cycle.
pub fn cycles(pattern: &[bool], bits: usize) -> Vec<Cycle> {
    let half = pattern.len() / 2;
    let mut c = Vec::new();
    for (i, &b) in pattern.iter().enumerate() {
        if i == half {
            c.push(Cycle { en: false, si: !b, reset: false, bit: None });
        }
        c.push(Cycle { en: true, si: b, reset: false, bit: Some(i) });
    }
    for _ in 0..bits - 1 {
        c.push(Cycle { en: true, si: true, reset: false, bit: None });
    }
    c.push(Cycle { en: true, si: true, reset: true, bit: None });
    c
}

/// Rising clock edges at k*T (k = 1..); inputs change at the falling edges (k*T + T/2);
/// outputs are sampled at k*T + 0.45 T; a reset falls at 0.6 T into the cycle before its edge
/// and is sampled at 0.9 T.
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
        self.edge(k - 1) + 0.6 * self.period_s
    }
    pub fn reset_sample_before(&self, k: usize) -> f64 {
        self.edge(k - 1) + 0.9 * self.period_s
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
    /// The pattern bit that the serial output shows at this sample, if any.
    pub so_bit: Option<usize>,
}

/// The reference model: a `bits`-long shift register with hold and asynchronous reset. The
/// samples the outputs must match: after the initial reset, after every edge, and after each
/// reset assertion before its edge.
pub fn expected(cycles: &[Cycle], bits: usize, timing: Timing) -> Vec<Expect> {
    let mut state: Vec<(bool, Option<usize>)> = vec![(false, None); bits];
    let snap = |state: &[(bool, Option<usize>)], t_s: f64, what: String| Expect {
        t_s,
        what,
        outputs: std::iter::once(state[bits - 1].0).chain(state.iter().map(|s| s.0)).collect(),
        so_bit: state[bits - 1].1,
    };
    let mut out = vec![snap(&state, 0.45 * timing.period_s, "initial reset".into())];
    let mut in_reset = false;
    for (i, c) in cycles.iter().enumerate() {
        let k = i + 1;
        if c.reset {
            state = vec![(false, None); bits];
            if !in_reset {
                out.push(snap(&state, timing.reset_sample_before(k), format!("reset asserted before edge {k}")));
            }
        } else if c.en {
            state.rotate_right(1);
            state[0] = (c.si, c.bit);
        }
        in_reset = c.reset;
        let what = match (c.reset, c.en) {
            (true, _) => format!("edge {k} in reset"),
            (false, false) => format!("edge {k}, hold (en low)"),
            (false, true) => format!("edge {k}, shift"),
        };
        out.push(snap(&state, timing.sample_after(k), what));
    }
    out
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

/// Port names of the block: clk, rst_n, en, si in; so and q[0..bits] out; VDD, VSS.
pub fn bench(shift: &BlockShift, netlist_path: &Path, ports: &[String], top: &str, bits: usize) -> Result<Bench> {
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
    let cyc = cycles(&pattern, bits);
    let expect = expected(&cyc, bits, t);
    let outputs: Vec<String> = std::iter::once("so".to_string()).chain((0..bits).map(|i| format!("q[{i}]"))).collect();
    for p in ["clk", "rst_n", "en", "si", "VDD", "VSS"].iter().map(|s| s.to_string()).chain(outputs.iter().cloned()) {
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
    d.push_str(&format!(".temp {}\n.option reltol=1e-4\n", shift.temp_c));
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
    let en: Vec<(f64, bool)> = cyc.iter().enumerate().map(|(i, c)| (change(i + 1), c.en)).collect();
    let si: Vec<(f64, bool)> = cyc.iter().enumerate().map(|(i, c)| (change(i + 1), c.si)).collect();
    d.push_str(&pwl("en", "en", vdd, cyc[0].en, &en, tr));
    d.push_str(&pwl("si", "si", vdd, cyc[0].si, &si, tr));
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
pub fn bench_for(shift: &BlockShift, netlist_path: &Path, top: &str, bits: usize) -> Result<Bench> {
    let netlist = std::fs::read_to_string(netlist_path).map_err(|e| Error::Input(format!("{}: {e}", netlist_path.display())))?;
    let ports = subckt_ports(&netlist, top)?;
    let netlist_path = netlist_path.canonicalize()?;
    bench(shift, &netlist_path, &ports, top, bits)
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
pub fn run(kit: &Kit, shift: &BlockShift, netlist_path: &Path, top: &str, bits: usize, dir: &Path, flip_expected_bit: Option<usize>) -> Result<ShiftResult> {
    let b = bench_for(shift, netlist_path, top, bits)?;
    spice::prepare(kit, dir)?;
    let out = spice::run(kit, dir, "shift.sp", &b.deck)?;
    std::fs::write(dir.join("shift.out"), &out.stdout)?;
    judge_output(&b, &out.stdout, shift.vdd, shift.pattern.len(), flip_expected_bit)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn model_shows_every_bit_at_so_holds_and_resets() {
        let p: Vec<bool> = "1010010111000011".chars().map(|c| c == '1').collect();
        let c = cycles(&p, 4);
        assert_eq!(c.len(), 16 + 1 + 3 + 1);
        let e = expected(&c, 4, Timing { period_s: 1e-5 });
        let mut seen: Vec<usize> = e.iter().filter_map(|x| x.so_bit).collect();
        seen.dedup();
        assert_eq!(seen, (0..16).collect::<Vec<_>>());
        for x in &e {
            if let Some(b) = x.so_bit {
                assert_eq!(x.outputs[0], p[b]);
            }
        }
        // The hold edge keeps the state of the edge before it.
        let hold = e.iter().position(|x| x.what.contains("hold")).unwrap();
        assert_eq!(e[hold].outputs, e[hold - 1].outputs);
        // Ones before the reset, zeros after it.
        let r = e.iter().position(|x| x.what.contains("reset asserted")).unwrap();
        assert!(e[r - 1].outputs.iter().all(|&b| b));
        assert!(e[r].outputs.iter().all(|&b| !b) && e[r + 1].outputs.iter().all(|&b| !b));
    }

    #[test]
    fn cut_replaces_one_pin_net() {
        let n = ".subckt ff CLK D Q VDD VSS\n.ends\n.subckt top a b VDD VSS\nX1 c a\n+ q VDD VSS ff\nX2 c q b VDD VSS ff\n.ends\n";
        let cut = cut_instance_pin(n, "top", "ff", "D", 1).unwrap();
        assert!(cut.contains("X1 c a q VDD VSS ff\nX2 c skaff_cut_net b VDD VSS ff\nRskaff_cut skaff_cut_net VSS 1e9\n"), "{cut}");
        assert!(cut_instance_pin(n, "top", "ff", "D", 2).is_err());
    }
}
