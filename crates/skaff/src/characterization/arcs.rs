//! The timing arcs as the delay benches showed them: for every input edge, what each output
//! did. Timing types and senses come from these responses, not from the pin names; the
//! function statement says what the cell must do, and a cell that does something else is an
//! error saying what was seen.

use super::Roles;
use crate::error::{Error, Result};
use std::collections::BTreeMap;

/// What the outputs did on one input edge of a delay bench, and every input's level just
/// before the edge.
#[derive(Debug, Clone, PartialEq)]
pub struct Response {
    pub pin: String,
    pub rising: bool,
    pub levels: BTreeMap<String, bool>,
    /// Each output's level before and after (in the order of Roles::outputs).
    pub before: Vec<bool>,
    pub after: Vec<bool>,
}

/// A timing arc as simulated: the output, the related pin, the edge of it that moves the
/// output, and the ways the output moved.
#[derive(Debug, Clone, PartialEq)]
pub struct TimingArc {
    pub output: String,
    pub pin: String,
    pub rising: bool,
    pub out_rises: bool,
    pub out_falls: bool,
}

impl TimingArc {
    /// The output moved both ways on one edge: an edge arc; one way only: asynchronous clear
    /// (the output falls) or preset (it rises), as Liberty names them per output.
    pub fn timing_type(&self) -> &'static str {
        match (self.out_rises && self.out_falls, self.rising, self.out_falls) {
            (true, true, _) => "rising_edge",
            (true, false, _) => "falling_edge",
            (false, _, true) => "clear",
            (false, _, false) => "preset",
        }
    }
    /// non_unate when the output moved both ways; else positive_unate when it moves the way
    /// the pin does.
    pub fn timing_sense(&self) -> &'static str {
        if self.out_rises && self.out_falls {
            "non_unate"
        } else if self.out_rises == self.rising {
            "positive_unate"
        } else {
            "negative_unate"
        }
    }
}

/// The arcs of every output from the clock and from each asynchronous input (clock arcs first,
/// then the asynchronous ones in pin order, for each output in turn), checked against the
/// statement: a synchronous input that moves an output, a clock that does not move each output
/// both ways on its active edge (and only there), an asynchronous input that does not force the
/// state it should on its asserting edge, or a capture that is not next_state, is an error.
pub fn derive_arcs(roles: &Roles, seen: &[Response]) -> Result<Vec<TimingArc>> {
    let arc_of = |k: usize, pin: &str| -> Result<Option<TimingArc>> {
        let output = &roles.outputs[k].0;
        let moved: Vec<&Response> = seen.iter().filter(|r| r.pin == pin && r.before[k] != r.after[k]).collect();
        let Some(first) = moved.first() else { return Ok(None) };
        if moved.iter().any(|r| r.rising != first.rising) {
            return Err(Error::Tool(format!("delay benches: {output} changed on both the rising and the falling edges of {pin}")));
        }
        Ok(Some(TimingArc { output: output.clone(), pin: pin.into(), rising: first.rising, out_rises: moved.iter().any(|r| r.after[k]), out_falls: moved.iter().any(|r| !r.after[k]) }))
    };
    let mut arcs = Vec::new();
    for (k, (output, follows)) in roles.outputs.iter().enumerate() {
        for p in &roles.syncs {
            if let Some(a) = arc_of(k, p)? {
                return Err(Error::Tool(format!("delay benches: an edge of {p} moved {output} ({a:?}): it is not only sampled by the clock")));
            }
        }
        let clock = match arc_of(k, &roles.clock)? {
            Some(a) if a.out_rises && a.out_falls => a,
            other => return Err(Error::Tool(format!("delay benches: {} did not move {output} both ways on one of its edges ({other:?}): no clock arc", roles.clock))),
        };
        if clock.rising != roles.rising {
            return Err(Error::Tool(format!(
                "delay benches: {output} moves on the {} edge of {}; the function statement clocks on the {} edge",
                if clock.rising { "rising" } else { "falling" },
                roles.clock,
                if roles.rising { "rising" } else { "falling" }
            )));
        }
        arcs.push(clock);
        for a in &roles.asyncs {
            let want_high = a.forces() == *follows;
            match arc_of(k, &a.pin)? {
                Some(arc) if arc.out_rises != arc.out_falls && arc.rising == a.asserted() && arc.out_rises == want_high => arcs.push(arc),
                other => {
                    return Err(Error::Tool(format!(
                        "delay benches: {} did not set {output} to {} on its {} edge alone ({other:?}): the statement says {:?} while {}",
                        a.pin,
                        want_high as u8,
                        if a.asserted() { "rising" } else { "falling" },
                        a.action,
                        if a.active_low { format!("!{}", a.pin) } else { a.pin.clone() }
                    )));
                }
            }
        }
    }
    // Each active clock edge with no asynchronous input asserted captured next_state.
    let (first, follows) = &roles.outputs[0];
    for r in seen.iter().filter(|r| r.pin == roles.clock && r.rising == roles.rising) {
        if roles.function.forced(&r.levels)?.is_some() {
            continue;
        }
        let syncs: BTreeMap<String, bool> = roles.syncs.iter().map(|p| (p.clone(), r.levels[p])).collect();
        let (before, after) = (r.before[0] == *follows, r.after[0] == *follows);
        let want = roles.function.next(&syncs, before)?;
        if after != want {
            return Err(Error::Tool(format!(
                "delay benches: a {} edge with {syncs:?} and state {} left {first} at state {}; next_state \"{}\" gives {}",
                roles.clock, before as u8, after as u8, roles.function.next_state, want as u8
            )));
        }
    }
    Ok(arcs)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::ff::Function;

    fn dfr() -> Roles {
        Roles::of(&Function::ff("D", "CLK").clear("!RESET_B").inputs(&["D", "CLK", "RESET_B"]).output("Q", "IQ")).unwrap()
    }

    /// What Q did on the edges of the delay bench of a rising-edge flop with active-low clear:
    /// (pin, rising, Q before, Q after, D, RESET_B and CLK before the edge).
    fn dfr_seen() -> Vec<Response> {
        let mut v = Vec::new();
        let (mut d, mut clk, mut rb) = (true, false, false);
        let mut r = |pin: &str, rising: bool, before: bool, after: bool| {
            let levels = [("D", d), ("CLK", clk), ("RESET_B", rb)].into_iter().map(|(k, x)| (k.to_string(), x)).collect();
            v.push(Response { pin: pin.into(), rising, levels, before: vec![before], after: vec![after] });
            match pin {
                "D" => d = rising,
                "CLK" => clk = rising,
                _ => rb = rising,
            }
        };
        r("RESET_B", true, false, false);
        r("CLK", true, false, true);
        r("CLK", false, true, true);
        r("D", false, true, true);
        r("CLK", true, true, false);
        r("CLK", false, false, false);
        r("CLK", true, false, false);
        r("CLK", false, false, false);
        r("D", true, false, false);
        r("CLK", true, false, true);
        r("CLK", false, true, true);
        r("RESET_B", false, true, false);
        r("RESET_B", true, false, false);
        r("CLK", true, false, true);
        r("RESET_B", false, true, false);
        v
    }

    fn kinds(roles: &Roles, seen: &[Response]) -> Result<Vec<String>> {
        Ok(derive_arcs(roles, seen)?.iter().flat_map(|a| [a.pin.clone(), a.timing_type().to_string(), a.timing_sense().to_string()]).collect())
    }

    #[test]
    fn arcs_follow_what_the_outputs_did() {
        assert_eq!(kinds(&dfr(), &dfr_seen()).unwrap(), ["CLK", "rising_edge", "non_unate", "RESET_B", "clear", "positive_unate"]);
        // The same flop with an output QN = IQN: the clear sets QN, negative_unate.
        let both = Roles::of(&Function::ff("D", "CLK").clear("!RESET_B").inputs(&["D", "CLK", "RESET_B"]).output("Q", "IQ").output("QN", "IQN")).unwrap();
        let seen: Vec<Response> = dfr_seen()
            .into_iter()
            .map(|mut x| {
                x.before.push(!x.before[0]);
                x.after.push(!x.after[0]);
                x
            })
            .collect();
        assert_eq!(kinds(&both, &seen).unwrap()[6..], ["CLK", "rising_edge", "non_unate", "RESET_B", "preset", "negative_unate"]);
    }

    #[test]
    fn arcs_refuse_what_the_statement_does_not_say() {
        let roles = dfr();
        let flip = |v: Vec<Response>, pin: &str| -> Vec<Response> {
            v.into_iter()
                .map(|mut x| {
                    if x.pin == pin {
                        x.rising = !x.rising;
                    }
                    x
                })
                .collect()
        };
        // A falling-edge flop against a rising-edge statement.
        let e = derive_arcs(&roles, &flip(dfr_seen(), "CLK")).unwrap_err().to_string();
        assert!(e.contains("falling edge of CLK") && e.contains("statement clocks on the rising"), "{e}");
        // An active-high clear against !RESET_B.
        assert!(derive_arcs(&roles, &flip(dfr_seen(), "RESET_B")).unwrap_err().to_string().contains("RESET_B did not set Q to 0"));
        // Q moved on a falling CLK edge as well (a latch).
        let mut seen = dfr_seen();
        seen[2].after = vec![false];
        let e = derive_arcs(&roles, &seen).unwrap_err().to_string();
        assert!(e.contains("CLK") && e.contains("both the rising and the falling"), "{e}");
        // D moved Q.
        let mut seen = dfr_seen();
        seen[3].after = vec![false];
        assert!(derive_arcs(&roles, &seen).unwrap_err().to_string().contains("an edge of D moved Q"));
        // RESET_B did nothing: no clear arc.
        let seen: Vec<Response> = dfr_seen().into_iter().filter(|x| x.pin != "RESET_B").collect();
        assert!(derive_arcs(&roles, &seen).unwrap_err().to_string().contains("RESET_B did not set Q"));
        // Q the inverse of D after a clock edge: not next_state.
        let mut seen = dfr_seen();
        seen[1].levels.insert("D".into(), false);
        let e = derive_arcs(&roles, &seen).unwrap_err().to_string();
        assert!(e.contains("next_state \"D\""), "{e}");
    }
}
