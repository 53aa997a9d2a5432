//! The leakage walk: the states the cell can reach (every input's level and the state), and
//! the input moves between them, planned from the function statement. Each state's leakage
//! and DC solution come from one DC deck (every later bench starts from such a solution); each
//! move's input charge (pin capacitance) from a transient that starts from the settled state
//! before it.
//!
//! The walk is planned from the function statement: from the state with every asynchronous
//! input asserted, the clock at rest and the synchronous inputs low, it goes each time to the
//! nearest state not yet visited, nearest meaning fewest asynchronous moves, then fewest
//! changes of the state, then fewest moves, ties broken by preferring synchronous inputs (in
//! pin order), then the clock, then asynchronous inputs; asynchronous inputs move only with the
//! clock at rest. When every state is visited, it makes the input moves not made yet (each
//! input must rise and fall). For dfr_1 this is the 15-move walk that the hand bench
//! (tests/cases/liberty/walk_0p30.sp) repeats.

use super::bench::{Bench, Pwl};
use super::{inner_nodes, Ctx, Roles, CAP_STEPS_PER_RAMP, LEAD, RELEASE_GAP, STEPS_PER_DELAY, STEPS_PER_SLOT};
use crate::error::{Error, Result};
use std::cmp::Reverse;
use std::collections::{BTreeMap, BTreeSet, BinaryHeap};
use crate::spice::Session;

/// A static state of the cell: every input's level (in Roles::inputs order) and the state.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct State {
    pub levels: Vec<bool>,
    pub iq: bool,
}

impl State {
    pub fn level_map(&self, roles: &Roles) -> BTreeMap<String, bool> {
        roles.inputs.iter().cloned().zip(self.levels.iter().copied()).collect()
    }
    /// Liberty's `when` of the state: every input, then every output, `!` where low.
    pub fn when(&self, roles: &Roles) -> String {
        let bang = |b: bool, n: &str| if b { n.to_string() } else { format!("!{n}") };
        let inputs = roles.inputs.iter().zip(&self.levels).map(|(p, l)| bang(*l, p));
        let outputs = roles.outputs.iter().map(|(p, follows)| bang(self.iq == *follows, p));
        inputs.chain(outputs).collect::<Vec<_>>().join("&")
    }
}

/// The walk: the start levels and state (None: not known until the first capture) and the
/// moves, one a slot from slot 1: (index into Roles::inputs, level to move to).
#[derive(Debug, Clone)]
pub struct Plan {
    pub start: Vec<bool>,
    pub start_iq: Option<bool>,
    pub moves: Moves,
}

/// Cost of a path: asynchronous moves, state changes, moves, then the preference ranks of the
/// moves in order (lexicographic).
type Cost = (usize, usize, usize, Vec<usize>);
/// Input moves: (index into Roles::inputs, level to move to).
type Moves = Vec<(usize, bool)>;

/// Plans the walk (see the module doc).
pub fn plan(roles: &Roles) -> Result<Plan> {
    let n = roles.inputs.len();
    let idx = |p: &str| roles.inputs.iter().position(|x| x == p).unwrap();
    let clock = idx(&roles.clock);
    let is_async: Vec<bool> = roles.inputs.iter().map(|p| roles.asyncs.iter().any(|a| a.pin == *p)).collect();
    // Preference: synchronous inputs, the clock, asynchronous inputs.
    let mut order: Vec<usize> = roles.syncs.iter().map(|p| idx(p)).collect();
    order.push(clock);
    order.extend(roles.asyncs.iter().map(|a| idx(&a.pin)));
    let rest = roles.clock_level(false);
    let mut start: Vec<bool> = vec![false; n];
    start[clock] = rest;
    for a in &roles.asyncs {
        start[idx(&a.pin)] = a.asserted();
    }
    let mut moves = Vec::new();
    let start_iq = roles.function.forced(&State { levels: start.clone(), iq: false }.level_map(roles))?;
    // Without an asynchronous input the state is not known at the start: the first move
    // captures 0.
    let mut cur = match start_iq {
        Some(q) => State { levels: start.clone(), iq: q },
        None => {
            for (p, v) in roles.capture(false) {
                start[idx(p)] = *v;
            }
            moves.push((clock, !rest));
            let mut levels = start.clone();
            levels[clock] = !rest;
            State { levels, iq: false }
        }
    };
    let step = |s: &State, k: usize| -> Result<Option<State>> {
        if is_async[k] && s.levels[clock] != rest {
            return Ok(None);
        }
        let level = !s.levels[k];
        let iq = roles.function.respond(&s.level_map(roles), &roles.inputs[k], level, Some(s.iq))?.unwrap_or(s.iq);
        let mut levels = s.levels.clone();
        levels[k] = level;
        Ok(Some(State { levels, iq }))
    };
    // Every reachable state.
    let mut reachable = BTreeSet::from([cur.clone()]);
    let mut frontier = vec![cur.clone()];
    while let Some(s) = frontier.pop() {
        for &k in &order {
            if let Some(t) = step(&s, k)?
                && reachable.insert(t.clone())
            {
                frontier.push(t);
            }
        }
    }
    let mut visited = BTreeSet::from([cur.clone()]);
    let mut made: BTreeSet<(usize, bool)> = moves.iter().copied().collect();
    loop {
        let missing_states = visited.len() < reachable.len();
        let missing_moves: BTreeSet<(usize, bool)> = (0..n).flat_map(|k| [(k, false), (k, true)]).filter(|m| !made.contains(m)).collect();
        if !missing_states && missing_moves.is_empty() {
            break;
        }
        // Dijkstra over paths from `cur`; the goal is an unvisited state, or else a move not
        // made yet.
        let mut heap: BinaryHeap<Reverse<(Cost, Moves, State)>> = BinaryHeap::new();
        heap.push(Reverse(((0, 0, 0, Vec::new()), Vec::new(), cur.clone())));
        let mut expanded = BTreeSet::new();
        let mut found = None;
        while let Some(Reverse((cost, path, s))) = heap.pop() {
            if let Some(last) = path.last() {
                let goal = if missing_states { !visited.contains(&s) } else { missing_moves.contains(last) };
                if goal {
                    found = Some(path);
                    break;
                }
            }
            if !expanded.insert(s.clone()) {
                continue;
            }
            for (rank, &k) in order.iter().enumerate() {
                if let Some(t) = step(&s, k)? {
                    let mut c = cost.clone();
                    c.0 += is_async[k] as usize;
                    c.1 += (t.iq != s.iq) as usize;
                    c.2 += 1;
                    c.3.push(rank);
                    let mut p = path.clone();
                    p.push((k, t.levels[k]));
                    heap.push(Reverse((c, p, t)));
                }
            }
        }
        let path = found.ok_or_else(|| Error::Tool("leakage walk: a state or an input move cannot be reached".into()))?;
        for (k, level) in path {
            cur = step(&cur, k)?.expect("a planned move");
            debug_assert_eq!(cur.levels[k], level);
            visited.insert(cur.clone());
            made.insert((k, level));
            moves.push((k, level));
        }
    }
    Ok(Plan { start, start_iq, moves })
}

/// What the walk found: leakage by state, pin capacitances, supply currents, and the DC
/// solution of every state (the settled state every other bench starts from).
#[derive(Debug, Clone)]
pub struct Walk {
    pub leakage: Vec<(String, f64)>,
    pub currents: Vec<(State, f64)>,
    /// Each state's node voltages: the outputs (by pin name) and the cell's inner nodes.
    pub solutions: Vec<(State, Vec<(String, f64)>)>,
    /// Each state's settled current out of every input's source (A), by pin.
    pub pin_currents: Vec<(State, Vec<(String, f64)>)>,
}

impl Walk {
    pub fn current(&self, s: &State) -> Result<f64> {
        self.currents.iter().find(|c| c.0 == *s).map(|c| c.1).ok_or_else(|| Error::Tool(format!("leakage walk: state {s:?} not visited")))
    }
    pub fn pin_current(&self, s: &State, pin: &str) -> Result<f64> {
        let c = self.pin_currents.iter().find(|c| c.0 == *s).ok_or_else(|| Error::Tool(format!("leakage walk: state {s:?} not visited")))?;
        c.1.iter().find(|p| p.0 == pin).map(|p| p.1).ok_or_else(|| Error::Tool(format!("leakage walk: no current of {pin}")))
    }
    pub fn solution(&self, s: &State) -> Result<&[(String, f64)]> {
        self.solutions.iter().find(|c| c.0 == *s).map(|c| c.1.as_slice()).ok_or_else(|| Error::Tool(format!("leakage walk: state {s:?} not visited, no settled state to start from")))
    }
}

/// The states of the walk in the order first visited, with the slot that reaches each.
pub fn visited(roles: &Roles, plan: &Plan) -> Result<Vec<(usize, State)>> {
    let mut cur = (plan.start.clone(), plan.start_iq);
    let mut states: Vec<(usize, State)> = Vec::new();
    if let Some(q) = plan.start_iq {
        states.push((0, State { levels: plan.start.clone(), iq: q }));
    }
    for (m, &(k, to)) in plan.moves.iter().enumerate() {
        let pin = &roles.inputs[k];
        let levels: BTreeMap<String, bool> = roles.inputs.iter().cloned().zip(cur.0.iter().copied()).collect();
        cur.1 = roles.function.respond(&levels, pin, to, cur.1)?;
        cur.0[k] = to;
        let q = cur.1.ok_or_else(|| Error::Tool(format!("leakage walk: the state is not known after moving {pin}")))?;
        let state = State { levels: cur.0.clone(), iq: q };
        if !states.iter().any(|(_, s)| *s == state) {
            states.push((m + 1, state));
        }
    }
    Ok(states)
}

/// The input moves of the walk, each from the settled state before it: (state before, index
/// into Roles::inputs, level moved to, state after).
pub fn moves(roles: &Roles) -> Result<Vec<(State, usize, bool, State)>> {
    let plan = plan(roles)?;
    let mut cur = (plan.start.clone(), plan.start_iq);
    let mut out = Vec::new();
    for &(k, to) in &plan.moves {
        let pin = &roles.inputs[k];
        let levels: BTreeMap<String, bool> = roles.inputs.iter().cloned().zip(cur.0.iter().copied()).collect();
        let next = roles.function.respond(&levels, pin, to, cur.1)?;
        let mut after = cur.0.clone();
        after[k] = to;
        // A move from a state not known yet (a flop without asynchronous inputs, before its
        // first capture) is not measured; the walk makes every move again later.
        if let (Some(q0), Some(q1)) = (cur.1, next) {
            out.push((State { levels: cur.0.clone(), iq: q0 }, k, to, State { levels: after.clone(), iq: q1 }));
        }
        cur = (after, next);
    }
    Ok(out)
}

/// The charge one input move draws from its source (C): from the settled state before it,
/// the pin ramps at the fastest slew, and its source's current is integrated over the ramp
/// itself (0 to 100%), less the settled current of the state after it (DC, from `held`) over
/// the ramp: a pin that drives a transparent latch carries a steady current that is not
/// capacitance. Why the ramp: that is the charge the driving stage moves while it switches,
/// which is what its delay sees; after the ramp the driver holds a rail. A longer window is not
/// a definition at 0.3 V: inner nodes discharged through subthreshold devices relax
/// logarithmically, and their coupling to the pin grows a window's charge about 1% for every
/// doubling (dfrs_1's RESET_B: 1.50 fF over 5.6 us, 1.57 fF over 89 us). The bench stops half a
/// ramp after it: the state the move reaches is the DC state `held` checked, and the delay
/// points and the extracted function check see the cell respond.
pub fn move_charge(ctx: &Ctx, session: &mut Session, m: &(State, usize, bool, State), n: usize) -> Result<f64> {
    let roles = &ctx.roles;
    let held = ctx.held.as_ref().expect("the settled states are known before the pin capacitances");
    let (before, k, to, after) = m;
    let s = ctx.fast();
    let load = ctx.loads[0];
    let f = ctx.ramp(s);
    let pin = &roles.inputs[*k];
    let mut b = ctx.bench_at(&format!("pin capacitance: {pin} to {}", *to as u8), load, before)?;
    let start = LEAD * 3.0 * ctx.base_slot(s, load);
    b.ramp(pin, start + f / 2.0, ctx.volts(*to), f)?;
    let src = format!("i(v{})", pin.to_lowercase());
    b.meas_integ("c", &src, start, start + f);
    b.tstop = start + 1.5 * f;
    b.tmax = ctx.accuracy.step * (ctx.scale.est(s, load) / STEPS_PER_DELAY).min(f / CAP_STEPS_PER_RAMP);
    let o = ctx.run(session, &format!("cap_{n}_{}_{}.sp", pin.to_lowercase(), *to as u8), &b)?;
    Ok(o.get("c")? - held.pin_current(after, pin)? * f)
}

/// Pin capacitances (pin, rise, fall) from the charges of the walk's moves: |charge| / VDD,
/// the mean over the moves of each pin and direction.
pub fn capacitances(ctx: &Ctx, moves: &[(State, usize, bool, State)], charges: &[f64]) -> Vec<(String, f64, f64)> {
    let v = ctx.vdd();
    let mean = |k: usize, rise: bool| -> f64 {
        let q: Vec<f64> = moves.iter().zip(charges).filter(|(m, _)| m.1 == k && m.2 == rise).map(|(_, c)| c.abs() / v).collect();
        q.iter().sum::<f64>() / q.len().max(1) as f64
    };
    ctx.roles.inputs.iter().enumerate().map(|(k, pin)| (pin.clone(), mean(k, true), mean(k, false))).collect()
}

/// Slots of the leakage run that bring each flop into its state (a few edges, then quiet).
const HOLD_SLOTS: f64 = 30.0;

/// Leakage of each state: one flop per state, each with its own supply, brought into its
/// state by a few edges in a transient; then a DC operating point from the transient's last
/// node voltages (.nodeset on every node of the cell) with the inputs at the state's levels.
/// Why DC: after an edge the supply current settles slowly and not in proportion to the delays
/// (at 1.2 V still 13% high 2 us after it, within 0.1% of DC only after 40 us), and a long
/// transient's last digits follow its step; the DC point is the settled state itself.
pub fn held_leakage(ctx: &Ctx, session: &mut Session, states: &[State]) -> Result<Walk> {
    let roles = &ctx.roles;
    // Flop k's nets: its own supply, inputs and outputs, a shared VSS.
    let net_of = |pin: &str, k: usize| -> String {
        match pin {
            "VDD" => format!("vdd{k}"),
            "VSS" => "vss".to_string(),
            x if roles.inputs.iter().any(|p| p == x) || roles.outputs.iter().any(|o| o.0 == x) => format!("{}{k}", x.to_lowercase()),
            x => format!("unconnected_{x}_{k}"),
        }
    };
    let v = ctx.vdd();
    let volts = |b: bool| if b { v } else { 0.0 };
    let load = ctx.loads[0];
    let slot = ctx.base_slot(ctx.fast(), load);
    let f = ctx.ramp(ctx.fast());
    let ev = |k: f64| k * slot + LEAD * slot + f / 2.0;
    let t_end = HOLD_SLOTS * slot;
    let released = roles.released_in_order()?;
    let first = roles.outputs[0].0.to_lowercase();
    let loads = |k: usize| -> String { roles.outputs.iter().map(|(o, _)| format!("CL{k}_{0} {0}{k} 0 {load:e}\n", o.to_lowercase())).collect() };
    let mut d = Bench::head(&ctx.set, "leakage of the held states");
    d.push_str("VVSS vss 0 0\n");
    for (k, st) in states.iter().enumerate() {
        let level = st.level_map(roles);
        // Every asynchronous input asserted from the start (a defined DC state), those the
        // state has released released in slot 0, one after the other in pin order. A state
        // the asynchronous inputs do not force and that differs from the state their release
        // leaves is captured in slot 1 (the synchronous inputs set to capture it), then the
        // clock and the synchronous inputs go to its levels.
        let forced_here = roles.function.forced(&level)?;
        let capture = forced_here.is_none() && released != Some(st.iq);
        // Sources in the order asynchronous inputs, clock, synchronous inputs.
        let mut src: Vec<(&str, Pwl)> = Vec::new();
        let mut releases = 0.0;
        for a in &roles.asyncs {
            let mut w = Pwl::new(volts(a.asserted()));
            if level[&a.pin] != a.asserted() {
                w.ramp(ev(RELEASE_GAP * releases), volts(level[&a.pin]), f)?;
                releases += 1.0;
            }
            src.push((&a.pin, w));
        }
        let rest = roles.clock_level(false);
        let mut c = Pwl::new(volts(if capture { rest } else { level[&roles.clock] }));
        if capture {
            c.ramp(ev(1.0), volts(!rest), f)?;
            if level[&roles.clock] == rest {
                c.ramp(ev(2.0), volts(rest), f)?;
            }
        }
        src.push((&roles.clock, c));
        for p in &roles.syncs {
            let start = if capture { roles.capture(st.iq)[p] } else { level[p] };
            let mut w = Pwl::new(volts(start));
            if start != level[p] {
                w.ramp(ev(3.0), volts(level[p]), f)?;
            }
            src.push((p, w));
        }
        d.push_str(&format!("VVDD{k} vdd{k} 0 {v:e}\n"));
        for (pin, w) in &src {
            d.push_str(&format!("V{}{k} {} 0 {}\n", pin.to_lowercase(), net_of(pin, k), w.spice()));
        }
        let nets: Vec<String> = ctx.set.netlist.pins.iter().map(|pin| net_of(pin, k)).collect();
        d.push_str(&format!("X{k} {} {}\n{}", nets.join(" "), ctx.set.netlist.subckt, loads(k)));
    }
    let tmax = slot / STEPS_PER_SLOT;
    d.push_str(&format!(".tran {tmax:e} {:e} 0 {tmax:e}\n", t_end + tmax));
    let inner = inner_nodes(&ctx.set.netlist)?;
    for k in 0..states.len() {
        for (o, _) in &roles.outputs {
            d.push_str(&format!(".meas tran {0}{k} find v({0}{k}) at={t_end:e}\n", o.to_lowercase()));
        }
        for (j, n) in inner.iter().enumerate() {
            d.push_str(&format!(".meas tran n{k}_{j} find v(x{k}.{n}) at={t_end:e}\n"));
        }
    }
    d.push_str(".end\n");
    let o = ctx.run_deck(session, "leakage_reach.sp", &d)?;
    // The DC deck: the same flops, inputs at their final levels, every node set to where the
    // transient left it.
    let mut dc = Bench::head(&ctx.set, "leakage of the held states: DC from the reached states");
    dc.push_str("VVSS vss 0 0\n");
    for (k, st) in states.iter().enumerate() {
        let level = st.level_map(roles);
        dc.push_str(&format!("VVDD{k} vdd{k} 0 {v:e}\n"));
        let pins = roles.asyncs.iter().map(|a| &a.pin).chain([&roles.clock]).chain(&roles.syncs);
        for pin in pins {
            dc.push_str(&format!("V{}{k} {} 0 {:e}\n", pin.to_lowercase(), net_of(pin, k), volts(level[pin])));
        }
        let nets: Vec<String> = ctx.set.netlist.pins.iter().map(|pin| net_of(pin, k)).collect();
        dc.push_str(&format!("X{k} {} {}\n{}", nets.join(" "), ctx.set.netlist.subckt, loads(k)));
        for (out, _) in &roles.outputs {
            let name = format!("{}{k}", out.to_lowercase());
            dc.push_str(&format!(".nodeset v({name})={:e}\n", o.get(&name)?));
        }
        for (j, n) in inner.iter().enumerate() {
            dc.push_str(&format!(".nodeset v(x{k}.{n})={:e}\n", o.get(&format!("n{k}_{j}"))?));
        }
    }
    // Every node of every flop printed with ten digits: the settled states the benches start from.
    dc.push_str(".control\nset numdgt=10\nop\n");
    for k in 0..states.len() {
        dc.push_str(&format!("let l{k} = i(vvdd{k})\nlet q{k} = v({first}{k})\nprint l{k} q{k}\n"));
        for (o, _) in &roles.outputs {
            dc.push_str(&format!("let o{k}_{0} = v({0}{k})\nprint o{k}_{0}\n", o.to_lowercase()));
        }
        for j in 0..inner.len() {
            dc.push_str(&format!("let n{k}_{j} = v(x{k}.{})\nprint n{k}_{j}\n", inner[j]));
        }
        for (j, pin) in roles.inputs.iter().enumerate() {
            dc.push_str(&format!("let i{k}_{j} = i(v{}{k})\nprint i{k}_{j}\n", pin.to_lowercase()));
        }
    }
    dc.push_str("set numdgt=6\n.endc\n.end\n");
    let o = ctx.run_deck(session, "leakage_dc.sp", &dc)?;
    let mut leak = Vec::new();
    let mut currents = Vec::new();
    let mut solutions = Vec::new();
    let mut pin_currents = Vec::new();
    for (k, st) in states.iter().enumerate() {
        let mut nodes = Vec::new();
        for (out, _) in &roles.outputs {
            nodes.push((out.clone(), o.get(&format!("o{k}_{}", out.to_lowercase()))?));
        }
        for (j, n) in inner.iter().enumerate() {
            nodes.push((n.clone(), o.get(&format!("n{k}_{j}"))?));
        }
        solutions.push((st.clone(), nodes));
        let mut pins = Vec::new();
        for (j, pin) in roles.inputs.iter().enumerate() {
            pins.push((pin.clone(), o.get(&format!("i{k}_{j}"))?));
        }
        pin_currents.push((st.clone(), pins));
        let qv = o.get(&format!("q{k}"))?;
        let high = roles.out_level(0, st.iq);
        if (high && qv < 0.9 * v) || (!high && qv > 0.1 * v) {
            return Err(Error::Tool(format!("{}: flop {k} did not reach its state ({} {qv} V)", o.deck.display(), roles.outputs[0].0)));
        }
        let i = -o.get(&format!("l{k}"))?;
        leak.push((st.when(roles), i * v));
        currents.push((st.clone(), i));
    }
    Ok(Walk { leakage: leak, currents, solutions, pin_currents })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::ff::Function;

    fn walk_of(f: &Function) -> (Roles, Plan) {
        let roles = Roles::of(f).unwrap();
        let plan = plan(&roles).unwrap();
        (roles, plan)
    }

    #[test]
    fn dfr_1_walks_the_fifteen_moves_of_its_hand_bench() {
        let (roles, p) = walk_of(&Function::ff("D", "CLK").clear("!RESET_B").inputs(&["D", "CLK", "RESET_B"]).output("Q", "IQ"));
        assert_eq!(roles.inputs, ["CLK", "D", "RESET_B"]);
        let names: Vec<String> = p.moves.iter().map(|(k, l)| format!("{}{}", roles.inputs[*k], if *l { "+" } else { "-" })).collect();
        assert_eq!(names, ["D+", "CLK+", "D-", "CLK-", "RESET_B+", "D+", "D-", "CLK+", "D+", "CLK-", "CLK+", "D-", "CLK-", "D+", "RESET_B-"]);
    }

    #[test]
    fn dfre_1_walks_every_reachable_state_and_moves_each_input_both_ways() {
        let (roles, p) = walk_of(&Function::ff("(DE&D)|(!DE&IQ)", "CLK").clear("!RESET_B").inputs(&["D", "DE", "CLK", "RESET_B"]).output("Q", "IQ"));
        let mut s = State { levels: p.start.clone(), iq: p.start_iq.unwrap() };
        let mut seen = BTreeSet::from([s.clone()]);
        for &(k, l) in &p.moves {
            let iq = roles.function.respond(&s.level_map(&roles), &roles.inputs[k], l, Some(s.iq)).unwrap().unwrap();
            s.levels[k] = l;
            s.iq = iq;
            seen.insert(s.clone());
        }
        // Reset asserted: 8 input settings with Q = 0; released: 8 settings x 2 states.
        assert_eq!(seen.len(), 24);
        for k in 0..roles.inputs.len() {
            for l in [false, true] {
                assert!(p.moves.contains(&(k, l)), "{} never moves to {l}", roles.inputs[k]);
            }
        }
        // The reset moves only with the clock low.
        let mut levels = p.start.clone();
        for &(k, l) in &p.moves {
            if roles.inputs[k] == "RESET_B" {
                assert!(!levels[0], "RESET_B moved with CLK high");
            }
            levels[k] = l;
        }
    }

    /// The states a plan visits, from its start.
    fn seen(roles: &Roles, p: &Plan) -> BTreeSet<State> {
        visited(roles, p).unwrap().into_iter().map(|v| v.1).collect()
    }

    #[test]
    fn dfrs_1_visits_both_asserted_in_the_state_clear_preset_var1_gives() {
        let f = Function::ff("D", "CLK").clear("!RESET_B").preset("!SET_B").clear_preset_vars('H', 'L').inputs(&["D", "CLK", "SET_B", "RESET_B"]).output("Q", "IQ");
        let (roles, p) = walk_of(&f);
        assert_eq!(roles.inputs, ["CLK", "D", "RESET_B", "SET_B"]);
        // Released one at a time in pin order: RESET_B first (SET_B still sets), then SET_B.
        assert_eq!(roles.released_in_order().unwrap(), Some(true));
        let states = seen(&roles, &p);
        // Released: 4 settings of CLK and D x 2 states; RESET_B alone: Q = 0; SET_B alone and
        // both: Q = 1.
        assert_eq!(states.len(), 20);
        let both: Vec<&State> = states.iter().filter(|s| !s.levels[2] && !s.levels[3]).collect();
        assert_eq!(both.len(), 4);
        assert!(both.iter().all(|s| s.iq), "{both:?}");
        // Planted: the reset winning (clear_preset_var1 L) gives Q = 0 there; the releases in
        // pin order still end with SET_B setting Q.
        let (roles, p) = walk_of(&f.clear_preset_vars('L', 'H'));
        assert!(seen(&roles, &p).iter().filter(|s| !s.levels[2] && !s.levels[3]).all(|s| !s.iq));
        assert_eq!(roles.released_in_order().unwrap(), Some(true));
    }

    #[test]
    fn a_flop_without_asynchronous_inputs_starts_with_a_capture() {
        let (roles, p) = walk_of(&Function::ff("D", "CLK").inputs(&["D", "CLK"]).output("Q", "IQ"));
        assert_eq!(p.start_iq, None);
        assert_eq!(p.moves[0], (0, true), "{:?}", roles.inputs);
    }
}
