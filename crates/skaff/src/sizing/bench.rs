//! The DC bench that every sizing figure comes from: series chains of MOS devices, all gates on
//! (|Vgs| = VDD at the rail device), the top drain at VDD, the rail device's source at the rail.
//! One deck holds every chain of a step, so a step is one ngspice run.
//!
//! A PMOS chain is written mirrored: source and bulk at 0, gate and drain at -VDD. Only voltage
//! differences reach the device, so this equals the chain hanging from VDD with gate and drain at 0.

use crate::error::{Error, Result};
use crate::kit::Kit;
use crate::netlist::Mos;
use crate::spec::Spec;
use crate::spice;
use std::path::Path;

/// Operating point of a bench: supply, model section (mos_tt ...) and temperature.
#[derive(Debug, Clone, PartialEq)]
pub struct Bias {
    pub vdd: f64,
    pub models: String,
    pub temp_c: f64,
}

impl Bias {
    /// tt at 25 C, the corner the sizing method works at.
    pub fn typical(vdd: f64) -> Bias {
        Bias { vdd, models: "mos_tt".into(), temp_c: 25.0 }
    }
}

/// A series chain from the rail (index 0) to the drain (last), widths in um.
#[derive(Debug, Clone, PartialEq)]
pub struct Chain {
    pub mos: Mos,
    pub widths_um: Vec<f64>,
}

impl Chain {
    pub fn single(mos: Mos, w_um: f64) -> Chain {
        Chain { mos, widths_um: vec![w_um] }
    }
}

/// +1 for NMOS, -1 for PMOS (the mirrored bench).
pub fn polarity(mos: Mos) -> f64 {
    match mos {
        Mos::N => 1.0,
        Mos::P => -1.0,
    }
}

/// The kit's model name of a device type.
pub fn model(spec: &Spec, mos: Mos) -> &str {
    match mos {
        Mos::N => &spec.kit.nmos,
        Mos::P => &spec.kit.pmos,
    }
}

/// The deck lines (no .control) of the chains: gate nodes gn / gp, drain sources vd<k>.
pub fn chain_lines(spec: &Spec, bias: &Bias, chains: &[Chain]) -> String {
    let mut s = String::new();
    s += &format!("Vgn gn 0 {:.6}\nVgp gp 0 {:.6}\n", bias.vdd, -bias.vdd);
    for (k, c) in chains.iter().enumerate() {
        let sign = polarity(c.mos);
        let gate = if c.mos == Mos::N { "gn" } else { "gp" };
        s += &format!("Vd{k} d{k} 0 {:.6}\n", sign * bias.vdd);
        let n = c.widths_um.len();
        for (i, w) in c.widths_um.iter().enumerate() {
            let source = if i == 0 { "0".to_string() } else { format!("c{k}_{i}") };
            let drain = if i + 1 == n { format!("d{k}") } else { format!("c{k}_{}", i + 1) };
            s += &format!(
                "Xc{k}_{i} {drain} {gate} {source} 0 {} w={w:.6}u l={:.3}u ng=1 m=1\n",
                model(spec, c.mos),
                spec.kit.l_um
            );
        }
    }
    s
}

pub fn header(title: &str, bias: &Bias) -> String {
    // Tight tolerances: the currents are nA, the default abstol (1 pA) would cost 0.1%.
    format!(
        "* {title}\n{}\n.temp {}\n.option reltol=1e-6 abstol=1e-16\n",
        spice::models_line(&bias.models),
        bias.temp_c
    )
}

/// The current of every chain (A, positive), one ngspice run in `dir` (prepared here).
pub fn chain_currents(spec: &Spec, kit: &Kit, dir: &Path, name: &str, bias: &Bias, chains: &[Chain]) -> Result<Vec<f64>> {
    if chains.is_empty() {
        return Ok(Vec::new());
    }
    spice::prepare(kit, dir)?;
    let mut deck = header(name, bias);
    deck += &chain_lines(spec, bias, chains);
    deck += ".control\nop\n";
    for k in 0..chains.len() {
        deck += &format!("let cur{k} = abs(i(vd{k}))\nprint cur{k}\n");
    }
    deck += ".endc\n.end\n";
    let out = spice::run(kit, dir, &format!("{name}.sp"), &deck)?;
    let mut v = Vec::new();
    for k in 0..chains.len() {
        let i = out.get(&format!("cur{k}"))?;
        if !(i.is_finite() && i > 0.0) {
            return Err(Error::Tool(format!("ngspice {}: chain {k} current {i} is not positive", out.deck.display())));
        }
        v.push(i);
    }
    Ok(v)
}

/// Solves, for every target current, the width of ONE device of type `mos` that carries it, by a
/// fixed number of secant steps on ln(I) against ln(W) (I is nearly proportional to W, so the
/// first step assumes slope 1). All targets share each step's run. Starts from `guesses_um`.
#[allow(clippy::too_many_arguments)]
pub fn solve_widths(
    spec: &Spec,
    kit: &Kit,
    dir: &Path,
    name: &str,
    bias: &Bias,
    mos: &[Mos],
    targets_a: &[f64],
    guesses_um: &[f64],
    steps: usize,
) -> Result<Vec<f64>> {
    let n = targets_a.len();
    let mut x: Vec<f64> = guesses_um.iter().map(|w| w.ln()).collect();
    let mut prev: Vec<Option<(f64, f64)>> = vec![None; n];
    for step in 0..steps {
        let chains: Vec<Chain> = (0..n).map(|k| Chain::single(mos[k], x[k].exp())).collect();
        let cur = chain_currents(spec, kit, dir, &format!("{name}_step{step}"), bias, &chains)?;
        for k in 0..n {
            let y = cur[k].ln() - targets_a[k].ln();
            let slope = match prev[k] {
                Some((xp, yp)) if (x[k] - xp).abs() > 1e-12 && (y - yp).abs() > 1e-15 => (y - yp) / (x[k] - xp),
                _ => 1.0,
            };
            // Keep the slope physical (current rises with width, roughly linearly).
            let slope = slope.clamp(0.3, 3.0);
            prev[k] = Some((x[k], y));
            x[k] = (x[k] - y / slope).clamp(0.05f64.ln(), 100f64.ln());
        }
    }
    Ok(x.iter().map(|v| v.exp()).collect())
}
