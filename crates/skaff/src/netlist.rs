//! A cell's transistor topology, as its Rust source (cells/<name>/circuit.rs) gives it.
//! Widths are not part of the topology: the sizing model gives them.

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Mos {
    N,
    P,
}

/// One transistor: drain, gate, source (bulk is VSS for N and VDD for P).
/// `strength` multiplies the unit width of its type, before stack factors (1 for every
/// device of a minimum-drive cell; an output stage of a _2 cell would say 2).
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub mos: Mos,
    pub d: String,
    pub g: String,
    pub s: String,
    pub strength: f64,
}

/// A cell's circuit: ports in CDL order, supplies last, then the devices.
#[derive(Clone, Debug, PartialEq)]
pub struct Circuit {
    pub name: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub devices: Vec<Device>,
}

pub const VDD: &str = "VDD";
pub const VSS: &str = "VSS";

pub fn nmos(name: &str, d: &str, g: &str, s: &str) -> Device {
    Device { name: name.into(), mos: Mos::N, d: d.into(), g: g.into(), s: s.into(), strength: 1.0 }
}

pub fn pmos(name: &str, d: &str, g: &str, s: &str) -> Device {
    Device { name: name.into(), mos: Mos::P, d: d.into(), g: g.into(), s: s.into(), strength: 1.0 }
}

impl Device {
    /// The same device at `strength` times the unit width.
    pub fn x(mut self, strength: f64) -> Device {
        self.strength = strength;
        self
    }
}

impl Circuit {
    /// Pins in CDL order: outputs, inputs, VDD, VSS (as the kit's CDL orders them).
    pub fn pins(&self) -> Vec<String> {
        let mut v = self.outputs.clone();
        v.extend(self.inputs.iter().cloned());
        v.push(VDD.into());
        v.push(VSS.into());
        v
    }
    pub fn device(&self, name: &str) -> Option<&Device> {
        self.devices.iter().find(|d| d.name == name)
    }
    /// Every net name, pins first.
    pub fn nets(&self) -> Vec<String> {
        let mut v = self.pins();
        for d in &self.devices {
            for n in [&d.d, &d.g, &d.s] {
                if !v.contains(n) {
                    v.push(n.clone());
                }
            }
        }
        v
    }
}
