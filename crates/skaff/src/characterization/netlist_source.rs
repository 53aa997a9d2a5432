//! The one input of the characterizer that says WHAT is simulated: a subckt file, its name
//! and its pin order. Switching from the provisional schematic to the extracted cell is a
//! change of the single function `for_cell`.

use crate::error::{Error, Result};
use crate::kit::Kit;
use crate::spec::Spec;
use std::path::{Path, PathBuf};

/// A subckt file the benches include, the subckt's name and its pins in the file's order.
#[derive(Debug, Clone)]
pub struct CellNetlist {
    pub path: PathBuf,
    pub subckt: String,
    pub pins: Vec<String>,
    /// What it is, for the Liberty comment ("provisional schematic", "extracted").
    pub origin: String,
    /// The drawn cell's width (nm) where the netlist was extracted from it: the Liberty's area.
    pub width_nm: Option<i64>,
}

impl CellNetlist {
    /// Reads the pin order from the `.subckt NAME pins...` line of an existing file.
    pub fn from_file(path: &Path, subckt: &str, origin: &str) -> Result<CellNetlist> {
        let text = std::fs::read_to_string(path).map_err(|e| Error::Input(format!("netlist {}: {e}", path.display())))?;
        // A .subckt line may continue on '+' lines.
        let mut joined = String::new();
        for line in text.lines() {
            if let Some(rest) = line.strip_prefix('+') {
                joined.push(' ');
                joined.push_str(rest);
            } else {
                joined.push('\n');
                joined.push_str(line);
            }
        }
        for line in joined.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.len() > 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == subckt {
                let pins = words[2..].iter().take_while(|w| !w.contains('=')).map(|w| w.to_string()).collect();
                return Ok(CellNetlist { path: path.to_path_buf(), subckt: subckt.into(), pins, origin: origin.into(), width_nm: None });
            }
        }
        Err(Error::Input(format!("netlist {}: no .subckt {subckt}", path.display())))
    }
}

/// The netlist characterized for `cell` (CLI name) in `profile`: THE one place that says what
/// the Liberty describes. It is the cell after extraction.
pub fn for_cell(spec: &Spec, kit: &Kit, cell: &str, profile: &str, build_dir: &Path) -> Result<CellNetlist> {
    extracted(spec, kit, cell, profile, build_dir)
}

/// The drawn cell (layout source with the sizing model's widths) extracted by Magic, with the
/// capacitances the benches of the project use (signoff::extract::BENCH_RC says which and why).
pub fn extracted(spec: &Spec, kit: &Kit, cell: &str, profile: &str, build_dir: &Path) -> Result<CellNetlist> {
    use crate::signoff::extract;
    let top = spec.cell_name(cell);
    let drawn = crate::layout::draw_cell(spec, kit, cell, profile, &build_dir.join("sizing"))?;
    let gds = crate::layout::write_gds(spec, &drawn, &build_dir.join("gds"))?;
    let ex = extract::extract(spec, kit, &gds, &top, &build_dir.join("extract"), extract::BENCH_RC)?;
    ex.require_pins(&crate::cells::circuit(cell)?.pins())?;
    let origin = format!("Magic extraction ({}) of the drawn cell, sized for {profile}", if ex.rc { "RC" } else { "C" });
    let path = canonical(&ex.spice, &build_dir.join(format!("{top}.extracted.spice")))?;
    Ok(CellNetlist { path, subckt: ex.cell, pins: ex.pins, origin, width_nm: Some(drawn.width) })
}

/// A copy of an extracted netlist with its devices and capacitors each in a fixed order (sorted
/// by their nodes and values, renumbered; a capacitor's two nodes in name order). Magic writes them in an order that changes from run
/// to run, and ngspice's sums follow the element order in the last digits: the same cell must
/// give the same Liberty, byte for byte.
pub fn canonical(src: &Path, dst: &Path) -> Result<PathBuf> {
    let text = std::fs::read_to_string(src).map_err(|e| Error::Input(format!("netlist {}: {e}", src.display())))?;
    let lines: Vec<&str> = text.lines().collect();
    let element = |l: &str, kind: char| l.starts_with(kind) && l.split_whitespace().count() >= 4;
    let mut out = String::new();
    let mut placed = Vec::new();
    for l in &lines {
        match ['X', 'C'].into_iter().find(|k| element(l, *k)) {
            Some(kind) => {
                if !placed.contains(&kind) {
                    let mut body: Vec<Vec<&str>> = lines.iter().filter(|x| element(x, kind)).map(|x| x.split_whitespace().skip(1).collect()).collect();
                    if kind == 'C' {
                        // A capacitor has no direction: Magic writes its nodes either way round.
                        for b in body.iter_mut() {
                            if b[0] > b[1] {
                                b.swap(0, 1);
                            }
                        }
                    }
                    body.sort();
                    for (k, b) in body.iter().enumerate() {
                        out.push_str(&format!("{kind}{k} {}\n", b.join(" ")));
                    }
                    placed.push(kind);
                }
            }
            None => {
                out.push_str(l);
                out.push('\n');
            }
        }
    }
    crate::views::write_atomic(dst, &out)?;
    Ok(dst.to_path_buf())
}

/// A kit cell (the peer of a cell in the spec) extracted from the kit's GDS the same way.
pub fn kit_cell_extracted(spec: &Spec, kit: &Kit, kit_cell: &str, build_dir: &Path) -> Result<CellNetlist> {
    use crate::signoff::extract;
    let ex = extract::extract(spec, kit, &kit.stdcell_gds(), kit_cell, &build_dir.join("extract"), extract::BENCH_RC)?;
    let origin = format!("Magic extraction ({}) of the kit's {kit_cell}", if ex.rc { "RC" } else { "C" });
    let path = canonical(&ex.spice, &build_dir.join(format!("{kit_cell}.extracted.spice")))?;
    Ok(CellNetlist { path, subckt: ex.cell, pins: ex.pins, origin, width_nm: None })
}

/// The schematic with the sizing model's widths (the netlist the CDL describes).
pub fn sized_schematic(spec: &Spec, kit: &Kit, cell: &str, profile: &str, build_dir: &Path) -> Result<CellNetlist> {
    let circuit = crate::cells::circuit(cell)?;
    let sizing = crate::sizing::size(spec, kit, cell, profile, &crate::spec::repo_root().join(format!("build/sizing/{cell}/{profile}")))?;
    let text = crate::views::cdl::write_spice_subckt(spec, &circuit, &sizing);
    let name = spec.cell_name(cell);
    let path = build_dir.join(format!("{name}.{profile}.sized.spice"));
    crate::views::write_atomic(&path, &text)?;
    Ok(CellNetlist { path, subckt: name, pins: circuit.pins(), origin: format!("schematic sized for {profile} (not extracted)"), width_nm: None })
}
