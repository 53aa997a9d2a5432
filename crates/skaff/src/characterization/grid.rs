//! The one search of the characterizer and the report: the smallest passing point of a grid,
//! the grid that `steps` bisection steps of [lo, hi] walk on (x_k = lo + k (hi - lo) / 2^steps).
//! Bisection finds the k whose step passes while k - 1 fails, in exactly `steps` runs. This
//! search finds the same k (where pass/fail is monotone in x) in fewer: each step reports a
//! slack as well as its verdict (how far clk-to-Q is inside its push-out limit, say), and
//! regula falsi with the Illinois rule places the next step where the slack crosses zero.
//! A search may start near a guess (a neighbouring table point's result, or the committed
//! value): it then checks that guess's grid bracket first. It ends only on a bracket of two
//! neighbouring grid points that both ran: k passing, k - 1 failing. Every limit is a count.

use crate::error::Result;

/// What one step found: its verdict, and the slack behind it (positive passing, negative
/// failing; None where the step gives none, such as an output that never switched).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Outcome {
    pub pass: bool,
    pub slack: Option<f64>,
}

/// Where a search starts.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Start {
    /// Bisection from [lo, hi] until both verdicts are seen with slacks.
    Cold,
    /// Near grid index `k` (from a neighbour's result), with the slope of the slack per grid
    /// step where one is known: from the first step's slack it jumps across the limit.
    Near { k: i64, slope: Option<f64> },
    /// At this grid index (a committed result): k and its neighbour first; where that
    /// bracket holds, the search ends after two steps.
    At(i64),
}

/// The grid of a search: x_k = lo + k h for k = 0 ..= n, n = 2^steps.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Grid {
    pub lo: f64,
    pub hi: f64,
    pub steps: u32,
}

impl Grid {
    pub fn n(&self) -> i64 {
        1i64 << self.steps
    }
    /// The grid step.
    pub fn h(&self) -> f64 {
        (self.hi - self.lo) / self.n() as f64
    }
    pub fn x(&self, k: i64) -> f64 {
        self.lo + (self.hi - self.lo) * k as f64 / self.n() as f64
    }
    /// The nearest grid index of x (not clamped).
    pub fn index(&self, x: f64) -> i64 {
        ((x - self.lo) / (self.hi - self.lo) * self.n() as f64).round() as i64
    }
}

/// The result: the smallest passing grid index (None where the grid did not bracket the
/// limit: every step passed, or every step failed, as bisection's None), the runs made, and
/// the slope of the slack per grid step across the final bracket (for the next search).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Found {
    pub k: Option<i64>,
    pub runs: u32,
    pub slope: Option<f64>,
}

/// A point that ran: its index, slack, and that it ran (the ends 0 and n never run).
type Known = (i64, Option<f64>, bool);

/// Searches `grid` from `start`; `probe(run, k)` runs grid point k. At most `4 steps + 4`
/// runs (bisection needs `steps`); beyond, an error.
pub fn search(grid: Grid, start: Start, mut probe: impl FnMut(u32, i64) -> Result<Outcome>) -> Result<Found> {
    let n = grid.n();
    // The largest failing and the smallest passing index; bisection's bracket [0, n] at first.
    let mut fail: Known = (0, None, false);
    let mut pass: Known = (n, None, false);
    let mut runs = 0u32;
    let limit = 4 * grid.steps + 4;
    // Illinois: the end kept twice in a row has its slack halved for the interpolation.
    let (mut fail_weight, mut pass_weight) = (1.0f64, 1.0f64);
    let mut last_moved: Option<bool> = None;
    // The bracket's width before each step; the passing (failing) step before the nearest one.
    let mut widths: Vec<i64> = Vec::new();
    let mut passes_seen: Option<(i64, f64)> = None;
    let mut fails_seen: Option<(i64, f64)> = None;
    let (first, slope) = match start {
        Start::Cold => (None, None),
        Start::Near { k, slope } => (Some(k), slope.filter(|m| *m > 0.0 && m.is_finite())),
        Start::At(k) => (Some(k), None),
    };
    // From a guess, how far past it (or past the slope's prediction) the next step goes to
    // find the other verdict, in grid steps; it grows fourfold each time it does not.
    let mut reach: i64 = match start {
        Start::At(_) => 1,
        _ if slope.is_some() => 1,
        _ => 8,
    };
    loop {
        if pass.0 - fail.0 <= 1 {
            let k = (pass.2 && fail.2).then_some(pass.0);
            let slope = match (fail.1, pass.1) {
                (Some(sf), Some(sp)) if fail.2 && pass.2 => Some((sp - sf) / (pass.0 - fail.0) as f64),
                _ => None,
            };
            return Ok(Found { k, runs, slope });
        }
        let k = if let (0, Some(k)) = (runs, first) {
            k
        } else if !fail.2 && !pass.2 {
            (fail.0 + pass.0) / 2
        } else if first.is_some() && (!fail.2 || !pass.2) {
            // One side seen from a guess: step across the limit, by the slope's prediction
            // where there is one, else by `reach`.
            let (known, towards_pass) = if pass.2 { (pass, false) } else { (fail, true) };
            // The secant through the two nearest steps where both have slacks, else the
            // slope brought from the search before.
            let seen = if pass.2 { passes_seen } else { fails_seen };
            let secant = match (known.1, seen) {
                (Some(s1), Some((k2, s2))) if s2 != s1 && (s2 - s1) / (k2 - known.0) as f64 > 0.0 => Some((s2 - s1) / (k2 - known.0) as f64),
                _ => None,
            };
            let predicted = match (known.1, secant.or(slope)) {
                (Some(s), Some(m)) => Some(known.0 as f64 - s / m),
                _ => None,
            };
            let k = match (predicted, towards_pass) {
                (Some(x), true) => (x.ceil() as i64).max(known.0) + reach,
                (Some(x), false) => (x.ceil() as i64 - 1).min(known.0) - reach,
                (None, true) => known.0 + reach,
                (None, false) => known.0 - reach,
            };
            reach *= 4;
            k.clamp(fail.0 + 1, pass.0 - 1)
        } else if widths.len() >= 2 && 2 * (pass.0 - fail.0) > widths[widths.len() - 2] {
            // Two steps did not halve the bracket: bisect (the slack is far from straight).
            (fail.0 + pass.0) / 2
        } else {
            match (fail.1, pass.1) {
                (Some(sf), Some(sp)) if sp > sf => {
                    let (sf, sp) = (sf * fail_weight, sp * pass_weight);
                    let x = fail.0 as f64 + (pass.0 - fail.0) as f64 * (-sf) / (sp - sf);
                    (x.ceil() as i64).clamp(fail.0 + 1, pass.0 - 1)
                }
                _ => (fail.0 + pass.0) / 2,
            }
        };
        widths.push(pass.0 - fail.0);
        if runs >= limit {
            return Err(crate::error::Error::Tool(format!("grid search did not close its bracket in {limit} runs (fail at {}, pass at {} of {n})", fail.0, pass.0)));
        }
        let k = k.clamp(1, n - 1);
        let o = probe(runs, k)?;
        runs += 1;
        let slack = o.slack.filter(|s| s.is_finite());
        if o.pass {
            if k < pass.0 {
                if let (Some(sp), true) = (pass.1, pass.2) {
                    passes_seen = Some((pass.0, sp));
                }
                pass = (k, slack, true);
            }
            fail_weight = if last_moved == Some(true) { fail_weight * 0.5 } else { 1.0 };
            pass_weight = 1.0;
            last_moved = Some(true);
        } else {
            if k > fail.0 {
                if let (Some(sf), true) = (fail.1, fail.2) {
                    fails_seen = Some((fail.0, sf));
                }
                fail = (k, slack, true);
            }
            pass_weight = if last_moved == Some(false) { pass_weight * 0.5 } else { 1.0 };
            fail_weight = 1.0;
            last_moved = Some(false);
        }
    }
}

/// Bisection of [lo, hi] (larger always passes) with exactly `steps` calls of `passes(step, x)`:
/// the smallest passing x seen, or None where the steps never passed or never failed. The
/// grid search without slacks or a start is exactly this bisection (the same steps in the
/// same order).
pub fn bisect(lo: f64, hi: f64, steps: u32, mut passes: impl FnMut(u32, f64) -> Result<bool>) -> Result<Option<f64>> {
    let grid = Grid { lo, hi, steps };
    let f = search(grid, Start::Cold, |run, k| Ok(Outcome { pass: passes(run, grid.x(k))?, slack: None }))?;
    Ok(f.k.map(|k| grid.x(k)))
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A monotone step at `edge` (continuous): the slack is x - edge, scaled by a curve.
    fn probe_at(grid: Grid, edge: f64, curve: impl Fn(f64) -> f64) -> impl FnMut(u32, i64) -> Result<Outcome> {
        move |_, k| {
            let x = grid.x(k);
            Ok(Outcome { pass: x >= edge, slack: Some(curve(x - edge)) })
        }
    }

    /// Classic bisection, written out: the reference the grid search must equal.
    fn classic(lo: f64, hi: f64, steps: u32, edge: f64) -> (Option<f64>, u32) {
        let (mut f, mut p) = (lo, hi);
        let (mut passed, mut failed) = (false, false);
        for _ in 0..steps {
            let x = (f + p) / 2.0;
            if x >= edge {
                p = x;
                passed = true;
            } else {
                f = x;
                failed = true;
            }
        }
        (if passed && failed { Some(p) } else { None }, steps)
    }

    #[test]
    fn lands_on_the_bisection_grid_point_in_fewer_runs() {
        let grid = Grid { lo: -3.0e-7, hi: 9.0e-7, steps: 12 };
        let curves: [(&str, fn(f64) -> f64); 3] = [("linear", |d| d), ("steep near the edge", |d| d.signum() * d.abs().sqrt()), ("saturating", |d| (d * 1e7).tanh())];
        let mut total = 0;
        for edge in [-2.9e-7, -1.234567e-7, 0.0, 1.5e-7, 3.3333e-7, 8.9e-7] {
            let (want, _) = classic(grid.lo, grid.hi, 12, edge);
            for (name, c) in curves {
                for start in [Start::Cold, Start::Near { k: grid.index(edge) + 37, slope: None }, Start::Near { k: grid.index(edge) - 5, slope: None }, Start::Near { k: grid.index(edge) + 90, slope: Some(1.0 / grid.n() as f64) }] {
                    let f = search(grid, start, probe_at(grid, edge, c)).unwrap();
                    assert_eq!(f.k, want.map(|x| grid.index(x)), "{name} edge {edge:e} from {start:?}");
                    assert!(f.runs <= 12, "{name} edge {edge:e} from {start:?}: {} runs", f.runs);
                    total += f.runs;
                }
            }
        }
        assert!(total < 72 * 8, "{total} runs for 72 searches");
    }

    #[test]
    fn a_committed_result_is_confirmed_in_two_runs_and_a_moved_one_found_again() {
        let grid = Grid { lo: 0.0, hi: 4096.0, steps: 12 };
        let edge = 1234.5;
        let f = search(grid, Start::At(1235), probe_at(grid, edge, |d| d)).unwrap();
        assert_eq!((f.k, f.runs), (Some(1235), 2));
        for moved in [1234, 1236, 617, 2470] {
            let f = search(grid, Start::At(moved), probe_at(grid, edge, |d| d)).unwrap();
            assert_eq!(f.k, Some(1235), "from {moved}");
        }
    }

    #[test]
    fn without_slacks_it_is_bisection_and_an_unbracketed_limit_is_none() {
        let grid = Grid { lo: 0.0, hi: 1.0, steps: 12 };
        for edge in [0.1, 0.5, 0.77777] {
            let mut seen = Vec::new();
            let f = search(grid, Start::Cold, |_, k| {
                seen.push(k);
                Ok(Outcome { pass: grid.x(k) >= edge, slack: None })
            })
            .unwrap();
            let (want, runs) = classic(0.0, 1.0, 12, edge);
            assert_eq!((f.k, f.runs), (want.map(|x| grid.index(x)), runs));
            assert_eq!(seen[0], 2048);
        }
        for edge in [-1.0, 0.0001, 0.99999, 2.0] {
            assert_eq!(bisect(0.0, 1.0, 12, |_, x| Ok(x >= edge)).unwrap(), None, "edge {edge}");
            assert_eq!(search(grid, Start::Near { k: 100, slope: None }, probe_at(grid, edge, |d| d)).unwrap().k, None, "edge {edge}");
        }
    }

    #[test]
    fn a_step_that_never_switches_is_bisected() {
        // Failing steps without a slack (the output never switched), passing ones with.
        let grid = Grid { lo: 0.0, hi: 1.0, steps: 12 };
        let edge = 0.3141;
        let f = search(grid, Start::Cold, |_, k| {
            let x = grid.x(k);
            Ok(Outcome { pass: x >= edge, slack: (x >= edge - 0.01).then_some(x - edge) })
        })
        .unwrap();
        assert_eq!(f.k, classic(0.0, 1.0, 12, edge).0.map(|x| grid.index(x)));
        assert!(f.runs < 12, "{} runs", f.runs);
    }
}
