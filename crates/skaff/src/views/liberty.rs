//! Liberty: one file a cell and corner (skaff_dfr_1__tt_0p30V_25C.lib), library
//! skaff_sg13g2_<corner>, units and thresholds from the spec. Also a small Liberty reader,
//! so that tests can compare committed and regenerated files figure by figure.

use crate::characterization::search::{Check, Search};
use crate::characterization::{Characterization, Roles, Table};
use crate::error::{Error, Result};
use crate::spec::Spec;
use std::fmt::Write;

const NS: f64 = 1e-9;
const PF: f64 = 1e-12;
/// Energy unit of internal power: capacitive_load_unit x voltage_unit^2 = pF V^2 = pJ.
const PJ: f64 = 1e-12;
const PW: f64 = 1e-12;

pub fn file_name(ch: &Characterization) -> String {
    liberty_file(&ch.cell, &ch.corner)
}

/// skaff_dfr_1__tt_0p30V_25C.lib for skaff_dfr_1 at tt_0p30V_25C.
pub fn liberty_file(cell_name: &str, corner: &str) -> String {
    format!("{cell_name}__{corner}.lib")
}

pub fn library_name(spec: &Spec, corner: &str) -> String {
    format!("{}_{corner}", spec.library.name)
}

/// Six significant digits, no exponent, trailing zeros dropped: the same figure always
/// prints the same way.
pub fn num(x: f64) -> String {
    // A figure not measured (a sample of the tables) shows as NaN, never as a number.
    if x.is_nan() {
        return "NaN".into();
    }
    if x == 0.0 || !x.is_finite() {
        return "0".into();
    }
    let mag = x.abs().log10().floor() as i32;
    let decimals = (5 - mag).clamp(0, 15) as usize;
    let mut s = format!("{x:.decimals$}");
    if s.contains('.') {
        while s.ends_with('0') {
            s.pop();
        }
        if s.ends_with('.') {
            s.pop();
        }
    }
    if s == "-0" {
        s = "0".into();
    }
    s
}

fn list(v: &[f64], unit: f64) -> String {
    v.iter().map(|x| num(x / unit)).collect::<Vec<_>>().join(", ")
}

/// A 2-D table; `units` divide index_1, index_2 and the values into the file's units.
fn table(out: &mut String, ind: &str, name: &str, template: &str, t: &Table, units: [f64; 3]) {
    let [iu1, iu2, vu] = units;
    let _ = writeln!(out, "{ind}{name} ({template}) {{");
    let _ = writeln!(out, "{ind}  index_1 (\"{}\");", list(&t.index_1, iu1));
    let _ = writeln!(out, "{ind}  index_2 (\"{}\");", list(&t.index_2, iu2));
    let _ = writeln!(out, "{ind}  values ( \\");
    for (i, row) in t.values.iter().enumerate() {
        let sep = if i + 1 < t.values.len() { ", \\" } else { " \\" };
        let _ = writeln!(out, "{ind}    \"{}\"{sep}", list(row, vu));
    }
    let _ = writeln!(out, "{ind}  );");
    let _ = writeln!(out, "{ind}}}");
}

/// A 1-D table: (index, its unit) and (values, their unit).
fn vector(out: &mut String, ind: &str, name: &str, template: &str, index: (&[f64], f64), v: (&[f64], f64)) {
    let ((index, iu), (v, vu)) = (index, v);
    let _ = writeln!(out, "{ind}{name} ({template}) {{");
    let _ = writeln!(out, "{ind}  index_1 (\"{}\");", list(index, iu));
    let _ = writeln!(out, "{ind}  values (\"{}\");", list(v, vu));
    let _ = writeln!(out, "{ind}}}");
}

/// The Liberty text of one characterization.
pub fn write(spec: &Spec, ch: &Characterization) -> Result<String> {
    let lib = &spec.liberty;
    let corner = spec.corner(&ch.corner)?;
    let axes = spec.corner_axes(&ch.corner)?;
    let cell_short = ch.cell.strip_prefix(&spec.library.cell_prefix).unwrap_or(&ch.cell);
    // Area: cell height x the drawn width (a fold widens a cell), or for a schematic netlist
    // the floorplan's sites x site width.
    let width_um = match ch.width_nm {
        Some(w) => w as f64 / 1000.0,
        None => crate::cells::width_sites(cell_short)? as f64 * spec.template.site_width_um,
    };
    let area = spec.template.cell_height_um * width_um;
    let name = library_name(spec, &ch.corner);
    if lib.time_unit != "1ns" || lib.cap_unit != "1pf" || lib.leakage_unit != "1pW" {
        return Err(Error::Input(format!("spec [liberty]: units {} {} {} are not the writer's 1ns 1pf 1pW", lib.time_unit, lib.cap_unit, lib.leakage_unit)));
    }
    let max_tran = *axes.delay_slew_ns.last().unwrap();
    let max_cap = *axes.delay_load_pf.last().unwrap();
    let mut o = String::new();
    let _ = writeln!(o, "/* {} at {}: characterized by skaff with ngspice ({}, {} V, {} C), netlist: {}. */", ch.cell, ch.corner, corner.models, num(ch.vdd), num(ch.temp_c), ch.netlist_origin);
    let _ = writeln!(o, "library ({name}) {{");
    let _ = writeln!(o, "  comment : \"SKAFF subthreshold flip-flop library for IHP SG13G2\";");
    let _ = writeln!(o, "  delay_model : table_lookup;");
    let _ = writeln!(o, "  time_unit : \"{}\";", lib.time_unit);
    let _ = writeln!(o, "  voltage_unit : \"1V\";");
    let _ = writeln!(o, "  current_unit : \"1uA\";");
    let _ = writeln!(o, "  pulling_resistance_unit : \"1kohm\";");
    let _ = writeln!(o, "  leakage_power_unit : \"{}\";", lib.leakage_unit);
    let _ = writeln!(o, "  capacitive_load_unit (1,pf);");
    for dir in ["rise", "fall"] {
        let _ = writeln!(o, "  input_threshold_pct_{dir} : {};", num(lib.delay_threshold_pct));
        let _ = writeln!(o, "  output_threshold_pct_{dir} : {};", num(lib.delay_threshold_pct));
        let _ = writeln!(o, "  slew_lower_threshold_pct_{dir} : {};", num(lib.slew_lower_pct));
        let _ = writeln!(o, "  slew_upper_threshold_pct_{dir} : {};", num(lib.slew_upper_pct));
    }
    let _ = writeln!(o, "  slew_derate_from_library : 1;");
    let _ = writeln!(o, "  nom_process : 1;");
    let _ = writeln!(o, "  nom_temperature : {};", num(ch.temp_c));
    let _ = writeln!(o, "  nom_voltage : {};", num(ch.vdd));
    let _ = writeln!(o, "  operating_conditions ({}) {{", ch.corner);
    let _ = writeln!(o, "    process : 1;");
    let _ = writeln!(o, "    temperature : {};", num(ch.temp_c));
    let _ = writeln!(o, "    voltage : {};", num(ch.vdd));
    let _ = writeln!(o, "  }}");
    let _ = writeln!(o, "  default_operating_conditions : {};", ch.corner);
    let _ = writeln!(o, "  default_max_transition : {};", num(max_tran));
    let _ = writeln!(o, "  default_max_capacitance : {};", num(max_cap));
    let _ = writeln!(o, "  default_fanout_load : 1;");
    let _ = writeln!(o, "  default_cell_leakage_power : 0;");
    let _ = writeln!(o, "  default_leakage_power_density : 0;");
    let _ = writeln!(o, "  default_input_pin_cap : 0;");
    let _ = writeln!(o, "  default_output_pin_cap : 0;");
    let _ = writeln!(o, "  default_inout_pin_cap : 0;");
    let ds = list(&axes.delay_slew_ns, 1.0);
    let dl = list(&axes.delay_load_pf, 1.0);
    let cs = list(&axes.constraint_slew_ns, 1.0);
    let _ = writeln!(o, "  lu_table_template (delay_7x7) {{\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n    index_1 (\"{ds}\");\n    index_2 (\"{dl}\");\n  }}");
    let _ = writeln!(o, "  power_lut_template (power_7x7) {{\n    variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;\n    index_1 (\"{ds}\");\n    index_2 (\"{dl}\");\n  }}");
    let _ = writeln!(o, "  power_lut_template (passive_power_7) {{\n    variable_1 : input_transition_time;\n    index_1 (\"{ds}\");\n  }}");
    let _ = writeln!(o, "  lu_table_template (constraint_4x4) {{\n    variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;\n    index_1 (\"{cs}\");\n    index_2 (\"{cs}\");\n  }}");
    let _ = writeln!(o, "  lu_table_template (mpw_4) {{\n    variable_1 : constrained_pin_transition;\n    index_1 (\"{cs}\");\n  }}");
    let _ = writeln!(o, "  cell ({}) {{", ch.cell);
    let _ = writeln!(o, "    area : {};", num(area));
    let _ = writeln!(o, "    cell_leakage_power : {};", num(ch.cell_leakage() / PW));
    for (when, w) in &ch.leakage {
        let _ = writeln!(o, "    leakage_power () {{\n      when : \"{when}\";\n      value : {};\n    }}", num(w / PW));
    }
    // The ff group from the function statement.
    let f = &ch.function;
    let _ = writeln!(o, "    ff ({},{}) {{", f.state.0, f.state.1);
    let _ = writeln!(o, "      next_state : \"{}\";", f.next_state);
    let _ = writeln!(o, "      clocked_on : \"{}\";", f.clocked_on);
    for (name, v) in [("clear", &f.clear), ("preset", &f.preset)] {
        if let Some(v) = v {
            let _ = writeln!(o, "      {name} : \"{v}\";");
        }
    }
    for (name, v) in [("clear_preset_var1", f.clear_preset_var1), ("clear_preset_var2", f.clear_preset_var2)] {
        if let Some(v) = v {
            // Quoted, as the kit's sg13g2_sdfbbp_1 writes them.
            let _ = writeln!(o, "      {name} : \"{v}\";");
        }
    }
    let _ = writeln!(o, "    }}");
    let i6 = "        ";
    let delay_units = [NS, PF, NS];
    // Outputs: the function, one timing group per arc (types and senses as the delay benches
    // showed them), internal power.
    for (pin, function) in &f.outputs {
        let _ = writeln!(o, "    pin ({pin}) {{\n      direction : output;\n      function : \"{function}\";\n      max_capacitance : {};", num(max_cap));
        for a in ch.delay_arcs.iter().filter(|a| a.output == *pin) {
            let _ = writeln!(o, "      timing () {{\n        related_pin : \"{}\";\n        timing_sense : {};\n        timing_type : {};", a.related, a.timing_sense, a.timing_type);
            if let Some((d, t)) = &a.rise {
                table(&mut o, i6, "cell_rise", "delay_7x7", d, delay_units);
                table(&mut o, i6, "rise_transition", "delay_7x7", t, delay_units);
            }
            if let Some((d, t)) = &a.fall {
                table(&mut o, i6, "cell_fall", "delay_7x7", d, delay_units);
                table(&mut o, i6, "fall_transition", "delay_7x7", t, delay_units);
            }
            let _ = writeln!(o, "      }}");
        }
        for p in ch.output_power.iter().filter(|p| p.output == *pin) {
            let _ = writeln!(o, "      internal_power () {{\n        related_pin : \"{}\";", p.related);
            table(&mut o, i6, "rise_power", "power_7x7", &p.rise, [NS, PF, PJ]);
            table(&mut o, i6, "fall_power", "power_7x7", &p.fall, [NS, PF, PJ]);
            let _ = writeln!(o, "      }}");
        }
        let _ = writeln!(o, "    }}");
    }
    // Inputs: the clock, the synchronous inputs, the asynchronous inputs (Roles::inputs).
    let cap = |pin: &str| ch.pin_caps.iter().find(|c| c.0 == pin).map(|c| (c.1, c.2)).unwrap_or((0.0, 0.0));
    let cslews = &ch.constraint_slews;
    let r = &ch.roles;
    for pin in &r.inputs {
        let (rc, fc) = cap(pin);
        let _ = writeln!(o, "    pin ({pin}) {{\n      direction : input;");
        if *pin == r.clock {
            let _ = writeln!(o, "      clock : true;");
        }
        if r.syncs.contains(pin) {
            let _ = writeln!(o, "      nextstate_type : {};", f.nextstate_type(pin)?);
        }
        let _ = writeln!(
            o,
            "      capacitance : {};\n      rise_capacitance : {};\n      fall_capacitance : {};\n      max_transition : {};",
            num((rc + fc) / 2.0 / PF),
            num(rc / PF),
            num(fc / PF),
            num(max_tran)
        );
        for a in ch.constraint_arcs.iter().filter(|a| a.pin == *pin) {
            let _ = writeln!(o, "      timing () {{\n        related_pin : \"{}\";\n        timing_type : {};", a.related, a.timing_type);
            if let Some(t) = &a.rise {
                table(&mut o, i6, "rise_constraint", "constraint_4x4", t, [NS, NS, NS]);
            }
            if let Some(t) = &a.fall {
                table(&mut o, i6, "fall_constraint", "constraint_4x4", t, [NS, NS, NS]);
            }
            let _ = writeln!(o, "      }}");
        }
        if let Some(w) = ch.pulse_width(pin) {
            let _ = writeln!(o, "      timing () {{\n        related_pin : \"{pin}\";\n        timing_type : min_pulse_width;");
            if let Some(h) = &w.high {
                vector(&mut o, i6, "rise_constraint", "mpw_4", (cslews, NS), (h, NS));
            }
            if let Some(l) = &w.low {
                vector(&mut o, i6, "fall_constraint", "mpw_4", (cslews, NS), (l, NS));
            }
            let _ = writeln!(o, "      }}");
        }
        if ch.clock_power.0 == *pin {
            let _ = writeln!(o, "      internal_power () {{");
            vector(&mut o, i6, "rise_power", "passive_power_7", (&ch.delay_slews, NS), (&ch.clock_power.1, PJ));
            vector(&mut o, i6, "fall_power", "passive_power_7", (&ch.delay_slews, NS), (&ch.clock_power.2, PJ));
            let _ = writeln!(o, "      }}");
        }
        let _ = writeln!(o, "    }}");
    }
    let _ = writeln!(o, "  }}\n}}");
    Ok(o)
}

// ---------------------------------------------------------------------------------------
// Reader

/// A Liberty group: `kind (args) { attributes and groups }`.
#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    /// Simple (`name : value;`) and complex (`name (a, b);`) attributes in order.
    pub attrs: Vec<(String, Vec<String>)>,
    pub groups: Vec<Group>,
}

impl Group {
    pub fn attr(&self, name: &str) -> Option<&str> {
        self.attrs.iter().find(|a| a.0 == name).and_then(|a| a.1.first()).map(|s| s.as_str())
    }
    pub fn attr_f64(&self, name: &str) -> Option<f64> {
        self.attr(name).and_then(|s| s.parse().ok())
    }
    pub fn group(&self, kind: &str, arg: &str) -> Option<&Group> {
        self.groups.iter().find(|g| g.kind == kind && g.args.first().map(|a| a.as_str()) == Some(arg))
    }
    pub fn groups_of<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |g| g.kind == kind)
    }
    /// Numbers of a complex attribute such as index_1 or values, flattened.
    pub fn numbers(&self, name: &str) -> Option<Vec<f64>> {
        let a = self.attrs.iter().find(|a| a.0 == name)?;
        let mut v = Vec::new();
        for s in &a.1 {
            for part in s.split(',') {
                let part = part.trim();
                if !part.is_empty() {
                    v.push(part.parse().ok()?);
                }
            }
        }
        Some(v)
    }
}

#[derive(Debug, Clone, PartialEq)]
enum Tok {
    Word(String),
    Str(String),
    Sym(char),
}

fn tokens(text: &str) -> Result<Vec<Tok>> {
    let mut v = Vec::new();
    let c: Vec<char> = text.chars().collect();
    let mut i = 0;
    while i < c.len() {
        let ch = c[i];
        if ch.is_whitespace() || ch == '\\' {
            i += 1;
        } else if ch == '/' && c.get(i + 1) == Some(&'*') {
            let mut j = i + 2;
            while j + 1 < c.len() && !(c[j] == '*' && c[j + 1] == '/') {
                j += 1;
            }
            if j + 1 >= c.len() {
                return Err(Error::Input("liberty: unclosed comment".into()));
            }
            i = j + 2;
        } else if ch == '"' {
            let mut s = String::new();
            i += 1;
            while i < c.len() && c[i] != '"' {
                if c[i] != '\\' {
                    s.push(c[i]);
                }
                i += 1;
            }
            if i >= c.len() {
                return Err(Error::Input("liberty: unclosed string".into()));
            }
            i += 1;
            v.push(Tok::Str(s));
        } else if "(){}:;,".contains(ch) {
            v.push(Tok::Sym(ch));
            i += 1;
        } else {
            let mut s = String::new();
            while i < c.len() && !c[i].is_whitespace() && !"(){}:;,\"".contains(c[i]) {
                s.push(c[i]);
                i += 1;
            }
            v.push(Tok::Word(s));
        }
    }
    Ok(v)
}

/// Parses Liberty text into its top group (the library).
pub fn parse(text: &str) -> Result<Group> {
    let toks = tokens(text)?;
    let mut pos = 0;
    let g = parse_group(&toks, &mut pos)?;
    Ok(g)
}

fn word(t: &Tok) -> Option<String> {
    match t {
        Tok::Word(s) | Tok::Str(s) => Some(s.clone()),
        _ => None,
    }
}

fn expect(toks: &[Tok], pos: &mut usize, c: char) -> Result<()> {
    match toks.get(*pos) {
        Some(Tok::Sym(x)) if *x == c => {
            *pos += 1;
            Ok(())
        }
        other => Err(Error::Input(format!("liberty: expected '{c}' at token {}, found {other:?}", *pos))),
    }
}

/// `name ( args )` then `{` (group) or `;` (complex attribute); or `name : value ;`.
fn parse_group(toks: &[Tok], pos: &mut usize) -> Result<Group> {
    let kind = toks.get(*pos).and_then(word).ok_or_else(|| Error::Input("liberty: expected a group name".into()))?;
    *pos += 1;
    let args = parse_args(toks, pos)?;
    expect(toks, pos, '{')?;
    let mut g = Group { kind, args, attrs: Vec::new(), groups: Vec::new() };
    loop {
        match toks.get(*pos) {
            Some(Tok::Sym('}')) => {
                *pos += 1;
                // Optional ';' after a group.
                if let Some(Tok::Sym(';')) = toks.get(*pos) {
                    *pos += 1;
                }
                return Ok(g);
            }
            Some(t) => {
                let name = word(t).ok_or_else(|| Error::Input(format!("liberty: unexpected {t:?} in group {}", g.kind)))?;
                match toks.get(*pos + 1) {
                    Some(Tok::Sym(':')) => {
                        *pos += 2;
                        let mut val = Vec::new();
                        while let Some(t) = toks.get(*pos) {
                            match t {
                                Tok::Sym(';') => break,
                                Tok::Sym('}') => break,
                                _ => {
                                    val.push(word(t).unwrap_or_default());
                                    *pos += 1;
                                }
                            }
                        }
                        if let Some(Tok::Sym(';')) = toks.get(*pos) {
                            *pos += 1;
                        }
                        g.attrs.push((name, vec![val.join(" ")]));
                    }
                    Some(Tok::Sym('(')) => {
                        // Look past the argument list: '{' means a group.
                        let mut q = *pos + 1;
                        let mut depth = 0;
                        while let Some(t) = toks.get(q) {
                            match t {
                                Tok::Sym('(') => depth += 1,
                                Tok::Sym(')') => {
                                    depth -= 1;
                                    if depth == 0 {
                                        break;
                                    }
                                }
                                _ => {}
                            }
                            q += 1;
                        }
                        if let Some(Tok::Sym('{')) = toks.get(q + 1) {
                            g.groups.push(parse_group(toks, pos)?);
                        } else {
                            *pos += 1;
                            let args = parse_args(toks, pos)?;
                            if let Some(Tok::Sym(';')) = toks.get(*pos) {
                                *pos += 1;
                            }
                            g.attrs.push((name, args));
                        }
                    }
                    other => return Err(Error::Input(format!("liberty: after '{name}' expected ':' or '(', found {other:?}"))),
                }
            }
            None => return Err(Error::Input(format!("liberty: group {} not closed", g.kind))),
        }
    }
}

fn parse_args(toks: &[Tok], pos: &mut usize) -> Result<Vec<String>> {
    expect(toks, pos, '(')?;
    let mut args = Vec::new();
    loop {
        match toks.get(*pos) {
            Some(Tok::Sym(')')) => {
                *pos += 1;
                return Ok(args);
            }
            Some(Tok::Sym(',')) => *pos += 1,
            Some(t) => {
                args.push(word(t).ok_or_else(|| Error::Input(format!("liberty: unexpected {t:?} in arguments")))?);
                *pos += 1;
            }
            None => return Err(Error::Input("liberty: unclosed '('".into())),
        }
    }
}

/// Every number of a Liberty file with a path naming where it is:
/// `cell(skaff_dfr_1)/pin(Q)/timing(CLK,rising_edge)/cell_rise/values[12]`.
pub fn figures(g: &Group) -> Vec<(String, f64)> {
    let mut out = Vec::new();
    collect(g, "", &mut out);
    out
}

/// A group's name in a figure path: timing and power groups by related pin, type and
/// condition (they carry no name of their own), the rest by their arguments.
fn group_id(g: &Group) -> String {
    match g.kind.as_str() {
        "timing" | "internal_power" => {
            format!("{}({},{},{})", g.kind, g.attr("related_pin").unwrap_or(""), g.attr("timing_type").unwrap_or(""), g.attr("when").unwrap_or(""))
        }
        "leakage_power" => format!("leakage_power({})", g.attr("when").unwrap_or("")),
        _ => format!("{}({})", g.kind, g.args.join(",")),
    }
}

fn collect(g: &Group, prefix: &str, out: &mut Vec<(String, f64)>) {
    let path = if prefix.is_empty() { group_id(g) } else { format!("{prefix}/{}", group_id(g)) };
    for (name, vals) in &g.attrs {
        let mut k = 0;
        for s in vals {
            for part in s.split(',') {
                if let Ok(x) = part.trim().parse::<f64>() {
                    out.push((format!("{path}/{name}[{k}]"), x));
                    k += 1;
                }
            }
        }
    }
    for sub in &g.groups {
        collect(sub, &path, out);
    }
}

/// The figure a Liberty gives for a search of the characterizer (s), for a regeneration to
/// start from: the constraint table of the search's pin, type and edge at its point, or the
/// pin's minimum pulse width at its slew (the worse of the two searches of a width). None
/// where the file has no such figure.
pub fn search_figure(lib: &Group, roles: &Roles, s: &Search) -> Option<f64> {
    let path = search_path(lib, roles, s)?;
    figures(lib).into_iter().find(|f| f.0 == path).map(|f| f.1 * NS)
}

/// The path (`figures`) of the figure a search of the characterizer gives.
pub fn search_path(lib: &Group, roles: &Roles, s: &Search) -> Option<String> {
    let edge = if roles.rising { "rising" } else { "falling" };
    let (pin, kind, table) = match &s.check {
        Check::Setup { pin, to } => (pin.as_str(), format!("setup_{edge}"), if *to { "rise_constraint" } else { "fall_constraint" }),
        Check::Hold { pin, to } => (pin.as_str(), format!("hold_{edge}"), if *to { "rise_constraint" } else { "fall_constraint" }),
        Check::Recovery { a } | Check::Removal { a } => {
            let ap = roles.asyncs.get(*a)?;
            let kind = if matches!(s.check, Check::Recovery { .. }) { "recovery" } else { "removal" };
            // The constraint is on the releasing edge: rising for an active-low input.
            (ap.pin.as_str(), format!("{kind}_{edge}"), if ap.asserted() { "fall_constraint" } else { "rise_constraint" })
        }
        Check::ClockPulse { high, .. } => (roles.clock.as_str(), "min_pulse_width".to_string(), if *high { "rise_constraint" } else { "fall_constraint" }),
        Check::AsyncPulse { a, .. } => {
            let ap = roles.asyncs.get(*a)?;
            (ap.pin.as_str(), "min_pulse_width".to_string(), if ap.asserted() { "rise_constraint" } else { "fall_constraint" })
        }
    };
    let figs = figures(lib);
    let table_of = |p: &str| p.contains(&format!("/pin({pin})/timing(")) && p.contains(&format!(",{kind},")) && p.contains(&format!("/{table}("));
    // The table's width: the number of its index_2 entries (a pulse width's table has none).
    let cols = figs.iter().filter(|f| table_of(&f.0) && f.0.contains("/index_2[")).count();
    let k = if s.check.is_pulse() { s.con } else { s.rel * cols + s.con };
    figs.into_iter().map(|f| f.0).find(|p| table_of(p) && p.ends_with(&format!("/values[{k}]")))
}

/// Every word of a Liberty file that is not a number, with a path naming where it is: each
/// group's arguments and each attribute whose value is not all numbers (timing_type,
/// timing_sense, related_pin, function, direction, the ff group's next_state ...). Groups are
/// named by kind and position among their siblings of that kind, not by their contents, so
/// that a changed word is reported as that word: `library#0/cell#0/pin#1/timing#0/timing_sense`.
pub fn words(g: &Group) -> Vec<(String, String)> {
    let mut out = Vec::new();
    collect_words(g, &format!("{}#0", g.kind), &mut out);
    out
}

/// A value of numbers only (index_1, values, area ...); an empty value is a word.
fn is_number_list(vals: &[String]) -> bool {
    let parts: Vec<&str> = vals.iter().flat_map(|s| s.split(',')).map(|p| p.trim()).filter(|p| !p.is_empty()).collect();
    !parts.is_empty() && parts.iter().all(|p| p.parse::<f64>().is_ok())
}

fn collect_words(g: &Group, path: &str, out: &mut Vec<(String, String)>) {
    out.push((format!("{path}/(arguments)"), g.args.join(",")));
    for (name, vals) in &g.attrs {
        if !is_number_list(vals) {
            out.push((format!("{path}/{name}"), vals.join(",")));
        }
    }
    let mut seen: std::collections::BTreeMap<&str, usize> = std::collections::BTreeMap::new();
    for sub in &g.groups {
        let k = seen.entry(sub.kind.as_str()).or_insert(0);
        collect_words(sub, &format!("{path}/{}#{k}", sub.kind), out);
        *k += 1;
    }
}

/// Compares every word of `new` with `old` (see `words`): each must be the same. Returns the misses.
pub fn compare_words(old: &Group, new: &Group) -> Vec<String> {
    let (a, b) = (words(old), words(new));
    let amap: std::collections::BTreeMap<&str, &str> = a.iter().map(|(p, w)| (p.as_str(), w.as_str())).collect();
    let bmap: std::collections::BTreeMap<&str, &str> = b.iter().map(|(p, w)| (p.as_str(), w.as_str())).collect();
    let mut miss = Vec::new();
    for (p, w) in &a {
        match bmap.get(p.as_str()) {
            None => miss.push(format!("{p}: '{w}' missing in the new file")),
            Some(x) if x != w => miss.push(format!("{p}: committed '{w}', regenerated '{x}'")),
            _ => {}
        }
    }
    for (p, w) in &b {
        if !amap.contains_key(p.as_str()) {
            miss.push(format!("{p}: '{w}' not in the committed file"));
        }
    }
    miss
}

/// Compares `new` with `old`: every word the same (`compare_words`), and every figure with
/// the same path and each pair within `rel` of the smaller of the two (so 1.01% off either way
/// fails, whichever file is the reference) or, for times inside timing groups (ns), within
/// `abs_ns`. Returns the misses.
pub fn compare(old: &Group, new: &Group, rel: f64, abs_ns: f64) -> Vec<String> {
    let mut miss = compare_words(old, new);
    miss.extend(compare_figures(old, new, rel, abs_ns));
    miss
}

/// One figure pair against the gate of `compare`: the miss, or None.
fn figure_miss(p: &str, x: f64, y: f64, rel: f64, abs_ns: f64) -> Option<String> {
    let d = (x - y).abs();
    let abs = if p.contains("/timing(") { abs_ns } else { 0.0 };
    // A NaN on either side (a figure one file has and the other not) is a miss too.
    if !(d <= abs || d <= rel * x.abs().min(y.abs())) {
        return Some(format!("{p}: committed {x}, regenerated {y} ({:+.3}%)", 100.0 * (y - x) / x.abs().max(1e-300)));
    }
    None
}

fn compare_figures(old: &Group, new: &Group, rel: f64, abs_ns: f64) -> Vec<String> {
    let a = figures(old);
    let b = figures(new);
    let mut miss = Vec::new();
    let bmap: std::collections::BTreeMap<&str, f64> = b.iter().map(|(p, x)| (p.as_str(), *x)).collect();
    let amap: std::collections::BTreeMap<&str, f64> = a.iter().map(|(p, x)| (p.as_str(), *x)).collect();
    for (p, x) in &a {
        match bmap.get(p.as_str()) {
            None => miss.push(format!("{p}: missing in the new file")),
            Some(y) => miss.extend(figure_miss(p, *x, *y, rel, abs_ns)),
        }
    }
    for (p, _) in &b {
        if !amap.contains_key(p.as_str()) {
            miss.push(format!("{p}: not in the committed file"));
        }
    }
    miss
}

/// `compare` against a sampled regeneration (characterization::Sample: NaN outside the
/// sample): every word, and each figure `new` has, by the same gate. Returns the misses and
/// the number of figures compared.
pub fn compare_sampled(old: &Group, new: &Group, rel: f64, abs_ns: f64) -> (Vec<String>, usize) {
    let mut miss = compare_words(old, new);
    let amap: std::collections::BTreeMap<String, f64> = figures(old).into_iter().collect();
    let mut n = 0;
    for (p, y) in figures(new).into_iter().filter(|(_, y)| y.is_finite()) {
        n += 1;
        match amap.get(&p) {
            None => miss.push(format!("{p}: not in the committed file")),
            Some(x) => miss.extend(figure_miss(&p, *x, y, rel, abs_ns)),
        }
    }
    (miss, n)
}

/// Changes the figure at `path` (as `figures` names it) to `f(old)`; false when no such figure.
/// Tests use it to plant damaged copies.
pub fn map_figure(g: &mut Group, path: &str, f: &dyn Fn(f64) -> f64) -> bool {
    map_in(g, "", path, f)
}

fn map_in(g: &mut Group, prefix: &str, target: &str, f: &dyn Fn(f64) -> f64) -> bool {
    let path = if prefix.is_empty() { group_id(g) } else { format!("{prefix}/{}", group_id(g)) };
    if !target.starts_with(&path) {
        return false;
    }
    for (name, vals) in g.attrs.iter_mut() {
        let mut k = 0;
        for s in vals.iter_mut() {
            let mut parts: Vec<String> = s.split(',').map(|p| p.to_string()).collect();
            let mut hit = false;
            for part in parts.iter_mut() {
                if let Ok(x) = part.trim().parse::<f64>() {
                    if format!("{path}/{name}[{k}]") == target {
                        *part = format!("{}", f(x));
                        hit = true;
                    }
                    k += 1;
                }
            }
            if hit {
                *s = parts.join(",");
                return true;
            }
        }
    }
    g.groups.iter_mut().any(|sub| map_in(sub, &path, target, f))
}

/// Liberty text of a group tree (the reader's inverse, for planted copies).
pub fn to_text(g: &Group) -> String {
    let mut o = String::new();
    emit(g, 0, &mut o);
    o
}

fn emit(g: &Group, depth: usize, o: &mut String) {
    let ind = "  ".repeat(depth);
    let _ = writeln!(o, "{ind}{} ({}) {{", g.kind, g.args.join(","));
    for (name, vals) in &g.attrs {
        let simple = vals.len() == 1 && !["index_1", "index_2", "values", "capacitive_load_unit"].contains(&name.as_str());
        if simple {
            let v = &vals[0];
            let keyword = ["direction", "timing_type", "timing_sense", "delay_model", "variable_1", "variable_2", "nextstate_type", "clock", "default_operating_conditions"];
            let q = if v.parse::<f64>().is_ok() || keyword.contains(&name.as_str()) { v.clone() } else { format!("\"{v}\"") };
            let _ = writeln!(o, "{ind}  {name} : {q};");
        } else {
            let args: Vec<String> = vals.iter().map(|v| if v.parse::<f64>().is_ok() || name == "capacitive_load_unit" { v.clone() } else { format!("\"{v}\"") }).collect();
            let _ = writeln!(o, "{ind}  {name} ({});", args.join(", "));
        }
    }
    for sub in &g.groups {
        emit(sub, depth + 1, o);
    }
    let _ = writeln!(o, "{ind}}}");
}
