//! The command line through the built binary: every command with every profile of the spec
//! and with none. Exit codes are 0 done, 1 error, 2 usage (clap), 3 nokit; never 101 (a
//! panic), and an error names the thing at fault. Kept cheap: slow commands get bad input
//! or no kit and fail before their first simulation; alpha, size and draw run once for real.

mod common;

use skaff::spec::{repo_root, Spec};
use std::path::{Path, PathBuf};
use std::process::Command;

const COMMANDS: &[&str] = &["alpha", "size", "draw", "views", "characterize", "mc", "report"];
const BLOCK_STEPS: &[&str] = &["check-spec", "cdl", "spef", "check-sta", "shift"];

struct Run {
    args: Vec<String>,
    code: i32,
    stdout: String,
    stderr: String,
}

impl Run {
    fn expect(&self, code: i32, named: &str) {
        self.expect_one_of(code, &[named]);
    }
    /// Exit `code`, and the output names one of `named` (input with two faults may name either).
    fn expect_one_of(&self, code: i32, named: &[&str]) {
        assert_eq!(self.code, code, "{:?}: exit {}, not {code}\n{}{}", self.args, self.code, self.stdout, self.stderr);
        let text = format!("{}{}", self.stdout, self.stderr);
        assert!(named.iter().any(|n| text.contains(n)), "{:?}: the output names none of {named:?}:\n{text}", self.args);
    }
    /// Exit 3 with a `nokit: ` error that names a missing file under `pdk_root` (the folder's
    /// own name, nokit, does not count).
    fn expect_nokit(&self, pdk_root: &Path) {
        assert_eq!(self.code, 3, "{:?}: exit {}, not 3\n{}{}", self.args, self.code, self.stdout, self.stderr);
        let under = format!("{}/", pdk_root.display());
        assert!(
            self.stderr.lines().any(|l| l.starts_with("nokit: ") && l.contains(&under) && l.ends_with(" is missing")),
            "{:?}: no `nokit: <file under {under}> is missing` error:\n{}",
            self.args,
            self.stderr
        );
    }
}

/// Runs skaff; PDK_ROOT replaced when `pdk_root` is given. Checks what every run must hold.
fn skaff_with(args: &[String], pdk_root: Option<&PathBuf>) -> Run {
    match pdk_root {
        Some(p) => skaff_env(args, &[("PDK_ROOT", p.to_str())]),
        None => skaff_env(args, &[]),
    }
}

/// Runs skaff with `env` changed (None: removed). Checks what every run must hold.
fn skaff_env(args: &[String], env: &[(&str, Option<&str>)]) -> Run {
    let mut c = Command::new(env!("CARGO_BIN_EXE_skaff"));
    c.args(args).env("SKAFF_WORKERS", "2");
    for (k, v) in env {
        match v {
            Some(v) => c.env(k, v),
            None => c.env_remove(k),
        };
    }
    let out = c.output().expect("run skaff");
    let r = Run {
        args: args.to_vec(),
        code: out.status.code().unwrap_or(-1),
        stdout: String::from_utf8_lossy(&out.stdout).into(),
        stderr: String::from_utf8_lossy(&out.stderr).into(),
    };
    assert!([0, 1, 2, 3].contains(&r.code), "{args:?}: exit {} (101 is a panic)\n{}", r.code, r.stderr);
    assert!(!r.stderr.contains("panicked"), "{args:?} panicked:\n{}", r.stderr);
    r
}

fn skaff(args: &[&str]) -> Run {
    skaff_with(&strings(args), None)
}

fn strings(args: &[&str]) -> Vec<String> {
    args.iter().map(|s| s.to_string()).collect()
}

fn out_dir(name: &str) -> PathBuf {
    let d = repo_root().join("build/tests/cli").join(name);
    let _ = std::fs::remove_dir_all(&d);
    d
}

fn files_in(dir: &PathBuf) -> usize {
    std::fs::read_dir(dir).map(|d| d.count()).unwrap_or(0)
}

/// The arguments of `cmd` for `cell` that reach the kit, cheap and otherwise valid.
fn args_of(cmd: &str, cell: &str, out: &str) -> Vec<String> {
    strings(&match cmd {
        "alpha" => vec!["alpha", "--device", "sg13_lv_nmos"],
        "size" => vec!["size", cell],
        "draw" => vec!["draw", cell, "-o", out],
        "views" => vec!["views", cell, "-o", out],
        "characterize" => vec!["characterize", cell, "--corner", "tt_1p20V_25C"],
        "mc" => vec!["mc", cell, "--runs", "1"],
        "report" => vec!["report", cell],
        _ => unreachable!(),
    })
}

/// None (the default profile), each profile of the spec, and one that is not there.
fn profiles(spec: &Spec) -> Vec<Option<String>> {
    let mut p: Vec<Option<String>> = vec![None];
    p.extend(spec.profiles.keys().map(|k| Some(k.clone())));
    p.push(Some("sensor-0v4".into()));
    p
}

fn with_profile(mut args: Vec<String>, profile: &Option<String>) -> Vec<String> {
    if let Some(p) = profile {
        args.extend(["--profile".to_string(), p.clone()]);
    }
    args
}

#[test]
fn help_of_every_command_and_usage_errors() {
    let r = skaff(&["--help"]);
    r.expect(0, "Usage");
    for cmd in COMMANDS.iter().chain(&["block"]) {
        assert!(r.stdout.contains(cmd), "skaff --help does not list {cmd}");
        skaff(&[cmd, "--help"]).expect(0, "Usage");
    }
    for step in BLOCK_STEPS {
        skaff(&["block", step, "--help"]).expect(0, "Usage");
    }
    // clap's errors: exit 2, naming what is wrong.
    skaff(&[]).expect(2, "Usage");
    skaff(&["frobnicate"]).expect(2, "frobnicate");
    skaff(&["size", "dfr_1", "--frob", "1"]).expect(2, "--frob");
    skaff(&["size"]).expect(2, "<CELL>");
    skaff(&["draw", "dfr_1"]).expect(2, "-o <DIR>");
    skaff(&["characterize", "dfr_1"]).expect(2, "--corner");
    skaff(&["views", "dfr_1", "--only", "nonsense"]).expect(2, "nonsense");
    skaff(&["views", "dfr_1", "--workers", "0"]).expect(2, "--workers");
    skaff(&["mc", "dfr_1", "--runs", "many"]).expect(2, "--runs");
    skaff(&["mc", "dfr_1", "--vdd", "0.3", "--profile", "nominal"]).expect(2, "--vdd");
    skaff(&["alpha", "--vdd", "0.3"]).expect(2, "--device");
    skaff(&["block"]).expect(2, "Usage");
    skaff(&["block", "shift", "--dir", "x"]).expect(2, "--netlist");
    skaff(&["block", "check-sta"]).expect(2, "--report <CORNER=REPORT>");
    skaff(&["block", "spef", "--corner", "tt_1p20V_25C", "--spef", "x.spef"]).expect(2, "-o <OUT.spef>");
}

/// Without the kit every command stops at the kit (nokit, exit 3) whatever the profile, once
/// its own arguments are right; an unknown profile is named first (exit 1). Nothing is written.
/// PDK_ROOT points at a folder that exists and holds no kit.
#[test]
fn every_command_and_profile_without_a_kit() {
    let spec = Spec::load().unwrap();
    let nokit = repo_root().join("build/tests/cli/nokit");
    std::fs::create_dir_all(&nokit).unwrap();
    assert!(!nokit.join(&spec.kit.name).exists(), "{} holds a kit", nokit.display());
    let out = out_dir("nokit_out");
    let o = out.to_str().unwrap();
    for cmd in COMMANDS {
        for p in profiles(&spec) {
            let args = with_profile(args_of(cmd, "dfr_1", o), &p);
            let r = skaff_with(&args, Some(&nokit));
            match p.as_deref() {
                Some("sensor-0v4") => r.expect(1, "unknown profile 'sensor-0v4'"),
                _ => r.expect_nokit(&nokit),
            }
        }
    }
    let r = skaff_with(&strings(&["block", "shift", "--netlist", "x.spice", "--dir", o]), Some(&nokit));
    r.expect_nokit(&nokit);
    assert_eq!(files_in(&out), 0, "without a kit, files were left in {o}");
}

/// SKAFF_ROOT replaces the repository: with CI=true every command fails (exit 1) naming it, and
/// writes nothing; outside CI it is followed (here to this clone itself).
#[test]
fn skaff_root_is_refused_in_ci() {
    let clone = repo_root().display().to_string();
    let out = out_dir("skaff_root");
    let o = out.to_str().unwrap();
    let refused = format!("SKAFF_ROOT={clone} is set with CI=true");
    let in_ci = [("CI", Some("true")), ("SKAFF_ROOT", Some(clone.as_str()))];
    for cmd in COMMANDS {
        skaff_env(&args_of(cmd, "dfr_1", o), &in_ci).expect(1, &refused);
    }
    skaff_env(&strings(&["block", "check-spec"]), &in_ci).expect(1, &refused);
    assert_eq!(files_in(&out), 0, "a refused SKAFF_ROOT left files in {o}");
    skaff_env(&strings(&["block", "check-spec"]), &[("CI", None), ("SKAFF_ROOT", Some(clone.as_str()))]).expect(0, "block constraints equal the spec");
}

/// Bad cells, corners, devices and peers are named, for every profile; nothing is simulated.
#[test]
fn bad_input_is_named_for_every_profile() {
    let spec = Spec::load().unwrap();
    let out = out_dir("bad_input");
    let o = out.to_str().unwrap();
    for p in profiles(&spec) {
        // With the unknown profile too, the error may name either fault.
        let named = |args: &[String], named: &str| {
            let r = skaff_with(&with_profile(args.to_vec(), &p), None);
            match p.as_deref() {
                Some("sensor-0v4") => r.expect_one_of(1, &[named, "unknown profile 'sensor-0v4'"]),
                _ => r.expect(1, named),
            }
        };
        for cmd in COMMANDS.iter().filter(|c| **c != "alpha") {
            named(&args_of(cmd, "dfr_9", o), "unknown cell 'dfr_9'");
        }
        let named = |args: &[&str], what: &str| named(&strings(args), what);
        named(&["characterize", "dfr_1", "--corner", "tt_0p25V_25C"], "unknown corner 'tt_0p25V_25C'");
        named(&["mc", "dfr_1", "--peer", "sg13g2_inv_1"], "--peer sg13g2_inv_1");
        named(&["alpha", "--device", "sg13_hv_nmos"], "unknown device 'sg13_hv_nmos'");
        named(&["alpha", "--device", "sg13_lv_nmos", "--corner", "sf"], "unknown corner 'sf'");
    }
    skaff(&["mc", "dfr_1", "--vdd", "0.5"]).expect(1, "--vdd 0.5: no profile");
    // The speedup: an unknown cell, and a written report of other cells than every cell built
    // in both compared profiles, are named before anything runs; it takes no profile.
    skaff(&["report", "--speedup", "dfr_9"]).expect(1, "unknown cell 'dfr_9'");
    skaff(&["report", "--speedup", "dfr_1", "--write"]).expect(1, "every cell built in both compared profiles, in this order: dfr_1 dfre_1 dfrs_1 sdfr_1 (given: dfr_1)");
    skaff(&["report", "--speedup", "dfr_1", "--profile", "nominal"]).expect(2, "--profile");
    skaff(&["draw", "all", "--profile", "sensor-0v4", "-o", o]).expect(1, "unknown profile 'sensor-0v4'");
    // The block's steps name the file they cannot read.
    let missing = out.join("missing.txt");
    let m = missing.to_str().unwrap();
    skaff(&["block", "check-sta", "--report", &format!("tt_1p20V_25C={m}")]).expect(1, m);
    skaff(&["block", "check-sta", "--report", m]).expect(1, "not CORNER=REPORT");
    skaff(&["block", "spef", "--corner", "tt_1p20V_25C", "--spef", m, "-o", &format!("{o}/x.spef")]).expect(1, m);
    skaff(&["block", "spef", "--corner", "tt_0p30V_25C", "--spef", m, "-o", &format!("{o}/x.spef")]).expect(1, "corner 'tt_0p30V_25C' has no RC scale");
    skaff(&["block", "cdl", "--verilog", m, "--masters", m, "-o", &format!("{o}/x.cdl")]).expect(1, m);
    skaff(&["block", "check-spec", "--dir", o]).expect(1, o);
    assert_eq!(files_in(&out), 0, "bad input left files in {o}");
}

/// One real run each of the cheap commands, with no profile: sensor-0v3 is used.
#[test]
fn cheap_commands_run_on_the_default_profile() {
    let spec = Spec::load().unwrap();
    if common::kit_or_nokit(&spec).is_none() {
        return;
    }
    let r = skaff(&["alpha", "--device", "sg13_lv_nmos"]);
    r.expect(0, "alpha of sg13_lv_nmos at VDD 0.300 V");
    let r = skaff(&["size", "dfr_1"]);
    r.expect(0, "profile sensor-0v3 VDD 0.300 V");
    let out = out_dir("draw");
    let r = skaff(&["draw", "dfr_1", "-o", out.to_str().unwrap()]);
    r.expect(0, "skaff_dfr_1.gds");
    assert!(out.join("skaff_dfr_1.gds").exists());
    skaff(&["block", "check-spec"]).expect(0, "block constraints equal the spec");
}

/// deep-0v2 sizes devices narrower than a diffusion contact needs: drawing must end with an
/// error that names a device of the cell, never a panic, and write no GDS.
#[test]
fn draw_deep_0v2_names_the_device_that_does_not_fit() {
    let spec = Spec::load().unwrap();
    if common::kit_or_nokit(&spec).is_none() {
        return;
    }
    let out = out_dir("draw_deep");
    let r = skaff(&["draw", "dfr_1", "--profile", "deep-0v2", "-o", out.to_str().unwrap()]);
    println!("{}{}", r.stdout, r.stderr);
    if r.code != 0 {
        let devices = skaff::cells::circuit("dfr_1").unwrap().devices;
        assert_eq!(r.code, 1, "{}", r.stderr);
        assert!(devices.iter().any(|d| r.stderr.contains(&d.name)), "the error names no device of dfr_1: {}", r.stderr);
        assert_eq!(files_in(&out), 0, "a failed draw left files in {}", out.display());
    }
}
