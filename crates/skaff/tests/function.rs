//! Extracted function (issue 2, item 7; issue 7): the Magic-extracted cell in ngspice against its
//! Verilog model in Icarus, at the typical and the slow corner, with the stimulus derived from
//! the cell's function statement; a damaged layout and wrong models that must fail.

mod common;

use skaff::ff::Function;
use skaff::kit::Kit;
use skaff::signoff::extract::{self, Extracted};
use skaff::signoff::function::{self, Failure, VerilogModel};
use skaff::spec::{repo_root, Spec};
use std::path::PathBuf;
use std::sync::OnceLock;

/// The spec and the kit, or None after printing nokit (a failure when CI=true).
fn kit() -> Option<(Spec, Kit)> {
    common::spec_and_kit()
}

fn build(dir: &str) -> PathBuf {
    repo_root().join("build/function").join(dir)
}

const PROFILE: &str = "sensor-0v3";

/// A cell of sensor-0v3 drawn from its layout source (once a cell for the tests of this file).
fn drawn_gds(spec: &Spec, kit: &Kit, cell: &str) -> PathBuf {
    static GDS: std::sync::Mutex<Vec<(String, PathBuf)>> = std::sync::Mutex::new(Vec::new());
    let mut done = GDS.lock().unwrap();
    if let Some((_, p)) = done.iter().find(|(c, _)| c == cell) {
        return p.clone();
    }
    let dir = build(&format!("gds_{cell}"));
    let drawn = skaff::layout::draw_cell(spec, kit, cell, PROFILE, &dir.join("sizing")).unwrap();
    let gds = skaff::layout::write_gds(spec, &drawn, &dir).unwrap();
    done.push((cell.to_string(), gds.clone()));
    gds
}

/// A cell under test: extracted, its function statement and its Verilog model.
#[derive(Clone)]
struct Dut {
    ex: Extracted,
    f: Function,
    model: VerilogModel,
}

/// The extracted skaff_dfr_1 and its committed Verilog view.
fn dfr_1(spec: &Spec, kit: &Kit) -> Dut {
    static DUT: OnceLock<Dut> = OnceLock::new();
    DUT.get_or_init(|| {
        let top = spec.cell_name("dfr_1");
        let ex = extract::extract(spec, kit, &drawn_gds(spec, kit, "dfr_1"), &top, &build(&top), extract::BENCH_RC).unwrap();
        let model = VerilogModel::cell_view(spec, "dfr_1", PROFILE).unwrap();
        Dut { ex, f: skaff::cells::function("dfr_1").unwrap(), model }
    })
    .clone()
}

/// The extracted skaff_dfre_1 and its committed Verilog view.
fn dfre_1(spec: &Spec, kit: &Kit) -> Dut {
    static DUT: OnceLock<Dut> = OnceLock::new();
    DUT.get_or_init(|| {
        let top = spec.cell_name("dfre_1");
        let ex = extract::extract(spec, kit, &drawn_gds(spec, kit, "dfre_1"), &top, &build(&top), extract::BENCH_RC).unwrap();
        let model = VerilogModel::cell_view(spec, "dfre_1", PROFILE).unwrap();
        Dut { ex, f: skaff::cells::function("dfre_1").unwrap(), model }
    })
    .clone()
}

/// The Verilog model is the committed view or nothing: a profile with no view is an error naming
/// the file it looked for (no behavioural model stands in).
#[test]
fn a_missing_verilog_view_is_an_error_naming_the_file() {
    let spec = Spec::load().unwrap();
    let view = repo_root().join("cells/dfr_1").join(PROFILE).join("skaff_dfr_1.v");
    let model = VerilogModel::cell_view(&spec, "dfr_1", PROFILE).unwrap();
    assert_eq!((model.files, model.module.as_str()), (vec![view], "skaff_dfr_1"));
    // Planted: deep-0v2, for which no view is committed.
    let missing = repo_root().join("cells/dfr_1/deep-0v2/skaff_dfr_1.v");
    assert!(!missing.exists());
    let e = VerilogModel::cell_view(&spec, "dfr_1", "deep-0v2").unwrap_err().to_string();
    assert!(e.contains(&missing.display().to_string()), "{e}");
}

fn check_both_corners(spec: &Spec, kit: &Kit, d: &Dut) {
    for corner in function::functional_corners(spec, PROFILE).unwrap() {
        let r = function::check(kit, &d.ex, &d.f, &d.model, &corner, &build(&format!("{}_{}", d.ex.cell, corner.name))).unwrap();
        println!("{}", r.summary());
        for m in &r.evaluation.mismatches {
            println!("  {}", m.what);
        }
        assert!(r.passed(), "{}", r.summary());
        assert!(r.evaluation.tcq_rise_ns.is_some() && r.evaluation.tcq_fall_ns.is_some(), "{}", r.summary());
    }
}

#[test]
fn dfr_1_function_at_both_corners() {
    let Some((spec, kit)) = kit() else { return };
    check_both_corners(&spec, &kit, &dfr_1(&spec, &kit));
}

#[test]
fn dfre_1_function_at_both_corners() {
    let Some((spec, kit)) = kit() else { return };
    check_both_corners(&spec, &kit, &dfre_1(&spec, &kit));
}

/// dfre_1 against models whose DE is wrong must fail at the typical corner: DE's effect
/// inverted, and DE ignored (Q = D at every edge: only the captures with DE = 0 and D != Q,
/// where Q must hold, can tell). Each fails on a capture, where the model and the cell differ.
#[test]
fn dfre_1_against_a_wrong_de_fails() {
    let Some((spec, kit)) = kit() else { return };
    let d = dfre_1(&spec, &kit);
    let corner = &function::functional_corners(&spec, PROFILE).unwrap()[0];
    for (plant, next_state) in [("de_inverted", "(!DE&D)|(DE&IQ)"), ("de_ignored", "D")] {
        let mut wrong = d.f.clone();
        wrong.next_state = next_state.into();
        let dir = build(&format!("{}_{plant}", d.ex.cell));
        let model = VerilogModel::from_function(&wrong, &d.ex.cell, &dir.join("model")).unwrap();
        let r = function::check(&kit, &d.ex, &d.f, &model, corner, &dir).unwrap();
        println!("{plant} ({next_state}): {}", r.summary());
        for m in r.evaluation.mismatches.iter().take(3) {
            println!("  {}", m.what);
        }
        assert!(!r.passed(), "dfre_1 passed against a model with next_state {next_state}");
        assert_eq!(r.evaluation.first_failure(), Some(Failure::FailedCapture), "{plant}");
    }
}

fn kit_peer(spec: &Spec, kit: &Kit) -> Dut {
    let peer = &spec.cell("dfr_1").unwrap().kit_peer[0];
    let dir = build(peer);
    let ex = extract::extract(spec, kit, &kit.stdcell_gds(), peer, &dir, extract::BENCH_RC).unwrap();
    let model = VerilogModel::kit_cell(kit, peer, &dir.join("verilog")).unwrap();
    Dut { ex, f: skaff::report::kit_cell_function(peer).unwrap(), model }
}

/// The kit peer passes at the typical corner, both outputs compared: a check of the bench on a
/// cell known to work. (Its figures at the slow corner are reports/dfr_1.md's, measured by
/// `skaff report`.)
#[test]
fn kit_peer_passes_at_the_typical_corner() {
    let Some((spec, kit)) = kit() else { return };
    let d = kit_peer(&spec, &kit);
    assert_eq!(d.f.outputs.len(), 2);
    let corner = &function::functional_corners(&spec, PROFILE).unwrap()[0];
    let r = function::check(&kit, &d.ex, &d.f, &d.model, corner, &build(&format!("{}_{}", d.ex.cell, corner.name))).unwrap();
    println!("{}", r.summary());
    for m in &r.evaluation.mismatches {
        println!("  {}", m.what);
    }
    assert!(r.passed(), "{}", r.summary());
    // A kit cell with no function statement is an error naming it.
    let e = skaff::report::kit_cell_function("sg13g2_inv_1").unwrap_err().to_string();
    assert!(e.contains("sg13g2_inv_1"), "{e}");
}

/// Distinct nets on MOS terminals (drain, gate, source) of a C-only extracted netlist.
fn device_nets(ex: &Extracted) -> std::collections::BTreeSet<String> {
    let text = std::fs::read_to_string(&ex.spice).unwrap();
    text.lines().filter(|l| l.starts_with('X') && l.contains("sg13_lv_")).flat_map(|l| l.split_whitespace().skip(1).take(3).map(String::from).collect::<Vec<_>>()).collect()
}

/// A damaged copy of the layout (tests/cases/function/cut_layer.py with the box of
/// tests/cases/function/<cell>.cut) must split one inner net, and the function check must fail.
fn an_inner_node_cut_fails(spec: &Spec, kit: &Kit, d: &Dut, cell_name: &str) {
    let (cell, gds) = (d.ex.cell.clone(), drawn_gds(spec, kit, cell_name));
    let dir = build(&format!("{cell}_cut"));
    std::fs::create_dir_all(&dir).unwrap();
    let cut = std::fs::read_to_string(repo_root().join(format!("tests/cases/function/{cell}.cut"))).unwrap();
    let args: Vec<&str> = cut.lines().find(|l| !l.trim().is_empty() && !l.starts_with('#')).unwrap().split_whitespace().collect();
    let damaged = dir.join(format!("{cell}_cut.gds"));
    let py = std::env::var("PYTHON_EXE").unwrap_or_else(|_| "python3".into());
    let out = std::process::Command::new(py)
        .arg(repo_root().join("tests/cases/function/cut_layer.py"))
        .arg(&gds)
        .arg(&cell)
        .arg(&damaged)
        .args(&args)
        .output()
        .unwrap();
    assert!(out.status.success(), "cut_layer.py: {}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));

    // The cut splits exactly one net: one more net on device terminals, same devices.
    let whole = extract::extract(spec, kit, &gds, &cell, &dir.join("whole"), false).unwrap();
    let cut_c = extract::extract(spec, kit, &damaged, &cell, &dir.join("damaged"), false).unwrap();
    assert_eq!(whole.devices, cut_c.devices);
    assert_eq!(device_nets(&cut_c).len(), device_nets(&whole).len() + 1, "the cut in tests/cases/function/{cell}.cut must split one inner net");

    let corner = &function::functional_corners(spec, PROFILE).unwrap()[0];
    let r = function::check(kit, &cut_c, &d.f, &d.model, corner, &dir.join("run")).unwrap();
    println!("{}", r.summary());
    for m in r.evaluation.mismatches.iter().take(5) {
        println!("  {}", m.what);
    }
    assert!(!r.passed(), "the damaged layout of {cell} passed the function check");
}

#[test]
fn an_inner_node_cut_fails_the_function_check() {
    let Some((spec, kit)) = kit() else { return };
    an_inner_node_cut_fails(&spec, &kit, &dfr_1(&spec, &kit), "dfr_1");
}

#[test]
fn an_inner_node_cut_of_dfre_1_fails_the_function_check() {
    let Some((spec, kit)) = kit() else { return };
    an_inner_node_cut_fails(&spec, &kit, &dfre_1(&spec, &kit), "dfre_1");
}

/// A run that fails in ngspice is an error naming the deck.
#[test]
fn a_failed_ngspice_run_names_the_deck() {
    let Some((spec, kit)) = kit() else { return };
    let d = dfr_1(&spec, &kit);
    // The netlist calls a device model that does not exist.
    let dir = build(&format!("{}_broken", d.ex.cell));
    let broken_netlist = dir.join("broken.spice");
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(&broken_netlist, std::fs::read_to_string(&d.ex.spice).unwrap().replace(" sg13_lv_nmos ", " sg13_lv_nmos_missing ")).unwrap();
    let broken = Extracted { spice: broken_netlist, ..d.ex };
    let corner = &function::functional_corners(&spec, PROFILE).unwrap()[0];
    let e = function::check(&kit, &broken, &d.f, &d.model, corner, &dir.join("run")).unwrap_err().to_string();
    println!("{e}");
    assert!(e.contains(&format!("function_{}_{}.sp", broken.cell, corner.name)), "{e}");
}

/// A cell whose extracted netlist lacks a pin its function statement names is an error naming
/// the pin, before any simulation.
#[test]
fn a_pin_missing_from_the_netlist_is_named() {
    let Some((spec, kit)) = kit() else { return };
    let d = dfr_1(&spec, &kit);
    // dfre_1's statement on dfr_1's netlist: DE is missing.
    let f = skaff::cells::function("dfre_1").unwrap();
    let corner = &function::functional_corners(&spec, PROFILE).unwrap()[0];
    let e = function::check(&kit, &d.ex, &f, &d.model, corner, &build("missing_pin")).unwrap_err().to_string();
    assert!(e.contains("pin DE missing"), "{e}");
}

/// The function check at 1.2 V (typical corner, the spec's 1.2 V period): the cell and, as a
/// check of the bench, its kit peer must pass.
#[test]
fn function_at_1v2_beside_the_kit_peer() {
    let Some((spec, kit)) = kit() else { return };
    let corner = function::BenchCorner::typical_at(&spec, "tt_1p20V_25C").unwrap();
    for d in [dfr_1(&spec, &kit), kit_peer(&spec, &kit)] {
        let r = function::check(&kit, &d.ex, &d.f, &d.model, &corner, &build(&format!("{}_{}", d.ex.cell, corner.name))).unwrap();
        println!("{}", r.summary());
        assert!(r.passed(), "{}", r.summary());
    }
}
