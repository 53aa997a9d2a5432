//! Series stacks from a cell's topology. An internal node of a stack is a net that is no pin and
//! no rail, drives no gate, and joins exactly two channel terminals of the same device type.
//! Devices joined through such nodes form one chain; a chain with one end on the rail is a
//! pull-up or pull-down stack, any other device (a transmission gate) is a pass device (n = 1).
//! Parallel devices share both their nodes, so they are never joined: each is its own stack.

use crate::error::{Error, Result};
use crate::netlist::{Circuit, Device, Mos, VDD, VSS};
use std::collections::BTreeMap;

#[derive(Debug, Clone, PartialEq)]
pub struct StackTopo {
    /// Device names, from the rail (or, for a chain off the rails, from its first device) to the output.
    pub devices: Vec<String>,
    pub mos: Mos,
    /// True when the chain starts on the device type's rail (VSS for N, VDD for P).
    pub from_rail: bool,
}

impl StackTopo {
    pub fn n(&self) -> usize {
        self.devices.len()
    }
}

pub fn rail(mos: Mos) -> &'static str {
    match mos {
        Mos::N => VSS,
        Mos::P => VDD,
    }
}

/// Nets that are inside a stack (see the module comment).
pub fn internal_nodes(circuit: &Circuit) -> Vec<String> {
    let pins = circuit.pins();
    let mut channels: BTreeMap<&str, Vec<Mos>> = BTreeMap::new();
    let mut gates: Vec<&str> = Vec::new();
    for d in &circuit.devices {
        gates.push(&d.g);
        channels.entry(&d.d).or_default().push(d.mos);
        channels.entry(&d.s).or_default().push(d.mos);
    }
    channels
        .into_iter()
        .filter(|(net, types)| {
            !pins.iter().any(|p| p == net) && !gates.contains(net) && types.len() == 2 && types[0] == types[1]
        })
        .map(|(net, _)| net.to_string())
        .collect()
}

fn other_end<'a>(d: &'a Device, net: &str) -> &'a str {
    if d.d == net { &d.s } else { &d.d }
}

/// Every stack of the circuit, in the order of their first device in the circuit; each device is
/// in exactly one stack.
pub fn find_stacks(circuit: &Circuit) -> Result<Vec<StackTopo>> {
    let internal = internal_nodes(circuit);
    let is_internal = |n: &str| internal.iter().any(|i| i == n);
    let mut seen = vec![false; circuit.devices.len()];
    let mut stacks = Vec::new();
    for (i0, d0) in circuit.devices.iter().enumerate() {
        if seen[i0] {
            continue;
        }
        if d0.d == d0.s {
            return Err(Error::Input(format!("cell {}: device {} has drain and source on one net", circuit.name, d0.name)));
        }
        // Collect the chain through internal nodes, both ways from d0.
        let mut chain = vec![i0];
        seen[i0] = true;
        let mut frontier: Vec<(usize, String)> =
            [&d0.d, &d0.s].into_iter().filter(|n| is_internal(n)).map(|n| (i0, n.clone())).collect();
        while let Some((from, net)) = frontier.pop() {
            for (j, dj) in circuit.devices.iter().enumerate() {
                if j != from && !seen[j] && (dj.d == net || dj.s == net) {
                    seen[j] = true;
                    chain.push(j);
                    let next = other_end(dj, &net);
                    if is_internal(next) {
                        frontier.push((j, next.to_string()));
                    }
                }
            }
        }
        // Order the chain from its end: the device on the rail, else the first end device in circuit order.
        let ends: Vec<usize> = chain
            .iter()
            .copied()
            .filter(|&k| {
                let d = &circuit.devices[k];
                !(is_internal(&d.d) && is_internal(&d.s))
            })
            .collect();
        let mos = d0.mos;
        let rail_end = ends.iter().copied().find(|&k| {
            let d = &circuit.devices[k];
            d.s == rail(mos) || d.d == rail(mos)
        });
        let start = rail_end.or_else(|| ends.iter().copied().min()).unwrap_or(i0);
        let mut ordered = vec![start];
        let sd = &circuit.devices[start];
        let mut net = if is_internal(&sd.d) { sd.d.clone() } else if is_internal(&sd.s) { sd.s.clone() } else { String::new() };
        while !net.is_empty() {
            let last = *ordered.last().unwrap();
            let Some(&k) = chain.iter().find(|&&k| k != last && !ordered.contains(&k) && {
                let d = &circuit.devices[k];
                d.d == net || d.s == net
            }) else {
                break;
            };
            ordered.push(k);
            let next = other_end(&circuit.devices[k], &net).to_string();
            net = if is_internal(&next) { next } else { String::new() };
        }
        if ordered.len() != chain.len() {
            return Err(Error::Input(format!("cell {}: devices around {} do not form a series chain", circuit.name, d0.name)));
        }
        stacks.push(StackTopo {
            devices: ordered.iter().map(|&k| circuit.devices[k].name.clone()).collect(),
            mos,
            from_rail: rail_end.is_some(),
        });
    }
    Ok(stacks)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::{nmos, pmos};

    #[test]
    fn nand_stack_parallel_pull_up_and_pass_gate() {
        let c = Circuit {
            name: "t".into(),
            inputs: vec!["A".into(), "B".into(), "C".into()],
            outputs: vec!["Y".into()],
            devices: vec![
                nmos("MN0", "Y", "A", "x"),
                nmos("MN1", "x", "B", VSS),
                pmos("MP0", "Y", "A", VDD),
                pmos("MP1", "Y", "B", VDD),
                nmos("MT", "Y", "C", "A"),
                nmos("M3a", "Y", "A", "y1"),
                nmos("M3b", "y1", "B", "y2"),
                nmos("M3c", "y2", "C", VSS),
            ],
        };
        let s = find_stacks(&c).unwrap();
        let names: Vec<Vec<&str>> = s.iter().map(|s| s.devices.iter().map(|d| d.as_str()).collect()).collect();
        assert_eq!(names, vec![vec!["MN1", "MN0"], vec!["MP0"], vec!["MP1"], vec!["MT"], vec!["M3c", "M3b", "M3a"]]);
        assert!(s[0].from_rail && s[1].from_rail && !s[3].from_rail && s[4].from_rail);
    }
}
