//! The Monte Carlo gate's record (issue 25, item 1). The gate (spec [mc]: `runs` runs at the
//! Monte Carlo corner, at most `failures_allowed` failing) is deterministic: the same netlist,
//! stimulus, models, simulator and seeds give the same runs. So each sensor-0v3 cell keeps one
//! committed record, tests/cases/mc/gate/<cell>__<profile>.txt, holding every run's outcome and
//! the verdict, bound by digests to every input that can change them:
//!
//! ```text
//! inputs cdl=… code=… models=… netlist=… settings=… simulators=… spec=… verilog=…
//! run 0 seed 1791095845: rise 612.3 ns, fall 432.1 ns, pass
//! run 1 seed 1437840340: rise none, fall 440.2 ns, failed capture (Q 0 at slot 12, want 1)
//! verdict 200 runs: failed captures 0, lost states 0, failed resets 0; 0 failing, 0 allowed: pass
//! ```
//!
//! On every landing CI reads the record (any line it cannot read fails it), recomputes every
//! digest (a changed input fails, naming `make records` for the cell), recomputes the verdict
//! from the runs (a verdict that does not follow from them fails, and so does a failing one),
//! and simulates the first RESIMULATED runs again, which must come out as written.
//! `make release-check` simulates every run again: the record must come out byte for byte.

use crate::error::{Error, Result};
use crate::kit::Kit;
use crate::mc::{run_seed, McResult, McRun};
use crate::provenance::{self, digest, View};
use crate::signoff::function::Failure;
use crate::spec::Spec;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// The runs of every record CI simulates again on every landing: the first ten, the same for
/// every commit.
pub const RESIMULATED: usize = 10;

/// The folder of the records, relative to the repository's top.
pub const DIR: &str = "tests/cases/mc/gate";

/// The profiles whose cells the gate holds: spec [mc] vdd's (sensor-0v3).
pub fn gate_profile(spec: &Spec) -> Result<String> {
    spec.profiles
        .iter()
        .find(|(_, p)| (p.vdd - spec.mc.vdd).abs() < 1e-9)
        .map(|(name, _)| name.clone())
        .ok_or_else(|| Error::Input(format!("spec [mc] vdd {} V: no profile at this supply", spec.mc.vdd)))
}

/// The record of `cell` in `profile`, relative to the repository's top.
pub fn rel_path(spec: &Spec, cell: &str, profile: &str) -> PathBuf {
    Path::new(DIR).join(format!("{}__{profile}.txt", spec.cell_name(cell)))
}

/// The command that writes the record again.
pub fn command(cell: &str, profile: &str) -> String {
    format!("make records CELL={cell} PROFILE={profile}")
}

/// The code whose change can change a run or the verdict: the Monte Carlo and this record, the
/// function benches (stimulus, deck, judgement, the Verilog model's reference), the ngspice
/// runner, the function statement and what it means.
fn code(cell: &str) -> Vec<String> {
    ["crates/skaff/src/mc.rs", "crates/skaff/src/mc/", "crates/skaff/src/signoff/function.rs", "crates/skaff/src/spice/", "crates/skaff/src/ff.rs"]
        .iter()
        .map(|s| s.to_string())
        .chain([format!("cells/{cell}/function.rs")])
        .collect()
}

/// What the simulators say they are: `ngspice -v` and `iverilog -V`'s first line. A missing
/// simulator is an error naming it.
fn simulators() -> Result<String> {
    let mut text = String::new();
    for (tool, flag) in [("ngspice", "-v"), ("iverilog", "-V")] {
        let out = std::process::Command::new(tool).arg(flag).output().map_err(|e| Error::Tool(format!("mc record: cannot run {tool} {flag}: {e}")))?;
        let stdout = String::from_utf8_lossy(&out.stdout);
        let first = if tool == "iverilog" { stdout.lines().next().unwrap_or("").to_string() } else { stdout.to_string() };
        if first.trim().is_empty() {
            return Err(Error::Tool(format!("mc record: {tool} {flag} printed nothing")));
        }
        text.push_str(&first);
        text.push('\n');
    }
    Ok(text)
}

/// The digests of the record's inputs now: `netlist` is the text the runs simulate (the
/// extracted cell in canonical form, signoff::extract::extract_for_bench).
pub fn inputs(root: &Path, spec: &Spec, kit: &Kit, cell: &str, profile: &str, netlist: &str) -> Result<BTreeMap<String, String>> {
    let views = root.join("cells").join(cell).join(profile);
    let name = spec.cell_name(cell);
    let read = |p: PathBuf| std::fs::read(&p).map_err(|e| Error::Input(format!("mc record: {}: {e}", p.display())));
    let mut d = BTreeMap::new();
    d.insert("netlist".to_string(), digest(netlist.as_bytes()));
    d.insert("cdl".into(), digest(&read(views.join(format!("{name}.cdl")))?));
    // The Verilog view's function and checks, not its provenance line (a restamp moves no run).
    let v = String::from_utf8_lossy(&read(views.join(format!("{name}.v")))?).to_string();
    let body: String = v.lines().filter(|l| !l.starts_with(&format!("// {}", provenance::WORD))).map(|l| format!("{l}\n")).collect();
    d.insert("verilog".into(), digest(body.as_bytes()));
    d.insert("code".into(), provenance::code_digest(root, &code(cell))?);
    d.insert("models".into(), provenance::models_digest(kit, &View::Verilog)?);
    d.insert("simulators".into(), digest(simulators()?.as_bytes()));
    let keys = [vec!["mc".to_string()], vec!["cells".into(), cell.into()], vec!["profiles".into(), profile.into()]];
    d.insert("spec".into(), provenance::spec_entries_digest(root, &keys)?);
    d.insert("settings".into(), digest(settings(spec).as_bytes()));
    Ok(d)
}

/// The gate's settings in words (also in spec [mc], read here as the gate reads them).
fn settings(spec: &Spec) -> String {
    format!("{} runs, seed {}, at most {} failing, the gate stimulus", spec.mc.runs, spec.mc.seed, spec.mc.failures_allowed)
}

fn failure_words(f: Failure) -> &'static str {
    match f {
        Failure::FailedCapture => "failed capture",
        Failure::LostState => "lost state",
        Failure::FailedReset => "failed reset",
    }
}

fn ns(v: Option<f64>) -> String {
    // `{}` writes the shortest text that reads back as the same f64: a run simulated again
    // must give the same line.
    v.map_or("none".into(), |x| format!("{x} ns"))
}

/// One run's line.
pub fn run_line(r: &McRun) -> String {
    let outcome = match r.failure {
        None => "pass".to_string(),
        Some(f) => format!("{} ({})", failure_words(f), r.first_mismatch.as_deref().unwrap_or("no mismatch named")),
    };
    format!("run {} seed {}: rise {}, fall {}, {outcome}", r.index, r.seed, ns(r.tcq_rise_ns), ns(r.tcq_fall_ns))
}

/// A run as the record holds it.
#[derive(Clone, Debug, PartialEq)]
pub struct RecordedRun {
    pub index: usize,
    pub seed: u64,
    pub failure: Option<Failure>,
    pub line: String,
}

/// The verdict line of runs with these failures.
fn verdict_line(runs: usize, failures: &[Option<Failure>], allowed: u32) -> String {
    let count = |f: Failure| failures.iter().filter(|x| **x == Some(f)).count();
    let failing = failures.iter().filter(|x| x.is_some()).count();
    let pass = if failing <= allowed as usize { "pass" } else { "fail" };
    format!(
        "verdict {runs} runs: failed captures {}, lost states {}, failed resets {}; {failing} failing, {allowed} allowed: {pass}",
        count(Failure::FailedCapture),
        count(Failure::LostState),
        count(Failure::FailedReset)
    )
}

/// The record of a gate's result.
pub fn write(spec: &Spec, cell: &str, profile: &str, result: &McResult, inputs: &BTreeMap<String, String>) -> String {
    let mut s = format!(
        "# The Monte Carlo gate of {} in {profile} (spec [mc]: {}), written by `{}`.\n",
        spec.cell_name(cell),
        settings(spec),
        command(cell, profile)
    );
    s += &format!(
        "# CI recomputes the digests and the verdict and simulates runs 0-{} again; make release-check simulates every run again.\n",
        RESIMULATED - 1
    );
    s += &format!("inputs {}\n", inputs.iter().map(|(k, v)| format!("{k}={v}")).collect::<Vec<_>>().join(" "));
    for r in &result.runs {
        s += &run_line(r);
        s.push('\n');
    }
    let failures: Vec<Option<Failure>> = result.runs.iter().map(|r| r.failure).collect();
    s += &verdict_line(result.runs.len(), &failures, spec.mc.failures_allowed);
    s.push('\n');
    s
}

/// A record read back.
#[derive(Clone, Debug)]
pub struct Record {
    pub inputs: BTreeMap<String, String>,
    pub runs: Vec<RecordedRun>,
    pub verdict: String,
}

fn parse_failure(outcome: &str) -> Option<Option<Failure>> {
    if outcome == "pass" {
        return Some(None);
    }
    for f in [Failure::FailedCapture, Failure::LostState, Failure::FailedReset] {
        if outcome.strip_prefix(failure_words(f)).is_some_and(|rest| rest.starts_with(" (") && rest.ends_with(')')) {
            return Some(Some(f));
        }
    }
    None
}

fn parse_ns(word: &str, what: &str) -> bool {
    let Some(v) = word.strip_prefix(what) else { return false };
    v == "none" || v.strip_suffix(" ns").is_some_and(|x| x.parse::<f64>().is_ok_and(|x| x.is_finite()))
}

/// Reads a record; `what` names it in errors. Every line must be a comment, the one inputs
/// line, a run line or the one verdict line, in that order.
pub fn parse(text: &str, what: &str) -> Result<Record> {
    let bad = |n: usize, msg: &str| Error::Input(format!("{what}: line {}: {msg}", n + 1));
    let (mut inputs, mut runs, mut verdict) = (None, Vec::new(), None);
    for (n, line) in text.lines().enumerate() {
        if line.starts_with('#') {
            continue;
        }
        if verdict.is_some() {
            return Err(bad(n, &format!("a line after the verdict: '{line}'")));
        }
        if let Some(rest) = line.strip_prefix("inputs ") {
            if inputs.is_some() || !runs.is_empty() {
                return Err(bad(n, "a second inputs line, or one after the runs"));
            }
            let mut m = BTreeMap::new();
            for w in rest.split_whitespace() {
                let (k, v) = w.split_once('=').ok_or_else(|| bad(n, &format!("'{w}' is not name=digest")))?;
                if v.len() != 16 || !v.chars().all(|c| c.is_ascii_hexdigit()) {
                    return Err(bad(n, &format!("{k}: '{v}' is not a 16-digit digest")));
                }
                m.insert(k.to_string(), v.to_string());
            }
            inputs = Some(m);
        } else if let Some(rest) = line.strip_prefix("run ") {
            let parsed = (|| {
                let (head, body) = rest.split_once(": ")?;
                let (index, seed) = head.split_once(" seed ")?;
                let mut parts = body.splitn(3, ", ");
                let (rise, fall, outcome) = (parts.next()?, parts.next()?, parts.next()?);
                if !parse_ns(rise, "rise ") || !parse_ns(fall, "fall ") {
                    return None;
                }
                Some(RecordedRun { index: index.parse().ok()?, seed: seed.parse().ok()?, failure: parse_failure(outcome)?, line: line.to_string() })
            })();
            runs.push(parsed.ok_or_else(|| bad(n, &format!("not a run line: '{line}'")))?);
        } else if line.starts_with("verdict ") {
            verdict = Some(line.to_string());
        } else {
            return Err(bad(n, &format!("not a line of a record: '{line}'")));
        }
    }
    let inputs = inputs.ok_or_else(|| Error::Input(format!("{what}: no inputs line")))?;
    let verdict = verdict.ok_or_else(|| Error::Input(format!("{what}: no verdict line")))?;
    Ok(Record { inputs, runs, verdict })
}

/// Judges a record against the spec and its inputs now, without simulating: every miss named,
/// each with the record's path (`what`) and the command that writes it again. Empty: it holds.
pub fn check(spec: &Spec, cell: &str, profile: &str, record: &Record, inputs_now: &BTreeMap<String, String>, what: &str) -> Vec<String> {
    let mut misses = Vec::new();
    let again = command(cell, profile);
    for (k, v) in inputs_now {
        match record.inputs.get(k) {
            None => misses.push(format!("{what}: input {k} not recorded; run `{again}`")),
            Some(r) if r != v => misses.push(format!("{what}: input {k} changed since the record was written; run `{again}`")),
            _ => {}
        }
    }
    for k in record.inputs.keys().filter(|k| !inputs_now.contains_key(*k)) {
        misses.push(format!("{what}: input {k} is not an input of the gate; run `{again}`"));
    }
    let want = spec.mc.runs as usize;
    if record.runs.len() != want {
        misses.push(format!("{what}: {} runs, spec [mc] runs {want}; run `{again}`", record.runs.len()));
    }
    for (i, r) in record.runs.iter().enumerate() {
        if r.index != i || r.seed != run_seed(spec.mc.seed, i) {
            misses.push(format!("{what}: run line {i} is run {} seed {}, the gate's run {i} has seed {}", r.index, r.seed, run_seed(spec.mc.seed, i)));
        }
    }
    let failures: Vec<Option<Failure>> = record.runs.iter().map(|r| r.failure).collect();
    let verdict = verdict_line(record.runs.len(), &failures, spec.mc.failures_allowed);
    if record.verdict != verdict {
        misses.push(format!("{what}: the verdict does not follow from the runs: written '{}', the runs give '{verdict}'", record.verdict));
    }
    let failing = failures.iter().filter(|f| f.is_some()).count();
    if failing > spec.mc.failures_allowed as usize {
        let names: Vec<String> = record.runs.iter().filter(|r| r.failure.is_some()).map(|r| format!("run {} (seed {})", r.index, r.seed)).collect();
        misses.push(format!("{what}: the gate fails: {failing} failing runs of {}, spec [mc] allows {}: {}", record.runs.len(), spec.mc.failures_allowed, names.join(", ")));
    }
    misses
}

/// The runs simulated now against the record's: each must give its line, character for
/// character. Empty: they match.
pub fn compare_runs(record: &Record, now: &[McRun], what: &str) -> Vec<String> {
    let mut misses = Vec::new();
    for r in now {
        let line = run_line(r);
        match record.runs.get(r.index) {
            Some(rec) if rec.line == line => {}
            Some(rec) => misses.push(format!("{what}: run {} simulated now gives '{line}', the record '{}'", r.index, rec.line)),
            None => misses.push(format!("{what}: run {} simulated now has no line in the record", r.index)),
        }
    }
    misses
}

#[cfg(test)]
mod tests {
    use super::*;

    fn run(i: usize, seed: u64, failure: Option<Failure>) -> McRun {
        McRun { index: i, seed, tcq_rise_ns: Some(612.345 + i as f64), tcq_fall_ns: failure.is_none().then_some(432.1), failure, first_mismatch: failure.map(|_| "Q 0 at slot 12, want 1".into()), deck: PathBuf::new() }
    }

    fn record(spec: &Spec, failing: &[usize]) -> String {
        let runs = (0..spec.mc.runs as usize).map(|i| run(i, run_seed(spec.mc.seed, i), failing.contains(&i).then_some(Failure::FailedCapture))).collect();
        let corner = crate::mc::corner(spec, spec.mc.vdd);
        let r = McResult { cell: "skaff_dfr_1".into(), corner, seed: spec.mc.seed, workers: 1, runs, counts: None };
        write(spec, "dfr_1", "sensor-0v3", &r, &inputs())
    }

    fn inputs() -> BTreeMap<String, String> {
        ["netlist", "code"].iter().map(|k| (k.to_string(), digest(k.as_bytes()))).collect()
    }

    fn misses(spec: &Spec, text: &str) -> Vec<String> {
        check(spec, "dfr_1", "sensor-0v3", &parse(text, "rec").unwrap(), &inputs(), "rec")
    }

    #[test]
    fn a_written_record_reads_back_and_holds() {
        let spec = Spec::load().unwrap();
        let text = record(&spec, &[]);
        assert!(misses(&spec, &text).is_empty(), "{:?}", misses(&spec, &text));
        let r = parse(&text, "rec").unwrap();
        assert_eq!(r.runs.len(), spec.mc.runs as usize);
        assert!(r.verdict.ends_with(": pass"));
    }

    /// spec [mc] failures_allowed is 0: no failing run passes, one fails, and the miss names it.
    #[test]
    fn one_failing_run_fails_the_gate_and_the_verdict_must_say_so() {
        let spec = Spec::load().unwrap();
        assert_eq!(spec.mc.failures_allowed, 0, "the cases below are each side of 0 failing runs");
        let text = record(&spec, &[150]);
        let m = misses(&spec, &text);
        assert!(m.len() == 1 && m[0].contains("the gate fails: 1 failing runs") && m[0].contains("run 150"), "{m:?}");
        // A deliberate test bug: that failing run's verdict written as a pass.
        let v = text.lines().last().unwrap();
        let passing = v.replace("failed captures 1", "failed captures 0").replace("1 failing", "0 failing").replace(": fail", ": pass");
        let m = misses(&spec, &text.replace(v, &passing));
        assert!(m.iter().any(|x| x.contains("does not follow from the runs")), "{m:?}");
        // A deliberate test bug: a run's outcome edited to a failure under a passing verdict.
        let clean = record(&spec, &[]);
        let line = clean.lines().find(|l| l.starts_with("run 7 ")).unwrap();
        let edited = clean.replace(line, &line.replace(", pass", ", lost state (Q 1 at slot 9, want 0)"));
        let m = misses(&spec, &edited);
        assert!(m.iter().any(|x| x.contains("does not follow from the runs")) && m.iter().any(|x| x.contains("the gate fails")), "{m:?}");
    }

    #[test]
    fn a_changed_input_a_wrong_seed_or_count_and_a_garbled_line_fail() {
        let spec = Spec::load().unwrap();
        let text = record(&spec, &[]);
        let r = parse(&text, "rec").unwrap();
        let mut other = inputs();
        other.insert("netlist".into(), digest(b"another"));
        let m = check(&spec, "dfr_1", "sensor-0v3", &r, &other, "rec");
        assert!(m.len() == 1 && m[0].contains("input netlist changed") && m[0].contains("make records CELL=dfr_1 PROFILE=sensor-0v3"), "{m:?}");
        let mut more = inputs();
        more.insert("models".into(), digest(b"m"));
        assert!(check(&spec, "dfr_1", "sensor-0v3", &r, &more, "rec")[0].contains("input models not recorded"));
        // A run dropped: one run short of the spec's count, and every later line off by one.
        let line = text.lines().find(|l| l.starts_with("run 199 ")).unwrap();
        let m = misses(&spec, &text.replace(&format!("{line}\n"), ""));
        assert!(m.iter().any(|x| x.contains("199 runs, spec [mc] runs 200")), "{m:?}");
        // A seed one off.
        let line = text.lines().find(|l| l.starts_with("run 3 ")).unwrap();
        let seed = run_seed(spec.mc.seed, 3);
        let m = misses(&spec, &text.replace(line, &line.replace(&format!("seed {seed}:"), &format!("seed {}:", seed + 1))));
        assert!(m.iter().any(|x| x.contains("run line 3")), "{m:?}");
        // Garbled: a figure that is not a number, a line of no kind, no verdict, two inputs lines.
        let line = text.lines().find(|l| l.starts_with("run 5 ")).unwrap();
        for (bad, want) in [
            (text.replace(line, &line.replacen(" ns", " us", 1)), "not a run line"),
            (text.replace(line, &format!("{line}\nstray words")), "not a line of a record"),
            (text.replace(&format!("{}\n", text.lines().last().unwrap()), ""), "no verdict line"),
            (text.replacen("inputs ", "inputs code=0123456789abcdef\ninputs ", 1), "a second inputs line"),
            (text.replacen("inputs code=", "inputs code:", 1), "not name=digest"),
        ] {
            let e = parse(&bad, "rec").unwrap_err().to_string();
            assert!(e.contains(want), "{want}: {e}");
        }
    }

    #[test]
    fn a_run_simulated_again_must_give_its_line() {
        let spec = Spec::load().unwrap();
        let r = parse(&record(&spec, &[]), "rec").unwrap();
        let same: Vec<McRun> = (0..3).map(|i| run(i, run_seed(spec.mc.seed, i), None)).collect();
        assert!(compare_runs(&r, &same, "rec").is_empty());
        let mut moved = same.clone();
        moved[1].tcq_fall_ns = Some(432.1000001);
        let m = compare_runs(&r, &moved, "rec");
        assert!(m.len() == 1 && m[0].contains("run 1 simulated now"), "{m:?}");
    }
}
