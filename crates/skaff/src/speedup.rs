//! The sizing method's speedup (issue 17, items 3 and 4): each cell sized, drawn and extracted
//! in both profiles of spec [mc] compare_profiles (nominal: strong-inversion sizing at 1.2 V;
//! sensor-0v3: the subthreshold stack sizing), the two side by side on one bench:
//! - clk-to-Q (rise, fall, worst edge), energy per clock and leakage on the report's benches
//!   (report::bench), both cells in one deck each on its own supply, at each supply of
//!   report::bench::supplies (0.3 V tt and 1.2 V tt);
//! - setup and hold of the captured input, both edges, by the characterizer's own searches (the
//!   Liberty's definitions, cold: no committed figure is read) at each supply's corner, constraint
//!   point SPREAD_POINT, the nominal models;
//! - Monte Carlo at spec [mc] (0.3 V tt with mismatch, its runs and seed): failed captures, lost
//!   states, failed resets, clk-to-Q mean and sigma (reported; the gate is tests/mc.rs's, on the
//!   sensor-0v3 cells only).
//!
//! reports/sizing.md holds the table of each cell and a summary of every cell's worst edge, with
//! the range Keane et al. report as context; a cell whose sensor-0v3 worst edge at 0.3 V is not
//! shorter than its nominal twin's is a row of FIGURES.md.

use crate::characterization::{self, netlist_source::CellNetlist, search::Check, Draws};
use crate::error::{Error, Result};
use crate::kit::Kit;
use crate::mc::{self, McOptions, McResult, Stats, SPREAD_POINT};
use crate::report::bench::{self, BenchFigures, Drive, OnBench, Supply};
use crate::report::text::{decimals_for, Figure, Text};
use crate::signoff::extract::{self, Extracted};
use crate::signoff::function::VerilogModel;
use crate::spec::Spec;
use std::path::{Path, PathBuf};

/// The committed report, relative to the repository's top folder.
pub const REPORT: &str = "reports/sizing.md";

/// The word FIGURES.md's rows of this report carry as their cell (provenance::row_cell: the
/// word after `skaff <command>`), so that a cell report's rows and these never mix.
pub const ROWS_KEY: &str = REPORT;

/// The critical-path delay improvements Keane et al. report for their subthreshold stack sizing
/// over strong-inversion sizing at 0.3 V ("Stack Sizing for Optimal Current Drivability in
/// Subthreshold Circuits", Section IV, Table III), %, as issue 17 quotes them.
pub const PAPER_RANGE_PCT: (f64, f64) = (4.4, 33.1);

/// The heading of the section of a cell's report (reports/<cell>.md) that shows the cell beside
/// its `reference` sizing: its table, copied from this report's section of the cell.
fn section_heading(reference: &str) -> String {
    format!("## Beside its {reference} sizing")
}

/// The table of `cell_name` (as skaff_dfr_1) in the text of reports/sizing.md: the lines of its
/// section that are table rows. None where the text has no such section or table.
pub fn cell_table(sizing_md: &str, cell_name: &str) -> Option<String> {
    let head = format!("## {cell_name}\n");
    let at = sizing_md.find(&head)? + head.len();
    let rest = &sizing_md[at..];
    let section = &rest[..rest.find("\n## ").map_or(rest.len(), |i| i + 1)];
    let table: String = section.lines().filter(|l| l.starts_with('|')).map(|l| format!("{l}\n")).collect();
    (!table.is_empty()).then_some(table)
}

/// The section of `cell_name`'s report that shows it beside its reference sizing, from the text
/// of reports/sizing.md (`sizing_md`; None or no section of the cell: not measured yet). Its
/// figures are this report's, held by its provenance line: a cell report's own provenance
/// leaves the section out (without_report_section), and the provenance check holds the section
/// to this report's table (provenance::check_tree).
pub fn report_section(spec: &Spec, cell_name: &str, sizing_md: Option<&str>) -> Result<String> {
    let (reference, method) = profiles(spec)?;
    let intro = format!(
        "\n{}\nThe same cell sized by the {reference} profile's method, drawn and extracted, beside this one\n\
         on one bench, as {REPORT} measures it (`skaff report --speedup`, which writes this section\n\
         too): a percentage is the {method} cell's figure over the {reference} cell's, less 1.\n",
        section_heading(&reference)
    );
    Ok(match sizing_md.and_then(|t| cell_table(t, cell_name)) {
        Some(table) => format!("{intro}\n{table}"),
        None => format!("{intro}\nNot measured yet: {REPORT} has no section {cell_name}.\n"),
    })
}

/// Where a cell report's section beside its reference sizing lies in `body`: from the line
/// end before its heading (`## Beside its <profile> sizing`) to the next `## ` heading or the
/// end. None where it has none.
fn section_span(body: &str) -> Option<(usize, usize)> {
    let mut from = 0;
    while let Some(i) = body[from..].find("\n## Beside its ") {
        let at = from + i;
        let line_end = body[at + 1..].find('\n').map_or(body.len(), |j| at + 1 + j);
        if body[at + 1..line_end].ends_with(" sizing") {
            let end = body[line_end..].find("\n## ").map_or(body.len(), |j| line_end + j);
            return Some((at, end));
        }
        from = at + 1;
    }
    None
}

/// A cell report's text without its section beside the reference sizing: what the report's
/// own provenance covers (the section's figures are this report's).
pub fn without_report_section(body: &str) -> String {
    match section_span(body) {
        Some((a, b)) => format!("{}{}", &body[..a], &body[b..]),
        None => body.to_string(),
    }
}

/// The section beside the reference sizing as a cell report's text holds it (None: none).
pub fn committed_report_section(body: &str) -> Option<&str> {
    section_span(body).map(|(a, b)| &body[a..b])
}

/// A cell report's text with its section beside the reference sizing replaced by
/// report_section's from `sizing_md` (the section must be there, as report::report writes it).
pub fn replace_report_section(spec: &Spec, body: &str, cell_name: &str, sizing_md: &str) -> Result<String> {
    let (a, b) = section_span(body).ok_or_else(|| Error::Input(format!("the report of {cell_name} has no section beside its reference sizing")))?;
    Ok(format!("{}{}{}", &body[..a], report_section(spec, cell_name, Some(sizing_md))?, &body[b..]))
}

/// One profile's cell of a comparison.
#[derive(Clone, Debug)]
pub struct Twin {
    pub profile: String,
    pub width_nm: i64,
    pub height_nm: i64,
    pub extracted: Extracted,
    /// One a supply.
    pub benches: Vec<BenchFigures>,
    /// One a supply: setup rise, setup fall, hold rise, hold fall of the captured input, s.
    pub constraints: Vec<[f64; 4]>,
    pub mc: McResult,
}

impl Twin {
    pub fn area_um2(&self) -> f64 {
        geom::um(self.width_nm) * geom::um(self.height_nm)
    }
}

/// One cell in both profiles.
#[derive(Clone, Debug)]
pub struct Speedup {
    pub cell: String,
    pub name: String,
    /// The input whose setup and hold are searched.
    pub pin: String,
    /// (corner, VDD) of each supply.
    pub supplies: Vec<(String, f64)>,
    /// In spec [mc] compare_profiles' order: the reference first (nominal), then the method's.
    pub twins: Vec<Twin>,
}

impl Speedup {
    pub fn reference(&self) -> &Twin {
        &self.twins[0]
    }
    pub fn method(&self) -> &Twin {
        &self.twins[1]
    }
}

/// The reference and the method's profile: spec [mc] compare_profiles, two of them.
pub fn profiles(spec: &Spec) -> Result<(String, String)> {
    match spec.mc.compare_profiles.as_slice() {
        [a, b] => {
            spec.profile(a)?;
            spec.profile(b)?;
            Ok((a.clone(), b.clone()))
        }
        other => Err(Error::Input(format!("spec [mc] compare_profiles names {} profiles; the speedup compares two (the reference first)", other.len()))),
    }
}

/// The cell's extracted netlist with its subckt renamed `new` (both profiles' cells in one deck).
fn renamed(ex: &Extracted, new: &str, dir: &Path) -> Result<Extracted> {
    let text = std::fs::read_to_string(&ex.spice).map_err(|e| Error::Input(format!("{}: {e}", ex.spice.display())))?;
    let mut found = 0;
    let mut out = String::new();
    for line in text.lines() {
        let w: Vec<&str> = line.split_whitespace().collect();
        let head = w.first().map(|s| s.to_ascii_lowercase());
        if matches!(head.as_deref(), Some(".subckt") | Some(".ends")) && w.get(1) == Some(&ex.cell.as_str()) {
            out.push_str(&line.replacen(&ex.cell, new, 1));
            found += 1;
        } else {
            out.push_str(line);
        }
        out.push('\n');
    }
    if found == 0 {
        return Err(Error::Input(format!("{}: no .subckt {}", ex.spice.display(), ex.cell)));
    }
    std::fs::create_dir_all(dir)?;
    let spice = dir.join(format!("{new}.spice"));
    std::fs::write(&spice, out)?;
    Ok(Extracted { cell: new.to_string(), spice, ..ex.clone() })
}

/// Parallel map of `jobs` on `workers` threads, results in job order, the first error (by
/// index) returned.
fn parallel<J: Sync, T: Send>(jobs: &[J], workers: usize, f: impl Fn(usize, &J) -> Result<T> + Sync) -> Result<Vec<T>> {
    let next = std::sync::atomic::AtomicUsize::new(0);
    let slots: Vec<std::sync::Mutex<Option<Result<T>>>> = jobs.iter().map(|_| std::sync::Mutex::new(None)).collect();
    std::thread::scope(|s| {
        for _ in 0..workers.max(1).min(jobs.len().max(1)) {
            s.spawn(|| loop {
                let i = next.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
                if i >= jobs.len() {
                    break;
                }
                *slots[i].lock().unwrap() = Some(f(i, &jobs[i]));
            });
        }
    });
    slots.into_iter().map(|s| s.into_inner().unwrap().expect("every job ran")).collect()
}

/// Measures every cell's comparison in `root` (root/<cell>/<profile>/ for each cell's own
/// folders), `workers` ngspice runs at a time.
pub fn measure(spec: &Spec, kit: &Kit, cells: &[String], workers: usize, root: &Path) -> Result<Vec<Speedup>> {
    let (reference, method) = profiles(spec)?;
    let profiles = [reference, method];
    let supplies: Vec<Supply> = bench::supplies(spec, &profiles[1])?;
    let site = crate::layout::template::Template::load()?.site;

    // Each cell in each profile: sized, drawn, extracted (one job each).
    let pairs: Vec<(String, String)> = cells.iter().flat_map(|c| profiles.iter().map(move |p| (c.clone(), p.clone()))).collect();
    let drawn = parallel(&pairs, workers, |_, (cell, profile)| {
        let dir = root.join(cell).join(profile);
        let circuit = crate::cells::circuit(cell)?;
        let sizing = crate::sizing::size(spec, kit, cell, profile, &dir.join("sizing"))?;
        let widths = sizing.widths().into_iter().collect();
        let layout = crate::layout::draw_with_widths(spec, cell, &circuit, &widths)?;
        let gds = crate::layout::write_gds(spec, &layout, &dir.join("gds"))?;
        let top = spec.cell_name(cell);
        let ex = extract::extract_for_bench(spec, kit, &gds, &top, &dir.join("extract"))?;
        Ok((layout.width, ex))
    })?;

    // clk-to-Q, energy and leakage: one deck a cell and supply, both profiles' cells in it.
    let functions: Vec<crate::ff::Function> = cells.iter().map(|c| crate::cells::function(c)).collect::<Result<_>>()?;
    let on_deck: Vec<Vec<Extracted>> = cells
        .iter()
        .enumerate()
        .map(|(i, c)| {
            (0..2)
                .map(|k| {
                    let ex = &drawn[2 * i + k].1;
                    renamed(ex, &format!("{}_{}", ex.cell, profiles[k].replace('-', "_")), &root.join(c).join(&profiles[k]).join("bench"))
                })
                .collect::<Result<Vec<_>>>()
        })
        .collect::<Result<_>>()?;
    let drives: Vec<Drive> = cells.iter().zip(&functions).map(|(c, f)| Drive::of(&spec.cell_name(c), f)).collect::<Result<_>>()?;
    let ns = supplies.len();
    let jobs: Vec<(usize, usize)> = (0..cells.len()).flat_map(|i| (0..ns).map(move |s| (i, s))).collect();
    let figures = parallel(&jobs, workers, |j, &(i, s)| {
        let cols: Vec<OnBench> = on_deck[i].iter().zip(["a", "b"]).map(|(ex, tag)| OnBench { tag: tag.into(), cell: ex, drive: &drives[i] }).collect();
        bench::run(kit, &cols, &supplies[s], &root.join("bench").join(format!("w{j}")))
    })?;

    // Setup and hold: one job a cell, profile and supply, each a cold search of its own.
    let pins: Vec<String> = functions.iter().map(|f| f.capture_setting(true).map(|(_, p)| p)).collect::<Result<_>>()?;
    let ns = supplies.len();
    let cjobs: Vec<(usize, usize, usize)> = (0..cells.len()).flat_map(|i| (0..2).flat_map(move |k| (0..ns).map(move |s| (i, k, s)))).collect();
    let constraints = parallel(&cjobs, workers, |_, &(i, k, s)| {
        let ex = &drawn[2 * i + k].1;
        let pin = &pins[i];
        let checks = [Check::Setup { pin: pin.clone(), to: true }, Check::Setup { pin: pin.clone(), to: false }, Check::Hold { pin: pin.clone(), to: true }, Check::Hold { pin: pin.clone(), to: false }];
        let corner = &supplies[s].corner;
        let draws = Draws { models: &corner.models, seeds: &[], checks: &checks, point: SPREAD_POINT, hints: None };
        let netlist = CellNetlist { path: ex.spice.clone(), subckt: ex.cell.clone(), pins: ex.pins.clone(), origin: "extracted, as the speedup's bench runs".into(), width_nm: None };
        let dir = root.join(&cells[i]).join(&profiles[k]).join(format!("constraints_{}", corner.name));
        if dir.exists() {
            std::fs::remove_dir_all(&dir)?;
        }
        let found = characterization::constraints_under_draws(spec, kit, &functions[i], &netlist, &corner.name, &draws, 1, &dir)?;
        let f: Vec<f64> = found.nominal.iter().map(|x| x.0).collect();
        Ok([f[0], f[1], f[2], f[3]])
    })?;

    // Monte Carlo at spec [mc], each cell in each profile.
    let mc_corner = mc::corner(spec, spec.mc.vdd);
    let mut mcs = Vec::new();
    for (i, (cell, profile)) in pairs.iter().enumerate() {
        let ex = &drawn[i].1;
        let dir = root.join(cell).join(profile).join("mc");
        // Outputs of an earlier run with more runs must not sit beside these.
        if dir.exists() {
            std::fs::remove_dir_all(&dir)?;
        }
        let model = VerilogModel::cell_view(spec, cell, profile)?;
        let opts = McOptions { runs: spec.mc.runs as usize, seed: spec.mc.seed, workers, plant: None, stimulus: Default::default() };
        mcs.push(mc::run(kit, ex, &functions[i / 2], &model, &mc_corner, &opts, &dir)?);
    }

    let mut out = Vec::new();
    for (i, cell) in cells.iter().enumerate() {
        let twins = (0..2)
            .map(|k| Twin {
                profile: profiles[k].clone(),
                width_nm: drawn[2 * i + k].0,
                height_nm: site.height,
                extracted: drawn[2 * i + k].1.clone(),
                benches: (0..supplies.len()).map(|s| figures[i * supplies.len() + s][k].clone()).collect(),
                constraints: (0..supplies.len()).map(|s| constraints[(i * 2 + k) * supplies.len() + s]).collect(),
                mc: mcs[2 * i + k].clone(),
            })
            .collect();
        out.push(Speedup { cell: cell.clone(), name: spec.cell_name(cell), pin: pins[i].clone(), supplies: supplies.iter().map(|s| (s.corner.name.clone(), s.vdd())).collect(), twins });
    }
    Ok(out)
}

fn sig3(name: String, v: f64) -> Figure {
    Figure::measured(name, v, decimals_for(v, 3))
}

/// A time in the unit of its supply: ns at 0.3 V, ps at 1.2 V.
fn time_unit(vdd: f64) -> (&'static str, f64) {
    if vdd < 0.6 {
        ("ns", 1e9)
    } else {
        ("ps", 1e12)
    }
}

/// The worst (longest) clk-to-Q edge of a bench's figures, s.
pub fn worst_edge_s(b: &BenchFigures) -> f64 {
    b.rise_s.max(b.fall_s)
}

/// The method's cell is not faster: its worst edge is as long as the reference's or longer.
pub fn not_faster(reference_s: f64, method_s: f64) -> bool {
    method_s >= reference_s
}

/// One table row: a label, the reference's and the method's figures, and the method's
/// percentage over the reference (negative: shorter or less).
fn row(t: &mut Text, label: &str, name: &str, unit_scale: f64, decimals3: bool, pairs: &[(f64, f64)]) {
    let fig = |who: &str, i: usize, v: f64| {
        let v = v * unit_scale;
        let n = format!("{label} ({i}), {who}, {name}");
        if decimals3 {
            sig3(n, v)
        } else {
            Figure::measured(n, v, 1)
        }
    };
    let refs: Vec<Figure> = pairs.iter().enumerate().map(|(i, p)| fig("reference", i, p.0)).collect();
    let ours: Vec<Figure> = pairs.iter().enumerate().map(|(i, p)| fig("method", i, p.1)).collect();
    let pct: Vec<Figure> = pairs.iter().enumerate().map(|(i, p)| Figure::percent_over(format!("{label} ({i}), method over reference, {name}"), p.1, p.0)).collect();
    let slots = vec!["@"; pairs.len()].join(" / ");
    let template = format!("| {label} | {slots} | {slots} | {slots} |");
    t.line(&template, refs.into_iter().chain(ours).chain(pct));
}

/// A row of constraints: values only and the difference method minus reference, as a hold may
/// be negative.
fn constraint_row(t: &mut Text, label: &str, name: &str, unit: (&str, f64), pairs: &[(f64, f64)]) {
    let (u, scale) = unit;
    let one = |n: String, v: f64| Figure::measured(n, v * scale, 1);
    let refs: Vec<Figure> = pairs.iter().enumerate().map(|(i, p)| one(format!("{label} ({i}), reference, {name}"), p.0)).collect();
    let ours: Vec<Figure> = pairs.iter().enumerate().map(|(i, p)| one(format!("{label} ({i}), method, {name}"), p.1)).collect();
    let diff: Vec<Figure> = pairs.iter().enumerate().map(|(i, p)| Figure { signed: true, ..one(format!("{label} ({i}), method minus reference, {name}"), p.1 - p.0) }).collect();
    let slots = vec!["@"; pairs.len()].join(" / ");
    t.line(&format!("| {label} | {slots} {u} | {slots} {u} | {slots} {u} (difference) |"), refs.into_iter().chain(ours).chain(diff));
}

fn stats_figures(name: &str, s: &Stats) -> [Figure; 2] {
    [Figure::measured(format!("{name} mean"), s.mean, 1), Figure::measured(format!("{name} sigma"), s.sigma, 1)]
}

/// reports/sizing.md.
pub fn report(spec: &Spec, all: &[Speedup]) -> Result<Text> {
    let (reference, method) = profiles(spec)?;
    let mut t = Text::default();
    let cells: Vec<&str> = all.iter().map(|s| s.cell.as_str()).collect();
    t.text(&format!(
        "# The sizing method's speedup: {method} against {reference} sizing, after extraction\n\n\
         Written by `skaff report --speedup {} --write`. CI checks it by its provenance line\n\
         (tests/provenance.rs); `make release-check` runs it anew and fails when a figure here is more\n\
         than 1% from the fresh run (spec [gates] liberty_rel; twice that for a percentage), a count\n\
         differs, or any other word.\n\n",
        cells.join(" ")
    ));
    t.text(&format!(
        "Each cell is sized by both profiles' methods ({reference}: {}; {method}: {}), drawn from its\n\
         layout source and extracted by Magic (parasitic C); both sit in one deck of the report's\n\
         benches (skaff::report::bench, the benches of reports/<cell>.md), each on its own supply, Q\n\
         loaded with 5 fF, at tt 25 C. Setup and hold: the characterizer's own searches (the Liberty's\n\
         definitions: clk-to-Q pushed out by {}%, 1 fF on Q), cold, on each supply's corner at the\n\
         constraint point ({}, {}) of its axes. Monte Carlo: the bench of `skaff mc` at spec [mc]\n\
         ({} V, {}, seed {}, {} runs a cell and profile). A percentage is the {method} cell's figure\n\
         over the {reference} cell's, less 1: negative where the method's is shorter or smaller.\n\n",
        spec.profile(&reference)?.method,
        spec.profile(&method)?.method,
        spec.liberty.constraint_pushout * 100.0,
        SPREAD_POINT.0,
        SPREAD_POINT.1,
        spec.mc.vdd,
        spec.mc.models,
        spec.mc.seed,
        spec.mc.runs
    ));

    // Summary: the worst edge at each supply.
    let supplies = &all.first().ok_or_else(|| Error::Input("a speedup report of no cell".into()))?.supplies;
    t.text("## Summary: the worst clk-to-Q edge\n\n");
    let mut head = String::from("| cell |");
    let mut rule = String::from("|---|");
    for (_, v) in supplies {
        head.push_str(&format!(" {reference}, {v} V | {method}, {v} V | {method} over {reference}, {v} V |"));
        rule.push_str("---|---|---|");
    }
    head.push_str(&format!(" area {reference} / {method} |\n"));
    rule.push_str("---|\n");
    t.text(&head).text(&rule);
    for s in all {
        t.text(&format!("| {} |", s.name));
        for (k, (_, v)) in s.supplies.iter().enumerate() {
            let (u, scale) = time_unit(*v);
            let (a, b) = (worst_edge_s(&s.reference().benches[k]), worst_edge_s(&s.method().benches[k]));
            let name = format!("worst clk-to-Q edge at {v} V, {}", s.name);
            // One decimal, as the paper's range is given.
            let pct = Figure { decimals: 1, ..Figure::percent_over(format!("{name}, method over reference"), b, a) };
            t.push(&format!(" @ {u} | @ {u} | @% |"), [sig3(format!("{name}, reference"), a * scale), sig3(format!("{name}, method"), b * scale), pct]);
        }
        let name = format!("area, {}", s.name);
        t.line(" @ / @ um2 |", [Figure::measured(format!("{name}, reference"), s.reference().area_um2(), 1), Figure::measured(format!("{name}, method"), s.method().area_um2(), 1)]);
    }
    t.text(&format!(
        "\nAs context: Keane et al. (\"Stack Sizing for Optimal Current Drivability in Subthreshold\n\
         Circuits\", Section IV, Table III) report critical paths {}-{}% faster at 0.3 V with their\n\
         subthreshold stack sizing than with strong-inversion sizing, on logic chains dominated by\n\
         stacks; a flip-flop's clock-to-output path here holds inverters, transmission gates and one\n\
         2-stack gate a latch.\n\n",
        PAPER_RANGE_PCT.0, PAPER_RANGE_PCT.1
    ));

    for s in all {
        t.text(&format!("## {}\n\n| figure | {reference} | {method} | {method} over {reference} |\n|---|---|---|---|\n", s.name));
        let (r, m) = (s.reference(), s.method());
        t.line(
            &format!("| area | @ um2 ({} sites) | @ um2 ({} sites) | @% |", r.width_nm / 480, m.width_nm / 480),
            [Figure::measured(format!("area, reference, {}", s.name), r.area_um2(), 1), Figure::measured(format!("area, method, {}", s.name), m.area_um2(), 1), Figure::percent_over(format!("area, method over reference, {}", s.name), m.area_um2(), r.area_um2())],
        );
        for (k, (_, v)) in s.supplies.iter().enumerate() {
            let (u, scale) = time_unit(*v);
            let (a, b) = (&r.benches[k], &m.benches[k]);
            row(&mut t, &format!("clk-to-Q rise / fall / worst edge, {v} V, {u}"), &s.name, scale, true, &[(a.rise_s, b.rise_s), (a.fall_s, b.fall_s), (worst_edge_s(a), worst_edge_s(b))]);
            let (ca, cb) = (r.constraints[k], m.constraints[k]);
            constraint_row(&mut t, &format!("setup on {} rise / fall, {v} V", s.pin), &s.name, (u, scale), &[(ca[0], cb[0]), (ca[1], cb[1])]);
            constraint_row(&mut t, &format!("hold on {} rise / fall, {v} V", s.pin), &s.name, (u, scale), &[(ca[2], cb[2]), (ca[3], cb[3])]);
            row(&mut t, &format!("energy per clock, Q held / Q toggling, {v} V, fJ"), &s.name, 1e15, true, &[(a.energy_idle_j, b.energy_idle_j), (a.energy_toggle_j, b.energy_toggle_j)]);
            row(&mut t, &format!("leakage (mean of held states), {v} V, pW"), &s.name, 1e12, true, &[(a.leakage_w, b.leakage_w)]);
        }
        let mc_label = format!("Monte Carlo {} V ({} runs)", spec.mc.vdd, spec.mc.runs);
        let counts = |x: &McResult| [x.failed_captures(), x.lost_states(), x.failed_resets()];
        let (cr, cm) = (counts(&r.mc), counts(&m.mc));
        t.line(
            &format!("| {mc_label}: failed captures / lost states / failed resets | @ / @ / @ | @ / @ / @ | |"),
            cr.iter().enumerate().map(|(i, n)| Figure::count(format!("Monte Carlo failures ({i}), reference, {}", s.name), *n)).chain(cm.iter().enumerate().map(|(i, n)| Figure::count(format!("Monte Carlo failures ({i}), method, {}", s.name), *n))),
        );
        for (edge, sr, sm) in [("rise", r.mc.rise(), m.mc.rise()), ("fall", r.mc.fall(), m.mc.fall())] {
            let n = format!("Monte Carlo clk-to-Q {edge}, {}", s.name);
            let figs: Vec<Figure> = stats_figures(&format!("{n}, reference"), &sr).into_iter().chain(stats_figures(&format!("{n}, method"), &sm)).chain([Figure::percent_over(format!("{n} mean, method over reference"), sm.mean, sr.mean)]).collect();
            t.line(&format!("| {mc_label}: clk-to-Q {edge}, mean +- sigma | @ +- @ ns | @ +- @ ns | @% |"), figs);
        }
        t.text("\n");
    }
    Ok(t)
}

/// FIGURES.md's rows of this report: each cell whose method worst edge at the method profile's
/// supply (the first) is not shorter than its reference's.
pub fn not_met(spec: &Spec, all: &[Speedup]) -> Result<Vec<Text>> {
    let (reference, method) = profiles(spec)?;
    let mut rows = Vec::new();
    for s in all {
        let (v, (u, scale)) = (s.supplies[0].1, time_unit(s.supplies[0].1));
        let (a, b) = (worst_edge_s(&s.reference().benches[0]), worst_edge_s(&s.method().benches[0]));
        if !not_faster(a, b) {
            continue;
        }
        let name = format!("worst clk-to-Q edge of {} at {v} V tt, {method} against {reference} sizing (row)", s.name);
        let mut t = Text::default();
        t.line(
            &format!(
                "| worst clk-to-Q edge of {} at {v} V tt, {method} sizing against {reference} sizing of the same cell (extracted, 5 fF) | `skaff report --speedup`, {ROWS_KEY} | shorter than the {reference} cell's @ {u} | @ {u} (@%) | {} |",
                s.name,
                reason(&s.cell)
            ),
            [sig3(format!("{name}, reference"), a * scale), sig3(format!("{name}, method"), b * scale), Figure::percent_over(format!("{name}, method over reference"), b, a)],
        );
        rows.push(t);
    }
    Ok(rows)
}

/// Why a cell's method worst edge is not shorter than its reference's (FIGURES.md's row): no
/// cell has such a row today (reports/sizing.md), so none has been traced stage by stage.
fn reason(_cell: &str) -> &'static str {
    "not yet traced: the two cells' edges have not been compared stage by stage"
}

/// The folder a speedup run measures in.
pub fn run_dir(root: &Path) -> PathBuf {
    root.join("build/report/speedup")
}

/// The cells of the library built in both compared profiles (their CDL committed), in
/// crate::cells::CELLS order: the cells reports/sizing.md must hold.
pub fn compared_cells(root: &Path, spec: &Spec) -> Result<Vec<String>> {
    let (reference, method) = profiles(spec)?;
    Ok(crate::cells::CELLS
        .iter()
        .filter(|c| [&reference, &method].iter().all(|p| root.join("cells").join(c).join(p).join(format!("{}.cdl", spec.cell_name(c))).is_file()))
        .map(|c| c.to_string())
        .collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn bench(rise_s: f64, fall_s: f64) -> BenchFigures {
        BenchFigures { vdd: 0.3, rise_s, fall_s, leakage_w: 1e-11, energy_idle_j: 1e-15, energy_toggle_j: 2e-15, arcs: vec![] }
    }

    #[test]
    fn the_worst_edge_is_the_longer_in_either_order() {
        assert_eq!(worst_edge_s(&bench(600e-9, 500e-9)), 600e-9);
        assert_eq!(worst_edge_s(&bench(500e-9, 600e-9)), 600e-9);
    }

    #[test]
    fn a_row_only_where_the_method_is_not_shorter() {
        let r = 680e-9;
        assert!(!not_faster(r, r * (1.0 - 1e-9)), "just shorter: no row");
        assert!(not_faster(r, r), "as long: a row");
        assert!(not_faster(r, r * (1.0 + 1e-9)), "just longer: a row");
        // The order of the arguments matters: reference first.
        assert!(!not_faster(700e-9, 600e-9) && not_faster(600e-9, 700e-9));
    }

    #[test]
    fn a_netlist_without_the_cell_is_named() {
        let dir = std::env::temp_dir().join(format!("skaff_speedup_renamed_{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let spice = dir.join("x.spice");
        std::fs::write(&spice, ".subckt other A B\n.ends other\n").unwrap();
        let ex = Extracted { cell: "skaff_dfr_1".into(), spice: spice.clone(), pins: vec![], rc: false, devices: 0, resistors: 0, capacitors: 0, total_cap_ff: 0.0 };
        let e = renamed(&ex, "skaff_dfr_1_nominal", &dir).unwrap_err().to_string();
        assert!(e.contains("x.spice") && e.contains("skaff_dfr_1"), "{e}");
        std::fs::write(&spice, ".subckt skaff_dfr_1 A B\nM1 A B 0 0 n\n.ends skaff_dfr_1\n").unwrap();
        let r = renamed(&ex, "skaff_dfr_1_nominal", &dir.join("out")).unwrap();
        assert_eq!(std::fs::read_to_string(&r.spice).unwrap(), ".subckt skaff_dfr_1_nominal A B\nM1 A B 0 0 n\n.ends skaff_dfr_1_nominal\n");
        let _ = std::fs::remove_dir_all(&dir);
    }

    /// A cell report's section: its table copied from the sizing report's section of the cell
    /// (another cell's table and the text around it left out), cut out whole for the report's
    /// own digest, and replaced whole; no section, or a heading that is not one, is left alone.
    #[test]
    fn a_report_section_holds_its_cells_table_and_is_cut_and_replaced_whole() {
        let spec = Spec::load().unwrap();
        let sizing = "# x\n\n## skaff_a\n\n| figure | n | s |\n|---|---|---|\n| area | 1 | 2 |\n\n## skaff_b\n\n| figure | n | s |\n| area | 3 | 4 |\n";
        assert_eq!(cell_table(sizing, "skaff_a").unwrap(), "| figure | n | s |\n|---|---|---|\n| area | 1 | 2 |\n");
        assert_eq!(cell_table(sizing, "skaff_b").unwrap(), "| figure | n | s |\n| area | 3 | 4 |\n");
        assert!(cell_table(sizing, "skaff_c").is_none());
        let section = report_section(&spec, "skaff_a", Some(sizing)).unwrap();
        assert!(section.starts_with("\n## Beside its nominal sizing\n") && section.ends_with("| area | 1 | 2 |\n"), "{section}");
        let body = format!("# r\n\n## Beside its kit peer\nx\n{}", report_section(&spec, "skaff_a", None).unwrap());
        assert!(body.contains("Not measured yet"));
        assert_eq!(without_report_section(&body), "# r\n\n## Beside its kit peer\nx\n");
        let replaced = replace_report_section(&spec, &body, "skaff_a", sizing).unwrap();
        assert_eq!(replaced, format!("# r\n\n## Beside its kit peer\nx\n{section}"));
        assert_eq!(committed_report_section(&replaced), Some(section.as_str()));
        let later = format!("{replaced}\n## After\ny\n");
        assert_eq!(without_report_section(&later), "# r\n\n## Beside its kit peer\nx\n\n## After\ny\n");
        assert!(replace_report_section(&spec, "# r\n", "skaff_a", sizing).is_err());
    }
}
