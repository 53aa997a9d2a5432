//! Magic extraction (issue 2, item 7): totals checked before the netlists are trusted, the
//! pin order read from the netlist, and errors that name the cell and the step.

mod common;

use skaff::kit::Kit;
use skaff::signoff::extract;
use skaff::spec::{repo_root, Spec};
use std::path::PathBuf;

fn kit() -> Option<(Spec, Kit)> {
    common::spec_and_kit()
}

fn build(dir: &str) -> PathBuf {
    repo_root().join("build/extract-tests").join(dir)
}

/// The kit's sg13g2_dfrbp_1: C-only 16.6 fF and RC 26.2 fF in total (measured, kit-signoff.md);
/// the RC total is higher because extresist grounds the coupling of the nets it splits and drops
/// their substrate capacitance: per net, the RC figure of a split inner net equals its C-only
/// coupling, so the benches simulate the C-only netlist (extract::BENCH_RC).
#[test]
fn kit_peer_totals_and_pins() {
    let Some((spec, kit)) = kit() else { return };
    let peer = &spec.cell("dfr_1").unwrap().kit_peer[0];
    let c = extract::extract(&spec, &kit, &kit.stdcell_gds(), peer, &build(peer), false).unwrap();
    let rc = extract::extract(&spec, &kit, &kit.stdcell_gds(), peer, &build(peer), true).unwrap();
    println!("{peer}: C-only {:.2} fF ({} capacitors), RC {:.2} fF ({} capacitors, {} resistors), {} devices", c.total_cap_ff, c.capacitors, rc.total_cap_ff, rc.capacitors, rc.resistors, c.devices);
    assert!((c.total_cap_ff / 16.59 - 1.0).abs() < 0.01, "C-only total {}", c.total_cap_ff);
    assert!((rc.total_cap_ff / 26.22 - 1.0).abs() < 0.01, "RC total {}", rc.total_cap_ff);
    assert_eq!(c.devices, 34);
    assert_eq!(rc.devices, 34);
    assert!(rc.resistors > 0 && c.resistors == 0);
    let mut pins = c.pins.clone();
    pins.sort();
    assert_eq!(pins, ["CLK", "D", "Q", "Q_N", "RESET_B", "VDD", "VSS"]);
    // The C-only capacitance of the master latch node, split into substrate and coupling, and
    // what the RC netlist keeps of it.
    let (cn, rn) = (c.net_caps().unwrap(), rc.net_caps().unwrap());
    let node = "a_324_432";
    println!("{node}: C-only {:.3} fF, RC {:.3} fF", cn[node], rn[node]);
    assert!(rn[node] < 0.8 * cn[node]);
    // An instance line connects by name whatever Magic's order.
    let line = c.instance("dut", |p| format!("n_{p}"));
    assert_eq!(line, format!("Xdut {} {peer}\n", c.pins.iter().map(|p| format!("n_{p}")).collect::<Vec<_>>().join(" ")));
}

#[test]
fn errors_name_the_cell_and_the_step() {
    let Some((spec, kit)) = kit() else { return };
    let e = extract::extract(&spec, &kit, &kit.stdcell_gds(), "no_such_cell", &build("missing"), false).unwrap_err().to_string();
    assert!(e.contains("extract no_such_cell (C)") && e.contains("not in"), "{e}");
    let e = extract::extract(&spec, &kit, &build("none.gds"), "skaff_dfr_1", &build("missing"), true).unwrap_err().to_string();
    assert!(e.contains("extract skaff_dfr_1 (RC)") && e.contains("none.gds"), "{e}");
    // No half-written netlist is left behind.
    assert!(!build("missing/c/no_such_cell.spice").exists());
}

/// A cell drawn from its layout source: its pins and devices as the circuit gives them, and
/// capacitance totals within sane bounds (C-only 0.2 to 2 fF a device, as the kit cell's 0.49).
fn drawn_totals_and_pins(cell: &str) {
    let Some((spec, kit)) = kit() else { return };
    let top = spec.cell_name(cell);
    let dir = build(&top);
    let drawn = skaff::layout::draw_cell(&spec, &kit, cell, "sensor-0v3", &dir.join("sizing")).unwrap();
    let gds = skaff::layout::write_gds(&spec, &drawn, &dir.join("gds")).unwrap();
    let c = extract::extract(&spec, &kit, &gds, &top, &dir, false).unwrap();
    let rc = extract::extract(&spec, &kit, &gds, &top, &dir, true).unwrap();
    println!("{top}: C-only {:.2} fF ({} capacitors), RC {:.2} fF ({} capacitors, {} resistors), {} devices", c.total_cap_ff, c.capacitors, rc.total_cap_ff, rc.capacitors, rc.resistors, c.devices);
    let circuit = skaff::cells::circuit(cell).unwrap();
    assert_eq!(c.devices, circuit.devices.len());
    let mut pins = c.pins.clone();
    pins.sort();
    let mut want = circuit.pins();
    want.sort();
    assert_eq!(pins, want, "one VSS pin although the cell has two VSS rails");
    let per_device = c.total_cap_ff / c.devices as f64;
    assert!((0.2..2.0).contains(&per_device), "C-only {per_device} fF a device");
    assert!(rc.resistors > 0 && rc.total_cap_ff > c.total_cap_ff);
}

#[test]
fn dfr_1_totals_and_pins() {
    drawn_totals_and_pins("dfr_1");
}

#[test]
fn dfrs_1_totals_and_pins() {
    drawn_totals_and_pins("dfrs_1");
}

/// skaff_sdfr_1, drawn on dfre_1's floorplan: its pins D, SI, SE as well.
#[test]
fn sdfr_1_totals_and_pins() {
    drawn_totals_and_pins("sdfr_1");
}
