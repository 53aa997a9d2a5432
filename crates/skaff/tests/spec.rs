//! The project's copies of the spec's numbers against ../shared/spec/skaff.toml: the spec copy
//! itself, and the template (site, rails, pin layer and grid) that carries the spec's values.
//! The block's SDC, derates, limits and corner-RC pairs, and the Liberty axes, are compared
//! in block.rs and liberty.rs.

mod common;

use skaff::layout::template::{Layers, Template};
use skaff::spec::{repo_root, Spec};
use std::path::PathBuf;

/// The shared spec beside the clone (CI lays shared/ beside it); SKAFF_SHARED overrides outside CI.
fn shared_spec() -> Option<PathBuf> {
    let shared = skaff::switches::input_switch("SKAFF_SHARED").unwrap_or_else(|e| panic!("{e}"));
    let p = shared.map(PathBuf::from).unwrap_or_else(|| repo_root().join("../shared")).join("spec/skaff.toml");
    if p.exists() {
        return Some(p);
    }
    println!("no shared spec at {}", p.display());
    assert!(std::env::var("CI").as_deref() != Ok("true"), "CI has no shared spec beside the clone at {}", p.display());
    None
}

#[test]
fn spec_copy_equals_the_shared_spec() {
    let Some(shared) = shared_spec() else { return };
    let ours: toml::Value = toml::from_str(&std::fs::read_to_string(repo_root().join("spec/skaff.toml")).unwrap()).unwrap();
    let theirs: toml::Value = toml::from_str(&std::fs::read_to_string(&shared).unwrap()).unwrap();
    assert_eq!(ours, theirs, "spec/skaff.toml differs from {}", shared.display());
    // And the copy parses into the tool's structures.
    Spec::load().unwrap();
}

/// SKAFF_SHARED replaces the shared spec: with CI=true the comparison fails naming it; outside
/// CI it is followed (here to this clone, whose spec equals itself).
#[test]
fn shared_spec_switch_is_refused_in_ci() {
    let clone = repo_root().display().to_string();
    let (ok, text) = common::rerun_test("spec_copy_equals_the_shared_spec", true, &[("SKAFF_SHARED", &clone)]);
    assert!(!ok && text.contains(&format!("SKAFF_SHARED={clone} is set with CI=true")), "{text}");
    let (ok, text) = common::rerun_test("spec_copy_equals_the_shared_spec", false, &[("SKAFF_SHARED", &clone)]);
    assert!(ok, "{text}");
}

#[test]
fn a_changed_value_is_caught() {
    // Planted: one number of the copy changed must not compare equal.
    let text = std::fs::read_to_string(repo_root().join("spec/skaff.toml")).unwrap();
    let ours: toml::Value = toml::from_str(&text).unwrap();
    let bad: toml::Value = toml::from_str(&text.replacen("period_ns = 10.0", "period_ns = 10.1", 1)).unwrap();
    assert_ne!(ours, bad);
}

#[test]
fn template_carries_the_spec_values() {
    let spec = Spec::load().unwrap();
    let t = Template::load().unwrap();
    let l = Layers::load().unwrap();
    let nm = |um: f64| (um * 1000.0).round() as i64;
    assert_eq!(t.site.name, spec.library.site);
    assert_eq!(t.site.width, nm(spec.template.site_width_um));
    assert_eq!(t.site.height, nm(spec.template.cell_height_um));
    assert_eq!(t.site.row_height, nm(spec.template.row_height_um));
    assert_eq!(2 * t.rails.half_width, nm(spec.template.rail_width_um));
    assert_eq!(t.rails.names, spec.template.rails);
    assert_eq!(spec.template.pin_layer, "Metal1");
    assert_eq!(l.metal1.layer, 8);
    assert_eq!(nm(spec.template.pin_grid_x_um), t.site.width);
}

#[test]
fn committed_cdl_names_the_spec_pins() {
    let spec = Spec::load().unwrap();
    for (cell, c) in &spec.cells {
        let path = repo_root().join(format!("cells/{cell}/sensor-0v3/{}.cdl", spec.cell_name(cell)));
        // A cell of the spec that the library does not build yet has no views (the figures
        // tests hold it to its row of FIGURES.md); every cell it builds has its CDL (issue 18,
        // item 6: a missing CDL is no skip).
        if !skaff::cells::CELLS.contains(&cell.as_str()) {
            continue;
        }
        let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
        let sub = text.lines().find(|l| l.starts_with(".SUBCKT")).unwrap();
        for p in &c.pins {
            assert!(sub.split_whitespace().any(|w| w == p), "{cell}: pin {p} missing from {sub}");
        }
    }
}

// FIGURES.md's "Not built yet" table against the spec and cells/ (skaff::figures).

fn figures_text() -> String {
    std::fs::read_to_string(repo_root().join("FIGURES.md")).expect("FIGURES.md")
}

fn figures_misses(text: &str) -> Vec<String> {
    skaff::figures::unlisted(&Spec::load().unwrap(), &repo_root().join("cells"), text).unwrap()
}

/// The text with the one "Not built yet" row whose first column is `item` taken out.
fn without_row(text: &str, item: &str) -> String {
    let is_row = |l: &&str| l.starts_with('|') && l.trim_start_matches('|').split('|').next().map(str::trim) == Some(item);
    assert_eq!(text.lines().filter(is_row).count(), 1, "FIGURES.md has not exactly one row '{item}'");
    text.lines().filter(|l| !is_row(l)).map(|l| format!("{l}\n")).collect()
}

/// The text with one more row at the end of the "Not built yet" table (the file's last table).
fn with_row(text: &str, row: &str) -> String {
    format!("{}\n{row}\n", text.trim_end())
}

#[test]
fn figures_lists_every_unbuilt_cell_profile_and_corner() {
    let text = figures_text();
    let rows = skaff::figures::table(&text, skaff::figures::NOT_BUILT).unwrap();
    println!("FIGURES.md: {} rows not built yet", rows.len());
    let misses = figures_misses(&text);
    assert!(misses.is_empty(), "FIGURES.md disagrees with spec/skaff.toml and cells/:\n{}", misses.join("\n"));
}

#[test]
fn figures_without_a_cell_row_fails_naming_the_cell() {
    // Planted: a copy of cells/ without sdfr_1's views in any profile: sdfr_1 is in the spec and
    // not built, and no row names it; a row naming it passes.
    let spec = Spec::load().unwrap();
    let cells = cells_copy("no_sdfr_1");
    for profile in spec.profiles.keys() {
        let _ = std::fs::remove_dir_all(cells.join("sdfr_1").join(profile));
    }
    let text = figures_text();
    let misses = skaff::figures::unlisted(&spec, &cells, &text).unwrap();
    println!("planted, sdfr_1 not built and not listed: {misses:?}");
    assert!(misses.len() == 1 && misses[0].contains("cell sdfr_1") && misses[0].contains("not built"), "{misses:?}");
    let listed = with_row(&text, "| sdfr_1 | planted | 9 |");
    assert!(skaff::figures::unlisted(&spec, &cells, &listed).unwrap().is_empty());
}

/// A copy of cells/ (circuit, layout and every view of each cell) in build/tests/figures/<name>.
fn cells_copy(name: &str) -> std::path::PathBuf {
    let cells = repo_root().join("build/tests/figures").join(name);
    let _ = std::fs::remove_dir_all(&cells);
    let spec = Spec::load().unwrap();
    for cell in skaff::cells::CELLS {
        let (from, to) = (repo_root().join("cells").join(cell), cells.join(cell));
        std::fs::create_dir_all(&to).unwrap();
        for f in ["circuit.rs", "layout.rs"] {
            std::fs::copy(from.join(f), to.join(f)).unwrap();
        }
        // The views of every profile it is built for; a profile not built has none to copy.
        for profile in spec.profiles.keys() {
            let Ok(views) = std::fs::read_dir(from.join(profile)) else { continue };
            std::fs::create_dir_all(to.join(profile)).unwrap();
            for e in views {
                let p = e.unwrap().path();
                std::fs::copy(&p, to.join(profile).join(p.file_name().unwrap())).unwrap();
            }
        }
    }
    cells
}

#[test]
fn figures_without_a_corner_row_fails_naming_the_corner() {
    // Planted: a copy of cells/ without dfr_1's Liberty at ss_0p27V_m40C, and then at
    // ss_1p08V_125C (the 1.2 V corners belong to every profile): each is one miss naming the
    // corner, dfr_1 and sensor-0v3, until a row names them; a row naming another cell only
    // does not count.
    let spec = Spec::load().unwrap();
    let text = figures_text();
    for corner in ["ss_0p27V_m40C", "ss_1p08V_125C"] {
        let cells = cells_copy(&format!("no_{corner}"));
        assert!(skaff::figures::unlisted(&spec, &cells, &text).unwrap().is_empty(), "the whole copy of cells/ fails");
        std::fs::remove_file(cells.join(format!("dfr_1/sensor-0v3/skaff_dfr_1__{corner}.lib"))).unwrap();
        let misses = skaff::figures::unlisted(&spec, &cells, &text).unwrap();
        println!("planted, dfr_1 without its Liberty at {corner}: {misses:?}");
        assert!(misses.len() == 1 && misses[0].contains(&format!("corner {corner}")) && misses[0].contains("dfr_1") && misses[0].contains("sensor-0v3"), "{misses:?}");
        let listed = with_row(&text, &format!("| {corner} | Liberty of dfr_1 (sensor-0v3) | 8 |"));
        assert!(skaff::figures::unlisted(&spec, &cells, &listed).unwrap().is_empty(), "{corner}: the row naming dfr_1 does not count");
        let other = with_row(&text, &format!("| {corner} | Liberty of dfre_1 (sensor-0v3) | 8 |"));
        let misses = skaff::figures::unlisted(&spec, &cells, &other).unwrap();
        assert!(misses.iter().any(|m| m.contains(&format!("corner {corner}")) && m.contains("dfr_1")), "{corner}: a row naming only dfre_1 counted: {misses:?}");
    }
}

#[test]
fn figures_without_a_profile_row_fails_naming_the_profile() {
    // Planted: the deep-0v2 row removed; no cell is built for deep-0v2.
    let misses = figures_misses(&without_row(&figures_text(), "deep-0v2"));
    assert!(misses.len() == 1 && misses[0].contains("profile deep-0v2"), "{misses:?}");
}

#[test]
fn figures_listing_what_is_built_fails() {
    // Planted: rows for what exists: dfr_1, sensor-0v3, and dfr_1's Liberty at tt_0p30V_25C.
    let text = figures_text();
    for (row, want) in [
        ("| dfr_1 | planted | 5 |", "cell dfr_1: listed as not built"),
        ("| skaff_dfr_1 | planted | 5 |", "cell dfr_1: listed as not built"),
        ("| sensor-0v3 | planted | 5 |", "profile sensor-0v3: listed as not built"),
        ("| tt_0p30V_25C | Liberty of dfr_1 (sensor-0v3) | 5 |", "corner tt_0p30V_25C: its row names dfr_1"),
    ] {
        let misses = figures_misses(&with_row(&text, row));
        assert!(misses.len() == 1 && misses[0].contains(want), "{row}: {misses:?}");
    }
}

#[test]
fn figures_unreadable_table_is_an_error() {
    let text = figures_text();
    let spec = Spec::load().unwrap();
    let cells = repo_root().join("cells");
    let e = skaff::figures::unlisted(&spec, &cells, &text.replace("# Not built yet", "# Not built")).unwrap_err().to_string();
    assert!(e.contains("Not built yet"), "{e}");
    let e = skaff::figures::unlisted(&spec, &cells, &with_row(&text, "| dfr_9 | two columns |")).unwrap_err().to_string();
    assert!(e.contains("dfr_9") && e.contains("2 columns"), "{e}");
}

#[test]
fn figures_a_cell_without_its_lef_is_not_built() {
    // Planted: a copy of cells/ with dfr_1's LEF left out: dfr_1 is not built, and not listed.
    let spec = Spec::load().unwrap();
    let cells = cells_copy("cells");
    let to = cells.join("dfr_1");
    let text = figures_text();
    // Just inside: the whole copy passes.
    let misses = skaff::figures::unlisted(&spec, &cells, &text).unwrap();
    assert!(misses.is_empty(), "{misses:?}");
    std::fs::remove_file(to.join("sensor-0v3/skaff_dfr_1.lef")).unwrap();
    let misses = skaff::figures::unlisted(&spec, &cells, &text).unwrap();
    println!("planted, no LEF: {misses:?}");
    assert!(misses.iter().any(|m| m.contains("cell dfr_1: not built") && m.contains("skaff_dfr_1.lef")), "{misses:?}");
}
