//! reports/block.md: the routed skaff_shift16 with the SKAFF flops beside the same block with the
//! kit's flops (block/Makefile FLOP=skaff and FLOP=kit): area and utilisation from the routed
//! DEF and the cells' LEFs, WNS and TNS per 1.2 V corner from the block's OpenSTA runs, and the
//! extracted 0.3 V shift's verdict. `skaff block report --write` writes it from both run folders;
//! its last line holds the digest of the block's inputs (block::report::inputs_digest), which the
//! provenance check compares with the inputs now.

use crate::error::{Error, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// The two builds of the block, in the report's column order.
pub const BUILDS: [&str; 2] = ["skaff", "kit"];

/// The report's path under the repository.
pub const REPORT: &str = "reports/block.md";

/// Area of the routed block, um^2; fill cells are not counted as cells.
#[derive(Debug, Clone, PartialEq)]
pub struct Area {
    pub die_um2: f64,
    pub core_um2: f64,
    pub cells_um2: f64,
    pub flops_um2: f64,
    pub cells: usize,
    pub flops: usize,
}

impl Area {
    pub fn utilisation(&self) -> f64 {
        self.cells_um2 / self.core_um2
    }
}

/// The DEF's distance unit per um.
fn def_units(def: &str) -> Result<f64> {
    def.lines()
        .find_map(|l| l.trim().strip_prefix("UNITS DISTANCE MICRONS "))
        .and_then(|v| v.trim_end_matches(';').trim().parse().ok())
        .ok_or_else(|| Error::Input("DEF: no UNITS DISTANCE MICRONS".into()))
}

/// The components of a DEF: (instance, master).
fn components(def: &str) -> Result<Vec<(String, String)>> {
    let start = def.find("\nCOMPONENTS ").ok_or_else(|| Error::Input("DEF: no COMPONENTS section".into()))?;
    let end = def[start..].find("\nEND COMPONENTS").ok_or_else(|| Error::Input("DEF: COMPONENTS without END".into()))? + start;
    let mut out = Vec::new();
    // Each component starts with "- name master" and ends with ';' (possibly lines later).
    for stmt in def[start..end].split(';') {
        let w: Vec<&str> = stmt.split_whitespace().collect();
        if let Some(i) = w.iter().position(|x| *x == "-") {
            match (w.get(i + 1), w.get(i + 2)) {
                (Some(n), Some(m)) => out.push((n.to_string(), m.to_string())),
                _ => return Err(Error::Input(format!("DEF: a component without a master: {}", stmt.trim()))),
            }
        }
    }
    Ok(out)
}

/// Area from the routed DEF and the LEFs holding every master's SIZE. The core is the extent of
/// the rows of `core_site` (a row is `ROW name site x y orient DO n BY 1 STEP sx sy`, the site's
/// height from the LEFs). Masters starting with one of `fill_prefixes` are not counted.
pub fn area(def: &str, lefs: &[(String, String)], flop_cells: &[String], core_site: &str, fill_prefixes: &[&str]) -> Result<Area> {
    let dbu = def_units(def)?;
    let die: Vec<f64> = def
        .lines()
        .find_map(|l| l.trim().strip_prefix("DIEAREA "))
        .map(|r| r.split(|c: char| c == '(' || c == ')' || c == ';' || c.is_whitespace()).filter_map(|x| x.parse::<f64>().ok()).collect())
        .ok_or_else(|| Error::Input("DEF: no DIEAREA".into()))?;
    if die.len() != 4 {
        return Err(Error::Input(format!("DEF: DIEAREA of {} numbers, not a rectangle", die.len())));
    }
    let die_um2 = (die[2] - die[0]) * (die[3] - die[1]) / (dbu * dbu);
    let site_h = site_height(lefs, core_site)?;
    let (mut x0, mut y0, mut x1, mut y1) = (f64::INFINITY, f64::INFINITY, f64::NEG_INFINITY, f64::NEG_INFINITY);
    for l in def.lines().filter(|l| l.starts_with("ROW ")) {
        let w: Vec<&str> = l.split_whitespace().collect();
        if w.len() < 12 || w[2] != core_site {
            continue;
        }
        let num = |i: usize| w[i].parse::<f64>().map_err(|_| Error::Input(format!("DEF: unparsed ROW: {l}")));
        let (x, y, n, step) = (num(3)?, num(4)?, num(7)?, num(11)?);
        x0 = x0.min(x);
        y0 = y0.min(y);
        x1 = x1.max(x + n * step);
        y1 = y1.max(y + site_h * dbu);
    }
    if !x0.is_finite() {
        return Err(Error::Input(format!("DEF: no ROW of site {core_site}")));
    }
    let core_um2 = (x1 - x0) * (y1 - y0) / (dbu * dbu);
    let mut sizes: BTreeMap<String, f64> = BTreeMap::new();
    let (mut cells_um2, mut flops_um2, mut cells, mut flops) = (0.0, 0.0, 0, 0);
    for (_, master) in components(def)? {
        if fill_prefixes.iter().any(|p| master.starts_with(p)) {
            continue;
        }
        let a = match sizes.get(&master) {
            Some(a) => *a,
            None => {
                let (w, h) = super::stripes::macro_size_in(lefs, &master)?;
                sizes.insert(master.clone(), w * h);
                w * h
            }
        };
        cells_um2 += a;
        cells += 1;
        if flop_cells.contains(&master) {
            flops_um2 += a;
            flops += 1;
        }
    }
    Ok(Area { die_um2, core_um2, cells_um2, flops_um2, cells, flops })
}

/// A SITE's height in the LEFs.
fn site_height(lefs: &[(String, String)], site: &str) -> Result<f64> {
    for (_, text) in lefs {
        let mut in_site = false;
        for l in text.lines() {
            let w: Vec<&str> = l.split_whitespace().collect();
            if w.len() >= 2 && w[0] == "SITE" && w[1] == site {
                in_site = true;
            } else if in_site && w.first() == Some(&"SIZE") && w.len() >= 4 {
                return w[3].parse().map_err(|_| Error::Input(format!("LEF: SITE {site}: unparsed SIZE {l}")));
            } else if in_site && w.first() == Some(&"END") {
                in_site = false;
            }
        }
    }
    Err(Error::Input(format!("no LEF defines SITE {site}")))
}

/// What one build of the block measured.
#[derive(Debug, Clone)]
pub struct Build {
    pub area: Area,
    /// Per corner (the block's STA corners, in order): setup WNS, setup TNS, hold WNS, hold TNS, ns.
    pub timing: Vec<(String, [f64; 4])>,
    /// The extracted 0.3 V shift: (cycles, samples, outputs sampled, pattern bits seen at so,
    /// wrong output samples).
    pub shift: [usize; 5],
}

/// The report's rows: (name, value) of one build, in order. The names are the table's first
/// column; a row's values are compared by name.
pub fn rows(b: &Build) -> Vec<(String, String)> {
    let a = &b.area;
    let mut r = vec![
        ("die area (um^2)".to_string(), format!("{:.2}", a.die_um2)),
        ("core area (um^2)".into(), format!("{:.2}", a.core_um2)),
        ("cell area, no fill (um^2)".into(), format!("{:.2}", a.cells_um2)),
        ("flop area (um^2)".into(), format!("{:.2}", a.flops_um2)),
        ("glue area (um^2)".into(), format!("{:.2}", a.cells_um2 - a.flops_um2)),
        ("utilisation (cells / core)".into(), format!("{:.1}%", 100.0 * a.utilisation())),
        ("cells, no fill".into(), a.cells.to_string()),
        ("flops".into(), a.flops.to_string()),
    ];
    for (corner, t) in &b.timing {
        for (i, what) in ["setup WNS", "setup TNS", "hold WNS", "hold TNS"].iter().enumerate() {
            r.push((format!("{corner} {what} (ns)"), format!("{:.4}", t[i])));
        }
    }
    let s = b.shift;
    r.push(("0.3 V shift: clock cycles".into(), s[0].to_string()));
    r.push(("0.3 V shift: samples x outputs".into(), format!("{} x {}", s[1], s[2])));
    r.push(("0.3 V shift: pattern bits seen at so".into(), s[3].to_string()));
    r.push(("0.3 V shift: wrong output samples".into(), s[4].to_string()));
    r
}

/// The table of a report: row name -> the values of BUILDS, in order.
pub fn table(md: &str) -> Result<BTreeMap<String, Vec<String>>> {
    let mut out = BTreeMap::new();
    let mut in_table = false;
    for l in md.lines() {
        let cols: Vec<String> = l.trim().trim_matches('|').split('|').map(|c| c.trim().to_string()).collect();
        if l.starts_with("| figure |") {
            in_table = true;
            continue;
        }
        if !in_table || l.starts_with("|---") {
            continue;
        }
        if !l.starts_with('|') {
            in_table = false;
            continue;
        }
        if cols.len() != 1 + BUILDS.len() {
            return Err(Error::Input(format!("{REPORT}: a table row of {} columns: {l}", cols.len())));
        }
        if out.insert(cols[0].clone(), cols[1..].to_vec()).is_some() {
            return Err(Error::Input(format!("{REPORT}: row '{}' twice", cols[0])));
        }
    }
    if out.is_empty() {
        return Err(Error::Input(format!("{REPORT}: no figure table")));
    }
    Ok(out)
}

/// The report's text (without its provenance line) from both builds' rows (`rows`).
pub fn render(skaff: &[(String, String)], kit: &[(String, String)], shift_clock_hz: f64) -> Result<String> {
    let (a, b) = (skaff, kit);
    if a.iter().map(|r| &r.0).ne(b.iter().map(|r| &r.0)) {
        return Err(Error::Input("block report: the two builds' figures have different rows (corners?)".into()));
    }
    let mut s = String::from("# skaff_shift16: the block, with SKAFF flops and with the kit's\n\n");
    s.push_str(
        "The spec's block ([block]): a 16-bit shift register with enable, asynchronous reset and a\n\
         scan chain (block/src/skaff_shift16.v), routed by ORFS at 1.2 V. The SKAFF build takes\n\
         skaff_sdfr_1, skaff_dfre_1, skaff_dfr_1 and skaff_dfrs_1 by bit (i mod 4) with kit muxes;\n\
         the kit build takes sg13g2_sdfrbpq_1 behind a kit hold mux on every bit, its preset bits\n\
         inverted. Area is summed from the routed DEF and the cells' LEFs; timing is OpenSTA on\n\
         the routed netlist at each 1.2 V corner with the corner's Liberty (the kit's and ours) and\n\
         the routed SPEF times the corner's RC scale; the shift is the extracted block (Magic, kit\n\
         cells as transistors) in ngspice at tt 0.3 V, 25 C.\n\n",
    );
    s.push_str(&format!(
        "Made by `make -C block all` and `make -C block all FLOP=kit`, then `skaff block report --write`;\n\
         the 0.3 V clock is {:.0} kHz.\n\n",
        shift_clock_hz / 1e3
    ));
    // The ratios a reader asks first, from the rows below.
    let value = |rows: &[(String, String)], name: &str| -> Result<f64> {
        rows.iter().find(|r| r.0 == name).and_then(|r| r.1.parse().ok()).ok_or_else(|| Error::Input(format!("block report: no number in row '{name}'")))
    };
    let ratio = |name: &str| -> Result<f64> { Ok(100.0 * value(a, name)? / value(b, name)?) };
    s.push_str(&format!(
        "The SKAFF build's cells take {:.0}% of the kit build's area (flops {:.0}%, glue {:.0}%: bits with\n\
         dfre_1, dfr_1 and dfrs_1 take their scan path through a kit mux, where sg13g2_sdfrbpq_1 holds it\n\
         inside).\n\n",
        ratio("cell area, no fill (um^2)")?,
        ratio("flop area (um^2)")?,
        ratio("glue area (um^2)")?
    ));
    s.push_str("| figure | SKAFF flops | kit flops |\n|---|---:|---:|\n");
    for ((name, x), (_, y)) in a.iter().zip(b) {
        s.push_str(&format!("| {name} | {x} | {y} |\n"));
    }
    Ok(s)
}

/// The files the report's figures come from besides the runs, under `root`: the block's sources
/// (block/, its src/ and scripts/), the code that measures and writes (crates/skaff/src/block/),
/// and of each SKAFF flop the views the block reads: LEF, CDL and the Liberty of every timing
/// corner of the block (spec [block] corner_rc).
pub fn input_files(root: &Path, spec: &crate::spec::Spec) -> Result<Vec<PathBuf>> {
    let mut files = Vec::new();
    for dir in ["block", "block/src", "block/scripts", "crates/skaff/src/block"] {
        let rd = std::fs::read_dir(root.join(dir)).map_err(|e| Error::Input(format!("block report: {}: {e}", root.join(dir).display())))?;
        for e in rd {
            let p = e?.path();
            if p.is_file() {
                files.push(p);
            }
        }
    }
    let corners = spec.block_corner_rc()?;
    for cell in super::SKAFF_CELLS {
        let dir = root.join("cells").join(cell).join(crate::spec::DEFAULT_PROFILE);
        let name = spec.cell_name(cell);
        files.push(dir.join(format!("{name}.lef")));
        files.push(dir.join(format!("{name}.cdl")));
        for corner in corners.keys() {
            files.push(dir.join(format!("{name}__{corner}.lib")));
        }
    }
    files.sort();
    Ok(files)
}

/// The kit files the block reads: its standard cells' Liberty at the block's corners, LEF, CDL
/// and GDS, and the model files of the 0.3 V shift (provenance::model_files).
pub fn kit_files(kit: &crate::kit::Kit) -> Result<Vec<PathBuf>> {
    let lib = kit.stdcell().join("lib");
    let mut files: Vec<PathBuf> = ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"].iter().map(|c| lib.join(format!("sg13g2_stdcell_{c}.lib"))).collect();
    files.extend([kit.stdcell_lef(), kit.stdcell_cdl(), kit.stdcell_gds()]);
    files.extend(crate::provenance::model_files(kit, &crate::provenance::View::Liberty(String::new()))?);
    Ok(files)
}

/// Digest of the report's inputs: its files (relative names and contents), the kit's files
/// (their names and contents) and the spec's [block].
pub fn inputs_digest(root: &Path, spec: &crate::spec::Spec, kit: &crate::kit::Kit) -> Result<String> {
    let block = toml::to_string(&spec.block).map_err(|e| Error::Input(format!("spec [block]: {e}")))?;
    let mut parts = vec![("spec [block]".to_string(), block.into_bytes())];
    let read = |f: &Path| std::fs::read(f).map_err(|e| Error::Input(format!("block report: {}: {e}", f.display())));
    for f in input_files(root, spec)? {
        parts.push((f.strip_prefix(root).unwrap_or(&f).to_string_lossy().to_string(), liberty_figures(&f, read(&f)?)));
    }
    for f in kit_files(kit)? {
        parts.push((f.file_name().unwrap_or_default().to_string_lossy().to_string(), read(&f)?));
    }
    Ok(crate::provenance::digest_parts(&parts))
}

/// A Liberty file's figures: its text without its provenance line, which names what the figures
/// were made from (tests/provenance.rs holds it) and moves no figure of the block. Other files
/// whole.
fn liberty_figures(path: &Path, bytes: Vec<u8>) -> Vec<u8> {
    if path.extension().is_none_or(|x| x != "lib") {
        return bytes;
    }
    let text = String::from_utf8_lossy(&bytes);
    text.split_inclusive('\n').filter(|l| !l.starts_with("/* provenance ")).collect::<String>().into_bytes()
}

const MARK: &str = "<!-- provenance block inputs=";

/// The text with its provenance line: the inputs' digest and the figures' digest.
pub fn stamp(text: &str, inputs: &str) -> String {
    format!("{text}\n{MARK}{inputs} figures={} -->\n", crate::provenance::digest(text.as_bytes()))
}

/// The misses of the committed report against the inputs now: no, a doubled or a garbled
/// provenance line, inputs changed, figures edited.
pub fn check(text: &str, inputs_now: &str) -> Vec<String> {
    let again = "regenerate it with `make -C block all`, `make -C block all FLOP=kit` and `skaff block report --write`";
    let lines: Vec<&str> = text.lines().filter(|l| l.starts_with("<!-- provenance")).collect();
    if lines.len() != 1 {
        return vec![format!("{REPORT}: {} provenance lines, want 1; {again}", lines.len())];
    }
    let line = lines[0];
    let Some(body) = text.strip_suffix(&format!("\n{line}\n")) else {
        return vec![format!("{REPORT}: the provenance line is not the last line; {again}")];
    };
    let rest = line.strip_prefix(MARK).and_then(|r| r.strip_suffix(" -->"));
    let Some((inputs, figures)) = rest.and_then(|r| r.split_once(" figures=")) else {
        return vec![format!("{REPORT}: a garbled provenance line: {line}; {again}")];
    };
    let mut misses = Vec::new();
    if inputs != inputs_now {
        misses.push(format!("{REPORT}: the block's inputs changed since it was written (recorded {inputs}, now {inputs_now}); {again}"));
    }
    if figures != crate::provenance::digest(body.as_bytes()) {
        misses.push(format!("{REPORT}: figures edited since it was written; {again}"));
    }
    misses
}

#[cfg(test)]
mod tests {
    use super::*;

    const DEF: &str = "VERSION 5.8 ;\nUNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 20000 10000 ) ;\n\
        ROW ROW_0 CoreSite 1000 1000 N DO 10 BY 1 STEP 480 0 ;\nROW ROW_1 CoreSite 1000 4780 FS DO 10 BY 1 STEP 480 0 ;\n\
        COMPONENTS 3 ;\n- ff0 flop + PLACED ( 1000 1000 ) N ;\n- g1 glue\n + PLACED ( 3000 1000 ) N ;\n- f fill_1 + PLACED ( 4000 1000 ) N ;\nEND COMPONENTS\n";
    const LEF: &str = "SITE CoreSite\n  SIZE 0.48 BY 3.78 ;\nEND CoreSite\nMACRO flop\n  SIZE 1.92 BY 7.56 ;\nEND flop\nMACRO glue\n  SIZE 0.96 BY 3.78 ;\nEND glue\nMACRO fill_1\n  SIZE 0.48 BY 3.78 ;\nEND fill_1\n";

    #[test]
    fn area_sums_cells_without_fill() {
        let a = area(DEF, &[("x.lef".into(), LEF.into())], &["flop".into()], "CoreSite", &["fill_"]).unwrap();
        assert!((a.die_um2 - 200.0).abs() < 1e-9);
        assert!((a.core_um2 - 4.8 * 7.56).abs() < 1e-9, "{a:?}");
        assert!((a.flops_um2 - 1.92 * 7.56).abs() < 1e-9 && (a.cells_um2 - (1.92 * 7.56 + 0.96 * 3.78)).abs() < 1e-9, "{a:?}");
        assert_eq!((a.cells, a.flops), (2, 1));
        // A master no LEF holds, a DEF without units or rows: errors naming them.
        let e = area(&DEF.replace("- g1 glue", "- g1 nokit_glue"), &[("x.lef".into(), LEF.into())], &[], "CoreSite", &["fill_"]).unwrap_err().to_string();
        assert!(e.contains("nokit_glue"), "{e}");
        assert!(area(&DEF.replace("UNITS DISTANCE MICRONS 1000 ;\n", ""), &[("x.lef".into(), LEF.into())], &[], "CoreSite", &[]).is_err());
        assert!(area(DEF, &[("x.lef".into(), LEF.into())], &[], "nokit_site", &[]).is_err());
    }

    fn build(wns: f64) -> Build {
        let area = Area { die_um2: 9246.18, core_um2: 3483.65, cells_um2: 1890.6, flops_um2: 1132.19, cells: 83, flops: 16 };
        Build { area, timing: vec![("tt_1p20V_25C".into(), [wns, 0.0, 0.12, 0.0])], shift: [40, 41, 17, 16, 0] }
    }

    #[test]
    fn render_parses_back_and_the_stamp_catches_edits() {
        let text = render(&rows(&build(6.8783)), &rows(&build(5.1)), 100e3).unwrap();
        let t = table(&text).unwrap();
        assert_eq!(t["tt_1p20V_25C setup WNS (ns)"], vec!["6.8783".to_string(), "5.1000".to_string()]);
        assert_eq!(t["utilisation (cells / core)"][0], "54.3%");
        let stamped = stamp(&text, "0123456789abcdef");
        assert!(check(&stamped, "0123456789abcdef").is_empty());
        assert_eq!(check(&stamped, "fedcba9876543210").len(), 1);
        assert!(check(&stamped.replace("| 6.8783 |", "| 6.8784 |"), "0123456789abcdef")[0].contains("figures edited"));
        assert!(check(&text, "0123456789abcdef")[0].contains("0 provenance lines"));
        assert!(check(&format!("{stamped}{}", stamped.lines().last().unwrap()), "0123456789abcdef")[0].contains("provenance lines"));
        assert!(check(&stamped.replace(" figures=", " figs="), "0123456789abcdef")[0].contains("garbled"));
    }
}
