//! reports/<cell>.md and the cell's rows of FIGURES.md's "Figures not yet met": every figure
//! measured here in one run and printed from here (`skaff report <cell>`, `--not-met`).
//! tests/report.rs compares both committed texts with a fresh run (text::Text::misses): each
//! figure within the Liberty gate (spec [gates] liberty_rel), each count exactly, every other
//! word as printed.
//!
//! Measured for the cell and its kit columns (report::kit: its named peer and its like-for-like
//! equivalent, kit cells wired as one where synthesis needs two), all extracted by Magic the same
//! way, on benches written from each one's function statement (report::bench):
//! - area: the drawn width and the template's height; a kit cell's SIZE in the kit's LEF, the sum
//!   of its cells' widths for cells wired as one;
//! - clk-to-Q, energy per clock and leakage at the profile's supply and at 1.2 V (every column in
//!   one deck, each on its own supply);
//! - setup on each synchronous input, both edges, at the profile's supply: a push-out search at
//!   one table point, the same for every column;
//! - Monte Carlo at the spec's [mc] corner (crate::mc): the cell at the spec's runs (the run
//!   whose seeds CI's Monte Carlo gate draws again on its own stimulus) and each kit column at PEER_MC_RUNS; the cell's setup
//!   and hold spread (mc::setup_hold_spread) at mc::MIN_SPREAD_RUNS draws;
//! - the extracted function at the spec's slow corner (crate::signoff::function);
//! - the stacks' equivalent widths (crate::sizing::measure, as `skaff size` prints them) and the
//!   NMOS current per um at a few widths.
//!
//! A figure not met (FIGURES.md): a stack off the method's width by over STACK_MATCH_REL, and a
//! clk-to-Q or setup of the cell slower or longer than a kit column's. report::notes holds what
//! the texts say in words about each cell.

pub mod bench;
pub mod kit;
pub mod notes;
pub mod text;

use crate::characterization::pool::Pool;
use crate::error::{Error, Result};
use crate::ff::Function;
use crate::kit::Kit;
use crate::mc::{self, McOptions, McResult, Spread, SpreadOptions};
use crate::netlist::Mos;
use crate::signoff::extract::{self, Extracted};
use crate::signoff::function::{self, BenchCorner, FunctionReport, VerilogModel};
use crate::sizing::{self, bench as sizing_bench, Sizing, StackMeasure};
use crate::spec::Spec;
pub use bench::BenchFigures;
use bench::{Drive, OnBench, Setup, SetupPoint};
pub use kit::{kit_cell_function, KitCircuit};
use std::path::{Path, PathBuf};
use text::{decimals_for, Figure, Text};

/// Runs of a kit column's Monte Carlo: a reference beside the cell, not a gate.
pub const PEER_MC_RUNS: usize = 30;

/// A stack is listed as not met when its equivalent width is further than this from the one
/// the method predicts. The spec sets no limit; 5% keeps rounding of the unit widths out.
const STACK_MATCH_REL: f64 = 0.05;

/// Widths (um) at which the NMOS current per um is compared with a 1 um device's.
const PER_UM_WIDTHS: [f64; 2] = [0.3, 2.0];

/// The FIGURES.md heading of the figures not met.
pub const NOT_MET: &str = "Figures not yet met";

/// What a column is.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Role {
    /// The cell drawn here.
    Ours,
    /// The spec's kit_peer.
    Peer,
    /// What synthesis builds from kit cells for the same function (report::kit).
    LikeForLike,
    /// Both: the named peer, wired as synthesis would wire it (report::kit).
    PeerAndLikeForLike,
}

/// One column of the report: the cell or a kit circuit.
#[derive(Clone, Debug)]
pub struct Side {
    pub name: String,
    pub role: Role,
    /// Widths of its cells (one for a single cell), um, and their height.
    pub widths_um: Vec<f64>,
    pub height_um: f64,
    pub extracted: Extracted,
    pub function: Function,
    /// One a supply of bench::supplies.
    pub benches: Vec<BenchFigures>,
    /// One a synchronous input and edge (bench::setup_searches), at the profile's supply.
    pub setups: Vec<Setup>,
    pub mc: McResult,
    /// The Monte Carlo's folder: w<k>/ holds each run's deck and its ngspice output.
    pub mc_dir: PathBuf,
    /// The setup and hold spread under the same draws (the cell only).
    pub spread: Option<Spread>,
    pub slow: FunctionReport,
}

impl Side {
    pub fn width_um(&self) -> f64 {
        self.widths_um.iter().sum()
    }
    pub fn area_um2(&self) -> f64 {
        self.width_um() * self.height_um
    }
    /// The setup of `pin` on an edge, s (None: the side has no such input).
    pub fn setup_s(&self, pin: &str, rising: bool) -> Option<f64> {
        self.setups.iter().find(|s| s.search.pin == pin && s.search.rising == rising).map(|s| s.setup_s)
    }
}

#[derive(Clone, Debug)]
pub struct Measured {
    pub cell: String,
    pub profile: String,
    /// The cell first, then its named peer and its like-for-like equivalent.
    pub sides: Vec<Side>,
    /// The kit circuits of the kit columns, in their order.
    pub kit: Vec<KitCircuit>,
    /// Sites of the drawn cell.
    pub sites: usize,
    pub sizing: Sizing,
    pub stacks: Vec<StackMeasure>,
    /// (width um, NMOS current per um over a 1 um device's), tt at the profile's VDD.
    pub per_um: Vec<(f64, f64)>,
    pub setup_point: SetupPoint,
    /// ngspice runs of the report (Monte Carlo, function checks, benches, setups; the sizing's
    /// not counted).
    pub simulations: usize,
}

impl Measured {
    pub fn ours(&self) -> &Side {
        &self.sides[0]
    }
    /// The kit columns.
    pub fn kits(&self) -> &[Side] {
        &self.sides[1..]
    }
}

/// Which Verilog model the cell's function check and Monte Carlo compare with.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum CellModel {
    /// The committed view, cells/<cell>/<profile>/<name>.v.
    View,
    /// A model written from the function statement (a cell whose view is not committed yet).
    FromFunction,
}

/// Measures every figure of the cell's report and rows, in `dir`, the cell's model its committed
/// Verilog view; `workers` parallel ngspice runs. Errors name the cell, the profile, the deck
/// or the tool at fault.
pub fn measure(spec: &Spec, kit: &Kit, cell: &str, profile: &str, workers: usize, dir: &Path) -> Result<Measured> {
    measure_with(spec, kit, cell, profile, workers, CellModel::View, dir)
}

/// `measure` with the cell's model chosen.
pub fn measure_with(spec: &Spec, kit: &Kit, cell: &str, profile: &str, workers: usize, model: CellModel, dir: &Path) -> Result<Measured> {
    Ok(measure_cells(spec, kit, &[cell.to_string()], profile, workers, model, dir)?.remove(0))
}

/// A cell of a run, drawn, sized and extracted.
struct Drawn {
    cell: String,
    function: Function,
    sizing: Sizing,
    stacks: Vec<StackMeasure>,
    width_nm: i64,
    extracted: Extracted,
    model: VerilogModel,
    kit: Vec<KitCircuit>,
}

/// A kit circuit of a run, extracted once for every cell that compares with it.
struct KitColumn {
    circuit: KitCircuit,
    dir: PathBuf,
    widths_um: Vec<f64>,
    height_um: f64,
    extracted: Extracted,
    model: VerilogModel,
}

/// One column of a cell's benches: its netlist and drive.
struct Column<'a> {
    extracted: &'a Extracted,
    drive: Drive,
}

/// The folder of a kit circuit under a run's kit/ folder: its name, and each wired pin and net
/// (the same kit cell is wired one way beside one cell and another way beside another).
fn kit_folder(c: &KitCircuit) -> String {
    let nets: Vec<String> = c.parts.iter().flat_map(|p| p.nets.iter().map(|(pin, net)| format!("-{pin}_{net}"))).collect();
    format!("{}{}", c.name, nets.concat())
}

/// Measures the reports of several cells together in `root` (root/<cell>/ for each cell,
/// root/kit/<circuit>/ for the kit circuits), `workers` ngspice runs in all, each step's jobs
/// of every cell sharing them. A kit circuit beside several cells (the same kit cells wired the
/// same way) is extracted, checked at the slow corner and run in Monte Carlo once: those depend
/// on the circuit alone. Each cell's delay, energy and leakage decks hold the cell and its own
/// kit columns, and its kit columns' setup windows come from them, so that a cell's figures do
/// not depend on which cells are measured with it.
pub fn measure_cells(spec: &Spec, kit: &Kit, cells: &[String], profile: &str, workers: usize, model: CellModel, root: &Path) -> Result<Vec<Measured>> {
    let supplies = bench::supplies(spec, profile)?;
    let vdd = spec.profile(profile)?.vdd;
    let site = crate::layout::template::Template::load()?.site;
    let pool = Pool::new(kit, &root.join("runs"), workers)?;

    // Each cell sized, drawn and extracted: one job a cell.
    let drawn = pool.run(cells, |_, cell| {
        let dir = root.join(cell);
        let circuit = crate::cells::circuit(cell)?;
        let function = crate::cells::function(cell)?;
        let top = spec.cell_name(cell);
        let kit_circuits = kit::comparisons(spec, cell)?;
        let sizing = sizing::size(spec, kit, cell, profile, &dir.join("sizing"))?;
        let stacks = sizing::measure(spec, kit, &sizing, &dir.join("sizing/measure"))?;
        let widths = sizing.widths().into_iter().collect();
        let layout = crate::layout::draw_with_widths(spec, cell, &circuit, &widths)?;
        if layout.width % site.width != 0 {
            return Err(Error::Input(format!("{top}: width {} nm is not a multiple of the site's {} nm", layout.width, site.width)));
        }
        let gds = crate::layout::write_gds(spec, &layout, &dir.join("gds"))?;
        let extracted = extract::extract_for_bench(spec, kit, &gds, &top, &dir.join(&top).join("extract"))?;
        extracted.require_pins(&function::bench_pins(&function))?;
        let model = match model {
            CellModel::View => VerilogModel::cell_view(spec, cell, profile)?,
            CellModel::FromFunction => VerilogModel::from_function(&function, &top, &dir.join(&top).join("verilog"))?,
        };
        Ok(Drawn { cell: cell.clone(), function, sizing, stacks, width_nm: layout.width, extracted, model, kit: kit_circuits })
    })?;
    let per_um = current_per_um(spec, kit, vdd, &root.join("per_um"))?;

    // The kit circuits of the run, each once.
    let mut circuits: Vec<KitCircuit> = Vec::new();
    for c in drawn.iter().flat_map(|d| &d.kit) {
        if !circuits.iter().any(|x| x.parts == c.parts) {
            circuits.push(c.clone());
        }
    }
    let kits = pool.run(&circuits, |_, c| {
        let dir = root.join("kit").join(kit_folder(c));
        let (extracted, model) = kit::extract_circuit(spec, kit, c, &dir)?;
        let (widths_um, height_um) = kit::sizes_um(kit, c)?;
        Ok(KitColumn { circuit: c.clone(), dir, widths_um, height_um, extracted, model })
    })?;
    let kit_of = |c: &KitCircuit| kits.iter().position(|k| k.circuit.parts == c.parts).expect("every kit circuit of the run is extracted");

    // Every cell's columns: the cell first, then its kit circuits in report::kit's order.
    let tags = ["a", "b", "c", "d", "e"];
    let mut columns: Vec<Vec<Column>> = Vec::new();
    for d in &drawn {
        let mut v = vec![Column { extracted: &d.extracted, drive: Drive::of(&d.extracted.cell, &d.function)? }];
        for c in &d.kit {
            let k = &kits[kit_of(c)];
            v.push(Column { extracted: &k.extracted, drive: Drive::of(&c.name, &c.function)? });
        }
        columns.push(v);
    }
    let on_bench: Vec<Vec<OnBench>> = columns.iter().map(|cols| cols.iter().zip(tags).map(|(c, tag)| OnBench { tag: tag.to_string(), cell: c.extracted, drive: &c.drive }).collect()).collect();

    // Delay, energy and leakage: one job a cell and supply.
    let jobs: Vec<(usize, usize)> = (0..cells.len()).flat_map(|i| (0..supplies.len()).map(move |s| (i, s))).collect();
    let figures = pool.run(&jobs, |w, &(i, s)| bench::run(kit, &on_bench[i], &supplies[s], &w.dir().join(&cells[i]).join(&supplies[s].corner.name)))?;
    // figures[i][s][column]
    let figures: Vec<Vec<Vec<BenchFigures>>> = (0..cells.len()).map(|i| jobs.iter().zip(&figures).filter(|((j, _), _)| *j == i).map(|(_, f)| f.clone()).collect()).collect();

    // Setup at the profile's supply: one job a cell, column and search.
    let point = SetupPoint::at(spec, &supplies[0])?;
    let mut jobs = Vec::new();
    for (i, cols) in columns.iter().enumerate() {
        for (k, c) in cols.iter().enumerate() {
            for s in bench::setup_searches(&c.drive.function)? {
                jobs.push((i, k, s));
            }
        }
    }
    let found = pool.run(&jobs, |w, (i, k, s)| {
        let b = &figures[*i][0][*k];
        bench::setup(kit, &on_bench[*i][*k], &point, b.rise_s.max(b.fall_s), s, w.dir())
    })?;

    // The function at the spec's slow corner: one job each cell and each kit circuit.
    let slow = function::functional_corners(spec, profile)?.remove(1);
    let checks: Vec<(&Extracted, &Function, &VerilogModel, PathBuf)> = drawn
        .iter()
        .map(|d| (&d.extracted, &d.function, &d.model, root.join(&d.cell).join(format!("function_{}_{}", d.extracted.cell, slow.name))))
        .chain(kits.iter().map(|k| (&k.extracted, &k.circuit.function, &k.model, k.dir.join(format!("function_{}", slow.name)))))
        .collect();
    let slow_reports = pool.run(&checks, |_, (ex, f, model, dir)| function::check(kit, ex, f, model, &slow, dir))?;

    // Monte Carlo: each cell at the spec's runs, each kit circuit at PEER_MC_RUNS.
    let mc_corner = mc::corner(spec, spec.mc.vdd);
    let mc_one = |ex: &Extracted, f: &Function, model: &VerilogModel, runs: usize, mc_dir: &Path| -> Result<McResult> {
        // Outputs of an earlier run with more runs must not sit beside these.
        if mc_dir.exists() {
            std::fs::remove_dir_all(mc_dir)?;
        }
        let opts = McOptions { runs, seed: spec.mc.seed, workers, plant: None, stimulus: Default::default() };
        mc::run(kit, ex, f, model, &mc_corner, &opts, mc_dir)
    };
    // Each cell at the spec's runs, with the spread of its setup and hold under the same draws.
    let mut ours_mc = Vec::new();
    for d in &drawn {
        let mc_dir = root.join(&d.cell).join("mc").join(&d.extracted.cell);
        let mc = mc_one(&d.extracted, &d.function, &d.model, spec.mc.runs as usize, &mc_dir)?;
        let o = SpreadOptions { runs: mc::MIN_SPREAD_RUNS, seed: spec.mc.seed, workers };
        let spread = mc::setup_hold_spread(spec, kit, &d.cell, profile, &d.extracted, &mc_corner, &o, &root.join(&d.cell).join("mc_setup_hold").join(&d.extracted.cell))?;
        ours_mc.push((mc, mc_dir, spread));
    }
    let mut kit_mc = Vec::new();
    for k in &kits {
        let mc_dir = k.dir.join("mc");
        kit_mc.push((mc_one(&k.extracted, &k.circuit.function, &k.model, PEER_MC_RUNS, &mc_dir)?, mc_dir));
    }

    let mut out = Vec::new();
    for (i, d) in drawn.iter().enumerate() {
        let setups_of = |k: usize| jobs.iter().zip(&found).filter(|((j, c, _), _)| *j == i && *c == k).map(|(_, s)| s.clone()).collect::<Vec<_>>();
        let benches_of = |k: usize| figures[i].iter().map(|per_supply| per_supply[k].clone()).collect::<Vec<_>>();
        let (mc, mc_dir, spread) = ours_mc[i].clone();
        let spread_runs = spread.search_runs as usize;
        let mut sides = vec![Side {
            name: d.extracted.cell.clone(),
            role: Role::Ours,
            widths_um: vec![geom::um(d.width_nm)],
            height_um: geom::um(site.height),
            extracted: d.extracted.clone(),
            function: d.function.clone(),
            benches: benches_of(0),
            setups: setups_of(0),
            mc,
            mc_dir,
            spread: Some(spread),
            slow: slow_reports[i].clone(),
        }];
        for (k, c) in d.kit.iter().enumerate() {
            let x = kit_of(c);
            let kc = &kits[x];
            let (mc, mc_dir) = kit_mc[x].clone();
            sides.push(Side {
                name: c.name.clone(),
                role: c.role,
                widths_um: kc.widths_um.clone(),
                height_um: kc.height_um,
                extracted: kc.extracted.clone(),
                function: c.function.clone(),
                benches: benches_of(k + 1),
                setups: setups_of(k + 1),
                mc,
                mc_dir,
                spread: None,
                slow: slow_reports[cells.len() + x].clone(),
            });
        }
        // ngspice runs behind the cell's figures, a shared kit circuit's counted for each cell.
        let simulations = 2 * supplies.len() + spread_runs + sides.iter().map(|s| s.setups.iter().map(|x| x.runs).sum::<usize>() + 1 + s.mc.runs.len()).sum::<usize>();
        let sites = (d.width_nm / site.width) as usize;
        out.push(Measured {
            cell: d.cell.clone(),
            profile: profile.to_string(),
            sides,
            kit: d.kit.clone(),
            sites,
            sizing: d.sizing.clone(),
            stacks: d.stacks.clone(),
            per_um: per_um.clone(),
            setup_point: point.clone(),
            simulations,
        });
    }
    Ok(out)
}

/// NMOS current per um at PER_UM_WIDTHS over that of a 1 um device (the sizing bench).
fn current_per_um(spec: &Spec, kit: &Kit, vdd: f64, dir: &Path) -> Result<Vec<(f64, f64)>> {
    let widths: Vec<f64> = std::iter::once(1.0).chain(PER_UM_WIDTHS).collect();
    let chains: Vec<sizing_bench::Chain> = widths.iter().map(|&w| sizing_bench::Chain::single(Mos::N, w)).collect();
    let i = sizing_bench::chain_currents(spec, kit, dir, "per_um", &sizing_bench::Bias::typical(vdd), &chains)?;
    Ok(widths.iter().zip(&i).skip(1).map(|(&w, &c)| (w, c / w / i[0])).collect())
}

// ---------------------------------------------------------------------------------------
// The texts

fn pct(rel: f64) -> String {
    format!("{}", rel * 100.0)
}

/// ns at 0.3 V, ps at 1.2 V: (unit, scale from s).
fn delay_unit(b: &BenchFigures) -> (&'static str, f64) {
    if b.rise_s.max(b.fall_s) >= 1e-9 { ("ns", 1e9) } else { ("ps", 1e12) }
}

fn sig3(name: String, v: f64) -> Figure {
    Figure::measured(name, v, decimals_for(v, 3))
}

fn mos_name(m: Mos) -> &'static str {
    match m {
        Mos::N => "N",
        Mos::P => "P",
    }
}

/// The stacks of two or more devices, grouped by type and length: (type, devices in a stack,
/// stacks, the index of the one furthest from its predicted width).
fn stack_groups(m: &Measured) -> Vec<(Mos, usize, usize, usize)> {
    let mut groups: Vec<(Mos, usize, usize, usize)> = Vec::new();
    for (k, s) in m.sizing.stacks.iter().enumerate().filter(|(_, s)| s.n >= 2) {
        match groups.iter_mut().find(|g| g.0 == s.mos && g.1 == s.n) {
            Some(g) => {
                g.2 += 1;
                if m.stacks[k].diff_pct.abs() > m.stacks[g.3].diff_pct.abs() {
                    g.3 = k;
                }
            }
            None => groups.push((s.mos, s.n, 1, k)),
        }
    }
    groups.sort_by_key(|g| (g.0 == Mos::P, g.1));
    groups
}

/// A ratio of ours over a kit column's, or "-" where either is missing or not positive.
fn ratio_or_dash(name: String, a: Option<f64>, b: Option<f64>) -> (String, Vec<Figure>) {
    match (a, b) {
        (Some(x), Some(y)) if x > 0.0 && y > 0.0 => ("@".into(), vec![Figure::ratio(name, x, y)]),
        _ => ("-".into(), vec![]),
    }
}

/// One table row: the label, then each cell's template and figures.
fn row(t: &mut Text, label: &str, cells: Vec<(String, Vec<Figure>)>) {
    let mut template = format!("| {label} |");
    let mut figures = Vec::new();
    for (c, f) in cells {
        template += &if c.is_empty() { " |".to_string() } else { format!(" {c} |") };
        figures.extend(f);
    }
    t.line(&template, figures);
}

/// "a and b", "a, b and c".
fn and_list(items: &[String]) -> String {
    match items {
        [] => String::new(),
        [a] => a.clone(),
        [rest @ .., last] => format!("{} and {last}", rest.join(", ")),
    }
}

/// How a kit circuit is built, in words: "sg13g2_mux2_1 (A0 on Q, A1 on D, S on DE, X on
/// mux_x) and sg13g2_dfrbpq_1 (D on mux_x)".
fn built_from(c: &KitCircuit) -> String {
    let parts: Vec<String> = c
        .parts
        .iter()
        .map(|p| if p.nets.is_empty() { p.cell.clone() } else { format!("{} ({})", p.cell, p.nets.iter().map(|(pin, net)| net_words(pin, net)).collect::<Vec<_>>().join(", ")) })
        .collect();
    and_list(&parts)
}

/// A kit pin's net in words: "A0 on Q", "SCE tied low".
fn net_words(pin: &str, net: &str) -> String {
    match net {
        "VSS" => format!("{pin} tied low"),
        "VDD" => format!("{pin} tied high"),
        _ => format!("{pin} on {net}"),
    }
}

/// The synchronous inputs of the cell, in pin order.
fn sync_pins(m: &Measured) -> Vec<String> {
    m.ours().function.sync_pins().unwrap_or_default()
}

/// Where the new value of `pin` keeps the state (the setup is judged on Q staying).
fn keeps_state(f: &Function, pin: &str, rising: bool) -> bool {
    f.constraint_setting(pin, rising, true).map(|s| (if rising { s.next_if_high } else { s.next_if_low }) == s.iq).unwrap_or(false)
}

/// reports/<cell>.md.
pub fn report(spec: &Spec, m: &Measured) -> Text {
    let a = m.ours();
    let kits = m.kits();
    let an = a.name.as_str();
    let names: Vec<String> = kits.iter().map(|k| k.name.clone()).collect();
    let mut t = Text::default();
    t.text(&format!("# {an} ({}) beside the kit's {}\n\n", m.profile, and_list(&names)));
    t.text(&format!(
        "Written by `skaff report {} --write`. CI checks it by its provenance line (tests/provenance.rs:\n\
         its inputs and figures unchanged); `make release-check` runs it anew and fails when a figure here\n\
         is more than {}% from the fresh run (spec [gates] liberty_rel; twice that for a ratio), a count\n\
         differs, or any other word. Every column is extracted by Magic (parasitic {}) and run on the same benches,\n\
         tt, 25 C, Q loaded with {} fF:\n",
        m.cell,
        pct(spec.gates.liberty_rel),
        if a.extracted.rc { "R and C" } else { "C" },
        function::LOAD_FF
    ));
    for (k, c) in kits.iter().zip(&m.kit) {
        let outputs: Vec<String> = c.function.outputs.iter().map(|(o, _)| o.clone()).collect();
        let extra: Vec<String> = outputs.iter().filter(|o| !a.function.outputs.iter().any(|(p, _)| p == *o)).cloned().collect();
        let only = if extra.is_empty() { format!("{} only, as the cell", outputs.join(", ")) } else { format!("also has {}", extra.join(", ")) };
        let wired = |c: &KitCircuit| c.parts.iter().flat_map(|p| p.nets.iter().map(|(pin, net)| net_words(pin, net))).collect::<Vec<_>>();
        match k.role {
            Role::Peer if wired(c).is_empty() => t.text(&format!("- {}, the cell's named peer (spec kit_peer);\n", k.name)),
            Role::Peer => t.text(&format!("- {}, the cell's named peer (spec kit_peer), wired to do what the cell does:\n  {};\n", k.name, and_list(&wired(c)))),
            Role::PeerAndLikeForLike => t.text(&format!(
                "- {}, the cell's named peer (spec kit_peer) and also its like-for-like equivalent: what a\n  \
                 synthesis tool takes from the kit for next_state {} ({only}),\n  \
                 {}. The same kit circuit is both, so it is one column, not two.\n",
                k.name,
                a.function.next_state,
                and_list(&wired(c))
            )),
            _ if c.parts.len() == 1 => t.text(&format!(
                "- {}, its like-for-like equivalent: what a synthesis tool takes from the kit for next_state\n  {} ({only}){}.\n",
                k.name,
                c.function.next_state,
                if wired(c).is_empty() { String::new() } else { format!(", {}", and_list(&wired(c))) }
            )),
            _ => t.text(&format!(
                "- {}, its like-for-like equivalent: what a synthesis tool builds from kit cells for\n  \
                 next_state {}: {},\n  \
                 each extracted, wired as one cell and measured as one, so that setup on {} counts the path\n  \
                 through {}; its area is the sum of its cells'.\n",
                k.name,
                c.function.next_state,
                built_from(c),
                and_list(&sync_pins(m)),
                c.parts[0].cell
            )),
        };
    }
    t.text("\n");
    let header: Vec<String> = std::iter::once(an.to_string()).chain(names.iter().cloned()).chain(names.iter().map(|n| format!("ratio to {n}"))).collect();
    t.text(&format!("| figure | {} |\n|---|{}\n", header.join(" | "), "---|".repeat(header.len())));
    let blank = || (String::new(), vec![]);

    // Area.
    let mut cells = vec![(
        "@ x @ = @ um2 (@ sites, double height)".to_string(),
        vec![
            Figure::measured(format!("width, {an}"), a.width_um(), 2),
            Figure::measured(format!("height, {an}"), a.height_um, 2),
            Figure::measured(format!("area, {an}"), a.area_um2(), 1),
            Figure::count(format!("sites, {an}"), m.sites),
        ],
    )];
    for k in kits {
        let extra: Vec<String> = k.function.outputs.iter().map(|(o, _)| o.clone()).filter(|o| !a.function.outputs.iter().any(|(p, _)| p == o)).collect();
        let also = if extra.is_empty() { String::new() } else { format!(" (also has {})", extra.join(", ")) };
        let mut figs: Vec<Figure> = k.widths_um.iter().enumerate().map(|(i, w)| Figure::measured(format!("width {i}, {}", k.name), *w, 2)).collect();
        let widths = if k.widths_um.len() == 1 { "@".to_string() } else { format!("({})", vec!["@"; k.widths_um.len()].join(" + ")) };
        figs.push(Figure::measured(format!("height, {}", k.name), k.height_um, 2));
        figs.push(Figure::measured(format!("area, {}", k.name), k.area_um2(), 1));
        cells.push((format!("{widths} x @ = @ um2{also}"), figs));
    }
    for k in kits {
        cells.push(("@".into(), vec![Figure::ratio(format!("area ratio to {}", k.name), a.area_um2(), k.area_um2())]));
    }
    row(&mut t, "area", cells);

    // clk-to-Q.
    for (i, x) in a.benches.iter().enumerate() {
        let (unit, scale) = delay_unit(x);
        let v = x.vdd;
        let mut cells = vec![];
        for s in &m.sides {
            let b = &s.benches[i];
            cells.push((format!("@ / @ {unit}"), vec![Figure::measured(format!("clk-to-Q rise {v} V, {}", s.name), b.rise_s * scale, 1), Figure::measured(format!("clk-to-Q fall {v} V, {}", s.name), b.fall_s * scale, 1)]));
        }
        for k in kits {
            let y = &k.benches[i];
            cells.push(("@ / @".into(), vec![Figure::ratio(format!("clk-to-Q rise ratio {v} V to {}", k.name), x.rise_s, y.rise_s), Figure::ratio(format!("clk-to-Q fall ratio {v} V to {}", k.name), x.fall_s, y.fall_s)]));
        }
        row(&mut t, &format!("clk-to-Q rise / fall, {v} V"), cells);
    }

    // The other asynchronous inputs' arcs (dfrs_1's set), each supply.
    for (i, x) in a.benches.iter().enumerate() {
        let (unit, scale) = delay_unit(x);
        let v = x.vdd;
        for (pin, ours) in &x.arcs {
            let what = arc_name(a, pin);
            let kit_arc = |k: &Side| k.benches[i].arcs.iter().find(|(p, _)| p == pin).map(|(_, d)| *d);
            let mut cells = vec![(format!("@ {unit}"), vec![Figure::measured(format!("{what} {v} V, {an}"), ours * scale, 1)])];
            for k in kits {
                cells.push(match kit_arc(k) {
                    Some(d) => (format!("@ {unit}"), vec![Figure::measured(format!("{what} {v} V, {}", k.name), d * scale, 1)]),
                    None => ("-".into(), vec![]),
                });
            }
            for k in kits {
                cells.push(ratio_or_dash(format!("{what} ratio {v} V to {}", k.name), Some(*ours), kit_arc(k)));
            }
            row(&mut t, &format!("{what}, {v} V"), cells);
        }
    }

    // Setup, at the profile's supply.
    let p = &m.setup_point;
    let (unit, scale) = delay_unit(&a.benches[0]);
    for pin in sync_pins(m) {
        let v = p.corner.vdd;
        let mut cells = vec![];
        for s in &m.sides {
            match (s.setup_s(&pin, true), s.setup_s(&pin, false)) {
                (Some(r), Some(f)) => cells.push((
                    format!("@ / @ {unit}"),
                    vec![Figure::measured(format!("setup {pin} rise {v} V, {}", s.name), r * scale, 1), Figure::measured(format!("setup {pin} fall {v} V, {}", s.name), f * scale, 1)],
                )),
                _ => cells.push(("-".into(), vec![])),
            }
        }
        for k in kits {
            let (r, rf) = ratio_or_dash(format!("setup {pin} rise ratio {v} V to {}", k.name), a.setup_s(&pin, true), k.setup_s(&pin, true));
            let (f, ff) = ratio_or_dash(format!("setup {pin} fall ratio {v} V to {}", k.name), a.setup_s(&pin, false), k.setup_s(&pin, false));
            cells.push((if r == "-" && f == "-" { "-".into() } else { format!("{r} / {f}") }, rf.into_iter().chain(ff).collect()));
        }
        row(&mut t, &format!("setup on {pin} rise / fall, {v} V"), cells);
    }

    // Leakage and energy.
    for (i, x) in a.benches.iter().enumerate() {
        let v = x.vdd;
        let held = if i == 0 { " (mean of held states)" } else { "" };
        let mut cells: Vec<(String, Vec<Figure>)> = m.sides.iter().map(|s| ("@ pW".to_string(), vec![sig3(format!("leakage {v} V, {}", s.name), s.benches[i].leakage_w * 1e12)])).collect();
        cells.extend(kits.iter().map(|k| ("@".to_string(), vec![Figure::ratio(format!("leakage ratio {v} V to {}", k.name), x.leakage_w, k.benches[i].leakage_w)])));
        row(&mut t, &format!("leakage, {v} V{held}"), cells);
    }
    for (i, x) in a.benches.iter().enumerate() {
        let v = x.vdd;
        let mut cells: Vec<(String, Vec<Figure>)> = m
            .sides
            .iter()
            .map(|s| {
                let b = &s.benches[i];
                ("@ / @ fJ".to_string(), vec![sig3(format!("energy per clock Q held {v} V, {}", s.name), b.energy_idle_j * 1e15), sig3(format!("energy per clock Q toggling {v} V, {}", s.name), b.energy_toggle_j * 1e15)])
            })
            .collect();
        for k in kits {
            let y = &k.benches[i];
            cells.push((
                "@ / @".to_string(),
                vec![Figure::ratio(format!("energy per clock Q held ratio {v} V to {}", k.name), x.energy_idle_j, y.energy_idle_j), Figure::ratio(format!("energy per clock Q toggling ratio {v} V to {}", k.name), x.energy_toggle_j, y.energy_toggle_j)],
            ));
        }
        row(&mut t, &format!("energy per clock, {v} V, Q held / Q toggling"), cells);
    }

    // Monte Carlo.
    let mc_v = spec.mc.vdd;
    for (k, edge) in ["rise", "fall"].iter().enumerate() {
        let label = if k == 0 { format!("Monte Carlo {mc_v} V ({}, seed {}): clk-to-Q {edge}", spec.mc.models, spec.mc.seed) } else { format!("Monte Carlo {mc_v} V: clk-to-Q {edge}") };
        let mut cells = vec![];
        for s in &m.sides {
            let st = if k == 0 { s.mc.rise() } else { s.mc.fall() };
            let mut figs = vec![Figure::measured(mc_name("mean", edge, &s.name), st.mean, 1), Figure::measured(mc_name("sigma", edge, &s.name), st.sigma, 1)];
            if k == 0 {
                figs.push(Figure::count(format!("Monte Carlo runs with a clk-to-Q {edge}, {}", s.name), st.n));
            }
            cells.push((format!("@ +- @ ns{}", if k == 0 { " (@ runs)" } else { "" }), figs));
        }
        cells.extend(kits.iter().map(|_| blank()));
        row(&mut t, &label, cells);
    }
    // The setup and hold spread, the cell's only.
    if let Some(sp) = &a.spread {
        for setup in [true, false] {
            let kind = if setup { "setup" } else { "hold" };
            let mut figs = vec![];
            for rising in [true, false] {
                let c = sp.check(setup, rising);
                let st = c.stats_ns();
                figs.push(Figure::measured(format!("Monte Carlo {} mean, {an}", c.name()), st.mean, 1));
                figs.push(Figure::measured(format!("Monte Carlo {} sigma, {an}", c.name()), st.sigma, 1));
            }
            let runs = if setup {
                figs.push(Figure::count(format!("Monte Carlo setup and hold runs, {an}"), sp.seeds.len()));
                " (@ runs)"
            } else {
                ""
            };
            let mut cells = vec![(format!("@ +- @ / @ +- @ ns{runs}"), figs)];
            cells.extend(m.sides.iter().skip(1).chain(kits).map(|_| blank()));
            row(&mut t, &format!("Monte Carlo {mc_v} V: {kind} on {} rise / fall (Liberty bench)", sp.pin), cells);
        }
    }
    let mut cells: Vec<(String, Vec<Figure>)> = m
        .sides
        .iter()
        .map(|s| ("@ of @".to_string(), vec![Figure::count(format!("Monte Carlo failing runs, {}", s.name), s.mc.failures()), Figure::count(format!("Monte Carlo runs, {}", s.name), s.mc.runs.len())]))
        .collect();
    cells.push((format!("gate: {}", spec.mc.failures_allowed), vec![]));
    cells.extend(kits.iter().skip(1).map(|_| blank()));
    row(&mut t, &format!("Monte Carlo {mc_v} V: failing runs (failed captures, lost states, failed resets)"), cells);

    // The function at the slow corner.
    let c = &a.slow.corner;
    let mut cells = vec![];
    for s in &m.sides {
        let e = &s.slow.evaluation;
        let mut col = if s.slow.passed() { "pass".to_string() } else { "FAIL".to_string() };
        let mut figs = vec![];
        for (edge, v) in [("rise", e.tcq_rise_ns), ("fall", e.tcq_fall_ns)] {
            col += if edge == "rise" { ", " } else { " / " };
            match v {
                Some(ns) => {
                    col += "@";
                    figs.push(sig3(format!("clk-to-Q {edge} at {}, {}", c.name, s.name), ns / 1e3));
                }
                None => col += "-",
            }
        }
        cells.push((format!("{col} us"), figs));
    }
    cells.extend(kits.iter().map(|_| blank()));
    row(&mut t, &format!("function, {} {} V {} C (T = {})", c.models.trim_start_matches("mos_"), c.vdd, c.temp_c, period(c)), cells);

    // How each figure was measured.
    t.text(
        "\nDelay, energy and leakage: benches written from each column's function statement, every column in\n\
         one deck on its own supply (skaff::report::bench; tests/cases/report/ holds the hand-written decks\n\
         they reproduce for skaff_dfr_1 and sg13g2_dfrbp_1). Q held: two clocks with the inputs still at a\n\
         setting that keeps Q at 0; Q toggling: two clocks that capture 1 and then 0.\n",
    );
    for (pin, _) in &a.benches[0].arcs {
        t.text(&format!(
            "{}: after those clocks, with the clock still and {} released, {pin} is asserted; from\n\
             {pin}'s 50% to {}'s. Clock-to-Q, setup and energy are measured with {pin} released.\n",
            arc_name(a, pin),
            a.function.async_pins().ok().and_then(|v| v.first().map(|f| f.pin.clone())).unwrap_or_default(),
            a.function.outputs[0].0
        ));
    }
    t.line(
        &format!(
            "Setup: the offset of the input's 50% before the clock's 50% at which clk-to-Q grows by {}% over the\n\
             input settled long before, Q ending on the new value, as the Liberty defines it: {} V, clock and\n\
             input slew @ {unit} (the constraint axis' (1,1) point), {} fF on Q, {} bisection steps.",
            p.pushout * 100.0,
            p.corner.vdd,
            function::LOAD_FF,
            p.steps
        ),
        [Figure::measured("setup clock and input slew", p.clock_slew_s * scale, 0)],
    );
    let mut held = Vec::new();
    for pin in sync_pins(m) {
        for rising in [true, false] {
            if keeps_state(&a.function, &pin, rising) {
                held.push(format!("{pin} {}", if rising { "rising" } else { "falling" }));
            }
        }
    }
    if !held.is_empty() {
        t.text(&format!("Where the new value keeps Q ({}), Q must instead stay within {}% of VDD of its level.\n", and_list(&held), p.pushout * 100.0));
    }
    t.text(&format!(
        "Monte Carlo: the bench of `skaff mc` (`skaff mc {cell} --runs {} --seed {}`; each kit column with\n\
         `--peer <column> --runs {PEER_MC_RUNS}`); CI's Monte Carlo gate runs the same draws on a stimulus of\n\
         the events its verdict needs (tests/mc.rs). Function: the extracted-function bench at the spec's\n\
         slow corner.\n",
        spec.mc.runs,
        spec.mc.seed,
        cell = m.cell
    ));
    if let Some(sp) = &a.spread {
        let head = format!(
            "Setup and hold spread: the characterizer's own searches (its bench, 1 fF on Q, clk-to-Q of each\n\
             draw pushed out by {}%), at {}'s constraint point (1,1), on the seeds of the first @\n\
             runs",
            spec.liberty.constraint_pushout * 100.0,
            sp.corner
        );
        let nominal: Option<Vec<f64>> = [(true, true), (true, false), (false, true), (false, false)].iter().map(|&(setup, rising)| sp.check(setup, rising).nominal_s).collect();
        let mut figs = vec![Figure::count(format!("Monte Carlo setup and hold runs, {an}"), sp.seeds.len())];
        match nominal {
            Some(x) => {
                figs.extend(["setup rise", "setup fall", "hold rise", "hold fall"].iter().zip(x).map(|(name, v)| Figure::measured(format!("Liberty {name}, {an}"), v * 1e9, 1)));
                t.line(&format!("{head}; the committed Liberty has setup @ / @ ns and hold @ / @ ns there."), figs);
            }
            None => {
                t.line(&format!("{head}; no Liberty of the cell is committed at {} yet.", sp.corner), figs);
            }
        }
    }
    t.text("\n## What it shows\n");
    let low = 0;
    let v = a.benches[low].vdd;
    // Each edge against every kit column: "faster", "slower", or which is which.
    let cmp = |f: fn(&BenchFigures) -> f64| -> (Option<&'static str>, String) {
        let faster: Vec<String> = kits.iter().filter(|k| f(&a.benches[low]) < f(&k.benches[low])).map(|k| format!("{}'s", k.name)).collect();
        let slower: Vec<String> = kits.iter().filter(|k| f(&a.benches[low]) >= f(&k.benches[low])).map(|k| format!("{}'s", k.name)).collect();
        match (faster.is_empty(), slower.is_empty()) {
            (false, true) => (Some("faster"), String::new()),
            (true, false) => (Some("slower"), String::new()),
            _ => (None, format!("faster than {} and slower than {}", and_list(&faster), and_list(&slower))),
        }
    };
    let verdict = match (cmp(|b| b.rise_s), cmp(|b| b.fall_s)) {
        ((Some(r), _), (Some(f), _)) => format!("the rise is {r} and the fall {f} than every kit column's"),
        ((r, rw), (f, fw)) => format!("the rise is {} and the fall {}", r.map(|x| format!("{x} than every kit column's")).unwrap_or(rw), f.map(|x| format!("{x} than every kit column's")).unwrap_or(fw)),
    };
    let why = notes::clk_to_q(&m.cell).map(|w| format!(":\n  {w}")).unwrap_or_else(|| ".".into());
    t.text(&format!("- At {v} V {verdict}{why}\n"));
    let mut figs = vec![];
    let mut words = vec![];
    for k in kits {
        words.push(format!("@ of {}'s", k.name));
        figs.push(Figure::ratio(format!("leakage ratio {v} V to {}", k.name), a.benches[low].leakage_w, k.benches[low].leakage_w));
    }
    let mut devices = vec![];
    figs.push(Figure::count(format!("devices, {an}"), a.extracted.devices));
    for k in kits {
        devices.push("@".to_string());
        figs.push(Figure::count(format!("devices, {}", k.name), k.extracted.devices));
    }
    let leak_why = notes::leakage(&m.cell).map(|w| format!(", {w}")).unwrap_or_default();
    t.line(&format!("- Leakage at {v} V is {}: @ devices against {}{leak_why}.", and_list(&words), and_list(&devices)), figs);
    let groups = stack_groups(m);
    let widths: Vec<String> = groups.iter().map(|g| format!("@% {}", group_label(&groups, g))).collect();
    t.line(
        &format!(
            "- The stacks drawn by the method carry more current than the unit device they should match\n  \
             (equivalent width {}, see FIGURES.md): alpha is fitted on 1 um devices and current per um\n  \
             grows with width at {} V.",
            widths.join(", "),
            m.sizing.vdd
        ),
        groups.iter().map(|g| stack_percent(m, g)).collect::<Vec<_>>(),
    );
    let none_failed = if m.sides.iter().all(|s| s.mc.failures() == 0) { "No Monte Carlo run failed; s" } else { "S" };
    let mut figs = vec![];
    let mut words = vec![];
    for s in &m.sides {
        let (r, f) = (s.mc.rise(), s.mc.fall());
        figs.push(Figure::percent_of(format!("Monte Carlo sigma/mean rise, {}", s.name), r.sigma, r.mean));
        figs.push(Figure::percent_of(format!("Monte Carlo sigma/mean fall, {}", s.name), f.sigma, f.mean));
        if s.role != Role::Ours {
            words.push(format!("{}'s @% / @%", s.name));
        }
    }
    t.line(&format!("- {none_failed}igma/mean is @% (rise) and @% (fall); {}.", and_list(&words)), figs);
    for (template, counts) in notes::more(&m.cell) {
        let figs: Vec<Figure> = counts
            .iter()
            .map(|c| match *c {
                notes::Count::Sites => Figure::count(format!("site offsets, {an}"), m.sites),
            })
            .collect();
        t.line(&format!("- {template}"), figs);
    }
    // The comparison with the strong-inversion sizing of the same cell is measured once, for
    // every cell built in both compared profiles, in reports/sizing.md: its table of this cell,
    // copied from the committed report (crate::speedup::report_section).
    if let [_, method] = spec.mc.compare_profiles.as_slice() {
        if m.profile == *method {
            let sizing = std::fs::read_to_string(crate::spec::repo_root().join(crate::speedup::REPORT)).ok();
            match crate::speedup::report_section(spec, an, sizing.as_deref()) {
                Ok(section) => t.text(&section),
                Err(e) => t.text(&format!("\nNo comparison with the reference sizing: {e}\n")),
            };
        }
    }
    t
}

/// An asynchronous input's arc in words, from the side's statement: "SET_B to Q rise".
fn arc_name(s: &Side, pin: &str) -> String {
    let output = s.function.outputs.first().map(|(o, _)| o.clone()).unwrap_or_default();
    let forces = s.function.async_pins().unwrap_or_default().iter().find(|a| a.pin == pin).is_some_and(|a| a.forces());
    let rises = s.function.output_follows_state(&output).is_ok_and(|follows| follows == forces);
    format!("{pin} to {output} {}", if rises { "rise" } else { "fall" })
}

fn mc_name(what: &str, edge: &str, cell: &str) -> String {
    format!("Monte Carlo clk-to-Q {edge} {what}, {cell}")
}

/// The figure names of the Monte Carlo mean and sigma of `edge` ("rise" or "fall") of `cell`.
pub fn mc_figure_names(edge: &str, cell: &str) -> (String, String) {
    (mc_name("mean", edge, cell), mc_name("sigma", edge, cell))
}

/// 2000 us as "2 ms", 10 us as "10 us".
fn period(c: &BenchCorner) -> String {
    if c.period_us >= 1000.0 { format!("{} ms", c.period_us / 1000.0) } else { format!("{} us", c.period_us) }
}

/// "N" when the type has one group of stacks, else "N 2-stack".
fn group_label(groups: &[(Mos, usize, usize, usize)], g: &(Mos, usize, usize, usize)) -> String {
    if groups.iter().filter(|h| h.0 == g.0).count() == 1 { mos_name(g.0).to_string() } else { format!("{} {}-stack", mos_name(g.0), g.1) }
}

/// The group's worst stack: its measured equivalent width over the predicted, percent.
fn stack_percent(m: &Measured, g: &(Mos, usize, usize, usize)) -> Figure {
    let k = g.3;
    Figure::percent_over(format!("equivalent width over predicted, {} {}-stack of {}", mos_name(g.0), g.1, m.ours().name), m.stacks[k].measured_weq_um, m.sizing.stacks[k].predicted_weq_um)
}

/// A timing figure of the cell (`what` at `vdd`: "clk-to-Q rise", "setup on D fall") against the
/// kit columns that have it: the row of FIGURES.md when the cell is slower (longer) than any.
#[allow(clippy::too_many_arguments)]
fn timing_row(m: &Measured, what: &str, vdd: f64, key: &str, unit: &str, scale: f64, ours: f64, kits: &[(&str, f64)]) -> Option<Text> {
    let worse: Vec<&(&str, f64)> = kits.iter().filter(|(_, k)| ours > *k).collect();
    if worse.is_empty() {
        return None;
    }
    let an = &m.ours().name;
    let names: Vec<String> = worse.iter().map(|(n, _)| n.to_string()).collect();
    let targets: Vec<String> = worse.iter().map(|(n, _)| format!("{n} @ {unit}")).collect();
    let mut figs: Vec<Figure> = worse.iter().map(|(n, k)| Figure::measured(format!("{what} {vdd} V, {n}"), k * scale, 1)).collect();
    figs.push(Figure::measured(format!("{what} {vdd} V, {an}"), ours * scale, 1));
    let mut over = vec![];
    for (n, k) in &worse {
        if *k > 0.0 {
            over.push(format!("@% over {n}"));
            figs.push(Figure::percent_over(format!("{what} {vdd} V over {n}"), ours, *k));
        } else {
            over.push(format!("{n}'s at or below 0"));
        }
    }
    let why = notes::short(&m.cell, key).unwrap_or("not analysed yet.");
    let mut r = Text::default();
    r.push(
        &format!(
            "| {what} of {an} at {vdd} V tt, beside the kit's {} on the same bench (extracted, {} fF) | `skaff report {}` | no {} than the kit's: {} | @ {unit} ({}) | {why} |",
            and_list(&names),
            function::LOAD_FF,
            m.cell,
            if key.starts_with("setup") { "longer" } else { "slower" },
            targets.join(", "),
            over.join(", ")
        ),
        figs,
    );
    Some(r)
}

/// The cell's rows of FIGURES.md's "Figures not yet met", one text a row (no line end): its
/// stacks against the method, and each clk-to-Q and setup slower than a kit column's.
pub fn not_met(m: &Measured) -> Vec<Text> {
    let mut rows = Vec::new();
    let an = m.ours().name.as_str();
    let (cell, profile, vdd) = (m.cell.as_str(), m.profile.as_str(), m.sizing.vdd);

    let groups = stack_groups(m);
    if groups.iter().any(|g| m.stacks[g.3].diff_pct.abs() > STACK_MATCH_REL * 100.0) {
        let mut r = Text::default();
        r.text(&format!("| stack equivalent width of {an} at {profile} (the method sizes each stack to carry the unit device's current) | `skaff size {cell} --profile {profile}` | "));
        let targets: Vec<String> = groups.iter().map(|g| format!("{} {}-stack{} @ um", mos_name(g.0), g.1, if g.2 > 1 { "s" } else { "" })).collect();
        let unit = |mos: Mos| if mos == Mos::N { m.sizing.wn_unit_um } else { m.sizing.wp_unit_um };
        r.push(&format!("{} (the unit widths) | ", targets.join(", ")), groups.iter().map(|g| Figure::measured(format!("unit width {}", mos_name(g.0)), unit(g.0), 3)).collect::<Vec<_>>());
        let measured: Vec<String> = groups.iter().map(|g| format!("{} @ um (@%)", group_label(&groups, g))).collect();
        r.push(
            &format!("{}, ngspice | ", measured.join(", ")),
            groups
                .iter()
                .flat_map(|g| [Figure::measured(format!("equivalent width, {} {}-stack of {an}", mos_name(g.0), g.1), m.stacks[g.3].measured_weq_um, 3), stack_percent(m, g)])
                .collect::<Vec<_>>(),
        );
        let n_widths: Vec<f64> = m.sizing.devices.iter().filter(|d| d.mos == Mos::N).map(|d| d.w_um).collect();
        let (lo, hi) = (n_widths.iter().cloned().fold(f64::INFINITY, f64::min), n_widths.iter().cloned().fold(0.0, f64::max));
        let per_um: Vec<String> = m.per_um.iter().map(|(w, _)| format!("@ at {w} um")).collect();
        r.push(
            &format!(
                "alpha is fitted on 1 um devices while the drawn NMOS are @-@ um, and current per um grows with width at {vdd} V ({}): the paper's factor oversizes narrow stacks. Fitting alpha at the drawn widths would close it. |",
                per_um.join(", ")
            ),
            [Figure::measured(format!("narrowest NMOS of {an}"), lo, 3), Figure::measured(format!("widest NMOS of {an}"), hi, 3)]
                .into_iter()
                .chain(m.per_um.iter().map(|(w, r)| Figure::measured(format!("NMOS current per um at {w} um over 1 um"), *r, 2)))
                .collect::<Vec<_>>(),
        );
        rows.push(r);
    }

    let a = m.ours();
    for (i, x) in a.benches.iter().enumerate() {
        let (unit, scale) = delay_unit(x);
        for (edge, get) in [("rise", (|b: &BenchFigures| b.rise_s) as fn(&BenchFigures) -> f64), ("fall", |b: &BenchFigures| b.fall_s)] {
            let kits: Vec<(&str, f64)> = m.kits().iter().map(|k| (k.name.as_str(), get(&k.benches[i]))).collect();
            rows.extend(timing_row(m, &format!("clk-to-Q {edge}"), x.vdd, &format!("clk-to-Q {edge} {} V", x.vdd), unit, scale, get(x), &kits));
        }
        for (pin, ours) in &x.arcs {
            let what = arc_name(a, pin);
            let kits: Vec<(&str, f64)> = m.kits().iter().filter_map(|k| k.benches[i].arcs.iter().find(|(p, _)| p == pin).map(|(_, d)| (k.name.as_str(), *d))).collect();
            rows.extend(timing_row(m, &what, x.vdd, &format!("{what} {} V", x.vdd), unit, scale, *ours, &kits));
        }
    }
    let (unit, scale) = delay_unit(&a.benches[0]);
    let v = m.setup_point.corner.vdd;
    for pin in sync_pins(m) {
        for (edge, rising) in [("rise", true), ("fall", false)] {
            let Some(ours) = a.setup_s(&pin, rising) else { continue };
            let kits: Vec<(&str, f64)> = m.kits().iter().filter_map(|k| k.setup_s(&pin, rising).map(|s| (k.name.as_str(), s))).collect();
            rows.extend(timing_row(m, &format!("setup on {pin} {edge}"), v, &format!("setup {pin} {edge} {v} V"), unit, scale, ours, &kits));
        }
    }
    rows
}

/// The rows as FIGURES.md holds them: one line each.
pub fn rows_text(rows: &[Text]) -> Text {
    let mut t = Text::default();
    for r in rows {
        t.append(r).text("\n");
    }
    t
}

/// The body rows of FIGURES.md's "Figures not yet met" table, one line each with its line end.
pub fn committed_rows(figures_md: &str) -> Result<String> {
    let mut lines = figures_md.lines().skip_while(|l| !(l.starts_with('#') && l.trim_start_matches('#').trim() == NOT_MET));
    if lines.next().is_none() {
        return Err(Error::Input(format!("FIGURES.md: no heading '# {NOT_MET}'")));
    }
    let table: Vec<&str> = lines.take_while(|l| !l.starts_with('#')).filter(|l| l.starts_with('|')).collect();
    if table.len() < 2 || !table[1].chars().all(|c| "|-: ".contains(c)) {
        return Err(Error::Input(format!("FIGURES.md: no table under '# {NOT_MET}'")));
    }
    Ok(table[2..].iter().map(|l| format!("{l}\n")).collect())
}
