//! The verdict on the block's OpenSTA runs (block/scripts/sta.tcl), one a timing corner: their
//! `skaff_sta <name> <value>` lines. Any setup or hold violation, any max transition, capacitance
//! or fanout violation, or a run that timed nothing fails, and names its corner; so does a
//! corner without a report, a report of another corner, or a report that does not parse.

use crate::error::{Error, Result};
use std::collections::BTreeMap;

#[derive(Debug, Clone, PartialEq)]
pub struct StaSummary {
    /// The corner the run says it timed (STA_CORNER).
    pub corner: String,
    pub clocks: u64,
    pub endpoints: u64,
    /// Worst setup and hold slack, ns.
    pub setup_wns_ns: f64,
    pub hold_wns_ns: f64,
    /// Total negative setup and hold slack, ns (0 when none is negative).
    pub setup_tns_ns: f64,
    pub hold_tns_ns: f64,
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
            && v.insert(k, x).is_some()
        {
            return Err(Error::Tool(format!("STA report gives skaff_sta {k} twice")));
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
    for k in ["setup_tns", "hold_tns"] {
        if num(k)? > 0.0 {
            return Err(Error::Tool(format!("STA report: {k} = {} is positive, not a total negative slack", num(k)?)));
        }
    }
    Ok(StaSummary {
        corner: v.get("corner").ok_or_else(|| Error::Tool("STA report lacks skaff_sta corner".into()))?.to_string(),
        clocks: count("clocks")?,
        endpoints: count("setup_endpoints")?,
        // sta::worst_slack_cmd gives seconds.
        setup_wns_ns: num("setup_wns")? * 1e9,
        hold_wns_ns: num("hold_wns")? * 1e9,
        setup_tns_ns: num("setup_tns")? * 1e9,
        hold_tns_ns: num("hold_tns")? * 1e9,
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

/// The runs of every timing corner, in the order given: each report parsed and labelled.
#[derive(Debug, Clone)]
pub struct Corners {
    pub runs: Vec<StaSummary>,
}

/// Reads one report a corner: `reports` holds (corner, report name, report text). Every corner of
/// `want` needs exactly one report, no other corner may come, and each report must say it timed
/// the corner it is given for (a swapped file fails). Errors name the corner and the report.
pub fn read_corners(reports: &[(String, String, String)], want: &[String]) -> Result<Corners> {
    let mut runs: Vec<StaSummary> = Vec::new();
    for (corner, name, text) in reports {
        if !want.contains(corner) {
            return Err(Error::Input(format!("STA corner {corner} ({name}) is not a timing corner of the block (spec [block] corner_rc: {})", want.join(", "))));
        }
        if runs.iter().any(|r| &r.corner == corner) {
            return Err(Error::Input(format!("STA corner {corner} given twice ({name})")));
        }
        let s = parse(text).map_err(|e| Error::Tool(format!("{corner} ({name}): {e}")))?;
        if &s.corner != corner {
            return Err(Error::Tool(format!("{corner} ({name}): the report timed corner {}", s.corner)));
        }
        runs.push(s);
    }
    let missing: Vec<&str> = want.iter().filter(|c| !runs.iter().any(|r| &&r.corner == c)).map(String::as_str).collect();
    if !missing.is_empty() {
        return Err(Error::Input(format!("no STA report for corner(s) {}", missing.join(", "))));
    }
    Ok(Corners { runs })
}

/// A figure's worst corner and value.
#[derive(Debug, Clone, PartialEq)]
pub struct Worst {
    pub corner: String,
    pub value: f64,
}

impl Corners {
    /// Every violation of every corner, each line naming its corner (empty: all corners pass).
    pub fn violations(&self) -> Vec<String> {
        self.runs.iter().flat_map(|r| violations(r).into_iter().map(move |v| format!("{}: {v}", r.corner))).collect()
    }

    /// The corners with at least one violation.
    pub fn failing(&self) -> Vec<&str> {
        self.runs.iter().filter(|r| !violations(r).is_empty()).map(|r| r.corner.as_str()).collect()
    }

    /// The least value of `f` over the corners (the worst slack); the first corner on a tie.
    pub fn least(&self, f: impl Fn(&StaSummary) -> f64) -> Worst {
        self.pick(f, |a, b| a < b)
    }

    /// The greatest value of `f` over the corners (the worst transition, load, fanout).
    pub fn most(&self, f: impl Fn(&StaSummary) -> f64) -> Worst {
        self.pick(f, |a, b| a > b)
    }

    fn pick(&self, f: impl Fn(&StaSummary) -> f64, better: impl Fn(f64, f64) -> bool) -> Worst {
        let mut w = Worst { corner: String::new(), value: f64::NAN };
        for r in &self.runs {
            let v = f(r);
            if w.corner.is_empty() || better(v, w.value) {
                w = Worst { corner: r.corner.clone(), value: v };
            }
        }
        w
    }

    /// The worst of each figure over the corners, by name: slacks least, limits' values most.
    pub fn worst(&self) -> Vec<(&'static str, Worst)> {
        vec![
            ("setup WNS ns", self.least(|s| s.setup_wns_ns)),
            ("setup TNS ns", self.least(|s| s.setup_tns_ns)),
            ("hold WNS ns", self.least(|s| s.hold_wns_ns)),
            ("hold TNS ns", self.least(|s| s.hold_tns_ns)),
            ("transition ns", self.most(|s| s.worst_slew_ns)),
            ("capacitance pF", self.most(|s| s.worst_capacitance_pf)),
            ("fanout", self.most(|s| s.worst_fanout)),
        ]
    }

    /// A Markdown table, one row a corner, then the worst of each figure over the corners.
    pub fn table(&self) -> String {
        let mut t = String::from("| corner | setup WNS ns | setup TNS ns | hold WNS ns | hold TNS ns | max transition ns | max load pF | max fanout | endpoints |\n|---|---|---|---|---|---|---|---|---|\n");
        for r in &self.runs {
            t += &format!(
                "| {} | {:.4} | {:.4} | {:.4} | {:.4} | {:.4} | {:.5} | {} | {} |\n",
                r.corner, r.setup_wns_ns, r.setup_tns_ns, r.hold_wns_ns, r.hold_tns_ns, r.worst_slew_ns, r.worst_capacitance_pf, r.worst_fanout, r.endpoints
            );
        }
        let worst: Vec<String> = self.worst().into_iter().map(|(name, w)| format!("{name} {:.5} ({})", w.value, w.corner)).collect();
        t + &format!("worst over corners: {}\n", worst.join(", "))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    const OK: &str = "x\nskaff_sta corner tt_1p20V_25C\nskaff_sta clocks 1\nskaff_sta setup_tns 0.0\nskaff_sta hold_tns 0.0\nskaff_sta setup_endpoints 17\nskaff_sta setup_wns 7.35e-9\nskaff_sta hold_wns 2.1e-10\nskaff_sta max_slew_violations 0\nskaff_sta max_capacitance_violations 0\nskaff_sta max_fanout_violations 0\nskaff_sta max_slew_slack 2.357\nskaff_sta max_slew_limit 2.5074\nskaff_sta max_capacitance_slack 0.27\nskaff_sta max_capacitance_limit 0.3\nskaff_sta max_fanout_slack 4.0\nskaff_sta max_fanout_limit 8.0\n";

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
        assert!(parse(&OK.replace("skaff_sta corner tt_1p20V_25C\n", "")).unwrap_err().to_string().contains("corner"));
        assert!(parse(&OK.replace("setup_tns 0.0", "setup_tns 1e-12")).unwrap_err().to_string().contains("setup_tns"));
        assert!(parse(&format!("{OK}skaff_sta hold_wns 1e-9\n")).unwrap_err().to_string().contains("hold_wns twice"));
        assert!((parse(&OK.replace("hold_tns 0.0", "hold_tns -3e-11")).unwrap().hold_tns_ns + 0.03).abs() < 1e-12);
    }

    const CORNERS: [&str; 3] = ["tt_1p20V_25C", "ss_1p08V_125C", "ff_1p32V_m40C"];

    /// A report of `corner` from OK with `edits` applied.
    fn report(corner: &str, edits: &[(&str, &str)]) -> (String, String, String) {
        let mut t = OK.replace("corner tt_1p20V_25C", &format!("corner {corner}"));
        for (from, to) in edits {
            assert!(t.contains(from), "{from}");
            t = t.replace(from, to);
        }
        (corner.to_string(), format!("{corner}.txt"), t)
    }

    fn want() -> Vec<String> {
        CORNERS.iter().map(|c| c.to_string()).collect()
    }

    #[test]
    fn each_corner_is_judged_and_named() {
        let all: Vec<_> = CORNERS.iter().map(|c| report(c, &[])).collect();
        let c = read_corners(&all, &want()).unwrap();
        assert!(c.violations().is_empty() && c.failing().is_empty());
        // One corner's hold fails: that corner alone is named.
        let mut one = all.clone();
        one[2] = report(CORNERS[2], &[("hold_wns 2.1e-10", "hold_wns -1e-12"), ("hold_tns 0.0", "hold_tns -1e-12")]);
        let c = read_corners(&one, &want()).unwrap();
        assert_eq!(c.failing(), vec!["ff_1p32V_m40C"]);
        let v = c.violations();
        assert!(v.len() == 1 && v[0].starts_with("ff_1p32V_m40C: hold slack"), "{v:?}");
        // A missing corner, a corner twice, an unknown corner, a swapped file, a garbled report.
        let e = read_corners(&all[..2], &want()).unwrap_err().to_string();
        assert!(e.contains("no STA report for corner(s) ff_1p32V_m40C"), "{e}");
        let e = read_corners(&[all[0].clone(), all[1].clone(), all[1].clone()], &want()).unwrap_err().to_string();
        assert!(e.contains("ss_1p08V_125C given twice"), "{e}");
        let mut unknown = all.clone();
        unknown.push(report("tt_0p30V_25C", &[]));
        assert!(read_corners(&unknown, &want()).unwrap_err().to_string().contains("tt_0p30V_25C"));
        let mut swapped = all.clone();
        swapped[1].2 = all[2].2.clone();
        let e = read_corners(&swapped, &want()).unwrap_err().to_string();
        assert!(e.contains("ss_1p08V_125C (ss_1p08V_125C.txt): the report timed corner ff_1p32V_m40C"), "{e}");
        let mut garbled = all.clone();
        garbled[0].2 = garbled[0].2.replace("skaff_sta setup_wns 7.35e-9", "skaff_sta setup_wns seven");
        let e = read_corners(&garbled, &want()).unwrap_err().to_string();
        assert!(e.contains("tt_1p20V_25C (tt_1p20V_25C.txt)") && e.contains("setup_wns"), "{e}");
    }

    /// Every worst over corners on unequal values, in both orders: a min taken for a max (or the
    /// corner of the other value) fails.
    #[test]
    fn worst_over_corners_takes_the_right_end_in_either_order() {
        let low = report(CORNERS[1], &[
            ("setup_wns 7.35e-9", "setup_wns -1e-9"),
            ("setup_tns 0.0", "setup_tns -2e-9"),
            ("hold_wns 2.1e-10", "hold_wns -1e-11"),
            ("hold_tns 0.0", "hold_tns -3e-9"),
            ("max_slew_slack 2.357", "max_slew_slack 1.0"),
            ("max_capacitance_slack 0.27", "max_capacitance_slack 0.2"),
            ("max_fanout_slack 4.0", "max_fanout_slack 1.0"),
        ]);
        let high = report(CORNERS[2], &[]);
        // (name, worst value, held by `low`)
        let expect = [
            ("setup WNS ns", -1.0),
            ("setup TNS ns", -2.0),
            ("hold WNS ns", -0.01),
            ("hold TNS ns", -3.0),
            ("transition ns", 1.5074),
            ("capacitance pF", 0.1),
            ("fanout", 7.0),
        ];
        for order in [[low.clone(), high.clone()], [high.clone(), low.clone()]] {
            let c = read_corners(&order, &want()[1..]).unwrap();
            let w = c.worst();
            assert_eq!(w.len(), expect.len());
            for ((name, got), (want_name, value)) in w.iter().zip(expect) {
                assert_eq!(*name, want_name);
                assert!(got.corner == CORNERS[1] && (got.value - value).abs() < 1e-9, "{name}: {got:?}, want {value} at {}", CORNERS[1]);
            }
            assert!(c.table().contains("setup WNS ns -1.00000 (ss_1p08V_125C)"), "{}", c.table());
        }
    }
}
