//! Cell sign-off of skaff_dfr_1 (sensor-0v3): the kit's DRC (full rule set, --no_density),
//! the abutment array, the kit's LVS against the CDL of the sizing model, the sizing audit
//! on the devices that LVS extracts from the GDS, the XOR against every kit cell, and the LEF
//! against the GDS. Every gate has a planted case that must fail. Without the kit a test
//! prints `nokit`, and fails when CI=true.

mod common;

use geom::{Cell, Rect};
use skaff::kit::Kit;
use skaff::layout::{self, template::Template, Drawn};
use skaff::signoff::klayout as ko;
use skaff::sizing::{self, Method, Sizing};
use skaff::spec::{repo_root, Spec};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

const CELL: &str = "dfr_1";
const PROFILE: &str = "sensor-0v3";

fn kit(spec: &Spec) -> Option<Kit> {
    common::kit_or_nokit(spec)
}

fn dir(name: &str) -> PathBuf {
    repo_root().join("build/tests/cell_signoff").join(name)
}

/// The cell sized and drawn once for this test binary.
struct Fixture {
    spec: Spec,
    kit: Kit,
    sizing: Sizing,
    widths: BTreeMap<String, f64>,
    gds: PathBuf,
}

fn fixture() -> Option<&'static Fixture> {
    static F: OnceLock<Option<Fixture>> = OnceLock::new();
    F.get_or_init(|| {
        let spec = Spec::load().expect("spec");
        let kit = kit(&spec)?;
        let sizing = sizing::size(&spec, &kit, CELL, PROFILE, &dir("size")).expect("size dfr_1");
        let widths: BTreeMap<String, f64> = sizing.widths().into_iter().collect();
        let drawn = draw(&spec, &widths, None);
        let gds = layout::write_gds(&spec, &drawn, &dir("gds")).expect("write gds");
        Some(Fixture { spec, kit, sizing, widths, gds })
    })
    .as_ref()
}

fn draw(spec: &Spec, widths: &BTreeMap<String, f64>, template: Option<&Template>) -> Drawn {
    let circuit = skaff::cells::circuit(CELL).unwrap();
    match template {
        Some(t) => layout::draw_with_template(spec, CELL, &circuit, widths, t).expect("draw"),
        None => layout::draw_with_widths(spec, CELL, &circuit, widths).expect("draw"),
    }
}

/// A damaged copy of the drawn cell, written as its own GDS.
fn damaged(f: &Fixture, name: &str, damage: impl FnOnce(&mut Cell)) -> PathBuf {
    let mut d = draw(&f.spec, &f.widths, None);
    damage(&mut d.cell);
    layout::write_gds(&f.spec, &d, &dir(name)).expect("write damaged gds")
}

fn cdl() -> PathBuf {
    repo_root().join("cells/dfr_1/sensor-0v3/skaff_dfr_1.cdl")
}

fn top(f: &Fixture) -> String {
    f.spec.cell_name(CELL)
}

fn layers() -> skaff::layout::template::Layers {
    skaff::layout::template::Layers::load().unwrap()
}

#[test]
fn klayout_reads_our_gds() {
    let Some(f) = fixture() else { return };
    let script = "import klayout.db as db, sys\nly = db.Layout(); ly.read(sys.argv[1]); c = ly.cell(sys.argv[2])\nprint(c.name, c.bbox().width(), c.bbox().height(), ly.dbu)";
    let out = std::process::Command::new(f.kit.python()).args(["-c", script, &f.gds.display().to_string(), &top(f)]).output().unwrap();
    let s = String::from_utf8_lossy(&out.stdout);
    // Boundary 7680 x 7560; NWell overhangs by 240 and the rails by 220.
    assert!(s.starts_with("skaff_dfr_1 "), "KLayout could not read the cell: {s} {}", String::from_utf8_lossy(&out.stderr));
    assert!(s.trim_end().ends_with(" 0.001"), "dbu: {s}");
}

#[test]
fn drc_clean_with_the_full_rule_set() {
    let Some(f) = fixture() else { return };
    let r = ko::drc(&f.kit, &f.gds, &top(f), &dir("drc")).unwrap();
    assert_eq!(r.errors as u32, f.spec.gates.drc_errors, "DRC markers: {:#?}", r.markers);
}

#[test]
fn drc_catches_a_spacing_cut_below_its_rule() {
    let Some(f) = fixture() else { return };
    // The CLK pin pad stretched 80 nm towards the clkn strap: Metal1 space 155 nm < M1.b 180 nm.
    let gds = damaged(f, "drc_spacing", |c| {
        let m1 = layers().metal1;
        let v = c.rects.get_mut(&m1).unwrap();
        let i = v.iter().position(|r| *r == Rect::new(795, 1385, 1065, 1815)).expect("CLK pin pad");
        v[i] = Rect::new(v[i].x0 - 80, v[i].y0, v[i].x1, v[i].y1);
    });
    let r = ko::drc(&f.kit, &gds, &top(f), &dir("drc_spacing")).unwrap();
    assert!(r.errors >= 1 && r.markers.iter().any(|m| m.starts_with("M1.b")), "spacing cut not caught: {:?}", r.markers);
}

#[test]
fn abutment_array_is_clean_and_a_gap_is_caught() {
    let Some(f) = fixture() else { return };
    let arr = ko::abutment_array(&f.kit, &f.gds, &top(f), &dir("abut").join("abut.gds"), 0).unwrap();
    let r = ko::drc(&f.kit, &arr, "skaff_abut", &dir("abut_drc")).unwrap();
    assert_eq!(r.errors, 0, "abutment markers: {:#?}", r.markers);
    // Planted: a 100 nm gap, off the 0.48 um grid, beside the kit cells.
    let arr = ko::abutment_array(&f.kit, &f.gds, &top(f), &dir("abut_gap").join("abut.gds"), 100).unwrap();
    let r = ko::drc(&f.kit, &arr, "skaff_abut", &dir("abut_gap_drc")).unwrap();
    assert!(r.errors >= 1, "a 100 nm gap passed the abutment DRC");
}

#[test]
fn lvs_matches_the_sizing_model_cdl_and_the_audit_passes() {
    let Some(f) = fixture() else { return };
    let r = ko::lvs(&f.kit, &f.gds, &cdl(), &top(f), &dir("lvs")).unwrap();
    assert!(r.matched, "LVS: {}", r.report);
    let drawn: Vec<(String, f64)> = r.devices.iter().map(|(n, w, _)| (n.clone(), *w)).collect();
    assert_eq!(drawn.len(), f.sizing.devices.len(), "devices paired by LVS");
    sizing::audit(&f.sizing, &drawn).unwrap();
}

#[test]
fn lvs_catches_the_only_contact_of_a_node_removed() {
    let Some(f) = fixture() else { return };
    // The CLK gate has one poly contact: without it CLK reaches no transistor.
    let gds = damaged(f, "lvs_contact", |c| {
        let cont = layers().cont;
        let v = c.rects.get_mut(&cont).unwrap();
        let before = v.len();
        v.retain(|r| r.centre() != geom::Point::new(900, 1600));
        assert_eq!(v.len(), before - 1, "the CLK poly contact");
    });
    let r = ko::lvs(&f.kit, &gds, &cdl(), &top(f), &dir("lvs_contact")).unwrap();
    assert!(!r.matched, "LVS passed without the CLK contact");
}

#[test]
fn lvs_catches_the_middle_rail_renamed_vss() {
    let Some(f) = fixture() else { return };
    let mut t = Template::load().unwrap();
    t.rails.names[1] = "VSS".into();
    let d = draw(&f.spec, &f.widths, Some(&t));
    let gds = layout::write_gds(&f.spec, &d, &dir("lvs_rail")).unwrap();
    let r = ko::lvs(&f.kit, &gds, &cdl(), &top(f), &dir("lvs_rail")).unwrap();
    assert!(!r.matched, "LVS passed with the middle rail named VSS");
}

/// Draws with changed widths and returns what LVS extracts from the GDS, for the audit.
fn extracted_widths(f: &Fixture, name: &str, widths: &BTreeMap<String, f64>) -> Vec<(String, f64)> {
    let d = draw(&f.spec, widths, None);
    let gds = layout::write_gds(&f.spec, &d, &dir(name)).unwrap();
    let r = ko::lvs(&f.kit, &gds, &cdl(), &top(f), &dir(name)).unwrap();
    r.devices.iter().map(|(n, w, _)| (n.clone(), *w)).collect()
}

#[test]
fn audit_catches_the_reset_stack_nmos_at_minimum_width() {
    let Some(f) = fixture() else { return };
    let mut w = f.widths.clone();
    w.insert("MN_NA1".into(), f.spec.kit.w_min_um);
    let drawn = extracted_widths(f, "audit_min", &w);
    let e = sizing::audit(&f.sizing, &drawn).expect_err("reset-stack NMOS at minimum width passed the audit").to_string();
    assert!(e.contains("MN_NA1"), "{e}");
}

#[test]
fn audit_catches_sensor_sized_with_the_strong_inversion_factor() {
    let Some(f) = fixture() else { return };
    let s = &f.sizing;
    let circuit = skaff::cells::circuit(CELL).unwrap();
    let strong = sizing::widths_from(&f.spec, &circuit, PROFILE, s.vdd, Method::StrongInversion, s.alpha_n, s.alpha_p, s.wn_unit_um, s.wp_unit_um).unwrap();
    let w: BTreeMap<String, f64> = strong.widths().into_iter().collect();
    let drawn = extracted_widths(f, "audit_strong", &w);
    let e = sizing::audit(&f.sizing, &drawn).expect_err("strong-inversion stack factor passed the audit").to_string();
    assert!(e.contains("MN_NA1") && e.contains("MP_FB0"), "{e}");
}

#[test]
fn xor_finds_no_kit_cell_equal_and_a_copy_is_caught() {
    let Some(f) = fixture() else { return };
    let equal = ko::xor_equal_kit_cells(&f.kit, &f.gds, &top(f)).unwrap();
    assert!(equal.is_empty(), "equal to kit cells: {equal:?}");
    // Planted: the kit's sg13g2_dfrbp_1 under our name must be found equal to itself.
    let copy = dir("xor_copy").join("copy.gds");
    std::fs::create_dir_all(copy.parent().unwrap()).unwrap();
    let script = "import klayout.db as db, sys\nly = db.Layout(); ly.read(sys.argv[1])\nc = ly.cell('sg13g2_dfrbp_1'); c.name = sys.argv[3]\nly.write(sys.argv[2])";
    let st = std::process::Command::new(f.kit.python())
        .args(["-c", script, &f.kit.stdcell_gds().display().to_string(), &copy.display().to_string(), &top(f)])
        .status()
        .unwrap();
    assert!(st.success());
    let equal = ko::xor_equal_kit_cells(&f.kit, &copy, &top(f)).unwrap();
    assert!(!equal.is_empty(), "a renamed kit cell was not caught");
}

fn lef_check(kit: &Kit, lef: &Path, gds: &Path, top: &str) -> (bool, String) {
    let out = std::process::Command::new(kit.python())
        .arg(repo_root().join("signoff/lef_vs_gds.py"))
        .args([lef, gds])
        .arg(top)
        .output()
        .unwrap();
    let s = String::from_utf8_lossy(&out.stdout).to_string();
    assert!(s.contains("lef_vs_gds problems"), "lef_vs_gds.py did not finish: {s} {}", String::from_utf8_lossy(&out.stderr));
    (out.status.success(), s)
}

#[test]
fn lef_is_regenerated_equal_and_matches_the_gds() {
    let Some(f) = fixture() else { return };
    let out = dir("views");
    skaff::views::write_layout_views(&f.spec, &f.kit, CELL, PROFILE, &out).unwrap();
    let name = top(f);
    for ext in ["lef", "cdl"] {
        let fresh = std::fs::read_to_string(out.join(format!("{name}.{ext}"))).unwrap();
        let committed = std::fs::read_to_string(skaff::views::view_dir(CELL, PROFILE).join(format!("{name}.{ext}"))).unwrap();
        assert!(fresh == committed, "regenerated {ext} differs from the committed one: run skaff views");
    }
    let lef = out.join(format!("{name}.lef"));
    let (ok, s) = lef_check(&f.kit, &lef, &f.gds, &name);
    assert!(ok, "{s}");
    let text = std::fs::read_to_string(&lef).unwrap();
    // Planted: a pin moved off its shape (CLK's first rectangle one site to the right).
    let clk = text.split("PIN CLK").nth(1).unwrap();
    let rect = clk.lines().find(|l| l.trim_start().starts_with("RECT")).unwrap().trim().to_string();
    let v: Vec<f64> = rect.trim_start_matches("RECT").trim_end_matches(';').split_whitespace().map(|x| x.parse().unwrap()).collect();
    let shifted = format!("RECT {:.3} {:.3} {:.3} {:.3} ;", v[0] + 0.48, v[1], v[2] + 0.48, v[3]);
    let moved = text.replacen(&rect, &shifted, 1);
    assert_ne!(moved, text);
    let bad = dir("lef_bad").join("moved.lef");
    skaff::views::write_atomic(&bad, &moved).unwrap();
    assert!(!lef_check(&f.kit, &bad, &f.gds, &name).0, "a LEF pin off its shape passed");
    // Planted: the macro one grid step wider than the GDS.
    let macro_text = text.split("MACRO").nth(1).unwrap();
    let size = macro_text.lines().find(|l| l.trim_start().starts_with("SIZE")).unwrap().trim().to_string();
    let w: f64 = size.split_whitespace().nth(1).unwrap().parse().unwrap();
    let wide = text.replacen(&size, &format!("SIZE {:.2} BY 7.56 ;", w + 0.48), 1);
    assert_ne!(wide, text);
    let bad = dir("lef_bad").join("wide.lef");
    skaff::views::write_atomic(&bad, &wide).unwrap();
    assert!(!lef_check(&f.kit, &bad, &f.gds, &name).0, "a LEF one grid step off passed");
}
