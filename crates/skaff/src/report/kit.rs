//! The kit cells a SKAFF cell is measured beside (reports/<cell>.md), each extracted by Magic
//! the same way as the cell:
//! - its named peer, the spec's [cells.*] kit_peer: as it is where all its inputs are the
//!   cell's (sg13g2_dfrbp_1 beside dfre_1 has no enable); else wired to behave as the cell
//!   (sg13g2_sdfbbp_1 beside skaff_dfrs_1 with its scan inputs tied low; beside skaff_sdfr_1
//!   with SCD on SI, SCE on SE and SET_B tied high);
//! - its like-for-like equivalent: what a synthesis tool builds from kit cells for the same
//!   function statement. A flop with clear is sg13g2_dfrbpq_1 (Q only); a scan flop with clear
//!   sg13g2_sdfrbpq_1; a flop with set and reset sg13g2_sdfbbp_1, the kit's only one, its scan
//!   tied low; a flop with an enable is sg13g2_mux2_1 in front of sg13g2_dfrbpq_1, the mux's S as
//!   DE, A1 as D and A0 fed back from Q, its X on the flop's D. Kit cells wired so are one cell
//!   on every bench (a wrapper .subckt around the extracted cells, and a Verilog wrapper around
//!   the kit's models). Where it is the named peer wired the same way, the two are one column.
//!
//! Equivalents are chosen by function, not by name: the first of LIKE_FOR_LIKE (then the
//! circuits of several cells) whose statement, wired, behaves as the cell's (same_behaviour).

use crate::error::{Error, Result};
use crate::ff::{Expr, Function};
use crate::kit::Kit;
use crate::report::Role;
use crate::signoff::extract::{self, Extracted};
use crate::signoff::function::VerilogModel;
use crate::spec::Spec;
use std::collections::BTreeMap;
use std::path::Path;

/// One kit cell of a kit circuit: the cell and its pins' nets (pins not listed, and the
/// supplies, on nets of their own name; a net VDD or VSS ties the pin to that supply).
#[derive(Clone, Debug, PartialEq)]
pub struct Part {
    pub cell: String,
    pub nets: Vec<(String, String)>,
}

/// Kit cells measured as one cell: its name (the report's column, `skaff mc --peer`), its
/// function statement (pins named as the cell's), its kit cells and what it is to the cell.
#[derive(Clone, Debug)]
pub struct KitCircuit {
    pub name: String,
    pub function: Function,
    pub parts: Vec<Part>,
    pub role: Role,
}

impl KitCircuit {
    /// One kit cell as it is, its statement the kit's.
    fn cell(cell: &str, role: Role) -> Result<KitCircuit> {
        Ok(KitCircuit { name: cell.into(), function: kit_cell_function(cell)?, parts: vec![Part { cell: cell.into(), nets: vec![] }], role })
    }
}

/// The nets a kit pin may be tied to, and their levels.
const TIES: [(&str, bool); 2] = [("VSS", false), ("VDD", true)];

/// The kit cells synthesis takes for a flop, each alone (wired by `wire_to`), in order of
/// preference: the first that behaves as a cell is its like-for-like equivalent.
const LIKE_FOR_LIKE: [&str; 3] = ["sg13g2_dfrbpq_1", "sg13g2_sdfrbpq_1", "sg13g2_sdfbbp_1"];

/// The .subckt name of a circuit of kit cells (SPICE and Verilog: no '+').
fn wrapper_name(name: &str) -> String {
    format!("kit_{}", name.replace("sg13g2_", "").replace('+', "_"))
}

/// A kit cell's function statement, as the kit's Liberty states it (its ff group: IQ, IQN,
/// clocked_on CLK; Q = IQ and Q_N = IQN), with its pins in the Liberty's order: the benches
/// derive a kit column's stimulus from it as from a SKAFF cell's. A kit cell not stated here is
/// an error naming it.
pub fn kit_cell_function(cell: &str) -> Result<Function> {
    let clear = |next: &str, inputs: &[&str]| Function::ff(next, "CLK").clear("!RESET_B").inputs(inputs);
    let scan = "(SCE&SCD)|(!SCE&D)";
    let f = match cell {
        "sg13g2_dfrbp_1" => clear("D", &["CLK", "D", "RESET_B"]).output("Q", "IQ").output("Q_N", "IQN"),
        "sg13g2_dfrbpq_1" => clear("D", &["CLK", "D", "RESET_B"]).output("Q", "IQ"),
        "sg13g2_sdfrbp_1" => clear(scan, &["CLK", "D", "RESET_B", "SCD", "SCE"]).output("Q", "IQ").output("Q_N", "IQN"),
        "sg13g2_sdfrbpq_1" => clear(scan, &["CLK", "D", "RESET_B", "SCD", "SCE"]).output("Q", "IQ"),
        // Set and reset both asserted: IQ = H, IQN = L (the set wins on Q).
        "sg13g2_sdfbbp_1" => clear(scan, &["CLK", "D", "RESET_B", "SCD", "SCE", "SET_B"]).preset("!SET_B").clear_preset_vars('H', 'L').output("Q", "IQ").output("Q_N", "IQN"),
        _ => {
            return Err(Error::Input(format!(
                "kit cell {cell}: no function statement (skaff::report::kit_cell_function states sg13g2_dfrbp_1, sg13g2_dfrbpq_1, sg13g2_sdfrbp_1, sg13g2_sdfrbpq_1 and sg13g2_sdfbbp_1)"
            )))
        }
    };
    f.check(cell)?;
    Ok(f)
}

/// The statement of a kit cell `f` wired by `nets` (kit pin -> net): each pin renamed to its
/// net, a pin tied to a supply read as its level. An input tied so that it clocks or forces the
/// state for ever is an error naming the kit cell.
fn wired_statement(kit_cell: &str, f: &Function, nets: &[(String, String)]) -> Result<Function> {
    let net = |pin: &str| nets.iter().find(|(p, _)| p == pin).map(|(_, n)| n.clone()).unwrap_or_else(|| pin.to_string());
    let value = |pin: &str| match TIES.iter().find(|(t, _)| *t == net(pin)) {
        Some((_, level)) => Expr::Const(*level),
        None => Expr::Var(net(pin)),
    };
    let fail = |what: String| Error::Input(format!("kit cell {kit_cell} wired {}: {what}", nets.iter().map(|(p, n)| format!("{p} on {n}")).collect::<Vec<_>>().join(", ")));
    let mut w = f.clone();
    w.next_state = Expr::parse(&f.next_state)?.substitute(&value).liberty();
    let clock = Expr::parse(&f.clocked_on)?.substitute(&value);
    if let Expr::Const(_) = clock {
        return Err(fail("the clock is tied".into()));
    }
    w.clocked_on = clock.liberty();
    for (slot, what) in [(&mut w.clear, "clear"), (&mut w.preset, "preset")] {
        *slot = match slot.as_deref().map(|t| Expr::parse(t).map(|e| e.substitute(&value))).transpose()? {
            Some(Expr::Const(true)) => return Err(fail(format!("the {what} is tied asserted"))),
            Some(Expr::Const(false)) | None => None,
            Some(e) => Some(e.liberty()),
        };
    }
    if w.clear.is_none() || w.preset.is_none() {
        (w.clear_preset_var1, w.clear_preset_var2) = (None, None);
    }
    w.inputs = Vec::new();
    for pin in &f.inputs {
        let n = net(pin);
        if !TIES.iter().any(|(t, _)| *t == n) && !w.inputs.contains(&n) {
            w.inputs.push(n);
        }
    }
    w.outputs = f.outputs.iter().map(|(p, e)| (net(p), e.clone())).collect();
    w.check(kit_cell)?;
    Ok(w)
}

/// `kit_cell` wired to behave as `cell`'s statement `f`, as one single-cell kit circuit: its
/// pins of the cell's names on those pins, each other input on an input of the cell that the
/// kit cell lacks or tied to VSS or VDD, tried in that order; the first wiring that behaves as
/// the cell (same_behaviour), or None.
fn wire_to(f: &Function, kit_cell: &str, role: Role) -> Result<Option<KitCircuit>> {
    let k = kit_cell_function(kit_cell)?;
    let free: Vec<&String> = k.inputs.iter().filter(|p| !f.inputs.contains(p)).collect();
    let spare: Vec<&str> = f.inputs.iter().filter(|p| !k.inputs.contains(p)).map(|p| p.as_str()).collect();
    let options: Vec<&str> = spare.iter().copied().chain(TIES.iter().map(|(t, _)| *t)).collect();
    // Every choice of one option a free pin, the first free pin's changing slowest.
    for n in 0..options.len().pow(free.len() as u32) {
        let choice: Vec<&str> = (0..free.len()).map(|i| options[n / options.len().pow((free.len() - 1 - i) as u32) % options.len()]).collect();
        if spare.iter().any(|s| choice.iter().filter(|c| *c == s).count() > 1) {
            continue;
        }
        let nets: Vec<(String, String)> = free.iter().zip(&choice).map(|(p, c)| (p.to_string(), c.to_string())).collect();
        let Ok(wired) = wired_statement(kit_cell, &k, &nets) else { continue };
        if same_behaviour(f, &wired)? {
            return Ok(Some(KitCircuit { name: kit_cell.into(), function: wired, parts: vec![Part { cell: kit_cell.into(), nets }], role }));
        }
    }
    Ok(None)
}

/// What synthesis builds from several kit cells, one entry a function: tried after the single
/// cells of LIKE_FOR_LIKE.
fn circuits_of_several_cells() -> Vec<KitCircuit> {
    let nets = |pairs: &[(&str, &str)]| pairs.iter().map(|(p, n)| (p.to_string(), n.to_string())).collect();
    vec![KitCircuit {
        name: "sg13g2_mux2_1+sg13g2_dfrbpq_1".into(),
        // The kit's mux2: X = (!S & A0) | (S & A1); with S = DE, A1 = D, A0 = Q it is
        // next_state (DE&D)|(!DE&IQ).
        function: Function::ff("(DE&D)|(!DE&IQ)", "CLK").clear("!RESET_B").inputs(&["D", "DE", "CLK", "RESET_B"]).output("Q", "IQ"),
        parts: vec![
            Part { cell: "sg13g2_mux2_1".into(), nets: nets(&[("A0", "Q"), ("A1", "D"), ("S", "DE"), ("X", "mux_x")]) },
            Part { cell: "sg13g2_dfrbpq_1".into(), nets: nets(&[("D", "mux_x")]) },
        ],
        role: Role::LikeForLike,
    }]
}

/// Whether kit circuit `k` does what the cell's statement `a` states: the same inputs, clock
/// and edge, asynchronous inputs (level and action), each of the cell's outputs (the state or
/// its inverse; the kit circuit may have more), and next_state for every setting of the
/// synchronous inputs and every state.
pub fn same_behaviour(a: &Function, k: &Function) -> Result<bool> {
    let sorted = |v: &[String]| {
        let mut v = v.to_vec();
        v.sort();
        v
    };
    if sorted(&a.inputs) != sorted(&k.inputs) || a.clock()? != k.clock()? {
        return Ok(false);
    }
    let key = |f: &Function| -> Result<Vec<(String, bool, bool)>> {
        let mut v: Vec<_> = f.async_pins()?.into_iter().map(|p| (p.pin.clone(), p.active_low, p.forces())).collect();
        v.sort_by(|x, y| x.0.cmp(&y.0));
        Ok(v)
    };
    if key(a)? != key(k)? || a.both_asserted_state()? != k.both_asserted_state()? {
        return Ok(false);
    }
    for (pin, _) in &a.outputs {
        if !k.outputs.iter().any(|(p, _)| p == pin) || a.output_follows_state(pin)? != k.output_follows_state(pin)? {
            return Ok(false);
        }
    }
    let syncs = sorted(&a.sync_pins()?);
    if syncs != sorted(&k.sync_pins()?) {
        return Ok(false);
    }
    for bits in 0..1usize << syncs.len() {
        let env: BTreeMap<String, bool> = syncs.iter().enumerate().map(|(i, p)| (p.clone(), bits >> i & 1 == 1)).collect();
        for iq in [false, true] {
            if a.next(&env, iq)? != k.next(&env, iq)? {
                return Ok(false);
            }
        }
    }
    Ok(true)
}

/// The like-for-like kit equivalent of a cell's function statement, or an error naming the
/// cell when synthesis has none listed here.
pub fn like_for_like(cell: &str, f: &Function) -> Result<KitCircuit> {
    for kit_cell in LIKE_FOR_LIKE {
        if let Some(c) = wire_to(f, kit_cell, Role::LikeForLike)? {
            return Ok(c);
        }
    }
    for c in circuits_of_several_cells() {
        if same_behaviour(f, &c.function)? {
            return Ok(c);
        }
    }
    let names: Vec<String> = LIKE_FOR_LIKE.iter().map(|c| c.to_string()).chain(circuits_of_several_cells().into_iter().map(|c| c.name)).collect();
    Err(Error::Input(format!("cell {cell}: no like-for-like kit equivalent for next_state {} (skaff::report::kit tries {})", f.next_state, names.join(", "))))
}

/// A cell's named peer: as it is where all its inputs are the cell's, else wired to behave as
/// the cell (an error naming both when no wiring does).
pub fn named_peer(cell: &str, f: &Function, peer: &str) -> Result<KitCircuit> {
    let k = kit_cell_function(peer)?;
    if k.inputs.iter().all(|p| f.inputs.contains(p)) {
        return KitCircuit::cell(peer, Role::Peer);
    }
    wire_to(f, peer, Role::Peer)?.ok_or_else(|| {
        Error::Input(format!(
            "cell {cell}: its kit peer {peer} has inputs the cell lacks ({}) and no wiring of them (to the cell's other inputs, VSS or VDD) behaves as the cell's statement",
            k.inputs.iter().filter(|p| !f.inputs.contains(p)).cloned().collect::<Vec<_>>().join(", ")
        ))
    })
}

/// The kit circuits a cell's report compares it with: its named peer (spec kit_peer, first
/// entry) and its like-for-like equivalent, one column where they are the same circuit.
pub fn comparisons(spec: &Spec, cell: &str) -> Result<Vec<KitCircuit>> {
    let peer = spec.cell(cell)?.kit_peer.first().cloned().ok_or_else(|| Error::Input(format!("spec: cell {cell} has no kit_peer")))?;
    let f = crate::cells::function(cell)?;
    let mut named = named_peer(cell, &f, &peer)?;
    let equivalent = like_for_like(cell, &f)?;
    if equivalent.parts == named.parts {
        named.role = Role::PeerAndLikeForLike;
        return Ok(vec![named]);
    }
    Ok(vec![named, equivalent])
}

/// A kit circuit extracted for the benches (each kit cell by Magic from the kit's GDS,
/// signoff::extract::extract_for_bench), with its Verilog model (the kit's models of its cells)
/// in `dir`. One cell as it is is itself; one wired, or several, are wrapped in one .subckt and
/// one Verilog module whose ports are the function statement's pins (a pin tied to a supply on
/// the wrapper's VDD or VSS, in Verilog 1'b1 or 1'b0).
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
    if let [(p, ex, model)] = parts.as_slice()
        && p.nets.is_empty()
    {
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
        let verilog_net = |x: &str| match TIES.iter().find(|(t, _)| *t == net(p, x)) {
            Some((_, level)) => format!("1'b{}", *level as u8),
            None => net(p, x),
        };
        let conns: Vec<String> = ex.pins.iter().filter(|x| *x != "VDD" && *x != "VSS").map(|x| format!(".{x}({})", verilog_net(x))).collect();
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

    fn nets(c: &KitCircuit) -> Vec<(String, String)> {
        c.parts.iter().flat_map(|p| p.nets.clone()).collect()
    }

    fn pairs(v: &[(&str, &str)]) -> Vec<(String, String)> {
        v.iter().map(|(a, b)| (a.to_string(), b.to_string())).collect()
    }

    /// The new cells' kit circuits are wired from the statements alone, and each behaves as
    /// its cell's statement.
    #[test]
    fn kit_cells_are_wired_to_the_cells_functions() {
        let f = |c: &str| crate::cells::function(c).unwrap();
        let sdfr = like_for_like("sdfr_1", &f("sdfr_1")).unwrap();
        assert_eq!((sdfr.name.as_str(), nets(&sdfr)), ("sg13g2_sdfrbpq_1", pairs(&[("SCD", "SI"), ("SCE", "SE")])));
        assert_eq!(sdfr.function.next_state, "(SE&SI)|(!SE&D)");
        let dfrs = like_for_like("dfrs_1", &f("dfrs_1")).unwrap();
        assert_eq!((dfrs.name.as_str(), nets(&dfrs)), ("sg13g2_sdfbbp_1", pairs(&[("SCD", "VSS"), ("SCE", "VSS")])));
        assert_eq!((dfrs.function.next_state.as_str(), dfrs.function.outputs.len()), ("D", 2));

        let peer = named_peer("sdfr_1", &f("sdfr_1"), "sg13g2_sdfbbp_1").unwrap();
        assert_eq!(nets(&peer), pairs(&[("SCD", "SI"), ("SCE", "SE"), ("SET_B", "VDD")]));
        assert!(peer.function.preset.is_none() && peer.function.clear_preset_var1.is_none());
        // Peers whose inputs are all the cell's are measured as they are.
        for cell in ["dfr_1", "dfre_1"] {
            let p = named_peer(cell, &f(cell), "sg13g2_dfrbp_1").unwrap();
            assert!(nets(&p).is_empty() && p.role == Role::Peer, "{cell}");
        }
        // The kit's flop with set and reset is dfrs_1's peer and its like-for-like: one column.
        let spec = Spec::load().unwrap();
        let c = comparisons(&spec, "dfrs_1").unwrap();
        assert_eq!((c.len(), c[0].role, nets(&c[0])), (1, Role::PeerAndLikeForLike, nets(&dfrs)));
        let c = comparisons(&spec, "sdfr_1").unwrap();
        assert_eq!(c.iter().map(|k| (k.name.as_str(), k.role)).collect::<Vec<_>>(), [("sg13g2_sdfbbp_1", Role::Peer), ("sg13g2_sdfrbpq_1", Role::LikeForLike)]);
        for cell in ["dfr_1", "dfre_1", "dfrs_1", "sdfr_1"] {
            for k in comparisons(&spec, cell).unwrap().iter().filter(|k| k.role != Role::Peer || !k.parts[0].nets.is_empty()) {
                assert!(same_behaviour(&f(cell), &k.function).unwrap(), "{cell}: {}", k.name);
            }
        }
    }

    /// Plants: a scan flop whose SI is inverted has no wiring of the kit's scan flops (an error
    /// naming the cell and the peer); SET_B tied low holds the state forced; a flop with set and
    /// reset whose reset wins is not sdfbbp_1.
    #[test]
    fn a_kit_cell_that_cannot_behave_as_the_cell_is_an_error() {
        let inverted = Function::ff("(SE&!SI)|(!SE&D)", "CLK").clear("!RESET_B").inputs(&["D", "SI", "SE", "CLK", "RESET_B"]).output("Q", "IQ");
        let e = named_peer("sdfx", &inverted, "sg13g2_sdfbbp_1").unwrap_err().to_string();
        assert!(e.contains("cell sdfx") && e.contains("sg13g2_sdfbbp_1") && e.contains("SCD, SCE, SET_B"), "{e}");
        assert!(like_for_like("sdfx", &inverted).is_err());
        let k = kit_cell_function("sg13g2_sdfbbp_1").unwrap();
        let e = wired_statement("sg13g2_sdfbbp_1", &k, &pairs(&[("SET_B", "VSS")])).unwrap_err().to_string();
        assert!(e.contains("sg13g2_sdfbbp_1") && e.contains("preset is tied asserted"), "{e}");
        let reset_wins = crate::cells::function("dfrs_1").unwrap().clear_preset_vars('L', 'H');
        assert!(named_peer("dfrsx", &reset_wins, "sg13g2_sdfbbp_1").is_err());
        assert!(like_for_like("dfrsx", &reset_wins).is_err());
    }

    #[test]
    fn wrapper_names_are_spice_and_verilog_names() {
        assert_eq!(wrapper_name("sg13g2_mux2_1+sg13g2_dfrbpq_1"), "kit_mux2_1_dfrbpq_1");
    }
}
