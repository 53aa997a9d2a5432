//! reports/<cell>.md and the cell's rows of FIGURES.md's "Figures not yet met": every figure
//! measured here in one run and printed from here (`skaff report <cell>`, `--not-met`).
//! tests/report.rs compares both committed texts with a fresh run (text::Text::misses): each
//! figure within the Liberty gate (spec [gates] liberty_rel), each count exactly, every other
//! word as printed.
//!
//! Measured for the cell and its kit peer, both extracted by Magic the same way:
//! - area: the drawn width and the template's height; the peer's SIZE in the kit's LEF;
//! - clk-to-Q, energy per clock and leakage at 0.3 V and 1.2 V on the benches of
//!   tests/cases/report/ (both cells in one deck, each on its own supply);
//! - Monte Carlo at the spec's [mc] corner (crate::mc): the cell at the spec's runs (the run
//!   the Monte Carlo gate judges in CI) and the peer at PEER_MC_RUNS;
//! - the extracted function at the spec's slow corner (crate::signoff::function);
//! - the stacks' equivalent widths (crate::sizing::measure, as `skaff size` prints them) and the
//!   NMOS current per um at a few widths.

pub mod text;

use crate::error::{Error, Result};
use crate::ff::Function;
use crate::kit::Kit;
use crate::mc::{self, McOptions, McResult};
use crate::netlist::Mos;
use crate::signoff::extract::{self, Extracted};
use crate::signoff::function::{self, BenchCorner, FunctionReport, VerilogModel};
use crate::sizing::{self, bench, Sizing, StackMeasure};
use crate::spec::{repo_root, Spec};
use crate::spice;
use std::path::{Path, PathBuf};
use text::{decimals_for, Figure, Text};

/// Runs of the kit peer's Monte Carlo: a reference beside the cell, not a gate.
pub const PEER_MC_RUNS: usize = 30;

/// The benches of tests/cases/report/: (delay and energy deck, leakage deck, their supply in V).
const BENCHES: [(&str, &str, f64); 2] = [("peer_0p30.sp", "peer_leak_0p30.sp", 0.3), ("peer_1p20.sp", "peer_leak_1p20.sp", 1.2)];

/// The ports of the wrappers the benches instantiate: dut.spice (the cell), peer.spice (the kit's).
const DUT_PORTS: [&str; 6] = ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"];
const PEER_PORTS: [&str; 7] = ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"];

/// A stack is listed as not met when its equivalent width is further than this from the one
/// the method predicts. The spec sets no limit; 5% keeps rounding of the unit widths out.
const STACK_MATCH_REL: f64 = 0.05;

/// Widths (um) at which the NMOS current per um is compared with a 1 um device's.
const PER_UM_WIDTHS: [f64; 2] = [0.3, 2.0];

/// The FIGURES.md heading of the figures not met.
pub const NOT_MET: &str = "Figures not yet met";

/// One cell on one bench supply.
#[derive(Clone, Debug)]
pub struct BenchFigures {
    pub vdd: f64,
    pub rise_s: f64,
    pub fall_s: f64,
    /// Mean of the two held states (Q = 0, Q = 1).
    pub leakage_w: f64,
    /// Energy per clock from VDD with D = 0 (Q holds) and with Q toggling each clock.
    pub energy_idle_j: f64,
    pub energy_toggle_j: f64,
}

/// One cell: the one drawn here or its kit peer.
#[derive(Clone, Debug)]
pub struct Side {
    pub name: String,
    pub width_um: f64,
    pub height_um: f64,
    pub extracted: Extracted,
    /// One a supply of BENCHES.
    pub benches: Vec<BenchFigures>,
    pub mc: McResult,
    /// The Monte Carlo's folder: w<k>/ holds each run's deck and its ngspice output.
    pub mc_dir: PathBuf,
    pub slow: FunctionReport,
}

#[derive(Clone, Debug)]
pub struct Measured {
    pub cell: String,
    pub profile: String,
    pub ours: Side,
    pub peer: Side,
    /// Sites of the drawn cell.
    pub sites: usize,
    pub sizing: Sizing,
    pub stacks: Vec<StackMeasure>,
    /// (width um, NMOS current per um over a 1 um device's), tt at the profile's VDD.
    pub per_um: Vec<(f64, f64)>,
}

/// Measures every figure of the cell's report and rows, in `dir`; `workers` parallel ngspice
/// runs for the Monte Carlo. Errors name the cell, the profile, the deck or the tool at fault.
pub fn measure(spec: &Spec, kit: &Kit, cell: &str, profile: &str, workers: usize, dir: &Path) -> Result<Measured> {
    let circuit = crate::cells::circuit(cell)?;
    let vdd = spec.profile(profile)?.vdd;
    if (vdd - BENCHES[0].2).abs() > 1e-9 {
        return Err(Error::Input(format!(
            "report of {cell}: the benches of tests/cases/report/ run at {} V and {} V; profile {profile} is at {vdd} V",
            BENCHES[0].2, BENCHES[1].2
        )));
    }
    let peer_name = spec.cell(cell)?.kit_peer.first().cloned().ok_or_else(|| Error::Input(format!("spec: cell {cell} has no kit_peer")))?;
    let top = spec.cell_name(cell);

    let sizing = sizing::size(spec, kit, cell, profile, &dir.join("sizing"))?;
    let stacks = sizing::measure(spec, kit, &sizing, &dir.join("sizing/measure"))?;
    let per_um = current_per_um(spec, kit, vdd, &dir.join("per_um"))?;
    let widths = sizing.widths().into_iter().collect();
    let drawn = crate::layout::draw_with_widths(spec, cell, &circuit, &widths)?;
    let gds = crate::layout::write_gds(spec, &drawn, &dir.join("gds"))?;
    let site = crate::layout::template::Template::load()?.site;
    if drawn.width % site.width != 0 {
        return Err(Error::Input(format!("{top}: width {} nm is not a multiple of the site's {} nm", drawn.width, site.width)));
    }

    let (ours_fn, peer_fn) = (crate::cells::function(cell)?, kit_peer_function(&peer_name)?);
    let ours_ex = extracted(spec, kit, &gds, &top, &ours_fn, &dir.join(&top))?;
    let peer_ex = extracted(spec, kit, &kit.stdcell_gds(), &peer_name, &peer_fn, &dir.join(&peer_name))?;
    let benches = run_benches(kit, &ours_ex, &peer_ex, dir)?;
    let lef = std::fs::read_to_string(kit.stdcell_lef()).map_err(|e| Error::NoKit(format!("{}: {e}", kit.stdcell_lef().display())))?;
    let (peer_w, peer_h) = crate::block::stripes::macro_size_um(&lef, &peer_name)?;

    let ours_model = VerilogModel::cell_view(spec, cell, profile)?;
    let peer_model = VerilogModel::kit_cell(kit, &peer_name, &dir.join(&peer_name).join("verilog"))?;
    let slow = function::functional_corners(spec, profile)?.remove(1);
    let side = |ex: Extracted, f: &Function, model: &VerilogModel, runs: usize, bench: Vec<BenchFigures>, (w, h): (f64, f64)| -> Result<Side> {
        let mc_dir = dir.join("mc").join(&ex.cell);
        // Outputs of an earlier run with more runs must not sit beside these.
        if mc_dir.exists() {
            std::fs::remove_dir_all(&mc_dir)?;
        }
        let opts = McOptions { runs, seed: spec.mc.seed, workers, plant: None };
        let mc = mc::run(kit, &ex, f, model, &mc::corner(spec, spec.mc.vdd), &opts, &mc_dir)?;
        let slow = function::check(kit, &ex, f, model, &slow, &dir.join(format!("function_{}_{}", ex.cell, slow.name)))?;
        Ok(Side { name: ex.cell.clone(), width_um: w, height_um: h, extracted: ex, benches: bench, mc, mc_dir, slow })
    };
    let (ours_b, peer_b): (Vec<_>, Vec<_>) = benches.into_iter().unzip();
    let ours = side(ours_ex, &ours_fn, &ours_model, spec.mc.runs as usize, ours_b, (geom::um(drawn.width), geom::um(site.height)))?;
    let peer = side(peer_ex, &peer_fn, &peer_model, PEER_MC_RUNS, peer_b, (peer_w, peer_h))?;
    let sites = (drawn.width / site.width) as usize;
    Ok(Measured { cell: cell.to_string(), profile: profile.to_string(), ours, peer, sites, sizing, stacks, per_um })
}

/// The benches' netlist of `top` (extract::extract_for_bench), with the pins its function
/// statement names.
fn extracted(spec: &Spec, kit: &Kit, gds: &Path, top: &str, f: &Function, dir: &Path) -> Result<Extracted> {
    let ex = extract::extract_for_bench(spec, kit, gds, top, &dir.join("extract"))?;
    ex.require_pins(&function::bench_pins(f))?;
    Ok(ex)
}

/// A kit peer's function statement, as the kit's Liberty states it (ff (IQ, IQN), clocked_on
/// CLK, next_state D, clear !RESET_B; Q = IQ and Q_N = IQN): the benches derive the peer's
/// stimulus from it as from a SKAFF cell's. A kit cell not stated here is an error naming it.
pub fn kit_peer_function(peer: &str) -> Result<Function> {
    let dfrbpq = Function::ff("D", "CLK").clear("!RESET_B").inputs(&["CLK", "D", "RESET_B"]).output("Q", "IQ");
    let f = match peer {
        "sg13g2_dfrbp_1" => dfrbpq.output("Q_N", "IQN"),
        "sg13g2_dfrbpq_1" => dfrbpq,
        _ => return Err(Error::Input(format!("kit cell {peer}: no function statement (skaff::report::kit_peer_function states sg13g2_dfrbp_1 and sg13g2_dfrbpq_1)"))),
    };
    f.check(peer)?;
    Ok(f)
}

/// `.subckt <name> <ports>` around an extracted cell, its pins connected by name.
fn wrapper(ex: &Extracted, name: &str, ports: &[&str]) -> Result<String> {
    ex.require_pins(&ports.iter().map(|p| p.to_string()).collect::<Vec<_>>())?;
    Ok(format!(".include {}\n.subckt {name} {}\n{}.ends\n", ex.spice.display(), ports.join(" "), ex.instance("1", |p| p.to_string())))
}

/// Runs one deck of tests/cases/report/ in `dir` with the two wrappers beside it.
fn run_deck(kit: &Kit, dir: &Path, deck: &str, wrappers: &[(&str, &str)]) -> Result<spice::RunOutput> {
    let path = repo_root().join("tests/cases/report").join(deck);
    let text = std::fs::read_to_string(&path).map_err(|e| Error::Input(format!("{}: {e}", path.display())))?;
    spice::prepare(kit, dir)?;
    for (file, body) in wrappers {
        std::fs::write(dir.join(file), body)?;
    }
    spice::run(kit, dir, deck, &text)
}

/// Each bench supply: (the cell's figures, the peer's).
fn run_benches(kit: &Kit, ours: &Extracted, peer: &Extracted, dir: &Path) -> Result<Vec<(BenchFigures, BenchFigures)>> {
    let wrappers = [("dut.spice", wrapper(ours, "dut", &DUT_PORTS)?), ("peer.spice", wrapper(peer, "peer", &PEER_PORTS)?)];
    let wrappers: Vec<(&str, &str)> = wrappers.iter().map(|(f, b)| (*f, b.as_str())).collect();
    let mut out = Vec::new();
    for (deck, leak_deck, vdd) in BENCHES {
        let o = run_deck(kit, &dir.join("benches").join(deck.trim_end_matches(".sp")), deck, &wrappers)?;
        let l = run_deck(kit, &dir.join("benches").join(leak_deck.trim_end_matches(".sp")), leak_deck, &wrappers)?;
        let figures = |c: &str, cell: &str| -> Result<BenchFigures> {
            let g = |n: &str| o.get(&format!("{n}_{c}"));
            let gl = |n: &str| l.get(&format!("{n}_{c}"));
            if !(gl("q_end0")? < 0.1 * vdd && gl("q_end1")? > 0.9 * vdd) {
                return Err(Error::Tool(format!("{}: {cell} is not in its held states (Q {} and {} V)", l.deck.display(), gl("q_end0")?, gl("q_end1")?)));
            }
            if g("q_end")? >= 0.1 * vdd {
                return Err(Error::Tool(format!("{}: {cell}'s Q did not end low ({} V)", o.deck.display(), g("q_end")?)));
            }
            Ok(BenchFigures {
                vdd,
                rise_s: g("cq_rise")?,
                fall_s: g("cq_fall")?,
                leakage_w: -(gl("i_q0")? + gl("i_q1")?) / 2.0 * vdd,
                // Each window holds two clocks; the charge is drawn from VDD (negative current).
                energy_idle_j: -g("q_idle")? * vdd / 2.0,
                energy_toggle_j: -g("q_toggle")? * vdd / 2.0,
            })
        };
        out.push((figures("a", &ours.cell)?, figures("b", &peer.cell)?));
    }
    Ok(out)
}

/// NMOS current per um at PER_UM_WIDTHS over that of a 1 um device (the sizing bench).
fn current_per_um(spec: &Spec, kit: &Kit, vdd: f64, dir: &Path) -> Result<Vec<(f64, f64)>> {
    let widths: Vec<f64> = std::iter::once(1.0).chain(PER_UM_WIDTHS).collect();
    let chains: Vec<bench::Chain> = widths.iter().map(|&w| bench::Chain::single(Mos::N, w)).collect();
    let i = bench::chain_currents(spec, kit, dir, "per_um", &bench::Bias::typical(vdd), &chains)?;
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

/// Q's time to change after CLK rises, each edge: (edge, the cell's, the peer's), s.
fn clk_q(b: (&BenchFigures, &BenchFigures)) -> [(&'static str, f64, f64); 2] {
    [("rise", b.0.rise_s, b.1.rise_s), ("fall", b.0.fall_s, b.1.fall_s)]
}

/// reports/<cell>.md.
pub fn report(spec: &Spec, m: &Measured) -> Text {
    let (a, b) = (&m.ours, &m.peer);
    let (an, bn) = (a.name.as_str(), b.name.as_str());
    let mut t = Text::default();
    t.text(&format!("# {an} ({}) beside the kit's {bn}\n\n", m.profile));
    t.text(&format!(
        "Printed by `skaff report {}`; tests/report.rs runs it in CI and fails when a figure here is more\n\
         than {}% from the fresh run (spec [gates] liberty_rel; twice that for a ratio), a count differs,\n\
         or any other word. Both cells extracted by Magic (parasitic {}) and run on the same benches, tt,\n\
         25 C, Q loaded with {} fF.\n\n",
        m.cell,
        pct(spec.gates.liberty_rel),
        if a.extracted.rc { "R and C" } else { "C" },
        function::LOAD_FF
    ));
    t.text(&format!("| figure | {an} | {bn} | ratio |\n|---|---|---|---|\n"));
    let area = |s: &Side| s.width_um * s.height_um;
    let also_qn = if b.extracted.pins.iter().any(|p| p == "Q_N") { " (also has Q_N)" } else { "" };
    t.line(
        &format!("| area | @ x @ = @ um2 (@ sites, double height) | @ x @ = @ um2{also_qn} | @ |"),
        [
            Figure::measured(format!("width, {an}"), a.width_um, 2),
            Figure::measured(format!("height, {an}"), a.height_um, 2),
            Figure::measured(format!("area, {an}"), area(a), 1),
            Figure::count(format!("sites, {an}"), m.sites),
            Figure::measured(format!("width, {bn}"), b.width_um, 2),
            Figure::measured(format!("height, {bn}"), b.height_um, 2),
            Figure::measured(format!("area, {bn}"), area(b), 1),
            Figure::ratio("area ratio", area(a), area(b)),
        ],
    );
    let benches: Vec<(&BenchFigures, &BenchFigures)> = a.benches.iter().zip(&b.benches).collect();
    for &(x, y) in &benches {
        let (unit, scale) = delay_unit(x);
        let v = x.vdd;
        let mut figs = vec![];
        for (s, who) in [(x, an), (y, bn)] {
            figs.push(Figure::measured(format!("clk-to-Q rise {v} V, {who}"), s.rise_s * scale, 1));
            figs.push(Figure::measured(format!("clk-to-Q fall {v} V, {who}"), s.fall_s * scale, 1));
        }
        figs.push(Figure::ratio(format!("clk-to-Q rise ratio {v} V"), x.rise_s, y.rise_s));
        figs.push(Figure::ratio(format!("clk-to-Q fall ratio {v} V"), x.fall_s, y.fall_s));
        t.line(&format!("| clk-to-Q rise / fall, {v} V | @ / @ {unit} | @ / @ {unit} | @ / @ |"), figs);
    }
    for (i, &(x, y)) in benches.iter().enumerate() {
        let v = x.vdd;
        let held = if i == 0 { " (mean of held states)" } else { "" };
        t.line(
            &format!("| leakage, {v} V{held} | @ pW | @ pW | @ |"),
            [sig3(format!("leakage {v} V, {an}"), x.leakage_w * 1e12), sig3(format!("leakage {v} V, {bn}"), y.leakage_w * 1e12), Figure::ratio(format!("leakage ratio {v} V"), x.leakage_w, y.leakage_w)],
        );
    }
    for &(x, y) in &benches {
        let v = x.vdd;
        t.line(
            &format!("| energy per clock, {v} V, D = 0 / Q toggling | @ / @ fJ | @ / @ fJ | @ / @ |"),
            [
                sig3(format!("energy per clock D = 0 {v} V, {an}"), x.energy_idle_j * 1e15),
                sig3(format!("energy per clock Q toggling {v} V, {an}"), x.energy_toggle_j * 1e15),
                sig3(format!("energy per clock D = 0 {v} V, {bn}"), y.energy_idle_j * 1e15),
                sig3(format!("energy per clock Q toggling {v} V, {bn}"), y.energy_toggle_j * 1e15),
                Figure::ratio(format!("energy per clock D = 0 ratio {v} V"), x.energy_idle_j, y.energy_idle_j),
                Figure::ratio(format!("energy per clock Q toggling ratio {v} V"), x.energy_toggle_j, y.energy_toggle_j),
            ],
        );
    }
    let mc_v = spec.mc.vdd;
    for (k, edge) in ["rise", "fall"].iter().enumerate() {
        let label = if k == 0 { format!("Monte Carlo {mc_v} V ({}, seed {}): clk-to-Q {edge}", spec.mc.models, spec.mc.seed) } else { format!("Monte Carlo {mc_v} V: clk-to-Q {edge}") };
        let mut figs = vec![];
        for s in [a, b] {
            let st = if k == 0 { s.mc.rise() } else { s.mc.fall() };
            figs.push(Figure::measured(mc_name("mean", edge, &s.name), st.mean, 1));
            figs.push(Figure::measured(mc_name("sigma", edge, &s.name), st.sigma, 1));
            if k == 0 {
                figs.push(Figure::count(format!("Monte Carlo runs with a clk-to-Q {edge}, {}", s.name), st.n));
            }
        }
        let runs = if k == 0 { " (@ runs)" } else { "" };
        t.line(&format!("| {label} | @ +- @ ns{runs} | @ +- @ ns{runs} | |"), figs);
    }
    t.line(
        &format!("| Monte Carlo {mc_v} V: failing runs (failed captures, lost states, failed resets) | @ of @ | @ of @ | gate: {} |", spec.mc.failures_allowed),
        [a, b].iter().flat_map(|s| [Figure::count(format!("Monte Carlo failing runs, {}", s.name), s.mc.failures()), Figure::count(format!("Monte Carlo runs, {}", s.name), s.mc.runs.len())]).collect::<Vec<_>>(),
    );
    let c = &a.slow.corner;
    let mut figs = vec![];
    let mut cols = vec![];
    for s in [a, b] {
        let e = &s.slow.evaluation;
        let verdict = if s.slow.passed() { "pass" } else { "FAIL" };
        let mut col = verdict.to_string();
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
        cols.push(format!("{col} us"));
    }
    t.line(&format!("| function, {} {} V {} C (T = {}) | {} | {} | |", c.models.trim_start_matches("mos_"), c.vdd, c.temp_c, period(c), cols[0], cols[1]), figs);

    t.text(&format!(
        "\nDelay, energy and leakage: the benches of tests/cases/report/ (its README gives the stimulus).\n\
         Monte Carlo: the bench of `skaff mc` (`skaff mc {cell} --runs {} --seed {}`, and `--peer {bn} --runs {PEER_MC_RUNS}`);\n\
         CI's Monte Carlo gate judges these same runs. Function: the extracted-function bench at the spec's\n\
         slow corner.\n",
        spec.mc.runs,
        spec.mc.seed,
        cell = m.cell
    ));

    t.text("\n## What it shows\n");
    let low = benches[0];
    let [(_, ar, br), (_, af, bf)] = clk_q(low);
    t.text(&format!(
        "- At {} V the fall is {} than the kit's and the rise {}: Q rises when the slave node n3 falls,\n  \
         which waits for clkp (two inverters) to open the NMOS of the slave gate, since a PMOS passes a\n  \
         low poorly in subthreshold; Q falls through the PMOS, opened by clkn after one inverter. The\n  \
         slave gate, the clock inverters and the output are drawn at twice the unit width for the rise.\n",
        low.0.vdd,
        faster_or_slower(af, bf),
        faster_or_slower(ar, br)
    ));
    t.line(
        &format!("- Leakage at {} V is @ of the kit's: @ devices against @, no Q_N stage, no keepers fighting.", low.0.vdd),
        [Figure::ratio(format!("leakage ratio {} V", low.0.vdd), low.0.leakage_w, low.1.leakage_w), Figure::count(format!("devices, {an}"), a.extracted.devices), Figure::count(format!("devices, {bn}"), b.extracted.devices)],
    );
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
    let none_failed = if a.mc.failures() == 0 && b.mc.failures() == 0 { "No Monte Carlo run failed; s" } else { "S" };
    t.line(
        &format!("- {none_failed}igma/mean is @% (rise) and @% (fall), the kit's @% / @%."),
        [a, b].iter().flat_map(|s| {
            let (r, f) = (s.mc.rise(), s.mc.fall());
            [Figure::percent_of(format!("Monte Carlo sigma/mean rise, {}", s.name), r.sigma, r.mean), Figure::percent_of(format!("Monte Carlo sigma/mean fall, {}", s.name), f.sigma, f.mean)]
        })
        .collect::<Vec<_>>(),
    );
    t.line(
        "- Grid-safe: no Metal2 or above within the power grid's band around any rail (template\n  \
         [grid_band]); clkp, clkn, n2 and RESET_B cross from row to row in GatPoly under the VDD rail.\n  \
         An array with the platform's via stack at each of the @ site offsets is clean in the kit's\n  \
         DRC and LVS, and the routed block puts one flop under a VDD stripe and one under a VSS stripe.",
        [Figure::count(format!("site offsets, {an}"), m.sites)],
    );
    t.text(&format!(
        "- The routed block skaff_shift4 ({an} flops, kit glue) meets timing at 1.2 V, is clean in the kit's\n  \
         DRC and LVS, and shifts the spec's pattern ([block.shift_0v3]) after extraction.\n"
    ));
    t
}

fn mc_name(what: &str, edge: &str, cell: &str) -> String {
    format!("Monte Carlo clk-to-Q {edge} {what}, {cell}")
}

/// The figure names of the Monte Carlo mean and sigma of `edge` ("rise" or "fall") of `cell`.
pub fn mc_figure_names(edge: &str, cell: &str) -> (String, String) {
    (mc_name("mean", edge, cell), mc_name("sigma", edge, cell))
}

fn faster_or_slower(ours: f64, peer: f64) -> &'static str {
    if ours < peer { "faster" } else { "slower" }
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
    Figure::percent_over(format!("equivalent width over predicted, {} {}-stack of {}", mos_name(g.0), g.1, m.ours.name), m.stacks[k].measured_weq_um, m.sizing.stacks[k].predicted_weq_um)
}

/// The cell's rows of FIGURES.md's "Figures not yet met", one text a row (no line end).
pub fn not_met(m: &Measured) -> Vec<Text> {
    let mut rows = Vec::new();
    let (an, bn) = (m.ours.name.as_str(), m.peer.name.as_str());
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

    for (x, y) in m.ours.benches.iter().zip(&m.peer.benches) {
        let (unit, scale) = delay_unit(x);
        for (edge, ours, peer) in clk_q((x, y)) {
            if ours <= peer {
                continue;
            }
            let why = if edge == "rise" {
                "Q rises when the slave node falls, which waits for clkp (two inverters) to open the NMOS of the slave gate; a larger clkp driver or slave gate would close it at some area."
            } else {
                "not analysed yet."
            };
            let mut r = Text::default();
            r.push(
                &format!(
                    "| clk-to-Q {edge} of {an} at {} V tt, beside the kit's {bn} on the same bench (extracted, {} fF) | `skaff report {cell}` | no slower than the kit's @ {unit} | @ {unit} (@%) | {why} |",
                    x.vdd,
                    function::LOAD_FF
                ),
                [
                    Figure::measured(format!("clk-to-Q {edge} {} V, {bn}", x.vdd), peer * scale, 1),
                    Figure::measured(format!("clk-to-Q {edge} {} V, {an}", x.vdd), ours * scale, 1),
                    Figure::percent_over(format!("clk-to-Q {edge} {} V over the kit's", x.vdd), ours, peer),
                ],
            );
            rows.push(r);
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
