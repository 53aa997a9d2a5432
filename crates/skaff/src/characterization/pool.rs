//! Workers: each owns one run folder and runs one ngspice (one thread) at a time. Jobs are
//! taken in order from a shared counter; results land at their job's index, so the outcome
//! does not depend on which worker ran what.

use crate::error::Result;
use crate::kit::Kit;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

pub struct Pool {
    pub dirs: Vec<PathBuf>,
}

impl Pool {
    /// `workers` run folders under `root` (w0, w1 ...), each with the kit's .spiceinit.
    pub fn new(kit: &Kit, root: &Path, workers: usize) -> Result<Pool> {
        let mut dirs = Vec::new();
        for k in 0..workers.max(1) {
            let d = root.join(format!("w{k}"));
            crate::spice::prepare(kit, &d)?;
            dirs.push(d);
        }
        Ok(Pool { dirs })
    }

    /// Runs `f(dir, job)` for every job; the first failing job (by index) is the error.
    pub fn run<J: Sync, T: Send>(&self, jobs: &[J], f: impl Fn(&Path, &J) -> Result<T> + Sync) -> Result<Vec<T>> {
        let next = AtomicUsize::new(0);
        let slots: Vec<Mutex<Option<Result<T>>>> = jobs.iter().map(|_| Mutex::new(None)).collect();
        std::thread::scope(|scope| {
            for dir in &self.dirs {
                let (next, slots, f) = (&next, &slots, &f);
                scope.spawn(move || loop {
                    let i = next.fetch_add(1, Ordering::SeqCst);
                    if i >= jobs.len() {
                        break;
                    }
                    let r = f(dir, &jobs[i]);
                    let failed = r.is_err();
                    *slots[i].lock().unwrap() = Some(r);
                    if failed {
                        // Stop handing out work; the others finish their current job.
                        next.store(jobs.len(), Ordering::SeqCst);
                    }
                });
            }
        });
        let mut out = Vec::with_capacity(jobs.len());
        let mut first_err = None;
        for s in slots {
            match s.into_inner().unwrap() {
                Some(Ok(t)) => out.push(t),
                Some(Err(e)) if first_err.is_none() => first_err = Some(e),
                Some(Err(_)) => {}
                None => {}
            }
        }
        match first_err {
            Some(e) => Err(e),
            None => Ok(out),
        }
    }
}
