//! Workers: each owns one run folder and one running ngspice (one thread, spice::Session),
//! which keeps the circuits it has read for the next jobs. Jobs are taken in order from a
//! shared counter; results land at their job's index, so the outcome does not depend on which
//! worker ran what (a job's runs depend only on the job: a run gives the same figures after
//! any other run on its worker; tests/liberty.rs compares a fresh corner, a regeneration and the
//! committed Liberty byte for byte, each run on other workers after other runs).

use crate::error::Result;
use crate::kit::Kit;
use crate::spice::{Counts, Session};
use std::path::Path;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

pub struct Pool {
    workers: Vec<Mutex<Session>>,
}

impl Pool {
    /// `workers` run folders under `root` (w0, w1 ...), an ngspice running in each.
    pub fn new(kit: &Kit, root: &Path, workers: usize) -> Result<Pool> {
        let mut v = Vec::new();
        for k in 0..workers.max(1) {
            v.push(Mutex::new(Session::start(kit, &root.join(format!("w{k}")))?));
        }
        Ok(Pool { workers: v })
    }

    /// Runs `f(session, job)` for every job; the first failing job (by index) is the error.
    pub fn run<J: Sync, T: Send>(&self, jobs: &[J], f: impl Fn(&mut Session, &J) -> Result<T> + Sync) -> Result<Vec<T>> {
        let next = AtomicUsize::new(0);
        let slots: Vec<Mutex<Option<Result<T>>>> = jobs.iter().map(|_| Mutex::new(None)).collect();
        std::thread::scope(|scope| {
            for worker in &self.workers {
                let (next, slots, f) = (&next, &slots, &f);
                scope.spawn(move || {
                    let mut session = worker.lock().unwrap_or_else(|e| e.into_inner());
                    loop {
                        let i = next.fetch_add(1, Ordering::SeqCst);
                        if i >= jobs.len() {
                            break;
                        }
                        let r = f(&mut session, &jobs[i]);
                        let failed = r.is_err();
                        *slots[i].lock().unwrap() = Some(r);
                        if failed {
                            // Stop handing out work; the others finish their current job.
                            next.store(jobs.len(), Ordering::SeqCst);
                        }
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

    /// Ends every worker's ngspice; what they cost together.
    pub fn close(self) -> Counts {
        let mut c = Counts::default();
        for w in self.workers {
            c.add(&w.into_inner().unwrap_or_else(|e| e.into_inner()).close());
        }
        c
    }
}
