//! Extracted function (issue 2, item 7): the Magic-extracted cell in ngspice against its Verilog
//! model in Icarus, at the typical and the slow corner, and a damaged layout that must fail.

mod common;

use skaff::kit::Kit;
use skaff::signoff::extract::{self, Extracted};
use skaff::signoff::function::{self, VerilogModel};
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

/// skaff_dfr_1 of sensor-0v3, drawn from its layout source (once for the tests of this file).
fn dut_gds(spec: &Spec, kit: &Kit) -> PathBuf {
    static GDS: OnceLock<PathBuf> = OnceLock::new();
    GDS.get_or_init(|| {
        let dir = build("gds");
        let drawn = skaff::layout::draw_cell(spec, kit, "dfr_1", PROFILE, &dir.join("sizing")).unwrap();
        skaff::layout::write_gds(spec, &drawn, &dir).unwrap()
    })
    .clone()
}

const PROFILE: &str = "sensor-0v3";

/// The extracted skaff_dfr_1 and its Verilog model.
fn dut(spec: &Spec, kit: &Kit) -> (Extracted, VerilogModel) {
    static DUT: OnceLock<(Extracted, VerilogModel)> = OnceLock::new();
    DUT.get_or_init(|| {
        let top = spec.cell_name("dfr_1");
        let dir = build(&top);
        let ex = extract::extract(spec, kit, &dut_gds(spec, kit), &top, &dir, extract::BENCH_RC).unwrap();
        let model = VerilogModel::cell_view(spec, "dfr_1", PROFILE).unwrap();
        (ex, model)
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

#[test]
fn dfr_1_function_at_both_corners() {
    let Some((spec, kit)) = kit() else { return };
    let (ex, model) = dut(&spec, &kit);
    for corner in function::functional_corners(&spec, PROFILE).unwrap() {
        let r = function::check(&kit, &ex, &model, &corner, &build(&format!("{}_{}", ex.cell, corner.name))).unwrap();
        println!("{}", r.summary());
        for m in &r.evaluation.mismatches {
            println!("  {}", m.what);
        }
        assert!(r.passed(), "{}", r.summary());
    }
}

fn kit_peer(spec: &Spec, kit: &Kit) -> (Extracted, VerilogModel) {
    let peer = &spec.cell("dfr_1").unwrap().kit_peer[0];
    let dir = build(peer);
    let ex = extract::extract(spec, kit, &kit.stdcell_gds(), peer, &dir, extract::BENCH_RC).unwrap();
    let model = VerilogModel::kit_cell(kit, peer, &dir.join("verilog")).unwrap();
    (ex, model)
}

/// The kit peer passes at the typical corner: a check of the bench on a cell known to work.
/// (Its figures at the slow corner are reports/dfr_1.md's, measured by `skaff report`.)
#[test]
fn kit_peer_passes_at_the_typical_corner() {
    let Some((spec, kit)) = kit() else { return };
    let (ex, model) = kit_peer(&spec, &kit);
    let corner = &function::functional_corners(&spec, PROFILE).unwrap()[0];
    let r = function::check(&kit, &ex, &model, corner, &build(&format!("{}_{}", ex.cell, corner.name))).unwrap();
    println!("{}", r.summary());
    for m in &r.evaluation.mismatches {
        println!("  {}", m.what);
    }
    assert!(r.passed(), "{}", r.summary());
}

/// Distinct nets on MOS terminals (drain, gate, source) of a C-only extracted netlist.
fn device_nets(ex: &Extracted) -> std::collections::BTreeSet<String> {
    let text = std::fs::read_to_string(&ex.spice).unwrap();
    text.lines().filter(|l| l.starts_with('X') && l.contains("sg13_lv_")).flat_map(|l| l.split_whitespace().skip(1).take(3).map(String::from).collect::<Vec<_>>()).collect()
}

/// A damaged copy of the layout (tests/cases/function/cut_layer.py with the box of
/// tests/cases/function/<cell>.cut) must split one inner net, and the function check must fail.
#[test]
fn an_inner_node_cut_fails_the_function_check() {
    let Some((spec, kit)) = kit() else { return };
    let (cell, gds, model) = {
        let (ex, model) = dut(&spec, &kit);
        (ex.cell, dut_gds(&spec, &kit), model)
    };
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
    let whole = extract::extract(&spec, &kit, &gds, &cell, &dir.join("whole"), false).unwrap();
    let cut_c = extract::extract(&spec, &kit, &damaged, &cell, &dir.join("damaged"), false).unwrap();
    assert_eq!(whole.devices, cut_c.devices);
    assert_eq!(device_nets(&cut_c).len(), device_nets(&whole).len() + 1, "the cut in tests/cases/function/{cell}.cut must split one inner net");

    let corner = &function::functional_corners(&spec, PROFILE).unwrap()[0];
    let r = function::check(&kit, &cut_c, &model, corner, &dir.join("run")).unwrap();
    println!("{}", r.summary());
    for m in r.evaluation.mismatches.iter().take(5) {
        println!("  {}", m.what);
    }
    assert!(!r.passed(), "the damaged layout passed the function check");
}

/// A run that fails in ngspice is an error naming the deck.
#[test]
fn a_failed_ngspice_run_names_the_deck() {
    let Some((spec, kit)) = kit() else { return };
    let (ex, model) = dut(&spec, &kit);
    // The netlist calls a device model that does not exist.
    let dir = build(&format!("{}_broken", ex.cell));
    let broken_netlist = dir.join("broken.spice");
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(&broken_netlist, std::fs::read_to_string(&ex.spice).unwrap().replace(" sg13_lv_nmos ", " sg13_lv_nmos_missing ")).unwrap();
    let broken = Extracted { spice: broken_netlist, ..ex };
    let corner = &function::functional_corners(&spec, PROFILE).unwrap()[0];
    let e = function::check(&kit, &broken, &model, corner, &dir.join("run")).unwrap_err().to_string();
    println!("{e}");
    assert!(e.contains(&format!("function_{}_{}.sp", broken.cell, corner.name)), "{e}");
}

/// The function check at 1.2 V (typical corner, the spec's 1.2 V period): the cell and, as a
/// check of the bench, its kit peer must pass.
#[test]
fn function_at_1v2_beside_the_kit_peer() {
    let Some((spec, kit)) = kit() else { return };
    let corner = function::BenchCorner::typical_at(&spec, "tt_1p20V_25C").unwrap();
    for (ex, model) in [dut(&spec, &kit), kit_peer(&spec, &kit)] {
        let r = function::check(&kit, &ex, &model, &corner, &build(&format!("{}_{}", ex.cell, corner.name))).unwrap();
        println!("{}", r.summary());
        assert!(r.passed(), "{}", r.summary());
    }
}
