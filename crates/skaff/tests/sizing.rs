//! Sizing tests: every figure `skaff alpha` prints (alpha, m, eta, closed-form alpha, the
//! sqrt(alpha) ratio and its gain) and the Weq column of `skaff size` against hand decks measured
//! their own way (tests/cases/sizing/hand_figures.py: own ngspice run, own bias points, .meas and
//! numpy fits), the sizing audit with its planted faults, the committed CDL, the stack finder,
//! and the CLI's errors. Without the kit a test prints `nokit`, and fails when CI=true.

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

const PROFILE: &str = "sensor-0v3";

/// What `skaff ARGS` prints on stdout; the command must succeed. Holds the ngspice lock.
fn skaff_prints(args: &[&str]) -> String {
    let _g = spice_lock();
    let out = std::process::Command::new(env!("CARGO_BIN_EXE_skaff")).args(args).output().unwrap();
    assert!(out.status.success(), "skaff {}: {}", args.join(" "), String::from_utf8_lossy(&out.stderr));
    String::from_utf8_lossy(&out.stdout).to_string()
}

/// Runs a hand deck through tests/cases/sizing/hand_figures.py with $PYTHON_EXE: its own ngspice
/// run and its own numpy fits, none of the tool's runner, bench, sweep, fit or solver.
fn hand_figures(kit: &Kit, kind: &str, deck: &str, dir: &str) -> String {
    let _g = spice_lock();
    let run = run_dir(dir);
    let out = std::process::Command::new(kit.python())
        .arg(case("sizing/hand_figures.py"))
        .arg(kind)
        .arg(case(deck))
        .arg(&run)
        .env("PDK_ROOT", &kit.root)
        .env("PDK", kit.dir.file_name().unwrap())
        .output()
        .unwrap();
    let text = String::from_utf8_lossy(&out.stdout).to_string();
    assert!(out.status.success(), "hand_figures.py {kind} {deck}: {text} {}", String::from_utf8_lossy(&out.stderr));
    text
}

/// The `hand NAME VALUE` lines of hand_figures.py.
fn hand_values(text: &str) -> std::collections::BTreeMap<String, f64> {
    text.lines()
        .filter_map(|l| l.strip_prefix("hand "))
        .map(|l| {
            let (k, v) = l.split_once(' ').unwrap();
            (k.to_string(), v.trim().parse().unwrap_or_else(|_| panic!("hand figure {l}")))
        })
        .collect()
}

/// The number right after `label` on the line of `table` that starts with it (a trailing %
/// is read as a percentage: the fraction is returned).
fn printed_after(table: &str, label: &str) -> f64 {
    let line = table.lines().map(str::trim_start).find(|l| l.starts_with(label)).unwrap_or_else(|| panic!("no line '{label}' in:\n{table}"));
    number_after(line, label)
}

fn number_after(text: &str, label: &str) -> f64 {
    let rest = &text[text.find(label).unwrap_or_else(|| panic!("no '{label}' in '{text}'")) + label.len()..];
    let token = rest.split_whitespace().next().unwrap_or("").trim_end_matches(',');
    match token.strip_suffix('%') {
        Some(pct) => pct.parse::<f64>().map(|x| x / 100.0),
        None => token.parse::<f64>(),
    }
    .unwrap_or_else(|_| panic!("'{label}' is followed by '{token}', not a number: {text}"))
}

/// The figures `skaff alpha` prints, by the hand figure they are compared with, with each
/// gate's relative limit: 1% where the table prints 4 decimals; 3% for the gains, printed as
/// percent with 2 decimals (P's 0.34% is only known to 1.5%).
fn alpha_printed(table: &str) -> Vec<(&'static str, f64, f64)> {
    let gain = table.lines().find(|l| l.trim_start().starts_with("gain of that ratio over 1:1")).expect("gain line");
    vec![
        ("alpha_bench", printed_after(table, "alpha fit (least squares, n=2,3)"), 0.01),
        ("m", printed_after(table, "slope factor m"), 0.01),
        ("eta", printed_after(table, "DIBL eta"), 0.01),
        ("alpha_closed", printed_after(table, "alpha closed form exp(eta VDD/(m VT))"), 0.01),
        ("ratio_sqrt_alpha", printed_after(table, "optimal 2-stack W_rail/W_top"), 0.01),
        ("gain_closed", number_after(gain, "closed form"), 0.03),
        ("gain_sim", number_after(gain, "simulated"), 0.03),
    ]
}

/// Every figure `skaff alpha` prints for N and P at the profile's VDD against the hand decks
/// tests/cases/alpha/{nmos,pmos}_0v3.sp (their own bias points and .meas, a numpy fit of a ratio
/// ladder). Planted, each must fail: the figure x2 and x0.5, the other device's hand figure (N/P
/// swapped), and the reference just past the limit (just inside passes).
#[test]
fn alpha_figures_match_hand_decks() {
    let spec = spec();
    let Some(kit) = kit(&spec) else { return };
    let vdd = spec.profile(PROFILE).unwrap().vdd;
    let mut tool = Vec::new();
    let mut hand = Vec::new();
    for (device, deck) in [(&spec.kit.nmos, "alpha/nmos_0v3.sp"), (&spec.kit.pmos, "alpha/pmos_0v3.sp")] {
        let table = skaff_prints(&["alpha", "--device", device, "--profile", PROFILE]);
        assert!(table.contains(&format!("alpha of {device} at VDD {vdd:.3} V, mos_tt 25 C")), "not at {PROFILE}'s VDD: {table}");
        let h = hand_values(&hand_figures(&kit, "alpha", deck, &format!("hand_{device}")));
        assert_eq!(h["vdd_deck"], vdd, "{deck} holds VDD {} V, {PROFILE} is at {vdd} V: update the deck", h["vdd_deck"]);
        println!(
            "{device}: simulated best W_rail/W_top {:.4} (printed optimum sqrt(alpha) {:.4})",
            h["ratio_sim_best"],
            h["ratio_sqrt_alpha"]
        );
        tool.push(alpha_printed(&table));
        hand.push(h);
    }
    for k in 0..2 {
        let (device, other) = if k == 0 { ("N", 1) } else { ("P", 0) };
        for &(name, value, limit) in &tool[k] {
            let reference = hand[k][name];
            let what = format!("{device} {name}");
            println!("{what}: skaff alpha {value:.5}, hand deck {reference:.5} ({:+.3}%)", (value / reference - 1.0) * 100.0);
            sizing::within_rel(&what, value, reference, limit).unwrap();
            for planted in [2.0, 0.5] {
                assert!(sizing::within_rel(&what, value * planted, reference, limit).is_err(), "{what} x {planted} passed");
            }
            assert!(sizing::within_rel(&what, value, hand[other][name], limit).is_err(), "{what} against the other device's hand figure passed");
            for side in [1.0, -1.0] {
                assert!(sizing::within_rel(&what, reference * (1.0 + side * limit * 1.01), reference, limit).is_err());
                sizing::within_rel(&what, reference * (1.0 + side * limit * 0.99), reference, limit).unwrap();
            }
        }
    }
}

/// A row of the `skaff size` table: devices, type (N, P, N tg, P tg), n, W, Weq sim.
struct SizeRow {
    devices: String,
    mos: char,
    n: usize,
    w_um: f64,
    weq_sim_um: f64,
}

fn size_rows(table: &str) -> Vec<SizeRow> {
    table
        .lines()
        .skip(2)
        .filter(|l| !l.trim().is_empty())
        .map(|l| {
            let t: Vec<&str> = l.split_whitespace().collect();
            let num = |k: usize| t[t.len() - k].parse::<f64>().unwrap_or_else(|_| panic!("size row '{l}'"));
            SizeRow {
                devices: t[0].to_string(),
                mos: t[1].chars().next().unwrap(),
                n: num(6) as usize,
                w_um: num(4),
                weq_sim_um: num(2),
            }
        })
        .collect()
}

/// The hand deck's equivalent widths by (type, n, drawn width in nm).
fn hand_weq(text: &str) -> std::collections::BTreeMap<(char, usize, i64), f64> {
    text.lines()
        .filter_map(|l| l.strip_prefix("weq "))
        .map(|l| {
            let v: Vec<&str> = l.split_whitespace().collect();
            let w: f64 = v[2].parse().unwrap();
            ((v[0].chars().next().unwrap(), v[1].parse().unwrap(), (w * 1000.0).round() as i64), v[3].parse().unwrap())
        })
        .collect()
}

/// The Weq column of `skaff size dfr_1 --profile PROFILE` against a hand deck (its own ngspice
/// run and a numpy least-squares fit of a width ladder per row), every row within 1%, and each
/// row's figure x2 and x0.5 and the hand figure of the other device type failing. Returns the
/// printed rows, the hand figures and the limit.
fn weq_rows_match_hand_deck(kit: &Kit, profile: &str, deck: &str) -> (Vec<SizeRow>, std::collections::BTreeMap<(char, usize, i64), f64>, f64) {
    let spec = spec();
    let vdd = spec.profile(profile).unwrap().vdd;
    let table = skaff_prints(&["size", "dfr_1", "--profile", profile]);
    assert!(table.starts_with(&format!("size dfr_1 profile {profile} VDD {vdd:.3} V")), "{table}");
    let rows = size_rows(&table);
    let text = hand_figures(kit, "weq", deck, &format!("hand_weq_{profile}"));
    assert_eq!(hand_values(&text)["vdd_deck"], vdd, "{deck} is not at {profile}'s VDD: update the deck");
    let hand = hand_weq(&text);
    const LIMIT: f64 = 0.01;
    for r in &rows {
        let h = *hand.get(&(r.mos, r.n, (r.w_um * 1000.0).round() as i64)).unwrap_or_else(|| {
            panic!("skaff size row {} ({} n {} W {} um) has no stack in tests/cases/{deck}: add it", r.devices, r.mos, r.n, r.w_um)
        });
        let what = format!("Weq of {} ({profile})", r.devices);
        println!("{what} ({} n {} W {:.3}): skaff size {:.4} um, hand deck {h:.5} um ({:+.3}%)", r.mos, r.n, r.w_um, r.weq_sim_um, (r.weq_sim_um / h - 1.0) * 100.0);
        sizing::within_rel(&what, r.weq_sim_um, h, LIMIT).unwrap();
        for planted in [2.0, 0.5] {
            assert!(sizing::within_rel(&what, r.weq_sim_um * planted, h, LIMIT).is_err(), "{what} x {planted} passed");
        }
        for (&(t, n, w), &other) in hand.iter().filter(|((t, _, _), _)| *t != r.mos) {
            assert!(sizing::within_rel(&what, r.weq_sim_um, other, LIMIT).is_err(), "{what} passed against the hand figure of {t} n {n} W {w} nm");
        }
    }
    (rows, hand, LIMIT)
}

/// The Weq column of `skaff size dfr_1` (sensor-0v3) against the hand deck
/// tests/cases/sizing/dfr_1_weq_0v3.sp, every row within 1%. Planted, each must fail: the figure
/// x2 and x0.5; the hand figure of the other device type; the tool's own measurement with every
/// stack one device deeper or shallower (wrong depth) and, for the 2-stacks, with the other
/// device type (a single device's Weq is its width either way).
#[test]
fn size_weq_column_matches_hand_deck() {
    let spec = spec();
    let Some(kit) = kit(&spec) else { return };
    let (rows, hand, limit) = weq_rows_match_hand_deck(&kit, PROFILE, "sizing/dfr_1_weq_0v3.sp");
    let s = sensor_sizing(&spec, &kit);
    assert_eq!(rows.len(), s.stacks.len(), "rows of skaff size");
    let reference = |r: &SizeRow| hand[&(r.mos, r.n, (r.w_um * 1000.0).round() as i64)];
    // The tool's measurement, planted (one run of the bench for both plants): each stack one
    // device deeper (singles) or shallower (2-stacks), and the 2-stacks with the other type.
    let mut planted = s.clone();
    let mut plants = Vec::new();
    planted.stacks.clear();
    for st in &s.stacks {
        let mut depth = st.clone();
        depth.n = if st.n == 1 { 2 } else { st.n - 1 };
        planted.stacks.push(depth);
        plants.push("wrong stack depth");
        if st.n > 1 {
            let mut swapped = st.clone();
            swapped.mos = if st.mos == Mos::N { Mos::P } else { Mos::N };
            planted.stacks.push(swapped);
            plants.push("N/P swapped");
        }
    }
    let measured = {
        let _g = spice_lock();
        sizing::measure(&spec, &kit, &planted, &run_dir("weq_plants")).unwrap()
    };
    for ((st, m), plant) in planted.stacks.iter().zip(&measured).zip(plants) {
        let row = rows.iter().find(|r| r.devices == st.devices.join(",")).unwrap();
        let h = reference(row);
        println!("planted {plant}: {} measured {:.4} um, hand deck {h:.4} um", row.devices, m.measured_weq_um);
        assert!(sizing::within_rel(&row.devices, m.measured_weq_um, h, limit).is_err(), "planted {plant} of {} passed", row.devices);
    }
}

/// `skaff size dfr_1 --profile nominal` prints its predicted and measured equivalent widths as for
/// sensor-0v3, each measured one within 1% of the hand deck tests/cases/sizing/dfr_1_weq_1v2.sp
/// at 1.2 V (and failing it x2, x0.5 and against the other device type).
#[test]
fn size_weq_column_of_the_nominal_profile_matches_hand_deck() {
    let spec = spec();
    let Some(kit) = kit(&spec) else { return };
    let (rows, _, _) = weq_rows_match_hand_deck(&kit, "nominal", "sizing/dfr_1_weq_1v2.sp");
    assert!(rows.iter().any(|r| r.n == 2 && r.mos == 'N') && rows.iter().any(|r| r.n == 2 && r.mos == 'P'), "no 2-stack rows");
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
    let written = cdl::write_cdl(&spec, &circuit, &s, &skaff::layout::template::Template::load().unwrap());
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
    assert!(e.contains(&format!("MN_NA1: drawn {:.3} um, expected {na1:.3} um", spec.kit.w_min_um)), "{e}");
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
