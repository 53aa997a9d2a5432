//! Environment switches that replace a committed input: the block's flops (SKAFF_BLOCK_FLOP),
//! the shared spec (SKAFF_SHARED) and the repository (SKAFF_ROOT). They serve work by hand; CI
//! judges the committed inputs only, so with CI=true a set switch is an error naming it. Every
//! reader of these variables goes through `input_switch`. The Liberty or LEF of a SKAFF cell of
//! the block (SKAFF_LIB_<cell>, SKAFF_LEF_<cell>) is read by make alone: block/switches.mk
//! refuses them the same way with make's $(error).

use crate::error::{Error, Result};

/// Every environment variable that replaces a committed input.
pub const INPUT_SWITCHES: [&str; 3] = ["SKAFF_BLOCK_FLOP", "SKAFF_SHARED", "SKAFF_ROOT"];

/// The value of the input switch `name` (None when it is not set); an error naming it when it is
/// set and CI=true.
pub fn input_switch(name: &str) -> Result<Option<String>> {
    assert!(INPUT_SWITCHES.contains(&name), "{name} is not listed in INPUT_SWITCHES");
    refused_in_ci(name, std::env::var(name).ok(), std::env::var("CI").as_deref() == Ok("true"))
}

fn refused_in_ci(name: &str, value: Option<String>, ci: bool) -> Result<Option<String>> {
    match value {
        Some(v) if ci => Err(Error::Input(format!(
            "{name}={v} is set with CI=true: {name} replaces a committed input; CI runs on the committed inputs only (unset {name})"
        ))),
        v => Ok(v),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_switch_set_in_ci_is_an_error_naming_it() {
        for name in INPUT_SWITCHES {
            let e = refused_in_ci(name, Some("x".into()), true).unwrap_err().to_string();
            assert!(e.contains(&format!("{name}=x")) && e.contains("CI=true"), "{e}");
            // Just inside: unset in CI, or set outside CI.
            assert_eq!(refused_in_ci(name, None, true).unwrap(), None);
            assert_eq!(refused_in_ci(name, Some("x".into()), false).unwrap(), Some("x".into()));
        }
    }
}
