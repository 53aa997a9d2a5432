//! Extracted function (issue 2, item 7; issue 7; issue 17, item 2): the Magic-extracted cell in
//! ngspice against its Verilog model in Icarus, at the typical and the slow corner, with the
//! stimulus derived from the cell's function statement; a damaged layout and wrong models that
//! must fail. Every cell of sensor-0v3 and of nominal; each profile runs in its own folders
//! (build/function/<profile>/...).

mod common;

use skaff::ff::Function;
use skaff::kit::Kit;
use skaff::signoff::extract::{self, Extracted};
use skaff::signoff::function::{self, Failure, VerilogModel};
use skaff::signoff::klayout as ko;
use skaff::spec::{repo_root, Spec};
use std::path::PathBuf;

/// The spec and the kit, or None after printing nokit (a failure when CI=true).
fn kit() -> Option<(Spec, Kit)> {
    common::spec_and_kit()
}

/// A run folder of one profile: build/function/<profile>/<dir> (no folder is shared between
/// profiles).
fn build_in(profile: &str, dir: &str) -> PathBuf {
    repo_root().join("build/function").join(profile).join(dir)
}

/// A run folder of sensor-0v3 (and of the kit peer, which its tests run beside).
fn build(dir: &str) -> PathBuf {
    build_in(PROFILE, dir)
}

const PROFILE: &str = "sensor-0v3";
const NOMINAL: &str = "nominal";

/// A cell of a profile drawn from its layout source (once a cell and profile for the tests of
/// this file).
fn drawn_gds(spec: &Spec, kit: &Kit, cell: &str, profile: &str) -> PathBuf {
    static GDS: std::sync::Mutex<Vec<(String, String, PathBuf)>> = std::sync::Mutex::new(Vec::new());
    let mut done = GDS.lock().unwrap();
    if let Some((_, _, p)) = done.iter().find(|(c, q, _)| c == cell && q == profile) {
        return p.clone();
    }
    let dir = build_in(profile, &format!("gds_{cell}"));
    let drawn = skaff::layout::draw_cell(spec, kit, cell, profile, &dir.join("sizing")).unwrap();
    let gds = skaff::layout::write_gds(spec, &drawn, &dir).unwrap();
    done.push((cell.to_string(), profile.to_string(), gds.clone()));
    gds
}

/// A cell under test: its profile, extracted, its function statement and its Verilog model.
#[derive(Clone)]
struct Dut {
    profile: &'static str,
    ex: Extracted,
    f: Function,
    model: VerilogModel,
}

/// A cell of a profile extracted from its drawn layout, with the profile's committed Verilog
/// view (once a cell and profile for the tests of this file).
fn committed_in(spec: &Spec, kit: &Kit, cell: &str, profile: &'static str) -> Dut {
    // The lock is held through the extraction: two tests must not extract into one folder.
    static DUTS: std::sync::Mutex<Vec<(String, Dut)>> = std::sync::Mutex::new(Vec::new());
    let mut done = DUTS.lock().unwrap();
    if let Some((_, d)) = done.iter().find(|(c, d)| c == cell && d.profile == profile) {
        return d.clone();
    }
    let top = spec.cell_name(cell);
    let ex = extract::extract(spec, kit, &drawn_gds(spec, kit, cell, profile), &top, &build_in(profile, &top), extract::BENCH_RC).unwrap();
    let model = VerilogModel::cell_view(spec, cell, profile).unwrap();
    let d = Dut { profile, ex, f: skaff::cells::function(cell).unwrap(), model };
    done.push((cell.to_string(), d.clone()));
    d
}

/// A cell of sensor-0v3.
fn committed(spec: &Spec, kit: &Kit, cell: &str) -> Dut {
    committed_in(spec, kit, cell, PROFILE)
}

fn dfr_1(spec: &Spec, kit: &Kit) -> Dut {
    committed(spec, kit, "dfr_1")
}

fn dfre_1(spec: &Spec, kit: &Kit) -> Dut {
    committed(spec, kit, "dfre_1")
}

fn dfrs_1(spec: &Spec, kit: &Kit) -> Dut {
    committed(spec, kit, "dfrs_1")
}

fn sdfr_1(spec: &Spec, kit: &Kit) -> Dut {
    committed(spec, kit, "sdfr_1")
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
    check_at(kit, d, &function::functional_corners(spec, d.profile).unwrap());
}

/// The function check of `d` at each of `corners`, each in its own folder of d's profile: every
/// one must pass with both clk-to-Q delays measured.
fn check_at(kit: &Kit, d: &Dut, corners: &[function::BenchCorner]) {
    for corner in corners {
        let r = function::check(kit, &d.ex, &d.f, &d.model, corner, &build_in(d.profile, &format!("{}_{}", d.ex.cell, corner.name))).unwrap();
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

/// dfrs_1 at both corners. The stimulus compares Q with SET_B and RESET_B both asserted (the
/// model: 1, the set wins), after SET_B is released with RESET_B held (0) and after RESET_B is
/// released with SET_B held (1): the check passing means the extracted cell showed each.
#[test]
fn dfrs_1_function_at_both_corners() {
    let Some((spec, kit)) = kit() else { return };
    let d = dfrs_1(&spec, &kit);
    let stim = function::Stimulus::function_check(&d.f).unwrap();
    let corner = &function::functional_corners(&spec, PROFILE).unwrap()[0];
    let reference = d.model.reference(&stim, corner.period_us * 1e3, &build("dfrs_1_reference")).unwrap();
    // The inputs' levels in each slot, from the stimulus' events.
    let mut level: std::collections::BTreeMap<&str, bool> = stim.initial.iter().map(|(p, v)| (p.as_str(), *v)).collect();
    let mut levels = Vec::new();
    for slot in 0..stim.slots() {
        for e in stim.events.iter().filter(|e| e.slot == slot) {
            level.insert(e.pin.as_str(), e.high);
        }
        levels.push((level["SET_B"], level["RESET_B"]));
    }
    let q = stim.outputs.iter().position(|o| o == "Q").unwrap();
    // Each compared slot follows one clock or asynchronous event: (SET_B, RESET_B) there, at
    // the compared slot before, and the model's Q.
    let compared = stim.compared_slots();
    let seen = |now: (bool, bool), before: Option<(bool, bool)>, want: bool| {
        compared.windows(2).any(|w| levels[w[1]] == now && before.is_none_or(|b| levels[w[0]] == b) && reference[q][w[1]] == Some(want))
    };
    assert!(seen((false, false), None, true), "no compared slot with both asserted and Q = 1");
    assert!(seen((true, false), Some((false, false)), false), "no compared slot after SET_B's release with RESET_B held, Q = 0");
    assert!(seen((false, true), Some((false, false)), true), "no compared slot after RESET_B's release with SET_B held, Q = 1");
    check_both_corners(&spec, &kit, &d);
}

/// dfrs_1 against a model in which the clear wins (clear_preset_var1 L) must fail, on an
/// asynchronous event: the state with both asserted, or what follows the release of one.
#[test]
fn dfrs_1_against_a_clear_winning_model_fails() {
    let Some((spec, kit)) = kit() else { return };
    let d = dfrs_1(&spec, &kit);
    let corner = &function::functional_corners(&spec, PROFILE).unwrap()[0];
    let wrong = d.f.clone().clear_preset_vars('L', 'H');
    let dir = build(&format!("{}_clear_wins", d.ex.cell));
    let model = VerilogModel::from_function(&wrong, &d.ex.cell, &dir.join("model")).unwrap();
    let r = function::check(&kit, &d.ex, &d.f, &model, corner, &dir).unwrap();
    println!("clear wins: {}", r.summary());
    for m in r.evaluation.mismatches.iter().take(3) {
        println!("  {}", m.what);
    }
    assert!(!r.passed(), "dfrs_1 passed against a model in which the clear wins");
    assert_eq!(r.evaluation.first_failure(), Some(Failure::FailedReset));
}

/// dfre_1 against models whose DE is wrong must fail at the typical corner: DE's effect
/// inverted, and DE ignored (Q = D at every edge: only the captures with DE = 0 and D != Q,
/// where Q must hold, can tell). Each fails on a capture, where the model and the cell differ.
#[test]
fn dfre_1_against_a_wrong_de_fails() {
    let Some((spec, kit)) = kit() else { return };
    wrong_next_states_fail_on_a_capture(&spec, &kit, &dfre_1(&spec, &kit), &[("de_inverted", "(!DE&D)|(DE&IQ)"), ("de_ignored", "D")]);
}

/// The extracted cell against models whose next_state is each of `plants` (name, next_state):
/// each must fail at the typical corner, first on a capture.
fn wrong_next_states_fail_on_a_capture(spec: &Spec, kit: &Kit, d: &Dut, plants: &[(&str, &str)]) {
    let corner = &function::functional_corners(spec, PROFILE).unwrap()[0];
    for &(plant, next_state) in plants {
        let mut wrong = d.f.clone();
        wrong.next_state = next_state.into();
        let dir = build(&format!("{}_{plant}", d.ex.cell));
        let model = VerilogModel::from_function(&wrong, &d.ex.cell, &dir.join("model")).unwrap();
        let r = function::check(kit, &d.ex, &d.f, &model, corner, &dir).unwrap();
        println!("{plant} ({next_state}): {}", r.summary());
        for m in r.evaluation.mismatches.iter().take(3) {
            println!("  {}", m.what);
        }
        assert!(!r.passed(), "{} passed against a model with next_state {next_state}", d.ex.cell);
        assert_eq!(r.evaluation.first_failure(), Some(Failure::FailedCapture), "{plant}");
    }
}

#[test]
fn sdfr_1_function_at_both_corners() {
    let Some((spec, kit)) = kit() else { return };
    check_both_corners(&spec, &kit, &sdfr_1(&spec, &kit));
}

/// sdfr_1 against models whose SE or SI is wrong must fail at the typical corner: SE's effect
/// inverted (D shifted, SI captured), SE ignored (Q = D at every edge: only the shifts with
/// SE = 1 and SI != D can tell), and SI inverted. Each fails on a capture.
#[test]
fn sdfr_1_against_a_wrong_se_or_si_fails() {
    let Some((spec, kit)) = kit() else { return };
    let plants = [("se_inverted", "(!SE&SI)|(SE&D)"), ("se_ignored", "D"), ("si_inverted", "(SE&!SI)|(!SE&D)")];
    wrong_next_states_fail_on_a_capture(&spec, &kit, &sdfr_1(&spec, &kit), &plants);
}

/// The planted fault of issue 9: skaff_sdfr_1 with D and SE swapped alike in the circuit (so in
/// its CDL, written by the sizing model's CDL writer) and in the layout (the two pin labels
/// exchanged). LVS compares the layout with the CDL only, and both are swapped: it matches (and,
/// as a check that it would see a one-sided swap, the same layout against the committed CDL does
/// not). The catch is the extracted function's: the cell computes (D&SI)|(!D&SE) where its
/// statement says (SE&SI)|(!SE&D), so Q is wrong after a clock edge (a failed capture); the reset
/// still clears it.
#[test]
fn sdfr_1_with_d_and_se_swapped_matches_lvs_and_fails_the_function_check() {
    let Some((spec, kit)) = kit() else { return };
    let cell = "sdfr_1";
    let top = spec.cell_name(cell);
    let dir = build(&format!("{top}_d_se_swapped"));
    let swap = |n: &str| match n {
        "D" => "SE".to_string(),
        "SE" => "D".to_string(),
        _ => n.to_string(),
    };
    // The circuit with D and SE swapped on every device terminal, and its CDL.
    let mut circuit = skaff::cells::circuit(cell).unwrap();
    for dev in &mut circuit.devices {
        (dev.d, dev.g, dev.s) = (swap(&dev.d), swap(&dev.g), swap(&dev.s));
    }
    assert_ne!(circuit, skaff::cells::circuit(cell).unwrap());
    let sizing = skaff::sizing::size(&spec, &kit, cell, PROFILE, &dir.join("sizing")).unwrap();
    let cdl = dir.join(format!("{top}_d_se_swapped.cdl"));
    skaff::views::write_atomic(&cdl, &skaff::views::cdl::write_cdl(&spec, &circuit, &sizing, &skaff::layout::template::Template::load().unwrap())).unwrap();
    // The layout with the labels of D and SE exchanged.
    let mut drawn = skaff::layout::draw_cell(&spec, &kit, cell, PROFILE, &dir.join("sizing")).unwrap();
    let l = skaff::layout::template::Layers::load().unwrap();
    let mut swapped = 0;
    for t in drawn.cell.texts.get_mut(&l.metal1_text).unwrap() {
        if t.text == "D" || t.text == "SE" {
            t.text = swap(&t.text);
            swapped += 1;
        }
    }
    assert_eq!(swapped, 2, "the labels of D and SE");
    let gds = skaff::layout::write_gds(&spec, &drawn, &dir.join("gds")).unwrap();

    let lvs = ko::lvs(&kit, &gds, &cdl, &top, &dir.join("lvs")).unwrap();
    println!("LVS of the swapped layout against the swapped CDL: {}", if lvs.matched { "match" } else { "mismatch" });
    assert!(lvs.matched, "LVS of the swapped pair must match (CDL and layout are swapped alike): {}", lvs.report);
    let committed = skaff::views::view_dir(cell, PROFILE).join(format!("{top}.cdl"));
    let one_sided = ko::lvs(&kit, &gds, &committed, &top, &dir.join("lvs_committed")).unwrap();
    assert!(!one_sided.matched, "LVS of the swapped layout against the committed CDL matched");

    let ex = extract::extract(&spec, &kit, &gds, &top, &dir.join("extract"), extract::BENCH_RC).unwrap();
    let d = sdfr_1(&spec, &kit);
    let corner = &function::functional_corners(&spec, PROFILE).unwrap()[0];
    let r = function::check(&kit, &ex, &d.f, &d.model, corner, &dir.join("run")).unwrap();
    println!("{}", r.summary());
    for m in r.evaluation.mismatches.iter().take(5) {
        println!("  {}", m.what);
    }
    assert!(!r.passed(), "sdfr_1 with D and SE swapped passed the function check");
    let first = r.evaluation.mismatches.iter().min_by_key(|m| m.slot).unwrap();
    assert_eq!((first.failure, first.output.as_str()), (Failure::FailedCapture, "Q"), "{}", first.what);
    assert!(!r.evaluation.mismatches.iter().any(|m| m.failure == Failure::FailedReset), "the reset does not involve D or SE");
}

fn kit_peer(spec: &Spec, kit: &Kit) -> Dut {
    let peer = &spec.cell("dfr_1").unwrap().kit_peer[0];
    let dir = build(peer);
    let ex = extract::extract(spec, kit, &kit.stdcell_gds(), peer, &dir, extract::BENCH_RC).unwrap();
    let model = VerilogModel::kit_cell(kit, peer, &dir.join("verilog")).unwrap();
    // The kit peer runs in the folders of sensor-0v3, beside whose cells it is checked.
    Dut { profile: PROFILE, ex, f: skaff::report::kit_cell_function(peer).unwrap(), model }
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

/// Nets of a C-only extracted netlist that reach MOS gates alone (no drain or source: nothing
/// drives them), the cell's pins left out, with the number of gates each.
fn undriven_nets(ex: &Extracted) -> std::collections::BTreeMap<String, usize> {
    let text = std::fs::read_to_string(&ex.spice).unwrap();
    let terminals: Vec<Vec<&str>> = text.lines().filter(|l| l.starts_with('X') && l.contains("sg13_lv_")).map(|l| l.split_whitespace().skip(1).take(3).collect()).collect();
    let driven: std::collections::BTreeSet<&str> = terminals.iter().flat_map(|t| [t[0], t[2]]).collect();
    let mut gates = std::collections::BTreeMap::new();
    for t in &terminals {
        if !driven.contains(t[1]) && !ex.pins.iter().any(|p| p == t[1]) {
            *gates.entry(t[1].to_string()).or_insert(0) += 1;
        }
    }
    gates
}

/// Gate fingers (ng x m) on `net` in a CDL: the MOS lines whose gate is `net`.
fn gate_fingers(cdl: &std::path::Path, net: &str) -> usize {
    let text = std::fs::read_to_string(cdl).unwrap_or_else(|e| panic!("{}: {e}", cdl.display()));
    let param = |f: &[&str], key: &str| -> usize {
        let v = f.iter().find_map(|x| x.strip_prefix(key)).unwrap_or_else(|| panic!("{}: no {key} in {}", cdl.display(), f.join(" ")));
        v.parse().unwrap_or_else(|e| panic!("{}: {key}{v}: {e}", cdl.display()))
    };
    text.lines()
        .filter(|l| l.starts_with('M'))
        .map(|l| l.split_whitespace().collect::<Vec<_>>())
        .filter(|f| f.len() > 2 && f[2] == net)
        .map(|f| param(&f, "ng=") * param(&f, "m="))
        .sum()
}

/// A damaged copy of the layout (tests/cases/function/cut_layer.py with the box of
/// tests/cases/function/<cell>.cut for sensor-0v3, tests/cases/function/<profile>/<cell>.cut
/// for another profile: layer, datatype, x1 y1 x2 y2 in um, and the net of the profile's
/// committed CDL that the cut takes from the gates it drives) must split that one inner net and
/// leave every gate of it, and nothing else, undriven; the function check must then fail at
/// the typical corner `corner`.
fn an_inner_node_cut_fails(spec: &Spec, kit: &Kit, d: &Dut, cell_name: &str, corner: &function::BenchCorner) {
    let (cell, gds) = (d.ex.cell.clone(), drawn_gds(spec, kit, cell_name, d.profile));
    let dir = build_in(d.profile, &format!("{cell}_cut"));
    std::fs::create_dir_all(&dir).unwrap();
    let cases = repo_root().join("tests/cases/function");
    let cut_file = if d.profile == PROFILE { cases } else { cases.join(d.profile) }.join(format!("{cell}.cut"));
    let cut = std::fs::read_to_string(&cut_file).unwrap_or_else(|e| panic!("{}: {e}", cut_file.display()));
    let fields: Vec<&str> = cut.lines().find(|l| !l.trim().is_empty() && !l.starts_with('#')).unwrap().split_whitespace().collect();
    let [layer, datatype, x1, y1, x2, y2, net] = fields[..] else { panic!("{}: want layer datatype x1 y1 x2 y2 net, got {fields:?}", cut_file.display()) };
    let args = [layer, datatype, x1, y1, x2, y2];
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
    assert_eq!(device_nets(&cut_c).len(), device_nets(&whole).len() + 1, "the cut in {} must split one inner net", cut_file.display());
    // The part split off is the gates of `net`: every one of them and nothing else is left
    // undriven (in the whole cell every inner net is driven).
    let cdl = skaff::views::view_dir(cell_name, d.profile).join(format!("{cell}.cdl"));
    let gates = gate_fingers(&cdl, net);
    assert!(gates > 0, "{}: no gate on {net}", cdl.display());
    assert_eq!(undriven_nets(&whole), Default::default(), "{cell} ({}) has undriven nets", d.profile);
    let undriven = undriven_nets(&cut_c);
    println!("{cell} ({}) cut: undriven {undriven:?}, {gates} gates on {net} in {}", d.profile, cdl.display());
    assert!(undriven.len() == 1 && undriven.values().all(|&n| n == gates), "the cut in {} must leave the {gates} gates of {net} undriven, and nothing else: {undriven:?}", cut_file.display());

    let r = function::check(kit, &cut_c, &d.f, &d.model, corner, &dir.join("run")).unwrap();
    println!("{}", r.summary());
    for m in r.evaluation.mismatches.iter().take(5) {
        println!("  {}", m.what);
    }
    assert!(!r.passed(), "the damaged layout of {cell} passed the function check");
    // With its gates cut from the transmission gates that write it, Q no longer follows the
    // state: the first wrong output follows a capture, and Q stays at one level (every
    // mismatch is Q where the model has the other).
    assert_eq!(r.evaluation.first_failure(), Some(Failure::FailedCapture), "{}", r.summary());
    let first = &r.evaluation.mismatches[0];
    assert!(r.evaluation.mismatches.iter().all(|m| m.output == "Q" && m.expected.is_some() && m.expected == first.expected), "Q of the damaged {cell} is not stuck at one level");
}

#[test]
fn an_inner_node_cut_fails_the_function_check() {
    let Some((spec, kit)) = kit() else { return };
    let corner = &function::functional_corners(&spec, PROFILE).unwrap()[0];
    an_inner_node_cut_fails(&spec, &kit, &dfr_1(&spec, &kit), "dfr_1", corner);
}

#[test]
fn an_inner_node_cut_of_dfre_1_fails_the_function_check() {
    let Some((spec, kit)) = kit() else { return };
    let corner = &function::functional_corners(&spec, PROFILE).unwrap()[0];
    an_inner_node_cut_fails(&spec, &kit, &dfre_1(&spec, &kit), "dfre_1", corner);
}

#[test]
fn an_inner_node_cut_of_dfrs_1_fails_the_function_check() {
    let Some((spec, kit)) = kit() else { return };
    let corner = &function::functional_corners(&spec, PROFILE).unwrap()[0];
    an_inner_node_cut_fails(&spec, &kit, &dfrs_1(&spec, &kit), "dfrs_1", corner);
}

#[test]
fn an_inner_node_cut_of_sdfr_1_fails_the_function_check() {
    let Some((spec, kit)) = kit() else { return };
    let corner = &function::functional_corners(&spec, PROFILE).unwrap()[0];
    an_inner_node_cut_fails(&spec, &kit, &sdfr_1(&spec, &kit), "sdfr_1", corner);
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

// Nominal (1.2 V, strong inversion, folded layouts): issue 17, item 2.

/// A cell of nominal.
fn nominal(spec: &Spec, kit: &Kit, cell: &str) -> Dut {
    committed_in(spec, kit, cell, NOMINAL)
}

fn nominal_function_at_tt_and_slow(cell: &str) {
    let Some((spec, kit)) = kit() else { return };
    // nominal's home ss corner is hot (ss_1p08V_125C): functional_corners gives the spec's
    // definition, ss_1p08V_m40C, where clk-to-Q is the longer (skaff_dfr_1: 0.406/0.370 ns
    // rise/fall against 0.384/0.348 at 125 C).
    check_both_corners(&spec, &kit, &nominal(&spec, &kit, cell));
}

#[test]
fn nominal_dfr_1_function_at_tt_and_slow() {
    nominal_function_at_tt_and_slow("dfr_1");
}

#[test]
fn nominal_dfre_1_function_at_tt_and_slow() {
    nominal_function_at_tt_and_slow("dfre_1");
}

#[test]
fn nominal_dfrs_1_function_at_tt_and_slow() {
    nominal_function_at_tt_and_slow("dfrs_1");
}

#[test]
fn nominal_sdfr_1_function_at_tt_and_slow() {
    nominal_function_at_tt_and_slow("sdfr_1");
}

/// The planted inner-node cut of each nominal cell (tests/cases/function/nominal/<cell>.cut)
/// fails at the typical corner.
fn nominal_inner_node_cut_fails(cell: &str) {
    let Some((spec, kit)) = kit() else { return };
    let corner = &function::functional_corners(&spec, NOMINAL).unwrap()[0];
    an_inner_node_cut_fails(&spec, &kit, &nominal(&spec, &kit, cell), cell, corner);
}

#[test]
fn an_inner_node_cut_of_nominal_dfr_1_fails_the_function_check() {
    nominal_inner_node_cut_fails("dfr_1");
}

#[test]
fn an_inner_node_cut_of_nominal_dfre_1_fails_the_function_check() {
    nominal_inner_node_cut_fails("dfre_1");
}

#[test]
fn an_inner_node_cut_of_nominal_dfrs_1_fails_the_function_check() {
    nominal_inner_node_cut_fails("dfrs_1");
}

#[test]
fn an_inner_node_cut_of_nominal_sdfr_1_fails_the_function_check() {
    nominal_inner_node_cut_fails("sdfr_1");
}
