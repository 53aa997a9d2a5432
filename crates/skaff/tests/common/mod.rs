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
