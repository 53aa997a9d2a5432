//! skaff_sdfr_1 layout source: skaff_dfre_1's floorplan (cells/dfre_1/layout.rs), one source for
//! both cells, with the mux named as sdfr_1's circuit names it. What differs from dfre_1:
//! - the select inverter MN_SE/MP_SE takes SE (the pin at k1) and drives sen;
//! - TGa's input at the k4 strap is the pin SI (dfre_1's D pin);
//! - TGb's input at the k8 strap is the pin D, drawn as a pad on that strap (on the 3.84 um grid
//!   line), where dfre_1 brings the state n4 from row 1 in GatPoly at k9: sdfr_1 has no k9
//!   crossing, and its NWell tie is whole there.
//! Width: dfre_1's 20 sites.

use crate::cells::dfre_1::layout::{draw_mux, Mux, Tgb};
use crate::error::Result;
use crate::layout::template::{Layers, Template};
use crate::layout::Drawn;
use crate::netlist::Circuit;
use geom::Nm;
use std::collections::BTreeMap;

/// Cell width in sites of 480 nm.
pub const SITES: Nm = crate::cells::dfre_1::layout::SITES;

/// skaff_sdfr_1's mux: SE selects SI (TGa) or D (TGb).
pub static SDFR_1: Mux = Mux {
    cell: "sdfr_1",
    select: "SE",
    inverter: [["MN_SE"], ["MP_SE"]],
    inverter_nets: [["VSS", "sen"], ["VDD", "sen"]],
    mux_nets: ["SI", "m", "D"],
    tgb: Tgb::Pin,
};

pub fn draw(circuit: &Circuit, widths: &BTreeMap<String, f64>, name: &str, t: &Template, l: Layers) -> Result<Drawn> {
    draw_mux(&SDFR_1, circuit, widths, name, t, l)
}
