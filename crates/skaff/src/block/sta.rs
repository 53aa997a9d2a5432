//! The verdict on the block's OpenSTA run (block/scripts/sta.tcl): its `skaff_sta <name> <value>`
//! lines. Any setup or hold violation, any max transition, capacitance or fanout violation, or a
//! run that timed nothing fails.

use crate::error::{Error, Result};
use std::collections::BTreeMap;

#[derive(Debug, Clone, PartialEq)]
pub struct StaSummary {
    pub clocks: u64,
    pub endpoints: u64,
    /// Worst setup and hold slack, ns.
    pub setup_wns_ns: f64,
    pub hold_wns_ns: f64,
    pub max_slew_violations: u64,
    pub max_capacitance_violations: u64,
    pub max_fanout_violations: u64,
    /// Slack of the worst pin of each limit check (ns, pF, fanout).
    pub max_slew_slack: f64,
    pub max_capacitance_slack: f64,
    pub max_fanout_slack: f64,
    /// The design's worst transition (ns), load (pF) and fanout: limit minus slack at the worst pin.
    pub worst_slew_ns: f64,
    pub worst_capacitance_pf: f64,
    pub worst_fanout: f64,
}

/// Reads the summary lines of the STA output.
pub fn parse(report: &str) -> Result<StaSummary> {
    let mut v: BTreeMap<&str, &str> = BTreeMap::new();
    for line in report.lines() {
        let mut w = line.split_whitespace();
        if w.next() == Some("skaff_sta")
            && let (Some(k), Some(x)) = (w.next(), w.next())
        {
            v.insert(k, x);
        }
    }
    let num = |k: &str| -> Result<f64> {
        let s = v.get(k).ok_or_else(|| Error::Tool(format!("STA report lacks skaff_sta {k}")))?;
        s.parse::<f64>().map_err(|_| Error::Tool(format!("STA report: {k} = '{s}' is not a number")))
    };
    let count = |k: &str| -> Result<u64> {
        let x = num(k)?;
        if x < 0.0 || x.fract() != 0.0 {
            return Err(Error::Tool(format!("STA report: {k} = {x} is not a count")));
        }
        Ok(x as u64)
    };
    Ok(StaSummary {
        clocks: count("clocks")?,
        endpoints: count("setup_endpoints")?,
        // sta::worst_slack_cmd gives seconds.
        setup_wns_ns: num("setup_wns")? * 1e9,
        hold_wns_ns: num("hold_wns")? * 1e9,
        max_slew_violations: count("max_slew_violations")?,
        max_capacitance_violations: count("max_capacitance_violations")?,
        max_fanout_violations: count("max_fanout_violations")?,
        max_slew_slack: num("max_slew_slack")?,
        max_capacitance_slack: num("max_capacitance_slack")?,
        max_fanout_slack: num("max_fanout_slack")?,
        worst_slew_ns: num("max_slew_limit")? - num("max_slew_slack")?,
        worst_capacitance_pf: num("max_capacitance_limit")? - num("max_capacitance_slack")?,
        worst_fanout: num("max_fanout_limit")? - num("max_fanout_slack")?,
    })
}

/// Every violation, one line each (empty: the block meets timing and limits).
pub fn violations(s: &StaSummary) -> Vec<String> {
    let mut v = Vec::new();
    if s.clocks == 0 {
        v.push("no clock defined".into());
    }
    if s.endpoints == 0 {
        v.push("no timing endpoint".into());
    }
    // An unconstrained design reports an infinite slack: that is no pass.
    for (name, slack) in [("setup", s.setup_wns_ns), ("hold", s.hold_wns_ns)] {
        if !slack.is_finite() || slack.abs() > 1e6 {
            v.push(format!("{name}: no path timed (slack {slack})"));
        } else if slack < 0.0 {
            v.push(format!("{name} slack {slack:.4} ns < 0"));
        }
    }
    // The violation counts of OpenSTA pass a pin a hair over its limit (seen: slack -0.3 fF,
    // count 0), so the worst slack of each check is read as well.
    for (name, n, slack) in [
        ("max transition", s.max_slew_violations, s.max_slew_slack),
        ("max capacitance", s.max_capacitance_violations, s.max_capacitance_slack),
        ("max fanout", s.max_fanout_violations, s.max_fanout_slack),
    ] {
        if n > 0 || slack < 0.0 {
            v.push(format!("{name}: {n} violation(s), worst slack {slack}"));
        }
    }
    v
}

#[cfg(test)]
mod tests {
    use super::*;
    const OK: &str = "x\nskaff_sta clocks 1\nskaff_sta setup_endpoints 17\nskaff_sta setup_wns 7.35e-9\nskaff_sta hold_wns 2.1e-10\nskaff_sta max_slew_violations 0\nskaff_sta max_capacitance_violations 0\nskaff_sta max_fanout_violations 0\nskaff_sta max_slew_slack 2.357\nskaff_sta max_slew_limit 2.5074\nskaff_sta max_capacitance_slack 0.27\nskaff_sta max_capacitance_limit 0.3\nskaff_sta max_fanout_slack 4.0\nskaff_sta max_fanout_limit 8.0\n";

    #[test]
    fn clean_report_passes_and_each_miss_fails() {
        let s = parse(OK).unwrap();
        assert!((s.setup_wns_ns - 7.35).abs() < 1e-9);
        assert!((s.worst_slew_ns - 0.1504).abs() < 1e-9 && (s.worst_capacitance_pf - 0.03).abs() < 1e-9 && s.worst_fanout == 4.0);
        assert!(violations(&s).is_empty());
        for (from, to) in [
            ("setup_wns 7.35e-9", "setup_wns -1e-12"),
            ("hold_wns 2.1e-10", "hold_wns -1e-12"),
            ("max_slew_violations 0", "max_slew_violations 1"),
            ("max_capacitance_violations 0", "max_capacitance_violations 1"),
            ("max_fanout_violations 0", "max_fanout_violations 1"),
            ("setup_endpoints 17", "setup_endpoints 0"),
            ("setup_wns 7.35e-9", "setup_wns 1e+30"),
            ("max_slew_slack 2.357", "max_slew_slack -0.001"),
            ("max_capacitance_slack 0.27", "max_capacitance_slack -0.0003"),
            ("max_fanout_slack 4.0", "max_fanout_slack -1"),
        ] {
            let s = parse(&OK.replace(from, to)).unwrap();
            assert_eq!(violations(&s).len(), 1, "{to}");
        }
        assert!(parse(&OK.replace("skaff_sta hold_wns 2.1e-10\n", "")).is_err());
    }
}
