//! Fold stress (issue 17, item 1): every cell of the library drawn with every device at 1x, 2x
//! and 3x the room of its strip (layout/canvas.rs: an NMOS strip nmos_bottom..nmos_top_max, a
//! PMOS strip pmos_bottom_min..pmos_top of the template), all devices at once, on the 5 nm grid.
//! Each case: the sizing model's sensor-0v3 devices with those widths, drawn from the cell's
//! layout source (a refusal is an error naming the device, never a panic), its GDS, a CDL of
//! those widths whose ng is each device's drawn fingers, the kit's DRC (full rule set,
//! --no_density) and the kit's LVS against that CDL (matched, every device paired at its whole
//! width). One run folder a case: build/tests/fold_stress/<cell>_<factor>x.
//!
//! The verdict holds a fixed list of the cases that fail today (EXPECTED_MISSES: cell, factor and
//! the words of the reason): every other case must pass, and every listed case must still fail for
//! its listed reason, so that a case that starts passing, or fails for another reason, fails the
//! test. Planted: a 2x fold that passes LVS (PLANT: no case of the twelve draws at 2x today),
//! copied with one finger's poly cut from its gate, must fail LVS; its CDL with one ng changed
//! must fail the fingers check. Beside the twelve, each kind of fold the planner draws (fingers of
//! any number at a strip's end, beside a rail, between two signal nets; a stack's) is drawn alone
//! in one cell through the kit's DRC and LVS. Without the kit a test prints `nokit`, and fails
//! when CI=true.

mod common;

use geom::Rect;
use skaff::kit::Kit;
use skaff::layout::{self, template::Template};
use skaff::netlist::Mos;
use skaff::signoff::klayout as ko;
use skaff::sizing::{self, Sizing};
use skaff::spec::{repo_root, Spec};
use std::collections::BTreeMap;
use std::path::PathBuf;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Mutex, OnceLock};

const PROFILE: &str = "sensor-0v3";
const FACTORS: [i64; 3] = [1, 2, 3];
/// Worker threads for the cases (the test runs on 2 cores); one run folder a case.
const WORKERS: usize = 2;

/// The cases that fail today, with the phrases their failure must hold (each of them, anywhere in
/// it). The stage opens each failure: "draw:", "cdl:", "drc:" (the rules violated, all of them),
/// "lvs:"; a case that draws gives its DRC and its LVS both.
/// Measured on these floorplans and canvas.rs: dfrs_1's case at 1x passes, no other. At 1x no
/// device folds, and the pads and tracks that the floorplans place for the sensor-0v3 and
/// nominal widths meet the full-height devices where a floorplan has not learnt to move them
/// (DRC) and short or cut nets (LVS). At 2x and 3x the planner folds every device (fingers of
/// any number, at a strip's end, beside a rail or between two signal nets: the kit's DRC and LVS
/// pass them drawn alone, each_new_kind_of_fold_drawn_alone_passes_kit_drc_and_lvs), and every
/// cell's layout source wires the copies of signal nets a fold adds (copy_role; a copy it did
/// not wire would be refused naming device, fingers and net). dfr_1 and dfrs_1 wire every copy of a signal net (a stub to
/// the net's track, carried on to it); at 2x and 3x they are refused at the first finger that
/// lies apart from its gate and that the layout source does not join: FB0's second finger, N
/// (clkp) and P (clkn) at one x beyond FB1's, full height, where a pad of each clock does not fit
/// between the strips. At 1x their pads and tracks follow the devices' heights (the master's
/// clock pads aside at k5 and k8, k8's n1 strap a Metal2 jumper, the clkn track low). dfrs_1,
/// whose row 1 has no gate at k5, takes clkn up a crossing there and draws row 1's clock swap
/// (TG3 and TG2 at k7 and k9) in poly alone: it passes. dfr_1 draws DRC clean and fails LVS: its
/// row 1 holds NB0's gate at k5, and the clock swap's clkn poly jog meets the clkp pads, one pad
/// row between the strips (CLKP merged with clkn); and at k16 n2's NMOS stub up to the n2 track
/// meets the contacts of the full-height PMOS's VDD diffusion (N2 merged with VDD).
/// dfre_1 and sdfr_1 wire every copy (on its net's track or a
/// copy track of its own); at 2x and 3x the FB0/FB1 fold then leaves a finger of MN_FB0 and one
/// of MP_FB0 in one column apart from their gates, each to be joined by a poly contact in the
/// gap between the full-height strips, which holds one. At 1x their pads keep clear of the
/// devices and reach their tracks; what is left are the columns whose N and P gates take two
/// nets (the mux at k5 and k7, the clock swap at k11 and k13): a poly contact (300 nm), Gat.b
/// and a poly line do not fit the 670 nm between two full-height strips less Gat.d on both sides.
const EXPECTED_MISSES: &[(&str, i64, &[&str])] = &[
    ("dfr_1", 1, &["lvs: mismatch", "net CLKP has no partner", "net N2 has no partner"]),
    ("dfr_1", 2, &["draw: error: dfr_1 layout: a finger of MN_FB0 (row 0, N) lies apart from the first, and the layout source does not join it"]),
    ("dfr_1", 3, &["draw: error: dfr_1 layout: a finger of MN_FB0 (row 0, N) lies apart from the first, and the layout source does not join it"]),
    ("dfre_1", 1, &["drc: rules Cnt.b Cnt.f Cnt.j Gat.a Gat.a1 Gat.c Gat.f M1.b;", "lvs: mismatch"]),
    ("dfre_1", 2, &["draw: error: dfre_1 layout: a finger of MN_FB0 (row 0, N) lies apart from the first, and the layout source does not join it"]),
    ("dfre_1", 3, &["draw: error: dfre_1 layout: a finger of MN_FB0 (row 0, N) lies apart from the first, and the layout source does not join it"]),
    ("dfrs_1", 2, &["draw: error: dfrs_1 layout: a finger of MN_FB0 (row 0, N) lies apart from the first, and the layout source does not join it"]),
    ("dfrs_1", 3, &["draw: error: dfrs_1 layout: a finger of MN_FB0 (row 0, N) lies apart from the first, and the layout source does not join it"]),
    ("sdfr_1", 1, &["drc: rules Cnt.b Cnt.f Cnt.j Gat.a Gat.a1 Gat.c Gat.f M1.b;", "lvs: mismatch"]),
    ("sdfr_1", 2, &["draw: error: sdfr_1 layout: a finger of MN_FB0 (row 0, N) lies apart from the first, and the layout source does not join it"]),
    ("sdfr_1", 3, &["draw: error: sdfr_1 layout: a finger of MN_FB0 (row 0, N) lies apart from the first, and the layout source does not join it"]),
];

fn dir(name: &str) -> PathBuf {
    repo_root().join("build/tests/fold_stress").join(name)
}

fn case_name(cell: &str, factor: i64) -> String {
    format!("{cell}_{factor}x")
}

/// The room of a strip (nm): the NMOS's for an NMOS, the PMOS's for a PMOS (the template's edges,
/// as layout::canvas::fingers counts them).
fn room(mos: Mos, t: &Template) -> i64 {
    match mos {
        Mos::N => t.devices.nmos_top_max - t.devices.nmos_bottom,
        Mos::P => t.devices.pmos_top - t.devices.pmos_bottom_min,
    }
}

/// One case as run: its widths and sizing for the CDL, and how far it got.
struct Case {
    cell: &'static str,
    factor: i64,
    /// The sizing model's devices at factor x their strip's room (um).
    sizing: Sizing,
    widths: BTreeMap<String, f64>,
    /// The fingers of each device where drawing succeeded.
    fingers: BTreeMap<String, usize>,
    /// None: drawn, DRC clean and LVS matched. Some: why not, "<stage>: <why>" (a refusal to draw,
    /// or the CDL's ng against the fingers; else DRC and LVS both, " | " between).
    miss: Option<String>,
}

/// The spec, the kit and each cell's sensor-0v3 sizing (its devices and the CDL's header figures),
/// once for the binary.
struct Fixture {
    spec: Spec,
    kit: Kit,
    /// In skaff::cells::CELLS order.
    bases: Vec<Sizing>,
}

/// The ng of each M line of a CDL (the kit's count of fingers), by device.
fn cdl_fingers(cdl: &str) -> Result<BTreeMap<String, usize>, String> {
    cdl.lines()
        .filter(|l| l.starts_with('M'))
        .map(|l| {
            let name = l.split_whitespace().next().unwrap_or_default().to_string();
            let ng = l.split_whitespace().find_map(|w| w.strip_prefix("ng=")).ok_or_else(|| format!("CDL line without ng: {l}"))?;
            Ok((name, ng.parse().map_err(|_| format!("CDL ng '{ng}': {l}"))?))
        })
        .collect()
}

/// The cell's devices with every width at `factor` x its strip's room.
fn scaled(base: &Sizing, cell: &str, factor: i64, t: &Template) -> Sizing {
    let circuit = skaff::cells::circuit(cell).expect("circuit");
    let mut s = base.clone();
    for d in &mut s.devices {
        let mos = circuit.device(&d.name).unwrap_or_else(|| panic!("{cell}: sized device {} not in the circuit", d.name)).mos;
        let w = factor * room(mos, t);
        assert_eq!(w % 5, 0, "{cell} {}: {w} nm is off the 5 nm grid", d.name);
        d.w_um = w as f64 / 1000.0;
    }
    s
}

/// What a refusal to draw carries when it names no device of the cell (the requirement: a
/// refusal names the device); a listed miss must list these words to stand.
const NAMES_NO_DEVICE: &str = "[the refusal names no device of the cell]";

/// Runs one case: draw (a panic is caught and reported as one), GDS, CDL, fingers, then the kit's
/// DRC and LVS both (each result in the miss, so that a listed miss names both).
fn run_case(spec: &Spec, kit: &Kit, t: &Template, base: &Sizing, cell: &'static str, factor: i64) -> Case {
    let run = dir(&case_name(cell, factor));
    let _ = std::fs::remove_dir_all(&run);
    std::fs::create_dir_all(&run).expect("run folder");
    let circuit = skaff::cells::circuit(cell).expect("circuit");
    let sizing = scaled(base, cell, factor, t);
    let widths: BTreeMap<String, f64> = sizing.widths().into_iter().collect();
    let top = spec.cell_name(cell);
    let mut case = Case { cell, factor, sizing, widths, fingers: BTreeMap::new(), miss: None };
    let drawn = std::panic::catch_unwind(std::panic::AssertUnwindSafe(|| layout::draw_with_widths(spec, cell, &circuit, &case.widths)));
    let drawn = match drawn {
        Ok(Ok(d)) => d,
        Ok(Err(e)) => {
            let e = e.to_string();
            let named = circuit.devices.iter().any(|d| e.contains(&d.name));
            case.miss = Some(format!("draw: {e}{}", if named { String::new() } else { format!(" {NAMES_NO_DEVICE}") }));
            return case;
        }
        Err(p) => {
            let m = p.downcast_ref::<String>().cloned().or_else(|| p.downcast_ref::<&str>().map(|s| s.to_string())).unwrap_or_default();
            case.miss = Some(format!("panic: drawing panicked: {m}"));
            return case;
        }
    };
    case.fingers = drawn.fingers.clone();
    let gds = layout::write_gds(spec, &drawn, &run.join("gds")).expect("write gds");
    let text = skaff::views::cdl::write_cdl(spec, &circuit, &case.sizing, t);
    let cdl = run.join(format!("{top}.cdl"));
    skaff::views::write_atomic(&cdl, &text).expect("write cdl");
    // The CDL's ng (layout::canvas::fingers, what the CDL writer counts) against the fingers drawn.
    if let Err(e) = fingers_agree(&text, &drawn.fingers) {
        case.miss = Some(format!("cdl: {e}"));
        return case;
    }
    let mut misses = Vec::new();
    let drc = ko::drc(kit, &gds, &top, &run.join("drc")).expect("kit DRC ran");
    if drc.errors as u32 > spec.gates.drc_errors {
        let rules: std::collections::BTreeSet<&str> = drc.markers.iter().map(|m| m.split_whitespace().next().unwrap_or("?")).collect();
        misses.push(format!("drc: rules {}; {} markers, the first {}", rules.into_iter().collect::<Vec<_>>().join(" "), drc.errors, drc.markers[0]));
    }
    let lvs = ko::lvs(kit, &gds, &cdl, &top, &run.join("lvs")).expect("kit LVS ran");
    if !lvs.matched {
        misses.push(format!("lvs: mismatch: {}", lvs.report));
    } else {
        // Every device paired, at its whole width (its fingers summed).
        let mut bad = Vec::new();
        for d in &circuit.devices {
            match lvs.devices.iter().find(|x| x.0 == d.name) {
                None => bad.push(format!("{} not paired", d.name)),
                Some((_, w, _)) if (w - case.widths[&d.name]).abs() > 0.0005 => bad.push(format!("{} drawn {w:.3} um, CDL {:.3} um", d.name, case.widths[&d.name])),
                Some(_) => {}
            }
        }
        if !bad.is_empty() || lvs.devices.len() != circuit.devices.len() {
            misses.push(format!("lvs: matched, but {} devices paired of {}: {}", lvs.devices.len(), circuit.devices.len(), bad.join("; ")));
        } else if !misses.is_empty() {
            misses.push("lvs: match".into());
        }
    }
    if !misses.is_empty() {
        case.miss = Some(misses.join(" | "));
    }
    case
}

/// The CDL's ng of every device equals its drawn fingers, or an error naming each that differs.
fn fingers_agree(cdl: &str, drawn: &BTreeMap<String, usize>) -> Result<(), String> {
    let ng = cdl_fingers(cdl)?;
    if ng == *drawn {
        return Ok(());
    }
    let names: std::collections::BTreeSet<&String> = ng.keys().chain(drawn.keys()).collect();
    let differ: Vec<String> = names.into_iter().filter(|d| ng.get(*d) != drawn.get(*d)).map(|d| format!("{d} ng {:?}, drawn {:?}", ng.get(d), drawn.get(d))).collect();
    Err(format!("ng differs from the drawn fingers: {}", differ.join(", ")))
}

fn fixture() -> Option<&'static Fixture> {
    static F: OnceLock<Option<Fixture>> = OnceLock::new();
    F.get_or_init(|| {
        let (spec, kit) = common::spec_and_kit()?;
        let bases = skaff::cells::CELLS
            .iter()
            .map(|&c| sizing::size(&spec, &kit, c, PROFILE, &dir("size").join(c)).unwrap_or_else(|e| panic!("size {c} at {PROFILE}: {e}")))
            .collect();
        Some(Fixture { spec, kit, bases })
    })
    .as_ref()
}

/// Every case, on WORKERS threads, in the order of CELLS and FACTORS.
fn run_cases(f: &Fixture) -> Vec<Case> {
    let t = Template::load().expect("template");
    let cells = skaff::cells::CELLS;
    let jobs: Vec<(usize, i64)> = (0..cells.len()).flat_map(|i| FACTORS.iter().map(move |&k| (i, k))).collect();
    let next = AtomicUsize::new(0);
    let done: Mutex<Vec<(usize, Case)>> = Mutex::new(Vec::new());
    std::thread::scope(|s| {
        for _ in 0..WORKERS {
            s.spawn(|| loop {
                let j = next.fetch_add(1, Ordering::SeqCst);
                let Some(&(i, k)) = jobs.get(j) else { break };
                let c = run_case(&f.spec, &f.kit, &t, &f.bases[i], cells[i], k);
                done.lock().unwrap().push((j, c));
            });
        }
    });
    let mut done = done.into_inner().unwrap();
    done.sort_by_key(|(j, _)| *j);
    let cases: Vec<Case> = done.into_iter().map(|(_, c)| c).collect();
    assert_eq!(cases.len(), jobs.len(), "every case ran");
    for c in &cases {
        let folded: Vec<String> = c.fingers.iter().filter(|&(_, &n)| n > 1).map(|(d, n)| format!("{d}:{n}")).collect();
        println!("{} {}x: {} | folded {}", c.cell, c.factor, c.miss.as_deref().unwrap_or("pass"), folded.join(" "));
    }
    cases
}

/// A list of expected misses: (cell, factor, the phrases of the reason).
type Misses<'a> = &'a [(&'a str, i64, &'a [&'a str])];

/// The verdict over (cell, factor, miss) against the listed misses: one line for each case that
/// fails it. Every case passes but the listed ones, each of which fails for its listed reason; no
/// case panics, and a refusal to draw names a device of the cell (or is listed as naming none).
fn judge(cases: &[(&str, i64, Option<&str>)], listed: Misses) -> Vec<String> {
    let mut bad = Vec::new();
    for (cell, factor, words) in listed {
        if !cases.iter().any(|c| c.0 == *cell && c.1 == *factor) {
            bad.push(format!("listed miss {cell} {factor}x is no case"));
        }
        if words.is_empty() {
            bad.push(format!("listed miss {cell} {factor}x gives no reason"));
        }
    }
    for &(cell, factor, miss) in cases {
        let name = case_name(cell, factor);
        let words = listed.iter().find(|m| m.0 == cell && m.1 == factor).map(|m| m.2);
        match (miss, words) {
            (None, None) => {}
            (None, Some(_)) => bad.push(format!("{name}: listed as a miss, and passes now: take it off EXPECTED_MISSES")),
            (Some(m), _) if m.starts_with("panic:") => bad.push(format!("{name}: {m}")),
            (Some(m), None) => bad.push(format!("{name}: {m}")),
            (Some(m), Some(words)) => {
                let missing: Vec<&&str> = words.iter().filter(|w| !m.contains(**w)).collect();
                if !missing.is_empty() {
                    bad.push(format!("{name}: fails for another reason than listed (not found: {missing:?}): {m}"));
                } else if m.contains(NAMES_NO_DEVICE) && !words.contains(&NAMES_NO_DEVICE) {
                    bad.push(format!("{name}: a refusal to draw that names no device of the cell: {m}"));
                }
            }
        }
    }
    bad
}

#[test]
fn every_cell_at_1x_2x_3x_its_strip_passes_drc_and_lvs_but_the_listed_misses() {
    let Some(f) = fixture() else { return };
    let cases = run_cases(f);
    let rows: Vec<(&str, i64, Option<&str>)> = cases.iter().map(|c| (c.cell, c.factor, c.miss.as_deref())).collect();
    let bad = judge(&rows, EXPECTED_MISSES);
    assert!(bad.is_empty(), "fold stress:\n{}", bad.join("\n"));
}

/// The verdict on made-up cases, no tool run: each way a case can leave its listing fails, naming it.
#[test]
fn the_verdict_fails_a_case_that_leaves_its_listing() {
    let no_device = format!("draw: error: x layout: a fold copies net n1 {NAMES_NO_DEVICE}");
    let listed: Misses = &[
        ("a", 1, &["drc: rules M1.b;", "lvs: mismatch"]),
        ("a", 2, &["draw: error: x layout: MN_A is too wide"]),
        ("a", 3, &["draw: error: x layout: a fold copies net n1", NAMES_NO_DEVICE]),
    ];
    let ok: Vec<(&str, i64, Option<&str>)> = vec![
        ("a", 1, Some("drc: rules M1.b; 2 markers | lvs: mismatch: ...")),
        ("a", 2, Some("draw: error: x layout: MN_A is too wide for its NMOS strip")),
        ("a", 3, Some(no_device.as_str())),
        ("b", 1, None),
    ];
    assert_eq!(judge(&ok, listed), Vec::<String>::new());
    let one = |i: usize, miss: Option<&str>, listed: Misses| {
        let mut c = ok.clone();
        c[i].2 = miss;
        judge(&c, listed)
    };
    // A listed case that passes; one that fails with a rule more; one whose LVS now matches.
    let e = one(1, None, listed);
    assert!(e.len() == 1 && e[0].starts_with("a_2x: listed as a miss, and passes now"), "{e:?}");
    let e = one(0, Some("drc: rules M1.b M1.d; 3 markers | lvs: mismatch: ..."), listed);
    assert!(e.len() == 1 && e[0].starts_with("a_1x: fails for another reason than listed"), "{e:?}");
    let e = one(0, Some("drc: rules M1.b; 2 markers | lvs: match"), listed);
    assert!(e.len() == 1 && e[0].contains("\"lvs: mismatch\""), "{e:?}");
    // An unlisted case that fails; a panic, listed or not.
    let e = one(3, Some("lvs: mismatch: ..."), listed);
    assert!(e.len() == 1 && e[0] == "b_1x: lvs: mismatch: ...", "{e:?}");
    let e = one(1, Some("panic: drawing panicked: index out of bounds"), listed);
    assert!(e.len() == 1 && e[0].starts_with("a_2x: panic:"), "{e:?}");
    // A refusal that names no device, where the listing does not say so.
    let quiet: Misses = &[listed[0], listed[1], ("a", 3, &["draw: error: x layout: a fold copies net n1"])];
    let e = judge(&ok, quiet);
    assert!(e.len() == 1 && e[0].starts_with("a_3x: a refusal to draw that names no device"), "{e:?}");
    // A listing of no case, and one with no reason.
    let extra: Misses = &[listed[0], listed[1], listed[2], ("c", 1, &[])];
    let e = judge(&ok, extra);
    assert_eq!(e, ["listed miss c 1x is no case", "listed miss c 1x gives no reason"]);
}

/// The horizontal poly bars that join a fold's finger to its first finger beyond the strip's outer
/// edge (canvas.rs FINGER_BAR: 70..200 nm past the Activ), in cell coordinates, both rows.
fn finger_bars(t: &Template, poly: &[Rect]) -> Vec<Rect> {
    let (nb, pt, h) = (t.devices.nmos_bottom, t.devices.pmos_top, t.site.row_height);
    let spans = [(nb - 200, nb - 70), (pt + 70, pt + 200)];
    let spans: Vec<(i64, i64)> = spans.iter().flat_map(|&(a, b)| [(a, b), (2 * h - b, 2 * h - a)]).collect();
    poly.iter().copied().filter(|r| r.x1 - r.x0 > 130 && spans.contains(&(r.y0, r.y1))).collect()
}

/// The plant's layout: no case of the twelve draws at 2x today (EXPECTED_MISSES), so the plant
/// folds one device at 2x its room, every other at its sensor-0v3 width: dfr_1's MN_Q, at the end
/// of the slave's NMOS strip, folded past it (its second finger joined by a poly bar), which
/// draws DRC clean and matches the kit's LVS.
const PLANT: (&str, &str) = ("dfr_1", "MN_Q");

/// Planted: one finger's poly cut from its gate (the bar joining the fold's second finger to its
/// first split in the middle, a 200 nm gap), written as its own GDS: the kit's LVS against the
/// CDL of those widths must fail, where the same layout uncut matches. The same CDL with the
/// folded device's ng one less than its drawn fingers must fail the fingers check of the verdict:
/// the kit's LVS does not hold ng (run against the uncut fold, a CDL with MN_Q ng=1 matched), so
/// the count of fingers is held by that check alone.
#[test]
fn lvs_catches_one_finger_cut_from_its_gate_in_a_2x_fold() {
    let Some(f) = fixture() else { return };
    let t = Template::load().unwrap();
    let l = layout::template::Layers::load().unwrap();
    let (cell, dev) = PLANT;
    let i = skaff::cells::CELLS.iter().position(|c| *c == cell).unwrap();
    let circuit = skaff::cells::circuit(cell).unwrap();
    let mut sizing = f.bases[i].clone();
    let d = sizing.devices.iter_mut().find(|d| d.name == dev).unwrap();
    d.w_um = (2 * room(d.mos, &t)) as f64 / 1000.0;
    let widths: BTreeMap<String, f64> = sizing.widths().into_iter().collect();
    let top = f.spec.cell_name(cell);
    let run = dir(&format!("{cell}_{dev}_2x_plant"));
    let _ = std::fs::remove_dir_all(&run);
    let cdl = run.join(format!("{top}.cdl"));
    let text = skaff::views::cdl::write_cdl(&f.spec, &circuit, &sizing, &t);
    skaff::views::write_atomic(&cdl, &text).unwrap();
    let drawn = layout::draw_with_widths(&f.spec, cell, &circuit, &widths).unwrap();
    assert_eq!(drawn.fingers.iter().filter(|(_, n)| **n > 1).collect::<Vec<_>>(), [(&dev.to_string(), &2)], "the plant folds {dev} alone");
    fingers_agree(&text, &drawn.fingers).unwrap();
    // Uncut, the fold matches: the plant changes nothing else.
    let gds = layout::write_gds(&f.spec, &drawn, &run.join("uncut")).unwrap();
    let r = ko::lvs(&f.kit, &gds, &cdl, &top, &run.join("uncut_lvs")).unwrap();
    assert!(r.matched, "{cell} with {dev} folded at 2x, uncut: {}", r.report);
    // Cut.
    let mut cut = drawn;
    let bars = finger_bars(&t, &cut.cell.layer_rects(l.gatpoly));
    assert_eq!(bars.len(), 1, "one fold, one finger bar: {bars:?}");
    let bar = bars[0];
    let v = cut.cell.rects.get_mut(&l.gatpoly).unwrap();
    v.retain(|r| *r != bar);
    let xm = (bar.x0 + bar.x1) / 2;
    v.push(Rect::new(bar.x0, bar.y0, xm - 100, bar.y1));
    v.push(Rect::new(xm + 100, bar.y0, bar.x1, bar.y1));
    let gds = layout::write_gds(&f.spec, &cut, &run.join("cut")).unwrap();
    skaff::views::write_atomic(&run.join("cut").join("PLANTED.txt"), &format!("DELIBERATE TEST BUG (tests/fold_stress.rs): {} is {top} with {dev}'s finger bar cut at x {xm} nm.\n", gds.display())).unwrap();
    let r = ko::lvs(&f.kit, &gds, &cdl, &top, &run.join("cut_lvs")).unwrap();
    println!("planted, {dev}'s finger bar cut at x {xm} nm: {}", r.report);
    assert!(!r.matched, "LVS matched with {dev}'s second finger cut from its gate: {}", r.report);
    // Planted: the CDL with the folded device's ng one less than its drawn fingers.
    let line = text.lines().find(|l| l.split_whitespace().next() == Some(dev)).unwrap();
    let planted = format!("* DELIBERATE TEST BUG (tests/fold_stress.rs): {dev} ng=1 against 2 drawn fingers\n{}", text.replace(line, &line.replace("ng=2", "ng=1")));
    assert_ne!(planted, text, "nothing planted");
    let e = fingers_agree(&planted, &cut.fingers).expect_err("a CDL with ng=1 against 2 drawn fingers passed the fingers check");
    assert!(e.contains(&format!("{dev} ng Some(1), drawn Some(2)")), "{e}");
}

/// The folds of three and more fingers and the folds inside a strip, each drawn alone, through the
/// kit's DRC and LVS: the planner's own shapes (fingers sharing diffusions, their bars, the breaks
/// and copies), apart from any cell's floorplan. One cell, skaff_fold_kinds, its copies of signal
/// nets wired by stubs to a Metal2 track back to the net's strap, as a layout source wires them.
///   row 0: inverters o1 = !g1 folded in 4 fingers before its strip's start, o2 = !g2 in 3 past
///          its end (N and P alike); then a 2-stack (g6, g7) from the rail to t, in 3 fingers
///          after the rail (ending on a copy of the rail: no break), its stack nodes (s, sp) joined
///          to their copies, the fingers that lie apart from their gate joined over Metal2 tracks;
///   row 1: p = !g3 (VSS/VDD..p), g4 between p and q inside the strip (N in 3 fingers, ending on
///          a copy of q that the strip goes on from; P in 2, across a break), q = !g5.
#[test]
fn each_new_kind_of_fold_drawn_alone_passes_kit_drc_and_lvs() {
    use layout::canvas::*;
    use skaff::netlist::{nmos, pmos, Circuit};
    let Some(f) = fixture() else { return };
    let t = Template::load().unwrap();
    let l = layout::template::Layers::load().unwrap();
    const CHAINS: &[Chain] = &[
        Chain { row: 0, mos: Mos::N, k0: 0, devices: &["MN1", "MN2"], nets: &["o1", "VSS", "o2"] },
        Chain { row: 0, mos: Mos::P, k0: 0, devices: &["MP1", "MP2"], nets: &["o1", "VDD", "o2"] },
        Chain { row: 0, mos: Mos::N, k0: 6, devices: &["MN9", "MN6", "MN7", "MN8"], nets: &["w", "VSS", "s", "t", "v"] },
        Chain { row: 0, mos: Mos::P, k0: 6, devices: &["MP9", "MP6", "MP7", "MP8"], nets: &["w", "VDD", "sp", "t", "v"] },
        Chain { row: 1, mos: Mos::N, k0: 0, devices: &["MN3", "MN4", "MN5"], nets: &["VSS", "p", "q", "VSS"] },
        Chain { row: 1, mos: Mos::P, k0: 0, devices: &["MP3", "MP4", "MP5"], nets: &["VDD", "p", "q", "VDD"] },
    ];
    const O_Y: i64 = 1800; // row 0: the o1 and o2 tracks, and the gate pads
    const P_Y: i64 = 1800; // row 1: the p track, and the gate pads
    const Q_Y: i64 = 2250; // row 1: the q track
    const G7_Y: i64 = 2250; // row 0: g7's track to its fingers apart (g6's on O_Y); pads on O_Y
    const T_Y: i64 = 1100; // row 0: t to its copy
    fn role(_: usize, _: Mos, _: i64, net: &str) -> Diff {
        match net {
            "VDD" | "VSS" => Diff::Rail,
            "s" | "sp" => Diff::Internal,
            _ => Diff::Strap,
        }
    }
    fn copy_role(_: usize, _: Mos, net: &str) -> Option<Diff> {
        match net {
            "o1" | "o2" => Some(Diff::Stub(O_Y)),
            "p" => Some(Diff::Stub(P_Y)),
            "q" => Some(Diff::Stub(Q_Y)),
            "t" => Some(Diff::Stub(T_Y)),
            _ => None,
        }
    }
    let devices = vec![
        nmos("MN1", "o1", "g1", "VSS"),
        pmos("MP1", "o1", "g1", "VDD"),
        nmos("MN2", "o2", "g2", "VSS"),
        pmos("MP2", "o2", "g2", "VDD"),
        nmos("MN3", "p", "g3", "VSS"),
        pmos("MP3", "p", "g3", "VDD"),
        nmos("MN4", "q", "g4", "p"),
        pmos("MP4", "q", "g4", "p"),
        nmos("MN5", "q", "g5", "VSS"),
        pmos("MP5", "q", "g5", "VDD"),
        nmos("MN9", "w", "g9", "VSS"),
        pmos("MP9", "w", "g9", "VDD"),
        nmos("MN6", "s", "g6", "VSS"),
        pmos("MP6", "sp", "g6", "VDD"),
        nmos("MN7", "t", "g7", "s"),
        pmos("MP7", "t", "g7", "sp"),
        nmos("MN8", "v", "g8", "t"),
        pmos("MP8", "v", "g8", "t"),
    ];
    let circuit = Circuit { name: "fold_kinds".into(), inputs: (1..=9).map(|i| format!("g{i}")).collect(), outputs: vec!["o1".into(), "o2".into()], devices };
    let (rn, rp) = (room(Mos::N, &t), room(Mos::P, &t));
    let mut w: BTreeMap<String, i64> = BTreeMap::new();
    for (d, nm) in [("MN1", 4 * rn), ("MP1", 4 * rp), ("MN2", 3 * rn), ("MP2", 3 * rp), ("MN4", 3 * rn), ("MP4", 2 * rp), ("MN6", 3 * rn), ("MP6", 3 * rp), ("MN7", 3 * rn), ("MP7", 3 * rp)] {
        w.insert(d.into(), nm);
    }
    for d in ["MN3", "MN5", "MP3", "MP5", "MN8", "MN9", "MP8", "MP9"] {
        w.insert(d.into(), 500);
    }
    let widths: BTreeMap<String, f64> = w.iter().map(|(d, v)| (d.clone(), *v as f64 / 1000.0)).collect();
    let strips = Strips { cell: "fold_kinds", x0: 480, pitch: 420, role, copy_role, chains: CHAINS };
    let plan = strips.plan(&widths, &t).unwrap();
    let fingers = plan.fingers();
    let want: BTreeMap<String, usize> = [("MN1", 4), ("MP1", 4), ("MN2", 3), ("MP2", 3), ("MN3", 1), ("MP3", 1), ("MN4", 3), ("MP4", 2), ("MN5", 1), ("MP5", 1), ("MN6", 3), ("MP6", 3), ("MN7", 3), ("MP7", 3), ("MN8", 1), ("MP8", 1), ("MN9", 1), ("MP9", 1)].iter().map(|(d, n)| (d.to_string(), *n)).collect();
    assert_eq!(fingers, want);
    let cols = &plan.cols;
    let x = |k: i64| cols.x(k);
    // The right end: row 1's last diffusion (k6), its Activ's end and Act.b/2 to the edge.
    let right = x(14) + 150 + 210;
    let width = (right + 479) / 480 * 480;
    let top = "skaff_fold_kinds";
    let mut cell = geom::Cell::new(top);
    layout::template::draw(&mut cell, &t, &l, width, &[]);
    let edges = strips.draw(&mut cell, &t, l, &circuit, &plan).unwrap();
    edges.expect_joined("fold_kinds", &["MN6", "MN7", "MP6", "MP7"]).unwrap();
    let (nb, pt) = (t.devices.nmos_bottom, t.devices.pmos_top);
    let mut pins: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
    let pad = |c: &Canvas, k: i64, y: i64| Rect::new(c.x(k) - M1_VIA_W / 2, c.y(y - M1_PAD_H / 2), c.x(k) + M1_VIA_W / 2, c.y(y + M1_PAD_H / 2));
    // Each copy's x of a net in a row, from the drawn columns that a fold inserted (every
    // inserted column whose stub via lands on the net's track).
    let vias = |cell: &geom::Cell, row: usize, y: i64| -> Vec<i64> {
        let cy = t.row_y(row, y);
        cell.layer_rects(l.via1).iter().filter(|r| (r.y0 + r.y1) / 2 == cy).map(|r| (r.x0 + r.x1) / 2).collect()
    };
    {
        let mut c = Canvas::new(&mut cell, &t, l, 0, cols);
        for k in [0, 4] {
            c.m1_v(x(k), nb + CONT, pt - CONT);
        }
        for (k, g) in [(1, "g1"), (3, "g2")] {
            c.gate_with_pad(x(k), O_Y);
            pins.entry(g.into()).or_default().push(pad(&c, k, O_Y));
        }
        let copies = vias(c.cell, 0, O_Y);
        let (left, right): (Vec<i64>, Vec<i64>) = copies.iter().partition(|&&xc| xc < x(0));
        let ts = vias(c.cell, 0, T_Y);
        assert!(!ts.is_empty(), "copies of t");
        // The stack: straps of w, t, v; gates with pads; t's copy on its track to the strap.
        for k in [6, 12, 14] {
            c.m1_v(x(k), nb + CONT, pt - CONT);
        }
        for (k, g) in [(7, "g9"), (9, "g6"), (11, "g7"), (13, "g8")] {
            c.gate_with_pad(x(k), O_Y);
            pins.entry(g.into()).or_default().push(pad(&c, k, O_Y));
        }
        c.m1(x(11) - M1_VIA_W / 2, O_Y, x(11) + M1_VIA_W / 2, G7_Y);
        c.via1(x(12), T_Y);
        c.m2_track(T_Y, *ts.iter().min().unwrap(), x(12));
        // The fingers of g6 and g7 that lie apart from their gate: N and P at one x, one pad.
        for (dev, k, y) in [("MN6", 9, O_Y), ("MP6", 9, O_Y), ("MN7", 11, G7_Y), ("MP7", 11, G7_Y)] {
            let mos = if dev.starts_with("MN") { Mos::N } else { Mos::P };
            let apart = edges.loose_fingers(0, mos, dev);
            assert_eq!(apart.len(), 1, "{dev}: {apart:?}");
            let (xf, inner) = apart[0];
            c.finger_to_track(xf, inner, O_Y, y);
            c.via1(x(k), y);
            c.m2_track(y, xf, x(k));
        }
        assert!(!left.is_empty() && !right.is_empty(), "copies of o1 and o2: {copies:?}");
        c.via1(x(0), O_Y);
        c.via1(x(4), O_Y);
        c.m2_track(O_Y, *left.iter().min().unwrap(), x(0));
        c.m2_track(O_Y, x(4), *right.iter().max().unwrap());
        pins.entry("o1".into()).or_default().push(Rect::new(x(0) - M1_W / 2, nb + CONT, x(0) + M1_W / 2, pt - CONT));
        pins.entry("o2".into()).or_default().push(Rect::new(x(4) - M1_W / 2, nb + CONT, x(4) + M1_W / 2, pt - CONT));
    }
    {
        let mut c = Canvas::new(&mut cell, &t, l, 1, cols);
        for k in [2, 4] {
            c.m1_v(x(k), nb + CONT, pt - CONT);
        }
        for (k, g) in [(1, "g3"), (3, "g4"), (5, "g5")] {
            c.gate_with_pad(x(k), P_Y);
            pins.entry(g.into()).or_default().push(pad(&c, k, P_Y));
        }
        let (ps, qs) = (vias(c.cell, 1, P_Y), vias(c.cell, 1, Q_Y));
        assert!(!ps.is_empty() && !qs.is_empty(), "copies of p and q: {ps:?} {qs:?}");
        c.via1(x(2), P_Y);
        c.via1(x(4), Q_Y);
        c.m2_track(P_Y, x(2), *ps.iter().max().unwrap());
        c.m2_track(Q_Y, x(4), *qs.iter().max().unwrap());
    }
    draw_pins(&mut cell, l, &pins);
    let drawn = layout::Drawn { cell, width, pins, fingers };
    let run = dir("fold_kinds");
    let _ = std::fs::remove_dir_all(&run);
    let gds = layout::write_gds(&f.spec, &drawn, &run.join("gds")).unwrap();
    let mut cdl = format!(".SUBCKT {top} g1 g2 g3 g4 g5 g6 g7 g8 g9 o1 o2 VDD VSS\n");
    for d in &circuit.devices {
        let (model, bulk) = if d.mos == Mos::N { ("sg13_lv_nmos", "VSS") } else { ("sg13_lv_pmos", "VDD") };
        cdl += &format!("{} {} {} {} {bulk} {model} m=1 w={}n l=130.00n ng={}\n", d.name, d.d, d.g, d.s, w[&d.name], drawn.fingers[&d.name]);
    }
    cdl += ".ENDS\n";
    let cdl_path = run.join(format!("{top}.cdl"));
    skaff::views::write_atomic(&cdl_path, &cdl).unwrap();
    let drc = ko::drc(&f.kit, &gds, top, &run.join("drc")).unwrap();
    let lvs = ko::lvs(&f.kit, &gds, &cdl_path, top, &run.join("lvs")).unwrap();
    println!("fold kinds: DRC {} markers {:?}; LVS matched {}: {}", drc.errors, drc.markers.iter().take(8).collect::<Vec<_>>(), lvs.matched, lvs.report);
    assert_eq!(drc.errors, 0, "kit DRC of the folds: {:?}", drc.markers);
    assert!(lvs.matched, "kit LVS of the folds: {}", lvs.report);
    for d in &circuit.devices {
        let got = lvs.devices.iter().find(|x| x.0 == d.name).map(|x| x.1);
        assert!(got.is_some_and(|v| (v - w[&d.name] as f64 / 1000.0).abs() < 0.0005), "{}: paired at {got:?} um, drawn {} nm", d.name, w[&d.name]);
    }
}
