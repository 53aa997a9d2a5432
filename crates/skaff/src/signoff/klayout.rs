//! Runs the KLayout scripts of signoff/ (drc.py, lvs.py, xor.py, abut.py, grid.py, library.py) and reads their output.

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
#[derive(Debug)]
pub struct Drc {
    pub errors: usize,
    pub markers: Vec<String>,
}

pub fn drc(kit: &Kit, gds: &Path, top: &str, run_dir: &Path) -> Result<Drc> {
    let r = script(kit, "drc.py", &[&s(gds), top, &s(run_dir)])?;
    parse_drc(&r.stdout, top)
}

/// drc.py's output: its markers and its one count, which must be a number and equal the markers
/// (no count, a garbled one, two, or a count unlike the markers is an error naming the cell).
fn parse_drc(stdout: &str, top: &str) -> Result<Drc> {
    let markers: Vec<String> = stdout.lines().filter_map(|l| l.strip_prefix("marker ")).map(String::from).collect();
    let counts: Vec<&str> = stdout.lines().filter_map(|l| l.strip_prefix("drc_errors ")).collect();
    let errors: usize = match counts.as_slice() {
        [c] => c.trim().parse().map_err(|_| Error::Tool(format!("drc.py on {top}: count '{c}' is not a number")))?,
        [] => return Err(Error::Tool(format!("drc.py on {top}: no count"))),
        _ => return Err(Error::Tool(format!("drc.py on {top}: {} count lines", counts.len()))),
    };
    // (drc.py --top prints a marker it cannot place as 'unplaced', counted as well.)
    let unplaced = stdout.lines().filter(|l| l.starts_with("unplaced ")).count();
    if errors != markers.len() + unplaced {
        return Err(Error::Tool(format!("drc.py on {top}: count {errors}, {} markers", markers.len() + unplaced)));
    }
    Ok(Drc { errors, markers })
}

/// The kit's LVS read strictly, with the layout width and length of each schematic device.
#[derive(Debug)]
pub struct Lvs {
    pub matched: bool,
    pub report: String,
    pub devices: Vec<(String, f64, f64)>,
}

pub fn lvs(kit: &Kit, gds: &Path, cdl: &Path, top: &str, run_dir: &Path) -> Result<Lvs> {
    let r = script(kit, "lvs.py", &[&s(gds), &s(cdl), top, &s(run_dir)])?;
    parse_lvs(&r.stdout, r.code, top)
}

/// lvs.py's output: its verdict line and a `device NAME W L` line a matched device. A device
/// line that cannot be read is an error naming it (a dropped line would hide a device), and so
/// is an output with no verdict.
fn parse_lvs(stdout: &str, code: i32, top: &str) -> Result<Lvs> {
    let mut devices = Vec::new();
    for l in stdout.lines().filter_map(|l| l.strip_prefix("device ")) {
        let v: Vec<&str> = l.split_whitespace().collect();
        let parsed = match v.as_slice() {
            [n, w, len] => w.parse::<f64>().ok().zip(len.parse::<f64>().ok()).map(|(w, len)| (n.to_string(), w, len)),
            _ => None,
        };
        devices.push(parsed.ok_or_else(|| Error::Tool(format!("lvs.py on {top}: a device line that cannot be read: 'device {l}'")))?);
    }
    let report = stdout.lines().filter(|l| l.starts_with("lvs ")).collect::<Vec<_>>().join("\n");
    if report.is_empty() {
        return Err(Error::Tool(format!("lvs.py on {top}: no verdict line")));
    }
    Ok(Lvs { matched: code == 0 && report.contains("lvs match"), report, devices })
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
/// `ports`: the cell's port order from an independent source (crate::cells::port_order), in
/// which each copy's instance lists its nets: a CDL with two ports swapped on its .SUBCKT line
/// then joins the wrong nets and the array's LVS fails.
pub fn grid_array(kit: &Kit, t: &Template, gds: &Path, top: &str, cdl: &Path, ports: &[String], out_dir: &Path) -> Result<GridArray> {
    let top_name = "skaff_grid".to_string();
    let (out_gds, out_cdl) = (out_dir.join(format!("{top_name}.gds")), out_dir.join(format!("{top_name}.cdl")));
    // No grid of an earlier run may stand in for this one, and a refused one is not left behind.
    let remove = || {
        let _ = std::fs::remove_file(&out_gds);
        let _ = std::fs::remove_file(&out_cdl);
    };
    remove();
    let r = script(kit, "grid.py", &[&s(gds), top, &s(cdl), &s(out_dir), &ports.join(",")])?;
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

/// Empty layout between neighbouring placements of a library DRC run (nm). No rule of the decks
/// the product runs (main and maximal; density and antenna are off) reaches this far: the
/// longest distance of the kit's rule table is LBE.d, 150 um (on LBE, which no cell draws), the
/// hard-coded lengths of the maximal deck stop at 150 um (Passiv pads), and on the layers our
/// cells and the kit's draw the widest reach is latch-up's 20 um (LU.a, LU.b: ties grown 20 um),
/// 40 um if two placements each grew toward the other. 200 um leaves 50 um above the longest.
pub const LIBRARY_SPACE_NM: i64 = 200_000;

/// One layout of a library DRC run: a name for reports (no spaces), its GDS and top cell.
pub struct Placement {
    pub name: String,
    pub gds: PathBuf,
    pub cell: String,
}

/// Where a placement landed in the library (nm, top-cell coordinates) and the markers inside it.
pub struct Placed {
    pub name: String,
    /// Translation of the placement's own coordinates into the library's.
    pub offset: (i64, i64),
    pub bbox: [i64; 4],
    pub markers: Vec<Marker>,
}

/// A DRC marker in top-cell coordinates: its rule, bounding box (nm) and shapes as reported.
#[derive(Clone, Debug)]
pub struct Marker {
    pub rule: String,
    pub bbox: [i64; 4],
    pub text: String,
}

/// One kit DRC run over a library of placements, each marker attributed to the placement whose
/// bounding box holds it. A marker in no placement (between placements, across two, or in a
/// report cell with no path to the top) is kept in `outside`: it fails every judgement.
pub struct LibraryDrc {
    pub placed: Vec<Placed>,
    pub outside: Vec<String>,
}

impl LibraryDrc {
    pub fn placement(&self, name: &str) -> &Placed {
        self.placed.iter().find(|p| p.name == name).unwrap_or_else(|| panic!("no placement {name} in the library"))
    }

    /// The gate over the named placements: each clean, and no marker outside every placement.
    /// A failure names each placement with markers (and each marker outside all of them).
    pub fn judge(&self, names: &[&str]) -> std::result::Result<(), String> {
        let mut failed: Vec<String> = names
            .iter()
            .map(|n| self.placement(n))
            .filter(|p| !p.markers.is_empty())
            .map(|p| format!("{}: {} DRC markers: {:#?}", p.name, p.markers.len(), p.markers.iter().map(|m| &m.text).collect::<Vec<_>>()))
            .collect();
        failed.extend(self.outside.iter().map(|m| format!("marker outside every placement: {m}")));
        if failed.is_empty() { Ok(()) } else { Err(failed.join("\n")) }
    }
}

/// Writes the library of `placements` as `run_dir`/skaff_library.gds and runs the kit's DRC over it
/// once (the same options as drc(), markers in top-cell coordinates).
pub fn drc_library(kit: &Kit, placements: &[Placement], run_dir: &Path) -> Result<LibraryDrc> {
    std::fs::create_dir_all(run_dir)?;
    let (gds, top) = (run_dir.join("skaff_library.gds"), "skaff_library");
    let _ = std::fs::remove_file(&gds);
    let mut args = vec![s(&gds), top.to_string(), LIBRARY_SPACE_NM.to_string()];
    for p in placements {
        args.extend([p.name.clone(), s(&p.gds), p.cell.clone()]);
    }
    let r = script(kit, "library.py", &args.iter().map(String::as_str).collect::<Vec<_>>())?;
    if r.code != 0 {
        return Err(Error::Tool(format!("library.py: {}", r.stdout.trim())));
    }
    let placed = parse_placements(&r.stdout, placements)?;
    let d = script(kit, "drc.py", &[&s(&gds), top, &s(&run_dir.join("drc")), "--top"])?;
    attribute(placed, &d.stdout)
}

fn parse_placements(stdout: &str, placements: &[Placement]) -> Result<Vec<Placed>> {
    let placed: Vec<Placed> = stdout
        .lines()
        .filter_map(|l| l.strip_prefix("placement "))
        .filter_map(|l| {
            let v: Vec<&str> = l.split_whitespace().collect();
            let n: Vec<i64> = v.get(1..7)?.iter().map(|x| x.parse().ok()).collect::<Option<_>>()?;
            Some(Placed { name: v[0].to_string(), offset: (n[0], n[1]), bbox: [n[2], n[3], n[4], n[5]], markers: vec![] })
        })
        .collect();
    let asked: Vec<&str> = placements.iter().map(|p| p.name.as_str()).collect();
    if placed.iter().map(|p| p.name.as_str()).collect::<Vec<_>>() != asked {
        return Err(Error::Tool(format!("library.py placed other layouts than asked ({asked:?}): {stdout}")));
    }
    Ok(placed)
}

/// Each marker of drc.py --top to the placement holding it, or to `outside`. The markers read
/// must add up to drc.py's count, or the report was not read whole.
fn attribute(mut placed: Vec<Placed>, stdout: &str) -> Result<LibraryDrc> {
    let count: usize = stdout
        .lines()
        .find_map(|l| l.strip_prefix("drc_errors ").and_then(|v| v.trim().parse().ok()))
        .ok_or_else(|| Error::Tool("drc.py on the library: no count".into()))?;
    let mut outside: Vec<String> = stdout.lines().filter(|l| l.starts_with("unplaced ")).map(String::from).collect();
    let mut read = outside.len();
    for line in stdout.lines().filter_map(|l| l.strip_prefix("marker ")) {
        let v: Vec<&str> = line.splitn(6, ' ').collect();
        let b: Option<Vec<i64>> = v.get(1..5).and_then(|b| b.iter().map(|x| x.parse().ok()).collect());
        let (Some(b), Some(rule)) = (b, v.first()) else {
            return Err(Error::Tool(format!("drc.py on the library: unread marker line: {line}")));
        };
        let m = Marker { rule: rule.to_string(), bbox: [b[0], b[1], b[2], b[3]], text: line.to_string() };
        read += 1;
        let inside = |p: &Placed| p.bbox[0] <= m.bbox[0] && p.bbox[1] <= m.bbox[1] && m.bbox[2] <= p.bbox[2] && m.bbox[3] <= p.bbox[3];
        match placed.iter_mut().find(|p| inside(p)) {
            Some(p) => p.markers.push(m),
            None => outside.push(line.to_string()),
        }
    }
    if read != count {
        return Err(Error::Tool(format!("drc.py on the library counts {count} markers, {read} read")));
    }
    Ok(LibraryDrc { placed, outside })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn two() -> Vec<Placed> {
        let p = |name: &str, x0| Placed { name: name.into(), offset: (x0, 0), bbox: [x0, 0, x0 + 10_000, 8_000], markers: vec![] };
        vec![p("a", 0), p("b", 210_000)]
    }

    /// drc.py's and lvs.py's outputs removed or garbled: each an error naming what (issue 18
    /// item 4), never a pass or a zero.
    #[test]
    fn a_garbled_drc_or_lvs_output_is_an_error() {
        let ok = parse_drc("marker M1.b (0,0;1,1)\ndrc_errors 1\n", "c").unwrap();
        assert_eq!((ok.errors, ok.markers.len()), (1, 1));
        for (out, want) in [("", "no count"), ("drc_errors x\n", "not a number"), ("drc_errors 0\ndrc_errors 0\n", "2 count lines"), ("marker a\ndrc_errors 0\n", "count 0, 1 markers")] {
            let e = parse_drc(out, "c").unwrap_err().to_string();
            assert!(e.contains(want), "{out:?}: {e}");
        }
        let ok = parse_lvs("device MN1 0.4200 0.1300\nlvs match\n", 0, "c").unwrap();
        assert!(ok.matched && ok.devices == vec![("MN1".to_string(), 0.42, 0.13)]);
        assert!(!parse_lvs("lvs mismatch: x\n", 1, "c").unwrap().matched);
        for (out, want) in [("device MN1 0.42\nlvs match\n", "cannot be read"), ("device MN1 w 0.13\nlvs match\n", "cannot be read"), ("device MN1 0.42 0.13\n", "no verdict")] {
            let e = parse_lvs(out, 0, "c").unwrap_err().to_string();
            assert!(e.contains(want), "{out:?}: {e}");
        }
    }

    #[test]
    fn markers_go_to_the_placement_holding_them_and_the_rest_fail_outside() {
        let out = "marker M1.b 211000 100 211005 900 (x)\nmarker NW.b1 9995 0 10000 10 (edge)\nmarker Act.b 100000 0 100100 10 (between)\ndrc_errors 3\n";
        let lib = attribute(two(), out).unwrap();
        assert!(lib.placement("a").markers.len() == 1 && lib.placement("b").markers.len() == 1);
        assert_eq!(lib.outside.len(), 1);
        let e = lib.judge(&["a"]).unwrap_err();
        assert!(e.contains("a: 1 DRC markers") && e.contains("marker outside every placement: Act.b 100000"), "{e}");
        // Without the marker between them, only the placement with a marker fails, by name.
        let lib = attribute(two(), "marker M1.b 211000 100 211005 900 (x)\ndrc_errors 1\n").unwrap();
        assert!(lib.judge(&["a"]).is_ok());
        let e = lib.judge(&["a", "b"]).unwrap_err();
        assert!(e.starts_with("b: 1 DRC markers") && !e.contains("a:"), "{e}");
    }

    #[test]
    fn an_unplaced_marker_or_a_count_unlike_the_markers_fails() {
        let lib = attribute(two(), "unplaced M1.b in cell X: (x)\ndrc_errors 1\n").unwrap();
        assert!(lib.judge(&[]).unwrap_err().contains("unplaced M1.b"));
        assert!(attribute(two(), "marker M1.b 0 0 5 5 (x)\ndrc_errors 2\n").is_err());
        assert!(attribute(two(), "marker M1.b 0 0 5 (x)\ndrc_errors 1\n").is_err());
        assert!(attribute(two(), "marker M1.b 0 0 5 5 (x)\n").is_err());
    }
}
