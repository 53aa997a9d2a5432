//! Every committed view against the inputs it was made from (skaff::provenance): each Liberty
//! corner, Verilog model and report (with its rows of FIGURES.md) carries the digests of its
//! netlist, CDL, code, kit models, spec entries and settings and of its own figures, and CI
//! recomputes them all on every landing. An unchanged input and an unedited file need no new
//! simulation (the characterizer gives the committed file byte for byte); `make release-check`
//! regenerates them.
//!
//! Plants, each on a copy of the tree (build/tests/provenance/<plant>/) with every other file
//! intact, each failing for its own reason and only in the files it touches: a device width
//! of one cell's CDL moved one 5 nm grid step; one line of the characterizer's source changed;
//! one line of the Verilog writer changed; a corner's temperature changed in the spec; one
//! figure of one corner edited by 1%; a report figure and a row of FIGURES.md edited; the
//! provenance line removed, garbled or doubled; the extracted netlist of one cell changed; a
//! kit model file changed; a generated file the check does not know; a source of the block and a
//! figure of reports/block.md changed (the block's report fails with each plant on its inputs, a
//! flop's CDL and the kit's files, and with no other).

mod common;

use skaff::cells::CELLS;
use skaff::kit::Kit;
use skaff::provenance::{self, TreeCheck};
use skaff::spec::{repo_root, Spec, DEFAULT_PROFILE};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

/// The cell and corner the one-file plants touch (a corner no report reads), and the home
/// corner, whose Liberty the cell's report reads (its `views` input).
const CELL: &str = "dfr_1";
const CORNER: &str = "ss_0p27V_m40C";
const HOME: &str = "tt_0p30V_25C";

/// Every cell's extracted netlist in canonical form (drawn, written and extracted by Magic
/// now), by (cell, profile), for every profile with committed views.
fn netlists() -> Option<&'static BTreeMap<(String, String), String>> {
    static N: OnceLock<Option<BTreeMap<(String, String), String>>> = OnceLock::new();
    N.get_or_init(|| {
        let (spec, kit) = common::spec_and_kit()?;
        let mut out = BTreeMap::new();
        for cell in CELLS {
            for profile in spec.profiles.keys() {
                if !repo_root().join("cells").join(cell).join(profile).is_dir() {
                    continue;
                }
                let dir = repo_root().join("build/tests/provenance/extract").join(cell).join(profile);
                let text = provenance::extracted_netlist(&spec, &kit, cell, profile, &dir).unwrap_or_else(|e| panic!("{cell} ({profile}): {e}"));
                out.insert((cell.to_string(), profile.clone()), text);
            }
        }
        Some(out)
    })
    .as_ref()
}

fn spec_kit() -> Option<(Spec, Kit)> {
    common::spec_and_kit()
}

/// The files of the tree the digests read: spec, cells (sources and views), the product's
/// source, the reports and FIGURES.md.
const TREE: &[&str] = &["spec", "cells", "crates/skaff/src", "reports", "FIGURES.md", "block"];

fn copy_dir(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for e in std::fs::read_dir(from).unwrap() {
        let p = e.unwrap().path();
        let dst = to.join(p.file_name().unwrap());
        // The block's run folders (git-ignored, ORFS output) are no input of a digest.
        if p == repo_root().join("block/run") {
            continue;
        }
        if p.is_dir() {
            copy_dir(&p, &dst);
        } else {
            std::fs::copy(&p, &dst).unwrap();
        }
    }
}

/// A fresh copy of the tree's digested files in build/tests/provenance/<name>.
fn copy_tree(name: &str) -> PathBuf {
    let dst = repo_root().join("build/tests/provenance/plants").join(name);
    let _ = std::fs::remove_dir_all(&dst);
    for part in TREE {
        let src = repo_root().join(part);
        if src.is_dir() {
            copy_dir(&src, &dst.join(part));
        } else {
            std::fs::create_dir_all(dst.join(part).parent().unwrap()).unwrap();
            std::fs::copy(&src, dst.join(part)).unwrap();
        }
    }
    dst
}

/// Applies a deliberate test bug to `rel` in the copy at `root`: `old` (which must be there)
/// replaced by `new`, once.
fn patch(root: &Path, rel: &str, old: &str, new: &str) {
    let p = root.join(rel);
    let text = std::fs::read_to_string(&p).unwrap();
    assert!(text.contains(old), "{rel}: no '{old}' to plant on");
    std::fs::write(&p, text.replacen(old, new, 1)).unwrap();
}

fn check(root: &Path, spec: &Spec, kit: &Kit, netlists: &BTreeMap<(String, String), String>) -> TreeCheck {
    provenance::check_tree(root, spec, kit, netlists).unwrap_or_else(|e| panic!("{}: {e}", root.display()))
}

/// The committed views and cell reports, by path relative to the top folder (the block's report,
/// whose inputs are the block's, is judged apart: block_missed).
fn committed_files(spec: &Spec) -> Vec<String> {
    let c = check(&repo_root(), spec, &Kit::find(spec).unwrap(), netlists().unwrap());
    assert!(c.checked.iter().any(|p| p == Path::new(BLOCK_REPORT)), "{BLOCK_REPORT} not checked");
    c.checked.iter().map(|p| p.display().to_string()).filter(|p| p != BLOCK_REPORT).collect()
}

const BLOCK_REPORT: &str = skaff::block::report::REPORT;

/// The sizing method's speedup (skaff::speedup): every cell in both compared profiles.
const SIZING_REPORT: &str = skaff::speedup::REPORT;

/// The files the misses name (the path before the first ':'), the block's report apart.
fn missed_files(c: &TreeCheck) -> Vec<String> {
    let mut f: Vec<String> = c.misses.iter().map(|m| m.split(':').next().unwrap().to_string()).filter(|f| f != BLOCK_REPORT).collect();
    f.sort();
    f.dedup();
    f
}

/// Whether the block's report missed, for `reason`: a plant on one of its inputs (a SKAFF flop's
/// CDL, LEF or 1.2 V Liberty, the kit's files) must fail it too, any other must leave it alone.
fn block_missed(name: &str, c: &TreeCheck, reason: &str) -> bool {
    let m: Vec<&String> = c.misses.iter().filter(|m| m.starts_with(&format!("{BLOCK_REPORT}:"))).collect();
    assert!(m.len() <= 1 && m.iter().all(|m| m.contains(reason)), "{name}: {BLOCK_REPORT} missed for another reason than '{reason}': {m:?}");
    !m.is_empty()
}

/// The plant's misses: exactly the files `expected` selects, each for `reason`, each naming
/// the command that regenerates it.
fn assert_caught(name: &str, c: &TreeCheck, all: &[String], expected: impl Fn(&str) -> bool, reason: &str) {
    let mut want: Vec<String> = all.iter().filter(|f| expected(f)).cloned().collect();
    want.sort();
    assert!(!want.is_empty(), "{name}: the plant selects no committed file");
    assert_eq!(missed_files(c), want, "{name}: the misses name other files than the plant touched:\n{}", c.misses.join("\n"));
    for m in c.misses.iter().filter(|m| !m.starts_with(&format!("{BLOCK_REPORT}:"))) {
        assert!(m.contains(reason), "{name}: a miss for another reason than '{reason}': {m}");
        assert!(m.contains("regenerate it with `skaff "), "{name}: a miss without the command that regenerates the file: {m}");
    }
    println!("{name}: {} files fail, each for '{reason}'", want.len());
}

fn liberty_rel(spec: &Spec, cell: &str, corner: &str) -> String {
    provenance::Subject::liberty(cell, DEFAULT_PROFILE, corner).rel_path(spec).display().to_string()
}

#[test]
fn every_committed_view_carries_the_digests_of_its_inputs() {
    let Some((spec, kit)) = spec_kit() else { return };
    let c = check(&repo_root(), &spec, &kit, netlists().unwrap());
    for f in &c.checked {
        println!("{}: digests match", f.display());
    }
    assert!(c.misses.is_empty(), "committed views whose inputs or figures changed since they were written:\n{}", c.misses.join("\n"));
    // Every cell's every committed corner and Verilog model, in every profile it is built for,
    // and its report were checked.
    for cell in CELLS {
        let mut views = 0;
        for profile in spec.profiles.keys() {
            let Ok(rd) = std::fs::read_dir(repo_root().join("cells").join(cell).join(profile)) else { continue };
            views += rd.filter(|e| e.as_ref().unwrap().path().extension().is_some_and(|x| x == "lib" || x == "v")).count();
        }
        let checked = c.checked.iter().filter(|p| p.starts_with(Path::new("cells").join(cell))).count();
        assert_eq!(checked, views, "{cell}: {views} Liberty and Verilog files, {checked} checked");
        assert!(c.checked.iter().any(|p| *p == Path::new("reports").join(format!("{cell}.md"))), "reports/{cell}.md not checked");
    }
    assert!(c.checked.iter().any(|p| p == Path::new(SIZING_REPORT)), "{SIZING_REPORT} not checked");
}

/// Another ngspice (one whose `ngspice -v` names another version and build) fails every
/// committed view for its simulator input, and nothing else: the check run again with a PATH
/// whose first ngspice says so (a deliberate test bug: a wrapper that prints another version and
/// otherwise runs the real one).
#[test]
fn another_ngspice_fails_every_view_for_its_simulator() {
    let Some((_spec, _kit)) = spec_kit() else { return };
    let dir = repo_root().join("build/tests/provenance/plants/other_ngspice");
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    let real = String::from_utf8(std::process::Command::new("sh").args(["-c", "command -v ngspice"]).output().unwrap().stdout).unwrap().trim().to_string();
    assert!(!real.is_empty(), "no ngspice on PATH");
    let wrapper = dir.join("ngspice");
    std::fs::write(&wrapper, format!("#!/bin/sh\n# A deliberate test bug: an ngspice that names another version.\nif [ \"$1\" = -v ]; then echo '** ngspice-99 : Circuit level simulation program'; exit 0; fi\nexec {real} \"$@\"\n")).unwrap();
    use std::os::unix::fs::PermissionsExt;
    std::fs::set_permissions(&wrapper, std::fs::Permissions::from_mode(0o755)).unwrap();
    let path = format!("{}:{}", dir.display(), std::env::var("PATH").unwrap_or_default());
    let (ok, text) = common::rerun_test("every_committed_view_carries_the_digests_of_its_inputs", true, &[("PATH", &path)]);
    assert!(!ok, "the check passed with another ngspice:\n{text}");
    let misses: Vec<&str> = text.lines().filter(|l| l.contains("changed since it was written")).collect();
    assert!(!misses.is_empty() && misses.iter().all(|l| l.contains("input simulator changed")), "{text}");
    // Every Liberty file, Verilog model and report (the sizing report too) names it.
    let n = text.lines().filter(|l| l.contains("input simulator changed")).count();
    assert!(n >= committed_files(&_spec).len(), "{n} files name the simulator:\n{text}");
}

/// A cell report's section beside its nominal sizing is reports/sizing.md's table of the cell:
/// a figure edited there fails that report alone (its own provenance leaves the section out);
/// the same figure edited in reports/sizing.md's section of the cell fails the sizing report
/// (figures edited) and the cell's report (its section no longer its table), nothing else.
#[test]
fn an_edited_speedup_table_fails_the_report_that_shows_it() {
    let Some((spec, kit)) = spec_kit() else { return };
    let all = committed_files(&spec);
    let report = format!("reports/{CELL}.md");
    let row_of = |text: &str| text.lines().find(|l| l.starts_with("| clk-to-Q rise / fall / worst edge, 0.3 V, ns |")).expect("the 0.3 V clk-to-Q row").to_string();
    let bump = |row: &str| {
        // The first digit of the row's sensor-0v3 figure one up (the third cell of the row).
        let figure = row.split('|').nth(3).unwrap().trim().to_string();
        let d = figure.chars().next().unwrap();
        let other = if d == '9' { '8' } else { char::from(d as u8 + 1) };
        row.replacen(&figure, &figure.replacen(d, &other.to_string(), 1), 1)
    };
    // A deliberate test bug: the row edited in the cell report's section.
    let root = copy_tree("speedup_section");
    let text = std::fs::read_to_string(root.join(&report)).unwrap();
    let row = row_of(&text);
    patch(&root, &report, &row, &bump(&row));
    let c = check(&root, &spec, &kit, netlists().unwrap());
    assert_caught("section row edited", &c, &all, |f| f == report, "differs from reports/sizing.md's table of the cell");
    // A deliberate test bug: the same row edited in reports/sizing.md's section of the cell.
    let root = copy_tree("speedup_table");
    let text = std::fs::read_to_string(root.join(SIZING_REPORT)).unwrap();
    let at = text.find(&format!("## skaff_{CELL}\n")).expect("a section of the cell");
    let row = row_of(&text[at..]);
    patch(&root, SIZING_REPORT, &row, &bump(&row));
    let c = check(&root, &spec, &kit, netlists().unwrap());
    assert_eq!(missed_files(&c), vec![report.clone(), SIZING_REPORT.to_string()], "{}", c.misses.join("\n"));
    assert!(c.misses.iter().any(|m| m.starts_with(&format!("{SIZING_REPORT}:")) && m.contains("figures edited")), "{:?}", c.misses);
    assert!(c.misses.iter().any(|m| m.starts_with(&format!("{report}:")) && m.contains("differs from")), "{:?}", c.misses);
    assert!(!block_missed("speedup table", &c, ""));
}

/// reports/sizing.md: an edited figure fails it alone, and so does a nominal cell's changed
/// netlist (the reference of the comparison) or Verilog view (the Monte Carlo's model).
#[test]
fn an_edited_speedup_figure_or_a_changed_nominal_input_fails_the_sizing_report() {
    let Some((spec, kit)) = spec_kit() else { return };
    let all = committed_files(&spec);
    let root = copy_tree("speedup_figure");
    let text = std::fs::read_to_string(root.join(SIZING_REPORT)).unwrap();
    let row = text.lines().find(|l| l.starts_with("| skaff_dfr_1 |")).expect("a summary row of skaff_dfr_1").to_string();
    // A deliberate test bug: the first figure of the row one digit off.
    let figure = row.split('|').nth(2).unwrap().trim().to_string();
    let digit = figure.chars().next().unwrap();
    let other = if digit == '9' { '8' } else { char::from(digit as u8 + 1) };
    patch(&root, SIZING_REPORT, &row, &row.replacen(&figure, &figure.replacen(digit, &other.to_string(), 1), 1));
    let c = check(&root, &spec, &kit, netlists().unwrap());
    assert_caught("speedup figure", &c, &all, |f| f == SIZING_REPORT, "figures edited");
    let c = check(&repo_root(), &spec, &kit, &netlists_with_a_wider_device("nominal"));
    assert_caught("nominal netlist", &c, &all, |f| f.starts_with(&format!("cells/{CELL}/nominal/")) || f == SIZING_REPORT, "input netlist changed");
    // A deliberate test bug: the nominal Verilog view's first delay edited and restamped as
    // written (its own check passes; the report's views input changes).
    let v = provenance::Subject::verilog(CELL, "nominal");
    let rel = v.rel_path(&spec).display().to_string();
    let root = copy_tree("speedup_view");
    let text = std::fs::read_to_string(root.join(&rel)).unwrap();
    let line = text.lines().find(|l| l.contains("specify")).expect("a specify block").to_string();
    patch(&root, &rel, &line, &format!("{line} "));
    let c = check(&root, &spec, &kit, netlists().unwrap());
    assert_eq!(missed_files(&c), vec![rel.clone(), SIZING_REPORT.to_string()], "{:?}", c.misses);
    assert!(c.misses.iter().any(|m| m.starts_with(SIZING_REPORT) && m.contains("input views changed")), "{:?}", c.misses);
}

#[test]
fn a_changed_cdl_width_fails_every_view_of_that_cell_alone() {
    let Some((spec, kit)) = spec_kit() else { return };
    let all = committed_files(&spec);
    let root = copy_tree("cdl_width");
    let cdl = format!("cells/{CELL}/{DEFAULT_PROFILE}/skaff_{CELL}.cdl");
    // A deliberate test bug: the first device's width one 5 nm grid step wider.
    let text = std::fs::read_to_string(root.join(&cdl)).unwrap();
    let line = text.lines().find(|l| l.starts_with('M') && l.contains(" w=")).expect("a MOS line with w=").to_string();
    let w = line.split_whitespace().find_map(|t| t.strip_prefix("w=")).unwrap().to_string();
    let nm: f64 = w.strip_suffix('n').and_then(|x| x.parse().ok()).unwrap_or_else(|| panic!("{cdl}: w={w} is not in nm"));
    patch(&root, &cdl, &line, &line.replace(&format!("w={w}"), &format!("w={:.2}n", nm + 5.0)));
    let c = check(&root, &spec, &kit, netlists().unwrap());
    assert_caught("CDL width +5 nm", &c, &all, |f| f.starts_with(&format!("cells/{CELL}/{DEFAULT_PROFILE}/")) || f == format!("reports/{CELL}.md") || f == SIZING_REPORT, "input cdl changed");
    assert!(block_missed("CDL width +5 nm", &c, "the block's inputs changed"), "a flop's CDL is an input of the block's LVS");
}

#[test]
fn a_changed_line_of_the_characterizer_fails_every_view() {
    let Some((spec, kit)) = spec_kit() else { return };
    let all = committed_files(&spec);
    // The characterizer is code of every view; the Verilog writer of the Verilog models alone.
    // What draws a cell is no view's code: the drawing reaches a view through the extracted
    // netlist and the LEF (a_changed_lef_size_fails_every_view_of_that_cell_alone).
    type Plant = (&'static str, &'static str, fn(&str) -> bool);
    let plants: [Plant; 2] = [
        ("characterizer line", "crates/skaff/src/characterization/search.rs", |_| true),
        ("Verilog writer line", "crates/skaff/src/views/verilog.rs", |f| f.ends_with(".v")),
    ];
    for (name, rel, touched) in plants {
        // A deliberate test bug: one line of the source changed.
        let root = copy_tree(&name.replace(' ', "_"));
        let text = std::fs::read_to_string(root.join(rel)).unwrap();
        let line = text.lines().find(|l| l.contains("fn ")).unwrap().to_string();
        patch(&root, rel, &line, &format!("{line} "));
        let c = check(&root, &spec, &kit, netlists().unwrap());
        assert_caught(name, &c, &all, touched, "input code changed");
        assert!(!block_missed(name, &c, ""), "{name}: the block does not read this code");
    }
    // A layout source is no view's code: a changed line of the strips and folds leaves every
    // view standing (its effect, if any, shows in the netlist or the LEF).
    let root = copy_tree("strip_drawing_line");
    let rel = "crates/skaff/src/layout/canvas.rs";
    let text = std::fs::read_to_string(root.join(rel)).unwrap();
    let line = text.lines().find(|l| l.contains("fn ")).unwrap().to_string();
    patch(&root, rel, &line, &format!("{line} "));
    let c = check(&root, &spec, &kit, netlists().unwrap());
    assert!(c.misses.is_empty(), "a layout source line is not an input of any view: {:?}", c.misses);
}

/// The LEF's SIZE is the drawn width, the area each Liberty and report states: a LEF one site
/// wider fails that cell's views in that profile, its report, the sizing report and the block
/// (which places the cell by its LEF), and nothing else.
#[test]
fn a_changed_lef_size_fails_every_view_of_that_cell_alone() {
    let Some((spec, kit)) = spec_kit() else { return };
    let all = committed_files(&spec);
    let root = copy_tree("lef_size");
    let lef = format!("cells/{CELL}/{DEFAULT_PROFILE}/skaff_{CELL}.lef");
    let text = std::fs::read_to_string(root.join(&lef)).unwrap();
    // The macro's SIZE, the last (the first is the site's).
    let line = text.lines().filter(|l| l.trim_start().starts_with("SIZE ")).last().unwrap_or_else(|| panic!("{lef}: no SIZE line")).to_string();
    let w: f64 = line.split_whitespace().nth(1).and_then(|x| x.parse().ok()).unwrap_or_else(|| panic!("{lef}: SIZE line '{line}'"));
    // A deliberate test bug: the cell one site (0.48 um) wider in its LEF.
    patch(&root, &lef, &line, &line.replacen(&format!("{}", line.split_whitespace().nth(1).unwrap()), &format!("{:.3}", w + 0.48), 1));
    let c = check(&root, &spec, &kit, netlists().unwrap());
    assert_caught("LEF one site wider", &c, &all, |f| f.starts_with(&format!("cells/{CELL}/{DEFAULT_PROFILE}/")) || f == format!("reports/{CELL}.md") || f == SIZING_REPORT, "input lef changed");
    assert!(block_missed("LEF one site wider", &c, "the block's inputs changed"), "a flop's LEF is an input of the block");
}

#[test]
fn a_corner_temperature_changed_in_the_spec_fails_that_corner_alone() {
    let Some((spec, kit)) = spec_kit() else { return };
    let all = committed_files(&spec);
    let root = copy_tree("corner_temperature");
    // A deliberate test bug: the slow 0.3 V corner one degree warmer.
    patch(&root, "spec/skaff.toml", "[corners.ss_0p27V_m40C]\nmodels = \"mos_ss\"\nvdd = 0.27\ntemp_c = -40", "[corners.ss_0p27V_m40C]\nmodels = \"mos_ss\"\nvdd = 0.27\ntemp_c = -39");
    let c = check(&root, &spec, &kit, netlists().unwrap());
    assert_caught("ss_0p27V_m40C at -39 C", &c, &all, |f| f.ends_with("__ss_0p27V_m40C.lib"), "input spec changed");
    assert!(!block_missed("ss_0p27V_m40C at -39 C", &c, ""), "the block reads no 0.3 V corner");
}

/// A deliberate test bug: the first value of the first cell_rise table of the Liberty file
/// `rel` in the copy at `root` 1% larger.
fn first_delay_up_1pct(root: &Path, rel: &str) {
    let text = std::fs::read_to_string(root.join(rel)).unwrap();
    let at = text.find("cell_rise").expect("a cell_rise table");
    let line = text[at..].lines().find(|l| l.trim_start().starts_with('"')).unwrap().to_string();
    let first: String = line.split('"').nth(1).unwrap().split(',').next().unwrap().trim().to_string();
    let v: f64 = first.parse().unwrap();
    patch(root, rel, &line, &line.replacen(&first, &format!("{}", v * 1.01), 1));
}

#[test]
fn an_edited_figure_fails_its_file_alone() {
    let Some((spec, kit)) = spec_kit() else { return };
    let all = committed_files(&spec);
    let lib = liberty_rel(&spec, CELL, CORNER);
    let root = copy_tree("liberty_figure");
    first_delay_up_1pct(&root, &lib);
    let c = check(&root, &spec, &kit, netlists().unwrap());
    assert_caught("Liberty figure x1.01", &c, &all, |f| f == lib, "figures edited");
    // The same at the home corner: the cell's report reads that Liberty, and fails too.
    let home = liberty_rel(&spec, CELL, HOME);
    let root = copy_tree("home_liberty_figure");
    first_delay_up_1pct(&root, &home);
    let c = check(&root, &spec, &kit, netlists().unwrap());
    let rep = format!("reports/{CELL}.md");
    assert_eq!(missed_files(&c), vec![home.clone(), rep.clone()], "{:?}", c.misses);
    assert!(c.misses.iter().any(|m| m.starts_with(&home) && m.contains("figures edited")), "{:?}", c.misses);
    assert!(c.misses.iter().any(|m| m.starts_with(&rep) && m.contains("input views changed")), "{:?}", c.misses);
    // A report figure and a row of FIGURES.md edited.
    let root = copy_tree("report_figure");
    let text = std::fs::read_to_string(root.join(&rep)).unwrap();
    let area = text.lines().find(|l| l.starts_with("| area |")).expect("an area row").to_string();
    patch(&root, &rep, &area, &area.replacen("61.7 um2", "62.3 um2", 1));
    let c = check(&root, &spec, &kit, netlists().unwrap());
    assert_caught("report figure", &c, &all, |f| f == rep, "figures edited");
    let root = copy_tree("figures_row");
    let row = provenance::rows_of_cell(&std::fs::read_to_string(root.join("FIGURES.md")).unwrap(), CELL).unwrap().lines().next().expect("a row of dfr_1").to_string();
    patch(&root, "FIGURES.md", &row, &row.replacen("ns", "ns ", 1));
    let c = check(&root, &spec, &kit, netlists().unwrap());
    assert_caught("FIGURES.md row", &c, &all, |f| f == rep, "figures edited");
}

#[test]
fn a_removed_garbled_or_doubled_provenance_line_fails() {
    let Some((spec, kit)) = spec_kit() else { return };
    let all = committed_files(&spec);
    let lib = liberty_rel(&spec, CELL, CORNER);
    let text = std::fs::read_to_string(repo_root().join(&lib)).unwrap();
    let line = text.lines().find(|l| l.starts_with("/* provenance ")).unwrap_or_else(|| panic!("{lib}: no provenance line")).to_string();
    let cases = [
        ("removed", String::new(), "no provenance line"),
        ("garbled digest", line.replacen("figures=", "figures=x", 1), "not a 16-digit digest"),
        ("garbled word", line.replacen(" code=", " code:", 1), "not name=digest"),
        ("digest dropped", line.split(' ').filter(|w| !w.starts_with("netlist=")).collect::<Vec<_>>().join(" "), "no netlist digest"),
        ("doubled", format!("{line}\n{line}"), "more than one provenance line"),
    ];
    for (name, new, reason) in cases {
        // A deliberate test bug: the provenance line of one corner damaged.
        let root = copy_tree(&format!("line_{}", name.replace(' ', "_")));
        let (old, new) = if new.is_empty() { (format!("{line}\n"), String::new()) } else { (line.clone(), new) };
        patch(&root, &lib, &old, &new);
        let c = check(&root, &spec, &kit, netlists().unwrap());
        assert_caught(&format!("provenance line {name}"), &c, &all, |f| f == lib, reason);
    }
    // A garbled line in the Liberty a report reads fails the report as well: its views input
    // cannot be read.
    let home = liberty_rel(&spec, CELL, HOME);
    let text = std::fs::read_to_string(repo_root().join(&home)).unwrap();
    let line = text.lines().find(|l| l.starts_with("/* provenance ")).unwrap().to_string();
    let root = copy_tree("home_line_garbled");
    patch(&root, &home, &line, &line.replacen("figures=", "figures=x", 1));
    let c = check(&root, &spec, &kit, netlists().unwrap());
    let rep = format!("reports/{CELL}.md");
    assert_eq!(missed_files(&c), vec![home.clone(), rep.clone()], "{:?}", c.misses);
    assert!(c.misses.iter().any(|m| m.starts_with(&rep) && m.contains("inputs cannot be read")), "{:?}", c.misses);
}

/// A deliberate test bug: one device of CELL's extracted netlist in `profile` 5 nm wider.
fn netlists_with_a_wider_device(profile: &str) -> BTreeMap<(String, String), String> {
    let mut n = netlists().unwrap().clone();
    let key = (CELL.to_string(), profile.to_string());
    let text = n[&key].clone();
    let line = text.lines().find(|l| l.starts_with('X') && l.contains(" w=")).unwrap().to_string();
    let w = line.split_whitespace().find_map(|t| t.strip_prefix("w=")).unwrap().to_string();
    let um: f64 = w.trim_end_matches('u').parse().unwrap();
    n.insert(key, text.replacen(&line, &line.replace(&format!("w={w}"), &format!("w={}u", um + 0.005)), 1));
    n
}

#[test]
fn a_changed_netlist_or_kit_model_fails() {
    let Some((spec, kit)) = spec_kit() else { return };
    let all = committed_files(&spec);
    let c = check(&repo_root(), &spec, &kit, &netlists_with_a_wider_device(DEFAULT_PROFILE));
    assert_caught("extracted netlist", &c, &all, |f| f.starts_with(&format!("cells/{CELL}/{DEFAULT_PROFILE}/")) || f == format!("reports/{CELL}.md") || f == SIZING_REPORT, "input netlist changed");
    // A deliberate test bug: a kit whose MOS parameter library differs by one line (a copy of
    // the kit's ngspice folder with a comment line added, every other kit file linked).
    let fake = repo_root().join("build/tests/provenance/plants/kit");
    let _ = std::fs::remove_dir_all(&fake);
    let files = provenance::model_files(&kit, &provenance::View::Report).unwrap();
    for f in &files {
        let rel = f.strip_prefix(&kit.dir).unwrap();
        std::fs::create_dir_all(fake.join(rel).parent().unwrap()).unwrap();
        if f.file_name().unwrap() == "sg13g2_moslv_parm.lib" {
            std::fs::write(fake.join(rel), format!("{}* one more line\n", std::fs::read_to_string(f).unwrap())).unwrap();
        } else {
            std::os::unix::fs::symlink(f, fake.join(rel)).unwrap();
        }
    }
    let fake_kit = Kit { root: fake.parent().unwrap().to_path_buf(), dir: fake.clone() };
    let c = check(&repo_root(), &spec, &fake_kit, netlists().unwrap());
    assert_caught("kit MOS parameters", &c, &all, |_| true, "input models changed");
    // The plant's kit holds the model files alone: the block's kit Liberty files cannot be read.
    assert!(block_missed("kit MOS parameters", &c, "its inputs cannot be read"), "the block's shift reads the kit's models");
}

#[test]
fn a_generated_file_the_check_does_not_know_fails() {
    let Some((spec, kit)) = spec_kit() else { return };
    // A deliberate test bug: a Liberty file of a corner of no profile beside the views.
    let root = copy_tree("unknown_view");
    let dir = root.join("cells").join(CELL).join(DEFAULT_PROFILE);
    std::fs::copy(root.join(liberty_rel(&spec, CELL, CORNER)), dir.join(format!("skaff_{CELL}__tt_0p31V_25C.lib"))).unwrap();
    let c = check(&root, &spec, &kit, netlists().unwrap());
    assert!(c.misses.len() == 1 && c.misses[0].contains("a Liberty file of no corner"), "{:?}", c.misses);
    // A row of the table no report writes.
    let root = copy_tree("orphan_row");
    let md = std::fs::read_to_string(root.join("FIGURES.md")).unwrap();
    let row = provenance::rows_of_cell(&md, CELL).unwrap().lines().next().unwrap().to_string();
    patch(&root, "FIGURES.md", &row, &format!("{row}\n{}", row.replace(&format!("skaff report {CELL}`"), "skaff report nocell`").replace(&format!("skaff size {CELL} "), "skaff size nocell ")));
    let c = check(&root, &spec, &kit, netlists().unwrap());
    assert!(c.misses.len() == 1 && c.misses[0].contains("that no report writes"), "{:?}", c.misses);
    // A deliberate test bug each: views in a folder of a profile the spec does not name, and of
    // a cell the library does not name (issue 25: such a folder went unchecked).
    let root = copy_tree("unknown_folders");
    let views = root.join("cells").join(CELL).join(DEFAULT_PROFILE);
    for folder in [root.join("cells").join(CELL).join("deep-0v25"), root.join("cells").join("dfq_9").join(DEFAULT_PROFILE)] {
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::copy(views.join(format!("skaff_{CELL}.v")), folder.join(format!("skaff_{CELL}.v"))).unwrap();
    }
    let c = check(&root, &spec, &kit, netlists().unwrap());
    assert!(c.misses.len() == 2, "{:?}", c.misses);
    assert!(c.misses.iter().any(|m| m.contains("cells/dfr_1/deep-0v25: a folder of no profile")), "{:?}", c.misses);
    assert!(c.misses.iter().any(|m| m.contains("cells/dfq_9: a folder of no cell")), "{:?}", c.misses);
    // A cell without its netlist is not passed over.
    let mut n = netlists().unwrap().clone();
    n.remove(&(CELL.to_string(), DEFAULT_PROFILE.to_string()));
    let c = check(&repo_root(), &spec, &kit, &n);
    assert!(!c.misses.is_empty() && c.misses.iter().all(|m| m.contains("no extracted netlist of dfr_1")), "{:?}", c.misses);
}

/// reports/block.md: a changed source of the block (its SDC) fails the block report alone, for its
/// inputs; an edited figure of it fails it for its figures.
#[test]
fn a_changed_block_input_or_figure_fails_the_block_report_alone() {
    let Some((spec, kit)) = spec_kit() else { return };
    let report = skaff::block::report::REPORT;
    for (name, rel, old, new, reason) in [
        ("block_sdc", "block/constraint.sdc", "set_max_fanout 8", "set_max_fanout 9", "the block's inputs changed"),
        ("block_figure", report, "| flops | 16 |", "| flops | 17 |", "figures edited"),
    ] {
        let root = copy_tree(name);
        patch(&root, rel, old, new);
        let c = check(&root, &spec, &kit, netlists().unwrap());
        assert!(missed_files(&c).is_empty(), "{name}: no other file reads it:\n{}", c.misses.join("\n"));
        assert!(block_missed(name, &c, reason) && c.misses[0].contains("skaff block report --write"), "{name}: {:?}", c.misses);
    }
}
