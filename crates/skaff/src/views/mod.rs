//! A cell's views, each written from the model that owns it (the CDL from the sizing model).
pub mod cdl;
pub mod lef;

use crate::error::Result;
use std::path::Path;

/// Writes a file whole or not at all: a temporary name beside it, then a rename.
pub fn write_atomic(path: &Path, text: &str) -> Result<()> {
    if let Some(dir) = path.parent().filter(|d| !d.as_os_str().is_empty()) {
        std::fs::create_dir_all(dir)?;
    }
    let tmp = path.with_extension(format!("{}.tmp", path.extension().and_then(|e| e.to_str()).unwrap_or("")));
    std::fs::write(&tmp, text)?;
    std::fs::rename(&tmp, path)?;
    Ok(())
}

/// The folder of a cell's views for a profile: cells/<cell>/<profile>/.
pub fn view_dir(cell: &str, profile: &str) -> std::path::PathBuf {
    crate::spec::repo_root().join("cells").join(cell).join(profile)
}

/// Writes the views that come from the sizing model and the layout: CDL and LEF. Returns
/// the files written. Liberty and Verilog come from characterization.
pub fn write_layout_views(spec: &crate::spec::Spec, kit: &crate::kit::Kit, cell: &str, profile: &str, out: &Path) -> Result<Vec<std::path::PathBuf>> {
    let circuit = crate::cells::circuit(cell)?;
    let run = crate::spec::repo_root().join(format!("build/sizing/{cell}/{profile}"));
    let sizing = crate::sizing::size(spec, kit, cell, profile, &run)?;
    let widths: std::collections::BTreeMap<String, f64> = sizing.widths().into_iter().collect();
    let drawn = crate::layout::draw_with_widths(spec, cell, &circuit, &widths)?;
    let t = crate::layout::template::Template::load()?;
    let l = crate::layout::template::Layers::load()?;
    let name = spec.cell_name(cell);
    let cdl = out.join(format!("{name}.cdl"));
    write_atomic(&cdl, &cdl::write_cdl(spec, &circuit, &sizing))?;
    let lef = out.join(format!("{name}.lef"));
    write_atomic(&lef, &lef::write_lef(spec, &t, &l, &drawn, &circuit.inputs, &circuit.outputs))?;
    Ok(vec![cdl, lef])
}
