//! The skaff command line. Each subcommand is one step of the flow.

use skaff::error::{Error, Result};
use std::process::ExitCode;

const USAGE: &str = "usage:
  skaff alpha --device sg13_lv_nmos|sg13_lv_pmos --vdd V [--corner tt]
  skaff size CELL --profile PROFILE
  skaff draw CELL|all --profile PROFILE -o DIR
  skaff views CELL --profile PROFILE
  skaff mc CELL --vdd V --runs N --seed S
  skaff block check-spec|cdl|check-sta|shift ...";

/// `--name value` options after the positional arguments.
pub struct Args {
    pub positional: Vec<String>,
    pub options: Vec<(String, String)>,
}

impl Args {
    fn parse(args: &[String]) -> Result<Args> {
        let mut positional = Vec::new();
        let mut options = Vec::new();
        let mut i = 0;
        while i < args.len() {
            let a = &args[i];
            if let Some(name) = a.strip_prefix("--").or_else(|| a.strip_prefix('-')) {
                let v = args.get(i + 1).ok_or_else(|| Error::Input(format!("option {a} needs a value")))?;
                options.push((name.to_string(), v.clone()));
                i += 2;
            } else {
                positional.push(a.clone());
                i += 1;
            }
        }
        Ok(Args { positional, options })
    }
    fn opt(&self, name: &str) -> Option<&str> {
        self.options.iter().rev().find(|(k, _)| k == name).map(|(_, v)| v.as_str())
    }
    fn req(&self, name: &str) -> Result<&str> {
        self.opt(name).ok_or_else(|| Error::Input(format!("missing --{name}\n{USAGE}")))
    }
    fn f64(&self, name: &str) -> Result<f64> {
        let v = self.req(name)?;
        v.parse().map_err(|_| Error::Input(format!("--{name} {v}: not a number")))
    }
    fn cell(&self) -> Result<&str> {
        self.positional.get(1).map(|s| s.as_str()).ok_or_else(|| Error::Input(format!("missing cell\n{USAGE}")))
    }
}

fn run(argv: &[String]) -> Result<()> {
    let args = Args::parse(argv)?;
    let cmd = args.positional.first().map(|s| s.as_str()).unwrap_or("");
    match cmd {
        "block" => skaff::block::cli(&argv[1..]),
        _ => Err(Error::Input(format!("unknown command '{cmd}'\n{USAGE}"))),
    }
}

fn main() -> ExitCode {
    let argv: Vec<String> = std::env::args().skip(1).collect();
    match run(&argv) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("{e}");
            ExitCode::from(match e {
                Error::NoKit(_) | Error::NoKitMismatch(_) => 3,
                _ => 1,
            })
        }
    }
}
