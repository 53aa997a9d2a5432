//! The skaff command line. Each subcommand is one step of the flow.

use skaff::error::{Error, Result};
use std::process::ExitCode;

const USAGE: &str = "usage:
  skaff alpha --device sg13_lv_nmos|sg13_lv_pmos --vdd V [--corner tt]
  skaff size CELL --profile PROFILE
  skaff draw CELL|all --profile PROFILE -o DIR
  skaff views CELL --profile PROFILE [--only layout|timing] [--workers N] [-o DIR]
  skaff characterize CELL --corner CORNER [--profile P] [--workers N]   (prints the Liberty)
  skaff mc CELL --vdd V --runs N --seed S [--workers W] [--peer KIT_CELL] [--gds FILE]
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
        "alpha" => cmd_alpha(&args),
        "size" => cmd_size(&args),
        "draw" => cmd_draw(&args),
        "views" => cmd_views(&args),
        "characterize" => cmd_characterize(&args),
        "mc" => mc(&args),
        "block" => skaff::block::cli(&argv[1..]),
        _ => Err(Error::Input(format!("unknown command '{cmd}'\n{USAGE}"))),
    }
}

fn workers(args: &Args) -> Result<usize> {
    match args.opt("workers") {
        Some(v) => v.parse().ok().filter(|n: &usize| *n > 0).ok_or_else(|| Error::Input(format!("--workers {v}: not a positive count"))),
        None => Ok(skaff::characterization::default_workers()),
    }
}

/// `skaff alpha --device D --vdd V [--corner tt|ss|ff]`: stack factor alpha, fitted and closed form.
fn cmd_alpha(args: &Args) -> Result<()> {
    use skaff::sizing::{alpha, bench::Bias};
    let spec = skaff::spec::Spec::load()?;
    let device = args.req("device")?;
    let mos = alpha::device_mos(&spec, device)?;
    let vdd = args.f64("vdd")?;
    let corner = args.opt("corner").unwrap_or("tt");
    let bias = Bias { vdd, models: alpha::corner_models(corner)?, temp_c: 25.0 };
    let kit = skaff::kit::Kit::find(&spec)?;
    let dir = skaff::spec::repo_root().join(format!("build/sizing/alpha/{device}_{vdd}_{corner}"));
    let report = alpha::alpha(&spec, &kit, mos, &bias, &dir)?;
    print!("{}", report.table());
    Ok(())
}

/// `skaff size CELL --profile P [--cdl FILE]`: the widths, one row a stack with its simulated
/// equivalent width; --cdl also writes the CDL of the sizing model.
fn cmd_size(args: &Args) -> Result<()> {
    let spec = skaff::spec::Spec::load()?;
    let cell = args.cell()?;
    let profile = args.req("profile")?;
    // Bad names are reported before the kit is looked for.
    spec.profile(profile)?;
    let circuit = skaff::cells::circuit(cell)?;
    let kit = skaff::kit::Kit::find(&spec)?;
    let dir = skaff::spec::repo_root().join(format!("build/sizing/{cell}/{profile}"));
    let sizing = skaff::sizing::size(&spec, &kit, cell, profile, &dir)?;
    let measures = skaff::sizing::measure(&spec, &kit, &sizing, &dir.join("measure"))?;
    print!("{}", sizing.table(&measures));
    if let Some(path) = args.opt("cdl") {
        let text = skaff::views::cdl::write_cdl(&spec, &circuit, &sizing);
        skaff::views::write_atomic(std::path::Path::new(path), &text)?;
        println!("wrote {path}");
    }
    Ok(())
}

/// `skaff draw CELL|all --profile P -o DIR`: the GDS of each cell from its layout source.
fn cmd_draw(args: &Args) -> Result<()> {
    let spec = skaff::spec::Spec::load()?;
    let which = args.cell()?;
    let profile = args.req("profile")?;
    spec.profile(profile)?;
    let cells: Vec<&str> = if which == "all" { skaff::cells::CELLS.to_vec() } else { vec![which] };
    for c in &cells {
        skaff::cells::circuit(c)?;
    }
    let out = std::path::PathBuf::from(args.req("o")?);
    let kit = skaff::kit::Kit::find(&spec)?;
    for c in cells {
        let dir = skaff::spec::repo_root().join(format!("build/sizing/{c}/{profile}"));
        let drawn = skaff::layout::draw_cell(&spec, &kit, c, profile, &dir)?;
        let path = skaff::layout::write_gds(&spec, &drawn, &out)?;
        println!("wrote {}", path.display());
    }
    Ok(())
}

/// `skaff views CELL --profile P [-o DIR]`: the cell's views into cells/<cell>/<profile>/.
fn cmd_views(args: &Args) -> Result<()> {
    let spec = skaff::spec::Spec::load()?;
    let cell = args.cell()?;
    let profile = args.req("profile")?;
    spec.profile(profile)?;
    skaff::cells::circuit(cell)?;
    let out = args.opt("o").map(std::path::PathBuf::from).unwrap_or_else(|| skaff::views::view_dir(cell, profile));
    // --only layout (CDL, LEF) or --only timing (Liberty, Verilog: characterization, minutes).
    let only = args.opt("only").unwrap_or("all");
    if !["all", "layout", "timing"].contains(&only) {
        return Err(Error::Input(format!("--only {only}: expected layout or timing")));
    }
    let workers = workers(args)?;
    let kit = skaff::kit::Kit::find(&spec)?;
    let t0 = std::time::Instant::now();
    if only != "timing" {
        for p in skaff::views::write_layout_views(&spec, &kit, cell, profile, &out)? {
            println!("wrote {}", p.display());
        }
    }
    if only != "layout" {
        for p in skaff::views::write_timing_views(&spec, &kit, cell, profile, workers, &out)? {
            println!("wrote {}", p.display());
        }
    }
    println!("views of {cell} ({profile}) in {:.1} s", t0.elapsed().as_secs_f64());
    Ok(())
}

/// `skaff characterize CELL --corner C`: one corner, the Liberty text on stdout.
fn cmd_characterize(args: &Args) -> Result<()> {
    let spec = skaff::spec::Spec::load()?;
    let cell = args.cell()?;
    let corner = args.req("corner")?;
    spec.cell(cell)?;
    spec.corner(corner)?;
    let kit = skaff::kit::Kit::find(&spec)?;
    let root = skaff::spec::repo_root().join("build/characterization");
    let profile = args.opt("profile").unwrap_or("sensor-0v3");
    spec.profile(profile)?;
    let netlist = skaff::characterization::netlist_source::for_cell(&spec, &kit, cell, profile, &root.join(cell))?;
    let opts = skaff::characterization::Options { workers: workers(args)?, run_dir: root.join(cell).join(corner) };
    let t0 = std::time::Instant::now();
    let ch = skaff::characterization::characterize(&spec, &kit, cell, &netlist, corner, &opts)?;
    print!("{}", skaff::views::liberty::write(&spec, &ch)?);
    eprintln!("{cell} at {corner}: {} simulations in {:.1} s on {} workers", ch.simulations, t0.elapsed().as_secs_f64(), opts.workers);
    Ok(())
}

/// `skaff mc`: Monte Carlo of the extracted cell (or of its kit peer with --peer) under mismatch.
fn mc(args: &Args) -> Result<()> {
    use skaff::signoff::{extract, function::VerilogModel};
    use skaff::{kit::Kit, mc, spec};
    let spec = spec::Spec::load()?;
    let cell = args.cell()?;
    spec.cell(cell)?;
    let vdd = args.f64("vdd")?;
    let count = |name: &str, default: u64| -> Result<u64> {
        match args.opt(name) {
            None => Ok(default),
            Some(v) => v.parse().map_err(|_| Error::Input(format!("--{name} {v}: not a whole number"))),
        }
    };
    let workers_default = std::env::var("SKAFF_WORKERS").ok().and_then(|v| v.parse().ok()).unwrap_or(2);
    let opts = mc::McOptions {
        runs: count("runs", spec.mc.runs as u64)? as usize,
        seed: count("seed", spec.mc.seed)?,
        workers: count("workers", workers_default)? as usize,
        plant: None,
    };
    let profile = spec
        .profiles
        .iter()
        .find(|(_, p)| (p.vdd - vdd).abs() < 1e-9)
        .map(|(name, _)| name.clone())
        .ok_or_else(|| Error::Input(format!("--vdd {vdd}: no profile at this supply")))?;
    let kit = Kit::find(&spec)?;
    let root = spec::repo_root();
    let (top, gds) = match args.opt("peer") {
        Some(peer) => {
            if !spec.cell(cell)?.kit_peer.iter().any(|p| p == peer) {
                return Err(Error::Input(format!("--peer {peer}: not a kit peer of {cell}")));
            }
            (peer.to_string(), kit.stdcell_gds())
        }
        None => {
            let top = spec.cell_name(cell);
            let gds = match args.opt("gds") {
                Some(g) => std::path::PathBuf::from(g),
                // The layout as its source draws it now.
                None => {
                    let dir = root.join("build/mc").join(&top);
                    let drawn = skaff::layout::draw_cell(&spec, &kit, cell, &profile, &dir.join("sizing"))?;
                    skaff::layout::write_gds(&spec, &drawn, &dir.join("gds"))?
                }
            };
            (top, gds)
        }
    };
    let dir = root.join("build/mc").join(&top);
    let extracted = extract::extract(&spec, &kit, &gds, &top, &dir.join("extract"), extract::BENCH_RC)?;
    let model = if args.opt("peer").is_some() {
        VerilogModel::kit_cell(&kit, &top, &dir.join("verilog"))?
    } else {
        VerilogModel::cell_view(&spec, cell, &profile, &dir.join("verilog"))?
    };
    let corner = mc::corner(&spec, vdd);
    let result = match mc::run(&kit, &extracted, &model, &corner, &opts, &dir.join("runs")) {
        Err(Error::NoKitMismatch(s)) if std::env::var("CI").as_deref() != Ok("true") => {
            println!("nokit-mismatch: {s}");
            return Ok(());
        }
        r => r?,
    };
    println!("{}", result.summary());
    result.gate(spec.mc.failures_allowed)?;
    println!("  gate: {} failures, {} allowed: pass", result.failures(), spec.mc.failures_allowed);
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
