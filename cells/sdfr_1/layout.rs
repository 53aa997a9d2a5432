//! skaff_sdfr_1 layout source: not drawn yet (FIGURES.md, "Not built yet").

use crate::error::{Error, Result};
use crate::layout::template::{Layers, Template};
use crate::layout::Drawn;
use crate::netlist::Circuit;
use geom::Nm;
use std::collections::BTreeMap;

/// Cell width in sites of 480 nm.
pub const SITES: Nm = 20;

pub fn draw(_circuit: &Circuit, _widths: &BTreeMap<String, f64>, name: &str, _t: &Template, _l: Layers) -> Result<Drawn> {
    Err(Error::Input(format!("{name}: no layout source yet")))
}
