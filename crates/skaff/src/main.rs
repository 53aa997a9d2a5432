//! The skaff command line. Each subcommand is one step of the flow.

use skaff::error::{Error, Result};
use std::process::ExitCode;

const USAGE: &str = "usage:
  skaff alpha --device sg13_lv_nmos|sg13_lv_pmos --vdd V [--corner tt]
  skaff size CELL --profile PROFILE
  skaff draw CELL|all --profile PROFILE -o DIR
  skaff views CELL --profile PROFILE [--workers N] [-o DIR]
  skaff characterize CELL --corner CORNER [--workers N]   (prints the Liberty)
  skaff mc CELL --vdd V --runs N --seed S";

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
        "views" => views(&args),
        "characterize" => characterize(&args),
        _ => Err(Error::Input(format!("unknown command '{cmd}'\n{USAGE}"))),
    }
}

fn workers(args: &Args) -> Result<usize> {
    match args.opt("workers") {
        Some(v) => v.parse().ok().filter(|n: &usize| *n > 0).ok_or_else(|| Error::Input(format!("--workers {v}: not a positive count"))),
        None => Ok(skaff::characterization::default_workers()),
    }
}

/// `skaff views CELL --profile P`: Liberty per corner and the Verilog model.
fn views(args: &Args) -> Result<()> {
    let spec = skaff::spec::Spec::load()?;
    let cell = args.cell()?;
    let profile = args.req("profile")?;
    spec.cell(cell)?;
    spec.profile(profile)?;
    let kit = skaff::kit::Kit::find(&spec)?;
    let dir = match args.opt("o") {
        Some(d) => std::path::PathBuf::from(d),
        None => skaff::views::view_dir(cell, profile),
    };
    let t0 = std::time::Instant::now();
    for f in skaff::views::write_views(&spec, &kit, cell, profile, workers(args)?, &dir)? {
        println!("wrote {}", f.display());
    }
    println!("views of {cell} ({profile}) in {:.1} s", t0.elapsed().as_secs_f64());
    Ok(())
}

/// `skaff characterize CELL --corner C`: one corner, the Liberty text on stdout.
fn characterize(args: &Args) -> Result<()> {
    let spec = skaff::spec::Spec::load()?;
    let cell = args.cell()?;
    let corner = args.req("corner")?;
    spec.cell(cell)?;
    spec.corner(corner)?;
    let kit = skaff::kit::Kit::find(&spec)?;
    let root = skaff::spec::repo_root().join("build/characterization");
    let netlist = skaff::characterization::netlist_source::for_cell(&spec, cell, &root.join(cell))?;
    let opts = skaff::characterization::Options { workers: workers(args)?, run_dir: root.join(cell).join(corner) };
    let t0 = std::time::Instant::now();
    let ch = skaff::characterization::characterize(&spec, &kit, cell, &netlist, corner, &opts)?;
    print!("{}", skaff::views::liberty::write(&spec, &ch)?);
    eprintln!("{cell} at {corner}: {} simulations in {:.1} s on {} workers", ch.simulations, t0.elapsed().as_secs_f64(), opts.workers);
    Ok(())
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
