//! Running ngspice: one run folder a deck, one thread a run, the kit's .spiceinit beside
//! every deck. A run that fails, does not converge or leaves a measurement unset is an error
//! naming the deck.

use crate::error::{Error, Result};
use crate::kit::Kit;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

pub mod ledger;
pub mod session;
pub use session::{Counts, Run, Session};

/// The .lib line for a corner's model section (mos_tt, mos_ss, mos_tt_mismatch ...).
pub fn models_line(section: &str) -> String {
    format!(".lib cornerMOSlv.lib {section}")
}

/// Prepares a run folder: the kit's .spiceinit with one ngspice thread.
pub fn prepare(kit: &Kit, dir: &Path) -> Result<()> {
    std::fs::create_dir_all(dir)?;
    let init = std::fs::read_to_string(kit.spiceinit())
        .map_err(|e| Error::NoKit(format!("{}: {e}", kit.spiceinit().display())))?;
    std::fs::write(dir.join(".spiceinit"), format!("{init}\nset num_threads=1\n"))?;
    Ok(())
}

/// The outcome of a batch run: its printed output and the .meas results by name.
#[derive(Debug, Clone)]
pub struct RunOutput {
    pub deck: PathBuf,
    pub stdout: String,
    pub measures: BTreeMap<String, f64>,
}

impl RunOutput {
    /// A measurement that must exist, or an error naming it and the deck.
    pub fn get(&self, name: &str) -> Result<f64> {
        self.measures
            .get(&name.to_lowercase())
            .copied()
            .ok_or_else(|| Error::Tool(format!("ngspice {}: measurement '{name}' failed or missing", self.deck.display())))
    }
}

/// Writes deck `name` in `dir` and runs it in batch mode. The folder must be prepared. The
/// deck is written with `.option acct` after its title line, so that ngspice prints its
/// transient time points (ledger.rs counts them; nothing else reads those lines).
pub fn run(kit: &Kit, dir: &Path, name: &str, deck: &str) -> Result<RunOutput> {
    let path = dir.join(name);
    let (title, rest) = deck.split_once('\n').unwrap_or((deck, ""));
    std::fs::write(&path, format!("{title}\n.option acct\n{rest}"))?;
    let out = Command::new("ngspice")
        .arg("-b")
        .arg(name)
        .current_dir(dir)
        .env("PDK_ROOT", &kit.root)
        .env("PDK", kit.dir.file_name().unwrap_or_default())
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|e| Error::Tool(format!("cannot start ngspice for {}: {e}", path.display())))?;
    let stdout = String::from_utf8_lossy(&out.stdout).to_string();
    let stderr = String::from_utf8_lossy(&out.stderr).to_string();
    let all = format!("{stdout}\n{stderr}");
    if let Some(line) = all.lines().find(|l| failed_run_line(l)) {
        return Err(Error::Tool(format!("ngspice {} failed: {}", path.display(), line.trim())));
    }
    if !out.status.success() {
        return Err(Error::Tool(format!("ngspice {} exited with {}: {}", path.display(), out.status, stderr.lines().last().unwrap_or(""))));
    }
    let transients = deck.lines().filter(|l| l.trim_start().to_lowercase().starts_with(".tran")).count() as u64;
    ledger::record(1, transients, ledger::count(&stdout, "Transient timepoints").unwrap_or(0))?;
    Ok(RunOutput { deck: path, measures: parse_measures(&stdout), stdout })
}

/// A line of ngspice's output that means the run failed. A measurement that finds no crossing
/// is not a failed run: it is left unset, and RunOutput::get names it.
pub fn failed_run_line(l: &str) -> bool {
    let failed_measure = l.trim_start().starts_with("Error: measure");
    let bad = ["Timestep too small", "singular matrix", "Could not find library file", "Error on line", "no such vector", "simulation(s) aborted", "doAnalyses: TRAN:  Timestep", "Nodeset on non-existent node", "Error: "];
    !failed_measure && bad.iter().any(|b| l.contains(b))
}

/// `name = value` lines of .meas (and of `print` of scalars); failed measurements are left out.
pub fn parse_measures(stdout: &str) -> BTreeMap<String, f64> {
    let mut m = BTreeMap::new();
    for line in stdout.lines() {
        let Some((k, v)) = line.split_once('=') else { continue };
        let k = k.trim();
        if k.is_empty() || k.contains(' ') || k.contains('(') {
            continue;
        }
        let v = v.split_whitespace().next().unwrap_or("");
        if let Ok(x) = v.parse::<f64>() {
            m.insert(k.to_lowercase(), x);
        }
    }
    m
}

/// One MOS instance of the kit's models (an X call to sg13_lv_nmos / sg13_lv_pmos).
pub fn mos(name: &str, model: &str, d: &str, g: &str, s: &str, b: &str, w_um: f64, l_um: f64) -> String {
    format!("X{name} {d} {g} {s} {b} {model} w={w_um:.3}u l={l_um:.3}u ng=1 m=1\n")
}

#[cfg(test)]
mod tests {
    #[test]
    fn measures_are_parsed_and_failures_dropped() {
        let m = super::parse_measures("tpd_r               =  1.234e-09 targ= 2e-9 trig= 1e-9\nbad = failed\nx =  -3.5\n");
        assert_eq!(m.get("tpd_r"), Some(&1.234e-9));
        assert_eq!(m.get("x"), Some(&-3.5));
        assert!(!m.contains_key("bad"));
    }
}
