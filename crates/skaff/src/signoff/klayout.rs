//! Runs the KLayout scripts of signoff/ (drc.py, lvs.py, xor.py, abut.py, grid.py) and reads their output.

use crate::error::{Error, Result};
use crate::kit::Kit;
use crate::layout::template::Template;
use crate::spec::repo_root;
use std::path::{Path, PathBuf};
use std::process::Command;

/// What a script printed and how it exited.
pub struct ScriptRun {
    pub stdout: String,
    pub code: i32,
}

fn script(kit: &Kit, name: &str, args: &[&str]) -> Result<ScriptRun> {
    let path = repo_root().join("signoff").join(name);
    let out = Command::new(kit.python())
        .arg(&path)
        .args(args)
        .env("PDK_ROOT", &kit.root)
        .output()
        .map_err(|e| Error::Tool(format!("cannot run {}: {e}", path.display())))?;
    let stdout = String::from_utf8_lossy(&out.stdout).to_string();
    let code = out.status.code().unwrap_or(-1);
    if code == 2 || code < 0 || code > 2 {
        let err = String::from_utf8_lossy(&out.stderr);
        return Err(Error::Tool(format!("{name} {}: failed ({code}): {} {}", args.join(" "), stdout.trim(), err.lines().last().unwrap_or(""))));
    }
    Ok(ScriptRun { stdout, code })
}

fn s(p: &Path) -> String {
    p.display().to_string()
}

/// The kit's full DRC (--no_density): markers de-duplicated, one line each.
pub struct Drc {
    pub errors: usize,
    pub markers: Vec<String>,
}

pub fn drc(kit: &Kit, gds: &Path, top: &str, run_dir: &Path) -> Result<Drc> {
    let r = script(kit, "drc.py", &[&s(gds), top, &s(run_dir)])?;
    let markers: Vec<String> = r.stdout.lines().filter_map(|l| l.strip_prefix("marker ")).map(String::from).collect();
    let errors = r
        .stdout
        .lines()
        .find_map(|l| l.strip_prefix("drc_errors ").and_then(|v| v.trim().parse().ok()))
        .ok_or_else(|| Error::Tool(format!("drc.py on {top}: no count")))?;
    Ok(Drc { errors, markers })
}

/// The kit's LVS read strictly, with the layout width and length of each schematic device.
pub struct Lvs {
    pub matched: bool,
    pub report: String,
    pub devices: Vec<(String, f64, f64)>,
}

pub fn lvs(kit: &Kit, gds: &Path, cdl: &Path, top: &str, run_dir: &Path) -> Result<Lvs> {
    let r = script(kit, "lvs.py", &[&s(gds), &s(cdl), top, &s(run_dir)])?;
    let devices = r
        .stdout
        .lines()
        .filter_map(|l| l.strip_prefix("device "))
        .filter_map(|l| {
            let v: Vec<&str> = l.split_whitespace().collect();
            Some((v.first()?.to_string(), v.get(1)?.parse().ok()?, v.get(2)?.parse().ok()?))
        })
        .collect();
    let report = r.stdout.lines().filter(|l| l.starts_with("lvs ")).collect::<Vec<_>>().join("\n");
    Ok(Lvs { matched: r.code == 0 && report.contains("lvs match"), report, devices })
}

/// Kit cells whose Activ, GatPoly and Metal1 equal our cell's in some orientation, wherever each
/// cell's shapes sit: (kit cell, orientation of ours that matched it, e.g. "M90").
pub fn xor_equal_kit_cells(kit: &Kit, gds: &Path, top: &str) -> Result<Vec<(String, String)>> {
    let r = script(kit, "xor.py", &[&s(gds), top, &s(&kit.stdcell_gds())])?;
    if !r.stdout.contains("xor_equal ") {
        return Err(Error::Tool(format!("xor.py on {top}: no result")));
    }
    Ok(r.stdout
        .lines()
        .filter_map(|l| l.strip_prefix("xor equal "))
        .filter_map(|l| l.split_once(' '))
        .map(|(cell, orientation)| (cell.to_string(), orientation.to_string()))
        .collect())
}

/// The abutment array of signoff/abut.py: its GDS, and where the planted gap opens (nm): the
/// right edge of the kit cell left of our first copy.
pub struct Abutment {
    pub gds: PathBuf,
    pub gap_x: i64,
}

/// Builds the abutment array around our cell (with an optional planted gap, nm).
pub fn abutment_array(kit: &Kit, gds: &Path, top: &str, out: &Path, gap_nm: i64) -> Result<Abutment> {
    if let Some(d) = out.parent() {
        std::fs::create_dir_all(d)?;
    }
    let r = script(kit, "abut.py", &[&s(gds), top, &s(&kit.stdcell_gds()), &s(out), &gap_nm.to_string()])?;
    let gap_x = r
        .stdout
        .lines()
        .find_map(|l| l.strip_prefix("gap_x ").and_then(|v| v.trim().parse().ok()))
        .ok_or_else(|| Error::Tool(format!("abut.py on {top}: no gap_x")))?;
    Ok(Abutment { gds: out.to_path_buf(), gap_x })
}

/// The power-grid array of signoff/grid.py: its GDS, the CDL to compare it with, its top cell.
pub struct GridArray {
    pub gds: PathBuf,
    pub cdl: PathBuf,
    pub top: String,
}

/// Builds the power-grid array around our cell in `out_dir`: one copy a 0.48 um offset across the
/// cell, each with the platform's via stack on every rail at that offset, and the CDL that
/// instantiates `cdl` once a copy. The stack grid.py builds must land what the template's
/// [grid_band] records, or the band rule and this test would speak of different grids.
pub fn grid_array(kit: &Kit, t: &Template, gds: &Path, top: &str, cdl: &Path, out_dir: &Path) -> Result<GridArray> {
    let top_name = "skaff_grid".to_string();
    let (out_gds, out_cdl) = (out_dir.join(format!("{top_name}.gds")), out_dir.join(format!("{top_name}.cdl")));
    // No grid of an earlier run may stand in for this one, and a refused one is not left behind.
    let remove = || {
        let _ = std::fs::remove_file(&out_gds);
        let _ = std::fs::remove_file(&out_cdl);
    };
    remove();
    let r = script(kit, "grid.py", &[&s(gds), top, &s(cdl), &s(out_dir)])?;
    if r.code != 0 {
        return Err(Error::Tool(format!("grid.py on {top}: {}", r.stdout.trim())));
    }
    for (layer, &h) in &t.grid_band.landing_height {
        let built = r.stdout.lines().filter_map(|l| l.strip_prefix("landing ")).find_map(|l| {
            let v: Vec<&str> = l.split_whitespace().collect();
            (v.first() == Some(&layer.as_str())).then(|| v.get(2).and_then(|x| x.parse::<i64>().ok())).flatten()
        });
        if built != Some(h) {
            remove();
            return Err(Error::Input(format!(
                "signoff/grid.py lands {layer} {} nm high, template/skaff_dh.toml [grid_band] says {h} nm",
                built.map(|b| b.to_string()).unwrap_or_else(|| "nothing".into())
            )));
        }
    }
    Ok(GridArray { gds: out_gds, cdl: out_cdl, top: top_name })
}
