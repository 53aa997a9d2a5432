//! Progress of a long step on stderr: "characterize dfr_1 tt_0p30V_25C: 120/1403 runs".
//! A line when the step starts, then each time the runs done pass another twentieth of the
//! total: at most 21 lines a step, whatever its size. Counts decide when, never seconds, so
//! the same step prints the same lines. Workers share one reporter.

use std::sync::Mutex;

/// Lines a step prints after its first: one each twentieth (5%) of its runs.
const LINES: usize = 20;

pub struct Progress {
    label: String,
    total: usize,
    done: Mutex<usize>,
}

impl Progress {
    /// A reporter for `total` runs, silent until the first count.
    pub fn new(label: impl Into<String>, total: usize) -> Progress {
        Progress { label: label.into(), total, done: Mutex::new(0) }
    }

    /// A reporter that prints its "0/total" line now.
    pub fn start(label: impl Into<String>, total: usize) -> Progress {
        let p = Progress::new(label, total);
        eprintln!("{}", p.line(0));
        p
    }

    /// Counts `n` more runs done; prints a line when another twentieth is done.
    pub fn advance(&self, n: usize) {
        // The lock is held while printing, so lines come out in the order of their counts.
        let mut done = self.done.lock().unwrap_or_else(|e| e.into_inner());
        if let Some(line) = self.count(&mut done, n) {
            eprintln!("{line}");
        }
    }

    /// Prints the count at the end of a step whose total was an upper bound (searches that
    /// close their bracket early), unless the last line already gave it.
    pub fn finish(&self) {
        let done = self.done();
        if done < self.total {
            eprintln!("{}: {done} runs, done ({} at most)", self.label, self.total);
        }
    }

    /// Runs counted so far.
    pub fn done(&self) -> usize {
        *self.done.lock().unwrap_or_else(|e| e.into_inner())
    }

    /// Adds `n` to `done`; the line to print, if this count passed a step or reached the total.
    fn count(&self, done: &mut usize, n: usize) -> Option<String> {
        let before = *done;
        *done += n;
        let step = self.total.div_ceil(LINES).max(1);
        let passed_step = *done / step > before / step;
        let reached_total = before < self.total && *done >= self.total;
        (passed_step || reached_total).then(|| self.line(*done))
    }

    fn line(&self, done: usize) -> String {
        if done <= self.total {
            format!("{}: {done}/{} runs", self.label, self.total)
        } else {
            // Searches that had to search on from a committed figure ran more than estimated.
            format!("{}: {done} runs ({} estimated)", self.label, self.total)
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// The lines of a step counted one run at a time.
    fn lines(total: usize, runs: usize) -> Vec<String> {
        let p = Progress::new("characterize dfr_1 tt_0p30V_25C", total);
        let mut done = 0;
        (0..runs).filter_map(|_| p.count(&mut done, 1)).collect()
    }

    #[test]
    fn a_line_each_twentieth_and_at_the_end() {
        let l = lines(1403, 1403);
        assert_eq!(l.len(), 20, "{l:?}");
        assert_eq!(l[0], "characterize dfr_1 tt_0p30V_25C: 71/1403 runs");
        assert_eq!(l.last().unwrap(), "characterize dfr_1 tt_0p30V_25C: 1403/1403 runs");
        // A small step prints each run, never more lines than runs.
        assert_eq!(lines(3, 3).len(), 3);
        assert_eq!(lines(1, 1), vec!["characterize dfr_1 tt_0p30V_25C: 1/1 runs"]);
    }

}
