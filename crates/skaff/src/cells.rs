//! The cells of the library: each lives in cells/<name>/ with every view beside it.
//! This is the one list of them that the tool knows.

use crate::error::{Error, Result};
use crate::netlist::Circuit;

#[path = "../../../cells/dfr_1/mod.rs"]
pub mod dfr_1;
#[path = "../../../cells/dfre_1/mod.rs"]
pub mod dfre_1;
#[path = "../../../cells/dfrs_1/mod.rs"]
pub mod dfrs_1;
#[path = "../../../cells/sdfr_1/mod.rs"]
pub mod sdfr_1;

/// Cells the tool can size, draw and characterize (the CLI name, without the prefix).
pub const CELLS: &[&str] = &["dfr_1", "dfre_1", "dfrs_1", "sdfr_1"];

pub fn circuit(cell: &str) -> Result<Circuit> {
    match cell {
        "dfr_1" => Ok(dfr_1::circuit::circuit()),
        "dfre_1" => Ok(dfre_1::circuit::circuit()),
        "dfrs_1" => Ok(dfrs_1::circuit::circuit()),
        "sdfr_1" => Ok(sdfr_1::circuit::circuit()),
        _ => Err(Error::Input(format!("unknown cell '{cell}' (known: {})", CELLS.join(", ")))),
    }
}

/// The cell's function statement (cells/<name>/function.rs), checked.
pub fn function(cell: &str) -> Result<crate::ff::Function> {
    let f = match cell {
        "dfr_1" => dfr_1::function::function(),
        "dfre_1" => dfre_1::function::function(),
        "dfrs_1" => dfrs_1::function::function(),
        "sdfr_1" => sdfr_1::function::function(),
        _ => return Err(Error::Input(format!("unknown cell '{cell}' (known: {})", CELLS.join(", ")))),
    };
    f.check(cell)?;
    Ok(f)
}

/// The cell's port order as the kit writes its CDL (outputs, then inputs in name order, then
/// VDD and VSS), from the spec's pins and the function statement's outputs: a source of its own,
/// beside the circuit the CDL is written from, for instances that list their nets by position
/// (signoff/grid.py). A spec without the cell, or a function output the spec's pins lack, is an
/// error naming it.
pub fn port_order(spec: &crate::spec::Spec, cell: &str) -> Result<Vec<String>> {
    let pins = &spec.cell(cell)?.pins;
    let outputs: Vec<String> = function(cell)?.outputs.iter().map(|(o, _)| o.clone()).collect();
    for o in &outputs {
        if !pins.contains(o) {
            return Err(Error::Input(format!("{cell}: output {o} of its function statement is not one of the spec's pins {pins:?}")));
        }
    }
    let mut inputs: Vec<String> = pins.iter().filter(|p| !outputs.contains(p)).cloned().collect();
    inputs.sort();
    Ok(outputs.into_iter().chain(inputs).chain(["VDD".to_string(), "VSS".to_string()]).collect())
}

/// Width of a single NMOS of unit strength, um (each cell's circuit.rs sets it).
pub fn unit_nmos_um(cell: &str) -> Result<f64> {
    match cell {
        "dfr_1" => Ok(dfr_1::circuit::UNIT_NMOS_UM),
        "dfre_1" => Ok(dfre_1::circuit::UNIT_NMOS_UM),
        "dfrs_1" => Ok(dfrs_1::circuit::UNIT_NMOS_UM),
        "sdfr_1" => Ok(sdfr_1::circuit::UNIT_NMOS_UM),
        _ => Err(Error::Input(format!("unknown cell '{cell}' (known: {})", CELLS.join(", ")))),
    }
}

/// The cell's width in sites, as its layout source draws it (area = sites x site width x height).
pub fn width_sites(cell: &str) -> Result<i64> {
    match cell {
        "dfr_1" => Ok(dfr_1::layout::SITES),
        "dfre_1" => Ok(dfre_1::layout::SITES),
        "dfrs_1" => Ok(dfrs_1::layout::SITES),
        "sdfr_1" => Ok(sdfr_1::layout::SITES),
        _ => Err(Error::Input(format!("unknown cell '{cell}' (known: {})", CELLS.join(", ")))),
    }
}
