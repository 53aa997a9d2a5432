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
        let mut s = String::from("PWL(");
        for (i, (t, v)) in self.points.iter().enumerate() {
            if i > 0 {
                s.push(' ');
            }
            s.push_str(&format!("{t:e} {v:e}"));
        }
        s.push(')');
        s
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
}

impl Bench {
    pub fn new(title: &str, outputs: &[String], load_f: f64) -> Bench {
        Bench { title: title.into(), inputs: BTreeMap::new(), outputs: outputs.to_vec(), load_f, tstop: 0.0, tmax: 0.0, meas: Vec::new() }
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
    pub fn head(s: &Setting, title: &str) -> String {
        let mut d = format!("* {title}\n");
        d.push_str(&format!("{}\n", crate::spice::models_line(&s.models)));
        d.push_str(&format!(".include {}\n", s.netlist.path.display()));
        d.push_str(&format!(".temp {}\n", s.temp_c));
        // Accuracy: reltol 1e-4 (1.2 V was 14% off with the default); the step is bounded by tmax.
        d.push_str(".option reltol=1e-4\n");
        d
    }

    /// The deck: sources named V<pin> on nets in<pin> (lower case), the supply VVDD, a load on
    /// each output's net out_<pin>.
    pub fn deck(&self, s: &Setting) -> Result<String> {
        let mut d = Bench::head(s, &self.title);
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
            d.push_str(&format!("V{} in{} 0 {}\n", pin.to_lowercase(), pin.to_lowercase(), w.spice()));
        }
        d.push_str(&format!("XDUT {} {}\n", conns.join(" "), s.netlist.subckt));
        // Each load hangs on a 0 V source, so that the charge it takes can be measured.
        for o in &self.outputs {
            let p = o.to_lowercase();
            d.push_str(&format!("VLOAD_{p} out_{p} outl_{p} 0\nCLOAD_{p} outl_{p} 0 {:e}\n", self.load_f));
        }
        // A little past tstop, so that a measurement at tstop lies inside the run.
        d.push_str(&format!(".tran {:e} {:e} 0 {:e}\n", self.tmax, self.tstop + self.tmax, self.tmax));
        for m in &self.meas {
            d.push_str(m);
            d.push('\n');
        }
        d.push_str(".end\n");
        Ok(d)
    }
}
