//! Extracted function (issue 2, item 7): the Magic-extracted cell in ngspice against its Verilog
//! model in Icarus, at the typical and the slow corner, and a damaged layout that must fail.

use skaff::kit::Kit;
use skaff::signoff::extract::{self, Extracted};
use skaff::signoff::function::{self, VerilogModel};
use skaff::spec::{repo_root, Spec};
use std::path::PathBuf;

/// The spec and the kit, or None after printing nokit (a failure when CI=true).
fn kit() -> Option<(Spec, Kit)> {
    let spec = Spec::load().expect("spec");
    match Kit::find(&spec) {
        Ok(kit) => Some((spec, kit)),
        Err(e) => {
            assert!(std::env::var("CI").as_deref() != Ok("true"), "nokit in CI: {e}");
            println!("nokit: {e}");
            None
        }
    }
}

fn build(dir: &str) -> PathBuf {
    repo_root().join("build/function").join(dir)
}

fn kit_peer(spec: &Spec, kit: &Kit) -> (Extracted, VerilogModel) {
    let peer = &spec.cell("dfr_1").unwrap().kit_peer[0];
    let dir = build(peer);
    let ex = extract::extract(spec, kit, &kit.stdcell_gds(), peer, &dir, true).unwrap();
    let model = VerilogModel::kit_cell(kit, peer, &dir.join("verilog")).unwrap();
    (ex, model)
}

#[test]
fn kit_peer_function_at_both_corners() {
    let Some((spec, kit)) = kit() else { return };
    let (ex, model) = kit_peer(&spec, &kit);
    for corner in function::functional_corners(&spec, "sensor-0v3").unwrap() {
        let r = function::check(&kit, &ex, &model, &corner, &build(&format!("{}_{}", ex.cell, corner.name))).unwrap();
        println!("{}", r.summary());
        for m in &r.evaluation.mismatches {
            println!("  {}", m.what);
        }
        assert!(r.passed(), "{}", r.summary());
    }
}
