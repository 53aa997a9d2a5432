//! Layout: the template, drawing helpers, and each cell's layout source (cells/<name>/layout.rs),
//! which takes every device width from the sizing model.

pub mod canvas;
pub mod grid_band;
pub mod pin_access;
pub mod template;

use crate::error::{Error, Result};
use crate::kit::Kit;
use crate::spec::Spec;
use geom::{Cell, Library, Nm, Rect};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// A drawn cell: the GDS cell, its width, its signal pin shapes on Metal1 (for the LEF) and
/// the fingers each device is drawn in (the CDL's ng).
pub struct Drawn {
    pub cell: Cell,
    pub width: Nm,
    pub pins: BTreeMap<String, Vec<Rect>>,
    pub fingers: BTreeMap<String, usize>,
}

/// Sizes the cell for the profile and draws it from its layout source.
pub fn draw_cell(spec: &Spec, kit: &Kit, cell: &str, profile: &str, run_dir: &Path) -> Result<Drawn> {
    spec.profile(profile)?;
    let circuit = crate::cells::circuit(cell)?;
    let sizing = crate::sizing::size(spec, kit, cell, profile, run_dir)?;
    let widths: BTreeMap<String, f64> = sizing.widths().into_iter().collect();
    draw_with_widths(spec, cell, &circuit, &widths)
}

/// Draws a cell with the given device widths (um): the layout source alone, no simulation.
pub fn draw_with_widths(spec: &Spec, cell: &str, circuit: &crate::netlist::Circuit, widths: &BTreeMap<String, f64>) -> Result<Drawn> {
    draw_with_template(spec, cell, circuit, widths, &template::Template::load()?)
}

/// The same with a given template (the fault tests draw with a damaged one).
pub fn draw_with_template(
    spec: &Spec,
    cell: &str,
    circuit: &crate::netlist::Circuit,
    widths: &BTreeMap<String, f64>,
    t: &template::Template,
) -> Result<Drawn> {
    let name = spec.cell_name(cell);
    let l = template::Layers::load()?;
    match cell {
        "dfr_1" => crate::cells::dfr_1::layout::draw(circuit, widths, &name, t, l),
        "dfre_1" => crate::cells::dfre_1::layout::draw(circuit, widths, &name, t, l),
        "dfrs_1" => crate::cells::dfrs_1::layout::draw(circuit, widths, &name, t, l),
        "sdfr_1" => crate::cells::sdfr_1::layout::draw(circuit, widths, &name, t, l),
        _ => Err(Error::Input(format!("unknown cell '{cell}': no layout source"))),
    }
}

/// Writes the cell's GDS as <dir>/skaff_<cell>.gds (through a temporary name).
pub fn write_gds(spec: &Spec, drawn: &Drawn, dir: &Path) -> Result<PathBuf> {
    std::fs::create_dir_all(dir)?;
    let mut lib = Library::new(&spec.library.name);
    lib.add(drawn.cell.clone());
    let path = dir.join(format!("{}.gds", drawn.cell.name));
    gds::write_file(&lib, &path)?;
    Ok(path)
}
