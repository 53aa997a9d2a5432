//! A cell's views, committed under cells/<cell>/<profile>/, each written from the model that
//! owns it: CDL from the sizing model, LEF from the layout, Liberty and Verilog from
//! characterization. Each view is one function call; files are written through temporary
//! names, so an error leaves no half-written file.
pub mod cdl;
pub mod lef;
pub mod liberty;
pub mod verilog;

use crate::characterization::{self, Characterization, Options};
use crate::error::{Error, Result};
use crate::kit::Kit;
use crate::spec::{repo_root, Spec};
use std::path::{Path, PathBuf};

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
pub fn write_layout_views(spec: &Spec, kit: &Kit, cell: &str, profile: &str, out: &Path) -> Result<Vec<std::path::PathBuf>> {
    let circuit = crate::cells::circuit(cell)?;
    let run = crate::spec::repo_root().join(format!("build/sizing/{cell}/{profile}"));
    let sizing = crate::sizing::size(spec, kit, cell, profile, &run)?;
    let widths: std::collections::BTreeMap<String, f64> = sizing.widths().into_iter().collect();
    let drawn = crate::layout::draw_with_widths(spec, cell, &circuit, &widths)?;
    let t = crate::layout::template::Template::load()?;
    let l = crate::layout::template::Layers::load()?;
    let name = spec.cell_name(cell);
    let cdl = out.join(format!("{name}.cdl"));
    write_atomic(&cdl, &cdl::write_cdl(spec, &circuit, &sizing, &t))?;
    let lef = out.join(format!("{name}.lef"));
    write_atomic(&lef, &lef::write_lef(&t, &l, &drawn, &circuit.inputs, &circuit.outputs))?;
    Ok(vec![cdl, lef])
}

/// Writes the Verilog model without delays (verilog::untimed) as the cell's view in `out`:
/// before its characterization, for the function check. Returns the file written.
pub fn write_untimed_verilog(spec: &Spec, cell: &str, out: &Path) -> Result<PathBuf> {
    let name = spec.cell_name(cell);
    let path = out.join(format!("{name}.v"));
    write_atomic(&path, &verilog::untimed(&crate::cells::function(cell)?, &name)?)?;
    Ok(path)
}

/// The corners a profile's Liberty files are made for: its home corners, then the 1.2 V
/// corners at which a block with kit glue is timed (Spec::profile_corners).
pub fn liberty_corners(spec: &Spec, profile: &str) -> Result<Vec<String>> {
    spec.profile_corners(profile)
}

/// Where a characterization's searches start: from scratch, or at the figures of Liberty
/// files already written (a regeneration: each search first checks its committed figure's
/// grid bracket, two runs, and searches on only where it does not hold).
#[derive(Debug, Clone)]
pub enum Searches {
    Fresh,
    From(PathBuf),
}

/// The run folders of a profile's characterization: build/characterization/<profile> (the
/// 1.2 V corners belong to every profile, so a cell's folders are the profile's own).
pub fn characterization_root(profile: &str) -> PathBuf {
    repo_root().join("build/characterization").join(profile)
}

/// Characterizes `cell` at one corner (<out_root>/<cell>/<corner>), its searches
/// starting as `searches` says (a corner without a file in that folder starts fresh).
pub fn characterize_corner(spec: &Spec, kit: &Kit, cell: &str, netlist: &characterization::netlist_source::CellNetlist, corner: &str, workers: usize, out_root: &Path, searches: &Searches, accuracy: characterization::Accuracy) -> Result<Characterization> {
    let committed = match searches {
        Searches::Fresh => None,
        Searches::From(dir) => {
            let path = dir.join(liberty::liberty_file(&spec.cell_name(cell), corner));
            match std::fs::read_to_string(&path) {
                Ok(text) => Some(liberty::parse(&text).map_err(|e| Error::Input(format!("{}: {e}", path.display())))?),
                Err(_) => None,
            }
        }
    };
    let roles = characterization::Roles::of(&crate::cells::function(cell)?)?;
    let hint = |s: &characterization::search::Search| committed.as_ref().and_then(|lib| liberty::search_figure(lib, &roles, s));
    let mut opts = Options::new(workers, out_root.join(cell).join(corner));
    opts.accuracy = accuracy;
    if committed.is_some() {
        opts.hints = Some(&hint);
    }
    characterization::characterize(spec, kit, cell, netlist, corner, &opts)
}

/// Characterizes `cell` at every Liberty corner of `profile` (<out_root>/<cell>/...);
/// with the netlist characterized.
pub fn characterize_all(spec: &Spec, kit: &Kit, cell: &str, profile: &str, workers: usize, out_root: &Path, searches: &Searches) -> Result<(characterization::netlist_source::CellNetlist, Vec<Characterization>)> {
    spec.cell(cell)?;
    let netlist = characterization::netlist_source::for_cell(spec, kit, cell, profile, &out_root.join(cell))?;
    let mut chars = Vec::new();
    for corner in liberty_corners(spec, profile)? {
        let ch = characterize_corner(spec, kit, cell, &netlist, &corner, workers, out_root, searches, characterization::Accuracy::default())?;
        eprintln!("{}", ch.cost_line());
        chars.push(ch);
    }
    Ok((netlist, chars))
}

/// `text` of a view of `cell` with its provenance line (crate::provenance): the digests of
/// the netlist characterized, the committed CDL, the code, the kit's models, the spec entries
/// and the settings (`accuracy`), and of the text itself.
pub fn stamped(spec: &Spec, kit: &Kit, subject: &crate::provenance::Subject, netlist: &characterization::netlist_source::CellNetlist, accuracy: characterization::Accuracy, text: &str) -> Result<String> {
    let netlist_text = std::fs::read_to_string(&netlist.path).map_err(|e| Error::Input(format!("netlist {}: {e}", netlist.path.display())))?;
    let root = repo_root();
    let src = crate::provenance::Sources { root: &root, spec, kit, netlist: &netlist_text, accuracy, models_memo: None };
    let inputs = crate::provenance::inputs(&src, subject)?;
    crate::provenance::stamp(subject, text, &inputs, None)
}

/// The Verilog model alone, written into `dir`: it takes its delays and checks from the
/// profile's home corner, so only that corner is characterized (its searches starting as
/// `searches` says). For a cell whose Liberty was characterized corner by corner.
pub fn write_timed_verilog(spec: &Spec, kit: &Kit, cell: &str, profile: &str, workers: usize, dir: &Path, searches: &Searches) -> Result<PathBuf> {
    let out_root = characterization_root(profile);
    let netlist = characterization::netlist_source::for_cell(spec, kit, cell, profile, &out_root.join(cell))?;
    let home = spec.profile(profile)?.home_corners.first().cloned().ok_or_else(|| Error::Input(format!("profile {profile}: no home corner")))?;
    let ch = characterize_corner(spec, kit, cell, &netlist, &home, workers, &out_root, searches, characterization::Accuracy::default())?;
    eprintln!("{}", ch.cost_line());
    let path = dir.join(format!("{}.v", spec.cell_name(cell)));
    let subject = crate::provenance::Subject::verilog(cell, profile);
    let text = stamped(spec, kit, &subject, &netlist, characterization::Accuracy::default(), &verilog::write(spec, cell, profile, std::slice::from_ref(&ch))?)?;
    write_atomic(&path, &text)?;
    Ok(path)
}

/// The Liberty files (one a corner) and the Verilog model, written into `dir`, each with its
/// provenance line. Everything is characterized before the first write; the searches start at
/// the figures of the files already in `dir` (`searches`).
pub fn write_timing_views(spec: &Spec, kit: &Kit, cell: &str, profile: &str, workers: usize, dir: &Path, searches: &Searches) -> Result<Vec<PathBuf>> {
    use crate::provenance::Subject;
    let (netlist, chars) = characterize_all(spec, kit, cell, profile, workers, &characterization_root(profile), searches)?;
    let acc = characterization::Accuracy::default();
    let mut files: Vec<(PathBuf, String)> = Vec::new();
    for ch in &chars {
        let subject = Subject::liberty(cell, profile, &ch.corner);
        files.push((dir.join(liberty::file_name(ch)), stamped(spec, kit, &subject, &netlist, acc, &liberty::write(spec, ch)?)?));
    }
    let v = verilog::write(spec, cell, profile, &chars)?;
    files.push((dir.join(format!("{}.v", spec.cell_name(cell))), stamped(spec, kit, &Subject::verilog(cell, profile), &netlist, acc, &v)?));
    let mut written = Vec::new();
    for (path, text) in files {
        write_atomic(&path, &text)?;
        written.push(path);
    }
    Ok(written)
}

#[cfg(test)]
mod tests {
    /// Two profiles characterize the same 1.2 V corners of a cell: each in its own folders (a
    /// nominal run once overwrote the sensor-0v3 extraction that a regeneration was reading).
    #[test]
    fn profiles_characterize_in_folders_of_their_own() {
        let (a, b) = (super::characterization_root("sensor-0v3"), super::characterization_root("nominal"));
        assert_ne!(a, b);
        assert!(a.ends_with("build/characterization/sensor-0v3") && b.ends_with("build/characterization/nominal"), "{a:?} {b:?}");
    }
}
