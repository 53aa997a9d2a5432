//! A cell's views, committed under cells/<cell>/<profile>/. Each view is one function call
//! that writes its files through temporary names: an error leaves no half-written file.

pub mod liberty;
pub mod verilog;

use crate::characterization::{self, Characterization, Options};
use crate::error::{Error, Result};
use crate::kit::Kit;
use crate::spec::{repo_root, Spec};
use std::path::{Path, PathBuf};

/// Writes `bytes` to `path` via `path.tmp` and a rename.
pub fn write_atomic(path: &Path, bytes: &[u8]) -> Result<()> {
    if let Some(dir) = path.parent() {
        std::fs::create_dir_all(dir)?;
    }
    let mut tmp = path.as_os_str().to_owned();
    tmp.push(".tmp");
    let tmp = PathBuf::from(tmp);
    std::fs::write(&tmp, bytes).map_err(|e| Error::Input(format!("cannot write {}: {e}", tmp.display())))?;
    std::fs::rename(&tmp, path).map_err(|e| Error::Input(format!("cannot rename {} to {}: {e}", tmp.display(), path.display())))
}

/// cells/<cell>/<profile>/
pub fn view_dir(cell: &str, profile: &str) -> PathBuf {
    repo_root().join("cells").join(cell).join(profile)
}

/// The corners a profile's Liberty files are made for in this release.
pub fn liberty_corners(spec: &Spec, profile: &str) -> Result<Vec<String>> {
    let p = spec.profile(profile)?;
    // The profile's typical corner and the 1.2 V typical corner (kit glue is timed there).
    let mut v = vec![p.home_corners.first().cloned().ok_or_else(|| Error::Input(format!("profile {profile}: no home corner")))?];
    if !v.contains(&"tt_1p20V_25C".to_string()) {
        v.push("tt_1p20V_25C".into());
    }
    for c in &v {
        spec.corner(c)?;
    }
    Ok(v)
}

/// Characterizes `cell` at every Liberty corner of `profile` (build/characterization/...).
pub fn characterize_all(spec: &Spec, kit: &Kit, cell: &str, profile: &str, workers: usize, out_root: &Path) -> Result<Vec<Characterization>> {
    spec.cell(cell)?;
    let netlist = characterization::netlist_source::for_cell(spec, cell, &out_root.join(cell))?;
    let mut chars = Vec::new();
    for corner in liberty_corners(spec, profile)? {
        let opts = Options { workers, run_dir: out_root.join(cell).join(&corner) };
        chars.push(characterization::characterize(spec, kit, cell, &netlist, &corner, &opts)?);
    }
    Ok(chars)
}

/// `skaff views CELL --profile P`: the Liberty files and the Verilog model, written into
/// `dir` (cells/<cell>/<profile>/ by default). Everything is computed before the first write.
pub fn write_views(spec: &Spec, kit: &Kit, cell: &str, profile: &str, workers: usize, dir: &Path) -> Result<Vec<PathBuf>> {
    let chars = characterize_all(spec, kit, cell, profile, workers, &repo_root().join("build/characterization"))?;
    let mut files: Vec<(PathBuf, String)> = Vec::new();
    for ch in &chars {
        files.push((dir.join(liberty::file_name(ch)), liberty::write(spec, ch)?));
    }
    files.push((dir.join(format!("{}.v", spec.cell_name(cell))), verilog::write(spec, cell, profile, &chars)?));
    let mut written = Vec::new();
    for (path, text) in files {
        write_atomic(&path, text.as_bytes())?;
        written.push(path);
    }
    Ok(written)
}
