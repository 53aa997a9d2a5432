//! The block's copies of the spec: the SDC (clock, delays, transitions, load, limits, derates)
//! and the corner-RC pairs of rc_corners.tcl, each compared with spec [block].

use crate::error::{Error, Result};
use crate::spec::Spec;
use std::collections::BTreeMap;
use std::path::Path;

/// The values an SDC carries, by the [block] key they copy.
pub fn sdc_values(sdc: &str) -> Result<BTreeMap<String, String>> {
    let mut vars: BTreeMap<String, String> = BTreeMap::new();
    let mut out: BTreeMap<String, String> = BTreeMap::new();
    let mut put = |key: &str, value: String| -> Result<()> {
        if out.insert(key.to_string(), value).is_some() {
            return Err(Error::Input(format!("SDC sets {key} twice")));
        }
        Ok(())
    };
    for raw in sdc.lines() {
        let line = raw.split('#').next().unwrap_or("").trim();
        if line.is_empty() {
            continue;
        }
        let words: Vec<String> = line
            .split_whitespace()
            .map(|w| match w.strip_prefix('$') {
                Some(name) => vars.get(name).cloned().unwrap_or_else(|| w.to_string()),
                None => w.to_string(),
            })
            .collect();
        let after = |flag: &str| words.iter().position(|w| w == flag).and_then(|i| words.get(i + 1)).cloned();
        let first_number = || words.iter().skip(1).find(|w| w.parse::<f64>().is_ok()).cloned();
        let number = |what: &str| first_number().ok_or_else(|| Error::Input(format!("SDC: {what} without a number: {line}")));
        match words[0].as_str() {
            "set" if words.len() >= 3 && !words[2].starts_with('[') => {
                vars.insert(words[1].clone(), words[2].clone());
            }
            "create_clock" => {
                put("period_ns", after("-period").ok_or_else(|| Error::Input(format!("SDC: create_clock without -period: {line}")))?)?;
                let port = line
                    .split("get_ports")
                    .nth(1)
                    .map(|s| s.trim_matches(|c: char| c == ']' || c == '{' || c == '}' || c.is_whitespace()).to_string())
                    .ok_or_else(|| Error::Input(format!("SDC: create_clock without get_ports: {line}")))?;
                let port = port.strip_prefix('$').map(|v| vars.get(v).cloned().unwrap_or(port.clone())).unwrap_or(port.clone());
                put("clock_port", port)?;
            }
            "set_clock_uncertainty" => put("clock_uncertainty_ns", number("set_clock_uncertainty")?)?,
            "set_clock_transition" => put("clock_transition_ns", number("set_clock_transition")?)?,
            "set_input_delay" => put("input_delay_ns", number("set_input_delay")?)?,
            "set_output_delay" => put("output_delay_ns", number("set_output_delay")?)?,
            "set_input_transition" => put("input_transition_ns", number("set_input_transition")?)?,
            "set_load" => put("output_load_pf", number("set_load")?)?,
            "set_max_transition" => put("max_transition_ns", number("set_max_transition")?)?,
            "set_max_capacitance" => put("max_capacitance_pf", number("set_max_capacitance")?)?,
            "set_max_fanout" => put("max_fanout", number("set_max_fanout")?)?,
            "set_timing_derate" => {
                let key = if words.iter().any(|w| w == "-late") {
                    "derate_late"
                } else if words.iter().any(|w| w == "-early") {
                    "derate_early"
                } else {
                    return Err(Error::Input(format!("SDC: set_timing_derate without -early or -late: {line}")));
                };
                put(key, number("set_timing_derate")?)?;
            }
            _ => {}
        }
    }
    Ok(out)
}

/// The [block] keys the SDC must carry.
pub const SDC_KEYS: &[&str] = &[
    "clock_port",
    "period_ns",
    "clock_uncertainty_ns",
    "clock_transition_ns",
    "input_delay_ns",
    "output_delay_ns",
    "input_transition_ns",
    "output_load_pf",
    "max_transition_ns",
    "max_capacitance_pf",
    "max_fanout",
    "derate_late",
    "derate_early",
];

/// The corner-RC pairs of rc_corners.tcl (`set ::skaff_corner_rc [dict create name scale ...]`)
/// and the corner a single-corner run stands for.
pub fn rc_corner_values(tcl: &str) -> Result<(BTreeMap<String, f64>, String)> {
    let start = tcl.find("skaff_corner_rc [dict create").ok_or_else(|| Error::Input("rc_corners.tcl: no 'skaff_corner_rc [dict create'".into()))?;
    let body = &tcl[start + "skaff_corner_rc [dict create".len()..];
    let end = body.find(']').ok_or_else(|| Error::Input("rc_corners.tcl: dict create not closed".into()))?;
    let words: Vec<&str> = body[..end].split_whitespace().filter(|w| *w != "\\").collect();
    if !words.len().is_multiple_of(2) {
        return Err(Error::Input("rc_corners.tcl: odd number of words in the corner dict".into()));
    }
    let mut m = BTreeMap::new();
    for pair in words.chunks(2) {
        let scale: f64 = pair[1].parse().map_err(|_| Error::Input(format!("rc_corners.tcl: scale of {} is not a number", pair[0])))?;
        if m.insert(pair[0].to_string(), scale).is_some() {
            return Err(Error::Input(format!("rc_corners.tcl: corner {} twice", pair[0])));
        }
    }
    let flow = tcl
        .lines()
        .find_map(|l| l.trim().strip_prefix("set ::skaff_flow_corner "))
        .map(|s| s.trim().to_string())
        .ok_or_else(|| Error::Input("rc_corners.tcl: no skaff_flow_corner".into()))?;
    Ok((m, flow))
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs()).max(1.0)
}

/// Every difference between the block's copies and the spec, one line each (empty: all equal).
pub fn compare(spec: &Spec, sdc: &str, rc_tcl: &str) -> Result<Vec<String>> {
    let mut diffs = Vec::new();
    let values = sdc_values(sdc)?;
    for key in SDC_KEYS {
        let Some(got) = values.get(*key) else {
            diffs.push(format!("SDC lacks {key}"));
            continue;
        };
        if *key == "clock_port" {
            let want = spec.block_str(key)?;
            if *got != want {
                diffs.push(format!("SDC {key} = {got}, spec {want}"));
            }
            continue;
        }
        let want = spec.block_f64(key)?;
        match got.parse::<f64>() {
            Ok(v) if same(v, want) => {}
            _ => diffs.push(format!("SDC {key} = {got}, spec {want}")),
        }
    }
    let (rc, flow) = rc_corner_values(rc_tcl)?;
    let want = spec.block_corner_rc()?;
    for (corner, scale) in &want {
        match rc.get(corner) {
            None => diffs.push(format!("rc_corners.tcl lacks corner {corner}")),
            Some(v) if !same(*v, *scale) => diffs.push(format!("rc_corners.tcl {corner} = {v}, spec {scale}")),
            _ => {}
        }
    }
    for corner in rc.keys() {
        if !want.contains_key(corner) {
            diffs.push(format!("rc_corners.tcl has corner {corner}, the spec does not"));
        }
    }
    if !want.contains_key(&flow) {
        diffs.push(format!("rc_corners.tcl flow corner {flow} is not a spec corner-RC pair"));
    }
    Ok(diffs)
}

/// Reads block/constraint.sdc and block/rc_corners.tcl under `block_dir` and compares them.
pub fn compare_dir(spec: &Spec, block_dir: &Path) -> Result<Vec<String>> {
    let read = |name: &str| {
        let p = block_dir.join(name);
        std::fs::read_to_string(&p).map_err(|e| Error::Input(format!("{}: {e}", p.display())))
    };
    compare(spec, &read("constraint.sdc")?, &read("rc_corners.tcl")?)
}
