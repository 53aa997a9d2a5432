//! What every test binary shares: the kit, or `nokit` (a failure when CI=true, where the kit
//! must be present).

// Each test binary uses part of this module.
#![allow(dead_code)]

use skaff::kit::Kit;
use skaff::spec::Spec;

pub fn kit_or_nokit(spec: &Spec) -> Option<Kit> {
    match Kit::find(spec) {
        Ok(k) => Some(k),
        Err(e) => {
            println!("nokit: {e}");
            assert_ne!(std::env::var("CI").as_deref(), Ok("true"), "nokit in CI: {e}");
            None
        }
    }
}

/// The spec and the kit together.
pub fn spec_and_kit() -> Option<(Spec, Kit)> {
    let spec = Spec::load().expect("spec/skaff.toml");
    let kit = kit_or_nokit(&spec)?;
    Some((spec, kit))
}

/// Runs one test of this test binary again, alone in a process of its own, with CI=true when
/// `ci` (CI removed otherwise), no input switch but those in `env`, and `env` set: whether it
/// passed, and its output. For what a process reads from its environment (skaff::switches).
pub fn rerun_test(test: &str, ci: bool, env: &[(&str, &str)]) -> (bool, String) {
    let mut c = std::process::Command::new(std::env::current_exe().expect("this test binary"));
    c.args(["--exact", test, "--nocapture", "--test-threads=1"]);
    for name in skaff::switches::INPUT_SWITCHES {
        c.env_remove(name);
    }
    if ci {
        c.env("CI", "true");
    } else {
        c.env_remove("CI");
    }
    c.envs(env.iter().copied());
    let out = c.output().expect("run this test binary again");
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    assert!(text.contains("running 1 test"), "{test} is not one test of this binary:\n{text}");
    (out.status.success(), text)
}

/// Whether this run is the release check (`make release-check`: SKAFF_RELEASE_CHECK=1), which
/// adds to CI's fixed list what CI no longer re-simulates on every landing: the ss and ff
/// corners, the whole regeneration of every committed corner, the run from scratch. Unset is
/// CI's scope; any other value is an error naming it (a garbled switch never picks a scope).
pub fn release_check() -> bool {
    match std::env::var("SKAFF_RELEASE_CHECK") {
        Err(std::env::VarError::NotPresent) => false,
        Ok(v) if v == "1" => true,
        Ok(v) => panic!("SKAFF_RELEASE_CHECK={v:?}: the release check is SKAFF_RELEASE_CHECK=1, CI's scope leaves it unset"),
        Err(e) => panic!("SKAFF_RELEASE_CHECK: {e}"),
    }
}

/// For a test that belongs to the release check alone: in CI's scope prints
/// "release check only: <what>, run by make release-check" and returns true (the caller
/// returns; CI's fixed list does not hold the test); in the release check returns false.
pub fn release_check_only(what: &str) -> bool {
    if release_check() {
        return false;
    }
    println!("release check only: {what}, run by make release-check");
    true
}
