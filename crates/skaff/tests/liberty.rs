//! Liberty and Verilog views of every cell of skaff::cells::CELLS (sensor-0v3): the committed
//! files against the spec, against a sampled regeneration (and the convergence sample), read
//! by OpenSTA on a path through the cell, and the Verilog model run in Icarus against the
//! function statement; and against independent hand-written SPICE benches
//! (tests/cases/liberty/): every entry type of dfr_1, setup and hold on DE of dfre_1 and on SE
//! and SI of sdfr_1 (the entry types they add), the preset arc, SET_B's recovery, removal and
//! pulse width and the leakage with both asynchronous inputs asserted of dfrs_1. Every gate has
//! planted cases just past its limit that must fail.
//!
//! The nominal profile (1.2 V strong-inversion sizing, folded layouts; tests named `nominal_*`
//! and opensta_times_a_path_through_every_nominal_cell), in build/tests/liberty/nominal/: OpenSTA
//! on the path through every cell at each of its corners, the regeneration sample of every cell
//! at tt_1p20V_25C on its nominal netlist, the regeneration gate's and the word comparison's
//! plants, and the hand benches of every entry type on the cell that brings it at
//! tt_1p20V_25C (the `_1p20` decks, and settled-start twins where the nominal cell's floating
//! inner nodes move a figure: tests/cases/liberty/README.md), each with its plants.
//!
//! Two scopes (common::release_check). CI's, a fixed list: the records of the sampled
//! regeneration at tt 0.3 V and 1.2 V (tests/cases/liberty/regen/: digests and verdicts
//! recomputed, a fixed subset of each simulated again) and of the convergence sample, the hand
//! benches at tt 0.3 V and 1.2 V, and every check that simulates nothing (at every corner); CI
//! judges the ss and ff figures by their provenance digests. The release check
//! (SKAFF_RELEASE_CHECK=1, `make release-check`) runs the whole regeneration sample at every
//! corner (its tt records byte for byte), the convergence samples, the hand benches at the ss
//! and ff corners, the runs from scratch, and the whole regeneration of every committed corner,
//! Liberty and Verilog byte for byte. A test of the
//! release check alone prints "release check only: <what>, run by make release-check" in CI's
//! scope.

mod common;

use skaff::characterization::{self, netlist_source, Roles};
use skaff::cells::CELLS;
use skaff::ff::Function;
use skaff::kit::Kit;
use skaff::spec::{repo_root, Spec};
use skaff::spice::{self, RunOutput};
use skaff::views::liberty::{self, Group};
use std::collections::BTreeMap;
use std::path::PathBuf;
use std::process::Command;
use std::sync::Mutex;

/// The cell of the hand benches of every entry type.
const DFR: &str = "dfr_1";
/// The cell of the hand benches of setup and hold on DE.
const DFRE: &str = "dfre_1";
/// The cell of the hand benches of setup and hold on SE and SI.
const SDFR: &str = "sdfr_1";
const PROFILE: &str = "sensor-0v3";
/// The profile of 1.2 V strong-inversion sizing and folded layouts (its Liberty at
/// tt_1p20V_25C, ss_1p08V_125C and ff_1p32V_m40C).
const NOMINAL: &str = "nominal";
const LOW: &str = "tt_0p30V_25C";
const HIGH: &str = "tt_1p20V_25C";
const NS: f64 = 1e-9;

fn spec() -> Spec {
    Spec::load().expect("spec")
}

/// The kit, or None after printing `nokit` (a failure in CI).
fn kit() -> Option<Kit> {
    common::kit_or_nokit(&spec())
}

fn function(cell: &str) -> Function {
    skaff::cells::function(cell).unwrap()
}

fn roles(cell: &str) -> Roles {
    Roles::of(&function(cell)).unwrap()
}

fn committed_path(cell: &str, corner: &str) -> PathBuf {
    committed_path_in(PROFILE, cell, corner)
}

/// The committed Liberty of `cell` at `corner` in `profile`: cells/<cell>/<profile>/.
fn committed_path_in(profile: &str, cell: &str, corner: &str) -> PathBuf {
    skaff::views::view_dir(cell, profile).join(format!("skaff_{cell}__{corner}.lib"))
}

/// The committed Liberty text, or a panic naming the missing file.
fn committed_text(cell: &str, corner: &str) -> String {
    committed_text_in(PROFILE, cell, corner)
}

fn committed_text_in(profile: &str, cell: &str, corner: &str) -> String {
    let p = committed_path_in(profile, cell, corner);
    if !p.exists() {
        panic!("{}: no committed Liberty of {cell} at {corner}: the tests judge the Liberty of the extracted cell (`skaff views {cell} --profile {profile}` once its layout is drawn)", p.display());
    }
    std::fs::read_to_string(&p).unwrap_or_else(|e| panic!("{}: {e}", p.display()))
}

fn committed(cell: &str, corner: &str) -> Group {
    committed_in(PROFILE, cell, corner)
}

fn committed_in(profile: &str, cell: &str, corner: &str) -> Group {
    let p = committed_path_in(profile, cell, corner);
    liberty::parse(&committed_text_in(profile, cell, corner)).unwrap_or_else(|e| panic!("{}: {e}", p.display()))
}

/// The library's one cell group.
fn cell(lib: &Group) -> &Group {
    lib.groups_of("cell").next().expect("cell group")
}

fn pin<'a>(lib: &'a Group, name: &str) -> &'a Group {
    cell(lib).group("pin", name).unwrap_or_else(|| panic!("pin {name}"))
}

fn timing<'a>(lib: &'a Group, pin_name: &str, related: &str, ty: &str) -> &'a Group {
    pin(lib, pin_name)
        .groups_of("timing")
        .find(|t| t.attr("related_pin") == Some(related) && t.attr("timing_type") == Some(ty))
        .unwrap_or_else(|| panic!("pin {pin_name}: no timing {ty} from {related}"))
}

/// Value (i, j) of a table group (a 1-D table: j = 0).
fn value(g: &Group, table: &str, i: usize, j: usize) -> f64 {
    let t = g.groups_of(table).next().unwrap_or_else(|| panic!("no table {table}"));
    let cols = t.numbers("index_2").map(|v| v.len()).unwrap_or(1);
    t.numbers("values").expect("values")[i * cols + j]
}

/// The path `figures` gives to value (i, j) of a table, for planting. `group` is a part of
/// the timing group's id, such as "rising_edge" or "clear".
fn figure_path(lib: &Group, pin_name: &str, group: &str, table: &str, i: usize, j: usize) -> String {
    let figs = liberty::figures(lib);
    let first = figs
        .iter()
        .map(|f| f.0.clone())
        .find(|p| p.contains(&format!("/pin({pin_name})/")) && p.contains(group) && p.contains(&format!("/{table}(")) && p.ends_with("/index_1[0]"))
        .unwrap_or_else(|| panic!("no table {pin_name} {group} {table}"));
    let base = first.trim_end_matches("index_1[0]").to_string();
    let cols = figs.iter().filter(|f| f.0.starts_with(&format!("{base}index_2["))).count().max(1);
    format!("{base}values[{}]", i * cols + j)
}

fn planted(lib: &Group, path: &str, f: &dyn Fn(f64) -> f64) -> Group {
    let mut g = lib.clone();
    assert!(liberty::map_figure(&mut g, path, f), "cannot plant {path}");
    g
}

/// The clock's edge in timing types: "rising" or "falling".
fn clock_edge(cell: &str) -> &'static str {
    if roles(cell).rising { "rising" } else { "falling" }
}

// ---------------------------------------------------------------------------------------
// Running the hand-written benches

/// The run folders of a profile's tests: build/tests/liberty for sensor-0v3 (the profile the
/// tests judged first), build/tests/liberty/<profile> for another: the 1.2 V corners belong to
/// every profile, so that a run of one cell at one corner is the profile's own.
fn run_root(profile: &str) -> PathBuf {
    let root = repo_root().join("build/tests/liberty");
    if profile == PROFILE { root } else { root.join(profile) }
}

/// The netlist the characterizer takes for `cell` in `profile` (netlist_source::for_cell: the
/// cell drawn with the profile's sizing and extracted), in <run_root>/netlist; one a process.
fn netlist_in(profile: &str, cell: &str) -> netlist_source::CellNetlist {
    static N: Mutex<BTreeMap<(String, String), netlist_source::CellNetlist>> = Mutex::new(BTreeMap::new());
    let key = (profile.to_string(), cell.to_string());
    let mut done = N.lock().unwrap();
    if let Some(n) = done.get(&key) {
        return n.clone();
    }
    let kit = Kit::find(&spec()).expect("kit");
    let n = netlist_source::for_cell(&spec(), &kit, cell, profile, &run_root(profile).join("netlist")).unwrap_or_else(|e| panic!("{cell} ({profile}) netlist: {e}"));
    done.insert(key, n.clone());
    n
}

/// Runs tests/cases/liberty/<deck> in build/tests/liberty/<run>/ with the DUT wrapper of `cell`
/// (its sensor-0v3 netlist) and `.param` lines; failed .meas are left out of the result (a
/// failing instance may not switch).
/// The wrapper's ports: the outputs, the clock, the synchronous inputs, the asynchronous inputs
/// (each in pin order), VDD, VSS: dfr_1 `Q CLK D RESET_B VDD VSS`, dfre_1 `Q CLK D DE RESET_B VDD VSS`,
/// sdfr_1 `Q CLK D SI SE RESET_B VDD VSS`.
fn run_case(kit: &Kit, cell: &str, deck: &str, run: &str, params: &[(&str, f64)]) -> RunOutput {
    run_case_in(kit, PROFILE, cell, &[], deck, run, params)
}

/// run_case on the netlist of `cell` in `profile`, in <run_root(profile)>/<run>/, with the input
/// pins `tied` held at VSS inside the wrapper and left out of its ports: sdfr_1 with SI and SE
/// tied is `Q CLK D RESET_B VDD VSS`, so that dfr_1's decks run on it.
fn run_case_in(kit: &Kit, profile: &str, cell: &str, tied: &[&str], deck: &str, run: &str, params: &[(&str, f64)]) -> RunOutput {
    let dir = run_root(profile).join(run);
    spice::prepare(kit, &dir).unwrap();
    let n = netlist_in(profile, cell);
    let r = roles(cell);
    let ports: Vec<String> = r.outputs.iter().map(|o| o.0.clone()).chain(r.inputs.iter().filter(|p| !tied.contains(&p.as_str())).cloned()).chain(["VDD".to_string(), "VSS".to_string()]).collect();
    let pins: Vec<&str> = n.pins.iter().map(|p| if tied.contains(&p.as_str()) { "VSS" } else { p.as_str() }).collect();
    let wrapper = format!(
        "* DUT wrapper: the characterized netlist with ports {0}\n.include {1}\n.subckt dut {0}\nX1 {2} {3}\n.ends\n",
        ports.join(" "),
        n.path.display(),
        pins.join(" "),
        n.subckt
    );
    std::fs::write(dir.join("dut.spice"), wrapper).unwrap();
    let p: String = params.iter().map(|(k, v)| format!(".param {k}={v:e}\n")).collect();
    std::fs::write(dir.join("params.spice"), p).unwrap();
    let text = std::fs::read_to_string(repo_root().join("tests/cases/liberty").join(deck)).unwrap();
    spice::run(kit, &dir, deck, &text).unwrap_or_else(|e| panic!("{deck} ({profile}): {e}"))
}

fn m(o: &RunOutput, name: &str) -> f64 {
    o.get(name).unwrap_or_else(|e| panic!("{e}"))
}

/// Relative closeness: |a - b| <= rel * |b|.
fn close(a: f64, b: f64, rel: f64) -> bool {
    (a - b).abs() <= rel * b.abs()
}

/// Runs `f` on every item with at most `default_workers()` (SKAFF_WORKERS) at a time.
fn parallel<I: Sync, T: Send>(items: &[I], f: impl Fn(&I) -> T + Sync) -> Vec<T> {
    let next = std::sync::atomic::AtomicUsize::new(0);
    let out: Vec<std::sync::Mutex<Option<T>>> = items.iter().map(|_| std::sync::Mutex::new(None)).collect();
    std::thread::scope(|s| {
        for _ in 0..characterization::default_workers().min(items.len()) {
            s.spawn(|| loop {
                let i = next.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
                if i >= items.len() {
                    break;
                }
                *out[i].lock().unwrap() = Some(f(&items[i]));
            });
        }
    });
    out.into_iter().map(|m| m.into_inner().unwrap().unwrap()).collect()
}

// ---------------------------------------------------------------------------------------
// 1. Axes and limits equal the spec's

/// Every axis, limit, threshold and unit of a Liberty against the spec; the misses.
fn spec_misses(spec: &Spec, lib: &Group, corner: &str) -> Vec<String> {
    let miss = std::cell::RefCell::new(Vec::new());
    let axes = spec.corner_axes(corner).unwrap();
    let c = spec.corner(corner).unwrap();
    let l = &spec.liberty;
    let eq = |what: &str, got: Option<f64>, want: f64| {
        if got.map(|g| (g - want).abs() > 1e-9 * want.abs().max(1.0)).unwrap_or(true) {
            miss.borrow_mut().push(format!("{corner} {what}: {got:?}, spec {want}"));
        }
    };
    let last_slew = *axes.delay_slew_ns.last().unwrap();
    let last_load = *axes.delay_load_pf.last().unwrap();
    eq("default_max_transition", lib.attr_f64("default_max_transition"), last_slew);
    eq("default_max_capacitance", lib.attr_f64("default_max_capacitance"), last_load);
    eq("nom_voltage", lib.attr_f64("nom_voltage"), c.vdd);
    eq("nom_temperature", lib.attr_f64("nom_temperature"), c.temp_c);
    for d in ["rise", "fall"] {
        eq(&format!("input_threshold_pct_{d}"), lib.attr_f64(&format!("input_threshold_pct_{d}")), l.delay_threshold_pct);
        eq(&format!("output_threshold_pct_{d}"), lib.attr_f64(&format!("output_threshold_pct_{d}")), l.delay_threshold_pct);
        eq(&format!("slew_lower_threshold_pct_{d}"), lib.attr_f64(&format!("slew_lower_threshold_pct_{d}")), l.slew_lower_pct);
        eq(&format!("slew_upper_threshold_pct_{d}"), lib.attr_f64(&format!("slew_upper_threshold_pct_{d}")), l.slew_upper_pct);
    }
    let eq_list = |what: &str, got: Option<Vec<f64>>, want: &[f64]| {
        let ok = got.as_ref().map(|g| g.len() == want.len() && g.iter().zip(want).all(|(a, b)| (a - b).abs() <= 1e-9 * b.abs().max(1.0))).unwrap_or(false);
        if !ok {
            miss.borrow_mut().push(format!("{corner} {what}: {got:?}, spec {want:?}"));
        }
    };
    // Templates and every table's own indices.
    for t in lib.groups.iter().filter(|g| g.kind.ends_with("template")) {
        let name = t.args.join(",");
        let var = |k: &str| t.attr(k).unwrap_or("");
        let want = |v: &str| -> Vec<f64> {
            match v {
                "input_net_transition" | "input_transition_time" => axes.delay_slew_ns.clone(),
                "total_output_net_capacitance" => axes.delay_load_pf.clone(),
                _ => axes.constraint_slew_ns.clone(),
            }
        };
        eq_list(&format!("template {name} index_1"), t.numbers("index_1"), &want(var("variable_1")));
        if t.attr("variable_2").is_some() {
            eq_list(&format!("template {name} index_2"), t.numbers("index_2"), &want(var("variable_2")));
        }
    }
    fn tables<'a>(g: &'a Group, out: &mut Vec<&'a Group>) {
        if g.numbers("values").is_some() && !g.args.is_empty() {
            out.push(g);
        }
        for s in &g.groups {
            tables(s, out);
        }
    }
    let mut all = Vec::new();
    tables(lib, &mut all);
    for t in all {
        let tpl = lib.groups.iter().find(|g| g.kind.ends_with("template") && g.args == t.args);
        match tpl {
            None => miss.borrow_mut().push(format!("{corner} table {} uses unknown template {:?}", t.kind, t.args)),
            Some(tpl) => {
                eq_list(&format!("{} index_1", t.kind), t.numbers("index_1"), &tpl.numbers("index_1").unwrap_or_default());
                if tpl.numbers("index_2").is_some() {
                    eq_list(&format!("{} index_2", t.kind), t.numbers("index_2"), &tpl.numbers("index_2").unwrap_or_default());
                }
            }
        }
    }
    // Limits on pins.
    let cellg = cell(lib);
    for p in cellg.groups_of("pin") {
        match p.attr("direction") {
            Some("input") => eq(&format!("pin {} max_transition", p.args[0]), p.attr_f64("max_transition"), last_slew),
            Some("output") => eq(&format!("pin {} max_capacitance", p.args[0]), p.attr_f64("max_capacitance"), last_load),
            d => miss.borrow_mut().push(format!("pin {} direction {d:?}", p.args[0])),
        }
    }
    for (k, want) in [("time_unit", l.time_unit.as_str()), ("leakage_power_unit", l.leakage_unit.as_str())] {
        if lib.attr(k) != Some(want) {
            miss.borrow_mut().push(format!("{corner} {k}: {:?}, spec {want}", lib.attr(k)));
        }
    }
    let cap = lib.attrs.iter().find(|a| a.0 == "capacitive_load_unit").map(|a| a.1.join("").to_lowercase());
    if cap.as_deref() != Some(l.cap_unit.to_lowercase().as_str()) {
        miss.borrow_mut().push(format!("{corner} capacitive_load_unit {cap:?}, spec {}", l.cap_unit));
    }
    if lib.args.first().map(|s| s.as_str()) != Some(liberty::library_name(spec, corner).as_str()) {
        miss.borrow_mut().push(format!("library name {:?}", lib.args));
    }
    miss.into_inner()
}

#[test]
fn liberty_axes_and_limits_equal_the_spec() {
    let spec = spec();
    // The tool's reading of the axes (crate::spec) against the shared spec's own numbers, read
    // here as TOML: spec_misses takes its reference from the tool's reading.
    for corner in spec.corners.keys() {
        let m = axes_misses(corner, &spec.corner_axes(corner).unwrap());
        assert!(m.is_empty(), "{}", m.join("\n"));
    }
    // Planted: one slew of the tool's reading 1% off (a bug in corner_axes) fails.
    let mut a = spec.corner_axes(LOW).unwrap();
    a.delay_slew_ns[3] *= 1.01;
    assert!(axes_misses(LOW, &a).iter().any(|m| m.contains("delay_slew_ns")), "a planted axes bug passed");
    for c in CELLS {
        // A synchronous input of the cell, for the planted max_transition.
        let data = &roles(c).syncs[0];
        for corner in committed_corners(c) {
            let corner = corner.as_str();
            let lib = committed(c, corner);
            let miss = spec_misses(&spec, &lib, corner);
            assert!(miss.is_empty(), "{c}: {}", miss.join("\n"));
            // Planted: max_transition of a data input set to the first slew (min for max), one
            // axis value one step off, the nominal voltage of another corner.
            let axes = spec.corner_axes(corner).unwrap();
            let mut a = lib.clone();
            let p = liberty::figures(&a).into_iter().find(|f| f.0.contains(&format!("/pin({data})/max_transition"))).unwrap().0;
            liberty::map_figure(&mut a, &p, &|_| axes.delay_slew_ns[0]);
            assert!(!spec_misses(&spec, &a, corner).is_empty(), "{c}: planted min-for-max max_transition passed");
            let p = liberty::figures(&lib).into_iter().find(|f| f.0.contains("lu_table_template(delay_7x7)/index_2[3]")).unwrap().0;
            let b = planted(&lib, &p, &|_| axes.delay_load_pf[4]);
            assert!(!spec_misses(&spec, &b, corner).is_empty(), "{c}: planted axis value passed");
            let p = liberty::figures(&lib).into_iter().find(|f| f.0.ends_with("/cell_rise(delay_7x7)/index_1[0]")).unwrap().0;
            let b = planted(&lib, &p, &|x| x * 1.01);
            assert!(!spec_misses(&spec, &b, corner).is_empty(), "{c}: planted table index passed");
            let mut d = lib.clone();
            let p = liberty::figures(&d).into_iter().find(|f| f.0.ends_with("/nom_voltage[0]")).unwrap().0;
            liberty::map_figure(&mut d, &p, &|v| if v > 1.0 { 0.3 } else { 1.2 });
            assert!(!spec_misses(&spec, &d, corner).is_empty(), "{c}: planted nom_voltage passed");
        }
    }
}

/// `got` (the tool's axes of `corner`) against ../shared/spec/skaff.toml read as TOML here: the
/// corner's axes table, its slews times the corner's axes_scale (1 where it has none). The
/// misses. The shared spec must be there (tests/spec.rs holds spec/skaff.toml equal to it).
fn axes_misses(corner: &str, got: &skaff::spec::CornerAxes) -> Vec<String> {
    let path = repo_root().join("../shared/spec/skaff.toml");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let t: toml::Table = text.parse().unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let c = &t["corners"][corner];
    let scale = c.get("axes_scale").map(|v| v.as_float().unwrap()).unwrap_or(1.0);
    let axes = &t["axes"][c["axes"].as_str().unwrap()];
    let list = |k: &str, s: f64| -> Vec<f64> { axes[k].as_array().unwrap().iter().map(|v| v.as_float().unwrap() * s).collect() };
    let mut m = Vec::new();
    for (k, want, have) in [("delay_slew_ns", list("delay_slew_ns", scale), &got.delay_slew_ns), ("delay_load_pf", list("delay_load_pf", 1.0), &got.delay_load_pf), ("constraint_slew_ns", list("constraint_slew_ns", scale), &got.constraint_slew_ns)] {
        if want.len() != have.len() || want.iter().zip(have).any(|(w, h)| (w - h).abs() > 1e-12 * w.abs().max(1e-12)) {
            m.push(format!("{corner} {k}: the tool reads {have:?}, the shared spec gives {want:?}"));
        }
    }
    m
}

/// The MACRO's SIZE (width, height in um) of a LEF (the SITE's SIZE comes first and is skipped).
fn lef_macro_size(lef: &str) -> (f64, f64) {
    let body = &lef[lef.find("MACRO ").expect("LEF without MACRO")..];
    let line = body.lines().find(|l| l.trim_start().starts_with("SIZE ")).expect("MACRO without SIZE");
    let w: Vec<&str> = line.split_whitespace().collect();
    (w[1].parse().expect("SIZE width"), w[3].parse().expect("SIZE height"))
}

/// Whether a Liberty's cell area is the LEF's width x height (to the writer's six significant
/// digits: 112.493 for 14.88 x 7.56 um).
fn area_is_the_lefs(lib: &Group, lef: (f64, f64)) -> bool {
    cell(lib).attr_f64("area").is_some_and(|a| (a / (lef.0 * lef.1) - 1.0).abs() < 1e-5)
}

/// Every committed Liberty of every profile a cell is built for (nominal too): its units, axes
/// and limits are the spec's, and its area is the committed LEF's (a fold widens a nominal cell
/// past its floorplan's sites). Planted: the area of the floorplan's sites for a folded cell.
#[test]
fn every_profiles_liberty_has_the_specs_axes_and_its_lefs_area() {
    let spec = spec();
    let mut checked = 0;
    for c in CELLS {
        for profile in spec.profiles.keys() {
            let dir = skaff::views::view_dir(c, profile);
            let name = spec.cell_name(c);
            let Ok(lef) = std::fs::read_to_string(dir.join(format!("{name}.lef"))) else { continue };
            let size = lef_macro_size(&lef);
            for corner in skaff::views::liberty_corners(&spec, profile).unwrap() {
                let path = dir.join(liberty::liberty_file(&name, &corner));
                let Ok(text) = std::fs::read_to_string(&path) else { continue };
                let lib = liberty::parse(&text).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
                let miss = spec_misses(&spec, &lib, &corner);
                assert!(miss.is_empty(), "{}: {}", path.display(), miss.join("\n"));
                assert!(area_is_the_lefs(&lib, size), "{}: area {:?}, LEF {} x {} um", path.display(), cell(&lib).attr("area"), size.0, size.1);
                checked += 1;
            }
        }
    }
    println!("{checked} committed Liberty files: the spec's axes and their LEF's area");
    // Planted: a nominal cell's Liberty with the area of its floorplan's sites.
    let floorplan = skaff::cells::width_sites("dfr_1").unwrap() as f64 * spec.template.site_width_um;
    let dir = skaff::views::view_dir("dfr_1", "nominal");
    let size = lef_macro_size(&std::fs::read_to_string(dir.join("skaff_dfr_1.lef")).unwrap());
    assert!(size.0 > floorplan + 1.0, "nominal dfr_1 is no wider than its floorplan: nothing folds");
    // A deliberate test bug: the area line of nominal dfr_1's tt Liberty set to the floorplan's.
    let text = std::fs::read_to_string(dir.join(liberty::liberty_file("skaff_dfr_1", "tt_1p20V_25C"))).unwrap();
    let line = text.lines().find(|l| l.trim_start().starts_with("area :")).expect("an area line").to_string();
    let text = text.replace(&line, &format!("    area : {};", floorplan * spec.template.cell_height_um));
    let at_floorplan = liberty::parse(&text).unwrap();
    assert!(!area_is_the_lefs(&at_floorplan, size), "the floorplan's area passed for nominal dfr_1's LEF");
}

// ---------------------------------------------------------------------------------------
// 2. Regeneration within 1% or 0.5 ps, a sample of every corner of the profile; a
//    regeneration from the committed figures equals a fresh run; the committed figures are
//    converged.

/// Prints a corner's cost line and keeps it in build/tests/liberty/cost.txt, which `make test`
/// prints after this step (the benchmark of README.md: CI shows what each corner cost).
fn record_cost(line: &str) {
    use std::io::Write;
    println!("{line}");
    let path = repo_root().join("build/tests/liberty/cost.txt");
    std::fs::create_dir_all(path.parent().unwrap()).unwrap();
    let mut f = std::fs::OpenOptions::new().create(true).append(true).open(&path).unwrap();
    writeln!(f, "{line}").unwrap();
}

/// A corner of `cell` without its committed Liberty must be a row of FIGURES.md's "Not built
/// yet" table naming the cell and the profile (tests/spec.rs judges the table as a whole).
fn assert_listed_as_not_built(profile: &str, cell: &str, corner: &str) {
    let text = std::fs::read_to_string(repo_root().join("FIGURES.md")).unwrap();
    let rows = skaff::figures::table(&text, skaff::figures::NOT_BUILT).unwrap();
    assert!(skaff::figures::lists_corner(&rows, corner, cell, profile), "{cell} {corner} ({profile}): no committed Liberty and no row of FIGURES.md naming it");
    println!("{cell} {corner} ({profile}): not characterized yet (FIGURES.md lists it)");
}

/// The corners of `cell` whose Liberty is committed, each missing one listed in FIGURES.md.
fn committed_corners(cell: &str) -> Vec<String> {
    committed_corners_in(PROFILE, cell)
}

/// The same in `profile`: of its Liberty corners (views::liberty_corners).
fn committed_corners_in(profile: &str, cell: &str) -> Vec<String> {
    skaff::views::liberty_corners(&spec(), profile)
        .unwrap()
        .into_iter()
        .filter(|corner| {
            let there = committed_path_in(profile, cell, corner).exists();
            if !there {
                assert_listed_as_not_built(profile, cell, corner);
            }
            there
        })
        .collect()
}

/// The sample of a regeneration: the delay table's far corners (a slow input into the
/// lightest load, a fast input into the heaviest), one point of every constraint table off the
/// diagonal (the other than the convergence sample's), one slew of every pulse width; and
/// every pin capacitance and leakage.
fn regeneration_sample() -> characterization::Sample {
    characterization::Sample { delay: vec![(6, 0), (0, 6)], constraint: vec![(3, 0)], pulse: vec![3] }
}

/// A sampled characterization of `cell` in `profile` at `corner` at accuracy `acc`, each search
/// starting at the figure of `lib` (a regeneration), on the netlist of `cell` in `profile`, in
/// <run_root(profile)>/<dir>/<cell>/<corner>.
#[allow(clippy::too_many_arguments)]
fn sampled_run_in(spec: &Spec, kit: &Kit, profile: &str, cell: &str, corner: &str, lib: &Group, sample: characterization::Sample, acc: characterization::Accuracy, workers: usize, dir: &str) -> characterization::Characterization {
    let n = netlist_in(profile, cell);
    let r = roles(cell);
    let hint = |s: &characterization::search::Search| liberty::search_figure(lib, &r, s);
    let mut opts = characterization::Options::new(workers, run_root(profile).join(dir).join(cell).join(corner));
    opts.accuracy = acc;
    opts.hints = Some(&hint);
    opts.sample = Some(sample);
    characterization::characterize(spec, kit, cell, &n, corner, &opts).unwrap_or_else(|e| panic!("{cell} {corner} ({profile}): {e}"))
}

/// The corners the sampled regeneration runs at in this scope: every cell's tt 0.3 V (the home
/// corner) and tt 1.2 V in CI; every committed corner in the release check (CI judges the ss
/// and ff figures by their provenance digests).
fn regeneration_corners(cell: &str) -> Vec<String> {
    let release = common::release_check();
    committed_corners(cell).into_iter().filter(|x| release || x == LOW || x == HIGH).collect()
}

/// Every cell regenerated at the regeneration sample at the corners of this scope
/// (regeneration_corners), within the Liberty gate of the committed figures (1% or 0.5 ps),
/// every word the same. All cells and corners at once, each on a quarter of the workers: a
/// sample keeps few busy. (The release check also regenerates every corner whole, byte for
/// byte: every_committed_corner_regenerates_byte_for_byte.)
#[test]
fn liberty_regenerates_within_the_gate() {
    let Some(kit) = kit() else { return };
    let runs: Vec<(&str, String)> = CELLS.iter().flat_map(|c| regeneration_corners(c).into_iter().map(move |x| (*c, x))).collect();
    let miss = regeneration_gate(&kit, PROFILE, &runs);
    assert!(miss.is_empty(), "{}", miss.join("\n"));
}

// ---------------------------------------------------------------------------------------
// 2a. The regeneration records: the sampled regeneration at the tt corners, held by a record a
//     cell and profile (tests/cases/liberty/regen/), as the Monte Carlo gate is (issue 25)

/// The folder of the regeneration records.
const REGEN_RECORDS: &str = "tests/cases/liberty/regen";

/// The record of `cell` in `profile`, relative to the repository's top.
fn regen_record_rel(profile: &str, cell: &str) -> String {
    format!("{REGEN_RECORDS}/skaff_{cell}__{profile}.txt")
}

/// The corners a record holds: the tt corners of the profile that the cell is committed at.
fn regen_record_corners(profile: &str, cell: &str) -> Vec<String> {
    committed_corners_in(profile, cell).into_iter().filter(|x| x == LOW || x == HIGH).collect()
}

/// The part of the regeneration sample that CI simulates again on every landing, the same for
/// every commit: one delay point (a slow input into the lightest load), and with it every pin
/// capacitance and leakage (a sample always holds them). Its figures must come out as the
/// record holds them, digit for digit.
fn regen_subset() -> characterization::Sample {
    characterization::Sample { delay: vec![(6, 0)], constraint: Vec::new(), pulse: Vec::new() }
}

/// The sampled figures of a run (finite: those of its sample), by Liberty path.
fn regen_outcomes(spec: &Spec, ch: &characterization::Characterization) -> Vec<(String, f64)> {
    let lib = liberty::parse(&liberty::write(spec, ch).unwrap()).unwrap();
    liberty::figures(&lib).into_iter().filter(|(_, x)| x.is_finite()).collect()
}

/// The committed Liberty with the recorded `outcomes` in place of its figures and every other
/// figure NaN: what the sampled regeneration wrote, for the Liberty gate (compare_sampled).
fn regen_group(committed: &Group, outcomes: &[(String, f64)]) -> Group {
    let by_path: BTreeMap<&str, f64> = outcomes.iter().map(|(p, y)| (p.as_str(), *y)).collect();
    let mut g = committed.clone();
    for (p, _) in liberty::figures(committed) {
        let y = by_path.get(p.as_str()).copied().unwrap_or(f64::NAN);
        assert!(liberty::map_figure(&mut g, &p, &|_| y), "{p}");
    }
    g
}

/// A corner's verdict line: the Liberty gate of the committed figures (1% or 0.5 ps) over the
/// recorded outcomes.
fn regen_verdict_line(spec: &Spec, committed: &Group, corner: &str, outcomes: &[(String, f64)]) -> String {
    let g = &spec.gates;
    let (m, n) = liberty::compare_sampled(committed, &regen_group(committed, outcomes), g.liberty_rel, g.liberty_abs_ns);
    let verdict = if m.is_empty() && n >= 20 { "pass" } else { "fail" };
    format!("verdict {corner}: {n} sampled figures, {} outside the gate of the committed Liberty: {verdict}", m.len())
}

/// The source of this file's items that decide a regeneration record (the sample, the subset,
/// how a run is set up and read, the verdict), each from its first line to its end.
fn regen_code() -> String {
    items_code(&["fn regeneration_sample(", "fn regen_subset(", "fn sampled_run_in(", "fn regen_outcomes(", "fn regen_group(", "fn regen_verdict_line(", "fn regen_record_text("])
}

/// What ngspice says it is (`ngspice -v`): a record's simulator.
fn ngspice_version() -> String {
    let out = std::process::Command::new("ngspice").arg("-v").output().unwrap_or_else(|e| panic!("ngspice -v: {e}"));
    let v = String::from_utf8_lossy(&out.stdout).to_string();
    assert!(v.contains("ngspice-"), "ngspice -v printed no version: {v}");
    v
}

/// The digest of what a record depends on: the committed Liberty of each corner it holds,
/// whole (its provenance line names the netlist, code, models, spec and settings it was made
/// from, which tests/provenance.rs holds to the inputs now), regen_code and ngspice's version.
fn regen_inputs(profile: &str, cell: &str) -> String {
    let mut parts = Vec::new();
    for corner in regen_record_corners(profile, cell) {
        let path = committed_path_in(profile, cell, &corner);
        let rel = path.strip_prefix(repo_root()).unwrap_or(&path).display().to_string();
        parts.push((rel, std::fs::read(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))));
    }
    parts.push(("regeneration code".to_string(), regen_code().into_bytes()));
    parts.push(("ngspice".to_string(), ngspice_version().into_bytes()));
    skaff::provenance::digest_parts(&parts)
}

/// A record's text: its inputs, each corner's outcomes (`<corner> <path> = <value>`, the value
/// as the shortest text that reads back as the same number) and its verdict.
fn regen_record_text(spec: &Spec, profile: &str, cell: &str, inputs: &str, runs: &[(String, Vec<(String, f64)>)]) -> String {
    let mut t = format!(
        "# The sampled regeneration of skaff_{cell} ({profile}) from its committed Liberty (tests/liberty.rs, regeneration_sample),\n\
         # written by `SKAFF_RELEASE_CHECK=1 cargo test --release -p skaff --test liberty regenerates_within_the_gate`.\n\
         # CI recomputes the inputs digest and each verdict, and simulates regen_subset again; the release check every figure.\n\
         inputs {inputs}\n"
    );
    for (corner, outcomes) in runs {
        for (p, y) in outcomes {
            t += &format!("{corner} {p} = {y}\n");
        }
        t += &regen_verdict_line(spec, &committed_in(profile, cell, corner), corner, outcomes);
        t.push('\n');
    }
    t
}

/// What is wrong with the record of `cell` in `profile` (its text, None: missing) against the
/// inputs now (`inputs`), its verdicts recomputed from its outcomes, and `subset` (per corner,
/// the outcomes of regen_subset simulated now, which must be recorded digit for digit): empty
/// when it holds.
fn regen_record_misses(spec: &Spec, profile: &str, cell: &str, text: Option<&str>, inputs: &str, subset: &[(String, Vec<(String, f64)>)]) -> Vec<String> {
    let rel = regen_record_rel(profile, cell);
    let again = format!("run `SKAFF_RELEASE_CHECK=1 cargo test --release -p skaff --test liberty regenerates_within_the_gate` and commit build/{rel} as {rel}");
    let Some(text) = text else { return vec![format!("{rel}: missing; {again}")] };
    let mut misses = Vec::new();
    let mut recorded: BTreeMap<String, Vec<(String, f64)>> = BTreeMap::new();
    let mut verdicts: BTreeMap<String, String> = BTreeMap::new();
    let mut digest = None;
    let corners = regen_record_corners(profile, cell);
    for (n, l) in text.lines().enumerate() {
        if l.starts_with('#') {
            continue;
        }
        if let Some(d) = l.strip_prefix("inputs ") {
            if digest.replace(d.to_string()).is_some() {
                misses.push(format!("{rel}: line {}: a second inputs line", n + 1));
            }
        } else if let Some(v) = l.strip_prefix("verdict ") {
            let corner = v.split(':').next().unwrap_or_default().to_string();
            if verdicts.insert(corner.clone(), l.to_string()).is_some() {
                misses.push(format!("{rel}: line {}: a second verdict of {corner}", n + 1));
            }
        } else {
            let parsed = l.split_once(' ').and_then(|(corner, rest)| rest.rsplit_once(" = ").map(|(p, y)| (corner, p, y.parse::<f64>())));
            match parsed {
                Some((corner, p, Ok(y))) if corners.iter().any(|c| c == corner) && !verdicts.contains_key(corner) => recorded.entry(corner.to_string()).or_default().push((p.to_string(), y)),
                _ => misses.push(format!("{rel}: line {}: not a line of the record: '{l}'", n + 1)),
            }
        }
    }
    match digest.as_deref() {
        None => misses.push(format!("{rel}: no inputs line; {again}")),
        Some(d) if d != inputs => misses.push(format!("{rel}: the inputs changed since the record was written (recorded {d}, now {inputs}): a committed Liberty of its corners, the regeneration code or ngspice; {again}")),
        _ => {}
    }
    for corner in &corners {
        let outcomes = recorded.get(corner).cloned().unwrap_or_default();
        let now = regen_verdict_line(spec, &committed_in(profile, cell, corner), corner, &outcomes);
        match verdicts.get(corner) {
            None => misses.push(format!("{rel}: no verdict of {corner}; {again}")),
            Some(v) if *v != now => misses.push(format!("{rel}: the verdict of {corner} does not follow from its outcomes: written '{v}', the outcomes give '{now}'")),
            _ => {}
        }
        if !now.ends_with(": pass") {
            misses.push(format!("{rel}: the regeneration of {corner} fails the Liberty gate: {now}"));
        }
        // The subset simulated now: each of its figures recorded with the same value.
        if let Some((_, sub)) = subset.iter().find(|(c, _)| c == corner) {
            let by_path: BTreeMap<&str, f64> = outcomes.iter().map(|(p, y)| (p.as_str(), *y)).collect();
            for (p, y) in sub {
                match by_path.get(p.as_str()) {
                    Some(r) if r.to_bits() == y.to_bits() => {}
                    Some(r) => misses.push(format!("{rel}: {corner} {p} simulated now gives {y}, the record {r}")),
                    None => misses.push(format!("{rel}: {corner} {p} simulated now has no line in the record")),
                }
            }
        }
    }
    misses
}

/// Each way a regeneration record can be wrong, planted on one cell's record while the others
/// stay as committed (no simulation: the subset simulated now is stood in for by the record's
/// own figures): an outcome 1.01% off the committed figure under a passing verdict (the verdict
/// does not follow, and the gate fails), the same with its verdict as the outcomes give (the
/// gate fails), a verdict of fail over passing outcomes, a figure simulated now one digit off
/// the record, other inputs, the record removed, a garbled line, no verdict. Just inside: 0.9%
/// off with its verdict as the outcomes give passes.
#[test]
fn each_planted_regeneration_record_fault_fails_its_cell_alone() {
    let spec = spec();
    let records: Vec<(&str, String, String)> = CELLS.iter().map(|c| (*c, std::fs::read_to_string(repo_root().join(regen_record_rel(PROFILE, c))).unwrap(), regen_inputs(PROFILE, c))).collect();
    // The figures of a record, per corner, as a subset simulated now would give them.
    let own = |text: &str| -> Vec<(String, Vec<(String, f64)>)> {
        regen_record_corners(PROFILE, DFR)
            .into_iter()
            .map(|corner| {
                let o = text.lines().filter_map(|l| l.strip_prefix(&format!("{corner} "))).filter_map(|r| r.rsplit_once(" = ").map(|(p, y)| (p.to_string(), y.parse().unwrap()))).take(5).collect();
                (corner, o)
            })
            .collect()
    };
    let judge = |planted: &str, text: Option<&str>, inputs: Option<&str>| -> Vec<String> {
        let mut m = Vec::new();
        for (c, t, i) in &records {
            let t: Option<&str> = if *c == planted { text } else { Some(t.as_str()) };
            let i = if *c == planted { inputs.unwrap_or(i) } else { i.as_str() };
            m.extend(regen_record_misses(&spec, PROFILE, c, t, i, &t.map(own).unwrap_or_default()));
        }
        m
    };
    // (`planted` names no cell here: every record as committed.)
    assert!(judge("", None, None).is_empty(), "{:?}", judge("", None, None));
    let only = |name: &str, m: &[String], cell: &str, reasons: &[&str]| {
        let rel = regen_record_rel(PROFILE, cell);
        assert!(!m.is_empty() && m.iter().all(|x| x.starts_with(&rel)), "{name}: misses of other records: {m:?}");
        for r in reasons {
            assert!(m.iter().any(|x| x.contains(r)), "{name}: no miss for '{r}': {m:?}");
        }
        println!("{name}: {} miss(es), each of {rel}", m.len());
    };
    let text = &records[1].1;
    let cell = records[1].0;
    // The record's first figure that is a capacitance, x f (a deliberate test bug each).
    let line = text.lines().find(|l| l.contains("/rise_capacitance") && l.starts_with(LOW)).unwrap().to_string();
    let (head, y) = line.rsplit_once(" = ").unwrap();
    let y: f64 = y.parse().unwrap();
    let verdict = text.lines().find(|l| l.starts_with(&format!("verdict {LOW}:"))).unwrap().to_string();
    let scaled = |f: f64| text.replace(&line, &format!("{head} = {}", y * f));
    only("outcome 1.01% off, verdict pass", &judge(cell, Some(&scaled(1.0101)), None), cell, &["does not follow from its outcomes", "fails the Liberty gate"]);
    let fails = verdict.replace(" 0 outside", " 1 outside").replace(": pass", ": fail");
    only("outcome 1.01% off, verdict fail", &judge(cell, Some(&scaled(1.0101).replace(&verdict, &fails)), None), cell, &["fails the Liberty gate"]);
    let m = judge(cell, Some(&scaled(1.009)), None);
    assert!(m.iter().all(|x| x.contains("simulated now gives")), "0.9% off with its verdict: the gate and verdict hold: {m:?}");
    only("verdict fail over passing outcomes", &judge(cell, Some(&text.replace(&verdict, &fails)), None), cell, &["does not follow from its outcomes"]);
    only("other inputs", &judge(cell, Some(text), Some("0123456789abcdef")), cell, &["the inputs changed since the record was written"]);
    only("record removed", &judge(cell, None, None), cell, &["missing"]);
    only("garbled line", &judge(cell, Some(&text.replace(&line, &line.replace(" = ", " := "))), None), cell, &["not a line of the record"]);
    only("no verdict", &judge(cell, Some(&text.replace(&format!("{verdict}\n"), "")), None), cell, &["no verdict of tt_0p30V_25C"]);
    // A figure simulated now one digit off the record.
    let mut sub = own(text);
    sub[0].1[0].1 *= 1.000001;
    let m = regen_record_misses(&spec, PROFILE, cell, Some(text), &records[1].2, &sub);
    assert!(m.len() == 1 && m[0].contains("simulated now gives"), "{m:?}");
}

/// The regeneration gate of `runs` (cell, corner) of `profile`. CI: every cell's record holds
/// (its digest, its verdicts recomputed from its outcomes) and regen_subset simulated now gives
/// the recorded figures, the subset's own regeneration within the gate with its plants
/// (regeneration_misses). The release check: the whole regeneration sample at every corner of
/// `runs` within the gate, and each record written again, byte for byte the committed one.
fn regeneration_gate(kit: &Kit, profile: &str, runs: &[(&str, String)]) -> Vec<String> {
    let spec = spec();
    let release = common::release_check();
    let sample = if release { regeneration_sample() } else { regen_subset() };
    let (mut miss, outcomes) = regeneration_misses(kit, profile, runs, sample);
    for c in CELLS.iter().filter(|c| runs.iter().any(|r| r.0 == **c)) {
        let rel = regen_record_rel(profile, c);
        let committed = std::fs::read_to_string(repo_root().join(&rel)).ok();
        let inputs = regen_inputs(profile, c);
        let mine: Vec<(String, Vec<(String, f64)>)> = runs.iter().zip(&outcomes).filter(|(r, _)| r.0 == *c && (r.1 == LOW || r.1 == HIGH)).map(|(r, o)| (r.1.clone(), o.clone())).collect();
        if release {
            let fresh = regen_record_text(&spec, profile, c, &inputs, &mine);
            if committed.as_deref() != Some(fresh.as_str()) {
                let out = repo_root().join("build").join(&rel);
                std::fs::create_dir_all(out.parent().unwrap()).unwrap();
                std::fs::write(&out, &fresh).unwrap();
                miss.push(format!("{rel}: the regeneration run differs from it; commit {} as {rel} once it is judged", out.display()));
            }
        }
        miss.extend(regen_record_misses(&spec, profile, c, committed.as_deref(), &inputs, &mine));
    }
    miss
}

/// The sampled regeneration of `runs` (cell, corner) of `profile`, each from its committed
/// Liberty, against the Liberty gate of the committed figures (1% or 0.5 ps), every word the
/// same: the misses, every run judged. All at once, each on a quarter of the workers: a sample
/// keeps few busy. Each run's cost line is recorded (record_cost); the planted cases (a pin
/// capacitance 1.01% high and a leakage 1.01% low of the regenerated figure fail alone, 0.9%
/// passes, a figure outside the sample is not compared) are asserted on each.
fn regeneration_misses(kit: &Kit, profile: &str, runs: &[(&str, String)], sample: characterization::Sample) -> (Vec<String>, Vec<Vec<(String, f64)>>) {
    let spec = spec();
    let g = &spec.gates;
    let workers = (characterization::default_workers() / 4).max(1);
    let (t0, cpu0) = (std::time::Instant::now(), children_cpu_s());
    let chars: Vec<_> = std::thread::scope(|s| {
        let handles: Vec<_> = runs.iter().map(|(c, corner)| s.spawn(|| sampled_run_in(&spec, kit, profile, c, corner, &committed_in(profile, c, corner), sample.clone(), characterization::Accuracy::default(), workers, "regen"))).collect();
        handles.into_iter().map(|h| h.join().unwrap()).collect()
    });
    println!("{profile}: sampled regeneration of {} corners: {:.1} s wall, {:.0} CPU-s in child processes", runs.len(), t0.elapsed().as_secs_f64(), children_cpu_s() - cpu0);
    let mut miss = Vec::new();
    let mut outcomes = Vec::new();
    for ((c, corner), ch) in runs.iter().zip(&chars) {
        record_cost(&if profile == PROFILE { ch.cost_line() } else { format!("{profile}: {}", ch.cost_line()) });
        let new = liberty::parse(&liberty::write(&spec, ch).unwrap()).unwrap();
        let old = committed_in(profile, c, corner);
        let (m, n) = liberty::compare_sampled(&old, &new, g.liberty_rel, g.liberty_abs_ns);
        println!("{c} {corner} ({profile}): {n} sampled figures, {} outside the gate", m.len());
        if !m.is_empty() {
            miss.push(format!("{c} {corner} ({profile}): regenerated figures outside the gate of the committed Liberty:\n{}", m.join("\n")));
        }
        if n < 20 {
            miss.push(format!("{c} {corner} ({profile}): only {n} figures sampled"));
        }
        outcomes.push(regen_outcomes(&spec, ch));
        // Planted in the committed file: a pin capacitance 1.01% high and a leakage 1.01% low of
        // the regenerated figure fail alone, 0.9% passes; a table figure outside the sample
        // doubled is not compared.
        let figs = liberty::figures(&new);
        let at = |needle: &str| figs.iter().find(|(p, x)| x.is_finite() && p.contains(needle)).unwrap().clone();
        let (cap, leak) = (at("/rise_capacitance"), at("leakage_power("));
        // Each plant is judged by the misses that name its figure, the others as they were
        // (where the committed file already misses the gate, its misses stay).
        let misses = |p: &Group| liberty::compare_sampled(p, &new, g.liberty_rel, g.liberty_abs_ns).0;
        let names = |m: &[String], path: &str| m.iter().filter(|x| x.starts_with(&format!("{path}:"))).count();
        let others = |m: &[String], path: &str| m.len() - names(m, path);
        let m0 = misses(&old);
        for (path, f, must_fail, what) in [
            (&cap.0, cap.1 * 1.0101, true, "1.01% high"),
            (&leak.0, leak.1 * 0.9899, true, "1.01% low"),
            (&cap.0, cap.1 * 1.009, false, "0.9% high"),
        ] {
            let m = misses(&planted(&old, path, &|_| f));
            assert_eq!(names(&m, path), usize::from(must_fail), "{c} {corner} ({profile}): {path} {what} {}", if must_fail { "passed" } else { "failed" });
            assert_eq!(others(&m, path), others(&m0, path), "{c} {corner} ({profile}): {path} {what} changed the other misses");
        }
        let outside = figs.iter().find(|(p, x)| !x.is_finite() && p.contains("/values[")).unwrap().0.clone();
        assert_eq!(misses(&planted(&old, &outside, &|x| 2.0 * x)), m0, "{c} {corner} ({profile}): a figure outside the sample was compared");
    }
    (miss, outcomes)
}

/// The nominal profile's regeneration sample: every cell at tt_1p20V_25C (the profile's home
/// corner) regenerated from its committed Liberty at the regeneration sample, on the netlist
/// the characterizer takes for the nominal cell (drawn with the nominal sizing, folded, and
/// extracted), within the Liberty gate (1% or 0.5 ps), every word the same; the planted cases
/// of liberty_regenerates_within_the_gate failing. Run folders: build/tests/liberty/nominal/.
/// Prints what each cell's netlist and sample cost.
#[test]
fn nominal_liberty_regenerates_within_the_gate() {
    let Some(kit) = kit() else { return };
    let home = spec().profile(NOMINAL).unwrap().home_corners[0].clone();
    assert_eq!(home, HIGH, "the nominal home corner");
    // The netlists first, one cell after another, each one's cost alone.
    for c in CELLS {
        let (t0, cpu0) = (std::time::Instant::now(), children_cpu_s());
        let n = netlist_in(NOMINAL, c);
        println!("{c} ({NOMINAL}): netlist {} ({}): {:.1} s wall, {:.1} CPU-s in child processes", n.path.display(), n.origin, t0.elapsed().as_secs_f64(), children_cpu_s() - cpu0);
        assert!(n.origin.contains(&format!("sized for {NOMINAL}")), "{c}: the netlist is not the nominal cell's: {}", n.origin);
    }
    let runs: Vec<(&str, String)> = CELLS.iter().map(|c| {
        assert!(committed_corners_in(NOMINAL, c).contains(&home), "{c} ({NOMINAL}): no committed Liberty at {home}");
        (*c, home.clone())
    }).collect();
    let miss = regeneration_gate(&kit, NOMINAL, &runs);
    assert!(miss.is_empty(), "{}", miss.join("\n"));
}

/// The gate of a whole regeneration (liberty::compare), on the committed files: one figure
/// 1.01% high and one 1.01% low of it fail; 0.9% passes; a small time 0.51 ps off fails,
/// 0.49 ps passes.
#[test]
fn regeneration_gate_holds_just_past_its_limits() {
    // The 0.5 ps plants run on every Liberty file that has a time under 40 ps: every 1.2 V
    // corner's (a 0.3 V corner's times are ns); none is passed over (issue 18, item 6).
    let spec = spec();
    let corners = skaff::views::liberty_corners(&spec, PROFILE).unwrap();
    let fast: Vec<&String> = corners.iter().filter(|c| spec.corner(c).unwrap().vdd > 1.0).collect();
    let with_small = regeneration_gate_plants(PROFILE);
    for c in CELLS {
        for corner in &fast {
            assert!(with_small.iter().any(|(x, y)| x == c && y == *corner), "{c} ({PROFILE} {corner}): no time under 40 ps for the 0.5 ps plants");
        }
    }
}

/// regeneration_gate_holds_just_past_its_limits on every committed Liberty of `profile`;
/// returns the cells and corners whose file had a small time (under 40 ps) for the 0.5 ps plants.
fn regeneration_gate_plants(profile: &str) -> Vec<(String, String)> {
    let spec = spec();
    let g = &spec.gates;
    let mut with_small = Vec::new();
    for c in CELLS {
        let r = roles(c);
        for corner in committed_corners_in(profile, c) {
            let lib = committed_in(profile, c, &corner);
            let (q, edge) = (&r.outputs[0].0, format!("{}_edge", clock_edge(c)));
            let big = figure_path(&lib, q, &edge, "cell_rise", 6, 6);
            let other = figure_path(&lib, q, &edge, "cell_fall", 5, 5);
            let f = |p: &Group| liberty::compare(p, &lib, g.liberty_rel, g.liberty_abs_ns).len();
            assert_eq!(f(&lib), 0);
            assert_eq!(f(&planted(&lib, &big, &|x| x * 1.0101)), 1, "{c} ({profile} {corner}): a figure 1.01% high passed");
            assert_eq!(f(&planted(&lib, &other, &|x| x * 0.9899)), 1, "{c} ({profile} {corner}): a figure 1.01% low passed");
            assert_eq!(f(&planted(&lib, &big, &|x| x * 1.009)), 0, "{c} ({profile} {corner}): a figure 0.9% high failed");
            assert_eq!(f(&planted(&lib, &other, &|x| x * 0.991)), 0, "{c} ({profile} {corner}): a figure 0.9% low failed");
            let small = liberty::figures(&lib).into_iter().filter(|(p, x)| p.contains("/timing(") && p.contains("/values[") && x.abs() < 0.04 && x.abs() > 0.0).map(|f| f.0).next();
            if let Some(small) = small {
                assert_eq!(f(&planted(&lib, &small, &|x| x + 0.00051)), 1, "{c} ({profile} {corner}): a small time 0.51 ps off passed");
                assert_eq!(f(&planted(&lib, &small, &|x| x + 0.00049)), 0, "{c} ({profile} {corner}): a small time 0.49 ps off failed");
                assert_eq!(f(&planted(&lib, &small, &|x| x - 0.00051)), 1, "{c} ({profile} {corner}): a small time 0.51 ps low passed");
                assert_eq!(f(&planted(&lib, &small, &|x| x - 0.00049)), 0, "{c} ({profile} {corner}): a small time 0.49 ps low failed");
                with_small.push((c.to_string(), corner.clone()));
            }
        }
    }
    with_small
}

/// The regeneration gate's plants (regeneration_gate_holds_just_past_its_limits) on every
/// committed nominal Liberty, each of which has a time under 40 ps for the 0.5 ps plants.
#[test]
fn nominal_regeneration_gate_holds_just_past_its_limits() {
    let corners = skaff::views::liberty_corners(&spec(), NOMINAL).unwrap();
    let n = regeneration_gate_plants(NOMINAL).len();
    assert_eq!(n, CELLS.len() * corners.len(), "{NOMINAL}: {n} Liberty files with a time under 40 ps, {} cells at {corners:?}", CELLS.len());
}

/// The cell, corner and search of the regeneration plants: dfr_1's setup on D rising at
/// (1, 2) is moved one step of its grid, its hold on D falling at (2, 1) halved.
const FRESH_CORNER: &str = LOW;

/// The sample of the fresh run: the two planted searches of every constraint table and the
/// middle delay point.
fn fresh_sample() -> characterization::Sample {
    characterization::Sample { delay: vec![(3, 3)], constraint: vec![(1, 2), (2, 1)], pulse: vec![1] }
}

/// A sampled run from scratch gives the committed figures bit for bit, and a regeneration from
/// planted committed figures (one moved a step of its grid, one halved) finds the fresh run's
/// figures again: dfr_1 of sensor-0v3 at its home corner, and of nominal at its (tt 1.2 V).
/// The release check's: CI regenerates from the committed figures only.
#[test]
fn a_regeneration_from_committed_figures_equals_a_fresh_run() {
    if common::release_check_only("a sampled run from scratch equals the committed figures and a regeneration from planted ones") {
        return;
    }
    let Some(kit) = kit() else { return };
    for (profile, corner) in [(PROFILE, FRESH_CORNER), (NOMINAL, HIGH)] {
        fresh_run_equals_the_committed_figures(&kit, profile, corner);
    }
}

fn fresh_run_equals_the_committed_figures(kit: &Kit, profile: &str, corner: &str) {
    use characterization::search::{Check, Search};
    let spec = spec();
    let n = netlist_in(profile, DFR);
    let workers = characterization::default_workers();
    let acc = characterization::Accuracy::default();
    // A fresh sampled run: every search from scratch.
    let mut opts = characterization::Options::new(workers, run_root(profile).join("fresh"));
    opts.accuracy = acc;
    opts.sample = Some(fresh_sample());
    let fresh = characterization::characterize(&spec, kit, DFR, &n, corner, &opts).unwrap();
    record_cost(&fresh.cost_line());
    let fresh_lib = liberty::parse(&liberty::write(&spec, &fresh).unwrap()).unwrap();
    let committed_lib = committed_in(profile, DFR, corner);
    // The committed figures at the sample are the fresh run's, bit for bit.
    let (miss, compared) = liberty::compare_sampled(&committed_lib, &fresh_lib, 0.0, 0.0);
    assert!(miss.is_empty(), "{DFR} {corner} ({profile}): a fresh run differs from the committed Liberty:\n{}", miss.join("\n"));
    assert!(compared >= 40, "only {compared} figures compared");
    // Planted committed figures: one moved one step of its search's grid, one halved.
    let r = roles(DFR);
    let moved = Search { check: Check::Setup { pin: "D".into(), to: true }, rel: 1, con: 2 };
    let halved = Search { check: Check::Hold { pin: "D".into(), to: false }, rel: 2, con: 1 };
    let h = fresh.grid_step(&moved).expect("the moved search's grid");
    let lib = &committed_lib;
    let path_of = |s: &Search, group: &str, table: &str| figure_path(&lib, "D", group, table, s.rel, s.con);
    let mut plants = lib.clone();
    let moved_path = path_of(&moved, &format!("setup_{}", clock_edge(DFR)), "rise_constraint");
    let halved_path = path_of(&halved, &format!("hold_{}", clock_edge(DFR)), "fall_constraint");
    assert!(liberty::map_figure(&mut plants, &moved_path, &|x| x + h / NS));
    assert!(liberty::map_figure(&mut plants, &halved_path, &|x| x / 2.0));
    assert_eq!(liberty::search_figure(&plants, &r, &moved).map(|x| (x - liberty::search_figure(lib, &r, &moved).unwrap()) / h).map(|k| k.round()), Some(1.0));
    let regen = sampled_run_in(&spec, kit, profile, DFR, corner, &plants, fresh_sample(), acc, workers, "planted_committed");
    record_cost(&regen.cost_line());
    let regen_lib = liberty::parse(&liberty::write(&spec, &regen).unwrap()).unwrap();
    // The moved figure is found again and corrected, the halved one too: the fresh run's
    // figures, bit for bit.
    let (miss, _) = liberty::compare_sampled(&fresh_lib, &regen_lib, 0.0, 0.0);
    assert!(miss.is_empty(), "{profile}: a regeneration from planted figures differs from the fresh run:\n{}", miss.join("\n"));
    // The gate catches the halved figure (and only it: a step of the grid is within 1%).
    let (miss, _) = liberty::compare_sampled(&plants, &regen_lib, spec.gates.liberty_rel, spec.gates.liberty_abs_ns);
    assert_eq!(miss.len(), 1, "{profile}: the regeneration gate against the planted figures: {miss:?}");
    assert!(miss[0].contains("hold_rising") && miss[0].contains("fall_constraint"), "the gate names another figure: {}", miss[0]);
    // A regeneration costs its searches about two runs each (a pulse width three).
    assert!(regen.searches.1 < fresh.searches.1 / 2, "{profile}: the regeneration ran {} search steps, the fresh run {}", regen.searches.1, fresh.searches.1);
}

/// The convergence gate: halving every step and doubling every settling window move no
/// figure by more than 0.5%, a time (ns) by no more than 0.5 ps where that is more, and a
/// constraint or pulse width by no more than two steps of its search's grid (the resolution the
/// spec's bisection_steps give it) where that is more. `time`: the figure is a time;
/// `grid_step_ns`: its search's grid step.
fn converged(v0: f64, v: f64, time: bool, grid_step_ns: Option<f64>) -> bool {
    let mut tol = 0.005 * v0.abs();
    if time {
        tol = tol.max(0.0005).max(2.0 * grid_step_ns.unwrap_or(0.0));
    }
    (v - v0).abs() <= tol
}

/// A figure path of a time: a delay, transition, constraint or pulse-width table.
fn is_time(path: &str) -> bool {
    ["/cell_rise(", "/cell_fall(", "/rise_transition(", "/fall_transition(", "_constraint("].iter().any(|t| path.contains(t))
}

/// The sample of the convergence check: for dfr_1 (every entry type) three delay points (a
/// slow input into the lightest load, where the step matters most, the middle, a fast input
/// into the heaviest load), two points of
/// every constraint table (off the diagonal) and two slews of every pulse width; for another
/// cell one delay point and one point of every constraint table (the entry types it adds:
/// setup and hold on DE, SE and SI, the preset arc and SET_B's recovery and removal), and for
/// dfrs_1 one slew of every pulse width (SET_B's, the pulse width it adds). Every pin
/// capacitance and leakage.
fn convergence_sample(cell: &str) -> characterization::Sample {
    if cell == DFR {
        characterization::Sample { delay: vec![(6, 0), (3, 3), (0, 6)], constraint: vec![(0, 3), (3, 0)], pulse: vec![0, 3] }
    } else {
        characterization::Sample { delay: vec![(3, 3)], constraint: vec![(0, 3)], pulse: if cell == DFRS { vec![0] } else { Vec::new() } }
    }
}

/// The profiles, cells and corners of the convergence check: every sensor-0v3 cell at both tt
/// corners and every nominal cell at its tt corner, 1.2 V (every entry type and every
/// definition of a figure on the cell that brings it: dfr_1 a flop with clear, dfre_1's DE held
/// against D within the push-out, dfrs_1's preset arc and SET_B's checks, sdfr_1's SE and SI;
/// in the nominal profile on the cells its sizing draws, with their folds).
fn convergence_runs() -> Vec<(&'static str, &'static str, &'static str)> {
    let sensor = CELLS.iter().flat_map(|c| [(PROFILE, *c, LOW), (PROFILE, *c, HIGH)]);
    sensor.chain(CELLS.iter().map(|c| (NOMINAL, *c, HIGH))).collect()
}

/// The convergence check's two runs of each sample: every step halved, every settling window
/// doubled.
const CONVERGENCE_ACCURACIES: [(&str, characterization::Accuracy); 2] = [("step x0.5", characterization::Accuracy { step: 0.5, settle: 1.0 }), ("settling x2", characterization::Accuracy { step: 1.0, settle: 2.0 })];

/// The record of the last convergence run: the digest of its inputs, then one line a cell,
/// corner and accuracy (the figures sampled, the largest change). Written by the release
/// check's run (build/tests/liberty/convergence.txt), committed here.
const CONVERGENCE_RECORD: &str = "tests/cases/liberty/convergence.txt";

/// The source of this file's items that decide the convergence verdict (the sample, the runs,
/// the accuracies, the criterion, how a run is set up and read), each from its first line to
/// its end.
fn convergence_code() -> String {
    items_code(&["fn convergence_sample(", "fn convergence_runs(", "const CONVERGENCE_ACCURACIES", "fn converged(", "fn is_time(", "fn sampled(", "fn sampled_run_in(", "fn convergence_lines(", "fn convergence_results(", "fn convergence_subset_misses("])
}

/// The source of this file's items that start with `heads`, each from its first line to its
/// end (a const to its `;`, a function to its closing brace), in that order.
fn items_code(heads: &[&str]) -> String {
    let text = std::fs::read_to_string(repo_root().join("crates/skaff/tests/liberty.rs")).unwrap();
    let mut out = String::new();
    for head in heads {
        let at = text.find(&format!("\n{head}")).unwrap_or_else(|| panic!("tests/liberty.rs: no item '{head}'")) + 1;
        let end = if head.starts_with("const") { text[at..].find(";\n").unwrap() + 2 } else { text[at..].find("\n}\n").unwrap() + 3 };
        out.push_str(&text[at..at + end]);
    }
    out
}

/// The digest of what the convergence verdict depends on: the committed Liberty of every
/// sampled corner, whole (its provenance line names the netlist, code, models, spec and
/// settings it was made from, which tests/provenance.rs holds to the inputs now), and
/// convergence_code.
fn convergence_inputs(runs: &[(&str, &str, &str)]) -> String {
    skaff::provenance::digest_parts(&convergence_parts(runs))
}

/// The parts of convergence_inputs, each named by its path relative to the repository's top
/// folder (the digest must not depend on where the repository is checked out).
fn convergence_parts(runs: &[(&str, &str, &str)]) -> Vec<(String, Vec<u8>)> {
    let mut parts = Vec::new();
    for (profile, c, corner) in runs {
        let path = committed_path_in(profile, c, corner);
        let rel = path.strip_prefix(repo_root()).unwrap_or(&path).display().to_string();
        parts.push((rel, std::fs::read(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))));
    }
    parts.push(("convergence code".to_string(), convergence_code().into_bytes()));
    parts
}

/// What is wrong with a committed record against the inputs now (`inputs`): no or a garbled
/// inputs line, other inputs, no summary of a run or two, a line of no run, a figure line that
/// cannot be read, a summary that does not follow from its figures (convergence_lines), or a
/// run whose figures are not converged; empty when it holds.
fn convergence_record_misses(record: &str, inputs: &str, runs: &[(&str, &str, &str)]) -> Vec<String> {
    let mut misses = Vec::new();
    let again = format!("run `SKAFF_RELEASE_CHECK=1 cargo test --release -p skaff --test liberty committed_figures_are_converged` and commit build/tests/liberty/convergence.txt as {CONVERGENCE_RECORD}");
    let body: Vec<&str> = record.lines().filter(|l| !l.starts_with('#') && !l.trim().is_empty()).collect();
    match body.first().and_then(|l| l.strip_prefix("inputs ")) {
        None => misses.push(format!("{CONVERGENCE_RECORD}: no inputs line; {again}")),
        Some(d) if d.len() != 16 || !d.chars().all(|c| c.is_ascii_hexdigit()) => misses.push(format!("{CONVERGENCE_RECORD}: inputs '{d}' is not a 16-digit digest; {again}")),
        Some(d) if d != inputs => misses.push(format!("{CONVERGENCE_RECORD}: the inputs changed since the convergence run (recorded {d}, now {inputs}): the committed Liberty of a sampled corner or the check's code; {again}")),
        _ => {}
    }
    let heads: Vec<(String, &str, &str, &str)> = runs.iter().flat_map(|&(profile, c, corner)| CONVERGENCE_ACCURACIES.iter().map(move |(tag, _)| (format!("skaff_{c} {profile} {corner} {tag}"), profile, c, corner))).collect();
    let mut summaries: BTreeMap<&str, Vec<&str>> = BTreeMap::new();
    let mut figures: BTreeMap<&str, Vec<(String, f64, Option<f64>)>> = BTreeMap::new();
    for l in body.iter().skip(usize::from(body.first().is_some_and(|l| l.starts_with("inputs ")))) {
        let figure = heads.iter().find_map(|(h, ..)| l.strip_prefix(&format!("{h} :: ")).map(|rest| (h.as_str(), rest)));
        if let Some((h, rest)) = figure {
            let parsed = rest.rsplit_once(" grid ").and_then(|(pv, g)| {
                let (p, v) = pv.rsplit_once(" = ")?;
                let g = if g == "none" { None } else { Some(g.parse::<f64>().ok()?) };
                Some((p.to_string(), v.parse::<f64>().ok()?, g))
            });
            match parsed {
                Some(f) => figures.entry(h).or_default().push(f),
                None => misses.push(format!("{CONVERGENCE_RECORD}: a figure line that cannot be read: '{l}'")),
            }
        } else if let Some((h, ..)) = heads.iter().find(|(h, ..)| l.starts_with(&format!("{h}: "))) {
            summaries.entry(h.as_str()).or_default().push(l);
        } else {
            misses.push(format!("{CONVERGENCE_RECORD}: a line that is no run of the check: '{l}'"));
        }
    }
    for (h, profile, c, corner) in &heads {
        let lines = summaries.get(h.as_str()).cloned().unwrap_or_default();
        match lines.len() {
            1 => {}
            0 => {
                misses.push(format!("{CONVERGENCE_RECORD}: no line of {h}; {again}"));
                continue;
            }
            n => {
                misses.push(format!("{CONVERGENCE_RECORD}: {n} lines of {h}; {again}"));
                continue;
            }
        }
        let figs = figures.get(h.as_str()).cloned().unwrap_or_default();
        let now = convergence_lines(h, &committed_in(profile, c, corner), &figs).remove(0);
        if lines[0] != now {
            misses.push(format!("{CONVERGENCE_RECORD}: the summary of {h} does not follow from its figures: written '{}', the figures give '{now}'", lines[0]));
        }
        if !now.contains(" sampled figures, converged; ") || figs.len() < if *c == DFR { 60 } else { 20 } {
            misses.push(format!("{CONVERGENCE_RECORD}: {h} is not converged: {now}"));
        }
    }
    misses
}

/// The record's lines of one run (`head`: "skaff_<cell> <profile> <corner> <accuracy>") from
/// its figures (path, value, grid step), each judged against the committed Liberty: the
/// summary line (how many figures, converged or not, the largest change), then one line a
/// figure, `<head> :: <path> = <value> grid <step or none>`. The summary follows from the
/// figures alone, so that CI recomputes it from the record.
fn convergence_lines(head: &str, committed: &Group, figs: &[(String, f64, Option<f64>)]) -> Vec<String> {
    let committed_figs: BTreeMap<String, f64> = liberty::figures(committed).into_iter().collect();
    let mut unconverged = 0;
    let mut changes: Vec<(f64, String)> = Vec::new();
    for (path, v, h) in figs {
        let v0 = committed_figs.get(path).copied().unwrap_or(f64::NAN);
        if !converged(v0, *v, is_time(path), *h) {
            unconverged += 1;
        }
        changes.push(((v - v0).abs() / v0.abs().max(1e-30), format!("{path}: {v0} -> {v}")));
    }
    changes.sort_by(|a, b| b.0.total_cmp(&a.0));
    let verdict = if unconverged == 0 { "converged".to_string() } else { format!("NOT converged ({unconverged} figures)") };
    let largest = changes.first().map_or("none".to_string(), |(rel, what)| format!("{:.3}% ({what})", 100.0 * rel));
    let mut lines = vec![format!("{head}: {} sampled figures, {verdict}; largest change {largest}", figs.len())];
    for (path, v, h) in figs {
        lines.push(format!("{head} :: {path} = {v} grid {}", h.map_or("none".to_string(), |h| h.to_string())));
    }
    lines
}

/// The run of the convergence check that CI simulates again on every landing, the same for
/// every commit: dfr_1 of sensor-0v3 at tt 0.3 V with every step halved, at regen_subset's
/// points (a delay point, every pin capacitance and leakage).
const CONVERGENCE_SUBSET: (&str, &str, &str, usize) = (PROFILE, DFR, LOW, 0);

/// The figures of CONVERGENCE_SUBSET simulated now (`figs`) against the record's figures of that
/// run: each recorded with the same value and grid step, bit for bit.
fn convergence_subset_misses(record: &str, figs: &[(String, f64, Option<f64>)]) -> Vec<String> {
    let (profile, c, corner, k) = CONVERGENCE_SUBSET;
    let head = format!("skaff_{c} {profile} {corner} {}", CONVERGENCE_ACCURACIES[k].0);
    let lines = convergence_lines(&head, &committed_in(profile, c, corner), figs);
    let mut misses = Vec::new();
    for l in &lines[1..] {
        if !record.lines().any(|r| r == l) {
            let path = l.split(" :: ").nth(1).and_then(|r| r.rsplit_once(" = ")).map(|x| x.0).unwrap_or(l);
            let was = record.lines().find(|r| r.starts_with(&format!("{head} :: {path} = "))).unwrap_or("no line");
            misses.push(format!("{CONVERGENCE_RECORD}: {head}: simulated now '{l}', the record '{was}'"));
        }
    }
    misses
}

/// Runs the convergence sample of every run at both accuracies: the record's lines
/// (convergence_lines, a run after another).
fn convergence_results(spec: &Spec, kit: &Kit, runs: &[(&str, &str, &str)]) -> Vec<String> {
    // Every cell, corner and accuracy at once, each on a quarter of the workers: a sample
    // keeps few busy, and one after another they were the Liberty step's longest path.
    let all: Vec<(&str, &str, &str, &str, characterization::Accuracy)> = runs.iter().flat_map(|&(profile, c, corner)| CONVERGENCE_ACCURACIES.iter().map(move |(tag, acc)| (profile, c, corner, *tag, *acc))).collect();
    let workers = (characterization::default_workers() / 4).max(1);
    let chars: Vec<_> = std::thread::scope(|s| {
        let handles: Vec<_> = all
            .iter()
            .map(|(profile, c, corner, tag, acc)| s.spawn(|| sampled_run_in(spec, kit, profile, c, corner, &committed_in(profile, c, corner), convergence_sample(c), *acc, workers, &format!("converged/{}", tag.replace(' ', "_")))))
            .collect();
        handles.into_iter().map(|h| h.join().unwrap()).collect()
    });
    let mut lines = Vec::new();
    for ((profile, c, corner, tag, _), ch) in all.iter().zip(&chars) {
        println!("{tag}: {}", ch.cost_line());
        let figs = sampled(spec, ch);
        assert!(figs.len() >= if *c == DFR { 60 } else { 20 }, "{c} {profile} {corner}: only {} figures sampled", figs.len());
        let run = convergence_lines(&format!("skaff_{c} {profile} {corner} {tag}"), &committed_in(profile, c, corner), &figs);
        println!("{}", run[0]);
        lines.extend(run);
    }
    lines
}

/// The figures of `ch` at the sample's points, by Liberty path, with each search figure's grid
/// step (ns).
fn sampled(spec: &Spec, ch: &characterization::Characterization) -> Vec<(String, f64, Option<f64>)> {
    let lib = liberty::parse(&liberty::write(spec, ch).unwrap()).unwrap();
    let steps: BTreeMap<String, f64> = ch.grids.iter().filter_map(|(s, g)| liberty::search_path(&lib, &ch.roles, s).map(|p| (p, g.h() / NS))).collect();
    liberty::figures(&lib)
        .into_iter()
        .filter(|(p, x)| x.is_finite() && (p.contains("/values[") || p.contains("capacitance") || p.contains("leakage")))
        .map(|(p, x)| {
            let h = steps.get(&p).copied();
            (p, x, h)
        })
        .collect()
}

/// The committed Liberty's figures are converged: a sample of every cell at both tt corners,
/// run with every step halved and with every settling window doubled, each figure within 0.5%
/// (a time: or 0.5 ps; a constraint or pulse width: or two steps of its search's grid) of the
/// committed one. The characterizer is deterministic, so the verdict is a function of its
/// inputs (convergence_inputs): on every landing CI holds the committed record of the last run
/// (tests/cases/liberty/convergence.txt) to the inputs now and simulates nothing; the release
/// check runs the samples again and its record must equal the committed one byte for byte.
#[test]
fn committed_figures_are_converged() {
    let runs = convergence_runs();
    let inputs = convergence_inputs(&runs);
    let committed_record = std::fs::read_to_string(repo_root().join(CONVERGENCE_RECORD)).unwrap_or_else(|e| panic!("{CONVERGENCE_RECORD}: {e}"));
    let mut misses = convergence_record_misses(&committed_record, &inputs, &runs);
    if !common::release_check() {
        // CI: the fixed run simulated again at regen_subset's points.
        let Some(kit) = kit() else { return };
        let (profile, c, corner, k) = CONVERGENCE_SUBSET;
        let ch = sampled_run_in(&spec(), &kit, profile, c, corner, &committed_in(profile, c, corner), regen_subset(), CONVERGENCE_ACCURACIES[k].1, characterization::default_workers(), "converged/subset");
        let figs = sampled(&spec(), &ch);
        assert!(figs.len() >= 20, "the convergence subset sampled {} figures", figs.len());
        println!("the convergence subset: {} figures simulated again ({})", figs.len(), ch.cost_line());
        misses.extend(convergence_subset_misses(&committed_record, &figs));
    }
    if common::release_check() {
        let Some(kit) = kit() else { return };
        let fresh = format!(
            "# The convergence check of the committed Liberty (tests/liberty.rs, committed_figures_are_converged):\n\
             # a summary line a cell, corner and accuracy of the check's sample, then a line a figure of it.\ninputs {inputs}\n{}\n",
            convergence_results(&spec(), &kit, &runs).join("\n")
        );
        let out = repo_root().join("build/tests/liberty/convergence.txt");
        std::fs::create_dir_all(out.parent().unwrap()).unwrap();
        std::fs::write(&out, &fresh).unwrap();
        assert!(fresh == committed_record, "{}: the convergence run differs from {CONVERGENCE_RECORD}; commit it as that file once it is judged:\n{fresh}", out.display());
    } else {
        println!("{}", committed_record.trim_end());
    }
    assert!(misses.is_empty(), "{}", misses.join("\n"));
    // Planted, just past the gate: 0.6% off fails, 0.4% passes; a constraint a little more than
    // two grid steps off fails, a little less passes; a time near zero 0.4 ps off passes, 0.6 ps
    // fails; an energy or a capacitance near zero has no such floor (0.6% fails).
    assert!(!converged(100.0, 100.6, true, None) && converged(100.0, 100.4, true, None));
    assert!(!converged(10.0, 10.0 + 0.91, true, Some(0.45)) && converged(10.0, 10.0 + 0.89, true, Some(0.45)));
    assert!(converged(0.01, 0.0104, true, None) && !converged(0.01, 0.0106, true, None));
    assert!(!converged(0.01, 0.01006, false, None) && converged(0.01, 0.01004, false, None));
    assert!(is_time("x/timing(CLK,setup_rising,)/rise_constraint(constraint_4x4)/values[3]") && !is_time("x/internal_power(CLK,,)/rise_power(power_7x7)/values[6]") && !is_time("x/pin(D)/capacitance[0]"));
}

/// The record's judgement: the committed record passes; a record without its inputs line, with
/// a garbled or another digest (a sampled corner's Liberty changed by one byte), without a
/// run's line, with a line doubled or with a line of no run fails, naming what.
#[test]
fn a_convergence_record_of_other_inputs_fails() {
    let runs = convergence_runs();
    let inputs = convergence_inputs(&runs);
    let record = std::fs::read_to_string(repo_root().join(CONVERGENCE_RECORD)).unwrap();
    assert!(convergence_record_misses(&record, &inputs, &runs).is_empty(), "{:?}", convergence_record_misses(&record, &inputs, &runs));
    let line = record.lines().find(|l| l.starts_with("inputs ")).unwrap().to_string();
    let first_run = record.lines().find(|l| l.starts_with("skaff_")).unwrap().to_string();
    // A deliberate test bug each: the record damaged.
    let cases = [
        ("no inputs line", record.replacen(&format!("{line}\n"), "", 1), "no inputs line"),
        ("garbled digest", record.replacen(&line, &format!("{line}x"), 1), "not a 16-digit digest"),
        ("no run line", record.replacen(&format!("{first_run}\n"), "", 1), "no line of skaff_dfr_1 sensor-0v3 tt_0p30V_25C step x0.5"),
        ("a run line doubled", record.replacen(&first_run, &format!("{first_run}\n{first_run}"), 1), "2 lines of skaff_dfr_1"),
        ("a line of no run", format!("{record}skaff_dfr_1 sensor-0v3 tt_0p31V_25C step x0.5: 1 sampled figures, converged; largest change 0.000% (x)\n"), "a line that is no run"),
    ];
    for (name, text, reason) in cases {
        let m = convergence_record_misses(&text, &inputs, &runs);
        assert!(m.len() == 1 && m[0].contains(reason), "{name}: {m:?}");
    }
    // A deliberate test bug each, on the figures the summaries follow from: the run's largest
    // change doubled in its figure line (its summary no longer follows; 0.5% of the committed
    // figure passes the criterion only for a time near zero: the criterion fails too where it
    // moves a figure past it), a figure line garbled, and a figure of the run CI simulates again
    // one digit off (its subset no longer matches, whatever the summary).
    let head = format!("skaff_{DFR} {PROFILE} {LOW} step x0.5");
    let summary = record.lines().find(|l| l.starts_with(&format!("{head}: "))).unwrap();
    let largest = summary.split("largest change ").nth(1).and_then(|r| r.split(" (").nth(1)).and_then(|r| r.split(':').next()).unwrap().to_string();
    let fig = record.lines().find(|l| l.starts_with(&format!("{head} :: {largest} = "))).unwrap().to_string();
    let (pv, g) = fig.rsplit_once(" grid ").unwrap();
    let (p, v) = pv.rsplit_once(" = ").unwrap();
    let v: f64 = v.parse().unwrap();
    let v0 = liberty::figures(&committed(DFR, LOW)).into_iter().find(|f| f.0 == p.split(" :: ").nth(1).unwrap()).unwrap().1;
    let moved = format!("{p} = {} grid {g}", v0 + 2.0 * (v - v0));
    let m = convergence_record_misses(&record.replacen(&fig, &moved, 1), &inputs, &runs);
    assert!(m.iter().any(|x| x.contains(&format!("the summary of {head} does not follow from its figures"))), "{m:?}");
    let m = convergence_record_misses(&record.replacen(&fig, &fig.replace(" = ", " := "), 1), &inputs, &runs);
    assert!(m.iter().any(|x| x.contains("a figure line that cannot be read")), "{m:?}");
    // The subset: the record's own figures of the run as if simulated now pass, one off fails.
    let (sp, sc, scorner, sk) = CONVERGENCE_SUBSET;
    let shead = format!("skaff_{sc} {sp} {scorner} {}", CONVERGENCE_ACCURACIES[sk].0);
    let mut figs: Vec<(String, f64, Option<f64>)> = record
        .lines()
        .filter_map(|l| l.strip_prefix(&format!("{shead} :: ")))
        .take(8)
        .map(|r| {
            let (pv, g) = r.rsplit_once(" grid ").unwrap();
            let (p, v) = pv.rsplit_once(" = ").unwrap();
            (p.to_string(), v.parse().unwrap(), if g == "none" { None } else { Some(g.parse().unwrap()) })
        })
        .collect();
    assert!(convergence_subset_misses(&record, &figs).is_empty(), "{:?}", convergence_subset_misses(&record, &figs));
    let k = figs.iter().position(|f| f.1 != 0.0).expect("a figure that is not zero");
    figs[k].1 *= 1.000001;
    let m = convergence_subset_misses(&record, &figs);
    assert!(m.len() == 1 && m[0].contains("simulated now"), "{m:?}");
    // A deliberate test bug: one sampled corner's committed Liberty one byte longer.
    let planted = committed_path(DFRS, HIGH).strip_prefix(repo_root()).unwrap().display().to_string();
    let mut parts = convergence_parts(&runs);
    parts.iter_mut().find(|(p, _)| *p == planted).unwrap().1.push(b' ');
    let other = skaff::provenance::digest_parts(&parts);
    assert_ne!(other, inputs);
    let m = convergence_record_misses(&record, &other, &runs);
    assert!(m.len() == 1 && m[0].contains("the inputs changed since the convergence run"), "{m:?}");
    // A deliberate test bug: a nominal cell's sampled Liberty one byte longer.
    let planted = committed_path_in(NOMINAL, SDFR, HIGH).strip_prefix(repo_root()).unwrap().display().to_string();
    let mut parts = convergence_parts(&runs);
    parts.iter_mut().find(|(p, _)| *p == planted).unwrap_or_else(|| panic!("{planted} is not an input of the record")).1.push(b' ');
    let m = convergence_record_misses(&record, &skaff::provenance::digest_parts(&parts), &runs);
    assert!(m.len() == 1 && m[0].contains("the inputs changed since the convergence run"), "{m:?}");
    // The code of the check is an input: a changed criterion changes the digest.
    assert!(convergence_code().contains("fn converged(") && convergence_code().contains("CONVERGENCE_ACCURACIES"));
}

// ---------------------------------------------------------------------------------------
// 2b. The release check: every committed corner regenerated whole, byte for byte

/// `text` without its provenance line: a line starting with `marker` (`/* provenance` in a
/// Liberty file, `// provenance` in a Verilog model), which names the digests of the inputs a
/// view was made from, not what characterization wrote. At most one such line; more are an
/// error.
fn without_provenance(text: &str, marker: &str) -> Result<String, String> {
    let n = text.lines().filter(|l| l.starts_with(marker)).count();
    if n > 1 {
        return Err(format!("{n} lines start with `{marker}`, a view has at most one"));
    }
    Ok(text.split_inclusive('\n').filter(|l| !l.starts_with(marker)).collect())
}

/// A written view against the committed one, byte for byte but the provenance line of each
/// (without_provenance): None when equal, else the first line that differs.
fn byte_for_byte_miss(committed: &str, written: &str, marker: &str) -> Option<String> {
    let (a, b) = match (without_provenance(committed, marker), without_provenance(written, marker)) {
        (Ok(a), Ok(b)) => (a, b),
        (Err(e), _) => return Some(format!("the committed file: {e}")),
        (_, Err(e)) => return Some(format!("the written file: {e}")),
    };
    if a == b {
        return None;
    }
    let (la, lb): (Vec<&str>, Vec<&str>) = (a.split_inclusive('\n').collect(), b.split_inclusive('\n').collect());
    let k = la.iter().zip(&lb).position(|(x, y)| x != y).unwrap_or(la.len().min(lb.len()));
    Some(format!("line {} (without the provenance line) differs: committed {:?}, written {:?}", k + 1, la.get(k), lb.get(k)))
}

/// The byte-for-byte gate of the whole regeneration, on the committed views of every cell (its
/// home corner's Liberty and its Verilog model): a file equals itself, and with a provenance
/// line added as its second line or changed; one digit changed, a space added at a line's end,
/// the last newline removed, a line turned into a provenance line, two provenance lines, and a
/// Liberty's provenance marker in a Verilog model each fail.
#[test]
fn byte_for_byte_comparison_tells_every_changed_byte() {
    for c in CELLS {
        for (path, marker, other) in [(committed_path(c, LOW), "/* provenance", "// provenance"), (model_path(c), "// provenance", "/* provenance")] {
            // The committed file without its own provenance line: the plants add their own.
            let stamped = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
            let text = without_provenance(&stamped, marker).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
            let name = path.display();
            let second = |line: &str| -> String {
                let (first, rest) = text.split_once('\n').expect("more than one line");
                format!("{first}\n{line}\n{rest}")
            };
            let provenance = |d: &str| format!("{marker} of {c}: inputs {d} */");
            let same = |a: &str, b: &str, what: &str| assert_eq!(byte_for_byte_miss(a, b, marker), None, "{name}: {what} failed");
            let differs = |a: &str, b: &str, what: &str| assert!(byte_for_byte_miss(a, b, marker).is_some(), "{name}: planted {what} passed");
            same(&text, &text, "the file against itself");
            same(&stamped, &text, "the committed file against itself without its provenance line");
            same(&second(&provenance("0123")), &text, "a provenance line on one side");
            same(&second(&provenance("0123")), &second(&provenance("4567")), "another provenance line");
            let digits: Vec<usize> = text.char_indices().filter(|(_, ch)| ch.is_ascii_digit()).map(|d| d.0).collect();
            let digit = digits[digits.len() / 2];
            let bumped = format!("{}{}{}", &text[..digit], if &text[digit..digit + 1] == "9" { "8" } else { "9" }, &text[digit + 1..]);
            assert_ne!(bumped, text);
            differs(&text, &bumped, "one digit changed");
            differs(&text, &text.replacen('\n', " \n", 1), "a space at a line's end");
            differs(&text, text.strip_suffix('\n').expect("a final newline"), "the last newline removed");
            let (first, rest) = text.split_once('\n').unwrap();
            differs(&text, &format!("{marker} {first}\n{rest}"), "the first line turned into a provenance line");
            differs(&second(&format!("{}\n{}", provenance("0123"), provenance("4567"))), &text, "two provenance lines");
            differs(&second(&format!("{other} of {c} */")), &text, "the other kind's provenance marker");
        }
    }
}

/// Every committed corner of `cell` in `corners` characterized whole, as `skaff views <cell>
/// --only timing` does (views::characterize_corner, its searches starting at the committed
/// figures; liberty::write), into build/tests/liberty/full/<cell>/: each Liberty equal to the
/// committed file byte for byte but the provenance line; and at the profile's home corner the
/// Verilog model (views::verilog::write from that characterization) equal to the committed
/// one likewise. Returns the misses.
fn whole_regeneration_misses(spec: &Spec, kit: &Kit, profile: &str, cell: &str, corners: &[String]) -> Vec<String> {
    let home = spec.profile(profile).unwrap().home_corners[0].clone();
    let n = netlist_in(profile, cell);
    let out = repo_root().join("build/tests/liberty/full").join(profile);
    let searches = skaff::views::Searches::From(skaff::views::view_dir(cell, profile));
    let workers = characterization::default_workers();
    let mut miss = Vec::new();
    for corner in corners {
        let ch = skaff::views::characterize_corner(spec, kit, cell, &n, corner, workers, &out, &searches, characterization::Accuracy::default()).unwrap_or_else(|e| panic!("{cell} {corner}: {e}"));
        record_cost(&ch.cost_line());
        let text = liberty::write(spec, &ch).unwrap();
        let written = out.join(cell).join(liberty::file_name(&ch));
        std::fs::write(&written, &text).unwrap();
        let m = byte_for_byte_miss(&committed_text_in(profile, cell, corner), &text, "/* provenance");
        println!("{cell} {corner}: the whole regeneration ({}) {}", written.display(), if m.is_none() { "equals the committed Liberty byte for byte" } else { "DIFFERS from the committed Liberty" });
        miss.extend(m.map(|m| format!("{}: {m}", committed_path_in(profile, cell, corner).display())));
        // And its provenance line: the regenerated text stamped with the inputs of this run is
        // the committed file whole, line for line.
        let subject = skaff::provenance::Subject::liberty(cell, profile, corner);
        let stamped = skaff::views::stamped(spec, kit, &subject, &n, characterization::Accuracy::default(), &text).unwrap();
        if stamped != committed_text_in(profile, cell, corner) {
            miss.push(format!("{}: the provenance line of the regeneration differs from the committed one", committed_path_in(profile, cell, corner).display()));
        }
        if *corner == home {
            let v = skaff::views::verilog::write(spec, cell, profile, std::slice::from_ref(&ch)).unwrap();
            let written = out.join(cell).join(format!("skaff_{cell}.v"));
            std::fs::write(&written, &v).unwrap();
            let committed = std::fs::read_to_string(model_path_in(profile, cell)).unwrap_or_else(|e| panic!("{}: {e}", model_path_in(profile, cell).display()));
            let m = byte_for_byte_miss(&committed, &v, "// provenance");
            println!("{cell}: the Verilog model from {home} ({}) {}", written.display(), if m.is_none() { "equals the committed model byte for byte" } else { "DIFFERS from the committed model" });
            miss.extend(m.map(|m| format!("{}: {m}", model_path_in(profile, cell).display())));
            let stamped = skaff::views::stamped(spec, kit, &skaff::provenance::Subject::verilog(cell, profile), &n, characterization::Accuracy::default(), &v).unwrap();
            if stamped != committed {
                miss.push(format!("{}: the provenance line of the regeneration differs from the committed one", model_path_in(profile, cell).display()));
            }
        }
    }
    if !corners.contains(&home) {
        miss.push(format!("{cell}: the home corner {home} is not among {corners:?}: the Verilog model was not compared"));
    }
    miss
}

/// The release check's whole regeneration: every committed corner of every cell, byte for
/// byte (whole_regeneration_misses). CI re-simulates samples (liberty_regenerates_within_the_gate)
/// and judges the rest by the provenance digests; a whole corner costs 230-560 CPU-s.
#[test]
fn every_committed_corner_regenerates_byte_for_byte() {
    if common::release_check_only("every committed corner of every cell regenerated whole, Liberty and Verilog byte for byte") {
        return;
    }
    let Some(kit) = kit() else { return };
    let spec = spec();
    let (t0, cpu0) = (std::time::Instant::now(), children_cpu_s());
    // Every profile the cell is built for (its CDL committed), each corner of it.
    let mut miss = Vec::new();
    for profile in spec.profiles.keys() {
        for c in CELLS.iter().filter(|c| skaff::views::view_dir(c, profile).join(format!("skaff_{c}.cdl")).exists()) {
            miss.extend(whole_regeneration_misses(&spec, &kit, profile, c, &committed_corners_in(profile, c)));
        }
    }
    println!("whole regeneration of every committed corner: {:.1} s wall, {:.0} CPU-s in child processes", t0.elapsed().as_secs_f64(), children_cpu_s() - cpu0);
    assert!(miss.is_empty(), "whole regeneration differs from the committed views:\n{}", miss.join("\n"));
}

/// The release check's switch is read in one place (common::release_check): a value other than
/// 1 is an error naming it, never a scope (a release-only test, run again with it, fails).
#[test]
fn a_garbled_release_check_switch_fails() {
    for v in ["yes", "0", "", "true"] {
        let (ok, out) = common::rerun_test("a_regeneration_from_committed_figures_equals_a_fresh_run", true, &[("SKAFF_RELEASE_CHECK", v)]);
        assert!(!ok && out.contains(&format!("SKAFF_RELEASE_CHECK={v:?}")), "SKAFF_RELEASE_CHECK={v:?} did not fail naming itself:\n{out}");
    }
}

/// CPU seconds of the finished child processes of this test binary (ngspice, Magic ...), from
/// /proc/self/stat (cutime + cstime, in clock ticks of 1/100 s).
fn children_cpu_s() -> f64 {
    let stat = std::fs::read_to_string("/proc/self/stat").unwrap_or_default();
    let fields: Vec<&str> = stat.rsplit(')').next().unwrap_or("").split_whitespace().collect();
    // After the command name: state is field 3, cutime field 16, cstime field 17.
    let tick = |k: usize| fields.get(k - 3).and_then(|f| f.parse::<f64>().ok()).unwrap_or(0.0);
    (tick(16) + tick(17)) / 100.0
}

/// The words the regeneration gate must compare, each flipped in the Liberty text of `cell`:
/// (from, to, the attribute the miss must name). The first of each that the file has is
/// flipped: the clock arc's type and sense, an asynchronous arc's type and sense, an
/// asynchronous related_pin, an output's function, the ff group's words, a pin's direction,
/// the clock attribute, a nextstate_type.
fn word_plants(cell: &str) -> Vec<(String, String, &'static str)> {
    let f = function(cell);
    let r = roles(cell);
    let edge = clock_edge(cell);
    let other_edge = if edge == "rising" { "falling" } else { "rising" };
    let q = |s: &str| format!("\"{s}\"");
    let mut v: Vec<(String, String, &'static str)> = vec![
        (format!("timing_type : {edge}_edge;"), format!("timing_type : {other_edge}_edge;"), "/timing_type:"),
        ("timing_sense : non_unate;".into(), "timing_sense : positive_unate;".into(), "/timing_sense:"),
        (format!("function : {};", q(&f.outputs[0].1)), format!("function : {};", q(&format!("!{}", f.outputs[0].1))), "/function:"),
        (format!("next_state : {};", q(&f.next_state)), format!("next_state : {};", q(&format!("!({})", f.next_state))), "/next_state:"),
        (format!("clocked_on : {};", q(&f.clocked_on)), format!("clocked_on : {};", q(&format!("!{}", f.clocked_on))), "/clocked_on:"),
        (format!("ff ({},{})", f.state.0, f.state.1), format!("ff ({},{})", f.state.1, f.state.0), "/ff#0/(arguments):"),
        ("direction : input;".into(), "direction : output;".into(), "/direction:"),
        ("clock : true;".into(), "clock : false;".into(), "/clock:"),
        ("nextstate_type : data;".into(), "nextstate_type : load;".into(), "/nextstate_type:"),
    ];
    if let Some(a) = r.asyncs.first() {
        v.push(("timing_type : clear;".into(), "timing_type : preset;".into(), "/timing_type:"));
        v.push(("timing_sense : positive_unate;".into(), "timing_sense : negative_unate;".into(), "/timing_sense:"));
        v.push((format!("related_pin : {};", q(&a.pin)), format!("related_pin : {};", q(&r.clock)), "/related_pin:"));
    }
    for (name, e) in [("clear", &f.clear), ("preset", &f.preset)] {
        if let Some(e) = e {
            v.push((format!("{name} : {};", q(e)), format!("{name} : {};", q(&format!("!({e})"))), "/clear:"));
        }
    }
    if let Some(var) = f.clear_preset_var1 {
        let other = if var == 'H' { "L" } else { "H" };
        v.push((format!("clear_preset_var1 : {};", q(&var.to_string())), format!("clear_preset_var1 : {};", q(other)), "/clear_preset_var1:"));
    }
    v
}

/// Each word of `word_plants` flipped in `text` must fail the regeneration comparison with a
/// miss naming it; the file written back by the reader (other quoting and layout) and a quoted
/// keyword must pass. Returns what went wrong.
fn word_plant_misses(cell: &str, text: &str) -> Vec<String> {
    let spec = spec();
    let g = &spec.gates;
    let reference = liberty::parse(text).unwrap();
    let cmp = |t: &str| liberty::compare(&reference, &liberty::parse(t).unwrap(), g.liberty_rel, g.liberty_abs_ns);
    let mut out = Vec::new();
    for (from, to, names) in word_plants(cell) {
        let names = if from.starts_with("preset :") { "/preset:" } else { names };
        if !text.contains(&from) {
            out.push(format!("cannot plant: the file has no `{from}`"));
            continue;
        }
        let miss = cmp(&text.replacen(&from, &to, 1));
        if !miss.iter().any(|m| m.contains(names)) {
            out.push(format!("`{from}` -> `{to}` passed or was not named ({names}): {miss:?}"));
        }
    }
    let edge = clock_edge(cell);
    for (what, t) in [
        ("the reader's own writing", liberty::to_text(&reference)),
        ("a quoted timing_type", text.replacen(&format!("timing_type : {edge}_edge;"), &format!("timing_type : \"{edge}_edge\";"), 1)),
    ] {
        let miss = cmp(&t);
        if !miss.is_empty() {
            out.push(format!("{what} failed: {miss:?}"));
        }
    }
    out
}

#[test]
fn liberty_comparison_names_every_changed_word() {
    for c in CELLS {
        for corner in [LOW, HIGH].into_iter().filter(|corner| committed_corners(c).iter().any(|x| x == corner)) {
            let text = committed_text(c, corner);
            let miss = word_plant_misses(c, &text);
            assert!(miss.is_empty(), "{c} {corner}: {}", miss.join("\n"));
        }
    }
}

/// liberty_comparison_names_every_changed_word on the nominal Liberty at its home corner.
#[test]
fn nominal_liberty_comparison_names_every_changed_word() {
    for c in CELLS {
        let text = committed_text_in(NOMINAL, c, HIGH);
        let miss = word_plant_misses(c, &text);
        assert!(miss.is_empty(), "{c} {HIGH} ({NOMINAL}): {}", miss.join("\n"));
    }
}

// ---------------------------------------------------------------------------------------
// 3. One arc re-simulated: within 5% or 2 ps of its table

/// The re-simulation gate: |table - simulated| <= max(5% of simulated, 2 ps).
fn resim_ok(spec: &Spec, table_ns: f64, sim_ns: f64) -> bool {
    let d = (table_ns - sim_ns).abs();
    d <= spec.gates.arc_resim_rel * sim_ns.abs() || d <= spec.gates.arc_resim_abs_ns
}

/// The slow corner of the hand benches (cold is the slow corner in subthreshold) and the fast
/// one (the kit's fast corner at 1.2 V), besides tt at LOW and HIGH.
const SLOW: &str = "ss_0p27V_m40C";
const FAST: &str = "ff_1p32V_m40C";
/// Every corner the hand benches have a twin for.
const BENCH_CORNERS: [&str; 4] = [LOW, HIGH, SLOW, FAST];

/// The corners the hand benches run at in this scope: tt 0.3 V and 1.2 V in CI; the slow and
/// the fast corner too in the release check (common::release_check), where the ss and ff
/// figures are re-simulated (CI judges them by their provenance digests).
fn scoped_bench_corners() -> Vec<&'static str> {
    if common::release_check() { BENCH_CORNERS.to_vec() } else { vec![LOW, HIGH] }
}

/// The bench corners of this scope at which `cell`'s Liberty is committed (a corner not
/// characterized yet is a row of FIGURES.md).
fn bench_corners(cell: &str) -> Vec<&'static str> {
    let committed = committed_corners(cell);
    scoped_bench_corners().into_iter().filter(|c| committed.iter().any(|x| x == c)).collect()
}

/// A corner's twin of each hand bench, `<stem>_<suffix>.sp`, and the time unit its stimulus
/// is laid out in (s): the 0.3 V layout in us at tt and 600x longer at ss (delays there are
/// 500-640x those at tt 0.3 V, slews 300x), the 1.2 V layout in ns at tt and ff.
fn twin(corner: &str) -> (&'static str, f64) {
    match corner {
        LOW => ("0p30", 1e-6),
        HIGH => ("1p20", 1e-9),
        SLOW => ("ss0p27", 600e-6),
        FAST => ("ff1p32", 1e-9),
        NOMINAL_SLOW => ("ss1p08", 1e-9),
        _ => panic!("no hand benches at {corner}"),
    }
}

/// Deck `<stem>_<twin>.sp`: the hand-written bench of a corner.
fn deck(stem: &str, corner: &str) -> String {
    format!("{stem}_{}.sp", twin(corner).0)
}

/// Whether a corner is one of the tt corners, where the benches run at more table points
/// than at the slow and the fast corner (which keep CI's cost down: one point an entry).
fn is_tt(corner: &str) -> bool {
    corner == LOW || corner == HIGH
}

/// The 0-100% ramp (s) of a linear input whose slew between the spec's slew thresholds is
/// `slew_ns`: the benches' inputs are such ramps.
fn ramp_s(slew_ns: f64) -> f64 {
    let l = spec().liberty;
    slew_ns * NS * 100.0 / (l.slew_upper_pct - l.slew_lower_pct)
}

/// The two points of the 7x7 delay tables each delay, transition, clear and energy bench
/// runs at: a middle point and a corner (input slew index, load index).
const DELAY_POINTS: [(usize, usize); 2] = [(3, 3), (0, 0)];

/// The delay table points of a corner's benches: both at tt; at the slow and the fast corner
/// the middle point alone, where CLK->Q rise and fall differ by 20-30% (delays) and 38-94%
/// (transitions), clear with CLK low and high by 8-10%, the arc energies by 10-13% and the
/// clock pin's by 26-27%: a rise/fall swap and min for max lie outside the tolerances there,
/// as x2 and x0.5 do.
fn delay_points(corner: &str) -> &'static [(usize, usize)] {
    if is_tt(corner) { &DELAY_POINTS } else { &DELAY_POINTS[..1] }
}

/// delay_points for `profile`: the nominal cell at its slow and fast corners at three points,
/// where a rise/fall swap of each kind is told somewhere (its P:N by on-current makes rise and
/// fall close): at the middle point its CLK->Q rise and fall lie within 3% (ff: 0.339 and
/// 0.331 ns), at (0,0) 14-15% apart; its transitions lie within 1% at the middle point, and
/// 21-32% apart at (6,0), the slowest input into the lightest load.
fn delay_points_in(profile: &str, corner: &str) -> &'static [(usize, usize)] {
    const NOMINAL_SLOW_FAST: [(usize, usize); 3] = [(3, 3), (0, 0), (6, 0)];
    if profile == NOMINAL && !is_tt(corner) { &NOMINAL_SLOW_FAST } else { delay_points(corner) }
}

/// CLK->Q bench at one corner and delay table point: (cell_rise, cell_fall, rise_tr, fall_tr)
/// in ns and whether a falling CLK left Q as it was.
/// `tag` names the caller in the run folder: two tests that bench the same point at once run in
/// folders of their own.
fn clk_q_bench(kit: &Kit, profile: &str, corner: &str, (i, j): (usize, usize), tag: &str) -> ([f64; 4], bool) {
    let axes = spec().corner_axes(corner).unwrap();
    let p = [("clk_ramp", ramp_s(axes.delay_slew_ns[i])), ("load", axes.delay_load_pf[j] * 1e-12)];
    let o = run_case_in(kit, profile, DFR, &[], &deck("clk_q", corner), &format!("clk_q_{tag}_{corner}_{i}{j}"), &p);
    let v = [m(&o, "cq_rise"), m(&o, "cq_fall"), m(&o, "tr_rise"), m(&o, "tr_fall")].map(|x| x / NS);
    let vdd = spec().corner(corner).unwrap().vdd;
    let clk_fall_quiet = (m(&o, "q_before_clk_fall") - m(&o, "q_after_clk_fall")).abs() < 0.05 * vdd;
    (v, clk_fall_quiet)
}

#[test]
fn arc_resimulated_by_an_independent_bench() {
    let Some(kit) = kit() else { return };
    let spec = spec();
    let corners = scoped_bench_corners();
    let sims = parallel(&corners, |corner| clk_q_bench(&kit, PROFILE, corner, (3, 3), "resim"));
    for (corner, (sim, _)) in corners.into_iter().zip(sims) {
        let lib = committed(DFR, corner);
        let arc = timing(&lib, "Q", "CLK", "rising_edge");
        let table = value(arc, "cell_rise", 3, 3);
        println!("{corner}: CLK->Q cell_rise (3,3): Liberty {table} ns, bench {} ns ({:+.2}%)", sim[0], 100.0 * (table - sim[0]) / sim[0]);
        assert!(resim_ok(&spec, table, sim[0]), "{corner}: re-simulated CLK->Q {} ns against table {table} ns", sim[0]);
        // Planted: the table 5.1% above and below the re-simulated value, and halved.
        assert!(!resim_ok(&spec, sim[0] * 1.051, sim[0]), "table 5.1% high passed");
        assert!(!resim_ok(&spec, sim[0] * 0.949, sim[0]), "table 5.1% low passed");
        assert!(!resim_ok(&spec, table * 0.5, sim[0]), "halved delay passed");
    }
}

// ---------------------------------------------------------------------------------------
// 4. Independent checks of every entry type

/// What the CLK->Q and clear benches measured at one delay table point (slew, load), in ns.
#[derive(Clone, Copy)]
struct ArcBench {
    at: (usize, usize),
    /// cell_rise, cell_fall, rise_transition, fall_transition of CLK->Q.
    clk_q: [f64; 4],
    /// A falling CLK left Q as it was.
    clk_fall_quiet: bool,
    /// Clear delay with CLK low, with CLK high; fall transition with CLK low, with CLK high.
    clear: [f64; 4],
    /// A rising RESET_B left Q as it was.
    rb_rise_quiet: bool,
}

fn arc_bench(kit: &Kit, profile: &str, corner: &str, at: (usize, usize)) -> ArcBench {
    let (clk_q, clk_fall_quiet) = clk_q_bench(kit, profile, corner, at, "arc");
    let (i, j) = at;
    let axes = spec().corner_axes(corner).unwrap();
    let p = [("rb_ramp", ramp_s(axes.delay_slew_ns[i])), ("load", axes.delay_load_pf[j] * 1e-12)];
    let o = run_case_in(kit, profile, DFR, &[], &deck("clear", corner), &format!("clear_{corner}_{i}{j}"), &p);
    let clear = [m(&o, "clear_clk_low"), m(&o, "clear_clk_high"), m(&o, "tf_clk_low"), m(&o, "tf_clk_high")].map(|x| x / NS);
    let vdd = spec().corner(corner).unwrap().vdd;
    let rb_rise_quiet = (m(&o, "q_before_rb_rise") - m(&o, "q_after_rb_rise")).abs() < 0.05 * vdd;
    ArcBench { at, clk_q, clk_fall_quiet, clear, rb_rise_quiet }
}

/// Delay, transition and unateness figures of a Liberty against the benches at their table
/// points (within 5%); the misses.
fn delay_misses(lib: &Group, corner: &str, benches: &[ArcBench]) -> Vec<String> {
    let mut miss = Vec::new();
    let tol = 0.05;
    let arc = timing(lib, "Q", "CLK", "rising_edge");
    let clear = timing(lib, "Q", "RESET_B", "clear");
    for b in benches {
        let (i, j) = b.at;
        for (k, t) in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"].iter().enumerate() {
            let l = value(arc, t, i, j);
            if !close(l, b.clk_q[k], tol) {
                miss.push(format!("{corner} CLK->Q {t}({i},{j}): Liberty {l}, bench {}", b.clk_q[k]));
            }
        }
        // Liberty holds the worse of CLK low and CLK high.
        for (t, worst) in [("cell_fall", b.clear[0].max(b.clear[1])), ("fall_transition", b.clear[2].max(b.clear[3]))] {
            let l = value(clear, t, i, j);
            if !close(l, worst, tol) {
                miss.push(format!("{corner} clear {t}({i},{j}): Liberty {l}, bench worst of the CLK states {worst}"));
            }
        }
        // A rising CLK moved Q both ways (the bench captured 1 then 0) and a falling CLK did
        // not: non_unate, related to the rising edge.
        if arc.attr("timing_sense") != Some("non_unate") || !b.clk_fall_quiet {
            miss.push(format!("{corner} CLK->Q timing_sense {:?}, the bench at ({i},{j}) shows non_unate", arc.attr("timing_sense")));
        }
        // RESET_B falling made Q fall and RESET_B rising left it: positive_unate.
        if clear.attr("timing_sense") != Some("positive_unate") || !b.rb_rise_quiet {
            miss.push(format!("{corner} clear timing_sense {:?}, the bench at ({i},{j}) shows positive_unate", clear.attr("timing_sense")));
        }
    }
    if clear.groups_of("cell_rise").next().is_some() {
        miss.push(format!("{corner} clear arc has a cell_rise: the bench never sees Q rise on RESET_B"));
    }
    miss
}

fn swap_tables(lib: &Group, pin_name: &str, related: &str, ty: &str, a: &str, b: &str) -> Group {
    let mut g = lib.clone();
    let c = g.groups.iter_mut().find(|x| x.kind == "cell").unwrap();
    let p = c.groups.iter_mut().find(|x| x.kind == "pin" && x.args[0] == pin_name).unwrap();
    let t = p.groups.iter_mut().find(|x| x.kind == "timing" && x.attr("related_pin") == Some(related) && x.attr("timing_type") == Some(ty)).unwrap();
    for sub in t.groups.iter_mut() {
        if sub.kind == a {
            sub.kind = b.to_string();
        } else if sub.kind == b {
            sub.kind = a.to_string();
        }
    }
    g
}

fn set_attr(lib: &Group, pin_name: &str, related: &str, ty: &str, attr: &str, v: &str) -> Group {
    let mut g = lib.clone();
    let c = g.groups.iter_mut().find(|x| x.kind == "cell").unwrap();
    let p = c.groups.iter_mut().find(|x| x.kind == "pin" && x.args[0] == pin_name).unwrap();
    let t = p.groups.iter_mut().find(|x| x.kind == "timing" && x.attr("related_pin") == Some(related) && x.attr("timing_type") == Some(ty)).unwrap();
    t.attrs.iter_mut().find(|a| a.0 == attr).unwrap().1 = vec![v.to_string()];
    g
}

#[test]
fn delays_transitions_clear_and_unateness_match_independent_benches() {
    let Some(kit) = kit() else { return };
    let miss = delay_benches(&kit, PROFILE, &scoped_bench_corners());
    assert!(miss.is_empty(), "{}", miss.join("\n"));
}

/// The CLK->Q and clear benches of dfr_1 in `profile` at `corners` (their delay_points)
/// against the committed Liberty: the misses (every corner judged). Each plant (x2 and x0.5 on
/// every figure, rise and fall swapped, the better clear state for the worse, the unatenesses
/// swapped) must fail at each table point alone (asserted). In a profile other than sensor-0v3
/// (whose arc_resimulated_by_an_independent_bench runs a bench of its own) the re-simulation
/// gate of the CLK->Q cell_rise at (3,3) too, on the same bench, with its plants (5.1% high and
/// low, halved).
fn delay_benches(kit: &Kit, profile: &str, corners: &[&'static str]) -> Vec<String> {
    let spec = spec();
    let runs: Vec<(&str, (usize, usize))> = corners.iter().flat_map(|c| delay_points_in(profile, c).iter().map(move |p| (*c, *p))).collect();
    let benches = parallel(&runs, |&(corner, at)| arc_bench(kit, profile, corner, at));
    let mut misses = Vec::new();
    for &corner in corners {
        let lib = committed_in(profile, DFR, corner);
        let all: Vec<ArcBench> = runs.iter().zip(&benches).filter(|(r, _)| r.0 == corner).map(|(_, b)| *b).collect();
        for b in &all {
            println!("bench {corner} ({profile}) at {:?}: CLK->Q (rise, fall, rise_tr, fall_tr) {:?} ns, clear (CLK low, CLK high, tf low, tf high) {:?} ns", b.at, b.clk_q, b.clear);
        }
        misses.extend(delay_misses(&lib, corner, &all).into_iter().map(|m| format!("{profile}: {m}")));
        if profile != PROFILE {
            // The re-simulation gate (arc_resimulated_by_an_independent_bench) on the bench at
            // (3,3): the table within 5% or 2 ps of it; its plants fail.
            let b = all.iter().find(|b| b.at == (3, 3)).expect("the bench at (3,3)");
            let table = value(timing(&lib, "Q", "CLK", "rising_edge"), "cell_rise", 3, 3);
            let sim = b.clk_q[0];
            println!("{corner} ({profile}): CLK->Q cell_rise (3,3): Liberty {table} ns, bench {sim} ns ({:+.2}%)", 100.0 * (table - sim) / sim);
            if !resim_ok(&spec, table, sim) {
                misses.push(format!("{profile} {corner}: re-simulated CLK->Q {sim} ns against table {table} ns"));
            }
            assert!(!resim_ok(&spec, sim * 1.051, sim), "table 5.1% high passed");
            assert!(!resim_ok(&spec, sim * 0.949, sim), "table 5.1% low passed");
            assert!(!resim_ok(&spec, table * 0.5, sim), "halved delay passed");
        }
        // Planted, each caught by the bench of each table point alone: a factor of 2 and of
        // one half on every figure, rise and fall swapped (delays, transitions), the better
        // clear state (min) instead of the worse (max), and the unateness swapped. A swap or
        // the min for max where the bench's two figures lie within the 5% tolerance of each
        // other (the nominal cell's CLK->Q rise and fall at (3,3): 1.7% apart) cannot be told
        // at that point: it is named, and must be caught at another point of the corner.
        let swaps = [
            ("cell_rise/cell_fall swapped", swap_tables(&lib, "Q", "CLK", "rising_edge", "cell_rise", "cell_fall"), 0, 1),
            ("transitions swapped", swap_tables(&lib, "Q", "CLK", "rising_edge", "rise_transition", "fall_transition"), 2, 3),
        ];
        let mut told = [0; 2];
        for b in &all {
            let (i, j) = b.at;
            let only = std::slice::from_ref(b);
            let fails = |g: &Group, what: &str| assert!(!delay_misses(g, corner, only).is_empty(), "{corner} ({profile}) ({i},{j}): planted {what} passed");
            for (group, t) in [
                ("rising_edge", "cell_rise"),
                ("rising_edge", "cell_fall"),
                ("rising_edge", "rise_transition"),
                ("rising_edge", "fall_transition"),
                ("clear", "cell_fall"),
                ("clear", "fall_transition"),
            ] {
                let p = figure_path(&lib, "Q", group, t, i, j);
                fails(&planted(&lib, &p, &|x| 2.0 * x), &format!("{group} {t} x2"));
                fails(&planted(&lib, &p, &|x| 0.5 * x), &format!("{group} {t} x0.5"));
            }
            for (k, (what, g, rise, fall)) in swaps.iter().enumerate() {
                if !close(b.clk_q[*rise], b.clk_q[*fall], 0.05) && !close(b.clk_q[*fall], b.clk_q[*rise], 0.05) {
                    fails(g, what);
                    told[k] += 1;
                } else {
                    println!("{corner} ({profile}) ({i},{j}): the bench's {what:?} figures {} and {} ns lie within the 5% tolerance of each other: not distinguishable at this point", b.clk_q[*rise], b.clk_q[*fall]);
                }
            }
            let cl = figure_path(&lib, "Q", "clear", "cell_fall", i, j);
            let (better, worse) = (b.clear[0].min(b.clear[1]), b.clear[0].max(b.clear[1]));
            if !close(better, worse, 0.05) {
                fails(&planted(&lib, &cl, &|_| better), "clear: min of the CLK states for the max");
            } else {
                println!("{corner} ({profile}) ({i},{j}): clear with CLK low and high within the 5% tolerance: min for max is not distinguishable");
            }
            fails(&set_attr(&lib, "Q", "RESET_B", "clear", "timing_sense", "negative_unate"), "clear negative_unate");
            fails(&set_attr(&lib, "Q", "CLK", "rising_edge", "timing_sense", "positive_unate"), "CLK->Q positive_unate");
        }
        for (k, (what, g, _, _)) in swaps.iter().enumerate() {
            assert!(told[k] > 0 && !delay_misses(g, corner, &all).is_empty(), "{corner} ({profile}): planted {what} is told at no table point of the benches");
        }
    }
    misses
}

/// The internal energies (pJ) the power bench of a corner (power_1p20.sp and its slow and
/// fast twins; its header defines them) measures at one delay table point: Q rise, Q fall (at
/// (slew, load)), CLK rise and CLK fall with Q unchanged (at the slew); and the load's C V^2.
type Energies = ((usize, usize), [f64; 4], f64);

fn power_bench(kit: &Kit, profile: &str, corner: &str, (i, j): (usize, usize)) -> Energies {
    let axes = spec().corner_axes(corner).unwrap();
    let vdd = spec().corner(corner).unwrap().vdd;
    let (_, unit) = twin(corner);
    let c_load = axes.delay_load_pf[j] * 1e-12;
    let deck = deck("power", corner);
    let o = run_case_in(kit, profile, DFR, &[], &deck, &format!("power_{corner}_{i}{j}"), &[("clk_ramp", ramp_s(axes.delay_slew_ns[i])), ("load", c_load)]);
    assert!(m(&o, "q_end1") > 0.95 * vdd && m(&o, "q_end3") < 0.05 * vdd, "{deck} ({profile}) ({i},{j}): Q did not settle in its windows");
    // The windows are 3.5 time units long.
    let w = 3.5 * unit;
    let i_ = |n: &str| -m(&o, n);
    let e = |q: &str, pre: f64, post: f64, load: bool| -> f64 {
        let supply = vdd * -m(&o, q);
        let leak = vdd * (pre + post) / 2.0 * w;
        (supply - leak - if load { c_load * vdd * vdd } else { 0.0 }) / 1e-12
    };
    let rise = e("qs1", i_("i_pre1"), i_("i_end1"), true);
    let fall = e("qs3", i_("i_pre3"), i_("i_end3"), false);
    let clk_fall = (e("qs2", i_("i_end1"), i_("i_end2"), false) + e("qs4", i_("i_end3"), i_("i_end4"), false)) / 2.0;
    let clk_rise = e("qs5", i_("i_end4"), i_("i_end5"), false);
    if !clock_energy_from_settled_states(profile) {
        return ((i, j), [rise, fall, clk_rise, clk_fall], c_load * vdd * vdd / 1e-12);
    }
    let [settled_rise, settled_fall] = settled_clock_energies(kit, profile, corner, i);
    println!("bench {corner} ({profile}) clock pin energy at slew index {i} (pJ): CLK rise {settled_rise}, CLK fall {settled_fall} from settled states; {clk_rise} and {clk_fall} after power_{}.sp's edges ({:+.1}%, {:+.1}%)", twin(corner).0, 100.0 * (clk_rise / settled_rise - 1.0), 100.0 * (clk_fall / settled_fall - 1.0));
    ((i, j), [rise, fall, settled_rise, settled_fall], c_load * vdd * vdd / 1e-12)
}

/// Whether the power bench takes the clock pin's energies of `profile` from settled states
/// (power_clock_settled_<twin>.sp) rather than from power_<twin>.sp's windows. The nominal
/// dfr_1 has an inner node that floats while CLK is low: after power_1p20.sp's CLK fall it sits at
/// 0.63 V (3.5 ns and 300 ns later alike), at the operating point at 1.16 V, so that the CLK rise
/// of its window W5 draws 1.2 fC less (about -9%) than from the settled state the Liberty's
/// energies start from. sensor-0v3's clock energies agree with the Liberty within 1% from
/// either start.
fn clock_energy_from_settled_states(profile: &str) -> bool {
    profile == NOMINAL
}

/// The clock pin's internal energies (pJ) of dfr_1 in `profile` at `corner` and slew index `i`,
/// each edge from a settled state (power_clock_states_<twin>.sp, then
/// power_clock_settled_<twin>.sp; their headers define them): CLK rise keeping Q = 0, and the
/// mean of CLK fall keeping Q = 0 and keeping Q = 1.
fn settled_clock_energies(kit: &Kit, profile: &str, corner: &str, i: usize) -> [f64; 2] {
    let axes = spec().corner_axes(corner).unwrap();
    let vdd = spec().corner(corner).unwrap().vdd;
    let states = settled_states(kit, profile, &deck("power_clock_states", corner), &format!("power_clock_states_{corner}_{i}"), 30);
    let run = format!("power_clock_settled_{corner}_{i}");
    let dir = run_root(profile).join(&run);
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(dir.join("states.spice"), states).unwrap();
    let deck = deck("power_clock_settled", corner);
    let o = run_case_in(kit, profile, DFR, &[], &deck, &run, &[("clk_ramp", ramp_s(axes.delay_slew_ns[i]))]);
    // Each flop kept its state: A and B Q = 0, C Q = 1, from the start to the window's end.
    for (k, high) in [("a", false), ("b", false), ("c", true)] {
        for at in ["start", "end"] {
            let q = m(&o, &format!("q_{at}_{k}"));
            assert!(if high { q > 0.95 * vdd } else { q < 0.05 * vdd }, "{deck} ({profile}) slew index {i}: flop {k} not in its state at the {at} (Q = {q} V)");
        }
    }
    // The window is 3.5 ns long; its leakage the mean of the current before the edge and at
    // the window's end.
    let w = 3.5e-9;
    let e = |k: &str| (vdd * -m(&o, &format!("qs_{k}")) - vdd * (-m(&o, &format!("i_pre_{k}")) - m(&o, &format!("i_end_{k}"))) / 2.0 * w) / 1e-12;
    [e("a"), (e("b") + e("c")) / 2.0]
}

/// The internal power figures of a Liberty against the power bench at its table points
/// (within `tol`); the misses.
fn power_misses(lib: &Group, corner: &str, at: &[Energies], tol: f64) -> Vec<String> {
    let mut miss = Vec::new();
    let q = pin(lib, "Q").groups_of("internal_power").next().unwrap();
    let c = pin(lib, "CLK").groups_of("internal_power").next().unwrap();
    for ((i, j), b, _) in at {
        for (what, l, b) in [
            (format!("Q rise_power({i},{j})"), value(q, "rise_power", *i, *j), b[0]),
            (format!("Q fall_power({i},{j})"), value(q, "fall_power", *i, *j), b[1]),
            (format!("CLK rise_power[{i}]"), value(c, "rise_power", *i, 0), b[2]),
            (format!("CLK fall_power[{i}]"), value(c, "fall_power", *i, 0), b[3]),
        ] {
            if !close(l, b, tol) {
                miss.push(format!("{corner} {what}: Liberty {l}, bench {b}"));
            }
        }
    }
    miss
}

/// Internal power at the delay table points of each corner with a power bench that takes the
/// point (power_0p30.sp runs at one fixed point: internal_power_matches_an_independent_bench).
#[test]
fn internal_power_at_table_points_matches_an_independent_bench() {
    let Some(kit) = kit() else { return };
    let corners: Vec<&str> = scoped_bench_corners().into_iter().filter(|c| *c != LOW).collect();
    let miss = power_benches(&kit, PROFILE, &corners);
    assert!(miss.is_empty(), "{}", miss.join("\n"));
}

/// The power benches of dfr_1 in `profile` at `corners` (their delay_points) against the
/// committed Liberty: the misses (every corner judged); each plant must fail at each point
/// alone (asserted).
fn power_benches(kit: &Kit, profile: &str, corners: &[&'static str]) -> Vec<String> {
    // delay_points, not delay_points_in: the power bench's windows of 3.5 ns (power_1p20.sp)
    // do not hold the slowest input slew's ramp, so (6,0) is no point of it.
    let runs: Vec<(&str, (usize, usize))> = corners.iter().flat_map(|c| delay_points(c).iter().map(move |p| (*c, *p))).collect();
    let energies = parallel(&runs, |&(corner, at)| power_bench(kit, profile, corner, at));
    // 5%: the bench agrees with the table within about 1% at 1.2 V, 3% at ss and ff, and it
    // tells rise from fall (the arc's differ by 10-14%, the clock pin's by 26-31% at every
    // corner here).
    let tol = 0.05;
    let mut misses = Vec::new();
    for &corner in corners {
        let lib = committed_in(profile, DFR, corner);
        let all: Vec<Energies> = runs.iter().zip(&energies).filter(|(r, _)| r.0 == corner).map(|(_, e)| *e).collect();
        for (at, b, _) in &all {
            println!("bench {corner} ({profile}) internal energy at {at:?} (pJ): Q rise {}, Q fall {}, CLK rise {}, CLK fall {}", b[0], b[1], b[2], b[3]);
        }
        misses.extend(power_misses(&lib, corner, &all, tol).into_iter().map(|m| format!("{profile}: {m}")));
        // Planted, each caught at each point alone: x2 and x0.5, rise and fall swapped, the
        // clock pin's energy x2, the clock energy in place of the arc's, the load's C V^2
        // counted as internal (where it is larger than the tolerance).
        let swapped = swap_power_tables(&lib, "Q");
        for e in &all {
            let ((i, j), b, cv2) = *e;
            let only = std::slice::from_ref(e);
            let fails = |g: &Group, what: &str| assert!(!power_misses(g, corner, only, tol).is_empty(), "{corner} ({profile}) ({i},{j}): planted {what} passed");
            let qr = figure_path(&lib, "Q", "internal_power", "rise_power", i, j);
            let qf = figure_path(&lib, "Q", "internal_power", "fall_power", i, j);
            fails(&planted(&lib, &qr, &|x| 2.0 * x), "rise_power x2");
            fails(&planted(&lib, &qr, &|x| 0.5 * x), "rise_power x0.5");
            fails(&planted(&lib, &qf, &|x| 2.0 * x), "fall_power x2");
            fails(&planted(&lib, &qf, &|x| 0.5 * x), "fall_power x0.5");
            fails(&swapped, "rise_power/fall_power swapped");
            fails(&swap_power_tables(&lib, "CLK"), "clock rise_power/fall_power swapped");
            let cr = figure_path(&lib, "CLK", "internal_power", "rise_power", i, 0);
            fails(&planted(&lib, &cr, &|x| 2.0 * x), "clock rise_power x2");
            fails(&planted(&lib, &qr, &|_| b[2]), "clock energy for the CLK->Q energy");
            if cv2 > 2.0 * tol * b[0] {
                fails(&planted(&lib, &qr, &|x| x + cv2), "the load's C V^2 counted as internal");
            } else {
                println!("{corner} ({profile}) ({i},{j}): the load's C V^2 ({cv2} pJ) lies within the tolerance of Q rise ({} pJ): not distinguishable", b[0]);
            }
        }
    }
    misses
}

/// How a constraint bench judges its instances at L + m (must pass) and L - m (must fail).
#[derive(Clone, Copy, Debug, PartialEq)]
enum Judged {
    /// Q moves to this level (true: rises) within 1.1x the reference instance's clk-to-Q and
    /// ends there (`cq_ref`, `cq_pass`, `cq_fail`, `end_pass`, `end_fail`).
    Captures(bool),
    /// Q stays below 10% of VDD (`peak_pass`, `peak_fail`): removal.
    StaysLow,
    /// Q stays above 90% of VDD (`trough_pass`, `trough_fail`): the edge keeps the state.
    StaysHigh,
}

/// One constraint bench: the cell, the input pins tied to VSS in its wrapper, the deck stem
/// (tests/cases/liberty/<stem>_<twin>.sp), the constrained pin, its timing group and table,
/// the table point (CLK slew index, constrained pin slew index), and how the bench judges.
#[derive(Clone, Copy, Debug)]
struct ConstraintCase {
    cell: &'static str,
    tied: &'static [&'static str],
    stem: &'static str,
    pin: &'static str,
    ty: &'static str,
    table: &'static str,
    at: (usize, usize),
    judged: Judged,
}

/// In CI's scope one point an entry at tt (ci_point), where every plant is told apart. In the
/// release check every constraint entry of dfr_1 and setup and hold on DE of dfre_1, at two points of its
/// 4x4 table: the corner (0,3) (fast CLK, slow constrained pin; off the diagonal, so that a
/// transposed table shows) and the middle point (1,1); for recovery (2,1), where the figure is
/// large enough (-100 ns at 0.3 V, 5.6 ns at (1,1)) to tell a factor of 2 and far enough from
/// removal's to tell the two apart. Setup on DE also at (3,1) (slow CLK): at 1.2 V its rise and
/// fall lie within the bench's margins of each other at (0,3) and (1,1) (0.80 / 0.83 ns, 0.34 /
/// 0.29 ns), at (3,1) they do not (0.30 / 0.18 ns), so a swap shows there. (At (3,0) the fall
/// is -5 ps, below the characterizer's step at that point: no bench can place it within 10%.)
///
/// At the slow and the fast corner one point an entry, off the diagonal (a transposed table
/// shows) and where x2, x0.5, the rise/fall (recovery/removal) swap and the transposed table
/// each lie at least twice the two margins away from the figure at both corners (the worst of
/// the four, in sums of the two margins, ss / ff): setup on D (0,3) 2.8 / 3.0 (rise),
/// 3.1 / 3.3 (fall); hold on D rise (0,2) 2.0 / 3.2, fall (0,3) 2.7 / 3.2; recovery (0,3)
/// 2.6 / 3.2; removal (3,0) 2.9 / 3.1; on DE setup rise (3,0) 2.7 / 3.0, setup fall (3,1)
/// 2.6 / 2.0, hold rise (3,0) 2.9 / 2.9, hold fall (3,1) 2.4 / 2.8.
///
/// Recovery and removal of SET_B (dfrs_1) at (0,3) and (1,1), (0,3) alone at the slow and the
/// fast corner: on the sized schematic at 0.3 V they are 846 / -667 ns at (0,3), whose swap and
/// transposed table (-35 / 243 ns) lie far outside the margins, and 342 / -173 ns at (1,1).
///
/// sdfr_1 (the cost of CI: the fewest points that tell every plant): one point an entry at
/// every corner, off the diagonal, where each plant lies outside the two margins, the worst of
/// the four in sums of the two margins (LOW / HIGH / SLOW / FAST, taken on the Liberty of the
/// laid-out cell): on SE setup rise (3,2) at tt, (3,1) at ss and ff: 2.3 / 2.8 / 2.8 / 2.6;
/// setup fall (3,0) 3.0 / 2.9 / 2.5 / 3.0; hold rise (0,3) 2.8 / 3.1 / 2.7 / 3.0; hold fall
/// (0,3) 3.0 / 3.2 / 3.0 / 3.2; on SI setup rise (0,3) 2.0 / 3.2 / 2.7 / 3.1; setup fall (3,0)
/// 2.9 / 2.7 / 2.5 / 2.9; hold fall (0,3) 3.0 / 3.2 / 3.0 / 3.2; hold rise (2,3) at LOW, (2,0)
/// elsewhere, 1.4 / 2.8 / 1.2 / 2.8: its table is nearly symmetric at 0.3 V, so that no point
/// puts the transposed table further away. Each bench's own figure (where it flips from fail
/// to pass, searched to 0.1 margins) lies within 0.25 margins of the Liberty's at these
/// points, within 0.1 for hold rise on SI at LOW and SLOW, which tells the transposed table
/// there. At 1.2 V hold rise on SI is not benched at (2,3): the push-out hardly changes with
/// the offset there (1.111x the reference at L + m, 1.129x at L - m, with SI's 4.2 ns ramp),
/// so that the 1% a master settled for a few ns (not from DC, as in the Liberty) adds to
/// clk-to-Q moves the bench 2.4 margins; at (2,0) it lies within 0.15 margins.
/// sdfr_1's D (dfr_1's entry type through the scan mux) at LOW only: setup rise (0,2) 2.2,
/// setup fall (3,1) 2.9, hold rise (0,2) 1.6, hold fall (0,3) 3.0.
fn constraint_cases(profile: &str, corner: &str) -> Vec<ConstraintCase> {
    use Judged::*;
    const TT: &[(usize, usize)] = &[(0, 3), (1, 1)];
    // (cell, deck stem, pin, timing type, table, judged, points at LOW, at HIGH, at SLOW and FAST)
    let entries: [(&str, &str, &str, &str, &str, Judged, &[(usize, usize)], &[(usize, usize)], &[(usize, usize)]); 24] = [
        (DFR, "setup_rise", "D", "setup_rising", "rise_constraint", Captures(true), TT, TT, &[(0, 3)]),
        (DFR, "setup_fall", "D", "setup_rising", "fall_constraint", Captures(false), TT, TT, &[(0, 3)]),
        (DFR, "hold_rise", "D", "hold_rising", "rise_constraint", Captures(false), TT, TT, &[(0, 2)]),
        (DFR, "hold_fall", "D", "hold_rising", "fall_constraint", Captures(true), TT, TT, &[(0, 3)]),
        (DFR, "recovery", "RESET_B", "recovery_rising", "rise_constraint", Captures(true), &[(0, 3), (2, 1)], &[(0, 3), (2, 1)], &[(0, 3)]),
        (DFR, "removal", "RESET_B", "removal_rising", "rise_constraint", StaysLow, TT, TT, &[(3, 0)]),
        // DE of dfre_1 with D = 0 and Q = 1: DE rising before the edge makes it capture D
        // (Q falls); DE falling before it keeps Q; DE rising after it must leave Q as DE = 0
        // kept it; DE falling after it must leave the capture of D (Q falls).
        (DFRE, "de_setup_rise", "DE", "setup_rising", "rise_constraint", Captures(false), &[(0, 3), (1, 1), (3, 1)], &[(0, 3), (1, 1), (3, 1)], &[(3, 0)]),
        (DFRE, "de_setup_fall", "DE", "setup_rising", "fall_constraint", StaysHigh, &[(0, 3), (1, 1), (3, 1)], &[(0, 3), (1, 1), (3, 1)], &[(3, 1)]),
        (DFRE, "de_hold_rise", "DE", "hold_rising", "rise_constraint", StaysHigh, TT, TT, &[(3, 0)]),
        (DFRE, "de_hold_fall", "DE", "hold_rising", "fall_constraint", Captures(false), TT, TT, &[(3, 1)]),
        // SET_B of dfrs_1 with D = 0 and RESET_B high: released before the edge it lets the
        // edge capture 0 (Q falls); held past the edge, the edge is not taken (Q stays high).
        (DFRS, "set_recovery", "SET_B", "recovery_rising", "rise_constraint", Captures(false), TT, TT, &[(0, 3)]),
        (DFRS, "set_removal", "SET_B", "removal_rising", "rise_constraint", StaysHigh, TT, TT, &[(0, 3)]),
        // SE and SI of sdfr_1 with D = 0, SI = 1 (SE) and D = 0, SE = 1 (SI), as
        // ff::Function::constraint_setting picks them: every edge makes Q switch. SE rising
        // before the edge captures SI (Q rises from 0), falling before it D (Q falls from 1);
        // SE rising after it must leave the capture of D (Q falls), falling after it the
        // capture of SI (Q rises). SI as D of dfr_1.
        (SDFR, "se_setup_rise", "SE", "setup_rising", "rise_constraint", Captures(true), &[(3, 2)], &[(3, 2)], &[(3, 1)]),
        (SDFR, "se_setup_fall", "SE", "setup_rising", "fall_constraint", Captures(false), &[(3, 0)], &[(3, 0)], &[(3, 0)]),
        (SDFR, "se_hold_rise", "SE", "hold_rising", "rise_constraint", Captures(false), &[(0, 3)], &[(0, 3)], &[(0, 3)]),
        (SDFR, "se_hold_fall", "SE", "hold_rising", "fall_constraint", Captures(true), &[(0, 3)], &[(0, 3)], &[(0, 3)]),
        (SDFR, "si_setup_rise", "SI", "setup_rising", "rise_constraint", Captures(true), &[(0, 3)], &[(0, 3)], &[(0, 3)]),
        (SDFR, "si_setup_fall", "SI", "setup_rising", "fall_constraint", Captures(false), &[(3, 0)], &[(3, 0)], &[(3, 0)]),
        (SDFR, "si_hold_rise", "SI", "hold_rising", "rise_constraint", Captures(false), &[(2, 3)], &[(2, 0)], &[(2, 0)]),
        (SDFR, "si_hold_fall", "SI", "hold_rising", "fall_constraint", Captures(true), &[(0, 3)], &[(0, 3)], &[(0, 3)]),
        // D of sdfr_1 through the mux (SE = SI = 0, constraint_setting's setting for D): the
        // entry type of dfr_1's D, by dfr_1's decks with SI and SE tied low, at one point at LOW.
        (SDFR, "setup_rise", "D", "setup_rising", "rise_constraint", Captures(true), &[(0, 2)], &[], &[]),
        (SDFR, "setup_fall", "D", "setup_rising", "fall_constraint", Captures(false), &[(3, 1)], &[], &[]),
        (SDFR, "hold_rise", "D", "hold_rising", "rise_constraint", Captures(false), &[(0, 2)], &[], &[]),
        (SDFR, "hold_fall", "D", "hold_rising", "fall_constraint", Captures(true), &[(0, 3)], &[], &[]),
    ];
    let mut cases = Vec::new();
    for (cell, stem, pin, ty, table, judged, low, high, slow_fast) in entries {
        let tied: &[&str] = if cell == SDFR && pin == "D" { &["SI", "SE"] } else { &[] };
        let nominal = NOMINAL_POINTS.iter().find(|(c, st, _)| *c == cell && *st == stem).map(|(_, _, at)| std::slice::from_ref(at));
        let points = match corner {
            HIGH if profile == NOMINAL && nominal.is_some() => nominal.unwrap(),
            LOW => low,
            HIGH => high,
            _ => slow_fast,
        };
        // CI's scope: one point an entry at tt (ci_point), where every plant is told apart.
        let ci = [ci_point(cell, stem, corner)];
        let points: &[(usize, usize)] = if is_tt(corner) && points.len() > 1 && !common::release_check() { &ci } else { points };
        for &at in points {
            cases.push(ConstraintCase { cell, tied, stem, pin, ty, table, at, judged });
        }
    }
    cases
}

/// The nominal cells' points at tt 1.2 V where sensor-0v3's lie within the margins of a plant
/// on the nominal table (sdfr_1's SE setup fall at (3,0) is 2.7 ps, within the x2 plant's
/// margins; its SE hold at (0,3) lies within those of the rise/fall swap): the nearest point
/// where every plant is told apart.
const NOMINAL_POINTS: &[(&str, &str, (usize, usize))] = &[(SDFR, "se_setup_fall", (3, 1)), (SDFR, "se_hold_rise", (2, 3)), (SDFR, "se_hold_fall", (2, 3))];

/// The one point of a constraint entry that CI's scope benches at tt: a point off the diagonal
/// where every plant (x2, x0.5, rise/fall or recovery/removal swapped, the table transposed)
/// lies outside the bench's margins of the committed figure, so that each must fail
/// (constraint_benches asserts it). (0,3) for every entry but dfr_1's hold on D rising at
/// 0.3 V, whose transposed table lies within the margins there ((0,2) instead), and DE's setup
/// at 1.2 V ((3,1): at (0,3) a swapped or halved table lies within them). An entry benched at
/// one point anyway (sdfr_1's) keeps it. The release check benches every point of
/// constraint_cases.
fn ci_point(cell: &str, stem: &str, corner: &str) -> (usize, usize) {
    match (cell, stem, corner) {
        (DFR, "hold_rise", LOW) => (0, 2),
        (DFRE, "de_setup_rise" | "de_setup_fall", HIGH) => (3, 1),
        _ => (0, 3),
    }
}

/// The constraint gate: within 10% of the figure, plus 1% of the corner's fastest clk-to-Q
/// for the numerical differences between two benches of a figure near zero.
fn constraint_margin(tcq_ns: f64, l_ns: f64) -> f64 {
    0.10 * l_ns.abs() + 0.01 * tcq_ns
}

/// The figure of `case` in `lib` (ns).
fn constraint_figure(lib: &Group, case: &ConstraintCase) -> f64 {
    value(timing(lib, case.pin, "CLK", case.ty), case.table, case.at.0, case.at.1)
}

/// The bench of `case` at the Liberty's own figure L: at L + margin it must pass and at
/// L - margin fail, as the characterizer's definition says (README.md). None when it does,
/// else what went wrong.
/// With `states` (the .nodeset lines of the case's settled states) the deck is the case's
/// settled-start twin, <stem>_settled_<twin>.sp, with states.spice in its run folder.
#[allow(clippy::too_many_arguments)]
fn constraint_check(kit: &Kit, profile: &str, corner: &str, case: &ConstraintCase, lib: &Group, tcq_ns: f64, run: &str, states: Option<&str>) -> Option<String> {
    let vdd = spec().corner(corner).unwrap().vdd;
    let axes = spec().corner_axes(corner).unwrap();
    let (i, j) = case.at;
    let l = constraint_figure(lib, case);
    let margin = constraint_margin(tcq_ns, l);
    let deck = constraint_deck(case.stem, corner, states.is_some());
    if let Some(states) = states {
        let dir = run_root(profile).join(run);
        std::fs::create_dir_all(&dir).unwrap();
        std::fs::write(dir.join("states.spice"), states).unwrap();
    }
    let p = [
        ("off_pass", (l + margin) * NS),
        ("off_fail", (l - margin) * NS),
        ("clk_ramp", ramp_s(axes.constraint_slew_ns[i])),
        ("pin_ramp", ramp_s(axes.constraint_slew_ns[j])),
    ];
    let o = run_case_in(kit, profile, case.cell, case.tied, &deck, run, &p);
    let what = format!("{} ({profile}) {deck} at ({i},{j}), L={l} ns, margin {margin} ns", case.cell);
    if let Some(&q) = o.measures.get("q_set") {
        assert!(q > 0.9 * vdd, "{what}: Q not set to 1 before the checked edge ({q} V)");
    }
    let rising = match case.judged {
        Judged::StaysLow => {
            let (pp, pf) = (m(&o, "peak_pass"), m(&o, "peak_fail"));
            return if pp < 0.1 * vdd && pf >= 0.1 * vdd { None } else { Some(format!("{what}: Q peak at L+m {pp} V (must stay below 10% of VDD), at L-m {pf} V (must rise)")) };
        }
        Judged::StaysHigh => {
            let (tp, tf) = (m(&o, "trough_pass"), m(&o, "trough_fail"));
            return if tp > 0.9 * vdd && tf <= 0.9 * vdd { None } else { Some(format!("{what}: Q trough at L+m {tp} V (must stay above 90% of VDD), at L-m {tf} V (must fall)")) };
        }
        Judged::Captures(rising) => rising,
    };
    let cq_ref = m(&o, "cq_ref");
    let judge = |cq: &str, end: &str| -> bool {
        let in_time = o.measures.get(cq).map(|&t| t <= 1.1 * cq_ref).unwrap_or(false);
        let end_ok = o.measures.get(end).map(|&q| if rising { q > 0.5 * vdd } else { q < 0.5 * vdd }).unwrap_or(false);
        in_time && end_ok
    };
    let (p, f) = (judge("cq_pass", "end_pass"), judge("cq_fail", "end_fail"));
    if p && !f {
        None
    } else {
        Some(format!("{what}: at L+m passes={p} (must pass), at L-m passes={f} (must fail)"))
    }
}

/// The deck of a constraint case: <stem>_<twin>.sp, or its settled-start twin
/// <stem>_settled_<twin>.sp.
fn constraint_deck(stem: &str, corner: &str, settled: bool) -> String {
    if settled { deck(&format!("{stem}_settled"), corner) } else { deck(stem, corner) }
}

/// Whether the constraint benches of `profile` start every flop from a settled state (the
/// settled-start twins, SETTLED_CONSTRAINT_DECKS) where the Liberty's searches start from one.
/// The nominal dfr_1 has inner nodes that float: 7.4 ns after RESET_B rises one sits at
/// -0.13 V (0.05 V at the operating point), after a CLK fall another at 0.63 V (1.16 V), and its
/// push-out is flat near the 10% point, so that the _1p20 decks' reset and capture preambles move
/// a figure: hold_fall_1p20.sp's own figure at (0,3) is -31 ps, from the settled state -61 ps
/// (the Liberty's -60 ps, margin 8 ps). sensor-0v3's benches keep their decks.
fn constraint_from_settled_states(profile: &str) -> bool {
    profile == NOMINAL
}

/// The settled-start twins of the constraint decks: the stem, and each of its instances with
/// the flop of constraint_states_<twin>.sp whose settled state it starts from (an instance not
/// named starts from the operating point its inputs set: RESET_B low). Removal's flops start
/// with RESET_B low in removal_<twin>.sp already.
const SETTLED_CONSTRAINT_DECKS: [(&str, &[(&str, &str)]); 5] = [
    ("setup_rise", &[("xr", "xs3"), ("xp", "xs0"), ("xf", "xs0")]),
    ("setup_fall", &[("xr", "xs2"), ("xp", "xs1"), ("xf", "xs1")]),
    ("hold_rise", &[("xr", "xs2"), ("xp", "xs2"), ("xf", "xs2")]),
    ("hold_fall", &[("xr", "xs3"), ("xp", "xs3"), ("xf", "xs3")]),
    ("recovery", &[("xr", "xs3")]),
];

/// The .nodeset lines of `states` (constraint_states' flops) for the instances of `map`: each
/// line of the flop `from` renamed to the instance (v(xs3.x1.<net>) -> v(xr.x1.<net>)).
fn states_for(states: &str, map: &[(&str, &str)]) -> String {
    let mut out = String::new();
    for (inst, from) in map {
        let (pre, to) = (format!("v({from}."), format!("v({inst}."));
        let lines: Vec<String> = states.lines().filter(|l| l.contains(&pre)).map(|l| format!("{}\n", l.replace(&pre, &to))).collect();
        assert!(lines.len() >= 8, "states of {from}: {} nets", lines.len());
        out.extend(lines);
    }
    out
}

/// A copy of `lib` with the recovery and removal groups of `pin_name` swapped (the sense of the
/// check: the pin released before or after CLK).
fn swap_recovery_removal(lib: &Group, pin_name: &str) -> Group {
    let mut g = lib.clone();
    let c = g.groups.iter_mut().find(|x| x.kind == "cell").unwrap();
    let p = c.groups.iter_mut().find(|x| x.kind == "pin" && x.args[0] == pin_name).unwrap();
    for t in p.groups.iter_mut().filter(|x| x.kind == "timing") {
        for a in t.attrs.iter_mut().filter(|a| a.0 == "timing_type") {
            let v = match a.1[0].as_str() {
                "recovery_rising" => "removal_rising",
                "removal_rising" => "recovery_rising",
                x => x,
            };
            a.1 = vec![v.to_string()];
        }
    }
    g
}

/// A copy of `lib` with the table of `case` transposed: CLK slew and constrained pin slew
/// swapped.
fn transposed(lib: &Group, case: &ConstraintCase) -> Group {
    let t = timing(lib, case.pin, "CLK", case.ty);
    let n = t.groups_of(case.table).next().unwrap().numbers("index_1").unwrap().len();
    let mut g = lib.clone();
    for a in 0..n {
        for b in 0..n {
            let v = value(t, case.table, b, a);
            assert!(liberty::map_figure(&mut g, &figure_path(lib, case.pin, case.ty, case.table, a, b), &|_| v));
        }
    }
    g
}

/// Runs the constraint cases of `cells` at every corner of the hand benches, with the
/// committed Liberty (must pass) and with planted copies (each must fail): its figure x2 and
/// x0.5, rise and fall swapped (setup, hold) or recovery and removal swapped, and the table
/// transposed (off the diagonal). A plant whose figure lies within the two margins of the committed one cannot be
/// told by a bench within 10%: it is named and left out. Returns the misses.
fn constraint_benches(kit: &Kit, cells: &[&str]) -> Vec<String> {
    constraint_benches_in(kit, PROFILE, cells, &scoped_bench_corners())
}

/// constraint_benches on the netlists and the committed Liberty of `profile` at `corners`.
fn constraint_benches_in(kit: &Kit, profile: &str, cells: &[&str], corners: &[&'static str]) -> Vec<String> {
    struct Job {
        corner: &'static str,
        case: ConstraintCase,
        tcq: f64,
        plant: Option<String>,
        lib: Group,
        run: String,
        states: Option<String>,
    }
    // The settled states of each corner, where the profile's benches start from them.
    let settled = constraint_from_settled_states(profile);
    // (Run folders named by the cells too: the tests of several cells run at once.)
    let states: BTreeMap<&str, String> = if settled { corners.iter().map(|&c| (c, settled_states(kit, profile, &deck("constraint_states", c), &format!("constraint_states_{}_{c}", cells.join("_")), 40))).collect() } else { BTreeMap::new() };
    let mut jobs = Vec::new();
    for &corner in corners {
        for case in constraint_cases(profile, corner).into_iter().filter(|c| cells.contains(&c.cell) && committed_corners_in(profile, c.cell).iter().any(|x| x == corner)) {
            let lib = committed_in(profile, case.cell, corner);
            let tcq = value(timing(&lib, "Q", "CLK", "rising_edge"), "cell_rise", 0, 0);
            let (i, j) = case.at;
            let l = constraint_figure(&lib, &case);
            println!("{} {corner} ({profile}) {} {} {}({i},{j}): Liberty {l} ns, margin {} ns", case.cell, case.pin, case.ty, case.table, constraint_margin(tcq, l));
            let path = figure_path(&lib, case.pin, case.ty, case.table, i, j);
            let mut plants = vec![("x2", planted(&lib, &path, &|x| 2.0 * x)), ("x0.5", planted(&lib, &path, &|x| 0.5 * x))];
            if case.ty.starts_with("setup") || case.ty.starts_with("hold") {
                plants.push(("rise/fall swapped", swap_tables(&lib, case.pin, "CLK", case.ty, "rise_constraint", "fall_constraint")));
            } else {
                plants.push(("recovery/removal swapped", swap_recovery_removal(&lib, case.pin)));
            }
            if i != j {
                plants.push(("table transposed", transposed(&lib, &case)));
            }
            let run = |k: usize| format!("{}_{}_{corner}_{i}{j}_{k}", case.cell, case.stem);
            let case_states = states.get(corner).and_then(|st| SETTLED_CONSTRAINT_DECKS.iter().find(|d| d.0 == case.stem).map(|d| states_for(st, d.1)));
            jobs.push(Job { corner, case, tcq, plant: None, lib: lib.clone(), run: run(0), states: case_states.clone() });
            for (k, (what, g)) in plants.into_iter().enumerate() {
                let x = constraint_figure(&g, &case);
                if (x - l).abs() <= constraint_margin(tcq, l) + constraint_margin(tcq, x) {
                    println!("{} {corner} ({profile}) {} {} {}({i},{j}): planted {what} ({x} ns) lies within the margins of {l} ns: not distinguishable", case.cell, case.pin, case.ty, case.table);
                    // CI's one point at tt is chosen where every plant is told apart (ci_point).
                    assert!(!is_tt(corner) || common::release_check(), "{} {corner} ({profile}) {} {} {}({i},{j}): CI's point does not tell planted {what} from the committed figure", case.cell, case.pin, case.ty, case.table);
                    continue;
                }
                jobs.push(Job { corner, case, tcq, plant: Some(format!("{what} ({x} ns)")), lib: g, run: run(k + 1), states: case_states.clone() });
            }
        }
    }
    let results = parallel(&jobs, |job| constraint_check(kit, profile, job.corner, &job.case, &job.lib, job.tcq, &job.run, job.states.as_deref()));
    let mut miss = Vec::new();
    let mut planted_runs = 0;
    for (job, r) in jobs.iter().zip(results) {
        let (i, j) = job.case.at;
        let name = format!("{} {} ({profile}) {} {} {}({i},{j})", job.case.cell, job.corner, job.case.pin, job.case.ty, job.case.table);
        match (&job.plant, r) {
            (None, Some(e)) => miss.push(format!("{name} committed: {e}")),
            (Some(what), None) => miss.push(format!("{name}: planted {what} passed {}", constraint_deck(job.case.stem, job.corner, job.states.is_some()))),
            (Some(what), Some(e)) => {
                println!("{name}: planted {what} caught: {e}");
                planted_runs += 1
            }
            (None, None) => {}
        }
    }
    println!("{} constraint bench runs of {cells:?} ({profile}): {} committed, {planted_runs} planted caught", jobs.len(), jobs.iter().filter(|j| j.plant.is_none()).count());
    miss
}

#[test]
fn constraints_match_independent_benches() {
    let Some(kit) = kit() else { return };
    let miss = constraint_benches(&kit, &[DFR]);
    assert!(miss.is_empty(), "{}", miss.join("\n"));
}

/// The entry type dfre_1 adds: setup and hold on DE (rise and fall), by hand-written benches
/// of their own stimulus and measurement (tests/cases/liberty/de_*.sp), at two table points
/// (three for setup) at 0.3 V and 1.2 V tt and one at the slow and the fast corner, with the
/// plants x2, x0.5, rise/fall swapped and the table transposed failing.
#[test]
fn setup_and_hold_on_de_match_independent_benches() {
    let Some(kit) = kit() else { return };
    let miss = constraint_benches(&kit, &[DFRE]);
    assert!(miss.is_empty(), "{}", miss.join("\n"));
}

/// The entry types sdfr_1 adds: setup and hold on SE and SI (rise and fall), by hand-written
/// benches of their own stimulus and measurement (tests/cases/liberty/se_*.sp, si_*.sp), with
/// the plants x2, x0.5, rise/fall swapped and the table transposed failing; and its D through
/// the scan mux by dfr_1's decks with SI and SE tied low, at one point at LOW. The table points
/// and why: constraint_cases.
#[test]
fn setup_and_hold_on_se_and_si_match_independent_benches() {
    // The decks hold the other inputs and Q where ff::Function::constraint_setting puts them
    // (what the characterizer simulates): Q = 1 before the edge exactly when the new level is
    // the one the edge must not take (setup fall, hold rise).
    let f = function(SDFR);
    for (pin, others) in [("SE", [("D", false), ("SI", true)]), ("SI", [("D", false), ("SE", true)]), ("D", [("SI", false), ("SE", false)])] {
        let want: BTreeMap<String, bool> = others.iter().map(|(p, v)| (p.to_string(), *v)).collect();
        for (to, setup) in [(true, true), (false, true), (true, false), (false, false)] {
            let s = f.constraint_setting(pin, to, setup).unwrap();
            assert!(s.others == want && s.iq == (to != setup), "{pin} to {to}, setup {setup}: constraint_setting gives {s:?}; the decks hold {want:?} and Q = {}", to != setup);
        }
    }
    let Some(kit) = kit() else { return };
    let miss = constraint_benches(&kit, &[SDFR]);
    assert!(miss.is_empty(), "{}", miss.join("\n"));
}

/// Where the pulse-width bench's pulses cross 50% (s): 4 time units in the twins; 1 at ss,
/// whose instances start from settled DC states (mpw_states_ss0p27.sp, mpw_ss0p27.sp).
fn mpw_t0(corner: &str) -> f64 {
    twin(corner).1 * if corner == SLOW { 1.0 } else { 4.0 }
}

/// The node voltages of the last point of an ASCII rawfile of ngspice (`write` with
/// filetype=ascii): (name, volts or amperes) in the file's order.
fn last_point_of_raw(raw: &str) -> Vec<(String, f64)> {
    let lines: Vec<&str> = raw.lines().collect();
    let at = |head: &str| lines.iter().position(|l| l.starts_with(head)).unwrap_or_else(|| panic!("rawfile without {head}"));
    let (vars, vals) = (at("Variables:"), at("Values:"));
    let names: Vec<&str> = lines[vars + 1..vals].iter().map(|l| l.split_whitespace().nth(1).expect("variable name")).collect();
    // Each point: its index and the first variable (time) on one line, then one value a line.
    let values: Vec<f64> = lines[vals + 1..].iter().filter_map(|l| l.split_whitespace().last()).map(|v| v.parse().expect("value")).collect();
    assert!(!values.is_empty() && values.len() % names.len() == 0, "rawfile: {} values for {} variables", values.len(), names.len());
    names.iter().map(|n| n.to_string()).zip(values[values.len() - names.len()..].iter().copied()).collect()
}

/// The settled states the ss pulse-width bench starts from: mpw_states_ss0p27.sp run once, a
/// .nodeset of each net inside its flops at its end (named `v(<instance>.x1.<net>)`, as in
/// mpw_ss0p27.sp; nodes inside the MOS models, `v(n.<...>)`, are the models' own).
fn mpw_settled_states(kit: &Kit, corner: &str) -> String {
    settled_states(kit, PROFILE, &deck("mpw_states", corner), &format!("mpw_states_{corner}"), 14)
}

/// The settled states a step-2 bench starts from: `deck` (step 1, dfr_1 of `profile`) run once
/// in <run_root(profile)>/<run>/, a .nodeset of each net inside its flops at its end (named
/// `v(<instance>.x1.<net>)`; nodes inside the MOS models, `v(n.<...>)`, are the models' own),
/// at least `min_nets` of them.
fn settled_states(kit: &Kit, profile: &str, deck: &str, run: &str, min_nets: usize) -> String {
    let o = run_case_in(kit, profile, DFR, &[], deck, run, &[]);
    let raw = std::fs::read_to_string(o.deck.with_file_name("states.raw")).unwrap_or_else(|e| panic!("{}: states.raw: {e}", o.deck.display()));
    let nets: Vec<String> = last_point_of_raw(&raw)
        .into_iter()
        .filter(|(n, _)| n.starts_with("v(x") && n.contains('.'))
        .map(|(n, v)| format!(".nodeset {n}={v:e}\n"))
        .collect();
    assert!(nets.len() >= min_nets, "{}: {} nets inside the flops", o.deck.display(), nets.len());
    nets.concat()
}

/// The pulse-width bench (mpw_<twin>.sp) at one corner and slew index, for widths
/// w (ns) of CLK high, CLK low and RESET_B low: each must pass at w + 10% and fail at w - 10%.
/// A CLK pulse passes when it captures a 1 and a 0 (Q moves within 1.1x the reference clk-to-Q
/// and ends right), a RESET_B pulse when it clears a held 1 with CLK high and with CLK low.
/// `states`: the .nodeset lines a settled start needs (at ss). Returns the misses, one for each
/// width that is not within 10% of the bench.
#[allow(clippy::too_many_arguments)]
fn mpw_misses(kit: &Kit, profile: &str, corner: &str, slew_index: usize, w: [f64; 3], run: &str, states: Option<&str>) -> Vec<String> {
    let lib = committed_in(profile, DFR, corner);
    let (deck, vdd) = (deck("mpw", corner), spec().corner(corner).unwrap().vdd);
    let deck = deck.as_str();
    if let Some(s) = states {
        let dir = run_root(profile).join(run);
        std::fs::create_dir_all(&dir).unwrap();
        std::fs::write(dir.join("states.spice"), s).unwrap();
    }
    // The slew of the table point (ns); a slew s is a ramp of s / 0.6 (20-80%).
    let slew = timing(&lib, "CLK", "CLK", "min_pulse_width").groups_of("rise_constraint").next().unwrap().numbers("index_1").unwrap()[slew_index];
    let (pass, fail) = (1.1, 0.9);
    let mut p: Vec<(String, f64)> = vec![("ramp".into(), slew / 0.6 * NS)];
    for (k, width) in [("h1", w[0]), ("h0", w[0]), ("l1", w[1]), ("l0", w[1]), ("rb", w[2])] {
        p.push((format!("w_{k}_p"), pass * width * NS));
        p.push((format!("w_{k}_f"), fail * width * NS));
    }
    let params: Vec<(&str, f64)> = p.iter().map(|(k, v)| (k.as_str(), *v)).collect();
    let o = run_case_in(kit, profile, DFR, &[], deck, run, &params);
    // Every instance must have reached its state before its pulse: Q low to capture a 1, high
    // to capture a 0 or to be cleared.
    for (k, high) in [("h1", false), ("l1", false), ("h0", true), ("l0", true), ("b1", true), ("b0", true)] {
        for pf in ["p", "f"] {
            let q = m(&o, &format!("pre_{k}{pf}"));
            assert!(if high { q > 0.9 * vdd } else { q < 0.1 * vdd }, "{deck}: instance {k}{pf} not in its state before the pulse (Q {q} V)");
        }
    }
    let t0 = mpw_t0(corner);
    let (ref_rise, ref_fall) = (m(&o, "ref_rise") - t0, m(&o, "ref_fall") - t0);
    let captures = |k: &str, pf: &str, width: f64| -> bool {
        let rise = k.ends_with('1');
        // The capturing edge: the start of a high pulse, the end of a low one.
        let edge = t0 + if k.starts_with('l') { width * NS } else { 0.0 };
        let limit = 1.1 * if rise { ref_rise } else { ref_fall };
        let in_time = o.measures.get(&format!("t_{k}{pf}")).map(|t| t - edge <= limit).unwrap_or(false);
        let end = m(&o, &format!("end_{k}{pf}"));
        in_time && if rise { end > 0.5 * vdd } else { end < 0.5 * vdd }
    };
    let cleared = |pf: &str| m(&o, &format!("end_b1{pf}")) < 0.5 * vdd && m(&o, &format!("end_b0{pf}")) < 0.5 * vdd;
    let verdicts = [
        ("CLK high", w[0], captures("h1", "p", pass * w[0]) && captures("h0", "p", pass * w[0]), captures("h1", "f", fail * w[0]) && captures("h0", "f", fail * w[0])),
        ("CLK low", w[1], captures("l1", "p", pass * w[1]) && captures("l0", "p", pass * w[1]), captures("l1", "f", fail * w[1]) && captures("l0", "f", fail * w[1])),
        ("RESET_B low", w[2], cleared("p"), cleared("f")),
    ];
    verdicts
        .iter()
        .filter(|v| !v.2 || v.3)
        .map(|(what, width, p, f)| format!("{corner} slew index {slew_index}: {what} {width} ns: passes at +10% {p} (must), at -10% {f} (must not)"))
        .collect()
}

#[test]
fn min_pulse_widths_match_an_independent_bench() {
    let Some(kit) = kit() else { return };
    // A corner (slew index 0) of each table at 0.3 V and 1.2 V tt, and in the release check a
    // middle point (index 1) there too; slew index 2 alone at the slow and the fast corner
    // (release check), where the bench's widths lie within 2% of the Liberty's (ss: up to 3% at
    // index 0 and 1; a plant 15% off is told only while the bench is within 3.5%): the
    // committed widths within 10% of the bench; planted widths 15% off either way fail (each
    // of the three), 5% off pass.
    let miss = mpw_benches(&kit, PROFILE, &scoped_bench_corners());
    assert!(miss.is_empty(), "{}", miss.join("\n"));
}

/// The pulse-width bench of dfr_1 in `profile` at `corners` (the slew indices of
/// min_pulse_widths_match_an_independent_bench): the committed widths within 10% of the bench,
/// planted widths 15% off either way failing for each of the three pulses, 5% off passing.
/// Returns what went wrong.
fn mpw_benches(kit: &Kit, profile: &str, corners: &[&'static str]) -> Vec<String> {
    let mut cases = Vec::new();
    let tt_indices = if common::release_check() { vec![0, 1] } else { vec![0] };
    for &corner in corners {
        for index in if is_tt(corner) { tt_indices.clone() } else { vec![2] } {
            for factor in [1.0, 1.15, 0.85, 1.05, 0.95] {
                cases.push((corner, index, factor));
            }
        }
    }
    let states: BTreeMap<&str, String> = corners.iter().filter(|c| **c == SLOW).map(|&c| (c, mpw_settled_states(kit, c))).collect();
    let results = parallel(&cases, |&(corner, index, factor)| {
        let lib = committed_in(profile, DFR, corner);
        let clk = timing(&lib, "CLK", "CLK", "min_pulse_width");
        let rb = timing(&lib, "RESET_B", "RESET_B", "min_pulse_width");
        let l = [value(clk, "rise_constraint", index, 0), value(clk, "fall_constraint", index, 0), value(rb, "fall_constraint", index, 0)];
        let w = l.map(|x| x * factor);
        let miss = mpw_misses(kit, profile, corner, index, w, &format!("mpw_{corner}_{index}_{factor}"), states.get(corner).map(|s| s.as_str()));
        (corner, index, factor, l, miss)
    });
    let mut wrong = Vec::new();
    for (corner, index, factor, l, miss) in results {
        if factor == 1.0 {
            println!("{corner} ({profile}) slew index {index}: CLK high {} ns, CLK low {} ns, RESET_B low {} ns: {}", l[0], l[1], l[2], if miss.is_empty() { "within 10% of the bench" } else { "NOT within 10%" });
        }
        let must_fail = (factor - 1.0f64).abs() > 0.1;
        if !must_fail && !miss.is_empty() {
            wrong.push(format!("{profile} x{factor}: {}", miss.join("; ")));
        }
        if must_fail && miss.len() != 3 {
            wrong.push(format!("{corner} ({profile}) slew index {index}: planted widths x{factor} passed the bench for {} of 3 pulses", 3 - miss.len()));
        }
    }
    wrong
}

/// Pin capacitances (pF: pin, rise, fall) of the walk bench: the charge each input source
/// gives over its ramp, over VDD, averaged over the pin's transitions of one direction
/// (RESET_B's rise: the second flop's, from the operating point).
fn walk_caps(o: &RunOutput, vdd: f64) -> Vec<(&'static str, f64, f64)> {
    let cap = |names: &[&str]| names.iter().map(|n| m(o, n).abs() / vdd).sum::<f64>() / names.len() as f64 / 1e-12;
    vec![
        ("D", cap(&["qd1", "qd6", "qd9", "qd14"]), cap(&["qd3", "qd7", "qd12"])),
        ("CLK", cap(&["qclk2", "qclk8", "qclk11"]), cap(&["qclk4", "qclk10", "qclk13"])),
        ("RESET_B", cap(&["qrb1"]), cap(&["qrb15"])),
    ]
}

/// Leakage (pW) of the leakage bench's four states, each flop checked in its state first.
fn bench_leakage(o: &RunOutput, vdd: f64) -> Vec<(&'static str, f64)> {
    let states = ["!CLK&!D&!RESET_B&!Q", "CLK&!D&RESET_B&!Q", "CLK&D&RESET_B&Q", "!CLK&!D&RESET_B&Q"];
    for (k, high) in [("a", false), ("b", false), ("c", true), ("d", true)] {
        let q = m(o, &format!("q_end_{k}"));
        assert!(if high { q > 0.9 * vdd } else { q < 0.1 * vdd }, "leakage bench {}: flop {k} not in its state (Q = {q} V)", o.deck.display());
    }
    states.iter().zip(["ia", "ib", "ic", "id"]).map(|(w, n)| (*w, -m(o, n) * vdd / 1e-12)).collect()
}

/// The leakage of a Liberty against the bench's states (within 5%), its `states` states (dfr_1
/// 12) and the cell leakage as their mean; the misses.
fn leakage_misses(lib: &Group, leak: &[(&str, f64)], corner: &str, states: usize) -> Vec<String> {
    let c = cell(lib);
    let entries: Vec<(String, f64)> = c.groups_of("leakage_power").map(|g| (g.attr("when").unwrap_or("").to_string(), g.attr_f64("value").unwrap())).collect();
    let mut miss = Vec::new();
    for (when, b) in leak {
        match entries.iter().find(|e| e.0 == *when) {
            Some((_, l)) if close(*l, *b, 0.05) => {}
            e => miss.push(format!("{corner} leakage {when}: Liberty {e:?}, bench {b}")),
        }
    }
    if entries.len() != states {
        miss.push(format!("{corner}: {} leakage states, the flop has {states}", entries.len()));
    }
    let mean = entries.iter().map(|e| e.1).sum::<f64>() / entries.len() as f64;
    let cl = c.attr_f64("cell_leakage_power").unwrap();
    if !close(cl, mean, 1e-3) {
        miss.push(format!("{corner} cell_leakage_power {cl}, mean of the states {mean}"));
    }
    miss
}

/// Pin capacitances of a Liberty against the walk bench: within this. The bench and the
/// Liberty agree within 0.2%, and D's rise and fall differ by 2.4% (ss 0.27 V) to 51% (1.2 V),
/// so that a rise/fall swap lies outside.
const CAP_REL: f64 = 0.01;

/// The pin capacitances of a Liberty against the walk bench (within CAP_REL); the misses.
fn capacitance_misses(lib: &Group, bench: &[(&str, f64, f64)], corner: &str) -> Vec<String> {
    let mut miss = Vec::new();
    for (p, r, f) in bench {
        let g = pin(lib, p);
        for (what, b) in [("rise_capacitance", r), ("fall_capacitance", f)] {
            let l = g.attr_f64(what).unwrap();
            if !close(l, *b, CAP_REL) {
                miss.push(format!("{corner} {p} {what}: Liberty {l}, bench {b}"));
            }
        }
        let c = g.attr_f64("capacitance").unwrap();
        if !close(c, (r + f) / 2.0, CAP_REL) {
            miss.push(format!("{corner} {p} capacitance: Liberty {c}, bench mean {}", (r + f) / 2.0));
        }
    }
    miss
}

#[test]
fn pin_capacitance_and_leakage_match_an_independent_bench() {
    let Some(kit) = kit() else { return };
    let miss = capacitance_and_leakage_benches(&kit, PROFILE, &scoped_bench_corners());
    assert!(miss.is_empty(), "{}", miss.join("\n"));
}

/// The walk and the leakage bench of dfr_1 in `profile` at `corners` against the committed
/// Liberty: the misses (every corner judged); each plant must fail (asserted).
fn capacitance_and_leakage_benches(kit: &Kit, profile: &str, corners: &[&'static str]) -> Vec<String> {
    let runs: Vec<(&str, &str)> = corners.iter().flat_map(|c| [("walk", *c), ("leakage", *c)]).collect();
    let outs = parallel(&runs, |&(stem, corner)| run_case_in(kit, profile, DFR, &[], &deck(stem, corner), &format!("{stem}_{corner}"), &[]));
    let mut all = Vec::new();
    for (k, &corner) in corners.iter().enumerate() {
        let lib = committed_in(profile, DFR, corner);
        let vdd = spec().corner(corner).unwrap().vdd;
        let caps = walk_caps(&outs[2 * k], vdd);
        let leak = bench_leakage(&outs[2 * k + 1], vdd);
        println!("bench {corner} ({profile}): pin caps (pF, rise/fall) {caps:?}; leakage (pW) {leak:?}");
        let misses = |lib: &Group| -> Vec<String> { [capacitance_misses(lib, &caps, corner), leakage_misses(lib, &leak, corner, 12)].concat() };
        all.extend(misses(&lib).into_iter().map(|m| format!("{profile}: {m}")));
        // Planted: D rise and fall capacitance swapped (they differ by 2.4-51% in sensor-0v3,
        // 44% in nominal at 1.2 V), the CLK and the RESET_B capacitance x2 and x0.5, a leakage
        // state x2 and x0.5, the cell leakage as the largest state (max for mean).
        let path = |needle: &str| liberty::figures(&lib).into_iter().find(|f| f.0.contains(needle)).unwrap().0;
        let fails = |g: &Group, what: &str| assert!(!misses(g).is_empty(), "{corner} ({profile}): planted {what} passed");
        let (dr, df) = (pin(&lib, "D").attr_f64("rise_capacitance").unwrap(), pin(&lib, "D").attr_f64("fall_capacitance").unwrap());
        let mut s = planted(&lib, &path("/pin(D)/rise_capacitance"), &|_| df);
        liberty::map_figure(&mut s, &path("/pin(D)/fall_capacitance"), &|_| dr);
        fails(&s, "D rise/fall capacitance swap");
        for p in ["/pin(CLK)/capacitance", "/pin(RESET_B)/rise_capacitance", "leakage_power(CLK&D&RESET_B&Q)/value"] {
            for f in [2.0, 0.5] {
                fails(&planted(&lib, &path(p), &|x| f * x), &format!("{p} x{f}"));
            }
        }
        let max = cell(&lib).groups_of("leakage_power").map(|g| g.attr_f64("value").unwrap()).fold(0.0, f64::max);
        fails(&planted(&lib, &path("/cell_leakage_power"), &|_| max), "cell leakage = max of the states");
    }
    all
}

#[test]
fn internal_power_matches_an_independent_bench() {
    let Some(kit) = kit() else { return };
    let lib = committed(DFR, LOW);
    let o = run_case(&kit, DFR, "power_0p30.sp", "power", &[]);
    let (vdd, c_load, w) = (0.3, 8e-15, 3.5e-6);
    let i = |n: &str| -m(&o, n);
    let e = |q: &str, pre: f64, post: f64, load: bool| -> f64 {
        let supply = vdd * -m(&o, q);
        let leak = vdd * (pre + post) / 2.0 * w;
        (supply - leak - if load { c_load * vdd * vdd } else { 0.0 }) / 1e-12
    };
    let rise = e("qs1", i("i_pre1"), i("i_end1"), true);
    let fall = e("qs3", i("i_pre3"), i("i_end3"), false);
    let clk_fall = (e("qs2", i("i_end1"), i("i_end2"), false) + e("qs4", i("i_end3"), i("i_end4"), false)) / 2.0;
    let clk_rise = e("qs5", i("i_end4"), i("i_end5"), false);
    println!("bench internal energy (pJ): Q rise {rise}, Q fall {fall}, CLK rise {clk_rise}, CLK fall {clk_fall}");
    // 3%: the bench and the tables agree within 1%, and Q's rise and fall energies differ by
    // 11%, the clock's by 28%, so that a rise/fall swap lies well outside.
    let tol = 0.03;
    let misses = |lib: &Group| -> Vec<String> {
        let mut miss = Vec::new();
        let q = pin(lib, "Q").groups_of("internal_power").next().unwrap();
        let c = pin(lib, "CLK").groups_of("internal_power").next().unwrap();
        for (what, l, b) in [
            ("Q rise_power(3,3)", value(q, "rise_power", 3, 3), rise),
            ("Q fall_power(3,3)", value(q, "fall_power", 3, 3), fall),
            ("CLK rise_power[3]", value(c, "rise_power", 3, 0), clk_rise),
            ("CLK fall_power[3]", value(c, "fall_power", 3, 0), clk_fall),
        ] {
            if !close(l, b, tol) {
                miss.push(format!("{what}: Liberty {l}, bench {b}"));
            }
        }
        miss
    };
    let miss = misses(&lib);
    assert!(miss.is_empty(), "{}", miss.join("\n"));
    let path = |needle: &str| liberty::figures(&lib).into_iter().find(|f| f.0.contains(needle)).unwrap().0;
    let qr = path("/pin(Q)/internal_power(CLK,,)/rise_power(power_7x7)/values[24]");
    assert!(!misses(&planted(&lib, &qr, &|x| 2.0 * x)).is_empty(), "planted rise_power x2 passed");
    assert!(!misses(&planted(&lib, &qr, &|x| 0.5 * x)).is_empty(), "planted rise_power x0.5 passed");
    let cr = path("/pin(CLK)/internal_power(,,)/rise_power(passive_power_7)/values[3]");
    assert!(!misses(&planted(&lib, &cr, &|x| 2.0 * x)).is_empty(), "planted clock rise_power x2 passed");
    // The clock rise (Q unchanged) in place of the Q rise: a clock pin figure for an arc figure.
    assert!(!misses(&planted(&lib, &qr, &|_| clk_rise)).is_empty(), "planted clock energy for CLK->Q energy passed");
    // Rise and fall tables swapped, on Q and on CLK: each must fail, naming the swapped figures.
    for (p, names) in [("Q", "Q rise_power(3,3)"), ("CLK", "CLK rise_power[3]")] {
        let miss = misses(&swap_power_tables(&lib, p));
        assert!(miss.iter().any(|m| m.starts_with(names)), "planted {p} rise/fall power swap passed: {miss:?}");
    }
    // Just past the tolerance either way fails; just inside passes.
    let qf = path("/pin(Q)/internal_power(CLK,,)/fall_power(power_7x7)/values[24]");
    for (k, f) in [1.031, 0.969].iter().enumerate() {
        let (p, b) = if k == 0 { (&qr, rise) } else { (&qf, fall) };
        assert!(!misses(&planted(&lib, p, &|_| b * f)).is_empty(), "planted bench x{f} passed");
    }
    for (k, f) in [1.029, 0.971].iter().enumerate() {
        let (p, b) = if k == 0 { (&qr, rise) } else { (&qf, fall) };
        let miss = misses(&planted(&lib, p, &|_| b * f));
        assert!(miss.is_empty(), "planted bench x{f} failed: {miss:?}");
    }
}

/// The Liberty with a pin's internal_power rise_power and fall_power tables swapped.
fn swap_power_tables(lib: &Group, pin_name: &str) -> Group {
    let mut g = lib.clone();
    let c = g.groups.iter_mut().find(|x| x.kind == "cell").unwrap();
    let p = c.groups.iter_mut().find(|x| x.kind == "pin" && x.args[0] == pin_name).unwrap();
    for ip in p.groups.iter_mut().filter(|x| x.kind == "internal_power") {
        for t in ip.groups.iter_mut() {
            t.kind = match t.kind.as_str() {
                "rise_power" => "fall_power".into(),
                "fall_power" => "rise_power".into(),
                k => k.into(),
            };
        }
    }
    g
}

// ---------------------------------------------------------------------------------------
// 4n. The nominal dfr_1 by the same hand benches: every entry type at tt_1p20V_25C (the
//     profile's home corner), the benches' `_1p20` twins on the nominal netlist (the cell drawn
//     with the nominal sizing, folded, and extracted: netlist_in), run in
//     build/tests/liberty/nominal/.

/// The nominal profile's slow corner (hot is the slow corner in strong inversion), whose
/// twins (`_ss1p08`) are the 1.2 V decks with every voltage scaled to 1.08 V.
const NOMINAL_SLOW: &str = "ss_1p08V_125C";

/// The corners the nominal hand benches run at: tt 1.2 V in CI; the profile's slow and fast
/// corners too in the release check.
fn nominal_bench_corners() -> Vec<&'static str> {
    if common::release_check() { vec![HIGH, NOMINAL_SLOW, FAST] } else { vec![HIGH] }
}

/// CLK->Q and clear delays, transitions and unateness of the nominal dfr_1 at (3,3) and (0,0),
/// and the re-simulation gate (5% or 2 ps) of its CLK->Q cell_rise at (3,3), with the plants of
/// delays_transitions_clear_and_unateness_match_independent_benches and
/// arc_resimulated_by_an_independent_bench.
#[test]
fn nominal_delays_transitions_clear_and_unateness_match_independent_benches() {
    let Some(kit) = kit() else { return };
    let miss = delay_benches(&kit, NOMINAL, &nominal_bench_corners());
    assert!(miss.is_empty(), "{}", miss.join("\n"));
}

/// Internal power of the nominal dfr_1 (Q rise and fall, the clock pin's) at (3,3) and (0,0)
/// within 5% of power_1p20.sp, with the plants of
/// internal_power_at_table_points_matches_an_independent_bench.
#[test]
fn nominal_internal_power_at_table_points_matches_an_independent_bench() {
    let Some(kit) = kit() else { return };
    let miss = power_benches(&kit, NOMINAL, &nominal_bench_corners());
    assert!(miss.is_empty(), "{}", miss.join("\n"));
}

/// Setup and hold on D (rise and fall), recovery and removal of RESET_B of the nominal dfr_1,
/// one point an entry (constraint_cases), with the plants x2, x0.5, rise/fall (recovery/removal)
/// swapped and the table transposed failing.
#[test]
fn nominal_constraints_match_independent_benches() {
    let Some(kit) = kit() else { return };
    let miss = constraint_benches_in(&kit, NOMINAL, &[DFR], &nominal_bench_corners());
    assert!(miss.is_empty(), "{}", miss.join("\n"));
}

/// The entry types dfre_1 and sdfr_1 add, on their nominal netlists: setup and hold on DE, SE
/// and SI (rise and fall) and sdfr_1's D through the scan mux, by the `_1p20` twins of
/// setup_and_hold_on_de_match_independent_benches and
/// setup_and_hold_on_se_and_si_match_independent_benches, with their plants.
/// The committed figures these benches disagree with today stand as listed misses
/// (NOMINAL_DE_SE_SI_MISSES): each must still fail for its listed reason, and every other case
/// and plant must pass.
#[test]
fn nominal_setup_and_hold_on_de_se_and_si_match_independent_benches() {
    let Some(kit) = kit() else { return };
    let miss = constraint_benches_in(&kit, NOMINAL, &[DFRE, SDFR], &nominal_bench_corners());
    let mut unlisted = Vec::new();
    for m in &miss {
        match NOMINAL_DE_SE_SI_MISSES.iter().find(|(case, _, _)| m.starts_with(case)) {
            Some((_, reason, _)) if m.contains(reason) => println!("listed miss: {m}"),
            _ => unlisted.push(m.clone()),
        }
    }
    for (case, _, release_only) in NOMINAL_DE_SE_SI_MISSES {
        if *release_only && !common::release_check() {
            continue;
        }
        assert!(miss.iter().any(|m| m.starts_with(case)), "{case}: listed as a miss, and it passes now (take it off the list and off FIGURES.md)");
    }
    assert!(unlisted.is_empty(), "{}", unlisted.join("\n"));
}

/// The entry types dfrs_1 adds, on its nominal netlist at tt 1.2 V: the preset arc, recovery
/// and removal of SET_B, its minimum pulse width and the leakage with SET_B and RESET_B both
/// asserted, by the `_1p20` twins of the sensor-0v3 benches, with their plants.
#[test]
fn nominal_set_b_entries_match_independent_benches() {
    let Some(kit) = kit() else { return };
    preset_arc_benches(&kit, NOMINAL, &nominal_bench_corners());
    set_leakage_benches(&kit, NOMINAL, &nominal_bench_corners());
    let mut miss = constraint_benches_in(&kit, NOMINAL, &[DFRS], &nominal_bench_corners());
    miss.extend(set_mpw_benches(&kit, NOMINAL, &nominal_bench_corners()));
    assert!(miss.is_empty(), "{}", miss.join("\n"));
}

/// The nominal entries whose hand bench disagrees with the committed Liberty today (FIGURES.md,
/// "nominal gates"): the case, and the words its miss must hold. DE setup fall: at L - margin
/// Q dips to 1.15 V and holds, so the bench's own setup lies below the Liberty's by more than
/// the margin; DE hold fall and SI hold fall: the bench fails at L + margin as at L - margin.
/// dfr_1's nominal benches met the same on floating inner nodes (constraint_from_settled_states)
/// and pass from settled starts; these decks have no settled-start twins yet. The third term:
/// a point or corner the release check alone benches (the same two hold benches there).
const NOMINAL_DE_SE_SI_MISSES: &[(&str, &str, bool)] = &[
    ("dfre_1 tt_1p20V_25C (nominal) DE setup_rising fall_constraint(3,1) committed", "at L-m 1.150653 V (must fall)", false),
    ("dfre_1 tt_1p20V_25C (nominal) DE hold_rising fall_constraint(0,3) committed", "at L+m passes=false (must pass)", false),
    ("sdfr_1 tt_1p20V_25C (nominal) SI hold_rising fall_constraint(0,3) committed", "at L+m passes=false (must pass)", false),
    ("dfre_1 tt_1p20V_25C (nominal) DE hold_rising fall_constraint(1,1) committed", "at L+m passes=false (must pass)", true),
    ("sdfr_1 ff_1p32V_m40C (nominal) SI hold_rising fall_constraint(0,3) committed", "at L+m passes=false (must pass)", true),
    ("dfre_1 ss_1p08V_125C (nominal) DE setup_rising fall_constraint(3,1) committed", "(must fall)", true),
];

/// Minimum pulse widths (CLK high, CLK low, RESET_B low) of the nominal dfr_1 at slew index 0
/// (and 1 in the release check): within 10% of mpw_1p20.sp, 15% off failing, 5% off passing.
#[test]
fn nominal_min_pulse_widths_match_an_independent_bench() {
    let Some(kit) = kit() else { return };
    let miss = mpw_benches(&kit, NOMINAL, &nominal_bench_corners());
    assert!(miss.is_empty(), "{}", miss.join("\n"));
}

/// Pin capacitances (within 1% of walk_1p20.sp) and the leakage of four states (within 5% of
/// leakage_1p20.sp; twelve states, the cell leakage their mean) of the nominal dfr_1, with the
/// plants of pin_capacitance_and_leakage_match_an_independent_bench.
#[test]
fn nominal_pin_capacitance_and_leakage_match_an_independent_bench() {
    let Some(kit) = kit() else { return };
    let miss = capacitance_and_leakage_benches(&kit, NOMINAL, &nominal_bench_corners());
    assert!(miss.is_empty(), "{}", miss.join("\n"));
}

// ---------------------------------------------------------------------------------------
// 5. OpenSTA reads each Liberty and times a path through the cell

/// The Verilog of the path OpenSTA times, from the cell's function statement: two registers
/// din -> r1 -> r2 -> dout on one clock, the data input that captures (ff::capture_setting)
/// in the chain, every other input of both from a port of its own (named as the pin, lower
/// case), the first output of r2 to dout.
fn path_verilog(cell: &str) -> String {
    let f = function(cell);
    let r = roles(cell);
    let data = f.capture_setting(true).unwrap().1;
    let q = &r.outputs[0].0;
    let others: Vec<&String> = r.inputs.iter().filter(|p| **p != r.clock && **p != data).collect();
    let ports: Vec<String> = ["clk", "din", "dout"].iter().map(|s| s.to_string()).chain(others.iter().map(|p| p.to_lowercase())).collect();
    let inputs: Vec<String> = ports.iter().filter(|p| *p != "dout").cloned().collect();
    let inst = |name: &str, out: &str, din: &str| {
        let mut c = vec![format!(".{q}({out})"), format!(".{}(clk)", r.clock), format!(".{data}({din})")];
        c.extend(others.iter().map(|p| format!(".{p}({})", p.to_lowercase())));
        format!("  skaff_{cell} {name} ({});\n", c.join(", "))
    };
    format!(
        "// Two skaff_{cell} registers: din -> r1 -> r2 -> dout, one clock. Written by tests/liberty.rs.\nmodule path ({});\n  input {};\n  output dout;\n  wire q1;\n{}{}endmodule\n",
        ports.join(", "),
        inputs.join(", "),
        inst("r1", "q1", "din"),
        inst("r2", "dout", "q1")
    )
}

/// The checks OpenSTA reports for `cell`: setup and hold (max and min) at each synchronous
/// input of r2 (the data input from r1/CLK), recovery at each asynchronous input of r2.
fn sta_checks(cell: &str) -> String {
    let f = function(cell);
    let r = roles(cell);
    let data = f.capture_setting(true).unwrap().1;
    let mut t = String::new();
    for p in &r.syncs {
        let from = if *p == data { format!("-from [get_pins r1/{}] ", r.clock) } else { String::new() };
        for delay in ["max", "min"] {
            t.push_str(&format!("report_checks -path_delay {delay} {from}-to [get_pins r2/{p}] -format full -digits 4\n"));
        }
    }
    for a in &r.asyncs {
        t.push_str(&format!("report_checks -path_delay max -to [get_pins r2/{}] -format full -digits 4\n", a.pin));
    }
    // The asynchronous arcs (clear, preset) of r1 into r2's data input: OpenSTA times them only
    // with this variable set.
    if !r.asyncs.is_empty() {
        t.push_str("set sta_preset_clear_arcs_enabled 1\n");
    }
    for a in &r.asyncs {
        t.push_str(&format!("report_checks -path_delay max -through [get_pins r1/{}] -to [get_pins r2/{data}] -format full -digits 4\n", a.pin));
    }
    t
}

/// OpenSTA on the path through `cell` with the Liberty `lib_path` at `corner`, in
/// <run_root(profile)>/<run>/: its report.
fn sta(profile: &str, cell: &str, lib_path: &std::path::Path, corner: &str, run: &str) -> String {
    let spec = spec();
    let axes = spec.corner_axes(corner).unwrap();
    let dir = run_root(profile).join(run);
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(dir.join("path.v"), path_verilog(cell)).unwrap();
    let r = roles(cell);
    let inputs: Vec<String> = ["din".to_string()].into_iter().chain(r.inputs.iter().filter(|p| **p != r.clock && **p != function(cell).capture_setting(true).unwrap().1).map(|p| p.to_lowercase())).collect();
    // Ten times the longest clk-to-Q the corner's axes were made for: 20 us at 0.3 V tt, the
    // sub axes scaled per corner (6 ms at ss 0.27 V -40 C), 10 ns on the kit's axes.
    let c = spec.corner(corner).unwrap();
    let period = if c.vdd < 0.6 { 20000.0 * c.axes_scale.unwrap_or(1.0) } else { 10.0 };
    let tcl = std::fs::read_to_string(repo_root().join("tests/cases/liberty/sta.tcl"))
        .unwrap()
        .replace("@LIB@", &lib_path.display().to_string())
        .replace("@PERIOD@", &period.to_string())
        .replace("@SLEW@", &axes.delay_slew_ns[3].to_string())
        .replace("@LOAD@", &axes.delay_load_pf[2].to_string())
        .replace("@INPUTS@", &inputs.join(" "))
        .replace("@CHECKS@\n", &sta_checks(cell));
    std::fs::write(dir.join("sta.tcl"), tcl).unwrap();
    let out = Command::new("sta").arg("-no_init").arg("-exit").arg("sta.tcl").current_dir(&dir).output().expect("sta on PATH");
    format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr))
}

/// What a report must show: the clock-to-output arc of r1, a setup and a hold check at each
/// synchronous input of r2, a recovery check at each asynchronous one, each made at the active
/// edge of r2's clock, and no warning about the library.
fn sta_misses(cell: &str, report: &str) -> Vec<String> {
    let r = roles(cell);
    let name = format!("skaff_{cell}");
    let edge = if r.rising { "^" } else { "v" };
    let mut miss = Vec::new();
    let mut needles = vec![format!("{edge} r1/{} ({name})", r.clock), format!("r1/{} ({name})", r.outputs[0].0), "slack (MET)".to_string()];
    needles.extend(r.inputs.iter().filter(|p| **p != r.clock).map(|p| format!("r2/{p} ({name})")));
    for needle in &needles {
        if !report.contains(needle.as_str()) {
            miss.push(format!("report lacks '{needle}'"));
        }
    }
    // Each check is made at the active edge of r2's clock: the line before it is "^ r2/CLK".
    let lines: Vec<&str> = report.lines().collect();
    let clock_line = format!("{edge} r2/{} ({name})", r.clock);
    let mut checks = vec![("library setup time", r.syncs.len()), ("library hold time", r.syncs.len())];
    if !r.asyncs.is_empty() {
        checks.push(("library recovery time", r.asyncs.len()));
    }
    for (check, want) in checks {
        let at_edge = lines.iter().enumerate().filter(|(k, l)| l.contains(check) && *k > 0 && lines[k - 1].contains(&clock_line)).count();
        if at_edge < want {
            miss.push(format!("'{check}' is checked {at_edge} times at the active edge of r2/{}, {want} expected", r.clock));
        }
    }
    // Each asynchronous arc of r1: the input's asserting edge moves Q to the level it forces.
    let edge_of = |rising: bool| if rising { "^" } else { "v" };
    for a in &r.asyncs {
        let (from, to) = (format!("{} {} (in)", edge_of(a.asserted()), a.pin.to_lowercase()), format!("{} r1/{} ({name})", edge_of(r.out_level(0, a.forces())), r.outputs[0].0));
        if !lines.windows(2).any(|w| w[0].contains(&from) && w[1].contains(&to)) {
            miss.push(format!("report lacks the {:?} arc: '{from}' then '{to}'", a.action));
        }
    }
    for bad in ["Error", "Warning", "unconstrained", "No paths found"] {
        if report.contains(bad) {
            miss.push(format!("report has '{bad}': {}", report.lines().find(|l| l.contains(bad)).unwrap_or("")));
        }
    }
    miss
}

#[test]
fn opensta_times_a_path_through_the_cell() {
    let n = sta_gate(PROFILE);
    println!("{n} committed {PROFILE} Liberty files timed by OpenSTA");
}

/// OpenSTA times the path through every cell at every committed corner of `profile`, each
/// report as sta_misses asks, and planted copies of each Liberty fail: the clock-to-output
/// arc on the other clock edge, the setup checks on the other clock edge. Returns the number
/// of Liberty files timed.
fn sta_gate(profile: &str) -> usize {
    let mut timed = 0;
    for c in CELLS {
        let edge = clock_edge(c);
        for corner in committed_corners_in(profile, c) {
            let corner = corner.as_str();
            let text = committed_text_in(profile, c, corner);
            let report = sta(profile, c, &committed_path_in(profile, c, corner), corner, &format!("sta_{c}_{corner}"));
            let miss = sta_misses(c, &report);
            assert!(miss.is_empty(), "{c} {corner} ({profile}):\n{}\n{report}", miss.join("\n"));
            // The clock-to-output delay in the report is the table's (checked loosely: the arc was used).
            println!("{c} {corner} ({profile}): OpenSTA report\n{}", report.lines().filter(|l| l.contains("r1/Q") || l.contains("slack") || l.contains("library")).collect::<Vec<_>>().join("\n"));
            // Planted: the Liberty without its clock-to-output arc, and without the setup checks.
            let other = if edge == "rising" { "falling" } else { "rising" };
            for (k, (from, to)) in [(format!("timing_type : {edge}_edge;"), format!("timing_type : {other}_edge;")), (format!("timing_type : setup_{edge};"), format!("timing_type : setup_{other};"))].iter().enumerate() {
                assert!(text.contains(from.as_str()), "{c} {corner} ({profile}): cannot plant: the Liberty has no `{from}`");
                let bad = run_root(profile).join(format!("sta_planted_{c}_{corner}_{k}.lib"));
                std::fs::create_dir_all(bad.parent().unwrap()).unwrap();
                std::fs::write(&bad, text.replace(from.as_str(), to)).unwrap();
                let r = sta(profile, c, &bad, corner, &format!("sta_planted_{c}_{corner}_{k}"));
                let planted_miss = sta_misses(c, &r);
                assert!(!planted_miss.is_empty(), "{c} {corner} ({profile}): planted Liberty ({to}) passed the OpenSTA check");
                println!("{c} {corner} ({profile}): planted `{to}` caught: {}", planted_miss[0]);
            }
            timed += 1;
        }
    }
    timed
}

/// The nominal profile's Liberty (1.2 V strong-inversion sizing, folded layouts) read by
/// OpenSTA on the path through every cell at each of its corners, as sensor-0v3's
/// (sta_gate): every corner committed, its plants failing.
#[test]
fn opensta_times_a_path_through_every_nominal_cell() {
    let spec = spec();
    let corners = skaff::views::liberty_corners(&spec, NOMINAL).unwrap();
    let n = sta_gate(NOMINAL);
    println!("{n} committed {NOMINAL} Liberty files timed by OpenSTA");
    assert_eq!(n, CELLS.len() * corners.len(), "{NOMINAL}: {n} Liberty files timed, {} cells at {} corners ({corners:?})", CELLS.len(), corners.len());
}

// ---------------------------------------------------------------------------------------
// 6. The Verilog model

/// The specify lines the model must have, each derived from the Liberty's groups at the
/// stated table points (and the asserting edge of each asynchronous input from the function
/// statement): `(edge CLK => (Q ...)) = (rise, fall);` per clock arc, `(edge R => (Q +: 1'bV))
/// = (d, d);` per asynchronous arc, $setup and $hold (worse of rise and fall) on every
/// synchronous input, $recovery and $removal on every asynchronous one, $width of every pulse.
/// Returns the misses.
fn verilog_misses(cell: &str, v: &str, lib: &Group) -> Vec<String> {
    use skaff::views::verilog::{CONSTRAINT_POINT, DELAY_POINT};
    let (i, j) = DELAY_POINT;
    let (a, b) = CONSTRAINT_POINT;
    let r = roles(cell);
    let r3 = |x: f64| format!("{:.3}", x.max(0.0));
    let pos = |rising: bool| if rising { "posedge" } else { "negedge" };
    let clk = pos(r.rising);
    let has = |g: &Group, t: &str| g.groups_of(t).next().is_some();
    let mut want: Vec<(String, String)> = Vec::new();
    for p in cell_groups(lib, "pin") {
        let name = &p.args[0];
        for t in p.groups_of("timing") {
            let related = t.attr("related_pin").unwrap_or("");
            let ty = t.attr("timing_type").unwrap_or("");
            match ty {
                "rising_edge" | "falling_edge" => {
                    let e = pos(ty == "rising_edge");
                    want.push((format!("({e} {related} => ({name} "), format!(" = ({}, {});", r3(value(t, "cell_rise", i, j)), r3(value(t, "cell_fall", i, j)))));
                }
                "clear" | "preset" => {
                    let asserted = r.asyncs.iter().find(|x| x.pin == related).map(|x| x.asserted()).unwrap_or(false);
                    let (table, level) = if has(t, "cell_rise") { ("cell_rise", 1) } else { ("cell_fall", 0) };
                    let d = r3(value(t, table, i, j));
                    want.push((format!("({} {related} => ({name} +: 1'b{level})) = ({d}, {d});", pos(asserted)), String::new()));
                }
                "min_pulse_width" => {
                    for (table, e) in [("rise_constraint", "posedge"), ("fall_constraint", "negedge")] {
                        if has(t, table) {
                            want.push((format!("$width({e} {name}, {});", r3(value(t, table, a, 0))), String::new()));
                        }
                    }
                }
                _ => {
                    let worse = ["rise_constraint", "fall_constraint"].iter().filter(|x| has(t, x)).map(|x| value(t, x, a, b)).fold(f64::NEG_INFINITY, f64::max);
                    let release = pos(has(t, "rise_constraint"));
                    let line = match ty.split('_').next().unwrap_or("") {
                        "setup" => format!("$setup({name}, {clk} {related}, {});", r3(worse)),
                        "hold" => format!("$hold({clk} {related}, {name}, {});", r3(worse)),
                        "recovery" => format!("$recovery({release} {name}, {clk} {related}, {});", r3(worse)),
                        "removal" => format!("$removal({release} {name}, {clk} {related}, {});", r3(worse)),
                        other => panic!("{cell}: timing_type {other} unknown to the test"),
                    };
                    want.push((line, String::new()));
                }
            }
        }
    }
    let mut miss = Vec::new();
    if want.is_empty() {
        miss.push("the Liberty has no timing groups".into());
    }
    for (start, end) in want {
        if !v.lines().any(|l| l.trim().starts_with(&start) && l.trim().ends_with(&end)) {
            miss.push(format!("model lacks `{start}...{end}`"));
        }
    }
    miss
}

fn cell_groups<'a>(lib: &'a Group, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
    cell(lib).groups_of(kind)
}

fn model_path(cell: &str) -> PathBuf {
    model_path_in(PROFILE, cell)
}

fn model_path_in(profile: &str, cell: &str) -> PathBuf {
    repo_root().join("cells").join(cell).join(profile).join(format!("skaff_{cell}.v"))
}

/// dfr_1's hand-written Icarus testbench (tests/cases/liberty/tb_dfr_1.v) on a model.
fn icarus(model: &std::path::Path, run: &str, specify: bool) -> String {
    let dir = repo_root().join("build/tests/liberty").join(run);
    std::fs::create_dir_all(&dir).unwrap();
    let mut c = Command::new("iverilog");
    c.arg("-g2012");
    if specify {
        c.arg("-gspecify");
    }
    let out = c.arg("-o").arg(dir.join("tb.vvp")).arg(repo_root().join("tests/cases/liberty/tb_dfr_1.v")).arg(model).output().expect("iverilog on PATH");
    assert!(out.status.success(), "iverilog: {}", String::from_utf8_lossy(&out.stderr));
    let out = Command::new("vvp").arg(dir.join("tb.vvp")).output().expect("vvp");
    String::from_utf8_lossy(&out.stdout).to_string()
}

/// Each output at each slot of `stim` as the function statement gives it (ff::Function::respond
/// on the stimulus' events), None where the state is not known.
fn statement_trace(f: &Function, stim: &skaff::signoff::function::Stimulus) -> Vec<Vec<Option<bool>>> {
    let mut levels: BTreeMap<String, bool> = stim.initial.iter().cloned().collect();
    let mut iq = f.forced(&levels).unwrap();
    let mut out: Vec<Vec<Option<bool>>> = vec![Vec::new(); f.outputs.len()];
    let mut events = stim.events.iter().peekable();
    for s in 0..stim.slots() {
        while let Some(e) = events.next_if(|e| e.slot == s) {
            iq = f.respond(&levels, &e.pin, e.high, iq).unwrap();
            levels.insert(e.pin.clone(), e.high);
        }
        for (trace, (o, _)) in out.iter_mut().zip(&f.outputs) {
            let follows = f.output_follows_state(o).unwrap();
            trace.push(iq.map(|q| q == follows));
        }
    }
    out
}

/// The model of `cell` at `path` in Icarus (zero delay, and with the specify delays) on the
/// function-check stimulus derived from its statement, against the statement's own trace at
/// every slot from the first where the state is known. Returns the misses.
fn model_misses(cell: &str, path: &std::path::Path, run: &str) -> Vec<String> {
    use skaff::signoff::function::{BenchCorner, Stimulus, VerilogModel};
    let f = function(cell);
    let stim = Stimulus::function_check(&f).unwrap();
    let want = statement_trace(&f, &stim);
    let corner = BenchCorner::typical_at(&spec(), LOW).unwrap();
    let model = VerilogModel { files: vec![path.to_path_buf()], module: format!("skaff_{cell}") };
    let mut miss = Vec::new();
    for specify in [false, true] {
        let dir = repo_root().join("build/tests/liberty").join(format!("{run}_{}", if specify { "specify" } else { "zero_delay" }));
        let got = match model.reference_with(&stim, corner.period_us * 1e3, &dir, specify) {
            Ok(g) => g,
            Err(e) => {
                miss.push(format!("specify {specify}: {e}"));
                continue;
            }
        };
        let (mut compared, before) = (0, miss.len());
        for (k, (o, _)) in f.outputs.iter().enumerate() {
            for s in stim.known_from..stim.slots() {
                if want[k][s].is_some() {
                    compared += 1;
                    if got[k][s] != want[k][s] {
                        miss.push(format!("specify {specify}: {o} at slot {s} is {:?}, the statement gives {:?}", got[k][s], want[k][s]));
                    }
                }
            }
        }
        println!("{cell} model {} in Icarus (specify {specify}): {compared} samples against the statement, {} differ", path.display(), miss.len() - before);
        if compared == 0 {
            miss.push(format!("specify {specify}: no sample compared"));
        }
    }
    miss
}

#[test]
fn verilog_model_takes_its_delays_from_the_liberty_and_runs_in_icarus() {
    for c in CELLS {
        let model = model_path(c);
        let v = std::fs::read_to_string(&model).unwrap();
        let lib = committed(c, LOW);
        let miss = verilog_misses(c, &v, &lib);
        assert!(miss.is_empty(), "{c}: {}", miss.join("\n"));
        assert!(v.contains("`timescale 1ns/1ps"), "{c}: no timescale");
        let miss = model_misses(c, &model, &format!("icarus_{c}"));
        assert!(miss.is_empty(), "{c}: the model against its function statement:\n{}", miss.join("\n"));
        // Planted: a model whose clock-to-output rise delay is twice the Liberty's; a model that
        // captures the inverse of next_state.
        let r = roles(c);
        let arc = timing(&lib, &r.outputs[0].0, &r.clock, &format!("{}_edge", clock_edge(c)));
        let (i, j) = skaff::views::verilog::DELAY_POINT;
        let rise = format!("{:.3}", value(arc, "cell_rise", i, j));
        let bad = v.replace(&format!("= ({rise},"), &format!("= ({:.3},", 2.0 * value(arc, "cell_rise", i, j)));
        assert!(!verilog_misses(c, &bad, &lib).is_empty(), "{c}: planted model delay x2 passed");
        let f = function(c);
        let body = skaff::ff::Expr::parse(&f.next_state).unwrap().verilog();
        let inverted = repo_root().join(format!("build/tests/liberty/inverted_{c}.v"));
        let text = v.replacen(&format!("{} <= {body};", f.state.0), &format!("{} <= ~({body});", f.state.0), 1);
        assert_ne!(text, v, "{c}: cannot plant an inverted capture");
        std::fs::write(&inverted, text).unwrap();
        assert!(!model_misses(c, &inverted, &format!("icarus_inverted_{c}")).is_empty(), "{c}: planted model capturing !next_state passed");
    }
    // dfr_1's hand-written testbench, with and without delays; planted: a model without reset.
    let model = model_path(DFR);
    let v = std::fs::read_to_string(&model).unwrap();
    for specify in [false, true] {
        let out = icarus(&model, if specify { "icarus_specify" } else { "icarus" }, specify);
        assert!(out.contains("PASS") && !out.contains("FAIL"), "Icarus run (specify {specify}):\n{out}");
    }
    let no_reset = repo_root().join("build/tests/liberty/no_reset.v");
    let text = v.replacen("    if (!RESET_B) IQ <= 1'b0;\n", "    ;\n", 1);
    assert_ne!(text, v, "cannot plant a model without reset");
    std::fs::write(&no_reset, text).unwrap();
    let out = icarus(&no_reset, "icarus_planted", false);
    assert!(out.contains("FAIL"), "planted model without reset passed the Icarus run:\n{out}");
}

// ---------------------------------------------------------------------------------------
// 8. `skaff views` / `skaff characterize`: bad input is an error naming it, nothing written

#[test]
fn views_command_rejects_bad_input_and_writes_nothing() {
    let out_dir = repo_root().join("build/tests/liberty/bad_input");
    let _ = std::fs::remove_dir_all(&out_dir);
    let o = out_dir.to_str().unwrap();
    for (args, named) in [
        (vec!["views", "no_such_cell", "--profile", PROFILE, "-o", o], "no_such_cell"),
        (vec!["views", DFR, "--profile", "no_such_profile", "-o", o], "no_such_profile"),
        (vec!["views", DFR, "--profile", PROFILE, "--only", "nonsense", "-o", o], "nonsense"),
        (vec!["views", DFR, "--profile", PROFILE, "--only", "timing", "--workers", "0", "-o", o], "--workers"),
        (vec!["characterize", DFR, "--corner", "no_such_corner"], "no_such_corner"),
    ] {
        let r = Command::new(env!("CARGO_BIN_EXE_skaff")).args(&args).output().unwrap();
        let err = String::from_utf8_lossy(&r.stderr);
        assert!(!r.status.success(), "{args:?} succeeded");
        assert!(err.contains(named), "{args:?}: the error does not name '{named}': {err}");
    }
    let written = std::fs::read_dir(&out_dir).map(|d| d.count()).unwrap_or(0);
    assert_eq!(written, 0, "bad input left files in {}", out_dir.display());
}

// ---------------------------------------------------------------------------------------
// 9. The groups dfrs_1 (clear and preset) and sdfr_1 (a scan mux, SE a select) add, in their
//    committed Liberty at 0.3 V and 1.2 V: each group's form against the kit's like cell, the
//    leakage of every state the cell can hold, the figures at a sample of every table, and
//    OpenSTA timing a path through the cell. (`skaff characterize <cell> --schematic` runs the
//    same on the sized schematic, before a layout exists.)

/// The cell of the hand benches of the preset arc and of SET_B.
const DFRS: &str = "dfrs_1";

/// The sample whose figures are checked: one delay point, one point of every constraint table
/// off the diagonal, one slew of every pulse width (every pin capacitance and leakage).
fn form_sample() -> characterization::Sample {
    characterization::Sample { delay: vec![(3, 3)], constraint: vec![(1, 2)], pulse: vec![1] }
}

/// The kit cell whose Liberty gives each group's form, and the kit's names of our pins where
/// they differ.
fn kit_like(cell: &str) -> (&'static str, &'static [(&'static str, &'static str)]) {
    match cell {
        DFRS => ("sg13g2_sdfbbp_1", &[]),
        SDFR => ("sg13g2_sdfrbpq_1", &[("SI", "SCD"), ("SE", "SCE")]),
        other => panic!("no kit cell named for {other}"),
    }
}

/// The kit's cell group `name` (its typical 1.2 V Liberty) in a library of its own.
fn kit_cell(kit: &Kit, name: &str) -> Group {
    let path = kit.stdcell().join("lib/sg13g2_stdcell_typ_1p20V_25C.lib");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let start = text.find(&format!("cell ({name})")).unwrap_or_else(|| panic!("{}: no cell {name}", path.display()));
    let mut depth = 0;
    let mut end = start;
    for (k, ch) in text[start..].char_indices() {
        match ch {
            '{' => depth += 1,
            '}' => {
                depth -= 1;
                if depth == 0 {
                    end = start + k + 1;
                    break;
                }
            }
            _ => {}
        }
    }
    liberty::parse(&format!("library (kit) {{\n{}\n}}\n", &text[start..end])).unwrap_or_else(|e| panic!("{}: cell {name}: {e}", path.display()))
}

/// Every timing group of a pin as (related pin, timing_type, timing_sense, its tables), the
/// related pin renamed by `rename`; groups with a `when` are left out (the kit repeats an arc
/// under a condition of its scan enable).
fn timing_forms(pin: &Group, rename: &dyn Fn(&str) -> String) -> std::collections::BTreeSet<String> {
    pin.groups_of("timing")
        .filter(|t| t.attr("when").is_none())
        .map(|t| {
            let mut tables: Vec<&str> = t.groups.iter().map(|g| g.kind.as_str()).collect();
            tables.sort();
            format!(
                "related_pin {} timing_type {} timing_sense {} tables {}",
                rename(t.attr("related_pin").unwrap_or("")),
                t.attr("timing_type").unwrap_or(""),
                t.attr("timing_sense").unwrap_or("-"),
                tables.join(",")
            )
        })
        .collect()
}

/// The kit's timing types SKAFF does not characterize: the non-sequential checks between its
/// two asynchronous inputs (SET_B against RESET_B).
const NOT_CHARACTERIZED: &[&str] = &["non_seq_setup_rising", "non_seq_hold_rising"];

/// Each group's form of `ours` against the kit's like cell: the ff group's clear, preset and
/// clear_preset_var1/2, and for every pin its direction and every timing group (related pin,
/// type, sense, tables), both ways. Returns the misses.
fn form_misses(cell_name: &str, ours: &Group, kit: &Group) -> Vec<String> {
    let (kit_name, names) = kit_like(cell_name);
    let to_kit = |p: &str| names.iter().find(|n| n.0 == p).map(|n| n.1).unwrap_or(p).to_string();
    let to_ours = |p: &str| names.iter().find(|n| n.1 == p).map(|n| n.0).unwrap_or(p).to_string();
    let mut miss = Vec::new();
    let ff_of = |lib: &Group| cell(lib).groups_of("ff").next().cloned().expect("an ff group");
    let (ff, kit_ff) = (ff_of(ours), ff_of(kit));
    for attr in ["clear", "preset", "clear_preset_var1", "clear_preset_var2"] {
        if ff.attr(attr) != kit_ff.attr(attr) {
            miss.push(format!("ff {attr}: {:?}, {kit_name} {:?}", ff.attr(attr), kit_ff.attr(attr)));
        }
    }
    for p in cell(ours).groups_of("pin") {
        let name = &p.args[0];
        let Some(k) = cell(kit).group("pin", &to_kit(name)) else {
            miss.push(format!("pin {name}: {kit_name} has no pin {}", to_kit(name)));
            continue;
        };
        if p.attr("direction") != k.attr("direction") {
            miss.push(format!("pin {name} direction {:?}, {kit_name} {:?}", p.attr("direction"), k.attr("direction")));
        }
        let (a, b) = (timing_forms(p, &|x| x.to_string()), timing_forms(k, &to_ours));
        for f in a.difference(&b) {
            miss.push(format!("pin {name}: {f}; {kit_name} has no such group"));
        }
        for f in b.difference(&a).filter(|f| !NOT_CHARACTERIZED.iter().any(|t| f.contains(&format!("timing_type {t} ")))) {
            miss.push(format!("pin {name}: no group {f} as {kit_name} has"));
        }
    }
    miss
}

/// Every state the cell holds with its inputs still, as Liberty `when` strings (inputs in the
/// Liberty's order, then Q), enumerated from the file's ff group, not from the characterizer's
/// walk: with clear or preset asserted the state it forces, with both clear_preset_var1, with
/// neither 0 and 1.
fn held_states(cell: &str, lib: &Group) -> std::collections::BTreeSet<String> {
    use skaff::ff::Expr;
    let r = roles(cell);
    let ff = cell_groups(lib, "ff").next().expect("an ff group");
    let on = |attr: &str, env: &BTreeMap<String, bool>| ff.attr(attr).map(|e| Expr::parse(e).unwrap().eval(env).unwrap()).unwrap_or(false);
    let q = &r.outputs[0].0;
    let mut out = std::collections::BTreeSet::new();
    for bits in 0..1u32 << r.inputs.len() {
        let env: BTreeMap<String, bool> = r.inputs.iter().enumerate().map(|(k, p)| (p.clone(), bits >> k & 1 == 1)).collect();
        let states = match (on("clear", &env), on("preset", &env)) {
            (true, true) => vec![ff.attr("clear_preset_var1") == Some("H")],
            (true, false) => vec![false],
            (false, true) => vec![true],
            (false, false) => vec![false, true],
        };
        let levels: Vec<String> = r.inputs.iter().map(|p| if env[p] { p.clone() } else { format!("!{p}") }).collect();
        for s in states {
            out.insert(format!("{}&{}{q}", levels.join("&"), if s { "" } else { "!" }));
        }
    }
    out
}

/// The leakage groups of `lib` against `held_states`: the same set of states, each a finite
/// positive figure. Returns the misses.
fn held_state_misses(cell: &str, lib: &Group) -> Vec<String> {
    let want = held_states(cell, lib);
    let got: BTreeMap<String, f64> = cell_groups(lib, "leakage_power").map(|g| (g.attr("when").unwrap_or("").to_string(), g.attr_f64("value").unwrap_or(f64::NAN))).collect();
    let mut miss: Vec<String> = want.iter().filter(|w| !got.contains_key(*w)).map(|w| format!("no leakage of the state {w}")).collect();
    miss.extend(got.iter().filter(|(w, _)| !want.contains(*w)).map(|(w, _)| format!("leakage of {w}, a state the cell cannot hold")));
    miss.extend(got.iter().filter(|(_, v)| !(v.is_finite() && **v > 0.0)).map(|(w, v)| format!("leakage of {w} is {v}")));
    miss
}

/// The figures a sample must have: every delay, transition and constraint table at the
/// sample's point, every pulse width at its slew, finite (delays, transitions and widths
/// positive); every pin capacitance positive. Returns the misses.
fn sampled_misses(lib: &Group, s: &characterization::Sample) -> Vec<String> {
    let mut miss = Vec::new();
    let ((di, dj), (ci, cj), pk) = (s.delay[0], s.constraint[0], s.pulse[0]);
    for p in cell_groups(lib, "pin") {
        let name = &p.args[0];
        if p.attr("direction") == Some("input") {
            for c in ["rise_capacitance", "fall_capacitance"] {
                if !p.attr_f64(c).is_some_and(|x| x > 0.0) {
                    miss.push(format!("pin {name} {c} {:?}", p.attr(c)));
                }
            }
        }
        for t in p.groups_of("timing") {
            let ty = t.attr("timing_type").unwrap_or("");
            for table in &t.groups {
                let (x, positive) = match table.kind.as_str() {
                    "cell_rise" | "cell_fall" | "rise_transition" | "fall_transition" => (value(t, &table.kind, di, dj), true),
                    _ if ty == "min_pulse_width" => (value(t, &table.kind, pk, 0), true),
                    _ => (value(t, &table.kind, ci, cj), false),
                };
                if !x.is_finite() || (positive && x <= 0.0) {
                    miss.push(format!("pin {name} {ty} from {}: {} is {x}", t.attr("related_pin").unwrap_or(""), table.kind));
                }
            }
        }
    }
    miss
}

/// The Liberty text OpenSTA is given for a sample: every figure outside the sample (NaN) set to
/// its table's sampled figure (0 in a table without one), so that it can time the path; what
/// it checks is the groups (arcs, checks), the figures are checked by `sampled_misses`.
fn sample_for_sta(text: &str) -> String {
    let mut out = Vec::new();
    let mut rows: Vec<String> = Vec::new();
    let flush = |rows: &mut Vec<String>, out: &mut Vec<String>| {
        let first = rows.iter().flat_map(|r| r.split(['"', ',', ' ', '\\'])).find_map(|w| w.parse::<f64>().ok().filter(|x| x.is_finite())).unwrap_or(0.0);
        out.extend(rows.drain(..).map(|r| r.replace("NaN", &format!("{first}"))));
    };
    for line in text.lines() {
        let in_values = !rows.is_empty();
        if line.trim_start().starts_with("values (") || in_values {
            rows.push(line.to_string());
            if line.trim_end().ends_with(");") {
                flush(&mut rows, &mut out);
            }
        } else {
            out.push(line.to_string());
        }
    }
    out.join("\n") + "\n"
}

/// `lib` with `edit` applied to the timing groups of `pin_name` (a planted Liberty).
fn edited_timing(lib: &Group, pin_name: &str, edit: &dyn Fn(&mut Vec<Group>)) -> Group {
    let mut g = lib.clone();
    let c = g.groups.iter_mut().find(|x| x.kind == "cell").expect("a cell group");
    let p = c.groups.iter_mut().find(|x| x.kind == "pin" && x.args[0] == pin_name).unwrap_or_else(|| panic!("no pin {pin_name}"));
    let before = liberty::to_text(p);
    edit(&mut p.groups);
    assert_ne!(liberty::to_text(p), before, "the edit of pin {pin_name} changed nothing");
    g
}

/// The groups the two new kinds of cell add, in their committed Liberty at 0.3 V and 1.2 V tt
/// (each corner committed; a corner not yet characterized is a row of FIGURES.md, judged by
/// tests/spec.rs): the form of every group against the kit's like cell, every held state's
/// leakage (Q = 1 with both asserted), the sample's figures, OpenSTA with the clear and preset
/// arcs; and plants that must fail.
#[test]
fn two_asynchronous_inputs_and_a_scan_mux_in_the_committed_liberty() {
    let Some(kit) = kit() else { return };
    let spec = spec();
    let sample = form_sample();
    for c in [DFRS, SDFR] {
        let kit_lib = kit_cell(&kit, kit_like(c).0);
        for corner in [LOW, HIGH] {
            let path = committed_path(c, corner);
            if !path.exists() {
                assert_listed_as_not_built(PROFILE, c, corner);
                continue;
            }
            let text = std::fs::read_to_string(&path).unwrap();
            let lib = liberty::parse(&text).unwrap();
            let dir = repo_root().join(format!("build/tests/liberty/committed_forms/{c}"));
            std::fs::create_dir_all(&dir).unwrap();
            let path = dir.join(path.file_name().unwrap());
            let mut miss = spec_misses(&spec, &lib, corner);
            miss.extend(form_misses(c, &lib, &kit_lib));
            miss.extend(held_state_misses(c, &lib));
            miss.extend(sampled_misses(&lib, &sample));
            let for_sta = path.with_extension("sta.lib");
            std::fs::write(&for_sta, sample_for_sta(&text)).unwrap();
            let report = sta(PROFILE, c, &for_sta, corner, &format!("committed_sta_{c}_{corner}"));
            miss.extend(sta_misses(c, &report));
            assert!(miss.is_empty(), "{c} {corner} ({}):\n{}", path.display(), miss.join("\n"));
            println!("{c} {corner}: {} groups of the kit's {} form, {} held states, OpenSTA:\n{}", timing_forms(pin(&lib, "Q"), &|x| x.to_string()).len(), kit_like(c).0, held_states(c, &lib).len(), report.lines().filter(|l| l.contains("r1/Q") || l.contains("library")).collect::<Vec<_>>().join("\n"));

            // Planted: each must fail, naming what it planted.
            let fails = |what: &str, bad: &Group, named: &str| {
                let mut m = form_misses(c, bad, &kit_lib);
                m.extend(held_state_misses(c, bad));
                m.extend(sampled_misses(bad, &sample));
                assert!(m.iter().any(|x| x.contains(named)), "{c} {corner}: planted {what} passed or was not named ('{named}'): {m:?}");
            };
            let reworded = |from: &str, to: &str| -> Group {
                assert!(text.contains(from), "{c}: cannot plant, no `{from}`");
                liberty::parse(&text.replacen(from, to, 1)).unwrap()
            };
            let timing_type = |ty: &'static str| move |t: &Group| t.kind == "timing" && t.attr("timing_type") == Some(ty);
            if c == DFRS {
                fails("preset arc positive_unate", &reworded("timing_sense : negative_unate;\n        timing_type : preset;", "timing_sense : positive_unate;\n        timing_type : preset;"), "timing_type preset timing_sense positive_unate");
                fails("preset arc with a fall table", &reworded("timing_type : preset;\n        cell_rise (delay_7x7)", "timing_type : preset;\n        cell_fall (delay_7x7)"), "tables cell_fall,rise_transition");
                fails("clear_preset_var1 L", &reworded("clear_preset_var1 : \"H\";", "clear_preset_var1 : \"L\";"), "clear_preset_var1");
                // With both asserted Q = 0 (the reset winning) is a state the cell cannot hold.
                fails("Q = 0 with both asserted", &reworded("!RESET_B&!SET_B&Q\"", "!RESET_B&!SET_B&!Q\""), "!RESET_B&!SET_B&Q");
                let falling_removal = edited_timing(&lib, "SET_B", &|g| {
                    for t in g.iter_mut().filter(|t| timing_type("removal_rising")(t)) {
                        t.groups[0].kind = "fall_constraint".into();
                    }
                });
                fails("SET_B removal on its falling edge", &falling_removal, "pin SET_B: related_pin CLK timing_type removal_rising timing_sense - tables fall_constraint");
                let no_recovery = edited_timing(&lib, "SET_B", &|g| g.retain(|t| !timing_type("recovery_rising")(t)));
                fails("no SET_B recovery", &no_recovery, "pin SET_B: no group related_pin CLK timing_type recovery_rising");
                let no_preset = edited_timing(&lib, "Q", &|g| g.retain(|t| !timing_type("preset")(t)));
                fails("no preset arc", &no_preset, "timing_type preset");
                let planted_path = path.with_extension("no_preset.lib");
                std::fs::write(&planted_path, sample_for_sta(&liberty::to_text(&no_preset))).unwrap();
                let r = sta(PROFILE, c, &planted_path, corner, &format!("committed_sta_no_preset_{c}_{corner}"));
                assert!(sta_misses(c, &r).iter().any(|m| m.contains("Preset")), "{c} {corner}: OpenSTA on a Liberty without the preset arc passed");
                let nan_width = planted(&lib, &figure_path(&lib, "SET_B", "min_pulse_width", "fall_constraint", sample.pulse[0], 0), &|_| f64::NAN);
                fails("SET_B pulse width not measured", &nan_width, "pin SET_B min_pulse_width from SET_B: fall_constraint is NaN");
            } else {
                let no_fall = edited_timing(&lib, "SE", &|g| {
                    for t in g.iter_mut().filter(|t| timing_type("setup_rising")(t)) {
                        t.groups.retain(|x| x.kind != "fall_constraint");
                    }
                });
                fails("setup on SE without its fall table", &no_fall, "pin SE: no group related_pin CLK timing_type setup_rising timing_sense - tables fall_constraint,rise_constraint");
                let nan_hold = planted(&lib, &figure_path(&lib, "SI", "hold_rising", "rise_constraint", sample.constraint[0].0, sample.constraint[0].1), &|_| f64::NAN);
                fails("hold on SI not measured", &nan_hold, "pin SI hold_rising from CLK: rise_constraint is NaN");
                let no_hold = edited_timing(&lib, "SE", &|g| g.retain(|t| !timing_type("hold_rising")(t)));
                fails("no hold on SE", &no_hold, "pin SE: no group related_pin CLK timing_type hold_rising");
                let planted_path = path.with_extension("no_hold_se.lib");
                std::fs::write(&planted_path, sample_for_sta(&liberty::to_text(&no_hold))).unwrap();
                let r = sta(PROFILE, c, &planted_path, corner, &format!("committed_sta_no_hold_se_{c}_{corner}"));
                assert!(sta_misses(c, &r).iter().any(|m| m.contains("library hold time")), "{c} {corner}: OpenSTA on a Liberty without hold on SE passed");
            }
        }
    }
}

// ---------------------------------------------------------------------------------------
// 10. The entry types dfrs_1 adds, by hand-written benches (tests/cases/liberty/preset_*,
//     set_recovery_*, set_removal_*, set_mpw_*, set_leakage_*): the preset arc, recovery and
//     removal of SET_B, its minimum pulse width, and the leakage with SET_B and RESET_B both
//     asserted, where Q = 1 (clear_preset_var1 H). Each judges the committed Liberty of dfrs_1
//     and fails naming the missing file until it is committed.

/// What the preset bench measured at one delay table point (ns): SET_B->Q delay with CLK low,
/// with CLK high, rise transition with CLK low, with CLK high; and whether SET_B rising left Q.
#[derive(Clone, Copy)]
struct PresetBench {
    at: (usize, usize),
    preset: [f64; 4],
    sb_rise_quiet: bool,
}

fn preset_bench(kit: &Kit, profile: &str, corner: &str, (i, j): (usize, usize)) -> PresetBench {
    let axes = spec().corner_axes(corner).unwrap();
    let vdd = spec().corner(corner).unwrap().vdd;
    let p = [("sb_ramp", ramp_s(axes.delay_slew_ns[i])), ("load", axes.delay_load_pf[j] * 1e-12)];
    let deck = deck("preset", corner);
    let o = run_case_in(kit, profile, DFRS, &[], &deck, &format!("preset_{corner}_{i}{j}"), &p);
    // The states the stimulus sets up: Q cleared before the first preset, set after it, 0
    // again after CLK captured D = 0 before the second.
    for (name, high) in [("q_cleared", false), ("q_before_sb_rise", true), ("q_captured_0", false)] {
        let q = m(&o, name);
        assert!(if high { q > 0.9 * vdd } else { q < 0.1 * vdd }, "{deck} ({i},{j}): {name} is {q} V");
    }
    let preset = [m(&o, "preset_clk_low"), m(&o, "preset_clk_high"), m(&o, "tr_clk_low"), m(&o, "tr_clk_high")].map(|x| x / NS);
    let sb_rise_quiet = (m(&o, "q_before_sb_rise") - m(&o, "q_after_sb_rise")).abs() < 0.05 * vdd;
    PresetBench { at: (i, j), preset, sb_rise_quiet }
}

/// A table's value (i, j), None where the group has no such table.
fn table_value(g: &Group, table: &str, i: usize, j: usize) -> Option<f64> {
    g.groups_of(table).next().map(|_| value(g, table, i, j))
}

/// The preset arc of a Liberty against the benches (within 5%): cell_rise and rise_transition
/// the worse of CLK low and high, preset and negative_unate (SET_B falling made Q rise, rising
/// left it), no fall tables. The misses.
fn preset_misses(lib: &Group, corner: &str, benches: &[PresetBench]) -> Vec<String> {
    let mut miss = Vec::new();
    let Some(arc) = pin(lib, "Q").groups_of("timing").find(|t| t.attr("related_pin") == Some("SET_B")) else {
        return vec![format!("{corner}: no timing group of Q related to SET_B")];
    };
    if arc.attr("timing_type") != Some("preset") {
        miss.push(format!("{corner} SET_B->Q timing_type {:?}, the bench shows preset (Q only rises)", arc.attr("timing_type")));
    }
    for b in benches {
        let (i, j) = b.at;
        for (t, worst) in [("cell_rise", b.preset[0].max(b.preset[1])), ("rise_transition", b.preset[2].max(b.preset[3]))] {
            match table_value(arc, t, i, j) {
                Some(l) if close(l, worst, 0.05) => {}
                l => miss.push(format!("{corner} preset {t}({i},{j}): Liberty {l:?}, bench worst of the CLK states {worst}")),
            }
        }
        if arc.attr("timing_sense") != Some("negative_unate") || !b.sb_rise_quiet {
            miss.push(format!("{corner} preset timing_sense {:?}, the bench at ({i},{j}) shows negative_unate", arc.attr("timing_sense")));
        }
    }
    for t in ["cell_fall", "fall_transition"] {
        if arc.groups_of(t).next().is_some() {
            miss.push(format!("{corner} preset arc has a {t}: the bench never sees Q fall on SET_B"));
        }
    }
    miss
}

#[test]
fn preset_arc_matches_an_independent_bench() {
    let Some(kit) = kit() else { return };
    preset_arc_benches(&kit, PROFILE, &bench_corners(DFRS));
}

/// The preset arc of dfrs_1 in `profile` at `bench` corners against preset_<twin>.sp, with its
/// plants; panics naming the first miss.
fn preset_arc_benches(kit: &Kit, profile: &str, bench: &[&'static str]) {
    let libs: Vec<Group> = bench.iter().map(|c| committed_in(profile, DFRS, c)).collect();
    let runs: Vec<(&str, (usize, usize))> = bench.iter().flat_map(|c| delay_points_in(profile, c).iter().map(move |p| (*c, *p))).collect();
    let benches = parallel(&runs, |&(corner, at)| preset_bench(kit, profile, corner, at));
    for (corner, lib) in bench.iter().copied().zip(&libs) {
        let all: Vec<PresetBench> = runs.iter().zip(&benches).filter(|(r, _)| r.0 == corner).map(|(_, b)| *b).collect();
        for b in &all {
            println!("bench {corner} at {:?}: SET_B->Q (CLK low, CLK high, tr low, tr high) {:?} ns", b.at, b.preset);
        }
        let miss = preset_misses(lib, corner, &all);
        assert!(miss.is_empty(), "{profile}: {}", miss.join("\n"));
        // Planted, each caught by the bench of each table point alone: the delay and the
        // transition x2 and halved, rise and fall swapped, the better CLK state (min) for the
        // worse, positive_unate.
        for b in &all {
            let (i, j) = b.at;
            let only = std::slice::from_ref(b);
            let fails = |g: &Group, what: &str| assert!(!preset_misses(g, corner, only).is_empty(), "{corner} ({i},{j}): planted {what} passed");
            for t in ["cell_rise", "rise_transition"] {
                let p = figure_path(lib, "Q", "preset", t, i, j);
                fails(&planted(lib, &p, &|x| 2.0 * x), &format!("preset {t} x2"));
                fails(&planted(lib, &p, &|x| 0.5 * x), &format!("preset {t} halved"));
            }
            let swapped = swap_tables(&swap_tables(lib, "Q", "SET_B", "preset", "cell_rise", "cell_fall"), "Q", "SET_B", "preset", "rise_transition", "fall_transition");
            fails(&swapped, "preset rise and fall swapped");
            let (better, worse) = (b.preset[0].min(b.preset[1]), b.preset[0].max(b.preset[1]));
            if !close(better, worse, 0.05) {
                fails(&planted(lib, &figure_path(lib, "Q", "preset", "cell_rise", i, j), &|_| better), "preset: min of the CLK states for the max");
            } else {
                println!("{corner} ({i},{j}): preset with CLK low and high within the 5% tolerance: min for max is not distinguishable");
            }
            fails(&set_attr(lib, "Q", "SET_B", "preset", "timing_sense", "positive_unate"), "preset positive_unate");
        }
    }
}

/// Recovery and removal of SET_B by their hand benches at every corner, with the plants of
/// `constraint_benches` (x2, x0.5, recovery and removal swapped, the table transposed).
#[test]
fn set_b_recovery_and_removal_match_independent_benches() {
    let Some(kit) = kit() else { return };
    let miss = constraint_benches(&kit, &[DFRS]);
    assert!(miss.is_empty(), "{}", miss.join("\n"));
}

/// The SET_B pulse-width bench (set_mpw_<twin>.sp) at one corner and slew index for the width
/// w (ns): the pulse must set a held 0 for good with CLK high and with CLK low at w + 10% and
/// fail to with one of them at w - 10%. The miss, if any.
fn set_mpw_miss(kit: &Kit, profile: &str, corner: &str, slew_index: usize, w: f64, run: &str) -> Option<String> {
    let vdd = spec().corner(corner).unwrap().vdd;
    let slew = spec().corner_axes(corner).unwrap().constraint_slew_ns[slew_index];
    let (pass, fail) = (1.1, 0.9);
    let deck = deck("set_mpw", corner);
    let o = run_case_in(kit, profile, DFRS, &[], &deck, run, &[("ramp", ramp_s(slew)), ("w_sb_p", pass * w * NS), ("w_sb_f", fail * w * NS)]);
    for k in ["s1p", "s1f", "s0p", "s0f"] {
        let q = m(&o, &format!("pre_{k}"));
        assert!(q < 0.1 * vdd, "{deck}: instance {k} not at Q = 0 before the pulse ({q} V)");
    }
    let set = |pf: &str| m(&o, &format!("end_s1{pf}")) > 0.5 * vdd && m(&o, &format!("end_s0{pf}")) > 0.5 * vdd;
    let (p, f) = (set("p"), set("f"));
    (!p || f).then(|| format!("{corner} slew index {slew_index}: SET_B low {w} ns: sets Q at +10% {p} (must), at -10% {f} (must not)"))
}

#[test]
fn set_b_min_pulse_width_matches_an_independent_bench() {
    let Some(kit) = kit() else { return };
    let wrong = set_mpw_benches(&kit, PROFILE, &bench_corners(DFRS));
    assert!(wrong.is_empty(), "{}", wrong.join("\n"));
}

/// The SET_B pulse width of dfrs_1 in `profile` at `bench` corners: the misses.
fn set_mpw_benches(kit: &Kit, profile: &str, bench: &[&'static str]) -> Vec<String> {
    // As the other pulse widths: slew index 0 and 1 at tt, 2 at the slow and the fast corner;
    // the committed width within 10% of the bench, planted widths 15% off either way fail, 5%
    // off pass.
    let libs: BTreeMap<&str, Group> = bench.iter().map(|c| (*c, committed_in(profile, DFRS, c))).collect();
    let mut cases = Vec::new();
    for &corner in bench {
        for index in if is_tt(corner) { vec![0, 1] } else { vec![2] } {
            for factor in [1.0, 1.15, 0.85, 1.05, 0.95] {
                cases.push((corner, index, factor));
            }
        }
    }
    let results = parallel(&cases, |&(corner, index, factor)| {
        let l = value(timing(&libs[corner], "SET_B", "SET_B", "min_pulse_width"), "fall_constraint", index, 0);
        (corner, index, factor, l, set_mpw_miss(kit, profile, corner, index, l * factor, &format!("set_mpw_{corner}_{index}_{factor}")))
    });
    let mut wrong = Vec::new();
    for (corner, index, factor, l, miss) in results {
        if factor == 1.0 {
            println!("{corner} slew index {index}: SET_B low {l} ns: {}", if miss.is_none() { "within 10% of the bench" } else { "NOT within 10%" });
        }
        match (miss, (factor - 1.0f64).abs() > 0.1) {
            (Some(m), false) => wrong.push(format!("x{factor}: {m}")),
            (None, true) => wrong.push(format!("{corner} slew index {index}: planted SET_B width x{factor} passed the bench")),
            _ => {}
        }
    }
    wrong
}

/// Leakage (pW) of the set_leakage bench's four states, each flop checked in its state first:
/// with SET_B and RESET_B both asserted Q must be 1 (the set wins).
fn set_bench_leakage(o: &RunOutput, vdd: f64) -> Vec<(&'static str, f64)> {
    let states = ["!CLK&!D&!RESET_B&!SET_B&Q", "CLK&D&!RESET_B&!SET_B&Q", "!CLK&!D&RESET_B&!SET_B&Q", "!CLK&!D&!RESET_B&SET_B&!Q"];
    for (k, high) in [("a", true), ("b", true), ("c", true), ("d", false)] {
        let q = m(o, &format!("q_end_{k}"));
        assert!(if high { q > 0.9 * vdd } else { q < 0.1 * vdd }, "leakage bench {}: flop {k} not in its state {} (Q = {q} V)", o.deck.display(), states[(k.as_bytes()[0] - b'a') as usize]);
    }
    states.iter().zip(["ia", "ib", "ic", "id"]).map(|(w, n)| (*w, -m(o, n) * vdd / 1e-12)).collect()
}

/// The reachable states of dfrs_1: CLK and D free with both released (x 2 states) and with each
/// asynchronous input asserted alone or both (one state each).
const DFRS_STATES: usize = 20;

/// The leakage misses of dfrs_1, and its ff group against the bench: Q = 1 with both asserted
/// is clear_preset_var1 H.
fn set_leakage_misses(lib: &Group, leak: &[(&str, f64)], corner: &str) -> Vec<String> {
    let mut miss = leakage_misses(lib, leak, corner, DFRS_STATES);
    let ff = cell_groups(lib, "ff").next();
    if ff.and_then(|f| f.attr("clear_preset_var1")) != Some("H") || ff.and_then(|f| f.attr("clear_preset_var2")) != Some("L") {
        miss.push(format!("{corner} ff clear_preset_var1/2 {:?}/{:?}: the bench holds Q = 1 with SET_B and RESET_B both low (H, L)", ff.and_then(|f| f.attr("clear_preset_var1")), ff.and_then(|f| f.attr("clear_preset_var2"))));
    }
    miss
}

#[test]
fn leakage_with_set_and_reset_asserted_matches_an_independent_bench() {
    let Some(kit) = kit() else { return };
    set_leakage_benches(&kit, PROFILE, &bench_corners(DFRS));
}

/// The leakage of dfrs_1 in `profile` at `bench` corners against set_leakage_<twin>.sp, with
/// its plants; panics naming the first miss.
fn set_leakage_benches(kit: &Kit, profile: &str, bench: &[&'static str]) {
    let libs: Vec<Group> = bench.iter().map(|c| committed_in(profile, DFRS, c)).collect();
    let outs = parallel(bench, |corner| run_case_in(kit, profile, DFRS, &[], &deck("set_leakage", corner), &format!("set_leakage_{corner}"), &[]));
    for ((corner, lib), o) in bench.iter().copied().zip(&libs).zip(&outs) {
        let leak = set_bench_leakage(o, spec().corner(corner).unwrap().vdd);
        println!("bench {corner}: leakage (pW) {leak:?}");
        let miss = set_leakage_misses(lib, &leak, corner);
        assert!(miss.is_empty(), "{profile}: {}", miss.join("\n"));
        // Planted: a state with both asserted x2 and x0.5, that state with Q = 0 (the reset
        // winning) and clear_preset_var1 L.
        let both = "leakage_power(!CLK&!D&!RESET_B&!SET_B&Q)/value";
        let path = liberty::figures(lib).into_iter().find(|f| f.0.contains(both)).unwrap_or_else(|| panic!("{corner}: no {both}")).0;
        let fails = |g: &Group, what: &str| assert!(!set_leakage_misses(g, &leak, corner).is_empty(), "{corner}: planted {what} passed");
        fails(&planted(lib, &path, &|x| 2.0 * x), "both-asserted leakage x2");
        fails(&planted(lib, &path, &|x| 0.5 * x), "both-asserted leakage x0.5");
        let text = liberty::to_text(lib);
        let reworded = |from: &str, to: &str| -> Group {
            assert!(text.contains(from), "{corner}: cannot plant, no `{from}`");
            liberty::parse(&text.replace(from, to)).unwrap()
        };
        fails(&reworded("!RESET_B&!SET_B&Q\"", "!RESET_B&!SET_B&!Q\""), "Q = 0 with both asserted");
        fails(&reworded("clear_preset_var1 : \"H\"", "clear_preset_var1 : \"L\""), "clear_preset_var1 L");
    }
}
