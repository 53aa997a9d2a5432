//! Cell sign-off of every cell of the library in every profile it is built for (its views in
//! cells/<cell>/<profile>/: sensor-0v3, nominal), each through every gate: the kit's DRC (full rule set, --no_density),
//! the abutment array, the kit's LVS against the CDL of the sizing model, the sizing audit
//! on the devices that LVS extracts from the GDS (its plants drawn and LVS'd against a CDL of the
//! planted widths, so that LVS matches and only the audit fails), the XOR against every kit cell, the LEF
//! against the GDS (its OBS covering every layer above Metal1), and the power grid: the band
//! rule on every drawn cell (layout/grid_band.rs) and the grid array (signoff/grid.py) through
//! the kit's DRC and LVS, and a pin access point on the site grid. Every gate has a planted case
//! that must fail, on dfr_1 (and an input pin cut from its devices on every cell). The kit's DRC
//! runs once for the binary, over one library layout of every cell alone, every abutment and
//! grid array and the DRC plants (library()). Without the kit a test prints `nokit`, and fails
//! when CI=true.

mod common;

use geom::{Cell, Rect};
use skaff::kit::Kit;
use skaff::layout::{self, grid_band, pin_access, template::Template, Drawn};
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

/// dfr_1's port order from the spec and its function statement (skaff::cells::port_order).
fn ports(f: &Fixture) -> Vec<String> {
    skaff::cells::port_order(&f.spec, CELL).unwrap()
}

fn layers() -> skaff::layout::template::Layers {
    skaff::layout::template::Layers::load().unwrap()
}

/// One cell of the library in one profile, sized and drawn once, for the gates every cell must
/// pass (the planted cases run on dfr_1 in sensor-0v3, the fixture above).
struct CellUnderTest {
    cell: &'static str,
    profile: String,
    /// The cell and profile, as `skaff_dfr_1.nominal`: its folders and library placements.
    label: String,
    top: String,
    sizing: Sizing,
    gds: PathBuf,
    cdl: PathBuf,
}

/// Every cell with every profile it is built for: its committed CDL in cells/<cell>/<profile>/
/// (FIGURES.md lists each profile that is not built, tests/spec.rs).
fn built(spec: &Spec) -> Vec<(&'static str, String)> {
    let mut v = Vec::new();
    for &cell in skaff::cells::CELLS {
        for profile in spec.profiles.keys() {
            if skaff::views::view_dir(cell, profile).join(format!("{}.cdl", spec.cell_name(cell))).is_file() {
                v.push((cell, profile.clone()));
            }
        }
    }
    v
}

fn every_cell() -> Option<&'static [CellUnderTest]> {
    static C: OnceLock<Option<Vec<CellUnderTest>>> = OnceLock::new();
    C.get_or_init(|| {
        let f = fixture()?;
        let cells = built(&f.spec)
            .into_iter()
            .map(|(cell, profile)| {
                let top = f.spec.cell_name(cell);
                let label = format!("{top}.{profile}");
                let d = dir("every").join(&label);
                let sizing = sizing::size(&f.spec, &f.kit, cell, &profile, &d.join("size")).expect("size");
                let drawn = layout::draw_cell(&f.spec, &f.kit, cell, &profile, &d.join("draw")).expect("draw");
                let gds = layout::write_gds(&f.spec, &drawn, &d.join("gds")).expect("write gds");
                let cdl = skaff::views::view_dir(cell, &profile).join(format!("{top}.cdl"));
                CellUnderTest { cell, profile, label, top, sizing, gds, cdl }
            })
            .collect();
        Some(cells)
    })
    .as_deref()
}

/// Runs `gate` on every cell and fails naming each cell whose gate failed.
fn on_every_cell(gate: impl Fn(&Fixture, &CellUnderTest) -> Result<(), String>) {
    let (Some(f), Some(cells)) = (fixture(), every_cell()) else { return };
    let failed: Vec<String> = cells.iter().filter_map(|c| gate(f, c).err().map(|e| format!("{}: {e}", c.label))).collect();
    assert!(failed.is_empty(), "{}", failed.join("\n"));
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

/// One kit DRC run for this test binary over one library layout (signoff/library.py), each
/// placement 200 um from the next (ko::LIBRARY_SPACE_NM: beyond the reach of every rule, so that
/// each is checked as if alone): every cell alone, its abutment array and its grid array, and the
/// planted layouts of the DRC gates, each in a placement of its own. A marker belongs to the
/// placement that holds it; one in no placement fails every gate (LibraryDrc::judge).
struct Library {
    drc: ko::LibraryDrc,
    /// The grid array of each cell of every_cell(), in its order (for the grid LVS).
    grids: Vec<ko::GridArray>,
    /// The kit's M1.b (nm) and where the planted 5 nm gap opens in its array's own coordinates.
    m1_b: i64,
    gap_x: i64,
}

fn alone(c: &CellUnderTest) -> String {
    format!("{}/alone", c.label)
}
fn abutment(c: &CellUnderTest) -> String {
    format!("{}/abutment", c.label)
}
fn grid(c: &CellUnderTest) -> String {
    format!("{}/grid", c.label)
}
const PLANT_UNDER: &str = "skaff_dfr_1.sensor-0v3/alone/planted-M1.b-5nm-under";
const PLANT_AT: &str = "skaff_dfr_1.sensor-0v3/alone/planted-M1.b-at";
const PLANT_GAP: &str = "skaff_dfr_1.sensor-0v3/abutment/planted-5nm-gap";

fn library() -> Option<&'static Library> {
    static L: OnceLock<Option<Library>> = OnceLock::new();
    L.get_or_init(|| {
        let (f, cells) = (fixture()?, every_cell()?);
        let t = Template::load().unwrap();
        let place = |name: String, gds: &Path, cell: &str| ko::Placement { name, gds: gds.to_path_buf(), cell: cell.to_string() };
        let mut placements = Vec::new();
        let mut grids = Vec::new();
        for c in cells {
            let arr = ko::abutment_array(&f.kit, &c.gds, &c.top, &dir("abut").join(&c.label).join("abut.gds"), 0).unwrap();
            let ports = skaff::cells::port_order(&f.spec, c.cell).unwrap();
            let g = ko::grid_array(&f.kit, &t, &c.gds, &c.top, &c.cdl, &ports, &dir("grid").join(&c.label)).unwrap();
            placements.push(place(alone(c), &c.gds, &c.top));
            placements.push(place(abutment(c), &arr.gds, "skaff_abut"));
            placements.push(place(grid(c), &g.gds, &g.top));
            grids.push(g);
        }
        // The plants, each a placement of its own beside the clean ones: the CLK pad 5 nm under
        // M1.b and exactly at it, and dfr_1's abutment array with a 5 nm gap.
        let m1_b = f.kit.drc_rules().unwrap().nm("M1_b").unwrap();
        assert_eq!(m1_b, 180, "the kit's M1.b");
        placements.push(place(PLANT_UNDER.into(), &clk_pad_at_space(f, "drc_space_under", m1_b - 5), &top(f)));
        placements.push(place(PLANT_AT.into(), &clk_pad_at_space(f, "drc_space_at", m1_b), &top(f)));
        let gap = ko::abutment_array(&f.kit, &f.gds, &top(f), &dir("abut_gap").join("abut.gds"), GRID_STEP).unwrap();
        placements.push(place(PLANT_GAP.into(), &gap.gds, "skaff_abut"));
        let drc = ko::drc_library(&f.kit, &placements, &dir("library")).unwrap();
        for p in &drc.placed {
            println!("library placement {} at {:?}: {} DRC markers", p.name, p.bbox, p.markers.len());
        }
        Some(Library { drc, grids, m1_b, gap_x: gap.gap_x })
    })
    .as_ref()
}

/// The library's names of the given role for every cell.
fn names(role: fn(&CellUnderTest) -> String) -> Vec<String> {
    every_cell().unwrap().iter().map(role).collect()
}

#[test]
fn drc_clean_with_the_full_rule_set() {
    let (Some(f), Some(lib)) = (fixture(), library()) else { return };
    assert_eq!(f.spec.gates.drc_errors, 0, "the library judgement holds each placement to zero markers");
    let alone = names(alone);
    lib.drc.judge(&alone.iter().map(String::as_str).collect::<Vec<_>>()).unwrap_or_else(|e| panic!("cells alone, kit DRC:\n{e}"));
}

/// The CLK pin pad stretched to the left until it is `space` nm from the Metal1 strap beside it
/// (the nearest Metal1 on the left that faces it), drawn as its own GDS for the kit's DRC.
fn clk_pad_at_space(f: &Fixture, name: &str, space: i64) -> PathBuf {
    damaged(f, name, |c| {
        let m1 = layers().metal1;
        let v = c.rects.get_mut(&m1).unwrap();
        let i = v.iter().position(|r| *r == Rect::new(795, 1385, 1065, 1815)).expect("CLK pin pad");
        let pad = v[i];
        let facing = v.iter().filter(|r| r.x1 <= pad.x0 && r.y0 < pad.y1 && r.y1 > pad.y0).map(|r| r.x1).max().expect("Metal1 left of the CLK pad");
        v[i].x0 = facing + space;
        assert!(v[i].x0 < pad.x0, "the pad is {} nm from its neighbour: not stretched", pad.x0 - facing);
    })
}

#[test]
fn drc_catches_a_spacing_cut_below_its_rule() {
    let Some(lib) = library() else { return };
    // Planted: Metal1 space 5 nm under M1.b: only M1.b markers, at least one.
    let under = &lib.drc.placement(PLANT_UNDER).markers;
    println!("planted, Metal1 space {} nm: {under:?}", lib.m1_b - 5);
    assert!(!under.is_empty() && under.iter().all(|m| m.rule == "M1.b"), "a Metal1 space of {} nm: {under:?}", lib.m1_b - 5);
    // Just inside: exactly the rule passes with no marker.
    lib.drc.judge(&[PLANT_AT]).unwrap_or_else(|e| panic!("a Metal1 space of exactly {} nm:\n{e}", lib.m1_b));
}

#[test]
fn library_drc_names_only_the_placement_with_a_fault() {
    let Some(lib) = library() else { return };
    // Planted: the library with dfr_1 alone swapped for its copy with Metal1 5 nm under M1.b;
    // every other placement clean. The judgement must fail naming that placement only.
    let mut set: Vec<String> = [names(alone), names(abutment), names(grid)].concat();
    let i = set.iter().position(|n| n == "skaff_dfr_1.sensor-0v3/alone").expect("dfr_1 alone in the library");
    set[i] = PLANT_UNDER.into();
    let set: Vec<&str> = set.iter().map(String::as_str).collect();
    let e = lib.drc.judge(&set).expect_err("a library with a fault in one placement passed");
    let failing: Vec<&str> = set.iter().copied().filter(|n| !lib.drc.placement(n).markers.is_empty()).collect();
    println!("planted fault in one placement: failing {failing:?}");
    assert_eq!(failing, [PLANT_UNDER], "{e}");
    assert!(e.starts_with(&format!("{PLANT_UNDER}: ")) && lib.drc.outside.is_empty(), "{e}");
}

/// The kit's manufacturing grid, nm: the smallest step a shape or a placement can be off by.
const GRID_STEP: i64 = 5;

#[test]
fn abutment_array_is_clean_and_a_gap_is_caught() {
    let Some(lib) = library() else { return };
    let arrays = names(abutment);
    lib.drc.judge(&arrays.iter().map(String::as_str).collect::<Vec<_>>()).unwrap_or_else(|e| panic!("abutment arrays, kit DRC:\n{e}"));
    // Planted: one grid step between our first copy and the kit cell on its left. Their middle
    // rails then stand 5 nm apart: an M1.b marker spanning the gap, its two edges the two sides.
    let p = lib.drc.placement(PLANT_GAP);
    let x = lib.gap_x + p.offset.0;
    let at_gap: Vec<&ko::Marker> = p.markers.iter().filter(|m| m.rule == "M1.b" && m.bbox[0] == x && m.bbox[2] == x + GRID_STEP).collect();
    println!("planted, {GRID_STEP} nm gap at x {} nm: {} markers, M1.b at the gap: {at_gap:?}", lib.gap_x, p.markers.len());
    assert!(!at_gap.is_empty(), "a {GRID_STEP} nm gap at x {} nm gave no M1.b marker across it: {:?}", lib.gap_x, p.markers);
}

#[test]
fn lvs_matches_the_sizing_model_cdl_and_the_audit_passes() {
    on_every_cell(|f, c| {
        let r = ko::lvs(&f.kit, &c.gds, &c.cdl, &c.top, &dir("lvs").join(&c.label)).unwrap();
        if !r.matched {
            return Err(format!("LVS: {}", r.report));
        }
        let drawn: Vec<(String, f64)> = r.devices.iter().map(|(n, w, _)| (n.clone(), *w)).collect();
        if drawn.len() != c.sizing.devices.len() {
            return Err(format!("LVS paired {} devices of {}", drawn.len(), c.sizing.devices.len()));
        }
        sizing::audit(&c.sizing, &drawn).map_err(|e| e.to_string())
    });
}

/// A copy of a CDL with the first device line's parameter `key` (w or l) scaled by `f`, and
/// the value it had (nm).
fn cdl_with_param(cdl: &str, key: &str, f: impl Fn(f64) -> f64) -> (String, f64) {
    let line = cdl.lines().find(|l| l.starts_with('M')).expect("a device line").to_string();
    let word = line.split_whitespace().find(|w| w.starts_with(&format!("{key}="))).unwrap_or_else(|| panic!("no {key}= in {line}")).to_string();
    let nm: f64 = word[key.len() + 1..].strip_suffix('n').and_then(|v| v.parse().ok()).unwrap_or_else(|| panic!("{word} is not in nm"));
    (cdl.replacen(&line, &line.replacen(&word, &format!("{key}={:.6}n", f(nm)), 1), 1), nm)
}

/// LVS alone fails a copy of each cell's CDL with one device's W, and one with one device's L,
/// one 5 nm grid step off. The kit's LVS deck sets no parameter tolerance for its MOS classes,
/// so KLayout's own compare applies; the tolerance found: a W 1e-9 of itself off still matches
/// (the numbers' own noise; on the first cell), a 5 nm step does not (brief; issue 18 item 1).
#[test]
fn lvs_fails_one_device_w_or_l_one_grid_step_off() {
    on_every_cell(|f, c| {
        let cdl = std::fs::read_to_string(&c.cdl).map_err(|e| e.to_string())?;
        let run = |name: &str, text: &str| -> Result<bool, String> {
            let d = dir("lvs_param").join(&c.label).join(name);
            let path = d.join(format!("{}.cdl", c.top));
            skaff::views::write_atomic(&path, text).map_err(|e| e.to_string())?;
            Ok(ko::lvs(&f.kit, &c.gds, &path, &c.top, &d).map_err(|e| e.to_string())?.matched)
        };
        if c.label == every_cell().unwrap()[0].label {
            let (inside, w) = cdl_with_param(&cdl, "w", |x| x * (1.0 + 1e-9));
            if !run("w_inside", &inside)? {
                return Err(format!("a W of {w} nm x (1 + 1e-9) fails LVS: the tolerance is tighter than the numbers' noise"));
            }
        }
        for (name, key, step) in [("w_up", "w", 5.0), ("l_up", "l", 5.0)] {
            let (text, was) = cdl_with_param(&cdl, key, |x| x + step);
            if run(name, &text)? {
                return Err(format!("LVS matched a CDL whose first device's {key} is {was} {step:+} nm"));
            }
        }
        Ok(())
    });
}

#[test]
fn lvs_catches_every_input_pin_cut_from_its_devices() {
    // Planted, on every cell and each input in turn: the contacts and vias under the pin's
    // Metal1 removed, so that the pin reaches no device.
    on_every_cell(|f, c| {
        let circuit = skaff::cells::circuit(c.cell).unwrap();
        let mut passed = Vec::new();
        for pin in &circuit.inputs {
            let mut d = layout::draw_cell(&f.spec, &f.kit, c.cell, &c.profile, &dir("every").join(&c.label).join("draw")).unwrap();
            // The pin's Metal1 island: every Metal1 shape joined to its pin shapes.
            let m1 = d.cell.layer_rects(layers().metal1);
            let mut island = d.pins[pin].clone();
            while let Some(r) = m1.iter().find(|r| !island.contains(r) && island.iter().any(|s| s.touches(r))) {
                island.push(*r);
            }
            let mut removed = 0;
            for layer in [layers().cont, layers().via1] {
                let v = d.cell.rects.get_mut(&layer).unwrap();
                let before = v.len();
                v.retain(|r| !island.iter().any(|s| s.overlaps(r)));
                removed += before - v.len();
            }
            assert!(removed > 0, "{}: no contact or via under pin {pin}", c.label);
            let gds = layout::write_gds(&f.spec, &d, &dir("lvs_cut").join(&c.label).join(pin)).unwrap();
            let r = ko::lvs(&f.kit, &gds, &c.cdl, &c.top, &dir("lvs_cut").join(&c.label).join(pin)).unwrap();
            println!("{} with {pin} cut: {}", c.label, if r.matched { "match" } else { "mismatch" });
            if r.matched {
                passed.push(pin.clone());
            }
        }
        if passed.is_empty() { Ok(()) } else { Err(format!("LVS matched with these pins cut from their devices: {passed:?}")) }
    });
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
    skaff::views::write_atomic(&cdl_path, &skaff::views::cdl::write_cdl(&f.spec, &circuit, &planted, &skaff::layout::template::Template::load().unwrap())).unwrap();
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

/// Writes the kit's sg13g2_dfrbp_1 under our name into `gds`: mirrored about y and moved by
/// (1.23, 0.48) um, and with one Activ shape moved `nudge_nm` to the right when not zero.
fn kit_copy(f: &Fixture, gds: &Path, nudge_nm: i64) {
    std::fs::create_dir_all(gds.parent().unwrap()).unwrap();
    let script = "import klayout.db as db, sys
kit = db.Layout(); kit.read(sys.argv[1])
ly = db.Layout(); ly.dbu = kit.dbu
c = ly.create_cell(sys.argv[3]); c.copy_tree(kit.cell('sg13g2_dfrbp_1')); c.flatten(True)
c.transform(db.Trans(db.Trans.M90, 1230, 480))
nudge = int(sys.argv[4])
if nudge:
    shapes = c.shapes(ly.find_layer(1, 0))
    shapes.transform(next(iter(shapes.each())), db.Trans(nudge, 0))
ly.write(sys.argv[2])";
    let st = std::process::Command::new(f.kit.python())
        .args(["-c", script, &f.kit.stdcell_gds().display().to_string(), &gds.display().to_string(), &top(f), &nudge_nm.to_string()])
        .status()
        .unwrap();
    assert!(st.success(), "writing the planted kit copy {}", gds.display());
}

#[test]
fn xor_finds_no_kit_cell_equal_and_a_copy_is_caught() {
    on_every_cell(|f, c| {
        let equal = ko::xor_equal_kit_cells(&f.kit, &c.gds, &c.top).unwrap();
        if equal.is_empty() { Ok(()) } else { Err(format!("equal to kit cells: {equal:?}")) }
    });
    let Some(f) = fixture() else { return };
    // Planted: the kit's sg13g2_dfrbp_1 under our name, moved by (1.23, 0.48) um and mirrored,
    // must be found equal to sg13g2_dfrbp_1 (ours mirrored back).
    let copy = dir("xor_copy").join("copy.gds");
    kit_copy(f, &copy, 0);
    let equal = ko::xor_equal_kit_cells(&f.kit, &copy, &top(f)).unwrap();
    println!("planted, moved and mirrored copy: {equal:?}");
    assert!(equal.iter().any(|(cell, o)| cell == "sg13g2_dfrbp_1" && o == "M90"), "a moved, mirrored kit cell was not caught: {equal:?}");
    // Just inside: the same copy with one Activ shape 5 nm off is equal to no kit cell.
    let near = dir("xor_near").join("near.gds");
    kit_copy(f, &near, 5);
    let equal = ko::xor_equal_kit_cells(&f.kit, &near, &top(f)).unwrap();
    assert!(equal.is_empty(), "a copy with one Activ shape 5 nm off was found equal: {equal:?}");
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

/// The ng of each M line of a CDL (the kit's count of fingers), by device.
fn cdl_fingers(cdl: &str) -> BTreeMap<String, usize> {
    cdl.lines()
        .filter(|l| l.starts_with('M'))
        .map(|l| {
            let ng = l.split_whitespace().find_map(|w| w.strip_prefix("ng=")).unwrap_or_else(|| panic!("CDL line without ng: {l}"));
            (l.split_whitespace().next().unwrap().to_string(), ng.parse().unwrap_or_else(|_| panic!("CDL ng '{ng}': {l}")))
        })
        .collect()
}

/// Each device's ng in the committed CDL is the number of fingers its layout draws (a nominal
/// PMOS of 1.37 um is folded in two); a CDL with one ng changed is caught.
#[test]
fn cdl_fingers_are_the_drawn_fingers() {
    on_every_cell(|f, c| {
        let widths: BTreeMap<String, f64> = c.sizing.widths().into_iter().collect();
        let circuit = skaff::cells::circuit(c.cell).unwrap();
        let drawn = layout::draw_with_widths(&f.spec, c.cell, &circuit, &widths).map_err(|e| e.to_string())?;
        let cdl = cdl_fingers(&std::fs::read_to_string(&c.cdl).unwrap());
        let want: BTreeMap<String, usize> = drawn.fingers.clone();
        if cdl != want {
            return Err(format!("CDL ng {cdl:?}, drawn fingers {want:?}"));
        }
        // Planted: the first device's ng one more.
        let mut planted = cdl.clone();
        *planted.values_mut().next().unwrap() += 1;
        if planted == want {
            return Err("a CDL with one ng changed passed".into());
        }
        println!("{}: fingers {:?}", c.label, want.iter().filter(|&(_, &n)| n > 1).collect::<Vec<_>>());
        Ok(())
    });
}

#[test]
fn lef_is_regenerated_equal_and_matches_the_gds() {
    on_every_cell(|f, c| {
        let out = dir("views").join(&c.label);
        skaff::views::write_layout_views(&f.spec, &f.kit, c.cell, &c.profile, &out).unwrap();
        for ext in ["lef", "cdl"] {
            let fresh = std::fs::read_to_string(out.join(format!("{}.{ext}", c.top))).unwrap();
            let committed = std::fs::read_to_string(skaff::views::view_dir(c.cell, &c.profile).join(format!("{}.{ext}", c.top))).unwrap();
            if fresh != committed {
                return Err(format!("regenerated {ext} differs from the committed one: run skaff views"));
            }
        }
        let (ok, s) = lef_check(&f.kit, &out.join(format!("{}.lef", c.top)), &c.gds, &c.top);
        if ok { Ok(()) } else { Err(s) }
    });
    // The planted cases, on dfr_1.
    let Some(f) = fixture() else { return };
    let name = top(f);
    // The views the gate above wrote for dfr_1 in sensor-0v3 (its label's folder).
    let lef = dir("views").join(format!("{name}.{PROFILE}")).join(format!("{name}.lef"));
    let text = std::fs::read_to_string(&lef).unwrap();
    let planted = |file: &str, lef_text: &str| -> (bool, String) {
        assert_ne!(lef_text, text, "{file}: nothing planted");
        let bad = dir("lef_bad").join(file);
        skaff::views::write_atomic(&bad, lef_text).unwrap();
        lef_check(&f.kit, &bad, &f.gds, &name)
    };
    // A LEF the check cannot read: its exit status and everything it printed.
    let planted_err = |file: &str, lef_text: &str| -> (bool, String) {
        assert_ne!(lef_text, text, "{file}: nothing planted");
        let bad = dir("lef_bad").join(file);
        skaff::views::write_atomic(&bad, lef_text).unwrap();
        let out = std::process::Command::new(f.kit.python()).arg(repo_root().join("signoff/lef_vs_gds.py")).args([&bad, &f.gds]).arg(&name).output().unwrap();
        (out.status.success(), format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr)))
    };
    // Planted: the whole CLK pin moved 5 nm to the right, off its Metal1.
    let (ok, s) = planted("moved.lef", &with_pin_rects(&text, "CLK", |r| [r[0] + GRID_STEP, r[1], r[2] + GRID_STEP, r[3]]));
    println!("planted, CLK moved {GRID_STEP} nm:\n{s}");
    assert!(!ok && s.contains("mismatch pin CLK: ") && s.contains("in the LEF only"), "CLK moved {GRID_STEP} nm: {s}");
    // Planted: Q's pin 5 nm short of its Metal1 at the top (the LEF lies on the metal, but misses some).
    let top_y = pin_rects(&text, "Q").iter().map(|r| r[3]).max().unwrap();
    let (ok, s) = planted("short.lef", &with_pin_rects(&text, "Q", |r| if r[3] == top_y { [r[0], r[1], r[2], r[3] - GRID_STEP] } else { r }));
    assert!(!ok && s.contains("mismatch pin Q: ") && s.contains("only, not in the LEF"), "Q {GRID_STEP} nm short: {s}");
    // Planted: the macro one site wider than the GDS.
    let macro_text = text.split("MACRO").nth(1).unwrap();
    let size = macro_text.lines().find(|l| l.trim_start().starts_with("SIZE")).unwrap().trim().to_string();
    let w: f64 = size.split_whitespace().nth(1).unwrap().parse().unwrap();
    let wide = text.replacen(&size, &format!("SIZE {:.2} BY 7.56 ;", w + 0.48), 1);
    let (ok, s) = planted("wide.lef", &wide);
    assert!(!ok && s.contains("mismatch SIZE "), "a LEF one site wider than the GDS: {s}");
    // A RECT of a pin garbled (one number lost), and the SIZE removed: errors, never a shape or
    // a size left out (issue 18 item 4).
    let rect = text.lines().find(|l| l.trim_start().starts_with("RECT ")).unwrap().to_string();
    let garbled = rect.rsplit_once(' ').map(|(a, _)| a.rsplit_once(' ').unwrap().0.to_string() + " ;").unwrap();
    let (ok, s) = planted_err("garbled.lef", &text.replacen(&rect, &garbled, 1));
    assert!(!ok && s.contains("a RECT line that cannot be read"), "a garbled RECT: {s}");
    let (ok, s) = planted_err("nosize.lef", &text.replacen(&format!("{size}\n"), "", 1));
    assert!(!ok && s.contains("has no SIZE"), "no SIZE: {s}");
}

/// The RECTs of one PIN of a LEF, nm.
fn pin_rects(lef: &str, pin: &str) -> Vec<[i64; 4]> {
    let body = lef.split(&format!("  PIN {pin}\n")).nth(1).and_then(|b| b.split(&format!("  END {pin}\n")).next()).unwrap_or_else(|| panic!("no PIN {pin}"));
    body.lines().filter_map(rect_nm).collect()
}

fn rect_nm(line: &str) -> Option<[i64; 4]> {
    let v: Vec<i64> = line.trim().strip_prefix("RECT")?.trim_end_matches(';').split_whitespace().map(|x| geom::nm(x.parse().unwrap())).collect();
    Some([v[0], v[1], v[2], v[3]])
}

/// The LEF with every RECT of one PIN changed by `change` (nm).
fn with_pin_rects(lef: &str, pin: &str, change: impl Fn([i64; 4]) -> [i64; 4]) -> String {
    let (start, end) = (format!("  PIN {pin}\n"), format!("  END {pin}\n"));
    let a = lef.find(&start).unwrap_or_else(|| panic!("no PIN {pin}"));
    let b = a + lef[a..].find(&end).unwrap();
    let body: String = lef[a..b]
        .lines()
        .map(|l| match rect_nm(l) {
            Some(r) => {
                let r = change(r);
                format!("        RECT {:.3} {:.3} {:.3} {:.3} ;\n", geom::um(r[0]), geom::um(r[1]), geom::um(r[2]), geom::um(r[3]))
            }
            None => format!("{l}\n"),
        })
        .collect();
    format!("{}{body}{}", &lef[..a], &lef[b..])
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
    for (cell, profile) in built(&f.spec) {
        let d = layout::draw_cell(&f.spec, &f.kit, cell, &profile, &dir("band").join(cell).join(&profile)).expect("draw");
        for v in grid_band::check(&t, &l, &rules, &d.cell).unwrap() {
            bad.push(format!("{} ({profile}): {v}", d.cell.name));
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

/// Every band edge inside the cell on every band layer (Metal2..Metal5: the VSS rail's band at
/// the bottom, its upper edge; the VDD rail's, both edges; the top VSS rail's, its lower edge),
/// and every forbidden layer, each planted alone on a drawn cell whose own shapes pass: a
/// 200 x 400 nm shape 5 nm inside the band is the one violation, naming its layer and rail; 5 nm
/// outside there is none. Any shape on a forbidden layer is one violation naming the layer
/// (issue 18, item 3).
#[test]
fn grid_band_catches_one_shape_5nm_inside_each_edge_of_each_layer() {
    let Some(f) = fixture() else { return };
    let (t, l, rules) = (Template::load().unwrap(), layers(), f.kit.drc_rules().unwrap());
    let h = t.site.row_height;
    let base = draw(&f.spec, &f.widths, None);
    assert!(grid_band::check(&t, &l, &rules, &base.cell).unwrap().is_empty(), "the drawn cell enters a band");
    let mut planted = 0;
    for layer in ["Metal2", "Metal3", "Metal4", "Metal5"] {
        let half = band_half(f, layer);
        let lay = l.above_metal1_by_name(layer).unwrap();
        // (rail, its centre, the edge, whether the band lies above the edge)
        for (rail, y, edge, above) in [("VSS", 0, half, false), ("VDD", h, h - half, true), ("VDD", h, h + half, false), ("VSS", 2 * h, 2 * h - half, true)] {
            for (d, inside) in [(5, true), (-5, false)] {
                // A shape touching the edge from outside, moved `d` into the band.
                let shape = if above { Rect::new(1000, edge - 400 + d, 1200, edge + d) } else { Rect::new(1000, edge - d, 1200, edge + 400 - d) };
                let mut c = base.cell.clone();
                c.rect(lay, shape);
                let v = grid_band::check(&t, &l, &rules, &c).unwrap();
                let want = usize::from(inside);
                assert_eq!(v.len(), want, "{layer} {shape:?} {} nm {} the {rail} band's edge at {edge}: {v:#?}", d.abs(), if inside { "inside" } else { "outside" });
                if inside {
                    assert!(v[0].layer == layer && v[0].shape == shape && v[0].rail.as_ref().is_some_and(|r| r.0 == rail && (r.1 == y - half && r.2 == y + half)), "{layer}: {v:#?}");
                }
                planted += 1;
            }
        }
    }
    for layer in &t.grid_band.forbidden {
        let mut c = base.cell.clone();
        let shape = Rect::new(1000, h / 2, 1400, h / 2 + 400);
        c.rect(l.above_metal1_by_name(layer).unwrap(), shape);
        let v = grid_band::check(&t, &l, &rules, &c).unwrap();
        assert!(v.len() == 1 && v[0].layer == *layer && v[0].rail.is_none(), "{layer} in the middle of a row: {v:#?}");
        planted += 1;
    }
    assert_eq!(planted, 4 * 4 * 2 + 4);
}

/// The site grid of the pins' access points (spec [template] pin_grid_x_um), nm.
fn pin_grid(f: &Fixture) -> i64 {
    (f.spec.template.pin_grid_x_um * 1000.0).round() as i64
}

#[test]
fn every_pin_has_an_access_point_on_the_grid() {
    let Some(f) = fixture() else { return };
    let rules = f.kit.drc_rules().unwrap();
    let mut bad = Vec::new();
    for (cell, profile) in built(&f.spec) {
        let d = layout::draw_cell(&f.spec, &f.kit, cell, &profile, &dir("access").join(cell).join(&profile)).expect("draw");
        for (pin, at) in pin_access::access_points(&d, &layers(), &rules, pin_grid(f)).unwrap() {
            match at {
                Some((x, y)) => println!("{} ({profile}) {pin}: Via1 at ({x}, {y})", d.cell.name),
                None => bad.push(format!("{} ({profile}) {pin}", d.cell.name)),
            }
        }
    }
    assert!(bad.is_empty(), "pins with no access point on the {} nm grid where a Via1's Metal2 keeps M2.b from the cell's Metal2: {bad:?}", pin_grid(f));
}

#[test]
fn pin_access_catches_metal2_5nm_too_close_and_passes_it_at_the_rule() {
    let Some(f) = fixture() else { return };
    let rules = f.kit.drc_rules().unwrap();
    let space = rules.nm("Mn_b").unwrap();
    // Planted: Metal2 round every access point of CLK, 5 nm closer than M2.b to each landing;
    // at exactly M2.b from the first one found, that one stays.
    let d = draw(&f.spec, &f.widths, None);
    let grid = pin_grid(f);
    let clk = |d: &Drawn| pin_access::access_points(d, &layers(), &rules, grid).unwrap().into_iter().find(|p| p.0 == "CLK").unwrap().1;
    let (x, y) = clk(&d).expect("CLK has an access point");
    for (gap, reachable) in [(space - 5, false), (space, true)] {
        let mut p = draw(&f.spec, &f.widths, None);
        // A Metal2 frame round the CLK pin whose inner edge is `gap` from the landing at (x, y).
        let h = 145 + gap;
        let frame = Rect::new(x - h - 200, y - h - 200, x + h + 200, y + h + 200);
        for r in [
            Rect::new(frame.x0, frame.y0, frame.x1, y - h),
            Rect::new(frame.x0, y + h, frame.x1, frame.y1),
            Rect::new(frame.x0, y - h, x - h, y + h),
            Rect::new(x + h, y - h, frame.x1, y + h),
        ] {
            p.cell.rect(layers().metal2, r);
        }
        // Every other grid point of the pin covered outright.
        for r in &p.pins["CLK"].clone() {
            for k in (r.x0 / grid)..=(r.x1 / grid + 1) {
                if k * grid != x {
                    p.cell.rect(layers().metal2, Rect::new(k * grid - 100, r.y0 - 300, k * grid + 100, r.y1 + 300));
                }
            }
        }
        assert_eq!(clk(&p).is_some(), reachable, "CLK with Metal2 {gap} nm from its landing at ({x}, {y})");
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
    assert!(!ok && s.contains("mismatch OBS Metal4: ") && s.contains("is in the GDS Metal4 only, not in the LEF"), "Metal4 without OBS passed: {s}");
}

#[test]
fn grid_array_passes_the_kit_drc_and_lvs() {
    let Some(lib) = library() else { return };
    on_every_cell(|f, c| {
        let i = every_cell().unwrap().iter().position(|x| x.label == c.label).unwrap();
        let g = &lib.grids[i];
        let lvs = ko::lvs(&f.kit, &g.gds, &g.cdl, &g.top, &dir("grid_lvs").join(&c.label)).unwrap();
        if !lvs.matched {
            return Err(format!("grid LVS: the power grid's via stacks join cell nets to a rail ('lvs joined'):\n{}", lvs.report));
        }
        lib.drc.judge(&[&grid(c)]).map_err(|e| format!("grid DRC:\n{e}"))
    });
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
    let g = ko::grid_array(&f.kit, &t, &gds, &top(f), &cdl(), &ports(f), &dir("grid_plant")).unwrap();
    let r = ko::lvs(&f.kit, &g.gds, &g.cdl, &g.top, &dir("grid_plant_lvs")).unwrap();
    assert!(
        !r.matched && r.report.contains(&format!("lvs joined VDD: {} net Q ", top(f))),
        "Q's Metal2 in the VDD band, under the grid's stacks, was not seen as Q joined to VDD: {}",
        r.report
    );
}

/// The grid array's instances list their nets in the port order of the spec and the function
/// statement, which every committed CDL's .SUBCKT line follows; a copy of a cell's CDL with two
/// ports swapped on that line (its body as it is) makes the array's LVS fail, in every cell
/// (brief; issue 18 item 1: the cell's own LVS pairs pins by name and cannot see it). A port
/// order that names other ports than the CDL is refused.
#[test]
fn grid_lvs_catches_two_ports_swapped_on_the_subckt_line() {
    let t = Template::load().unwrap();
    on_every_cell(|f, c| {
        let cdl = std::fs::read_to_string(&c.cdl).map_err(|e| e.to_string())?;
        let line = cdl.lines().find(|l| l.starts_with(".SUBCKT ")).ok_or("no .SUBCKT line")?.to_string();
        let ports = skaff::cells::port_order(&f.spec, c.cell).map_err(|e| e.to_string())?;
        if line != format!(".SUBCKT {} {}", c.top, ports.join(" ")) {
            return Err(format!("the CDL's '{line}' is not the port order {ports:?}"));
        }
        // A deliberate test bug: the first two input ports swapped on the .SUBCKT line.
        let (a, b) = (ports[1].clone(), ports[2].clone());
        let swapped = line.replacen(&format!(" {a} {b} "), &format!(" {b} {a} "), 1);
        let d = dir("grid_swap").join(&c.label);
        let bad = d.join(format!("{}.cdl", c.top));
        skaff::views::write_atomic(&bad, &cdl.replacen(&line, &swapped, 1)).map_err(|e| e.to_string())?;
        let g = ko::grid_array(&f.kit, &t, &c.gds, &c.top, &bad, &ports, &d.join("grid")).map_err(|e| e.to_string())?;
        let r = ko::lvs(&f.kit, &g.gds, &g.cdl, &g.top, &d.join("lvs")).map_err(|e| e.to_string())?;
        if r.matched {
            return Err(format!("the grid array's LVS matched a CDL with {a} and {b} swapped on its .SUBCKT line"));
        }
        Ok(())
    });
    let Some(f) = fixture() else { return };
    let mut other = ports(f);
    other[1] = "SI".into();
    let e = ko::grid_array(&f.kit, &t, &f.gds, &top(f), &cdl(), &other, &dir("grid_swap").join("other")).err().expect("a port order of other ports passed").to_string();
    assert!(e.contains("does not name the ports of its CDL"), "{e}");
}

#[test]
fn grid_array_names_a_missing_cell_and_a_stack_unlike_the_template() {
    let Some(f) = fixture() else { return };
    let t = Template::load().unwrap();
    let out = dir("grid_bad");
    let e = ko::grid_array(&f.kit, &t, &f.gds, "nokit_cell", &cdl(), &ports(f), &out).err().expect("a missing cell passed").to_string();
    assert!(e.contains("no cell nokit_cell"), "{e}");
    assert!(!out.join("skaff_grid.gds").exists(), "a grid was written for a missing cell");
    // Planted: the template's Metal5 landing 20 nm lower than the stack that grid.py builds.
    let mut low = t.clone();
    *low.grid_band.landing_height.get_mut("Metal5").unwrap() -= 20;
    let e = ko::grid_array(&f.kit, &low, &f.gds, &top(f), &cdl(), &ports(f), &out).err().expect("template and stack disagree, and passed").to_string();
    assert!(e.contains("Metal5") && e.contains("[grid_band]"), "{e}");
    assert!(!out.join("skaff_grid.gds").exists(), "a grid was left behind for a stack unlike the template");
}
