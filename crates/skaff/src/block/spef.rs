//! A timing corner's parasitics: the routed block's SPEF (ORFS 6_final.spef, OpenRCX with the
//! platform's rules) with every resistance and capacitance times the corner's scale from the spec
//! ([block] corner_rc), as rc_corners.tcl scales the platform's layer and wire RC in the flow.
//! Units are kept; only the values of *D_NET totals, *CAP and *RES change. A line this reader
//! does not know is an error naming it, never copied through unscaled.

use crate::error::{Error, Result};
use crate::spec::Spec;

/// The RC scale of a timing corner (spec [block] corner_rc).
pub fn corner_scale(spec: &Spec, corner: &str) -> Result<f64> {
    let rc = spec.block_corner_rc()?;
    rc.get(corner).copied().ok_or_else(|| {
        Error::Input(format!("corner '{corner}' has no RC scale in spec [block] corner_rc (known: {})", rc.keys().cloned().collect::<Vec<_>>().join(", ")))
    })
}

/// The header keywords copied as they are (IEEE 1481 header and power/ground net lists).
const HEADER: &[&str] = &[
    "*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT",
    "*R_UNIT", "*L_UNIT", "*POWER_NETS", "*GROUND_NETS",
];

#[derive(Clone, Copy, PartialEq)]
enum Section {
    Header,
    NameMap,
    Ports,
    /// Between nets.
    Nets,
    /// Inside a *D_NET, before its first part.
    Net,
    Conn,
    Cap,
    Res,
}

/// Summary of a scaled SPEF.
#[derive(Debug, Clone, PartialEq)]
pub struct Scaled {
    pub text: String,
    pub nets: usize,
    /// Sum of the *D_NET totals before and after (in the file's C_UNIT).
    pub total_cap_in: f64,
    pub total_cap_out: f64,
}

/// `spef` with every resistance and capacitance times `scale`; `name` (the file) goes into errors.
pub fn scale(spef: &str, scale: f64, name: &str) -> Result<Scaled> {
    if !scale.is_finite() || scale <= 0.0 {
        return Err(Error::Input(format!("SPEF scale {scale} is not a positive number")));
    }
    let mut out = String::with_capacity(spef.len() + spef.len() / 8);
    let mut sec = Section::Header;
    let (mut nets, mut total_in, mut total_out) = (0usize, 0.0, 0.0);
    let (mut c_unit, mut r_unit, mut first) = (false, false, true);
    let mut net_line = 0;
    for (i, raw) in spef.lines().enumerate() {
        let n = i + 1;
        let bad = |what: &str| Error::Input(format!("{name} line {n}: {what}: '{raw}'"));
        let w: Vec<&str> = raw.split_whitespace().collect();
        // A value of the line, times the scale (a min:typ:max triplet is not read: error).
        let scaled = |s: &str| -> Result<String> {
            match s.parse::<f64>() {
                Ok(v) if v.is_finite() && v >= 0.0 => Ok(format!("{}", v * scale)),
                _ => Err(bad(&format!("'{s}' is not a non-negative number"))),
            }
        };
        if first {
            if w.is_empty() {
                continue;
            }
            if w[0] != "*SPEF" {
                return Err(bad("not a SPEF file (no *SPEF header)"));
            }
            first = false;
        }
        if w.is_empty() {
            out.push_str(raw);
            out.push('\n');
            continue;
        }
        let key = w[0];
        let line = match (sec, key) {
            (Section::Header, k) if HEADER.contains(&k) => {
                c_unit |= k == "*C_UNIT";
                r_unit |= k == "*R_UNIT";
                raw.to_string()
            }
            (Section::Header | Section::NameMap | Section::Ports | Section::Nets, "*NAME_MAP" | "*PORTS" | "*D_NET") if !(c_unit && r_unit) => {
                return Err(bad("*C_UNIT or *R_UNIT missing before the nets"));
            }
            (Section::Header, "*NAME_MAP") if w.len() == 1 => {
                sec = Section::NameMap;
                raw.to_string()
            }
            (Section::Header | Section::NameMap, "*PORTS") if w.len() == 1 => {
                sec = Section::Ports;
                raw.to_string()
            }
            (Section::NameMap, k) if w.len() == 2 && k.len() > 1 && k[1..].bytes().all(|b| b.is_ascii_digit()) => raw.to_string(),
            (Section::Ports, _) if w.len() == 2 && !key.starts_with('*') && ["I", "O", "B"].contains(&w[1]) => raw.to_string(),
            (Section::Header | Section::NameMap | Section::Ports | Section::Nets, "*D_NET") if w.len() == 3 => {
                let total: f64 = w[2].parse().map_err(|_| bad("net total is not a number"))?;
                let s = scaled(w[2])?;
                total_in += total;
                total_out += total * scale;
                nets += 1;
                net_line = n;
                sec = Section::Net;
                format!("*D_NET {} {s}", w[1])
            }
            (Section::Net | Section::Conn | Section::Cap | Section::Res, "*CONN" | "*CAP" | "*RES") if w.len() == 1 => {
                sec = match key {
                    "*CONN" => Section::Conn,
                    "*CAP" => Section::Cap,
                    _ => Section::Res,
                };
                raw.to_string()
            }
            (Section::Net | Section::Conn | Section::Cap | Section::Res, "*END") if w.len() == 1 => {
                sec = Section::Nets;
                raw.to_string()
            }
            // Connections: *P port dir, or *I inst:pin dir with an optional *D cell. A pin load
            // (*L) or coordinates (*C) are not expected from OpenRCX and are refused.
            (Section::Conn, "*P" | "*I") if (w.len() == 3 || (w.len() == 5 && w[3] == "*D")) && ["I", "O", "B"].contains(&w[2]) => raw.to_string(),
            // Ground capacitance (id node value) or coupling capacitance (id node node value).
            (Section::Cap, k) if (w.len() == 3 || w.len() == 4) && k.parse::<u64>().is_ok() => {
                let mut v: Vec<String> = w.iter().map(|s| s.to_string()).collect();
                let last = v.len() - 1;
                v[last] = scaled(w[last])?;
                v.join(" ")
            }
            (Section::Res, k) if w.len() == 4 && k.parse::<u64>().is_ok() => format!("{} {} {} {}", w[0], w[1], w[2], scaled(w[3])?),
            _ => return Err(bad("not a SPEF line this step reads (IEEE 1481 header, *NAME_MAP, *PORTS, *D_NET with *CONN, *CAP, *RES, *END)")),
        };
        out.push_str(&line);
        out.push('\n');
    }
    if first {
        return Err(Error::Input(format!("{name}: empty, not a SPEF file")));
    }
    if sec != Section::Nets && sec != Section::Header && sec != Section::NameMap && sec != Section::Ports {
        return Err(Error::Input(format!("{name}: the *D_NET of line {net_line} has no *END")));
    }
    if nets == 0 {
        return Err(Error::Input(format!("{name}: no *D_NET")));
    }
    Ok(Scaled { text: out, nets, total_cap_in: total_in, total_cap_out: total_out })
}

#[cfg(test)]
mod tests {
    use super::*;

    const SPEF: &str = "*SPEF \"ieee 1481-1999\"\n*DESIGN \"t\"\n*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n*NAME_MAP\n*1 clk\n*2 n\\[1\\]\n\n*PORTS\nclk I\n\n\
*D_NET *1 0.005\n*CONN\n*P clk I\n*I *164:A I *D sg13g2_buf_2\n*CAP\n1 clk 0.001\n2 *1:12 *2:8 0.0002\n*RES\n1 clk *1:12 49.5 \n2 *1:12 *164:A 20\n*END\n\n\
*D_NET *2 0.003\n*CONN\n*I *93:D I *D skaff_dfr_1\n*CAP\n1 *93:D 0\n*RES\n1 *93:D *2:8 40\n*END\n";

    /// The values of each *D_NET, *CAP and *RES line in file order.
    fn values(s: &str) -> Vec<f64> {
        let mut v = Vec::new();
        let mut in_part = false;
        for l in s.lines() {
            let w: Vec<&str> = l.split_whitespace().collect();
            match w.first().copied() {
                Some("*D_NET") => v.push(w[2].parse().unwrap()),
                Some("*CAP" | "*RES") => in_part = true,
                Some(k) if k.starts_with('*') => in_part = false,
                Some(_) if in_part => v.push(w.last().unwrap().parse().unwrap()),
                _ => {}
            }
        }
        v
    }

    #[test]
    fn every_value_is_scaled_and_units_kept() {
        let s = scale(SPEF, 2.0, "t.spef").unwrap();
        assert_eq!(s.nets, 2);
        let (a, b) = (values(SPEF), values(&s.text));
        assert_eq!(a.len(), 8);
        assert_eq!(a.len(), b.len());
        for (x, y) in a.iter().zip(&b) {
            assert!((y - 2.0 * x).abs() <= 1e-12 * x.abs(), "{x} -> {y}");
        }
        assert!((s.total_cap_out - 0.016).abs() < 1e-12 && (s.total_cap_in - 0.008).abs() < 1e-12);
        for unit in ["*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY"] {
            assert!(s.text.lines().any(|l| l == unit), "{unit}");
        }
        // Every other line as it was: names, connections, the coupling pair.
        assert!(s.text.contains("*I *164:A I *D sg13g2_buf_2\n") && s.text.contains("2 *1:12 *2:8 0.0004\n") && s.text.contains("*2 n\\[1\\]\n"));
        assert_eq!(s.text.lines().count(), SPEF.lines().count());
    }

    #[test]
    fn garbled_lines_are_named() {
        for (from, to, named) in [
            ("1 clk 0.001", "1 clk 0.001:0.002:0.003", "line 20"),
            ("1 clk *1:12 49.5 ", "1 clk *1:12", "line 23"),
            ("2 *1:12 *164:A 20", "2 *1:12 *164:A -20", "line 24"),
            ("*D_NET *2 0.003", "*R_NET *2 0.003", "line 27"),
            ("*I *93:D I *D skaff_dfr_1", "*I *93:D I *L 0.002", "line 29"),
            ("*C_UNIT 1 PF", "*C_UNIT 1 PF\n*FOO", "line 5"),
            ("clk I\n", "clk X\n", "line 13"),
        ] {
            let bad = SPEF.replace(from, to);
            assert_ne!(bad, SPEF);
            let e = scale(&bad, 1.1, "t.spef").unwrap_err().to_string();
            assert!(e.contains(&format!("t.spef {named}")), "{to}: {e}");
        }
        let e = scale(&SPEF.replace("*END\n\n*D_NET *2", "\n*D_NET *2"), 1.1, "t.spef").unwrap_err().to_string();
        assert!(e.contains("line 26"), "{e}");
        let e = scale(&SPEF[..SPEF.len() - 5], 1.1, "t.spef").unwrap_err().to_string();
        assert!(e.contains("no *END"), "{e}");
        assert!(scale("", 1.1, "t.spef").unwrap_err().to_string().contains("empty"));
        assert!(scale("*SPEF x\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n", 1.1, "t.spef").unwrap_err().to_string().contains("no *D_NET"));
        assert!(scale(&SPEF.replace("*R_UNIT 1 OHM\n", ""), 1.1, "t.spef").unwrap_err().to_string().contains("*R_UNIT missing"));
        assert!(scale("Hello\n", 1.1, "t.spef").unwrap_err().to_string().contains("no *SPEF header"));
        assert!(scale(SPEF, 0.0, "t.spef").is_err() && scale(SPEF, f64::NAN, "t.spef").is_err());
    }

    /// The spec's pairs as issue 10 states them: ss 1.10, ff 0.90, tt 1.00. A scale read from the
    /// wrong corner (ss and ff swapped) fails here.
    #[test]
    fn corner_scales_are_the_specs_with_ss_above_ff() {
        let spec = Spec::load().unwrap();
        let s = |c| corner_scale(&spec, c).unwrap();
        assert_eq!((s("tt_1p20V_25C"), s("ss_1p08V_125C"), s("ff_1p32V_m40C")), (1.00, 1.10, 0.90));
        let cap = |c| values(&scale(SPEF, s(c), "t.spef").unwrap().text)[0];
        assert!(cap("ss_1p08V_125C") > cap("tt_1p20V_25C") && cap("tt_1p20V_25C") > cap("ff_1p32V_m40C"));
        assert!((cap("ss_1p08V_125C") - 0.0055).abs() < 1e-12 && (cap("ff_1p32V_m40C") - 0.0045).abs() < 1e-12);
        let e = corner_scale(&spec, "tt_0p30V_25C").unwrap_err().to_string();
        assert!(e.contains("tt_0p30V_25C") && e.contains("corner_rc"), "{e}");
    }
}
