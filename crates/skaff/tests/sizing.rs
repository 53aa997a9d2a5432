//! Sizing tests: alpha against independent benches, equivalent widths against an independent
//! bench, the sizing audit with its planted faults, the committed CDL, the stack finder, and the
//! CLI's errors. Without the kit a test prints `nokit`, and fails when CI=true.

mod common;

use skaff::cells;
use skaff::kit::Kit;
use skaff::netlist::{nmos, pmos, Circuit, Mos, VDD, VSS};
use skaff::sizing::{self, alpha, bench::Bias, stacks::find_stacks, Method, Sizing};
use skaff::spec::{repo_root, Spec};
use skaff::spice;
use skaff::views::cdl;
use std::path::PathBuf;
use std::sync::{Mutex, MutexGuard, OnceLock};

/// One ngspice user at a time in this binary (the machine is shared).
static SPICE: Mutex<()> = Mutex::new(());

fn spice_lock() -> MutexGuard<'static, ()> {
    SPICE.lock().unwrap_or_else(|e| e.into_inner())
}

fn spec() -> Spec {
    Spec::load().expect("spec/skaff.toml")
}

/// The kit, or `nokit` (a failure when CI=true).
fn kit(spec: &Spec) -> Option<Kit> {
    common::kit_or_nokit(spec)
}

fn run_dir(name: &str) -> PathBuf {
    repo_root().join("build/sizing/tests").join(name)
}

fn case(path: &str) -> PathBuf {
    repo_root().join("tests/cases").join(path)
}

/// dfr_1 sized at sensor-0v3, once for the binary.
fn sensor_sizing(spec: &Spec, kit: &Kit) -> Sizing {
    static S: OnceLock<Sizing> = OnceLock::new();
    S.get_or_init(|| {
        let _g = spice_lock();
        sizing::size(spec, kit, "dfr_1", "sensor-0v3", &run_dir("size_sensor-0v3")).expect("size dfr_1 sensor-0v3")
    })
    .clone()
}

/// Runs a hand-written deck of tests/cases through the runner and returns its .meas results.
fn run_case(kit: &Kit, deck: &str, dir: &str) -> spice::RunOutput {
    let text = std::fs::read_to_string(case(deck)).unwrap_or_else(|e| panic!("{deck}: {e}"));
    let dir = run_dir(dir);
    spice::prepare(kit, &dir).unwrap();
    let name = std::path::Path::new(deck).file_name().unwrap().to_str().unwrap().to_string();
    spice::run(kit, &dir, &name, &text).unwrap_or_else(|e| panic!("{e}"))
}

/// The alpha gate: within 3%; planted 3.1% high, 3.1% low and a factor 2 must fail.
fn alpha_against_bench(mos: Mos, deck: &str) {
    let spec = spec();
    let Some(kit) = kit(&spec) else { return };
    let _g = spice_lock();
    let name = if mos == Mos::N { "alpha_n" } else { "alpha_p" };
    let fit = alpha::alpha(&spec, &kit, mos, &Bias::typical(0.3), &run_dir(name)).unwrap();
    let bench = run_case(&kit, deck, &format!("{name}_bench")).get("alpha_bench").unwrap();
    println!("{name} at 0.3 V: fitted {:.4}, independent bench {bench:.4}", fit.alpha_fit);
    alpha::compare_alpha(name, fit.alpha_fit, bench, 0.03).unwrap();
    for planted in [1.031, 0.969, 2.0, 0.5] {
        assert!(
            alpha::compare_alpha(name, fit.alpha_fit * planted, bench, 0.03).is_err(),
            "planted alpha x {planted} passed the 3% gate"
        );
    }
    // The gate's edge: just inside passes.
    alpha::compare_alpha(name, bench * 1.029, bench, 0.03).unwrap();
    alpha::compare_alpha(name, bench * 0.971, bench, 0.03).unwrap();
}

#[test]
fn alpha_nmos_0v3_matches_independent_bench() {
    alpha_against_bench(Mos::N, "alpha/nmos_0v3.sp");
}

#[test]
fn alpha_pmos_0v3_matches_independent_bench() {
    alpha_against_bench(Mos::P, "alpha/pmos_0v3.sp");
}

/// Width where a stack's current falls between two single devices (log interpolation).
fn interpolate_width(i: f64, (w_lo, i_lo): (f64, f64), (w_hi, i_hi): (f64, f64)) -> f64 {
    assert!(i_lo < i && i < i_hi, "bench: the stack current {i:.4e} lies outside its bracket {i_lo:.4e} .. {i_hi:.4e}");
    (w_lo.ln() + (i / i_lo).ln() / (i_hi / i_lo).ln() * (w_hi / w_lo).ln()).exp()
}

/// Measured equivalent widths of the reset stack (and the feedback pull-up) against the bench:
/// within 1%; planted 1.1% high, 1.1% low, x2 and x0.5 must fail.
#[test]
fn equivalent_width_matches_independent_bench() {
    let spec = spec();
    let Some(kit) = kit(&spec) else { return };
    let s = sensor_sizing(&spec, &kit);
    let _g = spice_lock();
    // The bench deck holds the drawn widths as fixed numbers.
    for (dev, w) in [("MN_NA0", 1.055), ("MN_NA1", 1.055), ("MP_FB0", 0.68), ("MP_FB1", 0.68)] {
        let drawn = s.device(dev).unwrap().w_um;
        assert!((drawn - w).abs() < 1e-9, "sizing draws {dev} at {drawn} um but tests/cases/sizing/dfr_1_reset_stack_weq.sp holds {w} um: update the bench");
    }
    let measures = sizing::measure(&spec, &kit, &s, &run_dir("measure_sensor-0v3")).unwrap();
    let out = run_case(&kit, "sizing/dfr_1_reset_stack_weq.sp", "weq_bench");
    let g = |k: &str| out.get(k).unwrap();
    let bench_n = interpolate_width(g("in_stack"), (0.46, g("in_lo")), (0.48, g("in_hi")));
    let bench_p = interpolate_width(g("ip_stack"), (0.34, g("ip_lo")), (0.35, g("ip_hi")));
    for (first, bench) in [("MN_NA1", bench_n), ("MP_FB1", bench_p)] {
        let k = s.stacks.iter().position(|st| st.devices[0] == first).unwrap_or_else(|| panic!("no stack starts at {first}"));
        let m = &measures[k];
        println!(
            "{}: predicted {:.4} um, measured {:.4} um ({:+.2}%), bench {bench:.4} um",
            s.stacks[k].devices.join(","),
            s.stacks[k].predicted_weq_um,
            m.measured_weq_um,
            m.diff_pct
        );
        sizing::within_rel(first, m.measured_weq_um, bench, 0.01).unwrap();
        for planted in [1.011, 0.989, 2.0, 0.5] {
            assert!(sizing::within_rel(first, m.measured_weq_um * planted, bench, 0.01).is_err(), "planted weq x {planted} passed");
        }
        // The printed difference is measured against predicted.
        let diff = (m.measured_weq_um / s.stacks[k].predicted_weq_um - 1.0) * 100.0;
        assert!((diff - m.diff_pct).abs() < 1e-9);
    }
}

/// The committed CDL equals the one written from the sizing model, and its widths pass the audit.
#[test]
fn cdl_is_regenerated_and_passes_the_audit() {
    let spec = spec();
    let Some(kit) = kit(&spec) else { return };
    let s = sensor_sizing(&spec, &kit);
    let circuit = cells::circuit("dfr_1").unwrap();
    let path = repo_root().join("cells/dfr_1/sensor-0v3/skaff_dfr_1.cdl");
    let committed = std::fs::read_to_string(&path).unwrap();
    let written = cdl::write_cdl(&spec, &circuit, &s);
    if written != committed {
        let out = run_dir("cdl").join("skaff_dfr_1.cdl");
        std::fs::create_dir_all(out.parent().unwrap()).unwrap();
        std::fs::write(&out, &written).unwrap();
        panic!("{} differs from the CDL the sizing model writes ({})", path.display(), out.display());
    }
    let drawn = cdl::read_cdl_widths(&committed, "skaff_dfr_1").unwrap();
    assert_eq!(drawn.len(), circuit.devices.len());
    sizing::audit(&s, &drawn).unwrap();
}

/// The audit's planted faults: the reset-stack NMOS at minimum width; sensor-0v3 sized with the
/// strong-inversion factor (x n); one device one grid step and just over half a step off either
/// way; a missing and an unknown device. Just under half a step passes.
#[test]
fn sizing_audit_catches_planted_faults() {
    let spec = spec();
    let Some(kit) = kit(&spec) else { return };
    let s = sensor_sizing(&spec, &kit);
    let good = s.widths();
    sizing::audit(&s, &good).unwrap();

    let with = |dev: &str, w: f64| -> Vec<(String, f64)> {
        good.iter().map(|(n, x)| (n.clone(), if n == dev { w } else { *x })).collect()
    };
    let na1 = s.device("MN_NA1").unwrap().w_um;
    let e = sizing::audit(&s, &with("MN_NA1", spec.kit.w_min_um)).unwrap_err().to_string();
    assert!(e.contains("MN_NA1"), "{e}");
    for off in [0.005, -0.005, 0.0026, -0.0026] {
        assert!(sizing::audit(&s, &with("MN_NA1", na1 + off)).is_err(), "MN_NA1 off by {off} um passed");
    }
    for off in [0.0024, -0.0024] {
        sizing::audit(&s, &with("MN_NA1", na1 + off)).unwrap();
    }

    let circuit = cells::circuit("dfr_1").unwrap();
    let strong = sizing::widths_from(&spec, &circuit, "sensor-0v3", s.vdd, Method::StrongInversion, s.alpha_n, s.alpha_p, s.wn_unit_um, s.wp_unit_um).unwrap();
    let e = sizing::audit(&s, &strong.widths()).unwrap_err().to_string();
    println!("planted strong-inversion factor: {e}");
    for dev in ["MN_NA0", "MN_NA1", "MN_FB0", "MN_FB1", "MN_NB0", "MN_NB1", "MP_FB0", "MP_FB1"] {
        assert!(e.contains(dev), "strong-inversion sizing of {dev} not reported: {e}");
    }

    let missing: Vec<_> = good.iter().filter(|(n, _)| n != "MP_Q").cloned().collect();
    assert!(sizing::audit(&s, &missing).is_err());
    let mut extra = good.clone();
    extra.push(("MN_EXTRA".into(), 0.38));
    assert!(sizing::audit(&s, &extra).is_err());
}

/// The method's figures at sensor-0v3: every device of an n-stack x (1+(n-1)alpha), snapped.
#[test]
fn sensor_widths_follow_the_method() {
    let spec = spec();
    let Some(kit) = kit(&spec) else { return };
    let s = sensor_sizing(&spec, &kit);
    println!("{}", s.table(&[]));
    // The notes' probe: 2-stack factor N 2.78, P 2.27 at 0.3 V.
    sizing::within_rel("2-stack factor N", 1.0 + s.alpha_n, 2.782, 0.01).unwrap();
    sizing::within_rel("2-stack factor P", 1.0 + s.alpha_p, 2.266, 0.01).unwrap();
    let circuit = cells::circuit("dfr_1").unwrap();
    for d in &s.devices {
        let unit = if d.mos == Mos::N { s.wn_unit_um } else { s.wp_unit_um };
        let strength = circuit.device(&d.name).unwrap().strength;
        let expect = sizing::snap_width(unit * strength * (1.0 + (d.stack_n as f64 - 1.0) * s.alpha(d.mos)), spec.kit.w_min_um);
        assert_eq!(d.w_um, expect, "{}", d.name);
        let grid_steps = d.w_um / sizing::WIDTH_GRID_UM;
        assert!((grid_steps - grid_steps.round()).abs() < 1e-6 && d.w_um >= spec.kit.w_min_um, "{} {}", d.name, d.w_um);
    }
    // The unit PMOS carries the unit NMOS's current at 0.3 V (independent of the solver).
    let _g = spice_lock();
    let dir = run_dir("unit_check");
    let cur = skaff::sizing::bench::chain_currents(
        &spec,
        &kit,
        &dir,
        "units",
        &Bias::typical(0.3),
        &[sizing::bench::Chain::single(Mos::N, s.wn_unit_um), sizing::bench::Chain::single(Mos::P, s.wp_unit_um)],
    )
    .unwrap();
    sizing::within_rel("unit P current", cur[1], cur[0], 0.001).unwrap();
}

/// Stacks of dfr_1 from its topology, and the finder's rules on planted topologies.
#[test]
fn stacks_are_found_from_the_topology() {
    let c = cells::circuit("dfr_1").unwrap();
    let st = find_stacks(&c).unwrap();
    let multi: Vec<Vec<String>> = st.iter().filter(|s| s.n() > 1).map(|s| s.devices.clone()).collect();
    let v = |a: &[&str]| a.iter().map(|s| s.to_string()).collect::<Vec<_>>();
    assert_eq!(multi, vec![v(&["MN_NA1", "MN_NA0"]), v(&["MN_FB1", "MN_FB0"]), v(&["MP_FB1", "MP_FB0"]), v(&["MN_NB1", "MN_NB0"])]);
    for tg in ["MN_TG1", "MP_TG1", "MN_TG2", "MP_TG2", "MN_TG3", "MP_TG3"] {
        let s = st.iter().find(|s| s.devices.contains(&tg.to_string())).unwrap();
        assert!(s.n() == 1 && !s.from_rail, "{tg} must be a pass device");
    }
    assert_eq!(st.iter().map(|s| s.n()).sum::<usize>(), c.devices.len());

    // Planted: an inner node that drives a gate is no stack node; parallel devices stay apart.
    let planted = Circuit {
        name: "planted".into(),
        inputs: vec!["A".into(), "B".into()],
        outputs: vec!["Y".into()],
        devices: vec![
            nmos("M0", "Y", "A", "x"),
            nmos("M1", "x", "B", VSS),
            pmos("MP", "Y", "x", VDD),
            pmos("MP0", "Y", "A", VDD),
            pmos("MP1", "Y", "B", VDD),
        ],
    };
    let st = find_stacks(&planted).unwrap();
    assert!(st.iter().all(|s| s.n() == 1), "{st:?}");
}

/// The ngspice subcircuit holds every device with its width, as X calls to the kit's models.
#[test]
fn spice_subckt_has_every_device() {
    let spec = spec();
    let Some(kit) = kit(&spec) else { return };
    let s = sensor_sizing(&spec, &kit);
    let c = cells::circuit("dfr_1").unwrap();
    let text = cdl::write_spice_subckt(&spec, &c, &s);
    assert!(text.contains(".subckt skaff_dfr_1 Q CLK D RESET_B VDD VSS"));
    assert!(text.contains("XMN_NA1 nax RESET_B VSS VSS sg13_lv_nmos w=1.055u l=0.130u ng=1 m=1"), "{text}");
    assert_eq!(text.lines().filter(|l| l.starts_with('X')).count(), c.devices.len());
}

/// Runs the capture bench on a subcircuit text; the Q samples that miss their expected value.
fn capture_misses(kit: &Kit, subckt: &str, dir: &str) -> Vec<String> {
    let run = run_dir(dir);
    spice::prepare(kit, &run).unwrap();
    std::fs::write(run.join("skaff_dfr_1.sp"), subckt).unwrap();
    let out = run_case(kit, "sizing/dfr_1_capture.sp", dir);
    let expect = [
        ("q_reset", 0),
        ("q_e5", 0),
        ("q_h14", 0),
        ("q_e15", 1),
        ("q_e25", 1),
        ("q_h34", 1),
        ("q_e35", 0),
        ("q_e45", 0),
        ("q_h54", 0),
        ("q_e55", 1),
        ("q_cleared", 0),
    ];
    let mut misses = Vec::new();
    for (k, bit) in expect {
        let v = out.get(k).unwrap();
        // A logic level: within 10% of its rail.
        let ok = if bit == 1 { v > 0.27 } else { v < 0.03 };
        if !ok {
            misses.push(format!("{k} = {v:.4} V, expected {bit}"));
        }
    }
    misses
}

/// The ngspice subcircuit written from the sizing model captures and clears at 0.3 V; planted:
/// the slave transmission gate's clocks swapped, which must miss.
#[test]
fn spice_subckt_captures_and_clears() {
    let spec = spec();
    let Some(kit) = kit(&spec) else { return };
    let s = sensor_sizing(&spec, &kit);
    let c = cells::circuit("dfr_1").unwrap();
    let _g = spice_lock();
    let misses = capture_misses(&kit, &cdl::write_spice_subckt(&spec, &c, &s), "capture");
    assert!(misses.is_empty(), "skaff_dfr_1 subcircuit: {}", misses.join("; "));

    let mut planted = c.clone();
    for d in planted.devices.iter_mut().filter(|d| d.name == "MN_TG2" || d.name == "MP_TG2") {
        d.g = if d.g == "clkp" { "clkn".into() } else { "clkp".into() };
    }
    let misses = capture_misses(&kit, &cdl::write_spice_subckt(&spec, &planted, &s), "capture_planted");
    println!("planted slave clocks swapped: {}", misses.join("; "));
    assert!(!misses.is_empty(), "the planted clock swap was not caught");
}

fn skaff(args: &[&str]) -> (bool, String) {
    let out = std::process::Command::new(env!("CARGO_BIN_EXE_skaff")).args(args).output().unwrap();
    (out.status.success(), String::from_utf8_lossy(&out.stderr).to_string())
}

#[test]
fn size_rejects_unknown_profile_and_cell() {
    let (ok, err) = skaff(&["size", "dfr_1", "--profile", "sensor-0v4"]);
    assert!(!ok && err.contains("unknown profile 'sensor-0v4'") && err.contains("sensor-0v3"), "{err}");
    let (ok, err) = skaff(&["size", "dfr_9", "--profile", "sensor-0v3"]);
    assert!(!ok && err.contains("unknown cell 'dfr_9'"), "{err}");
    let (ok, err) = skaff(&["alpha", "--device", "sg13_hv_nmos", "--vdd", "0.3"]);
    assert!(!ok && err.contains("unknown device 'sg13_hv_nmos'"), "{err}");
    let (ok, err) = skaff(&["alpha", "--device", "sg13_lv_nmos", "--vdd", "0.3", "--corner", "sf"]);
    assert!(!ok && err.contains("unknown corner 'sf'"), "{err}");
}

/// Pure figures: the least-squares fit and the paper's 2-stack closed form.
#[test]
fn alpha_fit_and_closed_form() {
    assert!((alpha::fit_alpha(&[(2, 2.5), (3, 4.0)]) - 1.5).abs() < 1e-12);
    // sqrt(alpha) is the optimum of Wu Wl / (alpha Wu + Wl) at fixed Wu + Wl.
    let a: f64 = 1.77;
    let best = (1..2000).map(|k| k as f64 / 1000.0).map(|wu| (alpha::closed_form_stack2(a, wu, 2.0 - wu), wu)).fold((0.0, 0.0), |m, x| if x.0 > m.0 { x } else { m });
    let ratio = (2.0 - best.1) / best.1;
    assert!((ratio - a.sqrt()).abs() < 0.01, "{ratio}");
    assert!((alpha::closed_form_gain(a) - (2.0 * (1.0 + a) / (1.0 + a.sqrt()).powi(2) - 1.0)).abs() < 1e-12);
}
