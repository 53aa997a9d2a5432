//! CDL of a cell, written from its topology and the sizing model (never from layout), in the
//! kit's CDL style (libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl); and the same netlist as an
//! ngspice subcircuit of X calls to the kit's MOS models, for simulation benches.

use crate::layout::canvas::fingers;
use crate::layout::template::Template;
use crate::netlist::{Circuit, VDD, VSS};
use crate::sizing::bench::model;
use crate::sizing::stacks::rail as bulk;
use crate::sizing::Sizing;
use crate::spec::Spec;
use crate::spice;

/// A length in the kit's CDL style: nanometres with two decimals below 1 um, else micrometres.
fn cdl_length(um: f64) -> String {
    if um < 1.0 - 1e-9 { format!("{:.2}n", um * 1000.0) } else { format!("{:.3}u", um) }
}

fn width(sizing: &Sizing, device: &str) -> f64 {
    // A device missing from the sizing is a programming error: size() sizes every device.
    sizing.device(device).map(|d| d.w_um).unwrap_or_else(|| panic!("device {device} has no width in the sizing"))
}

/// The cell's CDL: .SUBCKT with the pins in the kit's order, *.PININFO, one M line a device,
/// w its whole width and ng its fingers as the kit writes them (layout::canvas::fingers: the
/// strips of template `t` fold a device wider than their room).
pub fn write_cdl(spec: &Spec, circuit: &Circuit, sizing: &Sizing, t: &Template) -> String {
    let name = spec.cell_name(&circuit.name);
    let mut s = String::new();
    s += "************************************************************************\n";
    s += &format!("* Library Name: {}\n", spec.library.name);
    s += &format!("* Cell Name:    {name}\n");
    s += "* View Name:    schematic\n";
    s += &format!(
        "* Written by skaff from the sizing model: profile {}, VDD {:.2} V, alpha N {:.4} P {:.4}\n",
        sizing.profile, sizing.vdd, sizing.alpha_n, sizing.alpha_p
    );
    s += "************************************************************************\n\n";
    s += &format!(".SUBCKT {name} {}\n", circuit.pins().join(" "));
    let mut info: Vec<String> = circuit.inputs.iter().map(|p| format!("{p}:I")).collect();
    info.extend(circuit.outputs.iter().map(|p| format!("{p}:O")));
    info.push(format!("{VDD}:B"));
    info.push(format!("{VSS}:B"));
    s += &format!("*.PININFO {}\n", info.join(" "));
    for d in &circuit.devices {
        s += &format!(
            "{} {} {} {} {} {} m=1 w={} l={} ng={}\n",
            d.name,
            d.d,
            d.g,
            d.s,
            bulk(d.mos),
            model(spec, d.mos),
            cdl_length(width(sizing, &d.name)),
            cdl_length(spec.kit.l_um),
            fingers(geom::nm(width(sizing, &d.name)), d.mos, t)
        );
    }
    s += ".ENDS\n";
    s
}

/// The same netlist as an ngspice subcircuit (X calls to sg13_lv_nmos / sg13_lv_pmos); the deck
/// that uses it loads the kit's models (.lib cornerMOSlv.lib mos_tt ...).
pub fn write_spice_subckt(spec: &Spec, circuit: &Circuit, sizing: &Sizing) -> String {
    let name = spec.cell_name(&circuit.name);
    let mut s = format!(
        "* {name}: profile {}, written by skaff from the sizing model\n.subckt {name} {}\n",
        sizing.profile,
        circuit.pins().join(" ")
    );
    for d in &circuit.devices {
        s += &spice::mos(&d.name, model(spec, d.mos), &d.d, &d.g, &d.s, bulk(d.mos), width(sizing, &d.name), spec.kit.l_um);
    }
    s += &format!(".ends {name}\n");
    s
}

/// Reads a CDL length: 380.00n, 1.055u, 1e-6 (metres when no suffix).
pub fn parse_cdl_length_um(text: &str) -> Option<f64> {
    let t = text.trim().to_ascii_lowercase();
    let (num, scale) = if let Some(v) = t.strip_suffix('u') {
        (v, 1.0)
    } else if let Some(v) = t.strip_suffix('n') {
        (v, 1e-3)
    } else {
        (t.as_str(), 1e6)
    };
    num.parse::<f64>().ok().map(|v| v * scale)
}

/// The width of every M device of subcircuit `cell` in a CDL text, (device, um), in file order;
/// w is multiplied by m (parallel copies). For the sizing audit.
pub fn read_cdl_widths(text: &str, cell: &str) -> crate::error::Result<Vec<(String, f64)>> {
    use crate::error::Error;
    let mut inside = false;
    let mut found = false;
    let mut v = Vec::new();
    for line in text.lines() {
        let toks: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = toks.first() else { continue };
        let up = first.to_ascii_uppercase();
        if up == ".SUBCKT" {
            inside = toks.get(1) == Some(&cell);
            found |= inside;
        } else if up == ".ENDS" {
            inside = false;
        } else if inside && up.starts_with('M') {
            let param = |k: &str| toks.iter().find_map(|t| t.to_ascii_lowercase().strip_prefix(&format!("{k}=")).map(|s| s.to_string()));
            let w = param("w")
                .and_then(|s| parse_cdl_length_um(&s))
                .ok_or_else(|| Error::Input(format!("CDL {cell}: device {first} has no readable w=")))?;
            let m = param("m").map(|s| s.parse::<f64>()).transpose().map_err(|_| Error::Input(format!("CDL {cell}: device {first}: bad m=")))?;
            v.push((first.to_string(), w * m.unwrap_or(1.0)));
        }
    }
    if !found {
        return Err(Error::Input(format!("CDL: no .SUBCKT {cell}")));
    }
    Ok(v)
}
