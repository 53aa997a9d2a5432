//! The routed block (block/, `make block`): skaff_shift16, the spec's 16-bit scan shift register
//! with enable and asynchronous reset, of the four release cells (bit i: sdfr_1, dfre_1, dfr_1,
//! dfrs_1 by i mod 4) and kit glue, built by ORFS at 1.2 V, timed by OpenSTA at the three 1.2 V
//! corners, checked by the kit's DRC and LVS, extracted by Magic and shifted at 0.3 V in ngspice;
//! reports/block.md's column of the build against this run. Each step is checked here, and each
//! gate has a planted case that must fail. The constraint copies are compared with the spec first
//! (no tools). Without the kit a test prints `nokit`, and fails when CI=true.
//! SKAFF_BLOCK_FLOP=kit runs the same steps with the kit's sg13g2_sdfrbpq_1 behind a kit mux on
//! every bit (the report's kit column). The flop cells and their views are block/cells.mk's,
//! asked of make (`make views`), so that a switch SKAFF_LIB_<cell> reaches the tests as it
//! reaches the flow.

mod common;

use skaff::block::{constraints, shift, sta, stripes, BITS, TOP};
use skaff::kit::Kit;
use skaff::spec::{repo_root, Spec};
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

fn kit(spec: &Spec) -> Option<Kit> {
    common::kit_or_nokit(spec)
}

/// An input switch (skaff::switches): its value outside CI, a failure naming it in CI.
fn switch(name: &str) -> Option<String> {
    skaff::switches::input_switch(name).unwrap_or_else(|e| panic!("{e}"))
}

fn flop() -> String {
    switch("SKAFF_BLOCK_FLOP").unwrap_or_else(|| "skaff".into())
}

fn block_dir() -> PathBuf {
    repo_root().join("block")
}

use skaff::block::SKAFF_CELLS;

/// Each bit's flop and the kit glue before its D, in order (block/src/skaff_shift16.v): in the
/// SKAFF build bit i takes sdfr_1 (hold mux), dfre_1 (scan mux; it holds on DE), dfr_1 and
/// dfrs_1 (hold mux, then scan mux) by i mod 4; with FLOP=kit sg13g2_sdfrbpq_1 behind a hold mux
/// on every bit, a preset bit with an inverter after it (dinv).
fn bits() -> Vec<(&'static str, &'static [&'static str])> {
    (0..BITS)
        .map(|i| -> (&'static str, &'static [&'static str]) {
            match (flop() == "skaff", i % 4) {
                (true, 0) => ("skaff_sdfr_1", &["hold"]),
                (true, 1) => ("skaff_dfre_1", &["scan"]),
                (true, 2) => ("skaff_dfr_1", &["hold", "scan"]),
                (true, _) => ("skaff_dfrs_1", &["hold", "scan"]),
                (false, 3) => ("sg13g2_sdfrbpq_1", &["hold", "dinv"]),
                (false, _) => ("sg13g2_sdfrbpq_1", &["hold"]),
            }
        })
        .collect()
}

/// The flop cells, their LEFs, the STA corners and each corner's Liberty files, as
/// block/Makefile chooses them.
struct Views {
    cells: Vec<String>,
    lefs: Vec<PathBuf>,
    sta_corners: Vec<String>,
    sta_libs: Vec<(String, Vec<PathBuf>)>,
}

fn views() -> &'static Views {
    static VIEWS: OnceLock<Views> = OnceLock::new();
    VIEWS.get_or_init(|| {
        let (ok, text) = make("views");
        assert!(ok, "make views failed:\n{text}");
        let field = |name: &str| -> Vec<String> {
            let line = text.lines().find_map(|l| l.strip_prefix(&format!("{name} "))).unwrap_or_else(|| panic!("make views: no {name} line in\n{text}"));
            line.split_whitespace().map(String::from).collect()
        };
        // One `sta_libs <corner> <files>` line a corner.
        let sta_libs = text
            .lines()
            .filter_map(|l| l.strip_prefix("sta_libs "))
            .map(|l| {
                let mut w = l.split_whitespace();
                (w.next().unwrap_or_default().to_string(), w.map(PathBuf::from).collect())
            })
            .collect();
        Views { cells: field("cells"), lefs: field("lefs").into_iter().map(PathBuf::from).collect(), sta_corners: field("sta_corners"), sta_libs }
    })
}

/// The flop cells with their sizes from their LEFs.
fn cell_sizes() -> Vec<(String, (f64, f64))> {
    let v = views();
    let lefs: Vec<(String, String)> = v.lefs.iter().map(|p| (p.display().to_string(), read(p))).collect();
    v.cells.iter().map(|c| (c.clone(), stripes::macro_size_in(&lefs, c).unwrap())).collect()
}

/// The block's run folder (block/run/<flop>, git-ignored).
fn run_dir() -> PathBuf {
    block_dir().join("run").join(flop())
}

fn planted_dir(name: &str) -> PathBuf {
    let d = run_dir().join("planted").join(name);
    std::fs::create_dir_all(&d).unwrap();
    d
}

/// `make -C block <target>` with this build's skaff; returns (success, stdout + stderr).
fn make(target: &str) -> (bool, String) {
    let out = Command::new("make")
        .arg("-C")
        .arg(block_dir())
        .arg(target)
        .arg(format!("FLOP={}", flop()))
        .arg(format!("SKAFF={}", env!("CARGO_BIN_EXE_skaff")))
        .output()
        .expect("cannot run make");
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    (out.status.success(), text)
}

#[test]
fn flop_is_skaff_or_kit() {
    let f = flop();
    assert!(f == "skaff" || f == "kit", "SKAFF_BLOCK_FLOP={f}: skaff or kit");
}

/// block/cells.mk lists every release cell of the spec (the SKAFF build) or the kit's scan flop,
/// with the committed LEFs unless a switch replaces one, and the bits use every listed cell.
#[test]
fn the_block_lists_the_release_cells() {
    let spec = Spec::load().unwrap();
    let v = views();
    let mut cells = v.cells.clone();
    cells.sort();
    let mut want: Vec<String> =
        if flop() == "skaff" { spec.cells.iter().filter(|(_, c)| c.release == 1).map(|(n, _)| format!("skaff_{n}")).collect() } else { vec!["sg13g2_sdfrbpq_1".into()] };
    want.sort();
    assert_eq!(cells, want, "make views FLOP={}", flop());
    if flop() == "skaff" {
        let mut listed: Vec<String> = SKAFF_CELLS.iter().map(|c| format!("skaff_{c}")).collect();
        listed.sort();
        assert_eq!(listed, want, "the tests' SKAFF_CELLS");
    }
    let mut used: Vec<&str> = bits().iter().map(|b| b.0).collect();
    used.sort();
    used.dedup();
    assert_eq!(used, want.iter().map(String::as_str).collect::<Vec<_>>(), "the bits use every listed cell");
}

/// The block's name, bit count and clock port are the spec's ([block]); its reset value sets
/// exactly the skaff_dfrs_1 bits.
#[test]
fn the_block_is_the_specs() {
    let spec = Spec::load().unwrap();
    assert_eq!(spec.block_str("name").unwrap(), TOP);
    assert_eq!(spec.block_f64("bits").unwrap(), BITS as f64);
    assert_eq!(spec.block_str("clock_port").unwrap(), shift::INPUTS[0]);
    let rtl = read(&block_dir().join("src").join(format!("{TOP}.v")));
    assert!(rtl.contains(&format!("module {TOP} (")), "block/src/{TOP}.v declares {TOP}");
    let reset = skaff::block::reset_value();
    let dfrs: Vec<usize> = (0..BITS).filter(|&i| rtl.contains(&format!("skaff_dfrs_1 ff{i} ("))).collect();
    assert_eq!(dfrs, (0..BITS).filter(|&i| reset[i]).collect::<Vec<_>>(), "preset bits");
}

/// The make switches of the block's SKAFF cells (block/switches.mk), set in the environment.
fn make_switches_in_env() -> Vec<String> {
    std::env::vars().map(|(k, _)| k).filter(|k| k.starts_with("SKAFF_LIB_") || k.starts_with("SKAFF_LEF_")).collect()
}

/// block/Makefile parsed (`make -n spec`: nothing runs) with CI=true when `ci`, no input switch
/// in the environment but `env`, and `args` on the command line.
fn make_parse(ci: bool, env: &[(&str, &str)], args: &[&str]) -> (bool, String) {
    let mut c = Command::new("make");
    c.arg("-C").arg(block_dir()).args(["-n", "spec", "FLOP=skaff"]).arg(format!("SKAFF={}", env!("CARGO_BIN_EXE_skaff"))).args(args);
    for name in skaff::switches::INPUT_SWITCHES.iter().map(|s| s.to_string()).chain(make_switches_in_env()) {
        c.env_remove(name);
    }
    if ci {
        c.env("CI", "true");
    } else {
        c.env_remove("CI");
    }
    let out = c.envs(env.iter().copied()).output().expect("cannot run make");
    (out.status.success(), format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr)))
}

/// The block's input switches: with CI=true each one set fails naming it (SKAFF_BLOCK_FLOP in
/// this binary, SKAFF_LIB_<cell> and SKAFF_LEF_<cell> of each SKAFF cell in block/Makefile from
/// the environment or make's command line); unset in CI, or set outside CI, they pass.
#[test]
fn input_switches_are_refused_in_ci() {
    let (ok, text) = common::rerun_test("flop_is_skaff_or_kit", true, &[("SKAFF_BLOCK_FLOP", "kit")]);
    assert!(!ok && text.contains("SKAFF_BLOCK_FLOP=kit is set with CI=true"), "{text}");
    let (ok, text) = common::rerun_test("flop_is_skaff_or_kit", false, &[("SKAFF_BLOCK_FLOP", "kit")]);
    assert!(ok, "{text}");

    let (ok, text) = make_parse(true, &[], &[]);
    assert!(ok, "make -n spec in CI without a switch: {text}");
    for cell in SKAFF_CELLS {
        let dir = repo_root().join("cells").join(cell).join("sensor-0v3");
        let lib = dir.join(format!("skaff_{cell}__tt_1p20V_25C.lib")).display().to_string();
        let lef = dir.join(format!("skaff_{cell}.lef")).display().to_string();
        for (var, value) in [(format!("SKAFF_LIB_{cell}"), lib), (format!("SKAFF_LEF_{cell}"), lef)] {
            let (var, value) = (var.as_str(), value.as_str());
            let refused = format!("{var}={value} is set with CI=true");
            let (ok, text) = make_parse(true, &[(var, value)], &[]);
            assert!(!ok && text.contains(&refused), "{var} in the environment: {text}");
            let (ok, text) = make_parse(true, &[], &[&format!("{var}={value}")]);
            assert!(!ok && text.contains(&refused), "{var} on the command line: {text}");
            let (ok, text) = make_parse(false, &[(var, value)], &[]);
            assert!(ok, "{var} outside CI: {text}");
        }
    }
}

/// ORFS once for this test binary (the other steps read its results); None without the kit.
/// A failed flow is kept as the error so that every test reports it without running it again.
fn flow() -> Option<&'static Kit> {
    static FLOW: OnceLock<Result<Option<Kit>, String>> = OnceLock::new();
    let r = FLOW.get_or_init(|| {
        let spec = Spec::load().map_err(|e| e.to_string())?;
        let Some(kit) = kit(&spec) else { return Ok(None) };
        let t = std::time::Instant::now();
        let (ok, text) = make("flow");
        if !ok {
            return Err(format!("make flow failed:\n{text}"));
        }
        println!("ORFS flow ({}): {:.0} s", flop(), t.elapsed().as_secs_f64());
        Ok(Some(kit))
    });
    match r {
        Ok(k) => k.as_ref(),
        Err(e) => panic!("{e}"),
    }
}

fn results() -> PathBuf {
    run_dir().join("results/ihp-sg13g2").join(TOP).join("base")
}

fn read(p: &Path) -> String {
    std::fs::read_to_string(p).unwrap_or_else(|e| panic!("{}: {e}", p.display()))
}

// ---- 1. The SDC and the corner-RC pairs carry the spec's values --------------------------------

#[test]
fn sdc_and_corner_rc_equal_the_spec() {
    let spec = Spec::load().unwrap();
    let sdc = read(&block_dir().join("constraint.sdc"));
    let rc = read(&block_dir().join("rc_corners.tcl"));
    let diffs = constraints::compare(&spec, &sdc, &rc).unwrap();
    assert!(diffs.is_empty(), "block files differ from the spec: {diffs:?}");
    let values = constraints::sdc_values(&sdc).unwrap();
    assert_eq!(values.len(), constraints::SDC_KEYS.len(), "{values:?}");

    // Planted: each must be caught.
    let period = sdc.replace("set clk_period 10.0", "set clk_period 10.1");
    assert_ne!(period, sdc);
    let d = constraints::compare(&spec, &period, &rc).unwrap();
    assert!(d.len() == 1 && d[0].contains("period_ns"), "{d:?}");

    let swapped = sdc.replace("-late 1.05", "-late X").replace("-early 0.95", "-early 1.05").replace("-late X", "-late 0.95");
    assert_ne!(swapped, sdc);
    let d = constraints::compare(&spec, &swapped, &rc).unwrap();
    assert!(d.len() == 2 && d.iter().any(|x| x.contains("derate_late")) && d.iter().any(|x| x.contains("derate_early")), "{d:?}");

    for (from, to, key) in [
        ("set_clock_uncertainty 0.10", "set_clock_uncertainty 0.11", "clock_uncertainty_ns"),
        ("set_clock_transition 0.15", "set_clock_transition 0.16", "clock_transition_ns"),
        ("set_input_delay 2.0", "set_input_delay 2.1", "input_delay_ns"),
        ("set_output_delay 2.0", "set_output_delay 1.9", "output_delay_ns"),
        ("set_input_transition 0.15", "set_input_transition 0.14", "input_transition_ns"),
        ("set_load 0.005", "set_load 0.0051", "output_load_pf"),
        ("set_max_transition 2.5074", "set_max_transition 2.5", "max_transition_ns"),
        ("set_max_capacitance 0.3", "set_max_capacitance 0.31", "max_capacitance_pf"),
        ("set_max_fanout 8", "set_max_fanout 9", "max_fanout"),
        ("set clk_port_name clk", "set clk_port_name clock", "clock_port"),
    ] {
        let bad = sdc.replace(from, to);
        assert_ne!(bad, sdc, "{from}");
        let d = constraints::compare(&spec, &bad, &rc).unwrap();
        assert!(d.len() == 1 && d[0].contains(key), "{to}: {d:?}");
    }
    let missing = sdc.lines().filter(|l| !l.starts_with("set_max_fanout")).collect::<Vec<_>>().join("\n");
    let d = constraints::compare(&spec, &missing, &rc).unwrap();
    assert!(d.len() == 1 && d[0].contains("lacks max_fanout"), "{d:?}");
    let twice = format!("{sdc}\nset_timing_derate -late 1.10\n");
    assert!(constraints::compare(&spec, &twice, &rc).is_err(), "a value set twice must be refused");

    for (from, to) in [("ss_1p08V_125C 1.10", "ss_1p08V_125C 1.11"), ("ff_1p32V_m40C 0.90", "ff_1p32V_m40C 0.89"), ("tt_1p20V_25C  1.00", "tt_1p20V_25C  1.01")] {
        let bad = rc.replace(from, to);
        assert_ne!(bad, rc, "{from}");
        let d = constraints::compare(&spec, &sdc, &bad).unwrap();
        assert!(d.len() == 1 && d[0].contains(from.split_whitespace().next().unwrap()), "{to}: {d:?}");
    }
    let swapped_rc = rc.replace("ss_1p08V_125C 1.10", "ss_1p08V_125C 0.90").replace("ff_1p32V_m40C 0.90", "ff_1p32V_m40C 1.10");
    assert_eq!(constraints::compare(&spec, &sdc, &swapped_rc).unwrap().len(), 2);

    // Planted, each alone (issue 18 item 3): a derate changed alone, each way; a corner added to
    // and one dropped from rc_corners.tcl.
    for (from, to, key) in [("-late 1.05", "-late 1.06", "derate_late"), ("-early 0.95", "-early 0.94", "derate_early")] {
        let d = constraints::compare(&spec, &sdc.replace(from, to), &rc).unwrap();
        assert!(d.len() == 1 && d[0].contains(key), "{to}: {d:?}");
    }
    let added = rc.replace("  tt_1p20V_25C  1.00 \\\n", "  tt_1p20V_25C  1.00 \\\n  tt_0p30V_25C  1.00 \\\n");
    assert_ne!(added, rc, "no corner added");
    let d = constraints::compare(&spec, &sdc, &added).unwrap();
    assert!(d.len() == 1 && d[0].contains("has corner tt_0p30V_25C, the spec does not"), "{d:?}");
    let dropped = rc.replace("  ss_1p08V_125C 1.10 \\\n", "");
    assert_ne!(dropped, rc, "no corner dropped");
    let d = constraints::compare(&spec, &sdc, &dropped).unwrap();
    assert!(d.len() == 1 && d[0].contains("lacks corner ss_1p08V_125C"), "{d:?}");
    // Just inside, each SDC key: the spec's value written another way (a trailing zero) passes.
    for (from, to) in [
        ("set clk_period 10.0", "set clk_period 10.00"),
        ("set_clock_uncertainty 0.10", "set_clock_uncertainty 0.100"),
        ("set_clock_transition 0.15", "set_clock_transition 0.150"),
        ("set_input_delay 2.0", "set_input_delay 2.00"),
        ("set_output_delay 2.0", "set_output_delay 2.00"),
        ("set_input_transition 0.15", "set_input_transition 0.150"),
        ("set_load 0.005", "set_load 0.0050"),
        ("set_max_transition 2.5074", "set_max_transition 2.50740"),
        ("set_max_capacitance 0.3", "set_max_capacitance 0.30"),
        ("-late 1.05", "-late 1.050"),
        ("-early 0.95", "-early 0.950"),
    ] {
        let same = sdc.replace(from, to);
        assert_ne!(same, sdc, "{from}");
        let d = constraints::compare(&spec, &same, &rc).unwrap();
        assert!(d.is_empty(), "{to}: {d:?}");
        // And each side of the comparison's tolerance (1e-9 of the value, or of 1 below it):
        // half of it off passes, twice it fails.
        let (head, v) = from.rsplit_once(' ').unwrap();
        let v: f64 = v.parse().unwrap();
        let tol = 1e-9 * v.abs().max(1.0);
        for (off, pass) in [(0.5 * tol, true), (-0.5 * tol, true), (2.0 * tol, false), (-2.0 * tol, false)] {
            let d = constraints::compare(&spec, &sdc.replace(from, &format!("{head} {}", v + off)), &rc).unwrap();
            assert_eq!(d.is_empty(), pass, "{head} {v} + {off}: {d:?}");
        }
    }
}

#[test]
fn flops_sit_on_double_rows_with_vss_at_both_edges() {
    let Some(_) = flow() else { return };
    let spec = Spec::load().unwrap();
    let def = read(&results().join("6_final.def"));
    let dbu: f64 = def.lines().find_map(|l| l.strip_prefix("UNITS DISTANCE MICRONS ")).and_then(|v| v.trim_end_matches(';').trim().parse().ok()).expect("DEF units");
    // Rows alternate N (VSS at the bottom) and FS from the lowest one: a double-height cell
    // must start on an even row, whatever its orientation, or VDD meets VSS.
    let row0 = def
        .lines()
        .filter(|l| l.starts_with("ROW "))
        .filter_map(|l| l.split_whitespace().nth(4).and_then(|y| y.parse::<f64>().ok()))
        .fold(f64::INFINITY, f64::min);
    let row_h = spec.template.row_height_um * dbu;
    let cells = &views().cells;
    let mut flops = 0;
    for l in def.lines() {
        let w: Vec<&str> = l.split_whitespace().collect();
        // FIXED: the flops that the flow puts under the grid's stripes (scripts/flops_under_stripes.tcl).
        if w.len() >= 9 && w[0] == "-" && cells.iter().any(|c| c == w[2]) && (w[4] == "PLACED" || w[4] == "FIXED") {
            let y: f64 = w[7].parse().unwrap();
            let rows = (y - row0) / row_h;
            assert!((rows - rows.round()).abs() < 1e-6, "{}: y {y} off the rows", w[1]);
            if flop() == "skaff" {
                assert_eq!(rows.round() as i64 % 2, 0, "{} sits on odd row {rows}", w[1]);
            }
            flops += 1;
        }
    }
    assert_eq!(flops, BITS, "{cells:?} instances in the DEF");
}

// ---- 1b. Flops under the grid's TopMetal1 stripes (issue 5) --------------------------------------

/// The routed block has a flop of each flop cell under a TopMetal1 stripe of VDD and one under
/// VSS: the flow puts them there (POST_PDN_TCL), and this reads where they ended up in
/// 6_final.def.
#[test]
fn each_flop_cell_sits_under_a_power_stripe() {
    let Some(_) = flow() else { return };
    let (ok, text) = make("stripes");
    assert!(ok, "make stripes failed:\n{text}");
    let checks = stripes::check_cells(&read(&results().join("6_final.def")), &cell_sizes()).unwrap();
    for check in &checks {
        println!("{}", check.summary());
        println!("{}: {} under VDD, {} under VSS", check.cell, check.flops_under("VDD"), check.flops_under("VSS"));
        assert!(check.flops_under("VDD") >= 1 && check.flops_under("VSS") >= 1, "the flow places a {} under each supply's stripe:\n{}", check.cell, check.summary());
    }
    assert_eq!(checks.iter().map(|c| c.flops.len()).sum::<usize>(), BITS, "flops in the DEF");
    stripes::require_each_cell_under_stripe(&checks).unwrap();
}

/// Planted DEFs (tests/cases/block): every flop just beside a stripe must fail; the same with
/// one flop moved one site under the VDD stripe must pass, with that flop alone.
#[test]
fn planted_def_flop_beside_a_stripe_fails_and_one_site_under_passes() {
    let cases = repo_root().join("tests/cases/block");
    let size = stripes::macro_size_um(&read(&cases.join("skaff_dfr_1_size.lef")), "skaff_dfr_1").unwrap();
    let beside = read(&cases.join("flop_beside_stripe.def.txt"));
    let one_site = read(&cases.join("flop_one_site_under_stripe.def.txt"));
    // The two cases differ in ff0's x alone, by one 0.48 um site.
    let diff: Vec<(&str, &str)> = beside.lines().zip(one_site.lines()).filter(|(a, b)| a != b).collect();
    assert_eq!(diff.len(), 1, "{diff:?}");
    assert!(diff[0].0.contains("ff0") && diff[0].0.replace("60380", "60860") == diff[0].1, "{diff:?}");

    let none = stripes::check_def(&beside, "skaff_dfr_1", size).unwrap();
    assert_eq!((none.flops.len(), none.stripes.len()), (4, 3), "{}", none.summary());
    assert!(none.under.is_empty(), "{}", none.summary());
    let e = none.require_flop_under_stripe().unwrap_err().to_string();
    assert!(e.contains("no skaff_dfr_1 sits under a TopMetal1 stripe"), "{e}");

    let one = stripes::check_def(&one_site, "skaff_dfr_1", size).unwrap();
    println!("planted one site under:\n{}", one.summary());
    assert_eq!(one.under.len(), 1, "{}", one.summary());
    let u = &one.under[0];
    assert_eq!((u.flop.as_str(), u.net.as_str()), ("ff0", "VDD"));
    assert!((u.overlap_um - 0.48).abs() < 1e-9 && u.stripe_x_um == (68.54, 70.74), "{u:?}");
    assert_eq!((one.flops_under("VDD"), one.flops_under("VSS")), (1, 0));
    one.require_flop_under_stripe().unwrap();

    // Two cells: ff1 as skaff_dfre_1 (its left edge meets the VSS stripe's right edge) must fail
    // naming skaff_dfre_1 alone; one site (0.48 um) to the left it sits under the stripe and passes.
    let dfre_size = stripes::macro_size_um(&read(&cases.join("skaff_dfre_1_size.lef")), "skaff_dfre_1").unwrap();
    let cells = [("skaff_dfr_1".to_string(), size), ("skaff_dfre_1".to_string(), dfre_size)];
    let ff1 = "- ff1 skaff_dfr_1 + FIXED ( 32940 49140 ) N ;";
    assert!(one_site.contains(ff1));
    let beside_dfre = one_site.replace(ff1, "- ff1 skaff_dfre_1 + FIXED ( 32940 49140 ) N ;");
    let checks = stripes::check_cells(&beside_dfre, &cells).unwrap();
    let e = stripes::require_each_cell_under_stripe(&checks).unwrap_err().to_string();
    assert!(e.contains("no skaff_dfre_1 sits under a TopMetal1 stripe") && !e.contains("no skaff_dfr_1 sits"), "{e}");
    let under_dfre = one_site.replace(ff1, "- ff1 skaff_dfre_1 + FIXED ( 32460 49140 ) N ;");
    let checks = stripes::check_cells(&under_dfre, &cells).unwrap();
    stripes::require_each_cell_under_stripe(&checks).unwrap();
    let u = &checks[1].under;
    assert!(u.len() == 1 && u[0].flop == "ff1" && u[0].net == "VSS" && (u[0].overlap_um - 0.48).abs() < 1e-9, "{u:?}");

    // Bad input names the thing: no such flop, no DEF units.
    let e = stripes::check_def(&beside, "nokit_dff", size).unwrap_err().to_string();
    assert!(e.contains("no instance of nokit_dff"), "{e}");
    assert!(stripes::check_def(&beside.replace("UNITS DISTANCE MICRONS 1000 ;", ""), "skaff_dfr_1", size).unwrap_err().to_string().contains("UNITS"));
}

/// The Tcl that ORFS sources scales every platform setRC value by the corner's scale.
#[test]
fn corner_rc_tcl_scales_every_platform_rc_value() {
    let spec = Spec::load().unwrap();
    if kit(&spec).is_none() {
        return;
    }
    let flow_home = PathBuf::from(std::env::var("FLOW_HOME").unwrap_or_else(|_| "/opt/orfs/flow".into()));
    let setrc = flow_home.join("platforms/ihp-sg13g2/setRC.tcl");
    let platform: Vec<Vec<String>> = read(&setrc)
        .lines()
        .map(str::trim)
        .filter(|l| l.starts_with("set_layer_rc") || l.starts_with("set_wire_rc"))
        .map(|l| l.split_whitespace().map(String::from).collect())
        .collect();
    assert!(platform.len() >= 10, "platform setRC.tcl: {} commands", platform.len());
    let d = planted_dir("rc");
    for (corner, scale) in spec.block_corner_rc().unwrap() {
        let script = d.join(format!("{corner}.tcl"));
        std::fs::write(
            &script,
            format!(
                "source {}\nforeach c [skaff_scaled_rc_commands {} [dict get $::skaff_corner_rc {corner}] {corner}] {{ puts \"rc: $c\" }}\n",
                block_dir().join("rc_corners.tcl").display(),
                setrc.display()
            ),
        )
        .unwrap();
        let out = Command::new("sta").args(["-no_init", "-exit"]).arg(&script).output().expect("cannot run sta");
        let text = String::from_utf8_lossy(&out.stdout);
        let scaled: Vec<Vec<String>> = text.lines().filter_map(|l| l.strip_prefix("rc: ")).map(|l| l.split_whitespace().map(String::from).collect()).collect();
        assert_eq!(scaled.len(), platform.len(), "{corner}: {text}");
        for (p, q) in platform.iter().zip(&scaled) {
            assert_eq!(&q[q.len() - 2..], &["-corner".to_string(), corner.clone()], "{q:?}");
            assert_eq!(p.len() + 2, q.len(), "{p:?} / {q:?}");
            for (i, w) in p.iter().enumerate() {
                let scaled_value = i > 0 && (p[i - 1] == "-resistance" || p[i - 1] == "-capacitance");
                if scaled_value {
                    let (a, b): (f64, f64) = (w.parse().unwrap(), q[i].parse().unwrap());
                    assert!((b - a * scale).abs() <= 1e-9 * (a * scale).abs(), "{corner}: {p:?} -> {q:?}");
                } else {
                    assert_eq!(w, &q[i], "{p:?} / {q:?}");
                }
            }
        }
    }
}

// ---- 2. OpenSTA on the routed netlist at the three 1.2 V corners ------------------------------

/// The kit's Liberty of each timing corner, as issue 10 names them.
const KIT_STA_LIB: [(&str, &str); 3] = [
    ("tt_1p20V_25C", "sg13g2_stdcell_typ_1p20V_25C.lib"),
    ("ss_1p08V_125C", "sg13g2_stdcell_slow_1p08V_125C.lib"),
    ("ff_1p32V_m40C", "sg13g2_stdcell_fast_1p32V_m40C.lib"),
];

/// block/Makefile's STA corners are the spec's corner-RC pairs, each with the kit's Liberty of
/// that corner and (FLOP=skaff) each SKAFF cell's of the same corner; a switch SKAFF_LIB_<cell>
/// replaces a cell's Liberty at the flow corner (tt) alone.
#[test]
fn sta_corners_and_their_liberty_are_the_specs() {
    let spec = Spec::load().unwrap();
    let Some(kit) = kit(&spec) else { return };
    let v = views();
    let want: Vec<String> = spec.block_corner_rc().unwrap().into_keys().collect();
    let mut got = v.sta_corners.clone();
    got.sort();
    assert_eq!(got, want, "make views sta_corners");
    assert_eq!(v.sta_libs.iter().map(|(c, _)| c.clone()).collect::<Vec<_>>(), v.sta_corners, "one sta_libs line a corner");
    for (corner, libs) in &v.sta_libs {
        let kit_lib = KIT_STA_LIB.iter().find(|(c, _)| c == corner).unwrap_or_else(|| panic!("{corner}: not a 1.2 V corner")).1;
        assert_eq!(libs[0], kit.stdcell().join("lib").join(kit_lib), "{corner}");
        for lib in &libs[1..] {
            assert!(lib.display().to_string().ends_with(&format!("__{corner}.lib")) && lib.exists(), "{corner}: {}", lib.display());
        }
        let flops = if flop() == "skaff" { v.cells.len() } else { 0 };
        assert_eq!(libs.len(), 1 + flops, "{corner}: {libs:?}");
        // Every file is of the corner's voltage and temperature (spec [corners]).
        let c = spec.corner(corner).unwrap();
        for lib in libs {
            let text = read(lib);
            let nom = |key: &str| -> f64 {
                let v = text.lines().find_map(|l| l.trim().strip_prefix(key)).unwrap_or_else(|| panic!("{}: no {key}", lib.display()));
                v.trim_start_matches([' ', ':']).trim_end_matches(';').trim().parse().unwrap()
            };
            assert_eq!((nom("nom_voltage"), nom("nom_temperature")), (c.vdd, c.temp_c), "{corner}: {}", lib.display());
        }
    }
    if flop() == "skaff" {
        let out = Command::new("make").arg("-C").arg(block_dir()).args(["-s", "views", "FLOP=skaff", "SKAFF_LIB_dfr_1=/by/hand.lib"]).env_remove("CI").output().unwrap();
        let text = String::from_utf8_lossy(&out.stdout);
        for l in text.lines().filter(|l| l.starts_with("sta_libs ")) {
            assert_eq!(l.contains("/by/hand.lib"), l.starts_with("sta_libs tt_1p20V_25C "), "{l}");
        }
    }
}

/// The corner's reports of a plant: STA at every corner, `sdc_at(corner)` as the constraints.
fn sta_plant(kit: &Kit, name: &str, sdc_at: &dyn Fn(&str) -> PathBuf) -> Vec<(String, PathBuf)> {
    let d = planted_dir(&format!("sta/{name}"));
    views().sta_libs.iter().map(|(corner, libs)| (corner.clone(), sta_at(kit, corner, libs, &sdc_at(corner), &d))).collect()
}

/// block/scripts/sta.tcl at `corner`, as block/Makefile runs it, on the corner's SPEF of `make
/// sta`; returns the report written in `dir`.
fn sta_at(kit: &Kit, corner: &str, libs: &[PathBuf], sdc: &Path, dir: &Path) -> PathBuf {
    let kit_lib = KIT_STA_LIB.iter().find(|(c, _)| *c == corner).unwrap().1;
    assert_eq!(libs[0], kit.stdcell().join("lib").join(kit_lib), "{corner}");
    let libs: Vec<String> = libs.iter().map(|p| p.display().to_string()).collect();
    let out = Command::new("sta")
        .args(["-no_init", "-exit"])
        .arg(block_dir().join("scripts/sta.tcl"))
        .env("STA_CORNER", corner)
        .env("STA_LIBS", libs.join(" "))
        .env("STA_NETLIST", results().join("6_final.v"))
        .env("STA_SDC", sdc)
        .env("STA_SPEF", run_dir().join(format!("sta/{corner}.spef")))
        .env("STA_TOP", TOP)
        .output()
        .expect("cannot run sta");
    let text = String::from_utf8_lossy(&out.stdout).to_string() + &String::from_utf8_lossy(&out.stderr);
    let path = dir.join(format!("{corner}.txt"));
    std::fs::write(&path, &text).unwrap();
    assert!(out.status.success(), "sta at {corner} with {}:\n{text}", sdc.display());
    path
}

/// `skaff block check-sta` over the reports: (passed, its output).
fn check_sta(reports: &[(String, PathBuf)]) -> (bool, String) {
    let mut c = Command::new(env!("CARGO_BIN_EXE_skaff"));
    c.args(["block", "check-sta"]);
    for (corner, path) in reports {
        c.arg("--report").arg(format!("{corner}={}", path.display()));
    }
    let out = c.output().expect("cannot run skaff");
    (out.status.success(), format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr)))
}

fn read_reports(reports: &[(String, PathBuf)]) -> sta::Corners {
    let texts: Vec<(String, String, String)> = reports.iter().map(|(c, p)| (c.clone(), p.display().to_string(), read(p))).collect();
    sta::read_corners(&texts, &views().sta_corners).unwrap()
}

/// The D_NET totals of a SPEF, summed.
fn spef_total_cap(path: &Path) -> f64 {
    read(path).lines().filter_map(|l| l.strip_prefix("*D_NET ")).map(|l| l.split_whitespace().nth(1).unwrap().parse::<f64>().unwrap()).sum()
}

/// `make sta` once for this test binary (the timing test and the report's figures read its
/// reports); returns its wall time, s. A failed run is kept as the error.
fn sta_done() -> f64 {
    static STA: OnceLock<Result<f64, String>> = OnceLock::new();
    let r = STA.get_or_init(|| {
        let t = std::time::Instant::now();
        let (ok, text) = make("sta");
        if ok { Ok(t.elapsed().as_secs_f64()) } else { Err(format!("make sta failed:\n{text}")) }
    });
    r.clone().unwrap_or_else(|e| panic!("{e}"))
}

#[test]
fn routed_block_meets_timing_at_three_corners() {
    let Some(kit) = flow() else { return };
    let spec = Spec::load().unwrap();
    let sta_s = sta_done();
    let real: Vec<(String, PathBuf)> = views().sta_corners.iter().map(|c| (c.clone(), run_dir().join(format!("sta/{c}.txt")))).collect();
    let corners = read_reports(&real);
    assert!(corners.violations().is_empty(), "{:?}", corners.violations());
    println!("STA ({}), make sta {sta_s:.1} s:\n{}", flop(), corners.table());

    // Each corner's SPEF: the routed SPEF's totals times the corner's RC scale.
    let routed = spef_total_cap(&results().join("6_final.spef"));
    for (corner, scale) in spec.block_corner_rc().unwrap() {
        let c = spef_total_cap(&run_dir().join(format!("sta/{corner}.spef")));
        assert!((c - scale * routed).abs() <= 1e-9 * routed, "{corner}: total C {c}, want {scale} x {routed}");
    }

    // The verdict refuses a missing corner, a missing or swapped report and an unparsed one.
    let (ok, out) = check_sta(&real[..2]);
    assert!(!ok && out.contains(&format!("no STA report for corner(s) {}", real[2].0)), "{out}");
    let d = planted_dir("sta/refused");
    let missing = d.join("missing.txt");
    let (ok, out) = check_sta(&[real[0].clone(), real[1].clone(), (real[2].0.clone(), missing.clone())]);
    assert!(!ok && out.contains(&missing.display().to_string()), "{out}");
    let (ok, out) = check_sta(&[real[0].clone(), (real[1].0.clone(), real[2].1.clone()), (real[2].0.clone(), real[1].1.clone())]);
    assert!(!ok && out.contains("the report timed corner"), "{out}");
    let cut = d.join("cut.txt");
    std::fs::write(&cut, read(&real[1].1).lines().filter(|l| !l.starts_with("skaff_sta hold_tns")).collect::<Vec<_>>().join("\n")).unwrap();
    let (ok, out) = check_sta(&[real[0].clone(), (real[1].0.clone(), cut), real[2].clone()]);
    assert!(!ok && out.contains(&real[1].0) && out.contains("hold_tns"), "{out}");
    // A garbled line of the SPEF is named, and no corner SPEF is written.
    let garbled = d.join("garbled.spef");
    let spef = read(&results().join("6_final.spef"));
    let line = spef.lines().position(|l| l.starts_with("*RES")).unwrap() + 2;
    std::fs::write(&garbled, spef.lines().enumerate().map(|(i, l)| if i + 1 == line { format!("{l} x") } else { l.to_string() }).collect::<Vec<_>>().join("\n")).unwrap();
    let out_spef = d.join("out.spef");
    let _ = std::fs::remove_file(&out_spef);
    let o = Command::new(env!("CARGO_BIN_EXE_skaff")).args(["block", "spef", "--corner", "ss_1p08V_125C", "--spef"]).arg(&garbled).arg("-o").arg(&out_spef).output().unwrap();
    let e = String::from_utf8_lossy(&o.stderr);
    assert!(o.status.code() == Some(1) && e.contains(&format!("garbled.spef line {line}")) && !out_spef.exists(), "{e}");

    // Planted SDC copies, one change each, the same at every corner: just past the worst corner's
    // value and just inside it. Setup: the period cut 10 ps past / short of the worst setup WNS;
    // hold: the hold uncertainty 10 ps past / short of the worst hold WNS; max transition and
    // capacitance 0.99 / 1.01 of the worst corner's value; max fanout the same.
    let sdc = read(&block_dir().join("constraint.sdc"));
    let unc = spec.block_f64("clock_uncertainty_ns").unwrap();
    let period = spec.block_f64("period_ns").unwrap();
    let set = |from: &str, to: String| {
        let p = sdc.replace(from, &to);
        assert_ne!(p, sdc, "{from}");
        p
    };
    let append = |line: String| format!("{sdc}\n{line}\n");
    let setup = corners.least(|s| s.setup_wns_ns);
    let hold = corners.least(|s| s.hold_wns_ns);
    let slew = corners.most(|s| s.worst_slew_ns);
    let cap = corners.most(|s| s.worst_capacitance_pf);
    let fanout = corners.most(|s| s.worst_fanout);
    let num = |s: String| s.parse::<f64>().unwrap();
    // (name, SDC, the corners whose own figure is past the planted value)
    type Crosses = Box<dyn Fn(&sta::StaSummary) -> bool>;
    let mut cases: Vec<(&str, String, Crosses)> = Vec::new();
    for (past, dt) in [(true, 0.01), (false, -0.01)] {
        let p = num(format!("{:.4}", period - setup.value - dt));
        cases.push((if past { "setup_past" } else { "setup_inside" }, set("set clk_period 10.0", format!("set clk_period {p}")), Box::new(move |s| s.setup_wns_ns < period - p)));
        let h = num(format!("{:.4}", unc + hold.value + dt));
        cases.push((if past { "hold_past" } else { "hold_inside" }, append(format!("set_clock_uncertainty -hold {h} [get_clocks clk]")), Box::new(move |s| s.hold_wns_ns < h - unc)));
    }
    for (past, k) in [(true, 0.99), (false, 1.01)] {
        let l = num(format!("{:.4}", slew.value * k));
        cases.push((if past { "slew_past" } else { "slew_inside" }, set("set_max_transition 2.5074", format!("set_max_transition {l}")), Box::new(move |s| s.worst_slew_ns > l)));
        let l = num(format!("{:.5}", cap.value * k));
        cases.push((if past { "cap_past" } else { "cap_inside" }, set("set_max_capacitance 0.3", format!("set_max_capacitance {l}")), Box::new(move |s| s.worst_capacitance_pf > l)));
        let l = num(format!("{:.2}", fanout.value * k));
        cases.push((if past { "fanout_past" } else { "fanout_inside" }, set("set_max_fanout 8", format!("set_max_fanout {l}")), Box::new(move |s| s.worst_fanout > l)));
    }
    let t = std::time::Instant::now();
    for (name, planted, crosses) in &cases {
        let path = planted_dir("sta").join(format!("{name}.sdc"));
        std::fs::write(&path, planted).unwrap();
        let want: Vec<&str> = corners.runs.iter().filter(|s| crosses(s)).map(|s| s.corner.as_str()).collect();
        // Past the limit: the worst corner, and (the margins allowing) it alone; fanout is the
        // netlist's, the same at every corner, so its plant fails all three (below: one corner).
        if name.ends_with("_past") {
            let n = if name.starts_with("fanout") { 3 } else { 1 };
            assert_eq!(want.len(), n, "{name}: the corners past the plant {want:?} (margins between corners:\n{})", corners.table());
        } else {
            assert!(want.is_empty(), "{name}: {want:?}");
        }
        let reports = sta_plant(kit, name, &|_| path.clone());
        let (ok, out) = check_sta(&reports);
        let got = read_reports(&reports);
        assert_eq!(got.failing(), want, "{name}: {:?}\n{}", got.violations(), got.table());
        assert_eq!(ok, want.is_empty(), "{name}:\n{out}");
        // TNS is read in the units of WNS: negative exactly where WNS is, and no greater.
        for s in &got.runs {
            for (wns, tns) in [(s.setup_wns_ns, s.setup_tns_ns), (s.hold_wns_ns, s.hold_tns_ns)] {
                assert!((wns < 0.0) == (tns < 0.0) && (wns >= 0.0 || tns <= wns + 1e-9), "{name} {}: WNS {wns}, TNS {tns}", s.corner);
            }
        }
        if !ok {
            assert!(out.contains(&format!("STA fails at {}:", want.join(", "))), "{name}:\n{out}");
            let named: Vec<&str> = out.lines().filter_map(|l| l.strip_prefix("  ")).filter_map(|l| l.split(':').next()).collect();
            assert!(!named.is_empty() && named.iter().all(|c| want.contains(c)), "{name}: {named:?}\n{out}");
        }
        println!("{name}: fails at {want:?}; WNS/TNS setup, hold: {}", got.runs.iter().map(|s| format!("{} {:.4}/{:.4}, {:.4}/{:.4}", s.corner, s.setup_wns_ns, s.setup_tns_ns, s.hold_wns_ns, s.hold_tns_ns)).collect::<Vec<_>>().join("; "));
    }
    // Fanout at one corner: all corners tie, so the past plant goes to the tt run alone.
    assert!(corners.runs.iter().all(|s| s.worst_fanout == fanout.value), "fanout differs between corners:\n{}", corners.table());
    let one = &corners.runs[0].corner;
    let past = planted_dir("sta").join("fanout_past.sdc");
    let reports = sta_plant(kit, "fanout_one_corner", &|c| if c == one { past.clone() } else { block_dir().join("constraint.sdc") });
    let (ok, out) = check_sta(&reports);
    assert!(!ok && out.contains(&format!("STA fails at {one}:")), "{out}");
    assert_eq!(read_reports(&reports).failing(), vec![one.as_str()]);
    println!("plants: {:.1} s ({} STA runs)", t.elapsed().as_secs_f64(), 3 * (cases.len() + 1));
}

// ---- 3. The kit's DRC of the merged GDS ---------------------------------------------------------

fn drc_errors(text: &str) -> usize {
    text.lines()
        .find_map(|l| l.strip_prefix("drc_errors ").and_then(|v| v.trim().parse().ok()))
        .unwrap_or_else(|| panic!("no drc_errors line in:\n{text}"))
}

#[test]
fn merged_gds_passes_kit_drc() {
    let Some(kit) = flow() else { return };
    let (ok, text) = make("drc");
    let errors = drc_errors(&read(&run_dir().join("drc.out")));
    assert!(ok && errors == 0, "kit DRC of the block: {errors} marker(s)\n{text}\n{}", read(&run_dir().join("drc.out")));

    // Planted: two Metal1 squares 0.17 um apart (M1.b 0.18 um): exactly one marker.
    let d = planted_dir("drc");
    let gds = d.join(format!("{TOP}.gds"));
    let st = Command::new(kit.python()).arg(block_dir().join("scripts/plant_drc.py")).arg(run_dir().join(format!("{TOP}.gds"))).arg(&gds).status().unwrap();
    assert!(st.success());
    let out = Command::new(kit.python())
        .arg(repo_root().join("signoff/drc.py"))
        .args([gds.display().to_string(), TOP.to_string(), d.join("run").display().to_string(), "--flat".into()])
        .env("PDK_ROOT", &kit.root)
        .output()
        .unwrap();
    let text = String::from_utf8_lossy(&out.stdout);
    assert_eq!(out.status.code(), Some(1), "planted DRC must fail:\n{text}");
    assert_eq!(drc_errors(&text), 1, "{text}");
    assert!(text.contains("marker M1.b"), "{text}");
}

// ---- 4. The kit's LVS against the routed Verilog written as CDL ---------------------------------

fn lvs(kit: &Kit, cdl: &Path, run: &Path) -> (bool, String) {
    let out = Command::new(kit.python())
        .arg(repo_root().join("signoff/lvs.py"))
        .arg(run_dir().join(format!("{TOP}.gds")))
        .arg(cdl)
        .arg(TOP)
        .arg(run)
        .env("PDK_ROOT", &kit.root)
        .output()
        .unwrap();
    let text = String::from_utf8_lossy(&out.stdout).lines().filter(|l| !l.starts_with("device ")).collect::<Vec<_>>().join("\n");
    (out.status.code() == Some(0) && text.contains("lvs match"), text)
}

#[test]
fn merged_gds_matches_the_routed_verilog_in_kit_lvs() {
    let Some(kit) = flow() else { return };
    let (ok, text) = make("lvs");
    assert!(ok, "make lvs failed:\n{text}");
    let lvs_out = read(&run_dir().join("lvs.out"));
    assert!(lvs_out.contains("lvs match") && !lvs_out.contains("mismatch"), "{lvs_out}");

    // The schematic holds every instance of the routed Verilog.
    let cdl_path = run_dir().join(format!("lvs/{TOP}.cdl"));
    let cdl = read(&cdl_path);
    let verilog = skaff::block::schematic::parse_verilog(&read(&results().join("6_final.v"))).unwrap();
    let flops = verilog.instances.iter().filter(|i| views().cells.contains(&i.cell)).count();
    assert_eq!(flops, BITS, "flops in the routed Verilog");
    for i in &verilog.instances {
        assert!(cdl.contains(&format!("\nX{} ", i.name)), "instance {} missing from the schematic", i.name);
    }

    // Planted: ff2's D taken off its net in the schematic must fail; in the SKAFF build also
    // the DE of the enable flop ff1, the SI of the scan flop ff0 and the SET_B of the preset
    // flop ff3.
    let mut cuts = vec![("ff2", "D")];
    if flop() == "skaff" {
        cuts.extend([("ff1", "DE"), ("ff0", "SI"), ("ff3", "SET_B")]);
    }
    for (inst, pin) in cuts {
        let line = cdl.lines().find(|l| l.starts_with(&format!("X{inst} "))).unwrap_or_else(|| panic!("X{inst} in the schematic")).to_string();
        let cell = line.split_whitespace().last().unwrap();
        let pins = skaff::block::schematic::cdl_subckts(&cdl)[cell].0.clone();
        let at = pins.iter().position(|p| p == pin).unwrap_or_else(|| panic!("{cell} has no pin {pin}"));
        let mut words: Vec<String> = line.split_whitespace().map(String::from).collect();
        words[1 + at] = "planted_cut".into();
        let planted = cdl.replace(&line, &words.join(" "));
        let d = planted_dir(&format!("lvs_{inst}_{pin}"));
        let path = d.join(format!("{TOP}.cdl"));
        std::fs::write(&path, planted).unwrap();
        let (ok, text) = lvs(kit, &path, &d.join("run"));
        assert!(!ok && text.contains("lvs mismatch"), "planted schematic ({inst} {pin} cut) must not match:\n{text}");
        println!("planted LVS, {inst} ({cell}) {pin} cut: {}", text.lines().find(|l| l.contains("lvs mismatch")).unwrap_or(""));
    }
}

/// The routed netlist is the spec's block: its module and ports (the bench's inputs, so and
/// q[0..bits]), one flop a bit with the glue the Verilog states before its D (bits()), and
/// every release cell of the spec in use (FLOP=skaff).
#[test]
fn routed_netlist_is_the_specs_block() {
    let Some(_) = flow() else { return };
    let spec = Spec::load().unwrap();
    let verilog = skaff::block::schematic::parse_verilog(&read(&results().join("6_final.v"))).unwrap();
    assert_eq!(verilog.name, spec.block_str("name").unwrap());
    let mut ports = verilog.ports.clone();
    ports.sort();
    let mut want: Vec<String> = shift::INPUTS.iter().map(|p| p.to_string()).chain(std::iter::once("so".into())).chain((0..BITS).map(|i| format!("q[{i}]"))).collect();
    want.sort();
    assert_eq!(ports, want, "ports of the routed netlist");
    let find = |name: &str| verilog.instances.iter().find(|i| i.name == name);
    let net = |inst: &skaff::block::schematic::Instance, pin: &str| inst.pins.iter().find(|(p, _)| p == pin).map(|(_, n)| n.clone()).unwrap_or_default();
    for (bit, (cell, glue)) in bits().iter().enumerate() {
        let ff = find(&format!("ff{bit}")).unwrap_or_else(|| panic!("no ff{bit} in the routed netlist"));
        assert_eq!(ff.cell, *cell, "ff{bit}");
        // The chain of glue ends on the flop's D; each stage feeds the next.
        let mut feeds = None;
        for g in glue.iter() {
            let inst = find(&format!("{g}{bit}")).unwrap_or_else(|| panic!("no {g}{bit} before ff{bit}"));
            let (input, output) = if *g == "dinv" { ("A", "Y") } else { ("A0", "X") };
            assert!(inst.cell.starts_with(if *g == "dinv" { "sg13g2_inv_" } else { "sg13g2_mux2_" }), "{g}{bit} is {}", inst.cell);
            if let Some(prev) = &feeds {
                assert_eq!(&net(inst, input), prev, "{g}{bit}.{input}");
            }
            feeds = Some(net(inst, output));
        }
        let d = net(ff, "D");
        assert!(!d.is_empty() && feeds.as_ref() == Some(&d), "ff{bit}.D ({d}) from its glue {glue:?} ({feeds:?})");
    }
    let used = |c: &str| verilog.instances.iter().filter(|i| i.cell == c).count();
    for c in &views().cells {
        let want = bits().iter().filter(|b| b.0 == c).count();
        assert!(want >= 1 && used(c) == want, "{c}: {} in the routed netlist, want {want}", used(c));
    }
    assert_eq!(views().cells.iter().map(|c| used(c)).sum::<usize>(), spec.block_f64("bits").unwrap() as usize, "flops in the routed netlist");
    if flop() == "skaff" {
        for (name, cell) in spec.cells.iter().filter(|(_, c)| c.release == 1) {
            let _ = cell;
            assert!(used(&format!("skaff_{name}")) >= 1, "release cell skaff_{name} missing from the routed block");
        }
    }
}

/// The cell-use check fails when a release cell is missing: the routed netlist with every
/// skaff_dfrs_1 renamed to skaff_dfr_1 (a copy) leaves dfrs_1 unused.
#[test]
fn a_missing_release_cell_is_named() {
    let Some(_) = flow() else { return };
    if flop() != "skaff" {
        return;
    }
    let spec = Spec::load().unwrap();
    let routed = read(&results().join("6_final.v"));
    let planted = routed.replace("skaff_dfrs_1 ", "skaff_dfr_1 ");
    assert_ne!(planted, routed);
    let v = skaff::block::schematic::parse_verilog(&planted).unwrap();
    let missing: Vec<String> = spec.cells.iter().filter(|(_, c)| c.release == 1).map(|(n, _)| format!("skaff_{n}")).filter(|c| !v.instances.iter().any(|i| &i.cell == c)).collect();
    assert_eq!(missing, vec!["skaff_dfrs_1".to_string()]);
}

// ---- 5. Magic extraction and the 0.3 V shift in ngspice -----------------------------------------

/// `make extract` once for this test binary (Magic's extraction of the merged GDS); the shift
/// and the cut plants read its netlist, side by side. A failed step is kept as the error.
fn extracted() -> Option<&'static Kit> {
    static EXTRACT: OnceLock<Result<(), String>> = OnceLock::new();
    let kit = flow()?;
    let r = EXTRACT.get_or_init(|| {
        let (ok, text) = make("extract");
        if ok { Ok(()) } else { Err(format!("make extract failed:\n{text}")) }
    });
    if let Err(e) = r {
        panic!("{e}");
    }
    Some(kit)
}

/// `make shift` once for this test binary (the shift at 0.3 V on the extracted block).
fn shifted() -> Option<&'static Kit> {
    static SHIFT: OnceLock<Result<(), String>> = OnceLock::new();
    let kit = extracted()?;
    let r = SHIFT.get_or_init(|| {
        let t = std::time::Instant::now();
        let (ok, text) = make("shift");
        println!("shift: {:.0} s\n{}", t.elapsed().as_secs_f64(), text.lines().filter(|l| l.starts_with("shift")).collect::<Vec<_>>().join("\n"));
        if ok { Ok(()) } else { Err(format!("make shift failed:\n{text}")) }
    });
    if let Err(e) = r {
        panic!("{e}");
    }
    Some(kit)
}

#[test]
fn extracted_block_shifts_the_pattern_at_0v3() {
    let Some(_) = shifted() else { return };
    let spec = Spec::load().unwrap();
    let sh = spec.block_shift("shift_0v3").unwrap();

    // The same run judged again: all 16 pattern bits seen at so, and each bit's expectation
    // inverted in turn must fail at exactly the samples that show that bit.
    let netlist = run_dir().join(format!("extract/{TOP}.spice"));
    let bench = shift::bench_for(&sh, &netlist, TOP, &skaff::block::reset_value()).unwrap();
    let out = read(&run_dir().join("shift/shift.out"));
    let r = shift::judge_output(&bench, &out, sh.vdd, sh.pattern.len(), None).unwrap();
    assert!(r.failures.is_empty(), "{:?}", r.failures);
    assert_eq!(r.so_bits_checked.len(), 16);
    for what in ["scan", "shift", "hold", "reset asserted"] {
        assert!(bench.expect.iter().any(|e| e.what.contains(what)), "the bench samples after a {what} edge");
    }
    for bit in 0..sh.pattern.len() {
        let r = shift::judge_output(&bench, &out, sh.vdd, sh.pattern.len(), Some(bit)).unwrap();
        let showing = bench.expect.iter().filter(|e| e.so_bit == Some(bit)).count();
        assert!(showing >= 1 && r.failures.len() == showing, "expectation of bit {bit} inverted: {:?}", r.failures);
    }
    // A missing measurement is an error, not a pass.
    let first = out.lines().find(|l| l.trim_start().starts_with("v_0_so")).expect("v_0_so in the output").to_string();
    assert!(shift::judge_output(&bench, &out.replace(&first, ""), sh.vdd, sh.pattern.len(), None).is_err());
}

/// Planted: one pin of the second flop of a cell cut from its net in a copy of the extracted
/// netlist (held at VSS through 1 GOhm); the shift must fail. The stimulus makes every flop take
/// both values through each path (shift::coverage_gaps), so any instance would show the cut.
fn shift_fails_with_cut(cell: &str, pin: &str) {
    let Some(kit) = extracted() else { return };
    let spec = Spec::load().unwrap();
    let sh = spec.block_shift("shift_0v3").unwrap();
    let netlist = run_dir().join(format!("extract/{TOP}.spice"));
    let d = planted_dir(&format!("shift_cut_{cell}_{pin}"));
    let cut = shift::cut_instance_pin(&read(&netlist), TOP, cell, pin, 1).unwrap();
    let cut_path = d.join(format!("{TOP}_cut.spice"));
    std::fs::write(&cut_path, cut).unwrap();
    let r = shift::run(kit, &sh, &cut_path, TOP, &skaff::block::reset_value(), &d, None).unwrap();
    assert!(!r.failures.is_empty(), "the shift with {pin} of a {cell} cut must fail");
    println!("{pin} of a {cell} cut: {} wrong output samples, the first {}", r.failures.len(), r.failures[0]);
}

// Each cut its own test, so that the harness runs it beside the shift. CI's fixed list holds
// the scan input's cut (the pattern's path); the release check adds D, DE and SET_B (each run is
// a whole 0.3 V shift, 205 s).
#[test]
fn shift_fails_with_the_scan_input_of_a_scan_flop_cut() {
    if flop() == "skaff" { shift_fails_with_cut("skaff_sdfr_1", "SI") } else { shift_fails_with_cut("sg13g2_sdfrbpq_1", "SCD") }
}

#[test]
fn shift_fails_with_d_of_a_flop_cut() {
    if common::release_check_only("the block's shift with a flop's D cut") {
        return;
    }
    if flop() == "skaff" { shift_fails_with_cut("skaff_dfr_1", "D") } else { shift_fails_with_cut("sg13g2_sdfrbpq_1", "D") }
}

#[test]
fn shift_fails_with_de_of_an_enable_flop_cut() {
    if common::release_check_only("the block's shift with an enable flop's DE cut") {
        return;
    }
    if flop() == "skaff" {
        shift_fails_with_cut("skaff_dfre_1", "DE")
    }
}

#[test]
fn shift_fails_with_set_b_of_a_preset_flop_cut() {
    if common::release_check_only("the block's shift with a preset flop's SET_B cut") {
        return;
    }
    if flop() == "skaff" {
        shift_fails_with_cut("skaff_dfrs_1", "SET_B")
    }
}

// ---- 6. reports/block.md ------------------------------------------------------------------------

/// The value of a JSON number field `"key": value` in ORFS's metrics (the last one written).
fn metric(json: &str, key: &str) -> f64 {
    json.lines()
        .rev()
        .find_map(|l| l.trim().strip_prefix(&format!("\"{key}\":")))
        .and_then(|v| v.trim().trim_end_matches(',').parse().ok())
        .unwrap_or_else(|| panic!("ORFS metrics: no {key}"))
}

/// reports/block.md's column of this build equals this run's figures (`make figures`): counts
/// and areas exactly as written, WNS and TNS within the spec's gates for a committed figure
/// against a regenerated one ([gates] liberty_rel, liberty_abs_ns). Each figure is also checked
/// against a second source: the areas and the cell count against ORFS's own metrics, the tt WNS
/// of setup and hold against ORFS's final STA (its platform Liberty copies: within 5% and 50 ps),
/// the shift's counts against the bench.
#[test]
fn block_report_column_matches_this_run() {
    let Some(_) = shifted() else { return };
    sta_done();
    let spec = Spec::load().unwrap();
    let (ok, text) = make("figures");
    assert!(ok, "make figures failed:\n{text}");
    let figures: Vec<(String, String)> = read(&run_dir().join("figures.txt")).lines().map(|l| l.split_once('\t').map(|(a, b)| (a.to_string(), b.to_string())).unwrap()).collect();
    let col = skaff::block::report::BUILDS.iter().position(|b| *b == flop()).unwrap();
    let committed = skaff::block::report::table(&read(&repo_root().join(skaff::block::report::REPORT))).unwrap();
    let rel = spec.gates.liberty_rel;
    let abs = spec.gates.liberty_abs_ns;
    let mut misses = Vec::new();
    for (name, now) in &figures {
        let Some(row) = committed.get(name) else {
            misses.push(format!("{name}: not in the report"));
            continue;
        };
        let was = &row[col];
        let same = if name.ends_with("(ns)") {
            let (a, b): (f64, f64) = (was.parse().unwrap(), now.parse().unwrap());
            (a - b).abs() <= abs.max(rel * b.abs())
        } else {
            was == now
        };
        if !same {
            misses.push(format!("{name}: reported {was}, this run {now}"));
        }
    }
    assert_eq!(figures.len(), committed.len(), "rows of this run and of the report");
    assert!(misses.is_empty(), "reports/block.md ({} column) against this run: {misses:?}; regenerate it with `make -C block all`, `make -C block all FLOP=kit` and `skaff block report --write`", flop());

    // Second sources.
    let get = |name: &str| -> f64 { figures.iter().find(|f| f.0 == name).unwrap_or_else(|| panic!("{name}")).1.trim_end_matches('%').parse().unwrap() };
    let json = read(&run_dir().join(format!("logs/ihp-sg13g2/{TOP}/base/6_report.json")));
    for (row, key) in [("die area (um^2)", "finish__design__die__area"), ("core area (um^2)", "finish__design__core__area"), ("cell area, no fill (um^2)", "finish__design__instance__area__stdcell")] {
        assert!((get(row) - metric(&json, key)).abs() <= 0.01, "{row} {} against ORFS {key} {}", get(row), metric(&json, key));
    }
    assert_eq!(get("cells, no fill"), metric(&json, "finish__design__instance__count__stdcell"));
    assert_eq!(get("flops"), BITS as f64);
    for (row, key) in [("tt_1p20V_25C setup WNS (ns)", "finish__timing__setup__ws"), ("tt_1p20V_25C hold WNS (ns)", "finish__timing__hold__ws")] {
        let (ours, orfs) = (get(row), metric(&json, key));
        assert!((ours - orfs).abs() <= 0.05 + 0.05 * orfs.abs(), "{row} {ours} against ORFS {key} {orfs}");
    }
    let sh = spec.block_shift("shift_0v3").unwrap();
    assert_eq!(get("0.3 V shift: pattern bits seen at so"), sh.pattern.len() as f64);
    assert_eq!(get("0.3 V shift: wrong output samples"), 0.0);
}
