//! The kit cells a SKAFF cell is measured beside (reports/<cell>.md), each extracted by Magic
//! the same way as the cell:
//! - its named peer, the spec's [cells.*] kit_peer;
//! - its like-for-like equivalent: what a synthesis tool builds from kit cells for the same
//!   function statement. A flop with clear is sg13g2_dfrbpq_1 (Q only); a flop with an enable
//!   is sg13g2_mux2_1 in front of sg13g2_dfrbpq_1, the mux's S as DE, A1 as D and A0 fed back
//!   from Q, its X on the flop's D. Kit cells wired so are one cell on every bench (a wrapper
//!   .subckt around both extracted cells, and a Verilog wrapper around both kit models).
//!
//! The equivalent is chosen by function, not by name: the first of LIKE_FOR_LIKE whose
//! statement behaves as the cell's (same pins, clock, asynchronous inputs, outputs, and
//! next_state for every input and state).

use crate::error::{Error, Result};
use crate::ff::Function;
use crate::kit::Kit;
use crate::signoff::extract::{self, Extracted};
use crate::signoff::function::VerilogModel;
use crate::spec::Spec;
use std::collections::BTreeMap;
use std::path::Path;

/// One kit cell of a kit circuit: the cell and its pins' nets (pins not listed, and the
/// supplies, on nets of their own name).
#[derive(Clone, Debug)]
pub struct Part {
    pub cell: String,
    pub nets: Vec<(String, String)>,
}

/// Kit cells measured as one cell: its name (the report's column, `skaff mc --peer`), its
/// function statement (pins named as the cell's), and its kit cells.
#[derive(Clone, Debug)]
pub struct KitCircuit {
    pub name: String,
    pub function: Function,
    pub parts: Vec<Part>,
}

/// The .subckt name of a circuit of several kit cells (SPICE and Verilog: no '+').
fn wrapper_name(name: &str) -> String {
    format!("kit_{}", name.replace("sg13g2_", "").replace('+', "_"))
}

/// A flop with asynchronous active-low clear: the kit's dfrbp/dfrbpq (ff (IQ, IQN),
/// clocked_on CLK, next_state D, clear !RESET_B; Q = IQ).
fn dfrbpq() -> Function {
    Function::ff("D", "CLK").clear("!RESET_B").inputs(&["CLK", "D", "RESET_B"]).output("Q", "IQ")
}

/// A kit peer's function statement, as the kit's Liberty states it (ff (IQ, IQN), clocked_on
/// CLK, next_state D, clear !RESET_B; Q = IQ and Q_N = IQN): the benches derive the peer's
/// stimulus from it as from a SKAFF cell's. A kit cell not stated here is an error naming it.
pub fn kit_peer_function(peer: &str) -> Result<Function> {
    let f = match peer {
        "sg13g2_dfrbp_1" => dfrbpq().output("Q_N", "IQN"),
        "sg13g2_dfrbpq_1" => dfrbpq(),
        _ => return Err(Error::Input(format!("kit cell {peer}: no function statement (skaff::report::kit_peer_function states sg13g2_dfrbp_1 and sg13g2_dfrbpq_1)"))),
    };
    f.check(peer)?;
    Ok(f)
}

/// What synthesis builds from kit cells, one entry a function: the first whose statement
/// behaves as a cell's is its like-for-like equivalent.
fn like_for_like_candidates() -> Vec<KitCircuit> {
    let nets = |pairs: &[(&str, &str)]| pairs.iter().map(|(p, n)| (p.to_string(), n.to_string())).collect();
    vec![
        KitCircuit { name: "sg13g2_dfrbpq_1".into(), function: dfrbpq(), parts: vec![Part { cell: "sg13g2_dfrbpq_1".into(), nets: vec![] }] },
        KitCircuit {
            name: "sg13g2_mux2_1+sg13g2_dfrbpq_1".into(),
            // The kit's mux2: X = (!S & A0) | (S & A1); with S = DE, A1 = D, A0 = Q it is
            // next_state (DE&D)|(!DE&IQ).
            function: Function::ff("(DE&D)|(!DE&IQ)", "CLK").clear("!RESET_B").inputs(&["D", "DE", "CLK", "RESET_B"]).output("Q", "IQ"),
            parts: vec![
                Part { cell: "sg13g2_mux2_1".into(), nets: nets(&[("A0", "Q"), ("A1", "D"), ("S", "DE"), ("X", "mux_x")]) },
                Part { cell: "sg13g2_dfrbpq_1".into(), nets: nets(&[("D", "mux_x")]) },
            ],
        },
    ]
}

/// Whether two statements behave the same: the same inputs, clock and edge, asynchronous
/// inputs (level and action), outputs (each the state or its inverse), and next_state for
/// every setting of the synchronous inputs and every state.
pub fn same_behaviour(a: &Function, b: &Function) -> Result<bool> {
    let sorted = |v: &[String]| {
        let mut v = v.to_vec();
        v.sort();
        v
    };
    if sorted(&a.inputs) != sorted(&b.inputs) || a.clock()? != b.clock()? {
        return Ok(false);
    }
    let key = |f: &Function| -> Result<Vec<(String, bool, bool)>> {
        let mut v: Vec<_> = f.async_pins()?.into_iter().map(|p| (p.pin.clone(), p.active_low, p.forces())).collect();
        v.sort_by(|x, y| x.0.cmp(&y.0));
        Ok(v)
    };
    if key(a)? != key(b)? || a.both_asserted_state()? != b.both_asserted_state()? {
        return Ok(false);
    }
    let outs = |f: &Function| -> Result<Vec<(String, bool)>> { f.outputs.iter().map(|(p, _)| Ok((p.clone(), f.output_follows_state(p)?))).collect() };
    if outs(a)? != outs(b)? {
        return Ok(false);
    }
    let syncs = sorted(&a.sync_pins()?);
    if syncs != sorted(&b.sync_pins()?) {
        return Ok(false);
    }
    for bits in 0..1usize << syncs.len() {
        let env: BTreeMap<String, bool> = syncs.iter().enumerate().map(|(k, p)| (p.clone(), bits >> k & 1 == 1)).collect();
        for iq in [false, true] {
            if a.next(&env, iq)? != b.next(&env, iq)? {
                return Ok(false);
            }
        }
    }
    Ok(true)
}

/// The like-for-like kit equivalent of a cell's function statement, or an error naming the
/// cell when synthesis has none listed here.
pub fn like_for_like(cell: &str, f: &Function) -> Result<KitCircuit> {
    for c in like_for_like_candidates() {
        if same_behaviour(f, &c.function)? {
            return Ok(c);
        }
    }
    Err(Error::Input(format!(
        "cell {cell}: no like-for-like kit equivalent for next_state {} (skaff::report::kit lists {})",
        f.next_state,
        like_for_like_candidates().iter().map(|c| c.name.clone()).collect::<Vec<_>>().join(", ")
    )))
}

/// The kit circuits a cell's report compares it with: its named peer (spec kit_peer, first
/// entry) and its like-for-like equivalent.
pub fn comparisons(spec: &Spec, cell: &str) -> Result<Vec<KitCircuit>> {
    let peer = spec.cell(cell)?.kit_peer.first().cloned().ok_or_else(|| Error::Input(format!("spec: cell {cell} has no kit_peer")))?;
    let named = KitCircuit { name: peer.clone(), function: kit_peer_function(&peer)?, parts: vec![Part { cell: peer, nets: vec![] }] };
    let equivalent = like_for_like(cell, &crate::cells::function(cell)?)?;
    Ok(vec![named, equivalent])
}

/// A kit circuit extracted for the benches (each kit cell by Magic from the kit's GDS,
/// signoff::extract::extract_for_bench), with its Verilog model (the kit's models of its cells)
/// in `dir`. One cell is itself; several are wrapped in one .subckt and one Verilog module
/// whose ports are the function statement's pins.
pub fn extract_circuit(spec: &Spec, kit: &Kit, c: &KitCircuit, dir: &Path) -> Result<(Extracted, VerilogModel)> {
    let mut parts = Vec::new();
    for p in &c.parts {
        let ex = extract::extract_for_bench(spec, kit, &kit.stdcell_gds(), &p.cell, &dir.join(&p.cell).join("extract"))?;
        let model = VerilogModel::kit_cell(kit, &p.cell, &dir.join(&p.cell).join("verilog"))?;
        let wired: Vec<String> = p.nets.iter().map(|(pin, _)| pin.clone()).collect();
        ex.require_pins(&wired)?;
        parts.push((p, ex, model));
    }
    let pins = crate::signoff::function::bench_pins(&c.function);
    if let [(_, ex, model)] = parts.as_slice() {
        ex.require_pins(&pins)?;
        return Ok((ex.clone(), model.clone()));
    }
    let top = wrapper_name(&c.name);
    let net = |p: &Part, pin: &str| p.nets.iter().find(|(x, _)| x == pin).map(|(_, n)| n.clone()).unwrap_or_else(|| pin.to_string());
    // Every pin of the statement must reach a kit cell's pin of that net.
    for pin in &pins {
        if !parts.iter().any(|(p, ex, _)| ex.pins.iter().any(|x| net(p, x) == *pin)) {
            return Err(Error::Input(format!("kit circuit {}: no kit cell pin on {pin}", c.name)));
        }
    }
    let mut spice = format!("* {}: kit cells wired as one cell (skaff::report::kit)\n", c.name);
    for (_, ex, _) in &parts {
        spice += &format!(".include {}\n", ex.spice.display());
    }
    spice += &format!(".subckt {top} {}\n", pins.join(" "));
    for (k, (p, ex, _)) in parts.iter().enumerate() {
        spice += &ex.instance(&format!("{k}_{}", p.cell), |x| net(p, x));
    }
    spice += ".ends\n";
    std::fs::create_dir_all(dir)?;
    let path = dir.join(format!("{top}.bench.spice"));
    crate::views::write_atomic(&path, &spice)?;

    let outputs: Vec<&str> = c.function.outputs.iter().map(|(p, _)| p.as_str()).collect();
    let ports: Vec<&str> = outputs.iter().copied().chain(c.function.inputs.iter().map(|s| s.as_str())).collect();
    // Nets between the cells: neither a port nor a supply.
    let mut wires: Vec<String> = parts.iter().flat_map(|(p, ex, _)| ex.pins.iter().map(|x| net(p, x))).filter(|n| !ports.contains(&n.as_str()) && !pins.contains(n)).collect();
    wires.sort();
    wires.dedup();
    let mut v = format!("// {}: the kit's models wired as one cell (skaff::report::kit)\n`timescale 1ns/10ps\nmodule {top} ({});\n", c.name, ports.join(", "));
    v += &format!("  output {};\n  input {};\n", outputs.join(", "), c.function.inputs.join(", "));
    if !wires.is_empty() {
        v += &format!("  wire {};\n", wires.join(", "));
    }
    let mut files = Vec::new();
    for (k, (p, ex, model)) in parts.iter().enumerate() {
        let conns: Vec<String> = ex.pins.iter().filter(|x| *x != "VDD" && *x != "VSS").map(|x| format!(".{x}({})", net(p, x))).collect();
        v += &format!("  {} u{k} ({});\n", p.cell, conns.join(", "));
        for f in &model.files {
            if !files.contains(f) {
                files.push(f.clone());
            }
        }
    }
    v += "endmodule\n";
    let vpath = dir.join(format!("{top}.v"));
    crate::views::write_atomic(&vpath, &v)?;
    files.push(vpath);

    let sum = |f: fn(&Extracted) -> usize| parts.iter().map(|(_, ex, _)| f(ex)).sum();
    let ex = Extracted {
        cell: top.clone(),
        spice: path,
        pins,
        rc: parts.iter().all(|(_, ex, _)| ex.rc),
        devices: sum(|e| e.devices),
        resistors: sum(|e| e.resistors),
        capacitors: sum(|e| e.capacitors),
        total_cap_ff: parts.iter().map(|(_, ex, _)| ex.total_cap_ff).sum(),
    };
    Ok((ex, VerilogModel { files, module: top }))
}

/// Widths of a kit circuit's cells and their common height (um), from the kit's LEF.
pub fn sizes_um(kit: &Kit, c: &KitCircuit) -> Result<(Vec<f64>, f64)> {
    let lef = std::fs::read_to_string(kit.stdcell_lef()).map_err(|e| Error::NoKit(format!("{}: {e}", kit.stdcell_lef().display())))?;
    let mut widths = Vec::new();
    let mut height: Option<f64> = None;
    for p in &c.parts {
        let (w, h) = crate::block::stripes::macro_size_um(&lef, &p.cell)?;
        if height.is_some_and(|x| (x - h).abs() > 1e-9) {
            return Err(Error::Input(format!("kit circuit {}: its cells differ in height", c.name)));
        }
        height = Some(h);
        widths.push(w);
    }
    Ok((widths, height.unwrap_or(0.0)))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn each_cell_gets_the_kit_equivalent_of_its_function() {
        assert_eq!(like_for_like("dfr_1", &crate::cells::function("dfr_1").unwrap()).unwrap().name, "sg13g2_dfrbpq_1");
        assert_eq!(like_for_like("dfre_1", &crate::cells::function("dfre_1").unwrap()).unwrap().name, "sg13g2_mux2_1+sg13g2_dfrbpq_1");
        // The enable inverted, or a set instead of a clear, has none.
        let inverted = Function::ff("(!DE&D)|(DE&IQ)", "CLK").clear("!RESET_B").inputs(&["D", "DE", "CLK", "RESET_B"]).output("Q", "IQ");
        let e = like_for_like("x", &inverted).unwrap_err().to_string();
        assert!(e.contains("cell x") && e.contains("(!DE&D)|(DE&IQ)"), "{e}");
        let set = Function::ff("D", "CLK").preset("!RESET_B").inputs(&["D", "CLK", "RESET_B"]).output("Q", "IQ");
        assert!(like_for_like("y", &set).is_err());
        // A QN-only flop is not dfrbpq_1.
        let qn = Function::ff("D", "CLK").clear("!RESET_B").inputs(&["D", "CLK", "RESET_B"]).output("Q", "IQN");
        assert!(like_for_like("z", &qn).is_err());
    }

    #[test]
    fn wrapper_names_are_spice_and_verilog_names() {
        assert_eq!(wrapper_name("sg13g2_mux2_1+sg13g2_dfrbpq_1"), "kit_mux2_1_dfrbpq_1");
    }
}
