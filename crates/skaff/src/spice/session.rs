//! One ngspice kept running in a run folder (`ngspice -p`, pipe mode), for the many short
//! transients of characterization. Parsing the kit's model library costs as much CPU as a
//! constraint step's transient (0.155 s, every time a deck is read), so a circuit is read
//! once (`source`) and then run again and again with new stimuli (`alter` of its PWL sources
//! and loads), analyses (`tran`) and measurements (`meas`). Several circuits stay loaded
//! (`setcirc` switches between them): one a start state of the benches.
//!
//! Every run also writes the batch deck that gives the same result (`ngspice -b <deck>`), so
//! that an error names a file anyone can run again. Counts (processes, circuits read,
//! transients, Newton iterations, time points, CPU seconds) are kept for the benchmark.

use super::{failed_run_line, parse_measures, RunOutput};
use crate::error::{Error, Result};
use crate::kit::Kit;
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};

/// What a session (or a corner's sessions together) cost.
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Counts {
    /// ngspice processes started.
    pub processes: usize,
    /// Circuits read (the model library parsed once each).
    pub circuits: usize,
    /// Transient analyses run.
    pub transients: usize,
    /// Newton iterations (operating points and time points), from `rusage totiter`.
    pub iterations: u64,
    /// Accepted and rejected time points, from `rusage tranpoints`.
    pub time_points: u64,
    /// CPU seconds of the ngspice processes (user + system).
    pub cpu_s: f64,
}

impl Counts {
    pub fn add(&mut self, o: &Counts) {
        self.processes += o.processes;
        self.circuits += o.circuits;
        self.transients += o.transients;
        self.iterations += o.iterations;
        self.time_points += o.time_points;
        self.cpu_s += o.cpu_s;
    }
}

/// One run of a loaded circuit: the commands after the circuit is current (alter, tran, meas).
pub struct Run<'a> {
    /// The circuit: a deck without analysis or measurement (title line first).
    pub circuit: &'a str,
    pub commands: &'a [String],
    /// The batch deck that gives the same result, written as `name` in the run folder.
    pub deck: &'a str,
}

pub struct Session {
    child: Child,
    stdin: ChildStdin,
    out: BufReader<ChildStdout>,
    dir: PathBuf,
    /// Circuit texts in the order read, with the (iterations, time points) ngspice had
    /// counted for each after its last run (its counters are a circuit's, cumulative).
    circuits: Vec<(String, u64, u64)>,
    current: Option<usize>,
    marker: u64,
    counts: Counts,
    closed: bool,
}

/// ngspice answers each job with this line and the job's number.
const MARK: &str = "@@skaff-done";

impl Session {
    /// Starts ngspice in `dir` (prepared with the kit's .spiceinit, one thread).
    pub fn start(kit: &Kit, dir: &Path) -> Result<Session> {
        super::prepare(kit, dir)?;
        // stderr joins stdout, so that an error comes before the job's end mark.
        let mut child = Command::new("sh")
            .args(["-c", "exec ngspice -p 2>&1"])
            .current_dir(dir)
            .env("PDK_ROOT", &kit.root)
            .env("PDK", kit.dir.file_name().unwrap_or_default())
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .spawn()
            .map_err(|e| Error::Tool(format!("cannot start ngspice in {}: {e}", dir.display())))?;
        let stdin = child.stdin.take().expect("piped stdin");
        let out = BufReader::new(child.stdout.take().expect("piped stdout"));
        let mut s = Session { child, stdin, out, dir: dir.to_path_buf(), circuits: Vec::new(), current: None, marker: 0, counts: Counts { processes: 1, ..Counts::default() }, closed: false };
        s.exchange(&["set numdgt=7".to_string()], "start")?;
        super::ledger::record(1, 0, 0)?;
        Ok(s)
    }

    pub fn dir(&self) -> &Path {
        &self.dir
    }

    /// Sends `commands`, then the end mark; returns what ngspice printed before the mark.
    fn exchange(&mut self, commands: &[String], what: &str) -> Result<String> {
        self.marker += 1;
        let mark = format!("{MARK} {}", self.marker);
        let mut text = String::new();
        for c in commands {
            text.push_str(c);
            text.push('\n');
        }
        text.push_str(&format!("echo {mark}\n"));
        let died = |e: String| Error::Tool(format!("ngspice in {} stopped during {what}: {e}", self.dir.display()));
        self.stdin.write_all(text.as_bytes()).and_then(|_| self.stdin.flush()).map_err(|e| died(e.to_string()))?;
        let mut printed = String::new();
        loop {
            let mut line = String::new();
            let n = self.out.read_line(&mut line).map_err(|e| died(e.to_string()))?;
            if n == 0 {
                let last: Vec<&str> = printed.lines().rev().take(5).collect();
                return Err(died(format!("its output ended ({})", last.into_iter().rev().collect::<Vec<_>>().join(" | "))));
            }
            if line.trim_end() == mark {
                return Ok(printed);
            }
            printed.push_str(&line);
        }
    }

    /// Makes `circuit` the current one, reading it first if it is new.
    fn select(&mut self, circuit: &str, name: &str) -> Result<()> {
        if let Some(k) = self.circuits.iter().position(|c| c.0 == circuit) {
            if self.current != Some(k) {
                // ngspice numbers its circuits from the newest (1) to the oldest.
                let n = self.circuits.len() - k;
                let printed = self.exchange(&[format!("setcirc {n}")], name)?;
                check(&printed, &self.dir.join(name))?;
                self.current = Some(k);
            }
            return Ok(());
        }
        let k = self.circuits.len();
        // Named by process too: two commands running in one folder must not read each other's.
        let file = format!("circuit_{}_{k}.cir", std::process::id());
        std::fs::write(self.dir.join(&file), circuit)?;
        let printed = self.exchange(&[format!("source {file}")], name)?;
        check(&printed, &self.dir.join(&file))?;
        self.circuits.push((circuit.to_string(), 0, 0));
        self.current = Some(k);
        self.counts.circuits += 1;
        Ok(())
    }

    /// Runs one job; its measurements by name (a measurement that found nothing is left out).
    pub fn run(&mut self, name: &str, run: &Run) -> Result<RunOutput> {
        let deck = self.dir.join(name);
        std::fs::write(&deck, run.deck)?;
        self.select(run.circuit, name)?;
        let mut commands = run.commands.to_vec();
        commands.push("rusage totiter tranpoints".into());
        commands.push("destroy all".into());
        let printed = self.exchange(&commands, name)?;
        check(&printed, &deck)?;
        let k = self.current.expect("a circuit is current");
        let count = |key: &str| printed.lines().rev().find_map(|l| l.trim().strip_prefix(key).and_then(|v| v.trim_start_matches([' ', '=']).trim().parse::<u64>().ok()));
        if let (Some(iters), Some(points)) = (count("Total iterations"), count("Transient timepoints")) {
            let c = &mut self.circuits[k];
            self.counts.iterations += iters.saturating_sub(c.1);
            self.counts.time_points += points.saturating_sub(c.2);
            c.1 = iters;
            c.2 = points;
        }
        let (t0, p0) = (self.counts.transients, self.counts.time_points);
        self.counts.transients += run.commands.iter().filter(|c| c.starts_with("tran ")).count();
        super::ledger::record(0, (self.counts.transients - t0) as u64, self.counts.time_points - p0)?;
        Ok(RunOutput { deck, measures: parse_measures(&printed), stdout: printed })
    }

    /// Runs a whole deck once (its .tran and .meas, or its .control block), as `ngspice -b`
    /// would, and forgets its circuit: for the one-off benches of a corner.
    pub fn run_deck(&mut self, name: &str, deck: &str) -> Result<RunOutput> {
        let path = self.dir.join(name);
        std::fs::write(&path, deck)?;
        let tran = deck.lines().any(|l| l.trim_start().to_lowercase().starts_with(".tran"));
        let mut commands = vec![format!("source {name}")];
        if tran {
            commands.push("run".into());
        }
        commands.extend(["rusage totiter tranpoints".to_string(), "destroy all".into(), "remcirc".into()]);
        let printed = self.exchange(&commands, name)?;
        // The newest circuit went: the others keep their numbers, none is current.
        self.current = None;
        self.counts.circuits += 1;
        check(&printed, &path)?;
        let count = |key: &str| printed.lines().rev().find_map(|l| l.trim().strip_prefix(key).and_then(|v| v.trim_start_matches([' ', '=']).trim().parse::<u64>().ok()));
        self.counts.iterations += count("Total iterations").unwrap_or(0);
        let points = count("Transient timepoints").unwrap_or(0);
        self.counts.time_points += points;
        self.counts.transients += tran as usize;
        super::ledger::record(0, tran as u64, points)?;
        Ok(RunOutput { deck: path, measures: parse_measures(&printed), stdout: printed })
    }

    /// What this session has cost so far, its CPU time read now.
    pub fn counts(&self) -> Counts {
        Counts { cpu_s: cpu_seconds(self.child.id()), ..self.counts }
    }

    /// Ends ngspice; what the session cost.
    pub fn close(mut self) -> Counts {
        let c = self.counts();
        self.quit();
        c
    }

    fn quit(&mut self) {
        if !self.closed {
            self.closed = true;
            let _ = self.stdin.write_all(b"quit\n").and_then(|_| self.stdin.flush());
            if self.child.try_wait().ok().flatten().is_none() {
                // A quit that is not taken (a run still going) must not leave a process behind.
                let _ = self.child.kill();
            }
            let _ = self.child.wait();
        }
    }
}

impl Drop for Session {
    fn drop(&mut self) {
        self.quit();
    }
}

/// An error in what ngspice printed for a job, naming the deck.
fn check(printed: &str, deck: &Path) -> Result<()> {
    match printed.lines().find(|l| failed_run_line(l)) {
        Some(line) => Err(Error::Tool(format!("ngspice {} failed: {}", deck.display(), line.trim()))),
        None => Ok(()),
    }
}

/// User and system CPU seconds of process `pid` so far (/proc/<pid>/stat; 0 where unreadable).
pub fn cpu_seconds(pid: u32) -> f64 {
    let stat = std::fs::read_to_string(format!("/proc/{pid}/stat")).unwrap_or_default();
    // After the command name in parentheses: field 3 is the state, 14 utime, 15 stime.
    let fields: Vec<&str> = stat.rsplit(')').next().unwrap_or("").split_whitespace().collect();
    let tick = |k: usize| fields.get(k - 3).and_then(|f| f.parse::<f64>().ok()).unwrap_or(0.0);
    (tick(14) + tick(15)) / clock_ticks_per_second()
}

fn clock_ticks_per_second() -> f64 {
    // The kernel's USER_HZ, 100 on every Linux this runs on; getconf tells otherwise.
    static HZ: std::sync::OnceLock<f64> = std::sync::OnceLock::new();
    *HZ.get_or_init(|| {
        Command::new("getconf")
            .arg("CLK_TCK")
            .output()
            .ok()
            .and_then(|o| String::from_utf8_lossy(&o.stdout).trim().parse::<f64>().ok())
            .filter(|h| *h > 0.0)
            .unwrap_or(100.0)
    })
}
