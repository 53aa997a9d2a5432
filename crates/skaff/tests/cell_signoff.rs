//! Cell sign-off of skaff_dfr_1 (sensor-0v3): the kit's DRC (full rule set, --no_density),
//! the abutment array, the kit's LVS against the CDL of the sizing model, the sizing audit
//! on the devices that LVS extracts from the GDS (its plants drawn and LVS'd against a CDL of the
//! planted widths, so that LVS matches and only the audit fails), the XOR against every kit cell, the LEF
//! against the GDS (its OBS covering every layer above Metal1), and the power grid: the band
//! rule on every drawn cell (layout/grid_band.rs) and the grid array (signoff/grid.py) through
//! the kit's DRC and LVS. Every gate has a planted case that must fail. Without the kit a test
//! prints `nokit`, and fails when CI=true.

mod common;

use geom::{Cell, Rect};
use skaff::kit::Kit;
use skaff::layout::{self, grid_band, template::Template, Drawn};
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

/// Draws the cell with planted widths and runs the kit's LVS against the CDL of those same
/// widths, written by the sizing model's CDL writer: LVS must match (the plant is no netlist
/// fault) and read back every planted width. Returns what LVS extracts from the GDS, for the audit.
fn drawn_with_matching_lvs(f: &Fixture, name: &str, widths: &BTreeMap<String, f64>) -> Vec<(String, f64)> {
    let d = draw(&f.spec, widths, None);
    let gds = layout::write_gds(&f.spec, &d, &dir(name)).unwrap();
    let mut planted = f.sizing.clone();
    for dev in &mut planted.devices {
        dev.w_um = widths[&dev.name];
    }
    let circuit = skaff::cells::circuit(CELL).unwrap();
    let cdl_path = dir(name).join(format!("{}_planted.cdl", top(f)));
    skaff::views::write_atomic(&cdl_path, &skaff::views::cdl::write_cdl(&f.spec, &circuit, &planted)).unwrap();
    let r = ko::lvs(&f.kit, &gds, &cdl_path, &top(f), &dir(name)).unwrap();
    assert!(r.matched, "{name}: LVS against the CDL of the planted widths ({}) must match: {}", cdl_path.display(), r.report);
    assert_eq!(r.devices.len(), widths.len(), "{name}: devices paired by LVS");
    for (dev, w, _) in &r.devices {
        assert!((w - widths[dev]).abs() < 0.0005, "{name}: LVS reads {dev} at {w} um, planted {} um", widths[dev]);
    }
    r.devices.iter().map(|(n, w, _)| (n.clone(), *w)).collect()
}

/// The audit's error for planted widths: exactly the devices whose width differs, each as
/// `DEVICE: drawn W um, expected W um`, and no other fault.
fn assert_audit_names_the_widths(f: &Fixture, plant: &str, planted: &BTreeMap<String, f64>, drawn: &[(String, f64)]) {
    let e = sizing::audit(&f.sizing, drawn).expect_err(&format!("{plant} passed the audit")).to_string();
    println!("{plant}: {e}");
    let mut differing = 0;
    for d in &f.sizing.devices {
        let w = planted[&d.name];
        let line = format!("{}: drawn {w:.3} um, expected {:.3} um", d.name, d.w_um);
        if (w - d.w_um).abs() > 1e-9 {
            differing += 1;
            assert!(e.contains(&line), "{plant}: the audit does not report '{line}': {e}");
        } else {
            assert!(!e.contains(&format!("{}:", d.name)), "{plant}: the audit reports {} drawn at its own width: {e}", d.name);
        }
    }
    assert!(differing > 0, "{plant} plants no width");
    assert_eq!(e.matches(" um, expected ").count(), differing, "{plant}: {e}");
    assert!(!e.contains("not drawn") && !e.contains("not in the circuit"), "{plant}: {e}");
}

#[test]
fn audit_catches_the_reset_stack_nmos_at_minimum_width() {
    let Some(f) = fixture() else { return };
    let mut w = f.widths.clone();
    w.insert("MN_NA1".into(), f.spec.kit.w_min_um);
    let drawn = drawn_with_matching_lvs(f, "audit_min", &w);
    assert_audit_names_the_widths(f, "reset-stack NMOS MN_NA1 at minimum width", &w, &drawn);
}

#[test]
fn audit_catches_sensor_sized_with_the_strong_inversion_factor() {
    let Some(f) = fixture() else { return };
    let s = &f.sizing;
    let circuit = skaff::cells::circuit(CELL).unwrap();
    let strong = sizing::widths_from(&f.spec, &circuit, PROFILE, s.vdd, Method::StrongInversion, s.alpha_n, s.alpha_p, s.wn_unit_um, s.wp_unit_um).unwrap();
    let w: BTreeMap<String, f64> = strong.widths().into_iter().collect();
    let drawn = drawn_with_matching_lvs(f, "audit_strong", &w);
    assert_audit_names_the_widths(f, "sensor-0v3 sized with the strong-inversion factor", &w, &drawn);
    // The plant moves every stacked device (the eight of the reset NANDs and the master
    // feedback) and only those: single devices carry factor 1 either way.
    let differing: Vec<&str> = s.devices.iter().filter(|d| (w[&d.name] - d.w_um).abs() > 1e-9).map(|d| d.name.as_str()).collect();
    let stacked: Vec<&str> = s.devices.iter().filter(|d| d.stack_n > 1).map(|d| d.name.as_str()).collect();
    assert_eq!((differing.len(), &differing), (8, &stacked));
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

/// The band of the power grid on one layer (landing half-height plus the kit's spacing), nm.
fn band_half(f: &Fixture, layer: &str) -> i64 {
    let b = grid_band::bands(&Template::load().unwrap(), &f.kit.drc_rules().unwrap()).unwrap();
    b.iter().find(|b| b.layer == layer).unwrap_or_else(|| panic!("no band for {layer}")).half
}

#[test]
fn grid_bands_are_the_landings_plus_the_kit_spacing() {
    let Some(f) = fixture() else { return };
    // Landings 290/200/290/620 nm (the routed block's via stack) with M2.b..M4.b 210 nm and, on
    // the wide Metal5 landing, M5.e 240 nm (the kit's sg13g2_tech_default.json).
    let got: Vec<(&str, i64)> = ["Metal2", "Metal3", "Metal4", "Metal5"].into_iter().map(|l| (l, band_half(f, l))).collect();
    assert_eq!(got, [("Metal2", 355), ("Metal3", 310), ("Metal4", 355), ("Metal5", 550)]);
}

#[test]
fn grid_band_holds_on_every_drawn_cell() {
    let Some(f) = fixture() else { return };
    let (t, l, rules) = (Template::load().unwrap(), layers(), f.kit.drc_rules().unwrap());
    let mut bad = Vec::new();
    for cell in skaff::cells::CELLS {
        let d = layout::draw_cell(&f.spec, &f.kit, cell, PROFILE, &dir("band").join(cell)).expect("draw");
        for v in grid_band::check(&t, &l, &rules, &d.cell).unwrap() {
            bad.push(format!("{}: {v}", d.cell.name));
        }
    }
    assert!(bad.is_empty(), "shapes where the power grid's via stacks land (they short to the rail):\n{}", bad.join("\n"));
}

#[test]
fn grid_band_catches_metal2_5nm_inside_and_passes_it_5nm_outside() {
    let Some(f) = fixture() else { return };
    let (t, l, rules) = (Template::load().unwrap(), layers(), f.kit.drc_rules().unwrap());
    // The lower edge of the VDD rail's Metal2 band; a 200 nm Metal2 line ends 5 nm in or out.
    let edge = t.site.row_height - band_half(f, "Metal2");
    for (top_y, inside) in [(edge + 5, true), (edge - 5, false)] {
        let shape = Rect::new(1000, top_y - 400, 1200, top_y);
        let mut d = draw(&f.spec, &f.widths, None);
        d.cell.rect(l.metal2, shape);
        let v = grid_band::check(&t, &l, &rules, &d.cell).unwrap();
        let named = v.iter().any(|v| v.layer == "Metal2" && v.shape == shape && v.rail.as_ref().is_some_and(|r| r.0 == "VDD"));
        assert_eq!(named, inside, "Metal2 ending at y {top_y} (VDD band from {edge}): {v:#?}");
    }
}

#[test]
fn lef_obs_covers_every_layer_above_metal1() {
    let Some(f) = fixture() else { return };
    let (t, l) = (Template::load().unwrap(), layers());
    let circuit = skaff::cells::circuit(CELL).unwrap();
    let mut d = draw(&f.spec, &f.widths, None);
    let before = skaff::views::lef::write_lef(&t, &l, &d, &circuit.inputs, &circuit.outputs);
    // A shape on each routing layer above Metal1, whatever the cell draws there itself.
    for (_, layer) in l.metals_above_metal1() {
        d.cell.rect(layer, Rect::new(2000, 2000, 4000, 3000));
    }
    let gds = layout::write_gds(&f.spec, &d, &dir("lef_obs")).unwrap();
    let lef = skaff::views::lef::write_lef(&t, &l, &d, &circuit.inputs, &circuit.outputs);
    for name in ["Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"] {
        assert!(lef.contains(&format!("LAYER {name} ;")), "no OBS on {name}");
    }
    let path = dir("lef_obs").join("obs.lef");
    skaff::views::write_atomic(&path, &lef).unwrap();
    let (ok, s) = lef_check(&f.kit, &path, &gds, &top(f));
    assert!(ok, "{s}");
    // Planted: the LEF of the cell without those shapes, against the GDS with them.
    let path = dir("lef_obs").join("bare.lef");
    skaff::views::write_atomic(&path, &before).unwrap();
    let (ok, s) = lef_check(&f.kit, &path, &gds, &top(f));
    assert!(!ok && s.contains("GDS Metal4") && s.contains("not covered by the LEF OBS"), "Metal4 without OBS passed: {s}");
}

#[test]
fn grid_array_passes_the_kit_drc_and_lvs() {
    let Some(f) = fixture() else { return };
    let g = ko::grid_array(&f.kit, &Template::load().unwrap(), &f.gds, &top(f), &cdl(), &dir("grid")).unwrap();
    let lvs = ko::lvs(&f.kit, &g.gds, &g.cdl, &g.top, &dir("grid_lvs")).unwrap();
    let drc = ko::drc(&f.kit, &g.gds, &g.top, &dir("grid_drc")).unwrap();
    assert!(lvs.matched, "grid LVS: the power grid's via stacks join cell nets to a rail ('lvs joined'):\n{}", lvs.report);
    assert_eq!(drc.errors, 0, "grid DRC markers: {:#?}", drc.markers);
}

#[test]
fn grid_lvs_catches_metal2_from_q_into_the_vdd_band() {
    let Some(f) = fixture() else { return };
    let (t, l) = (Template::load().unwrap(), layers());
    // Planted: a Via1 on Q's pin and a 200 nm Metal2 line from it to the VDD rail's centre line,
    // where every copy's stack lands Metal2 somewhere along the cell.
    let gds = damaged(f, "grid_plant", |c| {
        let q = c.texts[&l.metal1_text].iter().find(|x| x.text == "Q").expect("Q label").at;
        let mid = t.site.row_height;
        let line = Rect::new(q.x - 100, q.y.min(mid), q.x + 100, q.y.max(mid));
        let via = Rect::centred(q.x, q.y, 190, 190);
        let others: Vec<Rect> = [l.metal2, l.via1, l.via2].into_iter().flat_map(|x| c.layer_rects(x)).filter(|r| r.touches(&line)).collect();
        assert!(others.is_empty(), "the planted line would touch the cell's own Metal2 or vias at {others:?}: move it");
        c.rect(l.via1, via);
        c.rect(l.metal2, line);
    });
    let g = ko::grid_array(&f.kit, &t, &gds, &top(f), &cdl(), &dir("grid_plant")).unwrap();
    let r = ko::lvs(&f.kit, &g.gds, &g.cdl, &g.top, &dir("grid_plant_lvs")).unwrap();
    assert!(
        !r.matched && r.report.contains(&format!("lvs joined VDD: {} net Q ", top(f))),
        "Q's Metal2 in the VDD band, under the grid's stacks, was not seen as Q joined to VDD: {}",
        r.report
    );
}

#[test]
fn grid_array_names_a_missing_cell_and_a_stack_unlike_the_template() {
    let Some(f) = fixture() else { return };
    let t = Template::load().unwrap();
    let out = dir("grid_bad");
    let e = ko::grid_array(&f.kit, &t, &f.gds, "nokit_cell", &cdl(), &out).err().expect("a missing cell passed").to_string();
    assert!(e.contains("no cell nokit_cell"), "{e}");
    assert!(!out.join("skaff_grid.gds").exists(), "a grid was written for a missing cell");
    // Planted: the template's Metal5 landing 20 nm lower than the stack that grid.py builds.
    let mut low = t.clone();
    *low.grid_band.landing_height.get_mut("Metal5").unwrap() -= 20;
    let e = ko::grid_array(&f.kit, &low, &f.gds, &top(f), &cdl(), &out).err().expect("template and stack disagree, and passed").to_string();
    assert!(e.contains("Metal5") && e.contains("[grid_band]"), "{e}");
    assert!(!out.join("skaff_grid.gds").exists(), "a grid was left behind for a stack unlike the template");
}
