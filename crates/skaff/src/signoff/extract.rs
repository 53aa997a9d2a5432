//! Magic extraction of a cell with parasitics (signoff/magic/extract.tcl), and the reading of
//! its netlist: the .subckt pin order (Magic's, which differs from the kit's CDL order), the
//! devices and the total capacitance, checked before anything uses the netlist.

use crate::error::{Error, Result};
use crate::kit::Kit;
use crate::spec::Spec;
use std::path::{Path, PathBuf};
use std::process::Command;

/// The committed Magic script; the run folder gets a copy with the variables set in front.
const EXTRACT_TCL: &str = include_str!("magic/extract.tcl");

/// Which netlist the benches (extracted function, Monte Carlo) simulate: the C-only one.
/// Why: Magic 8.3's extresist drops the substrate capacitance of every net it splits and grounds
/// that net's coupling capacitances instead (kit dfrbp_1: node a_324_432 has 1.52 fF to substrate
/// and 2.89 fF coupling; the RC netlist has 2.89 fF to VSS), so its total (26.2 fF) double counts
/// coupling and its per-net loads are off. Wire resistance (tens of ohms a contact) is nothing
/// beside a subthreshold device (GOhm); the C-only netlist keeps every capacitance.
pub const BENCH_RC: bool = false;

/// An extracted cell netlist.
#[derive(Debug, Clone)]
pub struct Extracted {
    /// The top cell, also the .subckt name.
    pub cell: String,
    /// The SPICE file that holds `.subckt <cell>`.
    pub spice: PathBuf,
    /// Pins in the order of Magic's .subckt line.
    pub pins: Vec<String>,
    /// True when resistors were extracted too (extresist).
    pub rc: bool,
    /// MOS devices (X calls of the kit's nmos/pmos).
    pub devices: usize,
    pub resistors: usize,
    pub capacitors: usize,
    /// The sum of every extracted capacitance, fF.
    pub total_cap_ff: f64,
}

impl Extracted {
    fn variant(&self) -> &'static str {
        if self.rc { "RC" } else { "C" }
    }

    /// An X line that instantiates the cell, each pin connected by name through `net`
    /// (pin name -> net name); benches never depend on Magic's pin order.
    pub fn instance(&self, name: &str, net: impl Fn(&str) -> String) -> String {
        let nets: Vec<String> = self.pins.iter().map(|p| net(p)).collect();
        format!("X{name} {} {}\n", nets.join(" "), self.cell)
    }

    /// The capacitance touching each net (subnodes of the RC netlist, "net.t3", "net.n0", merged
    /// into their net), fF: the figure to compare between the C-only and the RC netlist.
    pub fn net_caps(&self) -> Result<std::collections::BTreeMap<String, f64>> {
        let text = std::fs::read_to_string(&self.spice)?;
        let net = |n: &str| -> String {
            let n = n.trim_end_matches('#');
            match n.rsplit_once('.') {
                Some((base, sub)) if sub.len() > 1 && (sub.starts_with('t') || sub.starts_with('n')) && sub[1..].chars().all(|c| c.is_ascii_digit()) => base.to_string(),
                _ => n.to_string(),
            }
        };
        let mut caps = std::collections::BTreeMap::new();
        for l in text.lines().filter(|l| l.starts_with('C')) {
            let w: Vec<&str> = l.split_whitespace().collect();
            let Some(v) = w.get(3).and_then(|v| spice_number(v)) else { continue };
            let (a, b) = (net(w[1]), net(w[2]));
            *caps.entry(a.clone()).or_insert(0.0) += v * 1e15;
            if b != a {
                *caps.entry(b).or_insert(0.0) += v * 1e15;
            }
        }
        Ok(caps)
    }

    /// Errors unless every pin named is on the .subckt line.
    pub fn require_pins(&self, pins: &[String]) -> Result<()> {
        for p in pins {
            if !self.pins.contains(p) {
                return Err(Error::Tool(format!(
                    "extract {} ({}): pin {p} missing from the extracted .subckt (has {}) in {}",
                    self.cell,
                    self.variant(),
                    self.pins.join(" "),
                    self.spice.display()
                )));
            }
        }
        Ok(())
    }
}

/// Extracts `top` from `gds` with Magic into `out_dir`/c or `out_dir`/rc and reads the result.
/// Errors name the cell and the step (magic run, netlist check).
pub fn extract(spec: &Spec, kit: &Kit, gds: &Path, top: &str, out_dir: &Path, rc: bool) -> Result<Extracted> {
    let variant = if rc { "RC" } else { "C" };
    let step = |what: &str| format!("extract {top} ({variant}): {what}");
    let gds = gds.canonicalize().map_err(|e| Error::Input(step(&format!("GDS {}: {e}", gds.display()))))?;
    let magicrc = kit.magicrc();
    if !magicrc.exists() {
        return Err(Error::NoKit(step(&format!("{} is missing", magicrc.display()))));
    }
    let dir = out_dir.join(if rc { "rc" } else { "c" });
    std::fs::create_dir_all(&dir)?;
    let final_name = format!("{top}.spice");
    let tmp_name = format!("{top}.spice.tmp");
    let _ = std::fs::remove_file(dir.join(&tmp_name));

    let script = format!(
        "set gds {{{}}}\nset top {{{top}}}\nset rc {}\nset out {{{tmp_name}}}\n\n{EXTRACT_TCL}",
        gds.display(),
        if rc { 1 } else { 0 }
    );
    std::fs::write(dir.join("extract.tcl"), script)?;
    let out = Command::new("magic")
        .args(["-dnull", "-noconsole", "-rcfile"])
        .arg(&magicrc)
        .arg("extract.tcl")
        .current_dir(&dir)
        .env("PDK_ROOT", &kit.root)
        .env("PDK", kit.dir.file_name().unwrap_or_default())
        .stdin(std::process::Stdio::null())
        .output()
        .map_err(|e| Error::Tool(step(&format!("cannot start magic: {e}"))))?;
    let log = format!("{}\n{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    std::fs::write(dir.join("magic.log"), &log)?;
    if let Some(line) = log.lines().find(|l| l.contains("SKAFF-ERROR")) {
        return Err(Error::Tool(step(line.trim_start_matches("SKAFF-ERROR:").trim())));
    }
    if !log.contains("SKAFF-DONE") || !dir.join(&tmp_name).exists() {
        let last = log.lines().rfind(|l| !l.trim().is_empty()).unwrap_or("");
        return Err(Error::Tool(step(&format!(
            "magic ended without a netlist ({}; last line: {last}); log {}",
            out.status,
            dir.join("magic.log").display()
        ))));
    }
    let mut ex = read(&dir.join(&tmp_name), top, rc, spec).map_err(|e| match e {
        Error::Tool(s) | Error::Input(s) => Error::Tool(step(&s)),
        e => e,
    })?;
    std::fs::rename(dir.join(&tmp_name), dir.join(&final_name))?;
    ex.spice = dir.join(&final_name);
    Ok(ex)
}

/// The netlist the benches simulate (function, Monte Carlo, the report's): `extract` with
/// BENCH_RC, copied with its elements in a fixed order (characterization::netlist_source::
/// canonical) into `out_dir`. Magic's order may change from run to run, and the Monte Carlo
/// draws one value a device in the netlist's order: the order decides the sample.
pub fn extract_for_bench(spec: &Spec, kit: &Kit, gds: &Path, top: &str, out_dir: &Path) -> Result<Extracted> {
    let ex = extract(spec, kit, gds, top, out_dir, BENCH_RC)?;
    let spice = crate::characterization::netlist_source::canonical(&ex.spice, &out_dir.join(format!("{top}.bench.spice")))?;
    Ok(Extracted { spice, ..ex })
}

/// Reads an extracted netlist and checks that it is usable: a .subckt named `top`, MOS devices
/// of the kit, capacitances, and resistors when `rc`.
pub fn read(path: &Path, top: &str, rc: bool, spec: &Spec) -> Result<Extracted> {
    let text = std::fs::read_to_string(path).map_err(|e| Error::Tool(format!("netlist {}: {e}", path.display())))?;
    // Join continuation lines first.
    let mut lines: Vec<String> = Vec::new();
    for l in text.lines() {
        if let (Some(rest), Some(last)) = (l.strip_prefix('+'), lines.last_mut()) {
            last.push(' ');
            last.push_str(rest.trim());
            continue;
        }
        lines.push(l.trim().to_string());
    }
    let header = lines
        .iter()
        .find(|l| l.to_lowercase().starts_with(".subckt ") && l.split_whitespace().nth(1) == Some(top))
        .ok_or_else(|| Error::Tool(format!("no .subckt {top} in {}", path.display())))?;
    let pins: Vec<String> = header.split_whitespace().skip(2).filter(|w| !w.contains('=')).map(String::from).collect();

    let (mut devices, mut resistors, mut capacitors, mut total) = (0, 0, 0, 0.0);
    for l in &lines {
        let words: Vec<&str> = l.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        match first.chars().next().map(|c| c.to_ascii_uppercase()) {
            Some('X') if words.iter().any(|w| *w == spec.kit.nmos || *w == spec.kit.pmos) => devices += 1,
            Some('R') => resistors += 1,
            Some('C') if words.len() >= 4 => {
                let v = spice_number(words[3]).ok_or_else(|| Error::Tool(format!("{}: bad capacitance in '{l}'", path.display())))?;
                capacitors += 1;
                total += v;
            }
            _ => {}
        }
    }
    if devices == 0 {
        return Err(Error::Tool(format!("no {}/{} devices in {}", spec.kit.nmos, spec.kit.pmos, path.display())));
    }
    if capacitors == 0 || total <= 0.0 {
        return Err(Error::Tool(format!("no parasitic capacitance in {}", path.display())));
    }
    if rc && resistors == 0 {
        return Err(Error::Tool(format!("no parasitic resistance in {} (extresist wrote none)", path.display())));
    }
    Ok(Extracted {
        cell: top.to_string(),
        spice: path.to_path_buf(),
        pins,
        rc,
        devices,
        resistors,
        capacitors,
        total_cap_ff: total * 1e15,
    })
}

/// A SPICE number with its scale suffix (0.41329f, 0.1626p, 1.2e-15, 15u ...).
pub fn spice_number(s: &str) -> Option<f64> {
    let lower = s.to_ascii_lowercase();
    let split = lower.find(|c: char| c.is_ascii_alphabetic() && c != 'e').unwrap_or(lower.len());
    // An 'e' followed by a digit or sign is an exponent; one not followed so starts a suffix.
    let (num, suffix) = lower.split_at(split);
    let (num, suffix) = match num.find('e') {
        Some(i) if !num[i + 1..].starts_with(|c: char| c.is_ascii_digit() || c == '-' || c == '+') => (&lower[..i], &lower[i..]),
        _ => (num, suffix),
    };
    let x: f64 = num.parse().ok()?;
    let scale = if suffix.starts_with("meg") {
        1e6
    } else {
        match suffix.chars().next() {
            None => 1.0,
            Some('f') => 1e-15,
            Some('p') => 1e-12,
            Some('n') => 1e-9,
            Some('u') => 1e-6,
            Some('m') => 1e-3,
            Some('k') => 1e3,
            Some('g') => 1e9,
            Some('t') => 1e12,
            Some(_) => return None,
        }
    };
    Some(x * scale)
}

#[cfg(test)]
mod tests {
    use super::spice_number;

    #[test]
    fn spice_numbers() {
        let close = |a: Option<f64>, b: f64| (a.unwrap() - b).abs() <= b.abs() * 1e-12;
        assert!(close(spice_number("0.41329f"), 0.41329e-15));
        assert!(close(spice_number("0.1626p"), 0.1626e-12));
        assert!(close(spice_number("60.89999f"), 60.89999e-15));
        assert!(close(spice_number("1.2e-15"), 1.2e-15));
        assert!(close(spice_number("15u"), 15e-6));
        assert!(close(spice_number("2meg"), 2e6));
        assert_eq!(spice_number("0"), Some(0.0));
        assert_eq!(spice_number("abc"), None);
    }
}
