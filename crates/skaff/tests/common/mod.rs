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
