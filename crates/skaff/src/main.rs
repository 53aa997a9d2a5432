//! The skaff command line. Each subcommand is one step of the flow.
//!
//! Exit codes: 0 done; 1 an error (bad input, a tool failed); 2 a wrong option or a missing
//! argument (clap); 3 the kit is missing (nokit).

use clap::{Args, Parser, Subcommand, ValueEnum};
use skaff::error::{Error, Result};
use skaff::spec::Spec;
use std::path::PathBuf;
use std::process::ExitCode;

/// The profile of every command that takes --profile and is given none.
use skaff::spec::DEFAULT_PROFILE;

#[derive(Parser)]
#[command(name = "skaff", version, about = "SKAFF: subthreshold flip-flops for IHP SG13G2. Each command is one step of the flow.")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Stack factor alpha of a kit device, fitted on simulated stacks and by the closed form.
    Alpha(AlphaArgs),
    /// The cell's widths: one row a stack, with its simulated equivalent width.
    Size(SizeArgs),
    /// The GDS of a cell (or of all) from its layout source.
    Draw(DrawArgs),
    /// The cell's views (CDL, LEF, Liberty, Verilog) into cells/<cell>/<profile>/.
    Views(ViewsArgs),
    /// One corner of the cell: the Liberty on stdout.
    Characterize(CharacterizeArgs),
    /// Monte Carlo of the extracted cell (or of its kit peer) under mismatch, and its gate.
    Mc(McArgs),
    /// reports/<cell>.md (or the cell's rows of FIGURES.md's figures not met), measured now.
    Report(ReportArgs),
    /// The routed block's steps (block/Makefile).
    Block {
        #[command(subcommand)]
        step: skaff::block::Step,
    },
}

#[derive(Args)]
struct AlphaArgs {
    /// Kit device: sg13_lv_nmos or sg13_lv_pmos.
    #[arg(long)]
    device: String,
    /// Supply in V [default: the profile's vdd].
    #[arg(long, value_name = "V")]
    vdd: Option<f64>,
    /// Profile whose vdd is used [default: sensor-0v3].
    #[arg(long, conflicts_with = "vdd")]
    profile: Option<String>,
    /// Model corner: tt, ss or ff.
    #[arg(long, default_value = "tt")]
    corner: String,
}

#[derive(Args)]
struct SizeArgs {
    /// Cell, as dfr_1.
    cell: String,
    /// Profile of spec/skaff.toml (its supply and sizing method).
    #[arg(long, default_value = DEFAULT_PROFILE)]
    profile: String,
    /// Also write the CDL of the sizing model to this file.
    #[arg(long, value_name = "FILE")]
    cdl: Option<PathBuf>,
}

#[derive(Args)]
struct DrawArgs {
    /// Cell, as dfr_1, or all.
    #[arg(value_name = "CELL|all")]
    cell: String,
    /// Profile of spec/skaff.toml (its supply and sizing method).
    #[arg(long, default_value = DEFAULT_PROFILE)]
    profile: String,
    /// Folder of the GDS files.
    #[arg(short = 'o', value_name = "DIR")]
    out: PathBuf,
}

#[derive(Clone, Copy, PartialEq, ValueEnum)]
enum Only {
    All,
    /// CDL and LEF.
    Layout,
    /// Liberty and Verilog (characterization, minutes).
    Timing,
    /// CDL, LEF and the Verilog model without delays (before characterization).
    Untimed,
    /// The Verilog model with delays alone (characterizes the profile's home corner only).
    Verilog,
}

#[derive(Args)]
struct ViewsArgs {
    /// Cell, as dfr_1.
    cell: String,
    /// Profile of spec/skaff.toml (its supply and sizing method).
    #[arg(long, default_value = DEFAULT_PROFILE)]
    profile: String,
    #[arg(long, value_enum, default_value_t = Only::All)]
    only: Only,
    /// Parallel ngspice runs [default: SKAFF_WORKERS, else the machine's cores].
    #[arg(long, value_name = "N", value_parser = positive_count)]
    workers: Option<usize>,
    /// Folder of the views [default: cells/<cell>/<profile>].
    #[arg(short = 'o', value_name = "DIR")]
    out: Option<PathBuf>,
    /// Search every constraint from scratch instead of starting at the figures of the Liberty
    /// files already in the folder (the same figures, at several times the cost).
    #[arg(long)]
    fresh: bool,
}

#[derive(Args)]
struct CharacterizeArgs {
    /// Cell, as dfr_1.
    cell: String,
    /// Corner of spec/skaff.toml, as tt_0p30V_25C.
    #[arg(long)]
    corner: String,
    /// Profile whose drawn cell is characterized.
    #[arg(long, default_value = DEFAULT_PROFILE)]
    profile: String,
    /// Parallel ngspice runs [default: SKAFF_WORKERS, else the machine's cores].
    #[arg(long, value_name = "N", value_parser = positive_count)]
    workers: Option<usize>,
    /// Search every constraint from scratch instead of starting at the committed Liberty's
    /// figures (cells/<cell>/<profile>/): the benchmark of a fresh corner.
    #[arg(long)]
    fresh: bool,
    /// Every bench's time step times this (the convergence check runs 0.5).
    #[arg(long, value_name = "X", default_value_t = 1.0, value_parser = positive_scale)]
    step_scale: f64,
    /// Every settling window times this (the convergence check runs 2).
    #[arg(long, value_name = "X", default_value_t = 1.0, value_parser = positive_scale)]
    settle_scale: f64,
    /// Characterize the schematic with the sizing model's widths instead of the extracted
    /// cell: a cell whose layout is not drawn yet (the Liberty's comment names the netlist).
    #[arg(long)]
    schematic: bool,
}

/// A scale factor: a number above 0.
fn positive_scale(s: &str) -> std::result::Result<f64, String> {
    s.parse().ok().filter(|x: &f64| *x > 0.0 && x.is_finite()).ok_or_else(|| "not a number above 0".to_string())
}

#[derive(Args)]
struct McArgs {
    /// Cell, as dfr_1.
    cell: String,
    /// Supply in V; picks the profile at this supply [default: the profile's vdd].
    #[arg(long, value_name = "V")]
    vdd: Option<f64>,
    /// Profile whose cell and vdd are used [default: sensor-0v3].
    #[arg(long, conflicts_with = "vdd")]
    profile: Option<String>,
    /// Runs [default: spec [mc] runs].
    #[arg(long, value_name = "N", value_parser = positive_count)]
    runs: Option<usize>,
    /// Base seed; run i draws with a seed derived from it [default: spec [mc] seed].
    #[arg(long, value_name = "S")]
    seed: Option<u64>,
    /// Draws of the setup and hold spread (the seeds of the first runs; at least 50).
    #[arg(long, value_name = "N", default_value_t = skaff::mc::MIN_SPREAD_RUNS)]
    setup_hold_runs: usize,
    /// Only clk-to-Q and the gate: no setup and hold spread.
    #[arg(long)]
    no_setup_hold: bool,
    /// Parallel ngspice runs [default: SKAFF_WORKERS, else 2].
    #[arg(long, value_name = "W", value_parser = positive_count)]
    workers: Option<usize>,
    /// Run a kit column of the cell's report instead of the cell: its named peer or its
    /// like-for-like equivalent (kit cells wired as one are named a+b, as the report names them).
    #[arg(long, value_name = "KIT_CELL")]
    peer: Option<String>,
    /// The cell's GDS [default: drawn now from its layout source].
    #[arg(long, value_name = "FILE")]
    gds: Option<PathBuf>,
    /// Compare with a Verilog model written from the cell's function statement instead of its
    /// committed view (for a cell whose view is not committed yet).
    #[arg(long, conflicts_with = "peer")]
    function_model: bool,
    /// Run the gate of CI (spec [mc] runs and seed on the gate stimulus, the cell drawn now,
    /// its committed Verilog view) and write its record, tests/cases/mc/gate/<cell>__<profile>.txt
    /// (`make records CELL=… PROFILE=…`).
    #[arg(long, conflicts_with_all = ["peer", "gds", "function_model", "runs", "seed", "no_setup_hold"])]
    record: bool,
}

#[derive(Args)]
struct ReportArgs {
    /// Cells, as dfr_1 (several: measured in one run, kit columns shared).
    #[arg(required = true)]
    cells: Vec<String>,
    /// Profile whose cell is reported (the report's benches run at its vdd and at 1.2 V).
    #[arg(long, default_value = DEFAULT_PROFILE)]
    profile: String,
    /// Print the cell's rows of FIGURES.md's "Figures not yet met" instead of the report.
    #[arg(long, conflicts_with = "write")]
    not_met: bool,
    /// Write reports/<cell>.md with its provenance line and the cell's rows into FIGURES.md,
    /// every file after every cell is measured (the command that regenerates them).
    #[arg(long)]
    write: bool,
    /// Compare the cell with a Verilog model written from its function statement instead of its
    /// committed view (for a cell whose view is not committed yet).
    #[arg(long)]
    function_model: bool,
    /// The sizing method's speedup instead: each cell sized, drawn and extracted in both profiles
    /// of spec [mc] compare_profiles, on one bench (reports/sizing.md; with --write, every cell
    /// built in both profiles at once).
    #[arg(long, conflicts_with_all = ["not_met", "function_model", "profile"])]
    speedup: bool,
    /// Parallel ngspice runs of the Monte Carlo [default: SKAFF_WORKERS, else the machine's cores].
    #[arg(long, value_name = "N", value_parser = positive_count)]
    workers: Option<usize>,
}

/// A count of at least 1 (workers, runs).
fn positive_count(s: &str) -> std::result::Result<usize, String> {
    s.parse().ok().filter(|n: &usize| *n > 0).ok_or_else(|| "not a positive count".to_string())
}

/// The profile and supply of a command that takes --profile or --vdd (clap lets only one
/// through): --vdd alone picks the profile at that supply, --profile (or the default) gives its vdd.
fn profile_and_vdd(spec: &Spec, profile: Option<&str>, vdd: Option<f64>) -> Result<(String, f64)> {
    match vdd {
        Some(v) => {
            let (name, _) = spec.profiles.iter().find(|(_, p)| (p.vdd - v).abs() < 1e-9).ok_or_else(|| {
                let known: Vec<String> = spec.profiles.iter().map(|(n, p)| format!("{n} {} V", p.vdd)).collect();
                Error::Input(format!("--vdd {v}: no profile at this supply (profiles: {})", known.join(", ")))
            })?;
            Ok((name.clone(), v))
        }
        None => {
            let name = profile.unwrap_or(DEFAULT_PROFILE);
            Ok((name.to_string(), spec.profile(name)?.vdd))
        }
    }
}

fn workers_or_default(workers: Option<usize>) -> usize {
    workers.unwrap_or_else(skaff::characterization::default_workers)
}

fn run(cli: Cli) -> Result<()> {
    match cli.command {
        Command::Alpha(a) => cmd_alpha(&a),
        Command::Size(a) => cmd_size(&a),
        Command::Draw(a) => cmd_draw(&a),
        Command::Views(a) => cmd_views(&a),
        Command::Characterize(a) => cmd_characterize(&a),
        Command::Mc(a) => cmd_mc(&a),
        Command::Report(a) => cmd_report(&a),
        Command::Block { step } => skaff::block::cli(&step),
    }
}

/// `skaff alpha`: stack factor alpha, fitted and closed form.
fn cmd_alpha(args: &AlphaArgs) -> Result<()> {
    use skaff::sizing::{alpha, bench::Bias};
    let spec = Spec::load()?;
    let device = args.device.as_str();
    let mos = alpha::device_mos(&spec, device)?;
    // Any supply is allowed here: --vdd need not be a profile's.
    let vdd = match args.vdd {
        Some(v) => v,
        None => profile_and_vdd(&spec, args.profile.as_deref(), None)?.1,
    };
    let corner = args.corner.as_str();
    let bias = Bias { vdd, models: alpha::corner_models(corner)?, temp_c: 25.0 };
    let kit = skaff::kit::Kit::find(&spec)?;
    let dir = skaff::spec::repo_root().join(format!("build/sizing/alpha/{device}_{vdd}_{corner}"));
    let report = alpha::alpha(&spec, &kit, mos, &bias, &dir)?;
    print!("{}", report.table());
    Ok(())
}

/// `skaff size`: the widths; --cdl also writes the CDL of the sizing model.
fn cmd_size(args: &SizeArgs) -> Result<()> {
    let spec = Spec::load()?;
    let (cell, profile) = (args.cell.as_str(), args.profile.as_str());
    // Bad names are reported before the kit is looked for: the cell, then the profile.
    let circuit = skaff::cells::circuit(cell)?;
    spec.profile(profile)?;
    let kit = skaff::kit::Kit::find(&spec)?;
    let dir = skaff::spec::repo_root().join(format!("build/sizing/{cell}/{profile}"));
    let sizing = skaff::sizing::size(&spec, &kit, cell, profile, &dir)?;
    let measures = skaff::sizing::measure(&spec, &kit, &sizing, &dir.join("measure"))?;
    print!("{}", sizing.table(&measures));
    if let Some(path) = &args.cdl {
        let t = skaff::layout::template::Template::load()?;
        let text = skaff::views::cdl::write_cdl(&spec, &circuit, &sizing, &t);
        skaff::views::write_atomic(path, &text)?;
        println!("wrote {}", path.display());
    }
    Ok(())
}

/// `skaff draw`: the GDS of each cell from its layout source.
fn cmd_draw(args: &DrawArgs) -> Result<()> {
    let spec = Spec::load()?;
    let profile = args.profile.as_str();
    let cells: Vec<&str> = if args.cell == "all" { skaff::cells::CELLS.to_vec() } else { vec![args.cell.as_str()] };
    for c in &cells {
        skaff::cells::circuit(c)?;
    }
    spec.profile(profile)?;
    let kit = skaff::kit::Kit::find(&spec)?;
    for c in cells {
        let dir = skaff::spec::repo_root().join(format!("build/sizing/{c}/{profile}"));
        let drawn = skaff::layout::draw_cell(&spec, &kit, c, profile, &dir)?;
        let path = skaff::layout::write_gds(&spec, &drawn, &args.out)?;
        println!("wrote {}", path.display());
    }
    Ok(())
}

/// `skaff views`: the cell's views into cells/<cell>/<profile>/ (or -o).
fn cmd_views(args: &ViewsArgs) -> Result<()> {
    let spec = Spec::load()?;
    let (cell, profile) = (args.cell.as_str(), args.profile.as_str());
    skaff::cells::circuit(cell)?;
    spec.profile(profile)?;
    let out = args.out.clone().unwrap_or_else(|| skaff::views::view_dir(cell, profile));
    let workers = workers_or_default(args.workers);
    let kit = skaff::kit::Kit::find(&spec)?;
    let t0 = std::time::Instant::now();
    let searches = if args.fresh { skaff::views::Searches::Fresh } else { skaff::views::Searches::From(out.clone()) };
    if matches!(args.only, Only::All | Only::Layout | Only::Untimed) {
        for p in skaff::views::write_layout_views(&spec, &kit, cell, profile, &out)? {
            println!("wrote {}", p.display());
        }
    }
    if args.only == Only::Untimed {
        println!("wrote {}", skaff::views::write_untimed_verilog(&spec, cell, &out)?.display());
    }
    if args.only == Only::Verilog {
        println!("wrote {}", skaff::views::write_timed_verilog(&spec, &kit, cell, profile, workers, &out, &searches)?.display());
    }
    if matches!(args.only, Only::All | Only::Timing) {
        for p in skaff::views::write_timing_views(&spec, &kit, cell, profile, workers, &out, &searches)? {
            println!("wrote {}", p.display());
        }
    }
    println!("views of {cell} ({profile}) in {:.1} s", t0.elapsed().as_secs_f64());
    Ok(())
}

/// `skaff characterize`: one corner, the Liberty text on stdout.
fn cmd_characterize(args: &CharacterizeArgs) -> Result<()> {
    let spec = Spec::load()?;
    let (cell, corner, profile) = (args.cell.as_str(), args.corner.as_str(), args.profile.as_str());
    spec.cell(cell)?;
    spec.corner(corner)?;
    spec.profile(profile)?;
    let kit = skaff::kit::Kit::find(&spec)?;
    let root = skaff::views::characterization_root(profile);
    let netlist = if args.schematic {
        skaff::characterization::netlist_source::sized_schematic(&spec, &kit, cell, profile, &root.join(cell))?
    } else {
        skaff::characterization::netlist_source::for_cell(&spec, &kit, cell, profile, &root.join(cell))?
    };
    let searches = if args.fresh { skaff::views::Searches::Fresh } else { skaff::views::Searches::From(skaff::views::view_dir(cell, profile)) };
    let accuracy = skaff::characterization::Accuracy { step: args.step_scale, settle: args.settle_scale };
    let ch = skaff::views::characterize_corner(&spec, &kit, cell, &netlist, corner, workers_or_default(args.workers), &root, &searches, accuracy)?;
    // With its provenance: the netlist characterized and the settings, whichever they were.
    let subject = skaff::provenance::Subject::liberty(cell, profile, corner);
    print!("{}", skaff::views::stamped(&spec, &kit, &subject, &netlist, accuracy, &skaff::views::liberty::write(&spec, &ch)?)?);
    // The benchmark: what the corner cost (README: "characterization cost").
    eprintln!("{}", ch.cost_line());
    Ok(())
}

/// `skaff mc`: Monte Carlo of the extracted cell (or of its kit peer with --peer) under mismatch.
/// `skaff mc <cell> --record`: the gate's runs, its record written whole (or not at all), and
/// the gate's verdict as the exit status.
#[allow(clippy::too_many_arguments)]
fn write_mc_record(spec: &Spec, kit: &skaff::kit::Kit, cell: &str, profile: &str, ex: &skaff::signoff::extract::Extracted, f: &skaff::ff::Function, model: &skaff::signoff::function::VerilogModel, opts: &skaff::mc::McOptions, dir: &std::path::Path) -> Result<()> {
    use skaff::mc::{self, record};
    let root = skaff::spec::repo_root();
    let netlist = std::fs::read_to_string(&ex.spice).map_err(|e| Error::Input(format!("{}: {e}", ex.spice.display())))?;
    let inputs = record::inputs(&root, spec, kit, cell, profile, &netlist)?;
    let o = mc::McOptions { runs: spec.mc.runs as usize, seed: spec.mc.seed, stimulus: mc::McStimulus::Gate, ..opts.clone() };
    let result = mc::run(kit, ex, f, model, &mc::corner(spec, spec.mc.vdd), &o, dir)?;
    let path = root.join(record::rel_path(spec, cell, profile));
    skaff::views::write_atomic(&path, &record::write(spec, cell, profile, &result, &inputs))?;
    println!("{}
  record: {}", result.summary(), path.display());
    result.gate(spec.mc.failures_allowed)?;
    println!("  gate: {} failures, {} allowed: pass", result.failures(), spec.mc.failures_allowed);
    Ok(())
}

fn cmd_mc(args: &McArgs) -> Result<()> {
    use skaff::signoff::{extract, function::VerilogModel};
    use skaff::{kit::Kit, mc, spec};
    let spec = Spec::load()?;
    let cell = args.cell.as_str();
    spec.cell(cell)?;
    let (profile, vdd) = profile_and_vdd(&spec, args.profile.as_deref(), args.vdd)?;
    let gate_profile = mc::record::gate_profile(&spec)?;
    if args.record && profile != gate_profile {
        return Err(Error::Input(format!("--record: the gate holds the cells of {gate_profile} (spec [mc] vdd), not {profile}")));
    }
    let peer = match &args.peer {
        Some(name) => {
            let columns = skaff::report::kit::comparisons(&spec, cell)?;
            let names: Vec<String> = columns.iter().map(|c| c.name.clone()).collect();
            Some(columns.into_iter().find(|c| c.name == *name).ok_or_else(|| Error::Input(format!("--peer {name}: not a kit column of {cell}'s report ({})", names.join(", "))))?)
        }
        None => None,
    };
    let workers_default = std::env::var("SKAFF_WORKERS").ok().and_then(|v| v.parse().ok()).unwrap_or(2);
    let opts = mc::McOptions {
        runs: args.runs.unwrap_or(spec.mc.runs as usize),
        seed: args.seed.unwrap_or(spec.mc.seed),
        workers: args.workers.unwrap_or(workers_default),
        plant: None,
        stimulus: mc::McStimulus::Report,
    };
    // The spread is of the release cell (a kit column has no Liberty of ours to start from).
    let spread = !args.no_setup_hold && peer.is_none();
    if spread {
        mc::check_spread_runs(args.setup_hold_runs)?;
    }
    let kit = Kit::find(&spec)?;
    let root = spec::repo_root();
    let (extracted, function, model, dir) = match peer {
        Some(c) => {
            let dir = root.join("build/mc").join(&c.name);
            let (ex, model) = skaff::report::kit::extract_circuit(&spec, &kit, &c, &dir.join("kit"))?;
            (ex, c.function, model, dir)
        }
        None => {
            let top = spec.cell_name(cell);
            let dir = root.join("build/mc").join(&top);
            let gds = match &args.gds {
                Some(g) => g.clone(),
                // The layout as its source draws it now.
                None => {
                    let drawn = skaff::layout::draw_cell(&spec, &kit, cell, &profile, &dir.join("sizing"))?;
                    skaff::layout::write_gds(&spec, &drawn, &dir.join("gds"))?
                }
            };
            let extracted = extract::extract_for_bench(&spec, &kit, &gds, &top, &dir.join("extract"))?;
            let function = skaff::cells::function(cell)?;
            let model = if args.function_model { VerilogModel::from_function(&function, &top, &dir.join("verilog"))? } else { VerilogModel::cell_view(&spec, cell, &profile)? };
            (extracted, function, model, dir)
        }
    };
    let corner = mc::corner(&spec, vdd);
    if args.record {
        return write_mc_record(&spec, &kit, cell, &profile, &extracted, &function, &model, &opts, &dir.join("record"));
    }
    let result = match mc::run(&kit, &extracted, &function, &model, &corner, &opts, &dir.join("runs")) {
        Err(Error::NoKitMismatch(s)) if std::env::var("CI").as_deref() != Ok("true") => {
            println!("nokit-mismatch: {s}");
            return Ok(());
        }
        r => r?,
    };
    println!("{}", result.summary());
    if spread {
        let o = mc::SpreadOptions { runs: args.setup_hold_runs, seed: opts.seed, workers: opts.workers };
        let s = mc::setup_hold_spread(&spec, &kit, cell, &profile, &extracted, &corner, &o, &dir.join("setup_hold"))?;
        println!("{}", s.summary());
    }
    result.gate(spec.mc.failures_allowed)?;
    println!("  gate: {} failures, {} allowed: pass", result.failures(), spec.mc.failures_allowed);
    Ok(())
}

/// `skaff report`: every figure of reports/<cell>.md measured now, the report on stdout (or
/// the cell's rows of FIGURES.md's "Figures not yet met" with --not-met; or both written, each
/// with its provenance, with --write).
fn cmd_report(args: &ReportArgs) -> Result<()> {
    if args.speedup {
        return cmd_speedup(args);
    }
    let spec = Spec::load()?;
    let profile = args.profile.as_str();
    for cell in &args.cells {
        skaff::cells::circuit(cell)?;
        spec.cell(cell)?;
    }
    spec.profile(profile)?;
    if args.write && args.function_model {
        return Err(Error::Input("--write reports the committed Verilog view; --function-model is for a cell without one".into()));
    }
    let kit = skaff::kit::Kit::find(&spec)?;
    let root = skaff::spec::repo_root();
    let dir = if args.cells.len() == 1 { root.join("build/report").join(&args.cells[0]) } else { root.join("build/report/cells") };
    let model = if args.function_model { skaff::report::CellModel::FromFunction } else { skaff::report::CellModel::View };
    let measured = skaff::report::measure_cells(&spec, &kit, &args.cells, profile, workers_or_default(args.workers), model, &dir)?;
    if !args.write {
        for m in &measured {
            if args.not_met {
                print!("{}", skaff::report::rows_text(&skaff::report::not_met(m)).render());
            } else {
                print!("{}", skaff::report::report(&spec, m).render());
            }
        }
        return Ok(());
    }
    // Every text first, then the files: an error leaves no file half-written.
    let figures_path = root.join("FIGURES.md");
    let mut figures = std::fs::read_to_string(&figures_path).map_err(|e| Error::Input(format!("{}: {e}", figures_path.display())))?;
    let mut files = Vec::new();
    for m in &measured {
        let subject = skaff::provenance::Subject::report(&m.cell, profile);
        let netlist = std::fs::read_to_string(&m.ours().extracted.spice)?;
        let src = skaff::provenance::Sources { root: &root, spec: &spec, kit: &kit, netlist: &netlist, accuracy: Default::default(), models_memo: None };
        let inputs = skaff::provenance::inputs(&src, &subject)?;
        let rows = skaff::report::rows_text(&skaff::report::not_met(m)).render();
        let text = skaff::provenance::stamp(&subject, &skaff::report::report(&spec, m).render(), &inputs, Some(&rows))?;
        figures = skaff::provenance::replace_rows(&figures, &m.cell, &rows)?;
        files.push((root.join(subject.rel_path(&spec)), text));
    }
    files.push((figures_path, figures));
    for (path, text) in files {
        skaff::views::write_atomic(&path, &text)?;
        println!("wrote {}", path.display());
    }
    Ok(())
}

/// `skaff report --speedup`: reports/sizing.md measured now, on stdout (or written with its
/// provenance and its rows of FIGURES.md with --write).
fn cmd_speedup(args: &ReportArgs) -> Result<()> {
    let spec = Spec::load()?;
    for cell in &args.cells {
        skaff::cells::circuit(cell)?;
        spec.cell(cell)?;
    }
    let (_, method) = skaff::speedup::profiles(&spec)?;
    let root = skaff::spec::repo_root();
    if args.write {
        let all = skaff::speedup::compared_cells(&root, &spec)?;
        if args.cells != all {
            return Err(Error::Input(format!("--speedup --write writes {} for every cell built in both compared profiles, in this order: {} (given: {})", skaff::speedup::REPORT, all.join(" "), args.cells.join(" "))));
        }
    }
    let kit = skaff::kit::Kit::find(&spec)?;
    let measured = skaff::speedup::measure(&spec, &kit, &args.cells, workers_or_default(args.workers), &skaff::speedup::run_dir(&root))?;
    let text = skaff::speedup::report(&spec, &measured)?.render();
    let rows = skaff::report::rows_text(&skaff::speedup::not_met(&spec, &measured)?).render();
    if !args.write {
        print!("{text}");
        if !rows.is_empty() {
            print!("\nRows of FIGURES.md:\n{rows}");
        }
        return Ok(());
    }
    // Every text first, then the files: an error leaves no file half-written.
    let mut netlists = std::collections::BTreeMap::new();
    for m in &measured {
        for t in &m.twins {
            netlists.insert((m.cell.clone(), t.profile.clone()), std::fs::read_to_string(&t.extracted.spice)?);
        }
    }
    let subject = skaff::provenance::Subject::speedup(&args.cells, &method);
    let inputs = skaff::provenance::speedup_inputs(&root, &spec, &kit, &subject, &netlists)?;
    let stamped = skaff::provenance::stamp(&subject, &text, &inputs, Some(&rows))?;
    let figures_path = root.join("FIGURES.md");
    let figures = std::fs::read_to_string(&figures_path).map_err(|e| Error::Input(format!("{}: {e}", figures_path.display())))?;
    let figures = skaff::provenance::replace_rows(&figures, skaff::speedup::ROWS_KEY, &rows)?;
    let mut files = vec![(root.join(skaff::speedup::REPORT), stamped), (figures_path, figures)];
    // Each cell's report shows its table in its section beside the reference sizing (its own
    // provenance leaves that section out).
    for cell in &args.cells {
        let path = root.join("reports").join(format!("{cell}.md"));
        if let Ok(report) = std::fs::read_to_string(&path) {
            files.push((path, skaff::speedup::replace_report_section(&spec, &report, &spec.cell_name(cell), &text)?));
        }
    }
    for (path, text) in files {
        skaff::views::write_atomic(&path, &text)?;
        println!("wrote {}", path.display());
    }
    Ok(())
}

fn main() -> ExitCode {
    // clap prints help (exit 0) or its own error (exit 2) and exits here.
    let cli = Cli::parse();
    match run(cli) {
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
