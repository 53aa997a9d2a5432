//! One ngspice transient of the cell: piecewise-linear ramps on the inputs, a load on each
//! output, the corner's models, supply and temperature, and .meas lines. Times in seconds here;
//! the Liberty writer converts to its units.

use super::netlist_source::CellNetlist;
use crate::error::{Error, Result};
use std::collections::BTreeMap;

/// The corner-level settings every bench of one characterization shares.
#[derive(Debug, Clone)]
pub struct Setting {
    pub models: String,
    pub vdd: f64,
    pub temp_c: f64,
    /// Full ramp time over the 20-80% slew (1/0.6 for the spec's thresholds).
    pub ramp_per_slew: f64,
    pub netlist: CellNetlist,
    /// The mismatch draw (`.option seed=N`: the draws of a models section with mismatch
    /// depend only on it and the netlist's device order); None for a corner without one.
    pub seed: Option<u64>,
}

impl Setting {
    /// 0-100% time of a ramp whose lower-upper slew is `slew` (s).
    pub fn ramp(&self, slew: f64) -> f64 {
        slew * self.ramp_per_slew
    }
}

/// A piecewise-linear source that only moves by ramps placed at their 50% time.
#[derive(Debug, Clone)]
pub struct Pwl {
    points: Vec<(f64, f64)>,
}

impl Pwl {
    pub fn new(v0: f64) -> Pwl {
        Pwl { points: vec![(0.0, v0)] }
    }
    pub fn level(&self) -> f64 {
        self.points.last().map(|p| p.1).unwrap_or(0.0)
    }
    /// The level at t = 0.
    pub fn initial(&self) -> f64 {
        self.points.first().map(|p| p.1).unwrap_or(0.0)
    }
    /// Ramps to `to` over `full` seconds, centred on `t50`.
    pub fn ramp(&mut self, t50: f64, to: f64, full: f64) -> Result<()> {
        let (t0, t1) = (t50 - full / 2.0, t50 + full / 2.0);
        let last = self.points.last().map(|p| p.0).unwrap_or(0.0);
        if t0 < last || t0 < 0.0 {
            return Err(Error::Tool(format!("bench: ramp at {t50:e} s starts before the previous one ends ({last:e} s)")));
        }
        let from = self.level();
        self.points.push((t0, from));
        self.points.push((t1, to));
        Ok(())
    }
    /// A pulse to `to` and back whose ramps (each `full` seconds 0-100%) cross 50% at `t50`
    /// and `t50 + width`. A pulse narrower than its ramp is a triangle that turns back before
    /// it reaches `to`, with the same slopes and the same 50% crossings.
    pub fn pulse(&mut self, t50: f64, width: f64, to: f64, full: f64) -> Result<()> {
        if width <= 0.0 {
            return Err(Error::Tool(format!("bench: pulse at {t50:e} s has width {width:e} s")));
        }
        let t0 = t50 - full / 2.0;
        let last = self.points.last().map(|p| p.0).unwrap_or(0.0);
        if t0 < last || t0 < 0.0 {
            return Err(Error::Tool(format!("bench: pulse at {t50:e} s starts before the previous ramp ends ({last:e} s)")));
        }
        let from = self.level();
        self.points.push((t0, from));
        if width >= full {
            self.points.push((t50 + full / 2.0, to));
            self.points.push((t50 + width - full / 2.0, to));
        } else {
            self.points.push((t50 + width / 2.0, from + (to - from) * (0.5 + width / (2.0 * full))));
        }
        self.points.push((t50 + width + full / 2.0, from));
        Ok(())
    }
    /// The level at time t (linear between points, the last level after them).
    pub fn level_at(&self, t: f64) -> f64 {
        let mut level = self.points.first().map(|p| p.1).unwrap_or(0.0);
        for w in self.points.windows(2) {
            let ((t0, v0), (t1, v1)) = (w[0], w[1]);
            if t >= t1 {
                level = v1;
            } else if t > t0 {
                return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
            } else {
                return v0;
            }
        }
        level
    }
    /// The segments where the level moves: (start, end, rising).
    fn moves(&self) -> Vec<(f64, f64, bool)> {
        self.points.windows(2).filter(|w| w[0].1 != w[1].1).map(|w| (w[0].0, w[1].0, w[1].1 > w[0].1)).collect()
    }
    pub fn spice(&self) -> String {
        format!("PWL({})", self.values())
    }
    /// The points as `alter` and PWL take them: time value time value ...
    pub fn values(&self) -> String {
        self.points.iter().map(|(t, v)| format!("{t:e} {v:e}")).collect::<Vec<_>>().join(" ")
    }
}

/// An input edge of a bench: where `pin`'s source starts and ends moving, and which way.
#[derive(Debug, Clone, PartialEq)]
pub struct Edge {
    pub pin: String,
    pub start: f64,
    pub end: f64,
    pub rising: bool,
}

/// One transient: sources on the named input pins, a capacitive load on each output.
#[derive(Debug, Clone)]
pub struct Bench {
    pub title: String,
    pub inputs: BTreeMap<String, Pwl>,
    pub outputs: Vec<String>,
    pub load_f: f64,
    pub tstop: f64,
    pub tmax: f64,
    pub meas: Vec<String>,
    /// The settled state the transient starts from: its name and the DC solution of every
    /// node of the cell (`.nodeset`, on the bench's own net names), with every input's
    /// source at the state's level at t = 0. None: the operating point of the sources alone
    /// (every asynchronous input asserted, a state the cell has only one of).
    pub start: Option<Start>,
}

/// A settled state of the cell as a bench starts from it.
#[derive(Debug, Clone, PartialEq)]
pub struct Start {
    /// Liberty's `when` of the state, for the circuit's title.
    pub when: String,
    /// (net of the bench, volts): the outputs' nets and the cell's inner nodes (xdut.<node>).
    pub nodeset: Vec<(String, f64)>,
}

impl Bench {
    pub fn new(title: &str, outputs: &[String], load_f: f64) -> Bench {
        Bench { title: title.into(), inputs: BTreeMap::new(), outputs: outputs.to_vec(), load_f, tstop: 0.0, tmax: 0.0, meas: Vec::new(), start: None }
    }
    /// The net of an output pin (its load hangs on it through a 0 V source, `load_source`).
    pub fn out(pin: &str) -> String {
        format!("out_{}", pin.to_lowercase())
    }
    /// `v(net)` of an output pin.
    pub fn v_out(pin: &str) -> String {
        format!("v({})", Bench::out(pin))
    }
    /// The 0 V source the output's load current flows through: `i(vload_<pin>)`.
    pub fn load_current(pin: &str) -> String {
        format!("i(vload_{})", pin.to_lowercase())
    }
    pub fn input(&mut self, pin: &str, v0: f64) {
        self.inputs.insert(pin.into(), Pwl::new(v0));
    }
    pub fn ramp(&mut self, pin: &str, t50: f64, to: f64, full: f64) -> Result<()> {
        self.inputs.get_mut(pin).ok_or_else(|| Error::Tool(format!("bench: no input {pin}")))?.ramp(t50, to, full)
    }
    pub fn pulse(&mut self, pin: &str, t50: f64, width: f64, to: f64, full: f64) -> Result<()> {
        self.inputs.get_mut(pin).ok_or_else(|| Error::Tool(format!("bench: no input {pin}")))?.pulse(t50, width, to, full)
    }
    /// Every input edge of the bench, in time order.
    pub fn edges(&self) -> Vec<Edge> {
        let mut v: Vec<Edge> = self
            .inputs
            .iter()
            .flat_map(|(pin, w)| w.moves().into_iter().map(move |(start, end, rising)| Edge { pin: pin.clone(), start, end, rising }))
            .collect();
        v.sort_by(|a, b| a.start.total_cmp(&b.start));
        v
    }
    /// Time at which output `pin` crosses `v` in direction `rise` (first crossing after `after`).
    pub fn meas_cross(&mut self, name: &str, pin: &str, v: f64, rise: bool, after: f64) {
        let dir = if rise { "rise" } else { "fall" };
        self.meas.push(format!(".meas tran {name} when {}={v:e} {dir}=1 td={after:e}", Bench::v_out(pin)));
    }
    pub fn meas_at(&mut self, name: &str, node: &str, t: f64) {
        self.meas.push(format!(".meas tran {name} find {node} at={t:e}"));
    }
    pub fn meas_max(&mut self, name: &str, node: &str, from: f64, to: f64) {
        self.meas.push(format!(".meas tran {name} max {node} from={from:e} to={to:e}"));
    }
    pub fn meas_min(&mut self, name: &str, node: &str, from: f64, to: f64) {
        self.meas.push(format!(".meas tran {name} min {node} from={from:e} to={to:e}"));
    }
    pub fn meas_integ(&mut self, name: &str, node: &str, from: f64, to: f64) {
        self.meas.push(format!(".meas tran {name} integ {node} from={from:e} to={to:e}"));
    }
    pub fn meas_avg(&mut self, name: &str, node: &str, from: f64, to: f64) {
        self.meas.push(format!(".meas tran {name} avg {node} from={from:e} to={to:e}"));
    }

    /// The deck's head: models, the cell's netlist, temperature, accuracy.
    /// The deck's head: models, the cell's netlist, temperature, accuracy.
    pub fn head(s: &Setting, title: &str) -> String {
        let mut d = format!("* {title}\n");
        d.push_str(&format!("{}\n", crate::spice::models_line(&s.models)));
        d.push_str(&format!(".include {}\n", s.netlist.path.display()));
        d.push_str(&format!(".temp {}\n", s.temp_c));
        // Accuracy: reltol 1e-4 (1.2 V was 14% off with the default). The step is bounded by
        // tmax: with the default chgtol (1e-14 C, above every node charge of a flop at 0.3 V)
        // the truncation error never sets it, and a chgtol below the charges made steps
        // collapse at ramp corners (1.32 V, "timestep too small").
        d.push_str(".option reltol=1e-4\n");
        if let Some(seed) = s.seed {
            d.push_str(&format!(".option seed={seed}\n"));
        }
        d
    }

    /// The circuit the transient runs on: the cell, its supply, a source on every input (at
    /// its level at t = 0) and a load on every output (`load_f` given by `alter`), the start
    /// state's .nodeset lines. Benches of one start state share it, so that a running ngspice
    /// reads it (and the kit's model library) once; `commands` set the rest.
    pub fn circuit(&self, s: &Setting) -> Result<String> {
        let title = match &self.start {
            Some(st) => format!("{} from the settled state {}", s.netlist.subckt, st.when),
            None => format!("{} from the operating point of its sources", s.netlist.subckt),
        };
        self.netlist(s, &title, false)
    }

    /// The circuit's text with the sources and loads of `self` (`actual`) or placeholders.
    fn netlist(&self, s: &Setting, title: &str, actual: bool) -> Result<String> {
        let mut d = Bench::head(s, title);
        d.push_str(&format!("VVDD vdd 0 {:e}\nVVSS vss 0 0\n", s.vdd));
        let mut conns = Vec::new();
        for pin in &s.netlist.pins {
            let net = match pin.as_str() {
                "VDD" => "vdd".to_string(),
                "VSS" => "vss".to_string(),
                p if self.outputs.iter().any(|o| o == p) => Bench::out(p),
                p if self.inputs.contains_key(p) => format!("in{}", p.to_lowercase()),
                p => return Err(Error::Tool(format!("bench {}: pin {p} of {} has no source", self.title, s.netlist.subckt))),
            };
            conns.push(net);
        }
        for (pin, w) in &self.inputs {
            let wave = if actual { w.spice() } else { Pwl::new(w.initial()).spice() };
            d.push_str(&format!("V{} in{} 0 {wave}\n", pin.to_lowercase(), pin.to_lowercase()));
        }
        d.push_str(&format!("XDUT {} {}\n", conns.join(" "), s.netlist.subckt));
        // Each load hangs on a 0 V source, so that the charge it takes can be measured.
        let load = if actual { self.load_f } else { 1e-15 };
        for o in &self.outputs {
            let p = o.to_lowercase();
            d.push_str(&format!("VLOAD_{p} out_{p} outl_{p} 0\nCLOAD_{p} outl_{p} 0 {load:e}\n"));
        }
        if let Some(st) = &self.start {
            for (net, v) in &st.nodeset {
                d.push_str(&format!(".nodeset v({net})={v:e}\n"));
            }
        }
        Ok(d)
    }

    /// The analysis end: a little past tstop, so that a measurement at tstop lies inside the run.
    fn tran(&self) -> String {
        format!("tran {:e} {:e} 0 {:e}", self.tmax, self.tstop + self.tmax, self.tmax)
    }

    /// What a running ngspice does on `circuit` for this bench: every source and load set,
    /// the transient, the measurements.
    pub fn commands(&self) -> Vec<String> {
        let mut c = Vec::new();
        for (pin, w) in &self.inputs {
            c.push(format!("alter @v{}[pwl] = [ {} ]", pin.to_lowercase(), w.values()));
        }
        for o in &self.outputs {
            c.push(format!("alter cload_{} = {:e}", o.to_lowercase(), self.load_f));
        }
        c.push(self.tran());
        c.extend(self.meas.iter().map(|m| m.trim_start_matches('.').to_string()));
        c
    }

    /// The batch deck (`ngspice -b`) that gives the same figures as `circuit` and `commands`.
    pub fn deck(&self, s: &Setting) -> Result<String> {
        let mut d = self.netlist(s, &self.title, true)?;
        d.push_str(&format!(".{}\n", self.tran()));
        for m in &self.meas {
            d.push_str(m);
            d.push('\n');
        }
        d.push_str(".end\n");
        Ok(d)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn setting() -> Setting {
        let netlist = CellNetlist { path: "cell.spice".into(), subckt: "skaff_x".into(), pins: ["VSS", "VDD", "CLK", "D", "Q"].map(String::from).to_vec(), origin: "test".into(), width_nm: None };
        Setting { models: "mos_tt".into(), vdd: 0.3, temp_c: 25.0, ramp_per_slew: 1.0 / 0.6, netlist, seed: None }
    }

    /// The circuit a running ngspice reads holds only the start: its sources at their level at
    /// t = 0, a placeholder load, the start state's nodesets; the run's commands set the rest,
    /// and the batch deck holds all of it.
    #[test]
    fn a_circuit_is_shared_by_runs_that_differ_only_in_stimulus() {
        let s = setting();
        let make = |t: f64, load: f64| {
            let mut b = Bench::new("t", &["Q".to_string()], load);
            b.input("CLK", 0.0);
            b.input("D", 0.3);
            b.ramp("CLK", t, 0.3, 1e-8).unwrap();
            b.start = Some(Start { when: "!CLK&D&!Q".into(), nodeset: vec![("out_q".into(), 0.0), ("xdut.a_1#".into(), 0.3)] });
            b.tstop = 1e-6;
            b.tmax = 1e-9;
            b.meas_cross("tq", "Q", 0.15, true, 0.0);
            b
        };
        let (a, b) = (make(1e-7, 1e-15), make(2e-7, 2e-15));
        assert_eq!(a.circuit(&s).unwrap(), b.circuit(&s).unwrap());
        let c = a.circuit(&s).unwrap();
        assert!(c.contains("Vclk inclk 0 PWL(0e0 0e0)") && c.contains(".nodeset v(xdut.a_1#)=3e-1") && !c.contains(".tran"), "{c}");
        let cmds = b.commands();
        assert!(cmds.iter().any(|c| c.starts_with("alter @vclk[pwl] = [ 0e0 0e0 1.9") && c.ends_with(" 2.05e-7 3e-1 ]")), "{cmds:?}");
        assert!(cmds.contains(&"alter cload_q = 2e-15".to_string()) && cmds.iter().any(|c| c.starts_with("tran ")) && cmds.last().unwrap().starts_with("meas tran tq"), "{cmds:?}");
        let deck = b.deck(&s).unwrap();
        assert!(deck.contains(" 2.05e-7 3e-1)") && deck.contains("CLOAD_q outl_q 0 2e-15") && deck.contains(".tran ") && deck.contains(".nodeset"), "{deck}");
        // A bench from another state is another circuit.
        let mut other = make(1e-7, 1e-15);
        other.start = None;
        assert_ne!(other.circuit(&s).unwrap(), c);
    }
}
