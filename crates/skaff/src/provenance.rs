//! Provenance of the committed views: each generated file (a Liberty corner, the Verilog model,
//! a report with its rows of FIGURES.md) records the digests of everything it was made from and
//! a digest of its own figures, in one comment line that the writer adds:
//!
//! `provenance cdl=… code=… lef=… models=… netlist=… settings=… simulator=… spec=… [views=…] figures=…`
//!
//! - netlist: the cell's extracted netlist in canonical form (netlist_source::extracted);
//! - cdl: the cell's committed CDL (the sizing model's view);
//! - lef: the cell's committed LEF, whose SIZE is the drawn width (the area of the Liberty and
//!   the reports; tests/cell_signoff.rs holds the LEF to the drawn GDS);
//! - code: the source files of the code that wrote it (CODE_* below, read from the tree);
//! - models: the kit files ngspice and the benches read (MOS model libraries, OSDI models,
//!   .spiceinit; for a report also the kit cells' GDS, netlists, LEF and Verilog);
//! - simulator: what ngspice says it is (`ngspice -v`: its version and build), which runs every
//!   circuit (another ngspice moves figures while every file above stays as it was);
//! - spec: the spec entries of the cell, its profile and corner(s), axes and gates it uses;
//! - settings: the run's steps, settling, seeds and run counts;
//! - views: for a report, the figures digests of the committed views it reads;
//! - figures: the file itself without this line (a report: with the cell's rows of FIGURES.md).
//!
//! The characterizer is deterministic (a regenerated corner equals the committed file byte for
//! byte), so a file whose inputs and figures still have their recorded digests needs no new
//! simulation: CI recomputes every digest (tests/provenance.rs) and `make release-check`
//! regenerates every file. A digest is the first 16 hex digits of SHA-256.

use crate::error::{Error, Result};
use crate::kit::Kit;
use crate::spec::Spec;
use crate::characterization::Accuracy;
use sha2::{Digest as _, Sha256};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// The word that opens a provenance line (after the file's comment mark).
pub const WORD: &str = "provenance";

/// The code that writes a Liberty corner: the characterizer, its ngspice session, the benches
/// and the Liberty writer, the function statement and what it means (ff.rs). `{cell}` is the
/// cell's folder. A folder counts every .rs under it. What draws the cell is not code of the
/// view: the drawing reaches a figure only through the extracted netlist (`netlist`) and the
/// drawn width, the area (`lef`: the committed LEF's SIZE, which tests/cell_signoff.rs holds
/// to the drawn GDS), and both are inputs of their own.
const CODE_LIBERTY: &[&str] = &[
    "crates/skaff/src/characterization/",
    "crates/skaff/src/spice/",
    "crates/skaff/src/views/liberty.rs",
    "crates/skaff/src/ff.rs",
    "cells/{cell}/function.rs",
];

/// The Verilog model: the Liberty's code (it takes its delays from the home corner's
/// characterization) and its writer.
const CODE_VERILOG: &[&str] = &["crates/skaff/src/views/verilog.rs"];

/// A report: its benches, texts and kit columns, the Monte Carlo, the function bench, the
/// extraction and the sizing model's stack measure; then the Liberty's code (the setup and
/// hold spread runs the characterizer's searches; the report reads the Liberty).
const CODE_REPORT: &[&str] = &[
    "crates/skaff/src/report/",
    "crates/skaff/src/mc.rs",
    "crates/skaff/src/signoff/function.rs",
    "crates/skaff/src/signoff/extract.rs",
    "crates/skaff/src/sizing/",
];

/// reports/sizing.md: the comparison's own code, then a report's (its benches, the Monte
/// Carlo, the extraction, the sizing) and the Liberty's (the characterizer's searches, the cells'
/// drawing).
const CODE_SPEEDUP: &[&str] = &["crates/skaff/src/speedup.rs"];

/// What a committed file is.
#[derive(Debug, Clone, PartialEq)]
pub enum View {
    /// The Liberty file of one corner.
    Liberty(String),
    /// The Verilog model (delays and checks from the profile's home corner).
    Verilog,
    /// reports/<cell>.md with the cell's rows of FIGURES.md's "Figures not yet met".
    Report,
    /// reports/sizing.md (crate::speedup), with its rows of FIGURES.md: every cell it names in
    /// both compared profiles (Subject::speedup; its inputs: speedup_inputs).
    Speedup,
}

/// One committed file of a cell and profile.
#[derive(Debug, Clone, PartialEq)]
pub struct Subject {
    pub cell: String,
    pub profile: String,
    pub view: View,
}

impl Subject {
    pub fn liberty(cell: &str, profile: &str, corner: &str) -> Subject {
        Subject { cell: cell.into(), profile: profile.into(), view: View::Liberty(corner.into()) }
    }
    pub fn verilog(cell: &str, profile: &str) -> Subject {
        Subject { cell: cell.into(), profile: profile.into(), view: View::Verilog }
    }
    pub fn report(cell: &str, profile: &str) -> Subject {
        Subject { cell: cell.into(), profile: profile.into(), view: View::Report }
    }
    /// reports/sizing.md: its cells, space-separated, stand in `cell`; the method's profile in
    /// `profile`.
    pub fn speedup(cells: &[String], profile: &str) -> Subject {
        Subject { cell: cells.join(" "), profile: profile.into(), view: View::Speedup }
    }

    /// The committed file, relative to the repository's top folder.
    pub fn rel_path(&self, spec: &Spec) -> PathBuf {
        let name = spec.cell_name(&self.cell);
        let dir = PathBuf::from("cells").join(&self.cell).join(&self.profile);
        match &self.view {
            View::Liberty(corner) => dir.join(crate::views::liberty::liberty_file(&name, corner)),
            View::Verilog => dir.join(format!("{name}.v")),
            View::Report => PathBuf::from("reports").join(format!("{}.md", self.cell)),
            View::Speedup => PathBuf::from(crate::speedup::REPORT),
        }
    }

    /// The command that writes the file anew (with its provenance line).
    pub fn regenerate_command(&self) -> String {
        match &self.view {
            View::Liberty(_) | View::Verilog => format!("skaff views {} --profile {} --only timing", self.cell, self.profile),
            View::Report => format!("skaff report {} --profile {} --write", self.cell, self.profile),
            View::Speedup => format!("skaff report --speedup {} --write", self.cell),
        }
    }

    /// The comment marks around a provenance line in this kind of file.
    fn marks(&self) -> (&'static str, &'static str) {
        match self.view {
            View::Liberty(_) => ("/* ", " */"),
            View::Verilog => ("// ", ""),
            View::Report | View::Speedup => ("<!-- ", " -->"),
        }
    }

    fn code(&self) -> Result<Vec<String>> {
        let sets: Vec<&[&str]> = match self.view {
            View::Liberty(_) => vec![CODE_LIBERTY],
            View::Verilog => vec![CODE_LIBERTY, CODE_VERILOG],
            View::Report => vec![CODE_REPORT, CODE_LIBERTY],
            View::Speedup => vec![CODE_SPEEDUP, CODE_REPORT, CODE_LIBERTY],
        };
        let mut files = Vec::new();
        for p in sets.concat() {
            if p.contains("{cell}") {
                for cell in self.cell.split_whitespace() {
                    files.push(p.replace("{cell}", cell));
                }
            } else {
                files.push(p.replace("{cell}", &self.cell));
            }
        }
        Ok(files)
    }

    /// The corners whose spec entries the file depends on.
    fn corners(&self, spec: &Spec) -> Result<Vec<String>> {
        let home = || spec.profile(&self.profile).map(|p| p.home_corners.first().cloned().unwrap_or_default());
        Ok(match &self.view {
            View::Liberty(corner) => vec![corner.clone()],
            View::Verilog => vec![home()?],
            // The report's benches run at the typical corners of the profile and of the
            // 1.2 V profile (report::bench::supplies); its function bench at the spec's slow
            // corner (spec [functional], no corner entry of its own).
            View::Report => {
                let typ = format!("mos_{}", spec.functional.typ_corner);
                let at_1v2 = spec.profiles.iter().find(|(_, p)| (p.vdd - 1.2).abs() < 1e-9).map(|(n, _)| n.clone()).ok_or_else(|| Error::Input("spec: no profile at 1.2 V".into()))?;
                let mut c = Vec::new();
                for p in [self.profile.as_str(), at_1v2.as_str()] {
                    let home = spec.profile(p)?.home_corners.iter().find(|x| spec.corner(x).is_ok_and(|x| x.models == typ)).cloned();
                    c.push(home.ok_or_else(|| Error::Input(format!("profile {p}: no home corner with {typ}")))?);
                }
                c
            }
            // Both supplies of the method's profile's report benches, as a report's.
            View::Speedup => Subject::report("", &self.profile).corners(spec)?,
        })
    }
}

/// The first 16 hex digits of SHA-256 of `bytes`.
pub fn digest(bytes: &[u8]) -> String {
    Sha256::digest(bytes).iter().take(8).map(|b| format!("{b:02x}")).collect()
}

/// Digest of named parts, each part's name and length before its bytes (no two lists of parts
/// give the same stream).
pub fn digest_parts(parts: &[(String, Vec<u8>)]) -> String {
    let mut h = Sha256::new();
    for (name, bytes) in parts {
        h.update(format!("{}\0{}\0", name, bytes.len()).as_bytes());
        h.update(bytes);
    }
    h.finalize().iter().take(8).map(|b| format!("{b:02x}")).collect()
}

fn read_bytes(path: &Path) -> Result<Vec<u8>> {
    std::fs::read(path).map_err(|e| Error::Input(format!("provenance: {}: {e}", path.display())))
}

/// The .rs files a code entry names under `root`, sorted: the file, or every .rs in the folder.
fn code_files(root: &Path, entry: &str) -> Result<Vec<PathBuf>> {
    let path = root.join(entry);
    if !entry.ends_with('/') {
        return if path.is_file() { Ok(vec![path]) } else { Err(Error::Input(format!("provenance: code file {} is missing", path.display()))) };
    }
    let mut files = Vec::new();
    let mut dirs = vec![path.clone()];
    while let Some(d) = dirs.pop() {
        let rd = std::fs::read_dir(&d).map_err(|e| Error::Input(format!("provenance: code folder {}: {e}", d.display())))?;
        for e in rd {
            let p = e?.path();
            if p.is_dir() {
                dirs.push(p);
            } else if p.extension().is_some_and(|x| x == "rs") {
                files.push(p);
            }
        }
    }
    if files.is_empty() {
        return Err(Error::Input(format!("provenance: code folder {} holds no .rs file", path.display())));
    }
    files.sort();
    Ok(files)
}

/// Digest of the source files of `entries` (relative paths and contents).
pub fn code_digest(root: &Path, entries: &[String]) -> Result<String> {
    let mut parts = Vec::new();
    for entry in entries {
        for f in code_files(root, entry)? {
            let rel = f.strip_prefix(root).unwrap_or(&f).to_string_lossy().to_string();
            parts.push((rel, read_bytes(&f)?));
        }
    }
    Ok(digest_parts(&parts))
}

/// The kit files a view's simulations read: the .spiceinit, the low-voltage MOS model
/// libraries (corner, model, parameter, mismatch and statistics files) and the OSDI models;
/// for a report also the kit cells' GDS, netlists, LEF and Verilog (its kit columns).
pub fn model_files(kit: &Kit, view: &View) -> Result<Vec<PathBuf>> {
    let mut files = vec![kit.spiceinit()];
    let models = kit.models_dir();
    let mut libs: Vec<PathBuf> = std::fs::read_dir(&models)
        .map_err(|e| Error::NoKit(format!("{}: {e}", models.display())))?
        .filter_map(|e| e.ok().map(|e| e.path()))
        .filter(|p| p.file_name().and_then(|n| n.to_str()).is_some_and(|n| n == "cornerMOSlv.lib" || n.starts_with("sg13g2_moslv_")))
        .collect();
    libs.sort();
    if libs.len() < 2 {
        return Err(Error::NoKit(format!("{}: no cornerMOSlv.lib with its sg13g2_moslv_* libraries", models.display())));
    }
    files.extend(libs);
    let osdi = kit.dir.join("libs.tech/ngspice/osdi");
    let mut osdis: Vec<PathBuf> = std::fs::read_dir(&osdi)
        .map_err(|e| Error::NoKit(format!("{}: {e}", osdi.display())))?
        .filter_map(|e| e.ok().map(|e| e.path()))
        .filter(|p| p.extension().is_some_and(|x| x == "osdi"))
        .collect();
    osdis.sort();
    if osdis.is_empty() {
        return Err(Error::NoKit(format!("{}: no OSDI model", osdi.display())));
    }
    files.extend(osdis);
    if *view == View::Report {
        files.extend([kit.stdcell_gds(), kit.stdcell_spice(), kit.stdcell_cdl(), kit.stdcell_lef(), kit.stdcell_verilog(), kit.stdcell_udp()]);
    }
    Ok(files)
}

pub fn models_digest(kit: &Kit, view: &View) -> Result<String> {
    let mut parts = Vec::new();
    for f in model_files(kit, view)? {
        let rel = f.strip_prefix(&kit.dir).unwrap_or(&f).to_string_lossy().to_string();
        parts.push((rel, read_bytes(&f).map_err(|e| Error::NoKit(e.to_string()))?));
    }
    Ok(digest_parts(&parts))
}

/// spec/skaff.toml under `root`, read as a TOML table, and its path (for errors).
fn spec_table(root: &Path) -> Result<(PathBuf, toml::Table)> {
    let path = root.join("spec/skaff.toml");
    let text = std::fs::read_to_string(&path).map_err(|e| Error::Input(format!("provenance: {}: {e}", path.display())))?;
    let value: toml::Table = text.parse().map_err(|e| Error::Input(format!("provenance: {}: malformed: {e}", path.display())))?;
    Ok((path, value))
}

/// The entry of `table` at the path of keys `k` (as ["cells", "dfr_1"]); a missing one is an error.
fn spec_entry(path: &Path, table: &toml::Table, k: &[String]) -> Result<toml::Value> {
    let mut v = toml::Value::Table(table.clone());
    for part in k {
        v = v.get(part).cloned().ok_or_else(|| Error::Input(format!("provenance: {}: no entry {}", path.display(), k.join("."))))?;
    }
    Ok(v)
}

/// The digest of the entries of `table` named by `keys`, as TOML text in the order given, each
/// under its dotted name.
fn entries_digest(path: &Path, table: &toml::Table, keys: &[Vec<String>]) -> Result<String> {
    let mut doc = String::new();
    for k in keys {
        let mut t = toml::Table::new();
        t.insert(k.join("."), spec_entry(path, table, k)?);
        doc.push_str(&toml::to_string(&t).map_err(|e| Error::Input(format!("provenance: spec entry {}: {e}", k.join("."))))?);
    }
    Ok(digest(doc.as_bytes()))
}

/// The digest of the spec entries named by `keys` (each a path of table keys, as
/// ["cells", "dfr_1"]), as TOML text in the order given; a missing entry is an error.
pub fn spec_entries_digest(root: &Path, keys: &[Vec<String>]) -> Result<String> {
    let (path, table) = spec_table(root)?;
    entries_digest(&path, &table, keys)
}

/// The spec entries a file depends on, as TOML text in key order: the kit, the library, the
/// template, the cell, its profile, each corner it is made at with its axes, the Liberty
/// conventions; a report also the function bench's, the Monte Carlo's and the gates' entries.
fn spec_digest(root: &Path, spec: &Spec, subject: &Subject) -> Result<String> {
    let (path, table) = spec_table(root)?;
    let key = |parts: &[&str]| -> Vec<String> { parts.iter().map(|p| p.to_string()).collect() };
    let mut keys: Vec<Vec<String>> = ["kit", "library", "template", "liberty"].iter().map(|k| key(&[k])).collect();
    keys.push(key(&["cells", &subject.cell]));
    // A report reads the 1.2 V profile too (its second supply): every profile.
    match subject.view {
        View::Report => keys.push(key(&["profiles"])),
        _ => keys.push(key(&["profiles", &subject.profile])),
    }
    for corner in subject.corners(spec)? {
        let c = spec_entry(&path, &table, &key(&["corners", &corner]))?;
        let axes = c.get("axes").and_then(|a| a.as_str()).ok_or_else(|| Error::Input(format!("provenance: {}: corners.{corner} has no axes", path.display())))?.to_string();
        keys.push(key(&["corners", &corner]));
        keys.push(key(&["axes", &axes]));
    }
    if subject.view == View::Report {
        for k in ["functional", "mc", "gates"] {
            keys.push(key(&[k]));
        }
    }
    entries_digest(&path, &table, &keys)
}

/// The settings of the run that writes a file, in words: a Liberty corner and the Verilog
/// model at the steps and settling of `acc` (the committed files: Accuracy::default()); a
/// report also at the Monte Carlo's seed and run counts.
pub fn settings(spec: &Spec, view: &View, acc: Accuracy) -> String {
    let ch = format!("characterization: step x{}, settling x{}, {} bisection steps", acc.step, acc.settle, spec.liberty.bisection_steps);
    match view {
        View::Liberty(_) | View::Verilog => ch,
        View::Speedup => format!("{ch}; Monte Carlo: {} runs of each cell, seed {}; constraints at point {:?}", spec.mc.runs, spec.mc.seed, crate::mc::SPREAD_POINT),
        View::Report => format!(
            "{ch}; Monte Carlo: {} runs of the cell, {} of each kit column, seed {}, setup and hold spread on {} draws at constraint point {:?}",
            spec.mc.runs,
            crate::report::PEER_MC_RUNS,
            spec.mc.seed,
            crate::mc::MIN_SPREAD_RUNS,
            crate::mc::SPREAD_POINT
        ),
    }
}

/// The provenance line of a file: its text without the line (or None when it has none), and
/// the line's parts; an error when it has more than one or one that does not parse.
pub fn read_record(text: &str, subject: &Subject, what: &str) -> Result<(String, Option<BTreeMap<String, String>>)> {
    let (open, close) = subject.marks();
    let head = format!("{open}{WORD}");
    let mut body = String::new();
    let mut found: Option<BTreeMap<String, String>> = None;
    for line in text.split_inclusive('\n') {
        let l = line.trim_end_matches('\n');
        if !l.starts_with(&head) {
            body.push_str(line);
            continue;
        }
        if found.is_some() {
            return Err(Error::Input(format!("{what}: more than one provenance line")));
        }
        let inner = l.strip_prefix(&head).and_then(|r| r.strip_suffix(close)).ok_or_else(|| Error::Input(format!("{what}: provenance line not closed by '{}': {l}", close.trim())))?;
        let mut parts = BTreeMap::new();
        for word in inner.split_whitespace() {
            let (k, v) = word.split_once('=').ok_or_else(|| Error::Input(format!("{what}: provenance line: '{word}' is not name=digest")))?;
            if v.len() != 16 || !v.chars().all(|c| c.is_ascii_hexdigit() && !c.is_ascii_uppercase()) {
                return Err(Error::Input(format!("{what}: provenance line: {k}={v} is not a 16-digit digest")));
            }
            if parts.insert(k.to_string(), v.to_string()).is_some() {
                return Err(Error::Input(format!("{what}: provenance line names {k} twice")));
            }
        }
        found = Some(parts);
    }
    Ok((body, found))
}

/// The figures digest of a file's text (without its provenance line); for a report, with the
/// cell's rows of FIGURES.md's "Figures not yet met" (`rows`).
pub fn figures_digest(body: &str, rows: Option<&str>) -> String {
    match rows {
        Some(r) => digest_parts(&[("text".into(), body.as_bytes().to_vec()), ("rows".into(), r.as_bytes().to_vec())]),
        None => digest(body.as_bytes()),
    }
}

/// Where a file's inputs are read: the repository's top folder (or a copy of it), the kit.
pub struct Sources<'a> {
    pub root: &'a Path,
    pub spec: &'a Spec,
    pub kit: &'a Kit,
    /// The cell's extracted netlist in canonical form (netlist_source::extracted).
    pub netlist: &'a str,
    /// The steps and settling of the run (the committed files: Accuracy::default()).
    pub accuracy: Accuracy,
    /// Where the kit files' digests are kept once computed (a report's and the other views'),
    /// for the next file of one check: the kit does not change while it runs (None: none kept).
    pub models_memo: Option<&'a std::cell::RefCell<BTreeMap<u8, String>>>,
}

/// The digest of what ngspice says it is (`ngspice -v`), once a process: the simulator does not
/// change while it runs. An ngspice that cannot be run is an error naming it.
pub fn simulator_digest() -> Result<String> {
    static D: std::sync::OnceLock<std::result::Result<String, String>> = std::sync::OnceLock::new();
    D.get_or_init(|| {
        let out = std::process::Command::new("ngspice").arg("-v").output().map_err(|e| format!("provenance: cannot run ngspice -v: {e}"))?;
        let text = String::from_utf8_lossy(&out.stdout).to_string();
        if !text.contains("ngspice-") {
            return Err(format!("provenance: ngspice -v printed no version: {text}"));
        }
        Ok(digest(text.as_bytes()))
    })
    .clone()
    .map_err(Error::Tool)
}

/// The input digests of `subject`, by part name.
pub fn inputs(src: &Sources, subject: &Subject) -> Result<BTreeMap<String, String>> {
    let mut d = BTreeMap::new();
    d.insert("netlist".to_string(), digest(src.netlist.as_bytes()));
    let cdl = src.root.join("cells").join(&subject.cell).join(&subject.profile).join(format!("{}.cdl", src.spec.cell_name(&subject.cell)));
    d.insert("cdl".into(), digest(&read_bytes(&cdl)?));
    d.insert("lef".into(), digest(&read_bytes(&cdl.with_extension("lef"))?));
    d.insert("code".into(), code_digest(src.root, &subject.code()?)?);
    let kind = u8::from(subject.view == View::Report);
    let memo = src.models_memo.and_then(|m| m.borrow().get(&kind).cloned());
    let models = match memo {
        Some(m) => m,
        None => models_digest(src.kit, &subject.view)?,
    };
    if let Some(m) = src.models_memo {
        m.borrow_mut().insert(kind, models.clone());
    }
    d.insert("models".into(), models);
    d.insert("simulator".into(), simulator_digest()?);
    d.insert("spec".into(), spec_digest(src.root, src.spec, subject)?);
    d.insert("settings".into(), digest(settings(src.spec, &subject.view, src.accuracy).as_bytes()));
    if subject.view == View::Report {
        d.insert("views".into(), report_views_digest(src, subject)?);
    }
    Ok(d)
}

/// A report reads the cell's committed Verilog model (the Monte Carlo's reference) and the
/// Liberty of the profile's home corner (the setup and hold spread's nominal figures): their
/// figures digests.
fn report_views_digest(src: &Sources, subject: &Subject) -> Result<String> {
    let mut parts = Vec::new();
    let home = subject.corners(src.spec)?.remove(0);
    for s in [Subject::verilog(&subject.cell, &subject.profile), Subject::liberty(&subject.cell, &subject.profile, &home)] {
        let path = src.root.join(s.rel_path(src.spec));
        let text = std::fs::read_to_string(&path).map_err(|e| Error::Input(format!("provenance: {}: {e}", path.display())))?;
        let (body, _) = read_record(&text, &s, &path.display().to_string())?;
        parts.push((s.rel_path(src.spec).to_string_lossy().to_string(), figures_digest(&body, None).into_bytes()));
    }
    Ok(digest_parts(&parts))
}

/// The inputs of reports/sizing.md (crate::speedup): every cell's extracted netlist in each
/// compared profile (`netlists` by (cell, profile), canonical form) and its CDL, the code, the
/// kit's models and cells (as a report's), the spec entries of every cell, profile and corner
/// it reads with the functional, Monte Carlo and gates entries, the settings, and the figures
/// digests of the Verilog views the Monte Carlo compares with.
pub fn speedup_inputs(root: &Path, spec: &Spec, kit: &Kit, subject: &Subject, netlists: &BTreeMap<(String, String), String>) -> Result<BTreeMap<String, String>> {
    let (reference, method) = crate::speedup::profiles(spec)?;
    let cells: Vec<String> = subject.cell.split_whitespace().map(String::from).collect();
    let (mut nets, mut cdls, mut lefs, mut views) = (Vec::new(), Vec::new(), Vec::new(), Vec::new());
    for cell in &cells {
        for profile in [&reference, &method] {
            let netlist = netlists.get(&(cell.clone(), profile.clone())).ok_or_else(|| Error::Input(format!("provenance: no extracted netlist of {cell} ({profile})")))?;
            nets.push((format!("{cell} {profile}"), netlist.as_bytes().to_vec()));
            let cdl = root.join("cells").join(cell).join(profile).join(format!("{}.cdl", spec.cell_name(cell)));
            cdls.push((format!("{cell} {profile}"), read_bytes(&cdl)?));
            lefs.push((format!("{cell} {profile}"), read_bytes(&cdl.with_extension("lef"))?));
            let v = Subject::verilog(cell, profile);
            let path = root.join(v.rel_path(spec));
            let text = std::fs::read_to_string(&path).map_err(|e| Error::Input(format!("provenance: {}: {e}", path.display())))?;
            let (body, _) = read_record(&text, &v, &path.display().to_string())?;
            views.push((v.rel_path(spec).to_string_lossy().to_string(), figures_digest(&body, None).into_bytes()));
        }
    }
    let mut d = BTreeMap::new();
    d.insert("netlist".to_string(), digest_parts(&nets));
    d.insert("cdl".into(), digest_parts(&cdls));
    d.insert("lef".into(), digest_parts(&lefs));
    d.insert("code".into(), code_digest(root, &subject.code()?)?);
    d.insert("models".into(), models_digest(kit, &View::Report)?);
    d.insert("simulator".into(), simulator_digest()?);
    let mut spec_parts = Vec::new();
    for cell in &cells {
        spec_parts.push(spec_digest(root, spec, &Subject::report(cell, &method))?.into_bytes());
    }
    d.insert("spec".into(), digest_parts(&cells.iter().cloned().zip(spec_parts).collect::<Vec<_>>()));
    d.insert("settings".into(), digest(format!("{}; compared profiles {reference}, {method}", settings(spec, &View::Speedup, Accuracy::default())).as_bytes()));
    d.insert("views".into(), digest_parts(&views));
    Ok(d)
}

/// The text a file's figures digest covers: a cell report's without its section beside the
/// reference sizing, whose figures are reports/sizing.md's (check_tree holds the section to it);
/// any other file's whole.
fn own_figures(subject: &Subject, body: &str) -> String {
    match subject.view {
        View::Report => crate::speedup::without_report_section(body),
        _ => body.to_string(),
    }
}

/// `text` with its provenance line: the inputs and the digest of the text itself (and of the
/// report's `rows`). A Liberty file carries it as its second line, after the header comment;
/// the Verilog model before `timescale; a report as its last line.
pub fn stamp(subject: &Subject, text: &str, inputs: &BTreeMap<String, String>, rows: Option<&str>) -> Result<String> {
    let (body, old) = read_record(text, subject, "a text to stamp")?;
    if old.is_some() {
        return Err(Error::Input("a text to stamp already has a provenance line".into()));
    }
    let (open, close) = subject.marks();
    let mut line = format!("{open}{WORD}");
    for (k, v) in inputs {
        line.push_str(&format!(" {k}={v}"));
    }
    line.push_str(&format!(" figures={}{close}\n", figures_digest(&own_figures(subject, &body), rows)));
    let at = match subject.view {
        View::Liberty(_) => body.find('\n').map(|i| i + 1).ok_or_else(|| Error::Input("a Liberty text of one line".into()))?,
        View::Verilog => body.find("`timescale").ok_or_else(|| Error::Input("a Verilog model without `timescale".into()))?,
        View::Report | View::Speedup => body.len(),
    };
    if matches!(subject.view, View::Report | View::Speedup) && !body.ends_with('\n') {
        return Err(Error::Input("a report text without a final line end".into()));
    }
    Ok(format!("{}{line}{}", &body[..at], &body[at..]))
}

/// The misses of one committed file against its inputs now: a missing, doubled or garbled
/// provenance line, each input whose digest changed, and figures edited since they were
/// written. Each names the file and the command that regenerates it.
pub fn check(subject: &Subject, spec: &Spec, text: &str, inputs: &BTreeMap<String, String>, rows: Option<&str>) -> Vec<String> {
    let file = subject.rel_path(spec).display().to_string();
    let again = format!("regenerate it with `{}`", subject.regenerate_command());
    let (body, record) = match read_record(text, subject, &file) {
        Ok(r) => r,
        // The message names the file first (read_record's `what`).
        Err(Error::Input(e)) => return vec![format!("{e}; {again}")],
        Err(e) => return vec![format!("{file}: {e}; {again}")],
    };
    let Some(record) = record else {
        return vec![format!("{file}: no provenance line; {again}")];
    };
    let mut misses = Vec::new();
    for (k, v) in inputs {
        match record.get(k) {
            None => misses.push(format!("{file}: the provenance line has no {k} digest; {again}")),
            Some(r) if r != v => misses.push(format!("{file}: input {k} changed since it was written (recorded {r}, now {v}); {again}")),
            _ => {}
        }
    }
    for k in record.keys().filter(|k| *k != "figures" && !inputs.contains_key(*k)) {
        misses.push(format!("{file}: the provenance line names an unknown input {k}; {again}"));
    }
    let now = figures_digest(&own_figures(subject, &body), rows);
    match record.get("figures") {
        None => misses.push(format!("{file}: the provenance line has no figures digest; {again}")),
        Some(r) if *r != now => misses.push(format!("{file}: figures edited since it was written (recorded {r}, now {now}); {again}")),
        _ => {}
    }
    misses
}

/// The rows of FIGURES.md's "Figures not yet met" that `skaff report <cell>` writes: those
/// whose second column is a command on the cell (`skaff report <cell>`, `skaff size <cell> ...`).
pub fn rows_of_cell(figures_md: &str, cell: &str) -> Result<String> {
    let rows = crate::report::committed_rows(figures_md)?;
    Ok(rows.lines().filter(|l| row_cell(l).as_deref() == Some(cell)).map(|l| format!("{l}\n")).collect())
}

/// The cell a row of the table is of: the word after `skaff <command>` in its second column.
pub fn row_cell(row: &str) -> Option<String> {
    let col = row.split('|').nth(2)?.trim().trim_matches('`');
    let mut w = col.split_whitespace();
    (w.next()? == "skaff").then_some(())?;
    w.next()?;
    w.next().map(|s| s.to_string())
}

/// FIGURES.md with the rows of `cell` in its "Figures not yet met" table replaced by `rows`
/// (one line each with its line end): where the cell's first row stood, else at the table's end.
pub fn replace_rows(figures_md: &str, cell: &str, rows: &str) -> Result<String> {
    crate::report::committed_rows(figures_md)?;
    let heading = format!("# {}", crate::report::NOT_MET);
    let mut out = String::new();
    let (mut placed, mut seen_heading) = (false, false);
    let lines: Vec<&str> = figures_md.split_inclusive('\n').collect();
    for (i, line) in lines.iter().enumerate() {
        let l = line.trim_end_matches('\n');
        if l.trim() == heading {
            seen_heading = true;
        } else if seen_heading && l.starts_with('#') {
            seen_heading = false;
        }
        let in_table = seen_heading && l.starts_with('|');
        let table_ends = in_table && !lines.get(i + 1).is_some_and(|n| n.starts_with('|'));
        if in_table && row_cell(l).as_deref() == Some(cell) {
            if !placed {
                out.push_str(rows);
                placed = true;
            }
        } else {
            out.push_str(line);
        }
        if table_ends && !placed {
            out.push_str(rows);
            placed = true;
        }
    }
    if !placed {
        return Err(Error::Input(format!("FIGURES.md: no table under '{heading}'")));
    }
    Ok(out)
}

/// What the check of a tree found: the files it checked and each miss.
#[derive(Debug, Default)]
pub struct TreeCheck {
    pub checked: Vec<PathBuf>,
    pub misses: Vec<String>,
}

/// Every committed view under `root` (a repository's top folder or a copy of it) against its
/// inputs now: each Liberty file and Verilog model under cells/<cell>/<profile>/, each
/// reports/<cell>.md with the cell's rows of FIGURES.md. `netlists` holds each cell's
/// extracted netlist in canonical form, by (cell, profile). A generated file that is not one
/// of the views the check knows, a row of the "Figures not yet met" table of no reported cell,
/// or a cell and profile without its netlist is a miss too: nothing committed goes unchecked.
pub fn check_tree(root: &Path, spec: &Spec, kit: &Kit, netlists: &BTreeMap<(String, String), String>) -> Result<TreeCheck> {
    let mut out = TreeCheck::default();
    let memo = std::cell::RefCell::new(BTreeMap::new());
    let figures_md = std::fs::read_to_string(root.join("FIGURES.md")).map_err(|e| Error::Input(format!("provenance: {}: {e}", root.join("FIGURES.md").display())))?;
    let mut subjects: Vec<Subject> = Vec::new();
    // A folder of a cell or a profile the library does not name would go unchecked: a miss.
    let cells_dir = root.join("cells");
    let mut cell_dirs: Vec<PathBuf> = std::fs::read_dir(&cells_dir).map_err(|e| Error::Input(format!("provenance: {}: {e}", cells_dir.display())))?.filter_map(|e| e.ok().map(|e| e.path())).filter(|p| p.is_dir()).collect();
    cell_dirs.sort();
    for d in cell_dirs {
        let cell = d.file_name().and_then(|n| n.to_str()).unwrap_or_default().to_string();
        if !crate::cells::CELLS.contains(&cell.as_str()) {
            out.misses.push(format!("cells/{cell}: a folder of no cell of the library (skaff::cells::CELLS)"));
            continue;
        }
        let mut profile_dirs: Vec<PathBuf> = std::fs::read_dir(&d)?.filter_map(|e| e.ok().map(|e| e.path())).filter(|p| p.is_dir()).collect();
        profile_dirs.sort();
        for p in profile_dirs {
            let profile = p.file_name().and_then(|n| n.to_str()).unwrap_or_default().to_string();
            if !spec.profiles.contains_key(&profile) {
                out.misses.push(format!("cells/{cell}/{profile}: a folder of no profile of spec/skaff.toml"));
            }
        }
    }
    for cell in crate::cells::CELLS {
        for profile in spec.profiles.keys() {
            let dir = root.join("cells").join(cell).join(profile);
            if !dir.is_dir() {
                continue;
            }
            let name = spec.cell_name(cell);
            let corners = spec.profile_corners(profile)?;
            let mut files: Vec<PathBuf> = std::fs::read_dir(&dir)?.filter_map(|e| e.ok().map(|e| e.path())).collect();
            files.sort();
            for f in files {
                let file = f.file_name().and_then(|n| n.to_str()).unwrap_or_default().to_string();
                let subject = if file == format!("{name}.v") {
                    Subject::verilog(cell, profile)
                } else if let Some(corner) = file.strip_prefix(&format!("{name}__")).and_then(|r| r.strip_suffix(".lib")) {
                    if !corners.iter().any(|c| c == corner) {
                        out.misses.push(format!("{}: a Liberty file of no corner of profile {profile}", f.strip_prefix(root).unwrap_or(&f).display()));
                        continue;
                    }
                    Subject::liberty(cell, profile, corner)
                } else if file.ends_with(".lib") || file.ends_with(".v") {
                    out.misses.push(format!("{}: a generated view the provenance check does not know", f.strip_prefix(root).unwrap_or(&f).display()));
                    continue;
                } else {
                    // CDL and LEF: checked against the sizing model and the layout by their own tests.
                    continue;
                };
                subjects.push(subject);
            }
        }
    }
    let reports_dir = root.join("reports");
    let mut reported = Vec::new();
    if reports_dir.is_dir() {
        let mut files: Vec<PathBuf> = std::fs::read_dir(&reports_dir)?.filter_map(|e| e.ok().map(|e| e.path())).filter(|p| p.extension().is_some_and(|x| x == "md")).collect();
        files.sort();
        for f in files {
            let cell = f.file_stem().and_then(|n| n.to_str()).unwrap_or_default().to_string();
            // The block's report: its figures against the runs in tests/block.rs, its inputs here.
            if f.strip_prefix(root).is_ok_and(|r| r == Path::new(crate::block::report::REPORT)) {
                let text = std::fs::read_to_string(&f).map_err(|e| Error::Input(format!("provenance: {}: {e}", f.display())))?;
                match crate::block::report::inputs_digest(root, spec, kit) {
                    Ok(now) => out.misses.extend(crate::block::report::check(&text, &now)),
                    Err(e) => out.misses.push(format!("{}: its inputs cannot be read ({e}); regenerate it once they can", crate::block::report::REPORT)),
                }
                out.checked.push(PathBuf::from(crate::block::report::REPORT));
                continue;
            }
            // The sizing method's speedup: every cell built in both compared profiles.
            if f.strip_prefix(root).is_ok_and(|r| r == Path::new(crate::speedup::REPORT)) {
                let text = std::fs::read_to_string(&f).map_err(|e| Error::Input(format!("provenance: {}: {e}", f.display())))?;
                let subject = Subject::speedup(&crate::speedup::compared_cells(root, spec)?, &crate::speedup::profiles(spec)?.1);
                let rows = rows_of_cell(&figures_md, crate::speedup::ROWS_KEY)?;
                match speedup_inputs(root, spec, kit, &subject, netlists) {
                    Ok(inputs) => out.misses.extend(check(&subject, spec, &text, &inputs, Some(&rows))),
                    Err(e) => out.misses.push(format!("{}: its inputs cannot be read ({e}); regenerate it with `{}` once they can", crate::speedup::REPORT, subject.regenerate_command())),
                }
                out.checked.push(PathBuf::from(crate::speedup::REPORT));
                reported.push(crate::speedup::ROWS_KEY.to_string());
                continue;
            }
            if !crate::cells::CELLS.contains(&cell.as_str()) {
                out.misses.push(format!("{}: a report of no cell of the library", f.strip_prefix(root).unwrap_or(&f).display()));
                continue;
            }
            // The report's profile: the one `skaff report` reports when given none.
            subjects.push(Subject::report(&cell, crate::spec::DEFAULT_PROFILE));
            reported.push(cell);
        }
    }
    for row in crate::report::committed_rows(&figures_md)?.lines() {
        match row_cell(row) {
            Some(c) if reported.contains(&c) => {}
            _ => out.misses.push(format!("FIGURES.md: a row of '# {}' that no report writes: {row}", crate::report::NOT_MET)),
        }
    }
    for subject in subjects {
        let rel = subject.rel_path(spec);
        let path = root.join(&rel);
        let Some(netlist) = netlists.get(&(subject.cell.clone(), subject.profile.clone())) else {
            out.misses.push(format!("{}: no extracted netlist of {} ({}) to check it against", rel.display(), subject.cell, subject.profile));
            continue;
        };
        let text = std::fs::read_to_string(&path).map_err(|e| Error::Input(format!("provenance: {}: {e}", path.display())))?;
        let src = Sources { root, spec, kit, netlist, accuracy: Accuracy::default(), models_memo: Some(&memo) };
        // An input that cannot be read (a view a report reads, with a garbled provenance line)
        // is a miss of this file too, and the check goes on with the others.
        let inputs = match inputs(&src, &subject) {
            Ok(i) => i,
            Err(e) => {
                out.misses.push(format!("{}: its inputs cannot be read ({e}); regenerate it with `{}` once they can", rel.display(), subject.regenerate_command()));
                continue;
            }
        };
        let rows = match subject.view {
            View::Report => Some(rows_of_cell(&figures_md, &subject.cell)?),
            _ => None,
        };
        out.misses.extend(check(&subject, spec, &text, &inputs, rows.as_deref()));
        if subject.view == View::Report {
            out.misses.extend(speedup_section_misses(root, spec, &subject, &text));
        }
        out.checked.push(rel);
    }
    Ok(out)
}

/// A cell report's section beside its reference sizing against reports/sizing.md's table of the
/// cell (the figures there, whose provenance line holds them): the same text, or a miss naming
/// the command that writes both.
fn speedup_section_misses(root: &Path, spec: &Spec, subject: &Subject, text: &str) -> Vec<String> {
    let file = subject.rel_path(spec).display().to_string();
    match crate::speedup::profiles(spec) {
        Ok((_, method)) if method == subject.profile => {}
        // A report of another profile has no such section.
        Ok(_) => return Vec::new(),
        Err(e) => return vec![format!("{file}: {e}")],
    }
    let sizing = std::fs::read_to_string(root.join(crate::speedup::REPORT)).ok();
    let want = match crate::speedup::report_section(spec, &spec.cell_name(&subject.cell), sizing.as_deref()) {
        Ok(w) => w,
        Err(e) => return vec![format!("{file}: its section beside the reference sizing cannot be written ({e})")],
    };
    let body = read_record(text, subject, &file).map(|r| r.0).unwrap_or_default();
    match crate::speedup::committed_report_section(&body) {
        Some(have) if have == want => Vec::new(),
        Some(_) => {
            let cells = crate::speedup::compared_cells(root, spec).map(|c| c.join(" ")).unwrap_or_else(|_| "<every compared cell>".into());
            vec![format!("{file}: its section beside the reference sizing differs from {}'s table of the cell; regenerate it with `skaff report --speedup {cells} --write`", crate::speedup::REPORT)]
        }
        None => vec![format!("{file}: no section beside the reference sizing; regenerate it with `{}`", subject.regenerate_command())],
    }
}

/// The cell's extracted netlist in canonical form, as its views were characterized from
/// (netlist_source::extracted, in `build_dir`).
pub fn extracted_netlist(spec: &Spec, kit: &Kit, cell: &str, profile: &str, build_dir: &Path) -> Result<String> {
    let n = crate::characterization::netlist_source::extracted(spec, kit, cell, profile, build_dir)?;
    std::fs::read_to_string(&n.path).map_err(|e| Error::Input(format!("provenance: {}: {e}", n.path.display())))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn lib() -> Subject {
        Subject::liberty("dfr_1", "sensor-0v3", "tt_0p30V_25C")
    }

    fn inputs() -> BTreeMap<String, String> {
        ["netlist", "cdl", "code"].iter().map(|k| (k.to_string(), digest(k.as_bytes()))).collect()
    }

    #[test]
    fn a_stamped_text_checks_and_each_damage_is_named() {
        let spec = Spec::load().unwrap();
        let text = "/* header */\nlibrary (x) {\n  value : 1.00;\n}\n";
        let s = stamp(&lib(), text, &inputs(), None).unwrap();
        assert_eq!(s.lines().nth(1).unwrap().split_whitespace().next(), Some("/*"));
        assert!(s.lines().nth(1).unwrap().starts_with("/* provenance cdl="));
        assert!(check(&lib(), &spec, &s, &inputs(), None).is_empty());
        // The body comes back without the line.
        assert_eq!(read_record(&s, &lib(), "x").unwrap().0, text);
        // A figure edited.
        let e = check(&lib(), &spec, &s.replace("1.00", "1.01"), &inputs(), None);
        assert!(e.len() == 1 && e[0].contains("figures edited") && e[0].contains("skaff views dfr_1"), "{e:?}");
        // An input changed.
        let mut other = inputs();
        other.insert("cdl".into(), digest(b"another"));
        let e = check(&lib(), &spec, &s, &other, None);
        assert!(e.len() == 1 && e[0].contains("input cdl changed"), "{e:?}");
        // The line removed, doubled, garbled, a digest cut short, a part missing.
        let line = s.lines().nth(1).unwrap().to_string();
        let e = check(&lib(), &spec, &s.replace(&format!("{line}\n"), ""), &inputs(), None);
        assert!(e.len() == 1 && e[0].contains("no provenance line"), "{e:?}");
        let e = check(&lib(), &spec, &s.replace(&line, &format!("{line}\n{line}")), &inputs(), None);
        assert!(e.len() == 1 && e[0].contains("more than one"), "{e:?}");
        let e = check(&lib(), &spec, &s.replace(&line, &line.replace("cdl=", "cdl:")), &inputs(), None);
        assert!(e.len() == 1 && e[0].contains("not name=digest"), "{e:?}");
        let e = check(&lib(), &spec, &s.replace(&line, &line.replacen("=", "=0", 1)), &inputs(), None);
        assert!(e.len() == 1 && e[0].contains("not a 16-digit digest"), "{e:?}");
        let e = check(&lib(), &spec, &s.replace(&line, &line.replace(" */", "")), &inputs(), None);
        assert!(e.len() == 1 && e[0].contains("not closed"), "{e:?}");
        let cut = line.split(' ').filter(|w| !w.starts_with("code=")).collect::<Vec<_>>().join(" ");
        let e = check(&lib(), &spec, &s.replace(&line, &cut), &inputs(), None);
        assert!(e.len() == 1 && e[0].contains("no code digest"), "{e:?}");
        // A stamped text cannot be stamped twice.
        assert!(stamp(&lib(), &s, &inputs(), None).is_err());
    }

    #[test]
    fn verilog_and_report_lines_sit_where_their_readers_skip_them() {
        let spec = Spec::load().unwrap();
        let v = Subject::verilog("dfr_1", "sensor-0v3");
        let s = stamp(&v, "// model\n`timescale 1ns/1ps\nmodule m;\nendmodule\n", &inputs(), None).unwrap();
        assert!(s.lines().nth(1).unwrap().starts_with("// provenance "), "{s}");
        assert!(check(&v, &spec, &s, &inputs(), None).is_empty());
        let r = Subject::report("dfr_1", "sensor-0v3");
        let s = stamp(&r, "# report\n| a | 1.0 |\n", &inputs(), Some("| row |\n")).unwrap();
        assert!(s.ends_with(" -->\n") && s.lines().last().unwrap().starts_with("<!-- provenance "), "{s}");
        assert!(check(&r, &spec, &s, &inputs(), Some("| row |\n")).is_empty());
        // A row of FIGURES.md edited is a figure edited.
        let e = check(&r, &spec, &s, &inputs(), Some("| row 2 |\n"));
        assert!(e.len() == 1 && e[0].contains("figures edited") && e[0].contains("skaff report dfr_1"), "{e:?}");
    }

    #[test]
    fn rows_are_found_and_replaced_by_their_cell() {
        let md = "# Figures not yet met\n\n| figure | where | x |\n|---|---|---|\n| a | `skaff size dfr_1 --profile p` | 1 |\n| b | `skaff report dfr_1` | 2 |\n| c | `skaff report dfre_1` | 3 |\n\n# Other\n| x | `skaff report dfr_1` | 9 |\n";
        assert_eq!(rows_of_cell(md, "dfr_1").unwrap(), "| a | `skaff size dfr_1 --profile p` | 1 |\n| b | `skaff report dfr_1` | 2 |\n");
        assert_eq!(rows_of_cell(md, "dfre_1").unwrap(), "| c | `skaff report dfre_1` | 3 |\n");
        assert_eq!(rows_of_cell(md, "sdfr_1").unwrap(), "");
        let r = replace_rows(md, "dfr_1", "| n | `skaff report dfr_1` | 5 |\n").unwrap();
        assert_eq!(rows_of_cell(&r, "dfr_1").unwrap(), "| n | `skaff report dfr_1` | 5 |\n");
        // In the place of the cell's first row, before the other cell's.
        assert!(r.find("| n |").unwrap() < r.find("| c |").unwrap());
        assert!(r.ends_with("# Other\n| x | `skaff report dfr_1` | 9 |\n"));
        // A cell without rows gets them at the table's end; rows removed leave the rest.
        let r = replace_rows(md, "sdfr_1", "| s | `skaff report sdfr_1` | 7 |\n").unwrap();
        assert!(r.contains("| c | `skaff report dfre_1` | 3 |\n| s | `skaff report sdfr_1` | 7 |\n\n# Other"), "{r}");
        let r = replace_rows(md, "dfr_1", "").unwrap();
        assert_eq!(rows_of_cell(&r, "dfr_1").unwrap(), "");
        assert!(r.contains("|---|---|---|\n| c |"));
        assert!(replace_rows("# Other\n", "dfr_1", "").is_err());
    }
}
