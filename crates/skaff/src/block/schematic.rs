//! The block's LVS schematic: the routed structural Verilog (ORFS 6_final.v) written as CDL, each
//! instance's nets in the pin order of its cell's own CDL (the kit's sg13g2_stdcell.cdl, ours),
//! with the subcircuits of the used cells copied in, so that the file stands alone.

use crate::error::{Error, Result};
use std::collections::BTreeMap;

/// One instance of the structural netlist: cell, name, and the net on each pin.
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub name: String,
    pub pins: Vec<(String, String)>,
}

/// A structural Verilog module: its ports in order (buses expanded) and its instances.
#[derive(Debug, Clone, PartialEq)]
pub struct Module {
    pub name: String,
    pub ports: Vec<String>,
    pub instances: Vec<Instance>,
}

/// `\next[0] ` (an escaped identifier) -> `next[0]`.
fn ident(s: &str) -> String {
    s.trim().trim_start_matches('\\').trim().to_string()
}

fn strip_comments(text: &str) -> String {
    let mut out = String::new();
    let mut rest = text;
    while !rest.is_empty() {
        if let Some(i) = rest.find("/*") {
            let j = rest.find("//").unwrap_or(usize::MAX);
            if j < i {
                out.push_str(&rest[..j]);
                rest = rest[j..].find('\n').map(|k| &rest[j + k..]).unwrap_or("");
                continue;
            }
            out.push_str(&rest[..i]);
            rest = rest[i..].find("*/").map(|k| &rest[i + k + 2..]).unwrap_or("");
        } else if let Some(j) = rest.find("//") {
            out.push_str(&rest[..j]);
            rest = rest[j..].find('\n').map(|k| &rest[j + k..]).unwrap_or("");
        } else {
            out.push_str(rest);
            break;
        }
    }
    out
}

/// `.A(net), .B(\\esc[0] ), .C()` -> [(A, net), (B, esc[0]), (C, "")]. An escaped identifier
/// runs to the next whitespace, so it may hold '.', '(' or ')'.
fn connections(list: &str) -> std::result::Result<Vec<(String, String)>, String> {
    let chars: Vec<char> = list.chars().collect();
    let mut i = 0;
    let mut out = Vec::new();
    let read_ident = |i: &mut usize| {
        let mut s = String::new();
        if chars.get(*i) == Some(&'\\') {
            *i += 1;
            while *i < chars.len() && !chars[*i].is_whitespace() {
                s.push(chars[*i]);
                *i += 1;
            }
        } else {
            while *i < chars.len() && !chars[*i].is_whitespace() && !"(),".contains(chars[*i]) {
                s.push(chars[*i]);
                *i += 1;
            }
        }
        s
    };
    let skip_ws = |i: &mut usize| {
        while *i < chars.len() && chars[*i].is_whitespace() {
            *i += 1;
        }
    };
    loop {
        skip_ws(&mut i);
        match chars.get(i) {
            None | Some(')') => break,
            Some(',') => i += 1,
            Some('.') => {
                i += 1;
                let pin = read_ident(&mut i);
                skip_ws(&mut i);
                if chars.get(i) != Some(&'(') {
                    return Err(format!("pin {pin} without '('"));
                }
                i += 1;
                skip_ws(&mut i);
                let net = if chars.get(i) == Some(&')') { String::new() } else { read_ident(&mut i) };
                skip_ws(&mut i);
                if chars.get(i) != Some(&')') {
                    return Err(format!("pin {pin}: net '{net}' not closed (constant or concatenation?)"));
                }
                i += 1;
                if net.contains('\'') || net.contains('{') {
                    return Err(format!("pin {pin}: constant or concatenation '{net}'"));
                }
                out.push((pin, net));
            }
            Some(c) => return Err(format!("unexpected '{c}' in the connection list (only named connections are read)")),
        }
    }
    Ok(out)
}

/// Reads the flat structural Verilog that OpenROAD writes (one module of cell instances).
pub fn parse_verilog(text: &str) -> Result<Module> {
    let text = strip_comments(text);
    let mut name = None;
    let mut header_ports: Vec<String> = Vec::new();
    let mut widths: BTreeMap<String, (i64, i64)> = BTreeMap::new();
    let mut instances = Vec::new();
    for stmt in text.split(';') {
        let stmt = stmt.trim();
        if stmt.is_empty() {
            continue;
        }
        let stmt = stmt.strip_prefix("endmodule").map(str::trim).unwrap_or(stmt);
        if stmt.is_empty() {
            continue;
        }
        let head = stmt.split_whitespace().next().unwrap_or("");
        match head {
            "module" => {
                let open = stmt.find('(').unwrap_or(stmt.len());
                name = Some(stmt["module".len()..open].trim().to_string());
                if open < stmt.len() {
                    let inner = stmt[open + 1..].trim_end_matches(')');
                    header_ports = inner.split(',').map(ident).filter(|s| !s.is_empty()).collect();
                }
            }
            "input" | "output" | "inout" => {
                let rest = stmt[head.len()..].trim();
                let rest = rest.strip_prefix("wire").map(str::trim).unwrap_or(rest);
                let (range, names) = match rest.strip_prefix('[') {
                    Some(r) => {
                        let close = r.find(']').ok_or_else(|| Error::Input(format!("Verilog: bad range in '{stmt}'")))?;
                        let (msb, lsb) = r[..close].split_once(':').ok_or_else(|| Error::Input(format!("Verilog: bad range in '{stmt}'")))?;
                        let p = |s: &str| s.trim().parse::<i64>().map_err(|_| Error::Input(format!("Verilog: bad range in '{stmt}'")));
                        (Some((p(msb)?, p(lsb)?)), &r[close + 1..])
                    }
                    None => (None, rest),
                };
                for n in names.split(',') {
                    if let Some(r) = range {
                        widths.insert(ident(n), r);
                    }
                }
            }
            "wire" => {}
            "assign" => return Err(Error::Input(format!("Verilog: 'assign' is not supported in a cell netlist: '{stmt}'"))),
            _ => {
                let open = stmt.find('(').ok_or_else(|| Error::Input(format!("Verilog: cannot read '{stmt}'")))?;
                let words: Vec<&str> = stmt[..open].split_whitespace().collect();
                if words.len() != 2 {
                    return Err(Error::Input(format!("Verilog: cannot read instance '{stmt}'")));
                }
                let pins = connections(&stmt[open + 1..]).map_err(|e| Error::Input(format!("Verilog: instance {}: {e}", words[1])))?;
                instances.push(Instance { cell: ident(words[0]), name: ident(words[1]), pins });
            }
        }
    }
    let name = name.ok_or_else(|| Error::Input("Verilog: no module".into()))?;
    let mut ports = Vec::new();
    for p in header_ports {
        match widths.get(&p) {
            Some(&(msb, lsb)) => {
                let (lo, hi) = (msb.min(lsb), msb.max(lsb));
                for i in lo..=hi {
                    ports.push(format!("{p}[{i}]"));
                }
            }
            None => ports.push(p),
        }
    }
    Ok(Module { name, ports, instances })
}

/// The .SUBCKT blocks of CDL text by cell name: (pins, the whole block's text).
pub fn cdl_subckts(text: &str) -> BTreeMap<String, (Vec<String>, String)> {
    let mut out = BTreeMap::new();
    let mut current: Option<(String, Vec<String>, String, bool)> = None;
    for line in text.lines() {
        let upper = line.trim_start().to_uppercase();
        if upper.starts_with(".SUBCKT") {
            let words: Vec<String> = line.split_whitespace().skip(1).map(String::from).collect();
            if let Some((name, pins)) = words.split_first() {
                current = Some((name.clone(), pins.iter().filter(|p| !p.contains('=')).cloned().collect(), format!("{line}\n"), true));
            }
            continue;
        }
        if let Some((name, pins, body, in_header)) = current.as_mut() {
            body.push_str(line);
            body.push('\n');
            if *in_header && line.trim_start().starts_with('+') {
                pins.extend(line.trim_start()[1..].split_whitespace().filter(|p| !p.contains('=')).map(String::from));
            } else {
                *in_header = false;
            }
            if upper.starts_with(".ENDS") {
                out.insert(name.clone(), (pins.clone(), body.clone()));
                current = None;
            }
        }
    }
    out
}

/// Supplies: every cell pin of these names joins the block's net of the same name.
pub const SUPPLIES: &[&str] = &["VDD", "VSS"];

/// The CDL schematic of `module`, cells taken from `masters` (CDL texts, first one holding a
/// cell wins). An instance pin absent from the Verilog gets a net of its own.
pub fn to_cdl(module: &Module, masters: &[String]) -> Result<String> {
    let mut cells: BTreeMap<String, (Vec<String>, String)> = BTreeMap::new();
    for m in masters {
        for (name, sub) in cdl_subckts(m) {
            cells.entry(name).or_insert(sub);
        }
    }
    let mut used: Vec<&str> = Vec::new();
    let mut body = String::new();
    for inst in &module.instances {
        let (pins, _) = cells.get(&inst.cell).ok_or_else(|| Error::Input(format!("cell {} (instance {}) has no CDL among the masters", inst.cell, inst.name)))?;
        for (pin, _) in &inst.pins {
            if !pins.contains(pin) {
                return Err(Error::Input(format!("instance {}: pin {pin} is not a pin of {}'s CDL", inst.name, inst.cell)));
            }
        }
        if !used.contains(&inst.cell.as_str()) {
            used.push(&inst.cell);
        }
        let mut line = format!("X{}", inst.name);
        for pin in pins {
            let net = match inst.pins.iter().find(|(p, _)| p == pin) {
                Some((_, net)) if !net.is_empty() => net.clone(),
                _ if SUPPLIES.contains(&pin.as_str()) => pin.clone(),
                _ => format!("unconnected_{}_{}", inst.name, pin),
            };
            line.push(' ');
            line.push_str(&net);
        }
        line.push(' ');
        line.push_str(&inst.cell);
        body.push_str(&line);
        body.push('\n');
    }
    let mut out = format!("* {}: LVS schematic from the routed Verilog and the cells' CDL\n\n", module.name);
    for cell in used {
        out.push_str(&cells[cell].1);
        out.push('\n');
    }
    out.push_str(&format!(".SUBCKT {} {} {}\n", module.name, module.ports.join(" "), SUPPLIES.join(" ")));
    out.push_str(&body);
    out.push_str(&format!(".ENDS {}\n", module.name));
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    const V: &str = "module top (clk,\n q);\n input clk;\n output [1:0] q;\n wire \\n[0] ;\n // note\n cellA u1 (.A(clk),\n    .X(\\n[0] ));\n cellA u2 (.A(\\n[0] ), .X(q[1]));\n cellB u3 (.A(q[1]), .Y(q[0]), .YN());\nendmodule\n";
    const CDL: &str = ".SUBCKT cellA X A VDD VSS\nM1 X A VSS VSS nmos\n.ENDS\n.SUBCKT cellB Y YN A\n+ VDD VSS\n.ENDS\n";

    #[test]
    fn verilog_becomes_cdl_in_the_cells_pin_order() {
        let m = parse_verilog(V).unwrap();
        assert_eq!(m.ports, vec!["clk", "q[0]", "q[1]"]);
        assert_eq!(m.instances.len(), 3);
        let cdl = to_cdl(&m, &[CDL.to_string()]).unwrap();
        assert!(cdl.contains("Xu1 n[0] clk VDD VSS cellA\n"), "{cdl}");
        assert!(cdl.contains("Xu3 q[0] unconnected_u3_YN q[1] VDD VSS cellB\n"), "{cdl}");
        assert!(cdl.contains(".SUBCKT top clk q[0] q[1] VDD VSS\n"), "{cdl}");
    }

    #[test]
    fn unknown_cell_and_pin_are_named() {
        let m = parse_verilog("module t (a); input a; cellC u9 (.A(a)); endmodule").unwrap();
        let e = to_cdl(&m, &[CDL.to_string()]).unwrap_err().to_string();
        assert!(e.contains("cellC") && e.contains("u9"), "{e}");
        let m = parse_verilog("module t (a); input a; cellA u9 (.Z(a)); endmodule").unwrap();
        assert!(to_cdl(&m, &[CDL.to_string()]).unwrap_err().to_string().contains("pin Z"));
    }
}
