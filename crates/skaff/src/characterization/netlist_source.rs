//! The one input of the characterizer that says WHAT is simulated: a subckt file, its name
//! and its pin order. Switching from the provisional schematic to the extracted cell is a
//! change of the single function `for_cell`.

use crate::error::{Error, Result};
use crate::netlist::{Circuit, Mos};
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
                return Ok(CellNetlist { path: path.to_path_buf(), subckt: subckt.into(), pins, origin: origin.into() });
            }
        }
        Err(Error::Input(format!("netlist {}: no .subckt {subckt}", path.display())))
    }
}

/// The netlist characterized for `cell` (CLI name): THE line to switch to the extracted cell.
pub fn for_cell(spec: &Spec, cell: &str, build_dir: &Path) -> Result<CellNetlist> {
    write_provisional(spec, &crate::cells::circuit(cell)?, build_dir)
}

/// Provisional widths until the sizing model lands (um): unit and stacked devices.
pub const PROVISIONAL_NMOS_UM: f64 = 0.38;
pub const PROVISIONAL_PMOS_UM: f64 = 0.31;
pub const PROVISIONAL_STACKED_NMOS_UM: f64 = 1.055;
pub const PROVISIONAL_STACKED_PMOS_UM: f64 = 0.70;

/// A device is in a series stack when one of its channel nets joins only channels of its own
/// type (two of them) and drives no gate: nax, fbn, fbp, nbx in dfr_1.
fn stacked(c: &Circuit, i: usize) -> bool {
    let d = &c.devices[i];
    let pins = c.pins();
    [&d.d, &d.s].iter().any(|net| {
        if pins.contains(net) {
            return false;
        }
        let channels = c.devices.iter().filter(|o| o.mos == d.mos && (&o.d == *net || &o.s == *net)).count();
        let others = c.devices.iter().filter(|o| o.mos != d.mos && (&o.d == *net || &o.s == *net)).count();
        let gates = c.devices.iter().filter(|o| &o.g == *net).count();
        channels == 2 && others == 0 && gates == 0
    })
}

/// Writes the provisional schematic netlist of a circuit (kit X-call devices) into `dir`.
pub fn write_provisional(spec: &Spec, c: &Circuit, dir: &Path) -> Result<CellNetlist> {
    std::fs::create_dir_all(dir)?;
    let name = spec.cell_name(&c.name);
    let pins = c.pins();
    let mut s = format!("* {name}: provisional schematic widths (not sized, not extracted)\n.subckt {name} {}\n", pins.join(" "));
    for (i, d) in c.devices.iter().enumerate() {
        let (model, bulk, w) = match (d.mos, stacked(c, i)) {
            (Mos::N, false) => (&spec.kit.nmos, "VSS", PROVISIONAL_NMOS_UM),
            (Mos::N, true) => (&spec.kit.nmos, "VSS", PROVISIONAL_STACKED_NMOS_UM),
            (Mos::P, false) => (&spec.kit.pmos, "VDD", PROVISIONAL_PMOS_UM),
            (Mos::P, true) => (&spec.kit.pmos, "VDD", PROVISIONAL_STACKED_PMOS_UM),
        };
        s.push_str(&crate::spice::mos(&d.name, model, &d.d, &d.g, &d.s, bulk, w * d.strength, spec.kit.l_um));
    }
    s.push_str(".ends\n");
    let path = dir.join(format!("{name}.provisional.spice"));
    crate::views::write_atomic(&path, s.as_bytes())?;
    Ok(CellNetlist { path, subckt: name, pins, origin: "provisional schematic widths".into() })
}
