//! Sizing: every drawn transistor width of a cell follows from its topology, the profile's
//! supply and a handful of simulated currents.
//!
//! Method (Keane et al., IEEE TVLSI 16(5), 2008, and the project's notes in shared/notes/spice.md):
//! 1:1 inside a stack; each device of an n-stack is multiplied by 1+(n-1)alpha in subthreshold
//! (alpha fitted on simulated stacks at the profile's VDD, separately for N and P) and by n in
//! strong inversion; the unit PMOS carries the unit NMOS's current at the profile's VDD; a device's
//! `strength` multiplies the unit width. Widths are snapped to the kit's grid and minimum width.

pub mod alpha;
pub mod bench;
pub mod size;
pub mod stacks;

pub use size::{audit, measure, size, size_with_method, widths_from, StackMeasure};

use crate::error::{Error, Result};
use crate::netlist::Mos;

/// The kit's drawing grid for device widths, um (SG13G2 grid 5 nm).
pub const WIDTH_GRID_UM: f64 = 0.005;

/// Secant steps of the width solves (unit PMOS, measured equivalent widths): a count, not a tolerance.
pub const SOLVE_STEPS: usize = 6;

/// How stacks are sized.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Method {
    /// Each device of an n-stack x (1+(n-1)alpha).
    Subthreshold,
    /// Each device of an n-stack x n.
    StrongInversion,
}

impl Method {
    /// The spec's profile method name.
    pub fn from_spec(method: &str) -> Result<Method> {
        match method {
            "subthreshold" => Ok(Method::Subthreshold),
            "strong-inversion" => Ok(Method::StrongInversion),
            _ => Err(Error::Input(format!("spec: unknown sizing method '{method}' (known: subthreshold, strong-inversion)"))),
        }
    }
    pub fn stack_factor(self, n: usize, alpha: f64) -> f64 {
        match self {
            Method::Subthreshold => 1.0 + (n as f64 - 1.0) * alpha,
            Method::StrongInversion => n as f64,
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Sizing {
    pub cell: String,
    pub profile: String,
    pub vdd: f64,
    pub alpha_n: f64,
    pub alpha_p: f64,
    pub wn_unit_um: f64,
    pub wp_unit_um: f64,
    pub devices: Vec<SizedDevice>,
    pub stacks: Vec<Stack>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct SizedDevice {
    pub name: String,
    pub mos: Mos,
    /// Devices in its stack (1 for a single or pass device).
    pub stack_n: usize,
    /// The stack factor its width carries.
    pub factor: f64,
    /// Drawn width, um: on the kit grid, at least the kit's minimum width.
    pub w_um: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Stack {
    /// From the rail to the output.
    pub devices: Vec<String>,
    pub mos: Mos,
    pub n: usize,
    pub factor: f64,
    /// Drawn width of each of its devices, um (1:1 inside a stack).
    pub w_um: f64,
    /// Predicted width of one device carrying the stack's current: w_um / factor.
    pub predicted_weq_um: f64,
    /// True when the chain starts on its rail (pull-up or pull-down); false for a pass device.
    pub from_rail: bool,
}

impl Sizing {
    pub fn device(&self, name: &str) -> Option<&SizedDevice> {
        self.devices.iter().find(|d| d.name == name)
    }
    pub fn alpha(&self, mos: Mos) -> f64 {
        match mos {
            Mos::N => self.alpha_n,
            Mos::P => self.alpha_p,
        }
    }
    /// Every drawn width, (device, um), in circuit order.
    pub fn widths(&self) -> Vec<(String, f64)> {
        self.devices.iter().map(|d| (d.name.clone(), d.w_um)).collect()
    }
}

/// A figure against its reference: relative difference at most `rel_tol`, else an error naming both.
pub fn within_rel(what: &str, value: f64, reference: f64, rel_tol: f64) -> Result<()> {
    let rel = value / reference - 1.0;
    // Written so that a NaN fails.
    #[allow(clippy::neg_cmp_op_on_partial_ord)]
    if !(rel.abs() <= rel_tol) {
        return Err(Error::Input(format!(
            "{what}: {value:.5} differs from the reference {reference:.5} by {:+.2}% (limit {:.2}%)",
            rel * 100.0,
            rel_tol * 100.0
        )));
    }
    Ok(())
}

/// Snaps a width to the kit grid (nearest step) and raises it to the minimum width.
pub fn snap_width(w_um: f64, w_min_um: f64) -> f64 {
    let step_nm = (WIDTH_GRID_UM * 1000.0).round() as i64;
    let nm = ((w_um * 1000.0 / step_nm as f64).round() as i64) * step_nm;
    let min_nm = (w_min_um * 1000.0).round() as i64;
    nm.max(min_nm) as f64 / 1000.0
}
