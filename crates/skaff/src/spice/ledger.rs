//! The ngspice ledger: every ngspice process started, transient and time point of this
//! repository's runs, one line a run appended to build/cost/ngspice.tsv (processes,
//! transients, time points), so that `make test` prints what each step simulated (its CPU
//! seconds come from the shell's `time`). One write a line, in append mode: the workers of
//! one process and the processes of one step add to the same file.

use crate::error::Result;
use std::io::Write;
use std::path::PathBuf;

/// build/cost/ngspice.tsv of the repository.
pub fn path() -> Result<PathBuf> {
    Ok(crate::spec::root()?.join("build/cost/ngspice.tsv"))
}

/// Adds one line: ngspice processes started, transient runs, transient time points.
pub fn record(processes: u64, transients: u64, time_points: u64) -> Result<()> {
    let p = path()?;
    if let Some(dir) = p.parent() {
        std::fs::create_dir_all(dir)?;
    }
    let mut f = std::fs::OpenOptions::new().create(true).append(true).open(&p)?;
    f.write_all(format!("{processes}\t{transients}\t{time_points}\n").as_bytes())?;
    Ok(())
}

/// The number ngspice printed last as `<key> = N` (rusage and `.option acct` print so).
pub fn count(printed: &str, key: &str) -> Option<u64> {
    printed.lines().rev().find_map(|l| l.trim().strip_prefix(key).and_then(|v| v.trim_start_matches([' ', '=']).trim().parse::<u64>().ok()))
}

#[cfg(test)]
mod tests {
    #[test]
    fn the_last_count_is_read() {
        let printed = "Transient timepoints = 12\nvb = 1\nTransient timepoints = 10011\nAccepted timepoints = 10011\n";
        assert_eq!(super::count(printed, "Transient timepoints"), Some(10011));
        assert_eq!(super::count(printed, "Total iterations"), None);
    }
}
