//! The project's copies of the spec's numbers against ../shared/spec/skaff.toml: the spec copy
//! itself, and the template (site, rails, pin layer and grid) that carries the spec's values.
//! The block's SDC, derates, limits and corner-RC pairs, and the Liberty axes, are compared
//! in block.rs and liberty.rs.

use skaff::layout::template::{Layers, Template};
use skaff::spec::{repo_root, Spec};
use std::path::PathBuf;

/// The shared spec beside the clone (CI lays shared/ beside it); SKAFF_SHARED overrides.
fn shared_spec() -> Option<PathBuf> {
    let p = std::env::var_os("SKAFF_SHARED").map(PathBuf::from).unwrap_or_else(|| repo_root().join("../shared")).join("spec/skaff.toml");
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
        if !skaff::cells::CELLS.contains(&cell.as_str()) {
            continue;
        }
        let text = std::fs::read_to_string(&path).unwrap();
        let sub = text.lines().find(|l| l.starts_with(".SUBCKT")).unwrap();
        for p in &c.pins {
            assert!(sub.split_whitespace().any(|w| w == p), "{cell}: pin {p} missing from {sub}");
        }
    }
}
