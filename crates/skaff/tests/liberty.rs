//! Liberty and Verilog views of skaff_dfr_1 (sensor-0v3): the committed files against the
//! spec, against a regeneration, against independent hand-written SPICE benches
//! (tests/cases/liberty/), read by OpenSTA, and the Verilog model run in Icarus. Every gate
//! has planted cases just past its limit that must fail.

mod common;

use skaff::characterization::{self, netlist_source};
use skaff::kit::Kit;
use skaff::spec::{repo_root, Spec};
use skaff::spice::{self, RunOutput};
use skaff::views::liberty::{self, Group};
use std::path::PathBuf;
use std::process::Command;
use std::sync::OnceLock;

const CELL: &str = "dfr_1";
const PROFILE: &str = "sensor-0v3";
const LOW: &str = "tt_0p30V_25C";
const HIGH: &str = "tt_1p20V_25C";
const NS: f64 = 1e-9;

fn spec() -> Spec {
    Spec::load().expect("spec")
}

/// The kit, or None after printing `nokit` (a failure in CI).
fn kit() -> Option<Kit> {
    common::kit_or_nokit(&spec())
}

fn committed_path(corner: &str) -> PathBuf {
    repo_root().join("cells").join(CELL).join(PROFILE).join(format!("skaff_{CELL}__{corner}.lib"))
}

fn committed(corner: &str) -> Group {
    let p = committed_path(corner);
    let text = std::fs::read_to_string(&p).unwrap_or_else(|e| panic!("{}: {e}", p.display()));
    liberty::parse(&text).unwrap_or_else(|e| panic!("{}: {e}", p.display()))
}

fn cell(lib: &Group) -> &Group {
    lib.group("cell", &format!("skaff_{CELL}")).expect("cell group")
}

fn pin<'a>(lib: &'a Group, name: &str) -> &'a Group {
    cell(lib).group("pin", name).unwrap_or_else(|| panic!("pin {name}"))
}

fn timing<'a>(lib: &'a Group, pin_name: &str, related: &str, ty: &str) -> &'a Group {
    pin(lib, pin_name)
        .groups_of("timing")
        .find(|t| t.attr("related_pin") == Some(related) && t.attr("timing_type") == Some(ty))
        .unwrap_or_else(|| panic!("pin {pin_name}: no timing {ty} from {related}"))
}

/// Value (i, j) of a table group (a 1-D table: j = 0).
fn value(g: &Group, table: &str, i: usize, j: usize) -> f64 {
    let t = g.groups_of(table).next().unwrap_or_else(|| panic!("no table {table}"));
    let cols = t.numbers("index_2").map(|v| v.len()).unwrap_or(1);
    t.numbers("values").expect("values")[i * cols + j]
}

/// The path `figures` gives to value (i, j) of a table, for planting. `group` is a part of
/// the timing group's id, such as "rising_edge" or "clear".
fn figure_path(lib: &Group, pin_name: &str, group: &str, table: &str, i: usize, j: usize) -> String {
    let figs = liberty::figures(lib);
    let first = figs
        .iter()
        .map(|f| f.0.clone())
        .find(|p| p.contains(&format!("/pin({pin_name})/")) && p.contains(group) && p.contains(&format!("/{table}(")) && p.ends_with("/index_1[0]"))
        .unwrap_or_else(|| panic!("no table {pin_name} {group} {table}"));
    let base = first.trim_end_matches("index_1[0]").to_string();
    let cols = figs.iter().filter(|f| f.0.starts_with(&format!("{base}index_2["))).count().max(1);
    format!("{base}values[{}]", i * cols + j)
}

fn planted(lib: &Group, path: &str, f: &dyn Fn(f64) -> f64) -> Group {
    let mut g = lib.clone();
    assert!(liberty::map_figure(&mut g, path, f), "cannot plant {path}");
    g
}

// ---------------------------------------------------------------------------------------
// Running the hand-written benches

fn netlist() -> &'static netlist_source::CellNetlist {
    static N: OnceLock<netlist_source::CellNetlist> = OnceLock::new();
    N.get_or_init(|| {
        let kit = Kit::find(&spec()).expect("kit");
        netlist_source::for_cell(&spec(), &kit, CELL, PROFILE, &repo_root().join("build/tests/liberty/netlist")).expect("netlist")
    })
}

/// Runs tests/cases/liberty/<deck> in build/tests/liberty/<run>/ with the DUT wrapper and
/// `.param` lines; failed .meas are left out of the result (a failing instance may not switch).
fn run_case(kit: &Kit, deck: &str, run: &str, params: &[(&str, f64)]) -> RunOutput {
    let dir = repo_root().join("build/tests/liberty").join(run);
    spice::prepare(kit, &dir).unwrap();
    let n = netlist();
    let wrapper = format!(
        "* DUT wrapper: the characterized netlist with ports Q CLK D RESET_B VDD VSS\n.include {}\n.subckt dut Q CLK D RESET_B VDD VSS\nX1 {} {}\n.ends\n",
        n.path.display(),
        n.pins.join(" "),
        n.subckt
    );
    std::fs::write(dir.join("dut.spice"), wrapper).unwrap();
    let p: String = params.iter().map(|(k, v)| format!(".param {k}={v:e}\n")).collect();
    std::fs::write(dir.join("params.spice"), p).unwrap();
    let text = std::fs::read_to_string(repo_root().join("tests/cases/liberty").join(deck)).unwrap();
    spice::run(kit, &dir, deck, &text).unwrap_or_else(|e| panic!("{deck}: {e}"))
}

fn m(o: &RunOutput, name: &str) -> f64 {
    o.get(name).unwrap_or_else(|e| panic!("{e}"))
}

/// Relative closeness: |a - b| <= rel * |b|.
fn close(a: f64, b: f64, rel: f64) -> bool {
    (a - b).abs() <= rel * b.abs()
}

/// Runs `f` on every item with at most `default_workers()` (SKAFF_WORKERS) at a time.
fn parallel<I: Sync, T: Send>(items: &[I], f: impl Fn(&I) -> T + Sync) -> Vec<T> {
    let next = std::sync::atomic::AtomicUsize::new(0);
    let out: Vec<std::sync::Mutex<Option<T>>> = items.iter().map(|_| std::sync::Mutex::new(None)).collect();
    std::thread::scope(|s| {
        for _ in 0..characterization::default_workers().min(items.len()) {
            s.spawn(|| loop {
                let i = next.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
                if i >= items.len() {
                    break;
                }
                *out[i].lock().unwrap() = Some(f(&items[i]));
            });
        }
    });
    out.into_iter().map(|m| m.into_inner().unwrap().unwrap()).collect()
}

// ---------------------------------------------------------------------------------------
// 1. Axes and limits equal the spec's

/// Every axis, limit, threshold and unit of a Liberty against the spec; the misses.
fn spec_misses(spec: &Spec, lib: &Group, corner: &str) -> Vec<String> {
    let miss = std::cell::RefCell::new(Vec::new());
    let axes = spec.corner_axes(corner).unwrap();
    let c = spec.corner(corner).unwrap();
    let l = &spec.liberty;
    let eq = |what: &str, got: Option<f64>, want: f64| {
        if got.map(|g| (g - want).abs() > 1e-9 * want.abs().max(1.0)).unwrap_or(true) {
            miss.borrow_mut().push(format!("{corner} {what}: {got:?}, spec {want}"));
        }
    };
    let last_slew = *axes.delay_slew_ns.last().unwrap();
    let last_load = *axes.delay_load_pf.last().unwrap();
    eq("default_max_transition", lib.attr_f64("default_max_transition"), last_slew);
    eq("default_max_capacitance", lib.attr_f64("default_max_capacitance"), last_load);
    eq("nom_voltage", lib.attr_f64("nom_voltage"), c.vdd);
    eq("nom_temperature", lib.attr_f64("nom_temperature"), c.temp_c);
    for d in ["rise", "fall"] {
        eq(&format!("input_threshold_pct_{d}"), lib.attr_f64(&format!("input_threshold_pct_{d}")), l.delay_threshold_pct);
        eq(&format!("output_threshold_pct_{d}"), lib.attr_f64(&format!("output_threshold_pct_{d}")), l.delay_threshold_pct);
        eq(&format!("slew_lower_threshold_pct_{d}"), lib.attr_f64(&format!("slew_lower_threshold_pct_{d}")), l.slew_lower_pct);
        eq(&format!("slew_upper_threshold_pct_{d}"), lib.attr_f64(&format!("slew_upper_threshold_pct_{d}")), l.slew_upper_pct);
    }
    let eq_list = |what: &str, got: Option<Vec<f64>>, want: &[f64]| {
        let ok = got.as_ref().map(|g| g.len() == want.len() && g.iter().zip(want).all(|(a, b)| (a - b).abs() <= 1e-9 * b.abs().max(1.0))).unwrap_or(false);
        if !ok {
            miss.borrow_mut().push(format!("{corner} {what}: {got:?}, spec {want:?}"));
        }
    };
    // Templates and every table's own indices.
    for t in lib.groups.iter().filter(|g| g.kind.ends_with("template")) {
        let name = t.args.join(",");
        let var = |k: &str| t.attr(k).unwrap_or("");
        let want = |v: &str| -> Vec<f64> {
            match v {
                "input_net_transition" | "input_transition_time" => axes.delay_slew_ns.clone(),
                "total_output_net_capacitance" => axes.delay_load_pf.clone(),
                _ => axes.constraint_slew_ns.clone(),
            }
        };
        eq_list(&format!("template {name} index_1"), t.numbers("index_1"), &want(var("variable_1")));
        if t.attr("variable_2").is_some() {
            eq_list(&format!("template {name} index_2"), t.numbers("index_2"), &want(var("variable_2")));
        }
    }
    fn tables<'a>(g: &'a Group, out: &mut Vec<&'a Group>) {
        if g.numbers("values").is_some() && !g.args.is_empty() {
            out.push(g);
        }
        for s in &g.groups {
            tables(s, out);
        }
    }
    let mut all = Vec::new();
    tables(lib, &mut all);
    for t in all {
        let tpl = lib.groups.iter().find(|g| g.kind.ends_with("template") && g.args == t.args);
        match tpl {
            None => miss.borrow_mut().push(format!("{corner} table {} uses unknown template {:?}", t.kind, t.args)),
            Some(tpl) => {
                eq_list(&format!("{} index_1", t.kind), t.numbers("index_1"), &tpl.numbers("index_1").unwrap_or_default());
                if tpl.numbers("index_2").is_some() {
                    eq_list(&format!("{} index_2", t.kind), t.numbers("index_2"), &tpl.numbers("index_2").unwrap_or_default());
                }
            }
        }
    }
    // Limits on pins.
    let cellg = cell(lib);
    for p in cellg.groups_of("pin") {
        match p.attr("direction") {
            Some("input") => eq(&format!("pin {} max_transition", p.args[0]), p.attr_f64("max_transition"), last_slew),
            Some("output") => eq(&format!("pin {} max_capacitance", p.args[0]), p.attr_f64("max_capacitance"), last_load),
            d => miss.borrow_mut().push(format!("pin {} direction {d:?}", p.args[0])),
        }
    }
    for (k, want) in [("time_unit", l.time_unit.as_str()), ("leakage_power_unit", l.leakage_unit.as_str())] {
        if lib.attr(k) != Some(want) {
            miss.borrow_mut().push(format!("{corner} {k}: {:?}, spec {want}", lib.attr(k)));
        }
    }
    let cap = lib.attrs.iter().find(|a| a.0 == "capacitive_load_unit").map(|a| a.1.join("").to_lowercase());
    if cap.as_deref() != Some(l.cap_unit.to_lowercase().as_str()) {
        miss.borrow_mut().push(format!("{corner} capacitive_load_unit {cap:?}, spec {}", l.cap_unit));
    }
    if lib.args.first().map(|s| s.as_str()) != Some(liberty::library_name(spec, corner).as_str()) {
        miss.borrow_mut().push(format!("library name {:?}", lib.args));
    }
    miss.into_inner()
}

#[test]
fn liberty_axes_and_limits_equal_the_spec() {
    let spec = spec();
    for corner in [LOW, HIGH] {
        let lib = committed(corner);
        let miss = spec_misses(&spec, &lib, corner);
        assert!(miss.is_empty(), "{}", miss.join("\n"));
        // Planted: max_transition of D set to the first slew (min for max), one axis value
        // one step off, the nominal voltage of another corner.
        let axes = spec.corner_axes(corner).unwrap();
        let mut a = lib.clone();
        let p = liberty::figures(&a).into_iter().find(|f| f.0.contains("/pin(D)/max_transition")).unwrap().0;
        liberty::map_figure(&mut a, &p, &|_| axes.delay_slew_ns[0]);
        assert!(!spec_misses(&spec, &a, corner).is_empty(), "planted min-for-max max_transition passed");
        let p = liberty::figures(&lib).into_iter().find(|f| f.0.contains("lu_table_template(delay_7x7)/index_2[3]")).unwrap().0;
        let b = planted(&lib, &p, &|_| axes.delay_load_pf[4]);
        assert!(!spec_misses(&spec, &b, corner).is_empty(), "planted axis value passed");
        let p = liberty::figures(&lib).into_iter().find(|f| f.0.ends_with("/cell_rise(delay_7x7)/index_1[0]")).unwrap().0;
        let b = planted(&lib, &p, &|x| x * 1.01);
        assert!(!spec_misses(&spec, &b, corner).is_empty(), "planted table index passed");
        let mut c = lib.clone();
        let p = liberty::figures(&c).into_iter().find(|f| f.0.ends_with("/nom_voltage[0]")).unwrap().0;
        liberty::map_figure(&mut c, &p, &|v| if v > 1.0 { 0.3 } else { 1.2 });
        assert!(!spec_misses(&spec, &c, corner).is_empty(), "planted nom_voltage passed");
    }
}

// ---------------------------------------------------------------------------------------
// 2. Regeneration within 1% or 0.5 ps

#[test]
fn liberty_regenerates_within_the_gate() {
    let Some(kit) = kit() else { return };
    let spec = spec();
    let g = &spec.gates;
    let t0 = std::time::Instant::now();
    let chars = skaff::views::characterize_all(&spec, &kit, CELL, PROFILE, characterization::default_workers(), &repo_root().join("build/tests/liberty/regen")).unwrap();
    println!("regeneration of {} corners: {:.1} s", chars.len(), t0.elapsed().as_secs_f64());
    for ch in &chars {
        let text = liberty::write(&spec, ch).unwrap();
        let old_text = std::fs::read_to_string(committed_path(&ch.corner)).unwrap();
        println!("{}: byte-identical to the committed file: {}", ch.corner, text == old_text);
        let new = liberty::parse(&text).unwrap();
        let old = liberty::parse(&old_text).unwrap();
        let miss = liberty::compare(&old, &new, g.liberty_rel, g.liberty_abs_ns);
        assert!(miss.is_empty(), "{}: regenerated Liberty differs from the committed one:\n{}", ch.corner, miss.join("\n"));
        // Planted: one figure 1.01% high and one 1.01% low of the regenerated value fail;
        // 0.9% passes; a small time 0.51 ps off fails, 0.49 ps passes.
        let big = figure_path(&new, "Q", "rising_edge", "cell_rise", 6, 6);
        let other = figure_path(&new, "Q", "rising_edge", "cell_fall", 5, 5);
        let f = |p: &Group| liberty::compare(p, &new, g.liberty_rel, g.liberty_abs_ns).len();
        assert_eq!(f(&planted(&new, &big, &|x| x * 1.0101)), 1, "a figure 1.01% high passed");
        assert_eq!(f(&planted(&new, &other, &|x| x * 0.9899)), 1, "a figure 1.01% low passed");
        assert_eq!(f(&planted(&new, &big, &|x| x * 1.009)), 0, "a figure 0.9% high failed");
        let small = liberty::figures(&new).into_iter().filter(|(p, x)| p.contains("/timing(") && p.contains("/values[") && x.abs() < 0.04 && x.abs() > 0.0).map(|f| f.0).next();
        if let Some(small) = small {
            assert_eq!(f(&planted(&new, &small, &|x| x + 0.00051)), 1, "a small time 0.51 ps off passed");
            assert_eq!(f(&planted(&new, &small, &|x| x + 0.00049)), 0, "a small time 0.49 ps off failed");
        }
        // Planted: each word flipped fails, naming it; the same words spelt otherwise pass.
        let miss = word_plant_misses(&text);
        assert!(miss.is_empty(), "{}: {}", ch.corner, miss.join("\n"));
    }
}

/// The words the regeneration gate must compare, each flipped in the Liberty text: (from,
/// to, the attribute the miss must name). The clear arc's sense and the first related_pin
/// and direction of the file are flipped.
const WORD_PLANTS: [(&str, &str, &str); 12] = [
    ("timing_type : rising_edge;", "timing_type : falling_edge;", "/timing_type:"),
    ("timing_type : clear;", "timing_type : preset;", "/timing_type:"),
    ("timing_sense : non_unate;", "timing_sense : positive_unate;", "/timing_sense:"),
    ("timing_sense : positive_unate;", "timing_sense : negative_unate;", "/timing_sense:"),
    ("related_pin : \"RESET_B\";", "related_pin : \"CLK\";", "/related_pin:"),
    ("function : \"IQ\";", "function : \"IQN\";", "/function:"),
    ("next_state : \"D\";", "next_state : \"!D\";", "/next_state:"),
    ("clocked_on : \"CLK\";", "clocked_on : \"!CLK\";", "/clocked_on:"),
    ("clear : \"!RESET_B\";", "clear : \"RESET_B\";", "/clear:"),
    ("ff (IQ,IQN)", "ff (IQN,IQ)", "/ff#0/(arguments):"),
    ("direction : input;", "direction : output;", "/direction:"),
    ("clock : true;", "clock : false;", "/clock:"),
];

/// Each word of WORD_PLANTS flipped in `text` must fail the regeneration comparison with a miss
/// naming it; the file written back by the reader (other quoting and layout) and a quoted
/// keyword must pass. Returns what went wrong.
fn word_plant_misses(text: &str) -> Vec<String> {
    let spec = spec();
    let g = &spec.gates;
    let reference = liberty::parse(text).unwrap();
    let cmp = |t: &str| liberty::compare(&reference, &liberty::parse(t).unwrap(), g.liberty_rel, g.liberty_abs_ns);
    let mut out = Vec::new();
    for (from, to, names) in WORD_PLANTS {
        if !text.contains(from) {
            out.push(format!("cannot plant: the file has no `{from}`"));
            continue;
        }
        let miss = cmp(&text.replacen(from, to, 1));
        if !miss.iter().any(|m| m.contains(names)) {
            out.push(format!("`{from}` -> `{to}` passed or was not named ({names}): {miss:?}"));
        }
    }
    for (what, t) in [
        ("the reader's own writing", liberty::to_text(&reference)),
        ("a quoted timing_type", text.replacen("timing_type : rising_edge;", "timing_type : \"rising_edge\";", 1)),
    ] {
        let miss = cmp(&t);
        if !miss.is_empty() {
            out.push(format!("{what} failed: {miss:?}"));
        }
    }
    out
}

#[test]
fn liberty_comparison_names_every_changed_word() {
    for corner in [LOW, HIGH] {
        let text = std::fs::read_to_string(committed_path(corner)).unwrap();
        let miss = word_plant_misses(&text);
        assert!(miss.is_empty(), "{corner}: {}", miss.join("\n"));
    }
}

// ---------------------------------------------------------------------------------------
// 3. One arc re-simulated: within 5% or 2 ps of its table

/// The re-simulation gate: |table - simulated| <= max(5% of simulated, 2 ps).
fn resim_ok(spec: &Spec, table_ns: f64, sim_ns: f64) -> bool {
    let d = (table_ns - sim_ns).abs();
    d <= spec.gates.arc_resim_rel * sim_ns.abs() || d <= spec.gates.arc_resim_abs_ns
}

/// CLK->Q bench at one corner: (cell_rise, cell_fall, rise_tr, fall_tr) in ns and whether Q
/// moved both ways on a rising CLK and not on a falling one.
fn clk_q_bench(kit: &Kit, corner: &str) -> ([f64; 4], bool) {
    let deck = if corner == LOW { "clk_q_0p30.sp" } else { "clk_q_1p20.sp" };
    let o = run_case(kit, deck, &format!("clk_q_{corner}"), &[]);
    let v = [m(&o, "cq_rise"), m(&o, "cq_fall"), m(&o, "tr_rise"), m(&o, "tr_fall")].map(|x| x / NS);
    let vdd = spec().corner(corner).unwrap().vdd;
    let clk_fall_quiet = (m(&o, "q_before_clk_fall") - m(&o, "q_after_clk_fall")).abs() < 0.05 * vdd;
    (v, clk_fall_quiet)
}

#[test]
fn arc_resimulated_by_an_independent_bench() {
    let Some(kit) = kit() else { return };
    let spec = spec();
    for corner in [LOW, HIGH] {
        let lib = committed(corner);
        let (sim, _) = clk_q_bench(&kit, corner);
        let arc = timing(&lib, "Q", "CLK", "rising_edge");
        let table = value(arc, "cell_rise", 3, 3);
        println!("{corner}: CLK->Q cell_rise (3,3): Liberty {table} ns, bench {} ns ({:+.2}%)", sim[0], 100.0 * (table - sim[0]) / sim[0]);
        assert!(resim_ok(&spec, table, sim[0]), "{corner}: re-simulated CLK->Q {} ns against table {table} ns", sim[0]);
        // Planted: the table 5.1% above and below the re-simulated value, and halved.
        assert!(!resim_ok(&spec, sim[0] * 1.051, sim[0]), "table 5.1% high passed");
        assert!(!resim_ok(&spec, sim[0] * 0.949, sim[0]), "table 5.1% low passed");
        assert!(!resim_ok(&spec, table * 0.5, sim[0]), "halved delay passed");
    }
}

// ---------------------------------------------------------------------------------------
// 4. Independent checks of every entry type

/// Delay, transition and unateness figures of a Liberty against the benches; the misses.
fn delay_misses(lib: &Group, corner: &str, clk_q: &([f64; 4], bool), clear: Option<&[f64; 4]>) -> Vec<String> {
    let mut miss = Vec::new();
    let tol = 0.05;
    let arc = timing(lib, "Q", "CLK", "rising_edge");
    for (k, t) in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"].iter().enumerate() {
        let l = value(arc, t, 3, 3);
        if !close(l, clk_q.0[k], tol) {
            miss.push(format!("{corner} CLK->Q {t}(3,3): Liberty {l}, bench {}", clk_q.0[k]));
        }
    }
    // A rising CLK moved Q both ways (the bench captured 1 then 0) and a falling CLK did not:
    // non_unate, related to the rising edge.
    if arc.attr("timing_sense") != Some("non_unate") || !clk_q.1 {
        miss.push(format!("{corner} CLK->Q timing_sense {:?}, the bench shows non_unate", arc.attr("timing_sense")));
    }
    if let Some(c) = clear {
        let arc = timing(lib, "Q", "RESET_B", "clear");
        // Liberty holds the worse of CLK low and CLK high.
        let (d, tf) = (c[0].max(c[1]), c[2].max(c[3]));
        if !close(value(arc, "cell_fall", 3, 3), d, tol) {
            miss.push(format!("{corner} clear cell_fall(3,3): Liberty {}, bench worst {d}", value(arc, "cell_fall", 3, 3)));
        }
        if !close(value(arc, "fall_transition", 3, 3), tf, tol) {
            miss.push(format!("{corner} clear fall_transition(3,3): Liberty {}, bench worst {tf}", value(arc, "fall_transition", 3, 3)));
        }
        // RESET_B falling made Q fall and RESET_B rising left it: positive_unate.
        if arc.attr("timing_sense") != Some("positive_unate") {
            miss.push(format!("{corner} clear timing_sense {:?}, the bench shows positive_unate", arc.attr("timing_sense")));
        }
        if arc.groups_of("cell_rise").next().is_some() {
            miss.push(format!("{corner} clear arc has a cell_rise: the bench never sees Q rise on RESET_B"));
        }
    }
    miss
}

fn swap_tables(lib: &Group, pin_name: &str, related: &str, ty: &str, a: &str, b: &str) -> Group {
    let mut g = lib.clone();
    let c = g.groups.iter_mut().find(|x| x.kind == "cell").unwrap();
    let p = c.groups.iter_mut().find(|x| x.kind == "pin" && x.args[0] == pin_name).unwrap();
    let t = p.groups.iter_mut().find(|x| x.kind == "timing" && x.attr("related_pin") == Some(related) && x.attr("timing_type") == Some(ty)).unwrap();
    for sub in t.groups.iter_mut() {
        if sub.kind == a {
            sub.kind = b.to_string();
        } else if sub.kind == b {
            sub.kind = a.to_string();
        }
    }
    g
}

fn set_attr(lib: &Group, pin_name: &str, related: &str, ty: &str, attr: &str, v: &str) -> Group {
    let mut g = lib.clone();
    let c = g.groups.iter_mut().find(|x| x.kind == "cell").unwrap();
    let p = c.groups.iter_mut().find(|x| x.kind == "pin" && x.args[0] == pin_name).unwrap();
    let t = p.groups.iter_mut().find(|x| x.kind == "timing" && x.attr("related_pin") == Some(related) && x.attr("timing_type") == Some(ty)).unwrap();
    t.attrs.iter_mut().find(|a| a.0 == attr).unwrap().1 = vec![v.to_string()];
    g
}

#[test]
fn delays_transitions_clear_and_unateness_match_independent_benches() {
    let Some(kit) = kit() else { return };
    let clk_low = clk_q_bench(&kit, LOW);
    let clk_high = clk_q_bench(&kit, HIGH);
    let o = run_case(&kit, "clear_0p30.sp", "clear", &[]);
    let clear = [m(&o, "clear_clk_low"), m(&o, "clear_clk_high"), m(&o, "tf_clk_low"), m(&o, "tf_clk_high")].map(|x| x / NS);
    assert!((m(&o, "q_before_rb_rise") - m(&o, "q_after_rb_rise")).abs() < 0.015, "RESET_B rising moved Q");
    println!("bench 0.3 V: CLK->Q {:?} ns, clear (CLK low, CLK high, tf low, tf high) {clear:?} ns", clk_low.0);
    println!("bench 1.2 V: CLK->Q {:?} ns", clk_high.0);
    let low = committed(LOW);
    let high = committed(HIGH);
    let miss = [delay_misses(&low, LOW, &clk_low, Some(&clear)), delay_misses(&high, HIGH, &clk_high, None)].concat();
    assert!(miss.is_empty(), "{}", miss.join("\n"));
    // Planted: factor 2 and half, swapped rise and fall, swapped unateness, the better
    // clear state (min) instead of the worse (max).
    let fails = |g: &Group, what: &str| assert!(!delay_misses(g, LOW, &clk_low, Some(&clear)).is_empty(), "planted {what} passed");
    let rise = figure_path(&low, "Q", "rising_edge", "cell_rise", 3, 3);
    fails(&planted(&low, &rise, &|x| 2.0 * x), "cell_rise x2");
    fails(&planted(&low, &rise, &|x| 0.5 * x), "cell_rise x0.5");
    let tr = figure_path(&low, "Q", "rising_edge", "fall_transition", 3, 3);
    fails(&planted(&low, &tr, &|x| 2.0 * x), "fall_transition x2");
    fails(&swap_tables(&low, "Q", "CLK", "rising_edge", "cell_rise", "cell_fall"), "cell_rise/cell_fall swapped");
    fails(&swap_tables(&low, "Q", "CLK", "rising_edge", "rise_transition", "fall_transition"), "transitions swapped");
    fails(&set_attr(&low, "Q", "RESET_B", "clear", "timing_sense", "negative_unate"), "clear negative_unate");
    fails(&set_attr(&low, "Q", "CLK", "rising_edge", "timing_sense", "positive_unate"), "CLK->Q positive_unate");
    let cl = figure_path(&low, "Q", "clear", "cell_fall", 3, 3);
    fails(&planted(&low, &cl, &|x| 0.5 * x), "clear x0.5");
    let better = clear[0].min(clear[1]);
    if (clear[0] - clear[1]).abs() > 0.06 * clear[0].max(clear[1]) {
        fails(&planted(&low, &cl, &|_| better), "clear min of the CLK states");
    } else {
        println!("clear with CLK low and high differ by less than the 5% tolerance: min for max is not distinguishable");
    }
    let high_rise = figure_path(&high, "Q", "rising_edge", "cell_rise", 3, 3);
    assert!(!delay_misses(&planted(&high, &high_rise, &|x| 2.0 * x), HIGH, &clk_high, None).is_empty(), "1.2 V cell_rise x2 passed");
    assert!(!delay_misses(&swap_tables(&high, "Q", "CLK", "rising_edge", "cell_rise", "cell_fall"), HIGH, &clk_high, None).is_empty(), "1.2 V swapped passed");
}

/// The constraint benches: for value L (ns) of the Liberty, the bench at L + margin must pass
/// and at L - margin fail. Returns None when it does, else what went wrong.
fn constraint_check(kit: &Kit, deck: &str, run: &str, l_ns: f64, margin_ns: f64, vdd: f64) -> Option<String> {
    let (pass, fail) = ((l_ns + margin_ns) * NS, (l_ns - margin_ns) * NS);
    let o = run_case(kit, deck, run, &[("off_pass", pass), ("off_fail", fail)]);
    if deck.starts_with("removal") {
        let (pp, pf) = (m(&o, "peak_pass"), m(&o, "peak_fail"));
        let ok_pass = pp < 0.1 * vdd;
        let ok_fail = pf >= 0.1 * vdd;
        return if ok_pass && ok_fail { None } else { Some(format!("{deck} L={l_ns}: Q peak at L+m {pp} V (must stay < 10%), at L-m {pf} V (must rise)")) };
    }
    let rising = !(deck.starts_with("setup_fall") || deck.starts_with("hold_rise"));
    let t_clk = 4e-6;
    let tref = m(&o, "t_ref") - t_clk;
    let judge = |t: &str, end: &str| -> bool {
        let in_time = o.measures.get(t).map(|x| x - t_clk <= 1.1 * tref).unwrap_or(false);
        let end_ok = o.measures.get(end).map(|&q| if rising { q > 0.5 * vdd } else { q < 0.5 * vdd }).unwrap_or(false);
        in_time && end_ok
    };
    let (p, f) = (judge("t_pass", "end_pass"), judge("t_fail", "end_fail"));
    if p && !f {
        None
    } else {
        Some(format!("{deck} L={l_ns} ns, margin {margin_ns} ns: at L+m passes={p} (must pass), at L-m passes={f} (must fail)"))
    }
}

#[test]
fn constraints_match_independent_benches() {
    let Some(kit) = kit() else { return };
    let lib = committed(LOW);
    let vdd = 0.3;
    let tcq = value(timing(&lib, "Q", "CLK", "rising_edge"), "cell_rise", 0, 0);
    // Margin: a quarter of the figure plus 1% of clk-to-Q (numerical differences between the
    // benches): a factor of 2 either way, or the other direction's figure, lies outside it.
    let margin = |l: f64| 0.25 * l.abs() + 0.01 * tcq;
    // Each bench at one table point (CLK slew index, constrained pin slew index): (1,1) but
    // recovery at (1,2), where the figure is large enough to tell a factor of 2.
    let cases = [
        ("setup_rise_0p30.sp", "D", "setup_rising", "rise_constraint", "fall_constraint", 1),
        ("setup_fall_0p30.sp", "D", "setup_rising", "fall_constraint", "rise_constraint", 1),
        ("hold_rise_0p30.sp", "D", "hold_rising", "rise_constraint", "fall_constraint", 1),
        ("hold_fall_0p30.sp", "D", "hold_rising", "fall_constraint", "rise_constraint", 1),
        ("recovery_0p30.sp", "RESET_B", "recovery_rising", "rise_constraint", "", 2),
        ("removal_0p30.sp", "RESET_B", "removal_rising", "rise_constraint", "", 1),
    ];
    let results: Vec<Vec<String>> = parallel(&cases, |&(deck, p, ty, table, other, j)| {
                let (kit, lib) = (&kit, &lib);
                {
                    let t = timing(lib, p, "CLK", ty);
                    let l = value(t, table, 1, j);
                    let mut out = Vec::new();
                    let stem = deck.trim_end_matches(".sp");
                    if let Some(e) = constraint_check(kit, deck, stem, l, margin(l), vdd) {
                        out.push(format!("committed: {e}"));
                    }
                    // Planted: x2, x0.5 and the other direction's figure must fail.
                    let mut planted = vec![(2.0 * l, "x2"), (0.5 * l, "x0.5")];
                    if !other.is_empty() {
                        let o = value(t, other, 1, j);
                        if (o - l).abs() > 2.0 * margin(l) {
                            planted.push((o, "rise/fall swapped"));
                        } else {
                            println!("{deck}: rise and fall within the margin, a swap is not distinguishable");
                        }
                    }
                    for (k, (x, what)) in planted.into_iter().enumerate() {
                        if constraint_check(kit, deck, &format!("{stem}_planted{k}"), x, margin(x), vdd).is_none() {
                            out.push(format!("planted {what} ({x} ns) passed {deck}"));
                        }
                    }
                    println!("{deck}: Liberty {l} ns at (1,{j}), margin {} ns", margin(l));
                    out
                }
    });
    let miss: Vec<String> = results.concat();
    assert!(miss.is_empty(), "{}", miss.join("\n"));
}

/// The pulse-width bench (mpw_0p30.sp, mpw_1p20.sp) at one corner and slew index, for widths
/// w (ns) of CLK high, CLK low and RESET_B low: each must pass at w + 10% and fail at w - 10%.
/// A CLK pulse passes when it captures a 1 and a 0 (Q moves within 1.1x the reference clk-to-Q
/// and ends right), a RESET_B pulse when it clears a held 1 with CLK high and with CLK low.
/// Returns the misses, one for each width that is not within 10% of the bench.
fn mpw_misses(kit: &Kit, corner: &str, slew_index: usize, w: [f64; 3], run: &str) -> Vec<String> {
    let lib = committed(corner);
    let (deck, vdd, unit) = if corner == LOW { ("mpw_0p30.sp", 0.3, 1e-6) } else { ("mpw_1p20.sp", 1.2, 1e-9) };
    // The slew of the table point (ns); a slew s is a ramp of s / 0.6 (20-80%).
    let slew = timing(&lib, "CLK", "CLK", "min_pulse_width").groups_of("rise_constraint").next().unwrap().numbers("index_1").unwrap()[slew_index];
    let (pass, fail) = (1.1, 0.9);
    let mut p: Vec<(String, f64)> = vec![("ramp".into(), slew / 0.6 * NS)];
    for (k, width) in [("h1", w[0]), ("h0", w[0]), ("l1", w[1]), ("l0", w[1]), ("rb", w[2])] {
        p.push((format!("w_{k}_p"), pass * width * NS));
        p.push((format!("w_{k}_f"), fail * width * NS));
    }
    let params: Vec<(&str, f64)> = p.iter().map(|(k, v)| (k.as_str(), *v)).collect();
    let o = run_case(kit, deck, run, &params);
    // Every instance must have reached its state before its pulse: Q low to capture a 1, high
    // to capture a 0 or to be cleared.
    for (k, high) in [("h1", false), ("l1", false), ("h0", true), ("l0", true), ("b1", true), ("b0", true)] {
        for pf in ["p", "f"] {
            let q = m(&o, &format!("pre_{k}{pf}"));
            assert!(if high { q > 0.9 * vdd } else { q < 0.1 * vdd }, "{deck}: instance {k}{pf} not in its state before the pulse (Q {q} V)");
        }
    }
    let t0 = 4.0 * unit;
    let (ref_rise, ref_fall) = (m(&o, "ref_rise") - t0, m(&o, "ref_fall") - t0);
    let captures = |k: &str, pf: &str, width: f64| -> bool {
        let rise = k.ends_with('1');
        // The capturing edge: the start of a high pulse, the end of a low one.
        let edge = t0 + if k.starts_with('l') { width * NS } else { 0.0 };
        let limit = 1.1 * if rise { ref_rise } else { ref_fall };
        let in_time = o.measures.get(&format!("t_{k}{pf}")).map(|t| t - edge <= limit).unwrap_or(false);
        let end = m(&o, &format!("end_{k}{pf}"));
        in_time && if rise { end > 0.5 * vdd } else { end < 0.5 * vdd }
    };
    let cleared = |pf: &str| m(&o, &format!("end_b1{pf}")) < 0.5 * vdd && m(&o, &format!("end_b0{pf}")) < 0.5 * vdd;
    let verdicts = [
        ("CLK high", w[0], captures("h1", "p", pass * w[0]) && captures("h0", "p", pass * w[0]), captures("h1", "f", fail * w[0]) && captures("h0", "f", fail * w[0])),
        ("CLK low", w[1], captures("l1", "p", pass * w[1]) && captures("l0", "p", pass * w[1]), captures("l1", "f", fail * w[1]) && captures("l0", "f", fail * w[1])),
        ("RESET_B low", w[2], cleared("p"), cleared("f")),
    ];
    verdicts
        .iter()
        .filter(|v| !v.2 || v.3)
        .map(|(what, width, p, f)| format!("{corner} slew index {slew_index}: {what} {width} ns: passes at +10% {p} (must), at -10% {f} (must not)"))
        .collect()
}

#[test]
fn min_pulse_widths_match_an_independent_bench() {
    let Some(kit) = kit() else { return };
    // A corner (slew index 0) and a middle point (index 1) of each table, at 0.3 V and 1.2 V:
    // the committed widths within 10% of the bench; planted widths 15% off either way fail
    // (each of the three), 5% off pass.
    let mut cases = Vec::new();
    for corner in [LOW, HIGH] {
        for index in [0, 1] {
            for factor in [1.0, 1.15, 0.85, 1.05, 0.95] {
                cases.push((corner, index, factor));
            }
        }
    }
    let results = parallel(&cases, |&(corner, index, factor)| {
        let lib = committed(corner);
        let clk = timing(&lib, "CLK", "CLK", "min_pulse_width");
        let rb = timing(&lib, "RESET_B", "RESET_B", "min_pulse_width");
        let l = [value(clk, "rise_constraint", index, 0), value(clk, "fall_constraint", index, 0), value(rb, "fall_constraint", index, 0)];
        let w = l.map(|x| x * factor);
        let miss = mpw_misses(&kit, corner, index, w, &format!("mpw_{corner}_{index}_{factor}"));
        (corner, index, factor, l, miss)
    });
    let mut wrong = Vec::new();
    for (corner, index, factor, l, miss) in results {
        if factor == 1.0 {
            println!("{corner} slew index {index}: CLK high {} ns, CLK low {} ns, RESET_B low {} ns: {}", l[0], l[1], l[2], if miss.is_empty() { "within 10% of the bench" } else { "NOT within 10%" });
        }
        let must_fail = (factor - 1.0f64).abs() > 0.1;
        if !must_fail && !miss.is_empty() {
            wrong.push(format!("x{factor}: {}", miss.join("; ")));
        }
        if must_fail && miss.len() != 3 {
            wrong.push(format!("{corner} slew index {index}: planted widths x{factor} passed the bench for {} of 3 pulses", 3 - miss.len()));
        }
    }
    assert!(wrong.is_empty(), "{}", wrong.join("\n"));
}

#[test]
fn pin_capacitance_and_leakage_match_an_independent_bench() {
    let Some(kit) = kit() else { return };
    let lib = committed(LOW);
    let o = run_case(&kit, "walk_0p30.sp", "walk", &[]);
    let ol = run_case(&kit, "leakage_0p30.sp", "leakage", &[]);
    let vdd = 0.3;
    let high = committed(HIGH);
    let oh = run_case(&kit, "leakage_1p20.sp", "leakage_1p20", &[]);
    let cap = |names: &[&str]| names.iter().map(|n| m(&o, n).abs() / vdd).sum::<f64>() / names.len() as f64 / 1e-12;
    let bench = [
        ("D", cap(&["qd1", "qd6", "qd9", "qd14"]), cap(&["qd3", "qd7", "qd12"])),
        ("CLK", cap(&["qclk2", "qclk8", "qclk11"]), cap(&["qclk4", "qclk10", "qclk13"])),
        ("RESET_B", cap(&["qrb5"]), cap(&["qrb15"])),
    ];
    let states = ["!CLK&!D&!RESET_B&!Q", "CLK&!D&RESET_B&!Q", "CLK&D&RESET_B&Q", "!CLK&!D&RESET_B&Q"];
    let bench_leak = |o: &RunOutput, vdd: f64| -> Vec<(&str, f64)> {
        for (k, high) in [("a", false), ("b", false), ("c", true), ("d", true)] {
            let q = m(o, &format!("q_end_{k}"));
            assert!(if high { q > 0.9 * vdd } else { q < 0.1 * vdd }, "leakage bench {}: flop {k} not in its state (Q = {q} V)", o.deck.display());
        }
        states.iter().zip(["ia", "ib", "ic", "id"]).map(|(w, n)| (*w, -m(o, n) * vdd / 1e-12)).collect()
    };
    let leak = bench_leak(&ol, vdd);
    let leak_high = bench_leak(&oh, 1.2);
    println!("bench leakage at 1.2 V (pW): {leak_high:?}");
    let leak_misses = |lib: &Group, leak: &[(&str, f64)], corner: &str| -> Vec<String> {
        let c = cell(lib);
        let entries: Vec<(String, f64)> = c.groups_of("leakage_power").map(|g| (g.attr("when").unwrap_or("").to_string(), g.attr_f64("value").unwrap())).collect();
        let mut miss = Vec::new();
        for (when, b) in leak {
            match entries.iter().find(|e| e.0 == *when) {
                Some((_, l)) if close(*l, *b, 0.05) => {}
                e => miss.push(format!("{corner} leakage {when}: Liberty {e:?}, bench {b}")),
            }
        }
        if entries.len() != 12 {
            miss.push(format!("{corner}: {} leakage states, the flop has 12", entries.len()));
        }
        let mean = entries.iter().map(|e| e.1).sum::<f64>() / entries.len() as f64;
        let cl = c.attr_f64("cell_leakage_power").unwrap();
        if !close(cl, mean, 1e-3) {
            miss.push(format!("{corner} cell_leakage_power {cl}, mean of the states {mean}"));
        }
        miss
    };
    let miss = leak_misses(&high, &leak_high, HIGH);
    assert!(miss.is_empty(), "{}", miss.join("\n"));
    println!("bench pin caps (pF, rise/fall): {bench:?}; leakage (pW): {leak:?}");
    let misses = |lib: &Group| -> Vec<String> {
        let mut miss = Vec::new();
        for (p, r, f) in &bench {
            let g = pin(lib, p);
            for (what, b) in [("rise_capacitance", r), ("fall_capacitance", f)] {
                let l = g.attr_f64(what).unwrap();
                if !close(l, *b, 0.07) {
                    miss.push(format!("{p} {what}: Liberty {l}, bench {b}"));
                }
            }
            let c = g.attr_f64("capacitance").unwrap();
            if !close(c, (r + f) / 2.0, 0.07) {
                miss.push(format!("{p} capacitance: Liberty {c}, bench mean {}", (r + f) / 2.0));
            }
        }
        miss.extend(leak_misses(lib, &leak, LOW));
        miss
    };
    let miss = misses(&lib);
    assert!(miss.is_empty(), "{}", miss.join("\n"));
    // Planted: D rise and fall swapped, a capacitance x2, a leakage x2 and x0.5, the cell
    // leakage as the largest state (max for mean).
    let path = |needle: &str| liberty::figures(&lib).into_iter().find(|f| f.0.contains(needle)).unwrap().0;
    let (dr, df) = (pin(&lib, "D").attr_f64("rise_capacitance").unwrap(), pin(&lib, "D").attr_f64("fall_capacitance").unwrap());
    let mut s = planted(&lib, &path("/pin(D)/rise_capacitance"), &|_| df);
    liberty::map_figure(&mut s, &path("/pin(D)/fall_capacitance"), &|_| dr);
    assert!(!misses(&s).is_empty(), "planted D rise/fall capacitance swap passed");
    assert!(!misses(&planted(&lib, &path("/pin(CLK)/capacitance"), &|x| 2.0 * x)).is_empty(), "planted CLK capacitance x2 passed");
    let lk = path("leakage_power(CLK&D&RESET_B&Q)/value");
    assert!(!misses(&planted(&lib, &lk, &|x| 2.0 * x)).is_empty(), "planted leakage x2 passed");
    assert!(!misses(&planted(&lib, &lk, &|x| 0.5 * x)).is_empty(), "planted leakage x0.5 passed");
    let max = cell(&lib).groups_of("leakage_power").map(|g| g.attr_f64("value").unwrap()).fold(0.0, f64::max);
    assert!(!misses(&planted(&lib, &path("/cell_leakage_power"), &|_| max)).is_empty(), "planted cell leakage = max passed");
}

#[test]
fn internal_power_matches_an_independent_bench() {
    let Some(kit) = kit() else { return };
    let lib = committed(LOW);
    let o = run_case(&kit, "power_0p30.sp", "power", &[]);
    let (vdd, c_load, w) = (0.3, 8e-15, 3.5e-6);
    let i = |n: &str| -m(&o, n);
    let e = |q: &str, pre: f64, post: f64, load: bool| -> f64 {
        let supply = vdd * -m(&o, q);
        let leak = vdd * (pre + post) / 2.0 * w;
        (supply - leak - if load { c_load * vdd * vdd } else { 0.0 }) / 1e-12
    };
    let rise = e("qs1", i("i_pre1"), i("i_end1"), true);
    let fall = e("qs3", i("i_pre3"), i("i_end3"), false);
    let clk_fall = (e("qs2", i("i_end1"), i("i_end2"), false) + e("qs4", i("i_end3"), i("i_end4"), false)) / 2.0;
    let clk_rise = e("qs5", i("i_end4"), i("i_end5"), false);
    println!("bench internal energy (pJ): Q rise {rise}, Q fall {fall}, CLK rise {clk_rise}, CLK fall {clk_fall}");
    // 3%: the bench and the tables agree within 1%, and Q's rise and fall energies differ by
    // 11%, the clock's by 28%, so that a rise/fall swap lies well outside.
    let tol = 0.03;
    let misses = |lib: &Group| -> Vec<String> {
        let mut miss = Vec::new();
        let q = pin(lib, "Q").groups_of("internal_power").next().unwrap();
        let c = pin(lib, "CLK").groups_of("internal_power").next().unwrap();
        for (what, l, b) in [
            ("Q rise_power(3,3)", value(q, "rise_power", 3, 3), rise),
            ("Q fall_power(3,3)", value(q, "fall_power", 3, 3), fall),
            ("CLK rise_power[3]", value(c, "rise_power", 3, 0), clk_rise),
            ("CLK fall_power[3]", value(c, "fall_power", 3, 0), clk_fall),
        ] {
            if !close(l, b, tol) {
                miss.push(format!("{what}: Liberty {l}, bench {b}"));
            }
        }
        miss
    };
    let miss = misses(&lib);
    assert!(miss.is_empty(), "{}", miss.join("\n"));
    let path = |needle: &str| liberty::figures(&lib).into_iter().find(|f| f.0.contains(needle)).unwrap().0;
    let qr = path("/pin(Q)/internal_power(CLK,,)/rise_power(power_7x7)/values[24]");
    assert!(!misses(&planted(&lib, &qr, &|x| 2.0 * x)).is_empty(), "planted rise_power x2 passed");
    assert!(!misses(&planted(&lib, &qr, &|x| 0.5 * x)).is_empty(), "planted rise_power x0.5 passed");
    let cr = path("/pin(CLK)/internal_power(,,)/rise_power(passive_power_7)/values[3]");
    assert!(!misses(&planted(&lib, &cr, &|x| 2.0 * x)).is_empty(), "planted clock rise_power x2 passed");
    // The clock rise (Q unchanged) in place of the Q rise: a clock pin figure for an arc figure.
    assert!(!misses(&planted(&lib, &qr, &|_| clk_rise)).is_empty(), "planted clock energy for CLK->Q energy passed");
    // Rise and fall tables swapped, on Q and on CLK: each must fail, naming the swapped figures.
    for (p, names) in [("Q", "Q rise_power(3,3)"), ("CLK", "CLK rise_power[3]")] {
        let miss = misses(&swap_power_tables(&lib, p));
        assert!(miss.iter().any(|m| m.starts_with(names)), "planted {p} rise/fall power swap passed: {miss:?}");
    }
    // Just past the tolerance either way fails; just inside passes.
    let qf = path("/pin(Q)/internal_power(CLK,,)/fall_power(power_7x7)/values[24]");
    for (k, f) in [1.031, 0.969].iter().enumerate() {
        let (p, b) = if k == 0 { (&qr, rise) } else { (&qf, fall) };
        assert!(!misses(&planted(&lib, p, &|_| b * f)).is_empty(), "planted bench x{f} passed");
    }
    for (k, f) in [1.029, 0.971].iter().enumerate() {
        let (p, b) = if k == 0 { (&qr, rise) } else { (&qf, fall) };
        let miss = misses(&planted(&lib, p, &|_| b * f));
        assert!(miss.is_empty(), "planted bench x{f} failed: {miss:?}");
    }
}

/// The Liberty with a pin's internal_power rise_power and fall_power tables swapped.
fn swap_power_tables(lib: &Group, pin_name: &str) -> Group {
    let mut g = lib.clone();
    let c = g.groups.iter_mut().find(|x| x.kind == "cell").unwrap();
    let p = c.groups.iter_mut().find(|x| x.kind == "pin" && x.args[0] == pin_name).unwrap();
    for ip in p.groups.iter_mut().filter(|x| x.kind == "internal_power") {
        for t in ip.groups.iter_mut() {
            t.kind = match t.kind.as_str() {
                "rise_power" => "fall_power".into(),
                "fall_power" => "rise_power".into(),
                k => k.into(),
            };
        }
    }
    g
}

// ---------------------------------------------------------------------------------------
// 5. OpenSTA reads each Liberty and times a path through the cell

fn sta(lib_path: &std::path::Path, corner: &str, run: &str) -> String {
    let spec = spec();
    let axes = spec.corner_axes(corner).unwrap();
    let dir = repo_root().join("build/tests/liberty").join(run);
    std::fs::create_dir_all(&dir).unwrap();
    let cases = repo_root().join("tests/cases/liberty");
    std::fs::copy(cases.join("path.v"), dir.join("path.v")).unwrap();
    let period = if spec.corner(corner).unwrap().vdd < 0.6 { 20000.0 } else { 10.0 };
    let tcl = std::fs::read_to_string(cases.join("sta.tcl"))
        .unwrap()
        .replace("@LIB@", &lib_path.display().to_string())
        .replace("@PERIOD@", &period.to_string())
        .replace("@SLEW@", &axes.delay_slew_ns[3].to_string())
        .replace("@LOAD@", &axes.delay_load_pf[2].to_string());
    std::fs::write(dir.join("sta.tcl"), tcl).unwrap();
    let out = Command::new("sta").arg("-no_init").arg("-exit").arg("sta.tcl").current_dir(&dir).output().expect("sta on PATH");
    format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr))
}

/// What a report must show: the CLK->Q arc of r1, the setup check at r2/D, the hold check,
/// the recovery check at r2/RESET_B, and no warning about the library.
fn sta_misses(report: &str) -> Vec<String> {
    let mut miss = Vec::new();
    for needle in ["^ r1/CLK (skaff_dfr_1)", "r1/Q (skaff_dfr_1)", "r2/D (skaff_dfr_1)", "library setup time", "library hold time", "library recovery time", "slack (MET)"] {
        if !report.contains(needle) {
            miss.push(format!("report lacks '{needle}'"));
        }
    }
    // Each check is made at the rising edge of r2's clock: the line before it is "^ r2/CLK".
    let lines: Vec<&str> = report.lines().collect();
    for check in ["library setup time", "library hold time", "library recovery time"] {
        let ok = lines.iter().enumerate().any(|(k, l)| l.contains(check) && k > 0 && lines[k - 1].contains("^ r2/CLK (skaff_dfr_1)"));
        if !ok {
            miss.push(format!("'{check}' is not checked at the rising edge of r2/CLK"));
        }
    }
    for bad in ["Error", "Warning", "unconstrained", "No paths found"] {
        if report.contains(bad) {
            miss.push(format!("report has '{bad}': {}", report.lines().find(|l| l.contains(bad)).unwrap_or("")));
        }
    }
    miss
}

#[test]
fn opensta_times_a_path_through_the_cell() {
    for corner in [LOW, HIGH] {
        let report = sta(&committed_path(corner), corner, &format!("sta_{corner}"));
        let miss = sta_misses(&report);
        assert!(miss.is_empty(), "{corner}:\n{}\n{report}", miss.join("\n"));
        // The CLK->Q delay in the report is the table's (checked loosely: the arc was used).
        println!("{corner}: OpenSTA report\n{}", report.lines().filter(|l| l.contains("r1/Q") || l.contains("slack") || l.contains("library")).collect::<Vec<_>>().join("\n"));
        // Planted: the Liberty without its CLK->Q arc, and without the setup check.
        let text = std::fs::read_to_string(committed_path(corner)).unwrap();
        for (k, (from, to)) in [("timing_type : rising_edge;", "timing_type : falling_edge;"), ("timing_type : setup_rising;", "timing_type : setup_falling;")].iter().enumerate() {
            let bad = repo_root().join("build/tests/liberty").join(format!("sta_planted_{corner}_{k}.lib"));
            std::fs::write(&bad, text.replace(from, to)).unwrap();
            let r = sta(&bad, corner, &format!("sta_planted_{corner}_{k}"));
            assert!(!sta_misses(&r).is_empty(), "{corner}: planted Liberty ({to}) passed the OpenSTA check");
        }
    }
}

// ---------------------------------------------------------------------------------------
// 6. The Verilog model

/// The specify numbers of the model against the Liberty at the stated points; the misses.
fn verilog_misses(v: &str, lib: &Group) -> Vec<String> {
    use skaff::views::verilog::{CONSTRAINT_POINT, DELAY_POINT};
    let (i, j) = DELAY_POINT;
    let (a, b) = CONSTRAINT_POINT;
    let arc = timing(lib, "Q", "CLK", "rising_edge");
    let clear = timing(lib, "Q", "RESET_B", "clear");
    let su = timing(lib, "D", "CLK", "setup_rising");
    let ho = timing(lib, "D", "CLK", "hold_rising");
    let r = |x: f64| format!("{:.3}", x.max(0.0));
    let want = [
        format!("(posedge CLK => (Q +: D)) = ({}, {});", r(value(arc, "cell_rise", i, j)), r(value(arc, "cell_fall", i, j))),
        format!("(negedge RESET_B => (Q +: 1'b0)) = ({0}, {0});", r(value(clear, "cell_fall", i, j))),
        format!("$setup(D, posedge CLK, {});", r(value(su, "rise_constraint", a, b).max(value(su, "fall_constraint", a, b)))),
        format!("$hold(posedge CLK, D, {});", r(value(ho, "rise_constraint", a, b).max(value(ho, "fall_constraint", a, b)))),
        format!("$recovery(posedge RESET_B, posedge CLK, {});", r(value(timing(lib, "RESET_B", "CLK", "recovery_rising"), "rise_constraint", a, b))),
        format!("$removal(posedge RESET_B, posedge CLK, {});", r(value(timing(lib, "RESET_B", "CLK", "removal_rising"), "rise_constraint", a, b))),
        format!("$width(posedge CLK, {});", r(value(timing(lib, "CLK", "CLK", "min_pulse_width"), "rise_constraint", a, 0))),
        format!("$width(negedge CLK, {});", r(value(timing(lib, "CLK", "CLK", "min_pulse_width"), "fall_constraint", a, 0))),
        format!("$width(negedge RESET_B, {});", r(value(timing(lib, "RESET_B", "RESET_B", "min_pulse_width"), "fall_constraint", a, 0))),
    ];
    want.iter().filter(|w| !v.contains(w.as_str())).map(|w| format!("model lacks `{w}`")).collect()
}

fn icarus(model: &std::path::Path, run: &str, specify: bool) -> String {
    let dir = repo_root().join("build/tests/liberty").join(run);
    std::fs::create_dir_all(&dir).unwrap();
    let mut c = Command::new("iverilog");
    c.arg("-g2012");
    if specify {
        c.arg("-gspecify");
    }
    let out = c.arg("-o").arg(dir.join("tb.vvp")).arg(repo_root().join("tests/cases/liberty/tb_dfr_1.v")).arg(model).output().expect("iverilog on PATH");
    assert!(out.status.success(), "iverilog: {}", String::from_utf8_lossy(&out.stderr));
    let out = Command::new("vvp").arg(dir.join("tb.vvp")).output().expect("vvp");
    String::from_utf8_lossy(&out.stdout).to_string()
}

#[test]
fn verilog_model_takes_its_delays_from_the_liberty_and_runs_in_icarus() {
    let model = repo_root().join("cells").join(CELL).join(PROFILE).join(format!("skaff_{CELL}.v"));
    let v = std::fs::read_to_string(&model).unwrap();
    let lib = committed(LOW);
    let miss = verilog_misses(&v, &lib);
    assert!(miss.is_empty(), "{}", miss.join("\n"));
    assert!(v.contains("`timescale 1ns/1ps"), "no timescale");
    for specify in [false, true] {
        let out = icarus(&model, if specify { "icarus_specify" } else { "icarus" }, specify);
        assert!(out.contains("PASS") && !out.contains("FAIL"), "Icarus run (specify {specify}):\n{out}");
    }
    // Planted: a model whose CLK->Q rise delay is twice the Liberty's; a model without reset.
    let arc = timing(&lib, "Q", "CLK", "rising_edge");
    let (i, j) = skaff::views::verilog::DELAY_POINT;
    let rise = format!("{:.3}", value(arc, "cell_rise", i, j));
    let bad = v.replace(&format!("= ({rise},"), &format!("= ({:.3},", 2.0 * value(arc, "cell_rise", i, j)));
    assert!(!verilog_misses(&bad, &lib).is_empty(), "planted model delay x2 passed");
    let no_reset = repo_root().join("build/tests/liberty/no_reset.v");
    std::fs::write(&no_reset, v.replace("if (!RESET_B) IQ <= 1'b0;\n    else IQ <= D;", "IQ <= D;")).unwrap();
    let out = icarus(&no_reset, "icarus_planted", false);
    assert!(out.contains("FAIL"), "planted model without reset passed the Icarus run:\n{out}");
}

// ---------------------------------------------------------------------------------------
// 7. Figures for the report: skaff_dfr_1 beside the kit's sg13g2_dfrbp_1, same bench

#[test]
fn peer_comparison_figures() {
    let Some(kit) = kit() else { return };
    println!("| corner | cell | clk-to-Q rise | clk-to-Q fall | leakage | energy/clock (D=0) | energy/clock (Q toggles) |");
    println!("|---|---|---|---|---|---|---|");
    // The kit's cell extracted from the kit's GDS as our cell is from its own (the same Magic
    // run, the same capacitances), wrapped with ports Q Q_N CLK D RESET_B VDD VSS.
    let peer = spec().cells[CELL].kit_peer[0].clone();
    let px = netlist_source::kit_cell_extracted(&spec(), &kit, &peer, &repo_root().join("build/tests/liberty/peer_netlist")).unwrap();
    let peer_text = format!(".include {}\n.subckt peer Q Q_N CLK D RESET_B VDD VSS\nX1 {} {}\n.ends\n", px.path.display(), px.pins.join(" "), px.subckt);
    println!("skaff_{CELL}: {}; {peer}: {}", netlist().origin, px.origin);
    for (deck, vdd, unit, scale) in [("peer_0p30.sp", 0.3, "ns", 1e9), ("peer_1p20.sp", 1.2, "ps", 1e12)] {
        let run = deck.trim_end_matches(".sp");
        std::fs::create_dir_all(repo_root().join("build/tests/liberty").join(run)).unwrap();
        std::fs::write(repo_root().join("build/tests/liberty").join(run).join("peer.spice"), &peer_text).unwrap();
        let o = run_case(&kit, deck, run, &[]);
        let leak_deck = deck.replace("peer_", "peer_leak_");
        let leak_run = format!("{run}_leak");
        std::fs::create_dir_all(repo_root().join("build/tests/liberty").join(&leak_run)).unwrap();
        std::fs::write(repo_root().join("build/tests/liberty").join(&leak_run).join("peer.spice"), &peer_text).unwrap();
        let ol = run_case(&kit, &leak_deck, &leak_run, &[]);
        for (c, name) in [("a", format!("skaff_{CELL}")), ("b", peer.clone())] {
            let g = |n: &str| m(&o, &format!("{n}_{c}"));
            let gl = |n: &str| m(&ol, &format!("{n}_{c}"));
            assert!(gl("q_end0") < 0.1 * vdd && gl("q_end1") > 0.9 * vdd, "{leak_deck}: {name} not in its states");
            let leak_pw = -(gl("i_q0") + gl("i_q1")) / 2.0 * vdd * 1e12;
            let e_idle = -g("q_idle") * vdd / 2.0 * 1e15;
            let e_tog = -g("q_toggle") * vdd / 2.0 * 1e15;
            assert!(g("q_end") < 0.1 * vdd, "{deck}: {name} Q did not end low");
            println!(
                "| {vdd} V tt | {name} | {:.1} {unit} | {:.1} {unit} | {:.1} pW | {:.3} fJ | {:.3} fJ |",
                g("cq_rise") * scale,
                g("cq_fall") * scale,
                leak_pw,
                e_idle,
                e_tog
            );
        }
    }
}

// ---------------------------------------------------------------------------------------
// 8. `skaff views` / `skaff characterize`: bad input is an error naming it, nothing written

#[test]
fn views_command_rejects_bad_input_and_writes_nothing() {
    let out_dir = repo_root().join("build/tests/liberty/bad_input");
    let _ = std::fs::remove_dir_all(&out_dir);
    let o = out_dir.to_str().unwrap();
    for (args, named) in [
        (vec!["views", "no_such_cell", "--profile", PROFILE, "-o", o], "no_such_cell"),
        (vec!["views", CELL, "--profile", "no_such_profile", "-o", o], "no_such_profile"),
        (vec!["views", CELL, "--profile", PROFILE, "--only", "nonsense", "-o", o], "nonsense"),
        (vec!["views", CELL, "--profile", PROFILE, "--only", "timing", "--workers", "0", "-o", o], "--workers"),
        (vec!["characterize", CELL, "--corner", "no_such_corner"], "no_such_corner"),
    ] {
        let r = Command::new(env!("CARGO_BIN_EXE_skaff")).args(&args).output().unwrap();
        let err = String::from_utf8_lossy(&r.stderr);
        assert!(!r.status.success(), "{args:?} succeeded");
        assert!(err.contains(named), "{args:?}: the error does not name '{named}': {err}");
    }
    let written = std::fs::read_dir(&out_dir).map(|d| d.count()).unwrap_or(0);
    assert_eq!(written, 0, "bad input left files in {}", out_dir.display());
}
