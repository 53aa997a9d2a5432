//! The stack factor alpha of Keane et al. (IEEE TVLSI 16(5), 2008): an n-stack of equal devices
//! carries 1/(1+(n-1)alpha) of one device's current. Fitted here on simulated 2- and 3-stacks,
//! and set beside the paper's closed form alpha = exp(eta VDD / (m VT)) from one device's sweeps.
//!
//! One deck: the single device, the 2-stack and the 3-stack (1 um, L minimum, gates and drain at
//! VDD) at the operating point, then a gate sweep of one device at Vds = 0.05 V and at VDD for the
//! slope factor m and DIBL eta. A second deck holds the 2-stack at the sqrt(alpha) ratio.

use super::bench::{self, Bias, Chain};
use crate::error::{Error, Result};
use crate::kit::Kit;
use crate::netlist::Mos;
use crate::spec::Spec;
use crate::spice;
use std::path::Path;

/// Boltzmann constant over the electron charge, V/K.
const K_OVER_Q: f64 = 8.617333262e-5;
/// Drain voltage of the low-Vds sweep (the DIBL reference), V.
pub const VDS_LOW: f64 = 0.05;
/// Gate window (V) where the slope factor is fitted: weak inversion at every corner (Vth is 0.38-0.45 V).
pub const SLOPE_WINDOW: (f64, f64) = (0.05, 0.20);
/// Gate voltage (V) at Vds = VDS_LOW that sets the constant current of the DIBL shift.
pub const DIBL_VGS_REF: f64 = 0.20;
/// Sweep of the gate, V.
const SWEEP_STOP: f64 = 0.5;
const SWEEP_STEP: f64 = 0.0025;
/// Device width of the alpha bench, um.
pub const BENCH_W_UM: f64 = 1.0;

#[derive(Debug, Clone)]
pub struct AlphaReport {
    pub mos: Mos,
    pub device: String,
    pub bias: Bias,
    /// Currents (A) of one device, a 2-stack and a 3-stack.
    pub i_single: f64,
    pub i_stack2: f64,
    pub i_stack3: f64,
    /// Stack factors F_n = I_single / I_stack.
    pub f2: f64,
    pub f3: f64,
    /// alpha by least squares on F_n = 1 + (n-1) alpha, n = 2, 3.
    pub alpha_fit: f64,
    /// Slope factor from the subthreshold slope at Vds = VDS_LOW.
    pub m: f64,
    /// DIBL, V/V: the gate shift at constant current between Vds = VDS_LOW and VDD.
    pub eta: f64,
    /// The constant current of the DIBL shift, A.
    pub i_ref: f64,
    /// The thermal voltage kT/q, V.
    pub vt: f64,
    /// The same shift without the drain factor (1 - exp(-Vds/VT)) of the subthreshold current,
    /// which the paper's current equations carry apart from DIBL: at Vds = 0.05 V it lowers the
    /// current by 14%, which the raw shift counts as DIBL.
    pub eta_drain_corrected: f64,
    pub alpha_closed_corrected: f64,
    /// exp(eta VDD / (m VT)).
    pub alpha_closed: f64,
    /// Optimal W_rail / W_top inside a 2-stack, sqrt(alpha_fit).
    pub ratio_opt: f64,
    /// Current gain of that ratio over 1:1 at equal total width: closed form, simulated (fractions).
    pub gain_closed: f64,
    pub gain_sim: f64,
    pub l_um: f64,
    /// Currents of the 1:1 and the sqrt(alpha) 2-stack at total width 2 um, A.
    pub i_equal: f64,
    pub i_ratio: f64,
}

/// Least squares of F_n - 1 = (n-1) alpha over the given (n, F_n).
pub fn fit_alpha(points: &[(usize, f64)]) -> f64 {
    let num: f64 = points.iter().map(|&(n, f)| (n as f64 - 1.0) * (f - 1.0)).sum();
    let den: f64 = points.iter().map(|&(n, _)| (n as f64 - 1.0).powi(2)).sum();
    num / den
}

/// The paper's 2-stack current at widths Wu (top) and Wl (rail): I ~ Wu Wl / (alpha Wu + Wl).
pub fn closed_form_stack2(alpha: f64, w_top: f64, w_rail: f64) -> f64 {
    w_top * w_rail / (alpha * w_top + w_rail)
}

/// Gain of the sqrt(alpha) ratio over 1:1 at the same total width, closed form (fraction).
pub fn closed_form_gain(alpha: f64) -> f64 {
    let r = alpha.sqrt();
    let total = 2.0;
    let ratio = closed_form_stack2(alpha, total / (1.0 + r), total * r / (1.0 + r));
    let equal = closed_form_stack2(alpha, 1.0, 1.0);
    ratio / equal - 1.0
}

/// The comparison gate of a fitted alpha against a reference (an independent bench): relative
/// difference at most `rel_tol` (the tests use 3%).
pub fn compare_alpha(what: &str, alpha: f64, reference: f64, rel_tol: f64) -> Result<()> {
    super::within_rel(&format!("{what}: alpha"), alpha, reference, rel_tol)
}

/// The model section of a corner name: tt, ss, ff.
pub fn corner_models(corner: &str) -> Result<String> {
    match corner {
        "tt" | "ss" | "ff" => Ok(format!("mos_{corner}")),
        _ => Err(Error::Input(format!("unknown corner '{corner}' (known: tt, ss, ff)"))),
    }
}

/// The device type of a kit device name.
pub fn device_mos(spec: &Spec, device: &str) -> Result<Mos> {
    if device == spec.kit.nmos {
        Ok(Mos::N)
    } else if device == spec.kit.pmos {
        Ok(Mos::P)
    } else {
        Err(Error::Input(format!("unknown device '{device}' (known: {}, {})", spec.kit.nmos, spec.kit.pmos)))
    }
}

/// Reads wrdata columns: x y x y ... -> rows of (x, y1, y2 ...).
fn read_wrdata(path: &Path) -> Result<Vec<Vec<f64>>> {
    let text = std::fs::read_to_string(path).map_err(|e| Error::Tool(format!("ngspice output {}: {e}", path.display())))?;
    let mut rows = Vec::new();
    for line in text.lines().filter(|l| !l.trim().is_empty()) {
        let v: Vec<f64> = line.split_whitespace().map(|t| t.parse::<f64>()).collect::<std::result::Result<_, _>>().map_err(|_| {
            Error::Tool(format!("ngspice output {}: malformed line '{line}'", path.display()))
        })?;
        let mut row = vec![v[0]];
        row.extend(v.iter().skip(1).step_by(2));
        rows.push(row);
    }
    if rows.is_empty() {
        return Err(Error::Tool(format!("ngspice output {} is empty", path.display())));
    }
    Ok(rows)
}

/// Slope factor: least squares of ln(I) on Vgs inside the window; m = 1 / (VT d lnI/dVgs).
fn slope_factor(vgs: &[f64], id: &[f64], vt: f64) -> f64 {
    let pts: Vec<(f64, f64)> =
        vgs.iter().zip(id).filter(|(v, _)| **v >= SLOPE_WINDOW.0 - 1e-9 && **v <= SLOPE_WINDOW.1 + 1e-9).map(|(v, i)| (*v, i.ln())).collect();
    let n = pts.len() as f64;
    let mx = pts.iter().map(|p| p.0).sum::<f64>() / n;
    let my = pts.iter().map(|p| p.1).sum::<f64>() / n;
    let sxy: f64 = pts.iter().map(|p| (p.0 - mx) * (p.1 - my)).sum();
    let sxx: f64 = pts.iter().map(|p| (p.0 - mx).powi(2)).sum();
    1.0 / (vt * sxy / sxx)
}

/// Vgs where the sweep reaches current `target` (log-linear between sweep points).
fn vgs_at(vgs: &[f64], id: &[f64], target: f64) -> Option<f64> {
    for k in 1..vgs.len() {
        let (a, b) = (id[k - 1], id[k]);
        if (a - target) * (b - target) <= 0.0 && a > 0.0 && b > 0.0 && a != b {
            let t = (target.ln() - a.ln()) / (b.ln() - a.ln());
            return Some(vgs[k - 1] + t * (vgs[k] - vgs[k - 1]));
        }
    }
    None
}

/// A current with its SI prefix, 5 significant digits.
pub fn amps(i: f64) -> String {
    let (scale, unit) = [(1e-3, "mA"), (1e-6, "uA"), (1e-9, "nA"), (1e-12, "pA")]
        .into_iter()
        .find(|(s, _)| i.abs() >= *s)
        .unwrap_or((1e-15, "fA"));
    let v = i / scale;
    let decimals = if v.abs() >= 100.0 { 2 } else if v.abs() >= 10.0 { 3 } else { 4 };
    format!("{v:.decimals$} {unit}")
}

/// Runs the alpha benches for one device type at `bias` in `dir` (two ngspice runs).
pub fn alpha(spec: &Spec, kit: &Kit, mos: Mos, bias: &Bias, dir: &Path) -> Result<AlphaReport> {
    if !(bias.vdd > 2.0 * VDS_LOW && bias.vdd <= 2.0) {
        return Err(Error::Input(format!("--vdd {}: must lie above {} V and at most 2 V", bias.vdd, 2.0 * VDS_LOW)));
    }
    spice::prepare(kit, dir)?;
    let device = bench::model(spec, mos).to_string();
    let sign = bench::polarity(mos);
    let w = BENCH_W_UM;
    let chains = [Chain::single(mos, w), Chain { mos, widths_um: vec![w, w] }, Chain { mos, widths_um: vec![w, w, w] }];
    let mut deck = bench::header(&format!("alpha {device} at {} V", bias.vdd), bias);
    deck += &bench::chain_lines(spec, bias, &chains);
    deck += &format!("* gate sweeps at Vds = {VDS_LOW} V and at VDD\nVsg sg 0 0\nVslo slo 0 {:.6}\nVshi shi 0 {:.6}\n", sign * VDS_LOW, sign * bias.vdd);
    deck += &format!("Xslo slo sg 0 0 {device} w={w:.6}u l={:.3}u ng=1 m=1\n", spec.kit.l_um);
    deck += &format!("Xshi shi sg 0 0 {device} w={w:.6}u l={:.3}u ng=1 m=1\n", spec.kit.l_um);
    deck += ".control\nop\n";
    for k in 0..3 {
        deck += &format!("let cur{k} = abs(i(vd{k}))\nprint cur{k}\n");
    }
    deck += &format!("dc Vsg 0 {:.6} {:.6}\nlet ilo = abs(i(vslo))\nlet ihi = abs(i(vshi))\nwrdata sweep.txt ilo ihi\n", sign * SWEEP_STOP, sign * SWEEP_STEP);
    deck += ".endc\n.end\n";
    let sweep_file = dir.join("sweep.txt");
    let _ = std::fs::remove_file(&sweep_file);
    let out = spice::run(kit, dir, "alpha.sp", &deck)?;
    let (i1, i2, i3) = (out.get("cur0")?, out.get("cur1")?, out.get("cur2")?);
    let rows = read_wrdata(&sweep_file)?;
    let vgs: Vec<f64> = rows.iter().map(|r| r[0].abs()).collect();
    let ilo: Vec<f64> = rows.iter().map(|r| r[1]).collect();
    let ihi: Vec<f64> = rows.iter().map(|r| r[2]).collect();

    let (f2, f3) = (i1 / i2, i1 / i3);
    let alpha_fit = fit_alpha(&[(2, f2), (3, f3)]);
    let vt = K_OVER_Q * (bias.temp_c + 273.15);
    let m = slope_factor(&vgs, &ilo, vt);
    let i_ref = ilo
        .iter()
        .zip(&vgs)
        .find(|(_, v)| (**v - DIBL_VGS_REF).abs() < SWEEP_STEP / 2.0)
        .map(|(i, _)| *i)
        .ok_or_else(|| Error::Tool(format!("{}: sweep lacks Vgs = {DIBL_VGS_REF} V", sweep_file.display())))?;
    let v_hi = vgs_at(&vgs, &ihi, i_ref)
        .ok_or_else(|| Error::Tool(format!("{}: the Vds = VDD sweep never reaches {i_ref:.3e} A", sweep_file.display())))?;
    let eta = (DIBL_VGS_REF - v_hi) / (bias.vdd - VDS_LOW);
    let alpha_closed = (eta * bias.vdd / (m * vt)).exp();
    let drain_factor = |vds: f64| 1.0 - (-vds / vt).exp();
    let eta_drain_corrected = eta - m * vt * (drain_factor(bias.vdd) / drain_factor(VDS_LOW)).ln() / (bias.vdd - VDS_LOW);
    let alpha_closed_corrected = (eta_drain_corrected * bias.vdd / (m * vt)).exp();

    // The sqrt(alpha) 2-stack against 1:1 at total width 2 um.
    let r = alpha_fit.sqrt();
    let (w_rail, w_top) = (2.0 * w * r / (1.0 + r), 2.0 * w / (1.0 + r));
    let pair = [Chain { mos, widths_um: vec![w, w] }, Chain { mos, widths_um: vec![w_rail, w_top] }];
    let cur = bench::chain_currents(spec, kit, dir, "alpha_ratio", bias, &pair)?;

    Ok(AlphaReport {
        mos,
        device,
        bias: bias.clone(),
        i_single: i1,
        i_stack2: i2,
        i_stack3: i3,
        f2,
        f3,
        alpha_fit,
        m,
        eta,
        eta_drain_corrected,
        alpha_closed_corrected,
        i_ref,
        vt,
        alpha_closed,
        ratio_opt: r,
        gain_closed: closed_form_gain(alpha_fit),
        gain_sim: cur[1] / cur[0] - 1.0,
        i_equal: cur[0],
        i_ratio: cur[1],
        l_um: spec.kit.l_um,
    })
}

impl AlphaReport {
    /// The table `skaff alpha` prints.
    pub fn table(&self) -> String {
        let b = &self.bias;
        let na = amps;
        let mut s = String::new();
        s += &format!(
            "alpha of {} at VDD {:.3} V, {} {} C (W {} um, L {} um, gates and drain at VDD)\n",
            self.device, b.vdd, b.models, b.temp_c, BENCH_W_UM, self.l_um
        );
        s += &format!("  {:<38} {}\n", "I single", na(self.i_single));
        s += &format!("  {:<4} {:>14} {:>10} {:>22}\n", "n", "I stack", "F_n sim", "1+(n-1)alpha_fit");
        for (n, i, f) in [(2usize, self.i_stack2, self.f2), (3, self.i_stack3, self.f3)] {
            s += &format!("  {:<4} {:>14} {:>10.4} {:>22.4}\n", n, na(i), f, 1.0 + (n as f64 - 1.0) * self.alpha_fit);
        }
        s += &format!("  {:<38} {:.4}\n", "alpha fit (least squares, n=2,3)", self.alpha_fit);
        s += &format!("  {:<38} {:.4}  (subthreshold slope {:.1} mV/dec, Vgs {}-{} V, Vds {} V)\n", "slope factor m", self.m, self.m * self.vt * 10f64.ln() * 1e3, SLOPE_WINDOW.0, SLOPE_WINDOW.1, VDS_LOW);
        s += &format!("  {:<38} {:.4} V/V  (Vgs shift at {} (Vgs {} V at Vds {} V), Vds {} V -> {:.3} V)\n", "DIBL eta", self.eta, amps(self.i_ref), DIBL_VGS_REF, VDS_LOW, VDS_LOW, b.vdd);
        s += &format!(
            "  {:<38} {:.4}  ({:+.1}% against the fit)\n",
            "alpha closed form exp(eta VDD/(m VT))",
            self.alpha_closed,
            (self.alpha_closed / self.alpha_fit - 1.0) * 100.0
        );
        s += &format!(
            "  {:<38} {:.4} V/V -> alpha {:.4} ({:+.1}% against the fit)\n",
            "eta without drain factor 1-exp(-Vds/VT)",
            self.eta_drain_corrected,
            self.alpha_closed_corrected,
            (self.alpha_closed_corrected / self.alpha_fit - 1.0) * 100.0
        );
        if b.vdd > 0.4 {
            s += "  (the closed form assumes weak inversion: at this VDD the stacks are above threshold)\n";
        }
        s += &format!("  {:<38} {:.4}  (closed-form alpha: {:.4})\n", "optimal 2-stack W_rail/W_top", self.ratio_opt, self.alpha_closed.sqrt());
        s += &format!(
            "  {:<38} closed form {:+.2}%, simulated {:+.2}%  ({} -> {} at 2 um total)\n",
            "gain of that ratio over 1:1",
            self.gain_closed * 100.0,
            self.gain_sim * 100.0,
            na(self.i_equal),
            na(self.i_ratio)
        );
        s
    }
}
