//! size(): the widths of a cell at a profile; measure(): the simulated equivalent width of every
//! drawn stack; audit(): drawn widths against the method.

use super::alpha;
use super::bench::{self, Bias, Chain};
use super::stacks::{find_stacks, StackTopo};
use super::{snap_width, Method, SizedDevice, Sizing, Stack, SOLVE_STEPS, WIDTH_GRID_UM};
use crate::cells;
use crate::error::{Error, Result};
use crate::kit::Kit;
use crate::netlist::{Circuit, Mos};
use crate::spec::Spec;
use std::path::Path;

/// The widths of `cell` at `profile`, by the profile's method. Deterministic: the same kit gives
/// the same widths. Runs ngspice in `run_dir` (alpha for N and P, the unit PMOS solve).
pub fn size(spec: &Spec, kit: &Kit, cell: &str, profile: &str, run_dir: &Path) -> Result<Sizing> {
    let method = Method::from_spec(&spec.profile(profile)?.method)?;
    size_with_method(spec, kit, cell, profile, method, run_dir)
}

/// size() with the stack method given (a planted fault sizes a subthreshold profile with x n).
pub fn size_with_method(spec: &Spec, kit: &Kit, cell: &str, profile: &str, method: Method, run_dir: &Path) -> Result<Sizing> {
    let vdd = spec.profile(profile)?.vdd;
    let circuit = cells::circuit(cell)?;
    let wn_unit = cells::unit_nmos_um(cell)?;
    let bias = Bias::typical(vdd);
    let an = alpha::alpha(spec, kit, Mos::N, &bias, &run_dir.join("alpha_n"))?;
    let ap = alpha::alpha(spec, kit, Mos::P, &bias, &run_dir.join("alpha_p"))?;
    let wp_unit = unit_pmos_um(spec, kit, &bias, wn_unit, an.i_single / ap.i_single, &run_dir.join("unit_pmos"))?;
    widths_from(spec, &circuit, profile, vdd, method, an.alpha_fit, ap.alpha_fit, wn_unit, wp_unit)
}

/// The PMOS width whose current equals the unit NMOS's at the bias (fixed count of secant steps
/// on simulated currents: current per um is not constant in W at 0.3 V). `n_over_p_per_um` is the
/// 1 um current ratio, the first guess.
pub fn unit_pmos_um(spec: &Spec, kit: &Kit, bias: &Bias, wn_unit: f64, n_over_p_per_um: f64, dir: &Path) -> Result<f64> {
    let target = bench::chain_currents(spec, kit, dir, "unit_nmos", bias, &[Chain::single(Mos::N, wn_unit)])?[0];
    let w = bench::solve_widths(spec, kit, dir, "unit_pmos", bias, &[Mos::P], &[target], &[wn_unit * n_over_p_per_um], SOLVE_STEPS)?;
    Ok(w[0])
}

/// The widths from the method's figures, without simulation.
#[allow(clippy::too_many_arguments)]
pub fn widths_from(
    spec: &Spec,
    circuit: &Circuit,
    profile: &str,
    vdd: f64,
    method: Method,
    alpha_n: f64,
    alpha_p: f64,
    wn_unit_um: f64,
    wp_unit_um: f64,
) -> Result<Sizing> {
    let topo = find_stacks(circuit)?;
    let mut devices = Vec::new();
    let mut stacks = Vec::new();
    let stack_of = |t: &StackTopo| -> Result<Stack> {
        let alpha = if t.mos == Mos::N { alpha_n } else { alpha_p };
        let factor = method.stack_factor(t.n(), alpha);
        let unit = if t.mos == Mos::N { wn_unit_um } else { wp_unit_um };
        // 1:1 inside the stack: one strength for the whole chain.
        let strength = t
            .devices
            .iter()
            .map(|d| circuit.device(d).map(|d| d.strength).unwrap_or(1.0))
            .fold(0.0, f64::max);
        let w = snap_width(unit * strength * factor, spec.kit.w_min_um);
        Ok(Stack {
            devices: t.devices.clone(),
            mos: t.mos,
            n: t.n(),
            factor,
            w_um: w,
            predicted_weq_um: w / factor,
            from_rail: t.from_rail,
        })
    };
    for t in &topo {
        stacks.push(stack_of(t)?);
    }
    for d in &circuit.devices {
        let s = stacks
            .iter()
            .find(|s| s.devices.contains(&d.name))
            .ok_or_else(|| Error::Input(format!("cell {}: device {} is in no stack", circuit.name, d.name)))?;
        devices.push(SizedDevice { name: d.name.clone(), mos: d.mos, stack_n: s.n, factor: s.factor, w_um: s.w_um });
    }
    Ok(Sizing {
        cell: circuit.name.clone(),
        profile: profile.to_string(),
        vdd,
        alpha_n,
        alpha_p,
        wn_unit_um,
        wp_unit_um,
        devices,
        stacks,
    })
}

/// A stack's simulated equivalent width: one device of this width carries the stack's current.
#[derive(Debug, Clone, PartialEq)]
pub struct StackMeasure {
    pub current_a: f64,
    pub measured_weq_um: f64,
    /// (measured - predicted) / predicted, percent.
    pub diff_pct: f64,
}

/// Simulates every stack at its drawn widths (gates and drain at VDD, tt 25 C) and solves for the
/// single-device width with equal current (fixed count of secant steps, all stacks in each run).
pub fn measure(spec: &Spec, kit: &Kit, sizing: &Sizing, run_dir: &Path) -> Result<Vec<StackMeasure>> {
    let bias = Bias::typical(sizing.vdd);
    let chains: Vec<Chain> = sizing.stacks.iter().map(|s| Chain { mos: s.mos, widths_um: vec![s.w_um; s.n] }).collect();
    let cur = bench::chain_currents(spec, kit, run_dir, "stacks", &bias, &chains)?;
    let mos: Vec<Mos> = sizing.stacks.iter().map(|s| s.mos).collect();
    let guesses: Vec<f64> = sizing.stacks.iter().map(|s| s.predicted_weq_um).collect();
    let weq = bench::solve_widths(spec, kit, run_dir, "weq", &bias, &mos, &cur, &guesses, SOLVE_STEPS)?;
    Ok(sizing
        .stacks
        .iter()
        .zip(cur.iter().zip(&weq))
        .map(|(s, (&i, &w))| StackMeasure { current_a: i, measured_weq_um: w, diff_pct: (w / s.predicted_weq_um - 1.0) * 100.0 })
        .collect())
}

/// Fails when any drawn width differs from the sizing by half a grid step or more (i.e. it is
/// not the same grid point), or when a device is missing or unknown. `drawn`: (device, um).
/// A width fault reads `DEVICE: drawn W um, expected W um (n N, factor F)`.
pub fn audit(sizing: &Sizing, drawn: &[(String, f64)]) -> Result<()> {
    let mut faults = Vec::new();
    for d in &sizing.devices {
        match drawn.iter().find(|(n, _)| *n == d.name) {
            None => faults.push(format!("{} is not drawn", d.name)),
            Some((_, w)) => {
                // Written so that a NaN width fails.
                #[allow(clippy::neg_cmp_op_on_partial_ord)]
                if !((w - d.w_um).abs() < WIDTH_GRID_UM / 2.0) {
                    faults.push(format!("{}: drawn {w:.3} um, expected {:.3} um (n {}, factor {:.4})", d.name, d.w_um, d.stack_n, d.factor));
                }
            }
        }
    }
    for (n, _) in drawn {
        if sizing.device(n).is_none() {
            faults.push(format!("{n} is drawn but not in the circuit"));
        }
    }
    if faults.is_empty() {
        Ok(())
    } else {
        Err(Error::Input(format!("sizing audit of {} at {}: {}", sizing.cell, sizing.profile, faults.join("; "))))
    }
}

impl Sizing {
    /// The table `skaff size` prints: one row a stack.
    pub fn table(&self, measures: &[StackMeasure]) -> String {
        let mut s = format!(
            "size {} profile {} VDD {:.3} V: alpha N {:.4} P {:.4}; unit width N {:.4} um, P {:.4} um (equal current at VDD)\n",
            self.cell, self.profile, self.vdd, self.alpha_n, self.alpha_p, self.wn_unit_um, self.wp_unit_um
        );
        s += &format!(
            "{:<22} {:>4} {:>2} {:>7} {:>9} {:>12} {:>12} {:>8}\n",
            "devices", "type", "n", "factor", "W um", "Weq pred um", "Weq sim um", "diff %"
        );
        for (k, st) in self.stacks.iter().enumerate() {
            let kind = match (st.mos, st.from_rail) {
                (Mos::N, true) => "N",
                (Mos::P, true) => "P",
                (Mos::N, false) => "N tg",
                (Mos::P, false) => "P tg",
            };
            let (sim, diff) = match measures.get(k) {
                Some(m) => (format!("{:.4}", m.measured_weq_um), format!("{:+.2}", m.diff_pct)),
                None => ("-".into(), "-".into()),
            };
            s += &format!(
                "{:<22} {:>4} {:>2} {:>7.4} {:>9.3} {:>12.4} {:>12} {:>8}\n",
                st.devices.join(","),
                kind,
                st.n,
                st.factor,
                st.w_um,
                st.predicted_weq_um,
                sim,
                diff
            );
        }
        s
    }
}
