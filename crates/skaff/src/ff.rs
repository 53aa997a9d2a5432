//! A cell's function statement, in the terms of the Liberty ff group: next_state, clocked_on
//! (with its edge), clear, preset, clear_preset_var1/2, and each output's function of the
//! state (Q = IQ, QN = IQN), with the pin directions. Each cell states it once
//! (cells/<name>/function.rs); the Verilog model, the Liberty ff group and arcs, the
//! extracted-function stimulus and the Monte Carlo bench are all derived from it here.
//!
//! Expressions use the Liberty operators a cell needs: `!` (not), `&` (and), `|` (or), `^`
//! (xor), parentheses, `0` and `1`; names are pins or the state variables.

use crate::error::{Error, Result};
use std::collections::BTreeMap;

/// A Boolean expression over pins and the state variables.
#[derive(Debug, Clone, PartialEq)]
pub enum Expr {
    Const(bool),
    Var(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

impl Expr {
    /// Parses a Liberty function string: `(DE&D)|(!DE&IQ)`.
    pub fn parse(text: &str) -> Result<Expr> {
        let tokens = tokenize(text)?;
        let mut p = Parser { tokens: &tokens, at: 0, text };
        let e = p.or()?;
        if p.at != tokens.len() {
            return Err(Error::Input(format!("function \"{text}\": unexpected '{}'", tokens[p.at])));
        }
        Ok(e)
    }

    /// The value under `env` (every name must have one).
    pub fn eval(&self, env: &BTreeMap<String, bool>) -> Result<bool> {
        Ok(match self {
            Expr::Const(v) => *v,
            Expr::Var(n) => *env.get(n).ok_or_else(|| Error::Input(format!("function: no value for {n}")))?,
            Expr::Not(a) => !a.eval(env)?,
            Expr::And(a, b) => a.eval(env)? && b.eval(env)?,
            Expr::Or(a, b) => a.eval(env)? || b.eval(env)?,
            Expr::Xor(a, b) => a.eval(env)? ^ b.eval(env)?,
        })
    }

    /// The names it reads, in order of first appearance.
    pub fn vars(&self) -> Vec<String> {
        let mut v = Vec::new();
        self.collect(&mut v);
        v
    }

    fn collect(&self, v: &mut Vec<String>) {
        match self {
            Expr::Const(_) => {}
            Expr::Var(n) => {
                if !v.contains(n) {
                    v.push(n.clone());
                }
            }
            Expr::Not(a) => a.collect(v),
            Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                a.collect(v);
                b.collect(v);
            }
        }
    }

    /// A single literal: (name, true) for `A`, (name, false) for `!A`.
    pub fn literal(&self) -> Option<(&str, bool)> {
        match self {
            Expr::Var(n) => Some((n, true)),
            Expr::Not(a) => match a.as_ref() {
                Expr::Var(n) => Some((n, false)),
                _ => None,
            },
            _ => None,
        }
    }

    /// Verilog expression text (`~`, `&`, `|`, `^`), fully parenthesised.
    pub fn verilog(&self) -> String {
        match self {
            Expr::Const(v) => if *v { "1'b1".into() } else { "1'b0".into() },
            Expr::Var(n) => n.clone(),
            Expr::Not(a) => format!("~{}", a.verilog_atom()),
            Expr::And(a, b) => format!("{} & {}", a.verilog_atom(), b.verilog_atom()),
            Expr::Or(a, b) => format!("{} | {}", a.verilog_atom(), b.verilog_atom()),
            Expr::Xor(a, b) => format!("{} ^ {}", a.verilog_atom(), b.verilog_atom()),
        }
    }

    /// The expression with each name replaced by `f(name)`, constants folded away (`0&X` is 0,
    /// `1&X` is X, `!1` is 0 ...): a kit cell's statement with pins tied to a supply.
    pub fn substitute(&self, f: &impl Fn(&str) -> Expr) -> Expr {
        use Expr::*;
        match self {
            Const(v) => Const(*v),
            Var(n) => f(n),
            Not(a) => match a.substitute(f) {
                Const(v) => Const(!v),
                a => Not(Box::new(a)),
            },
            And(a, b) => match (a.substitute(f), b.substitute(f)) {
                (Const(false), _) | (_, Const(false)) => Const(false),
                (Const(true), x) | (x, Const(true)) => x,
                (a, b) => And(Box::new(a), Box::new(b)),
            },
            Or(a, b) => match (a.substitute(f), b.substitute(f)) {
                (Const(true), _) | (_, Const(true)) => Const(true),
                (Const(false), x) | (x, Const(false)) => x,
                (a, b) => Or(Box::new(a), Box::new(b)),
            },
            Xor(a, b) => match (a.substitute(f), b.substitute(f)) {
                (Const(c), Const(d)) => Const(c ^ d),
                (Const(c), x) | (x, Const(c)) => if c { Not(Box::new(x)) } else { x },
                (a, b) => Xor(Box::new(a), Box::new(b)),
            },
        }
    }

    /// Liberty function text (`!`, `&`, `|`, `^`), each operand of a binary operator that is
    /// itself one in parentheses: `(SE&SI)|(!SE&D)`.
    pub fn liberty(&self) -> String {
        let atom = |e: &Expr| match e {
            Expr::Const(_) | Expr::Var(_) | Expr::Not(_) => e.liberty(),
            _ => format!("({})", e.liberty()),
        };
        match self {
            Expr::Const(v) => (if *v { "1" } else { "0" }).into(),
            Expr::Var(n) => n.clone(),
            Expr::Not(a) => format!("!{}", atom(a)),
            Expr::And(a, b) => format!("{}&{}", atom(a), atom(b)),
            Expr::Or(a, b) => format!("{}|{}", atom(a), atom(b)),
            Expr::Xor(a, b) => format!("{}^{}", atom(a), atom(b)),
        }
    }

    fn verilog_atom(&self) -> String {
        match self {
            Expr::Const(_) | Expr::Var(_) | Expr::Not(_) => self.verilog(),
            _ => format!("({})", self.verilog()),
        }
    }
}

fn tokenize(text: &str) -> Result<Vec<String>> {
    let mut out = Vec::new();
    let mut chars = text.chars().peekable();
    while let Some(&c) = chars.peek() {
        if c.is_whitespace() {
            chars.next();
        } else if "!&|^()".contains(c) {
            out.push(c.to_string());
            chars.next();
        } else if c.is_ascii_alphanumeric() || c == '_' {
            let mut name = String::new();
            while let Some(&c) = chars.peek() {
                if c.is_ascii_alphanumeric() || c == '_' {
                    name.push(c);
                    chars.next();
                } else {
                    break;
                }
            }
            out.push(name);
        } else {
            return Err(Error::Input(format!("function \"{text}\": unexpected character '{c}'")));
        }
    }
    Ok(out)
}

/// Precedence, loosest first: `|`, `^`, `&`, `!`.
struct Parser<'a> {
    tokens: &'a [String],
    at: usize,
    text: &'a str,
}

impl<'a> Parser<'a> {
    fn peek(&self) -> Option<&'a str> {
        self.tokens.get(self.at).map(|s| s.as_str())
    }
    fn binary(&mut self, op: &str, next: fn(&mut Self) -> Result<Expr>, make: fn(Box<Expr>, Box<Expr>) -> Expr) -> Result<Expr> {
        let mut e = next(self)?;
        while self.peek() == Some(op) {
            self.at += 1;
            e = make(Box::new(e), Box::new(next(self)?));
        }
        Ok(e)
    }
    fn or(&mut self) -> Result<Expr> {
        self.binary("|", Self::xor, Expr::Or)
    }
    fn xor(&mut self) -> Result<Expr> {
        self.binary("^", Self::and, Expr::Xor)
    }
    fn and(&mut self) -> Result<Expr> {
        self.binary("&", Self::unary, Expr::And)
    }
    fn unary(&mut self) -> Result<Expr> {
        match self.peek() {
            Some("!") => {
                self.at += 1;
                Ok(Expr::Not(Box::new(self.unary()?)))
            }
            Some("(") => {
                self.at += 1;
                let e = self.or()?;
                if self.peek() != Some(")") {
                    return Err(Error::Input(format!("function \"{}\": missing ')'", self.text)));
                }
                self.at += 1;
                Ok(e)
            }
            Some("0") => {
                self.at += 1;
                Ok(Expr::Const(false))
            }
            Some("1") => {
                self.at += 1;
                Ok(Expr::Const(true))
            }
            Some(t) if t.chars().next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_') => {
                self.at += 1;
                Ok(Expr::Var(t.to_string()))
            }
            Some(t) => Err(Error::Input(format!("function \"{}\": unexpected '{t}'", self.text))),
            None => Err(Error::Input(format!("function \"{}\": ends too early", self.text))),
        }
    }
}

/// What an asynchronous input does while asserted.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum AsyncAction {
    Clear,
    Preset,
}

/// An asynchronous input: its pin, whether it is asserted low, and what it does.
#[derive(Debug, Clone, PartialEq)]
pub struct AsyncPin {
    pub pin: String,
    pub active_low: bool,
    pub action: AsyncAction,
}

impl AsyncPin {
    /// The pin's level while asserted.
    pub fn asserted(&self) -> bool {
        !self.active_low
    }
    /// The state it forces.
    pub fn forces(&self) -> bool {
        self.action == AsyncAction::Preset
    }
}

/// A cell's function statement (see the module doc). Build it with [`Function::ff`] and the
/// builder methods; [`Function::check`] runs when a cell is looked up.
#[derive(Debug, Clone)]
pub struct Function {
    /// The state variables (IQ, IQN).
    pub state: (String, String),
    pub next_state: String,
    pub clocked_on: String,
    pub clear: Option<String>,
    pub preset: Option<String>,
    /// What the state is with clear and preset both asserted: L, H, N (no change), T, X.
    pub clear_preset_var1: Option<char>,
    pub clear_preset_var2: Option<char>,
    /// Inputs in the cell's pin order.
    pub inputs: Vec<String>,
    /// (output pin, its function of the state).
    pub outputs: Vec<(String, String)>,
}

impl Function {
    /// `ff (IQ, IQN) { next_state; clocked_on }`.
    pub fn ff(next_state: &str, clocked_on: &str) -> Function {
        Function {
            state: ("IQ".into(), "IQN".into()),
            next_state: next_state.into(),
            clocked_on: clocked_on.into(),
            clear: None,
            preset: None,
            clear_preset_var1: None,
            clear_preset_var2: None,
            inputs: Vec::new(),
            outputs: Vec::new(),
        }
    }
    pub fn clear(mut self, e: &str) -> Function {
        self.clear = Some(e.into());
        self
    }
    pub fn preset(mut self, e: &str) -> Function {
        self.preset = Some(e.into());
        self
    }
    pub fn clear_preset_vars(mut self, v1: char, v2: char) -> Function {
        self.clear_preset_var1 = Some(v1);
        self.clear_preset_var2 = Some(v2);
        self
    }
    pub fn inputs(mut self, pins: &[&str]) -> Function {
        self.inputs = pins.iter().map(|p| p.to_string()).collect();
        self
    }
    pub fn output(mut self, pin: &str, function: &str) -> Function {
        self.outputs.push((pin.into(), function.into()));
        self
    }

    pub fn next_state_expr(&self) -> Result<Expr> {
        Expr::parse(&self.next_state)
    }

    /// The clock pin and whether it clocks on the rising edge.
    pub fn clock(&self) -> Result<(String, bool)> {
        let e = Expr::parse(&self.clocked_on)?;
        let (pin, rising) = e.literal().ok_or_else(|| Error::Input(format!("clocked_on \"{}\": not a pin or its inverse", self.clocked_on)))?;
        Ok((pin.to_string(), rising))
    }

    /// The asynchronous inputs: each of clear and preset must be one pin, or its inverse.
    pub fn async_pins(&self) -> Result<Vec<AsyncPin>> {
        let mut v = Vec::new();
        for (text, action) in [(&self.clear, AsyncAction::Clear), (&self.preset, AsyncAction::Preset)] {
            if let Some(t) = text {
                let e = Expr::parse(t)?;
                let (pin, high) = e.literal().ok_or_else(|| Error::Input(format!("{action:?} \"{t}\": not a pin or its inverse")))?;
                v.push(AsyncPin { pin: pin.into(), active_low: !high, action });
            }
        }
        Ok(v)
    }

    /// The synchronous inputs (those next_state reads), in pin order.
    pub fn sync_pins(&self) -> Result<Vec<String>> {
        let vars = self.next_state_expr()?.vars();
        Ok(self.inputs.iter().filter(|p| vars.contains(p)).cloned().collect())
    }

    /// next_state for the given synchronous inputs and present state.
    pub fn next(&self, inputs: &BTreeMap<String, bool>, iq: bool) -> Result<bool> {
        let mut env = inputs.clone();
        env.insert(self.state.0.clone(), iq);
        env.insert(self.state.1.clone(), !iq);
        self.next_state_expr()?.eval(&env)
    }

    /// Whether an output follows the state (true: Q = IQ) or its inverse (false: QN = IQN).
    pub fn output_follows_state(&self, pin: &str) -> Result<bool> {
        let (_, f) = self.outputs.iter().find(|(p, _)| p == pin).ok_or_else(|| Error::Input(format!("function: no output {pin}")))?;
        match Expr::parse(f)?.literal() {
            Some((v, true)) if v == self.state.0 => Ok(true),
            Some((v, true)) if v == self.state.1 => Ok(false),
            Some((v, false)) if v == self.state.0 => Ok(false),
            Some((v, false)) if v == self.state.1 => Ok(true),
            _ => Err(Error::Input(format!("output {pin} = \"{f}\": not the state or its inverse"))),
        }
    }

    /// The state with both clear and preset asserted (clear_preset_var1 gives IQ), or None
    /// where the cell has not both.
    pub fn both_asserted_state(&self) -> Result<Option<bool>> {
        if self.clear.is_none() || self.preset.is_none() {
            return Ok(None);
        }
        match self.clear_preset_var1 {
            Some('L') => Ok(Some(false)),
            Some('H') => Ok(Some(true)),
            other => Err(Error::Input(format!("clear_preset_var1 {other:?}: SKAFF cells state L or H"))),
        }
    }

    /// Every check that can fail without a simulator: each expression parses, reads only
    /// inputs and the state, the clock is an input, outputs are the state or its inverse,
    /// and every input does something.
    pub fn check(&self, cell: &str) -> Result<()> {
        let fail = |what: String| Error::Input(format!("cell {cell}: function: {what}"));
        let state = [self.state.0.as_str(), self.state.1.as_str()];
        let ns = self.next_state_expr().map_err(|e| fail(e.to_string()))?;
        for v in ns.vars() {
            if !self.inputs.contains(&v) && !state.contains(&v.as_str()) {
                return Err(fail(format!("next_state reads {v}, which is no input")));
            }
        }
        let (clk, _) = self.clock().map_err(|e| fail(e.to_string()))?;
        if !self.inputs.contains(&clk) {
            return Err(fail(format!("clocked_on names {clk}, which is no input")));
        }
        let asyncs = self.async_pins().map_err(|e| fail(e.to_string()))?;
        for a in &asyncs {
            if !self.inputs.contains(&a.pin) {
                return Err(fail(format!("{:?} names {}, which is no input", a.action, a.pin)));
            }
        }
        self.both_asserted_state().map_err(|e| fail(e.to_string()))?;
        if self.outputs.is_empty() {
            return Err(fail("no output".into()));
        }
        for (o, _) in &self.outputs {
            self.output_follows_state(o).map_err(|e| fail(e.to_string()))?;
        }
        let syncs = self.sync_pins().map_err(|e| fail(e.to_string()))?;
        for i in &self.inputs {
            if *i != clk && !syncs.contains(i) && !asyncs.iter().any(|a| a.pin == *i) {
                return Err(fail(format!("input {i} is neither clock, synchronous nor asynchronous")));
            }
            if syncs.contains(i) && self.sensitizations(i)?.is_empty() {
                return Err(fail(format!("next_state never depends on {i}")));
            }
        }
        Ok(())
    }

    /// Every setting of the other synchronous inputs and the present state under which
    /// `pin` decides next_state, in a fixed order (binary count over the synchronous pins in
    /// pin order, then IQ).
    pub fn sensitizations(&self, pin: &str) -> Result<Vec<Setting>> {
        let others: Vec<String> = self.sync_pins()?.into_iter().filter(|p| p != pin).collect();
        let mut found = Vec::new();
        for bits in 0..(1u32 << (others.len() + 1)) {
            let mut env: BTreeMap<String, bool> = others.iter().enumerate().map(|(i, p)| (p.clone(), bits >> (others.len() - i) & 1 == 1)).collect();
            let iq = bits & 1 == 1;
            env.insert(pin.into(), false);
            let low = self.next(&env, iq)?;
            env.insert(pin.into(), true);
            let high = self.next(&env, iq)?;
            if low != high {
                env.remove(pin);
                found.push(Setting { others: env, iq, next_if_low: low, next_if_high: high });
            }
        }
        Ok(found)
    }

    /// The setting for a constraint on `pin` changing to `to` near the clock edge. `setup`:
    /// the new value must be captured; else (hold) the old one. A setting where the captured
    /// value differs from the present state is preferred, so that Q switches and clk-to-Q
    /// shows the push-out; otherwise Q must stay where it is.
    pub fn constraint_setting(&self, pin: &str, to: bool, setup: bool) -> Result<Setting> {
        let all = self.sensitizations(pin)?;
        let captured = |s: &Setting| if setup == to { s.next_if_high } else { s.next_if_low };
        all.iter()
            .find(|s| captured(s) != s.iq)
            .or(all.first())
            .cloned()
            .ok_or_else(|| Error::Input(format!("function: next_state never depends on {pin}")))
    }

    /// A setting of the synchronous inputs under which the clock captures `value` (from a
    /// present state of !value), through the first synchronous pin that can decide it.
    pub fn capture_setting(&self, value: bool) -> Result<(BTreeMap<String, bool>, String)> {
        for pin in self.sync_pins()? {
            for s in self.sensitizations(&pin)? {
                if s.iq != value && (s.next_if_low == value || s.next_if_high == value) {
                    let mut inputs = s.others.clone();
                    inputs.insert(pin.clone(), s.next_if_high == value);
                    return Ok((inputs, pin));
                }
            }
        }
        Err(Error::Input(format!("function: no input setting captures {}", value as u8)))
    }

    /// The state the asserted asynchronous inputs force with every input at `levels`, or None
    /// when none is asserted.
    pub fn forced(&self, levels: &BTreeMap<String, bool>) -> Result<Option<bool>> {
        let asyncs = self.async_pins()?;
        let mut on = Vec::new();
        for a in &asyncs {
            let level = *levels.get(&a.pin).ok_or_else(|| Error::Input(format!("function: no level for {}", a.pin)))?;
            if level == a.asserted() {
                on.push(a);
            }
        }
        match on.as_slice() {
            [] => Ok(None),
            [a] => Ok(Some(a.forces())),
            _ => self.both_asserted_state(),
        }
    }

    /// The state after `pin` moves to `level` (every input at `levels` before the move) from
    /// the state `iq` (None: not known): an asserted asynchronous input forces it, the clock's
    /// active edge captures next_state while none is asserted, anything else keeps it.
    pub fn respond(&self, levels: &BTreeMap<String, bool>, pin: &str, level: bool, iq: Option<bool>) -> Result<Option<bool>> {
        let mut after = levels.clone();
        let before = after.insert(pin.to_string(), level).ok_or_else(|| Error::Input(format!("function: no level for {pin}")))?;
        if let Some(v) = self.forced(&after)? {
            return Ok(Some(v));
        }
        let (clock, rising) = self.clock()?;
        if pin == clock && before != level && level == rising {
            let syncs: BTreeMap<String, bool> = self.sync_pins()?.into_iter().map(|p| (p.clone(), after[&p])).collect();
            return Ok(match iq {
                Some(q) => Some(self.next(&syncs, q)?),
                None => {
                    let (low, high) = (self.next(&syncs, false)?, self.next(&syncs, true)?);
                    (low == high).then_some(low)
                }
            });
        }
        Ok(iq)
    }

    /// Liberty's nextstate_type of a synchronous input: `load` where one of its levels keeps
    /// the state whatever the other inputs (an enable), else `data`.
    pub fn nextstate_type(&self, pin: &str) -> Result<&'static str> {
        let others: Vec<String> = self.sync_pins()?.into_iter().filter(|p| p != pin).collect();
        for level in [false, true] {
            let mut holds = true;
            for bits in 0..(1u32 << others.len()) {
                let mut env: BTreeMap<String, bool> = others.iter().enumerate().map(|(i, p)| (p.clone(), bits >> i & 1 == 1)).collect();
                env.insert(pin.to_string(), level);
                for iq in [false, true] {
                    holds &= self.next(&env, iq)? == iq;
                }
            }
            if holds {
                return Ok("load");
            }
        }
        Ok("data")
    }

    /// The behavioural Verilog module body (ports, state, clocking, async behaviour, outputs);
    /// the caller adds the specify block before `endmodule`.
    pub fn verilog_body(&self, module: &str) -> Result<String> {
        use std::fmt::Write;
        let (clk, rising) = self.clock()?;
        let asyncs = self.async_pins()?;
        let ns = self.next_state_expr()?;
        let (iq, iqn) = &self.state;
        let mut o = String::new();
        let ports: Vec<&str> = self.outputs.iter().map(|(p, _)| p.as_str()).chain(self.inputs.iter().map(|s| s.as_str())).collect();
        let _ = writeln!(o, "module {module} ({});", ports.join(", "));
        let outs: Vec<&str> = self.outputs.iter().map(|(p, _)| p.as_str()).collect();
        let _ = writeln!(o, "  output {};", outs.join(", "));
        let _ = writeln!(o, "  input {};", self.inputs.join(", "));
        let _ = writeln!(o, "  reg {iq};");
        let asserted = |a: &AsyncPin| if a.active_low { format!("!{}", a.pin) } else { a.pin.clone() };
        let released = |a: &AsyncPin| if a.active_low { a.pin.clone() } else { format!("!{}", a.pin) };
        let both = self.both_asserted_state()?;
        let level = |v: bool| if v { "1'b1" } else { "1'b0" };
        let body = ns.verilog().replace(iqn.as_str(), &format!("~{iq}"));
        let edge = if rising { "posedge" } else { "negedge" };
        if asyncs.is_empty() {
            let _ = writeln!(o, "  always @({edge} {clk})\n    {iq} <= {body};");
        } else {
            let free: Vec<String> = asyncs.iter().map(released).collect();
            let _ = writeln!(o, "  // The clock edge captures next_state while no asynchronous input is asserted.");
            let _ = writeln!(o, "  always @({edge} {clk})\n    if ({}) {iq} <= {body};", free.join(" && "));
            // A level process: an input released while another is still asserted hands the
            // state to the other one at once, and the last one released leaves it as it is.
            let _ = writeln!(o, "  // Asynchronous inputs act while asserted, whatever the clock does.");
            let pins: Vec<&str> = asyncs.iter().map(|a| a.pin.as_str()).collect();
            let _ = writeln!(o, "  always @({})", pins.join(" or "));
            let mut branches = Vec::new();
            if let (Some(v), [a, b]) = (both, asyncs.as_slice()) {
                branches.push(format!("if ({} && {}) {iq} <= {};", asserted(a), asserted(b), level(v)));
            }
            for a in &asyncs {
                branches.push(format!("if ({}) {iq} <= {};", asserted(a), level(a.forces())));
            }
            let _ = writeln!(o, "    {}", branches.join("\n    else "));
            let _ = writeln!(o, "  // One already asserted when the simulation starts acts as well.");
            let mut init = Vec::new();
            if let (Some(v), [a, b]) = (both, asyncs.as_slice()) {
                init.push(format!("if ({} === 1'b{} && {} === 1'b{}) {iq} = {};", a.pin, a.asserted() as u8, b.pin, b.asserted() as u8, level(v)));
            }
            for a in &asyncs {
                init.push(format!("if ({} === 1'b{}) {iq} = {};", a.pin, a.asserted() as u8, level(a.forces())));
            }
            let _ = writeln!(o, "  initial #0 {}", init.join(" else "));
        }
        for (pin, _) in &self.outputs {
            if self.output_follows_state(pin)? {
                let _ = writeln!(o, "  buf ({pin}, {iq});");
            } else {
                let _ = writeln!(o, "  not ({pin}, {iq});");
            }
        }
        Ok(o)
    }
}

/// A setting of the other synchronous inputs and the present state, and next_state with
/// the pin low and high.
#[derive(Debug, Clone, PartialEq)]
pub struct Setting {
    pub others: BTreeMap<String, bool>,
    pub iq: bool,
    pub next_if_low: bool,
    pub next_if_high: bool,
}

#[cfg(test)]
mod tests {
    use super::*;

    fn dfre() -> Function {
        Function::ff("(DE&D)|(!DE&IQ)", "CLK").clear("!RESET_B").inputs(&["D", "DE", "CLK", "RESET_B"]).output("Q", "IQ")
    }

    #[test]
    fn parses_and_evaluates_with_liberty_precedence() {
        let e = Expr::parse("A|B&!C^D").unwrap();
        let env = |a, b, c, d| [("A", a), ("B", b), ("C", c), ("D", d)].into_iter().map(|(k, v)| (k.to_string(), v)).collect();
        // A | ((B & !C) ^ D)
        assert!(!e.eval(&env(false, true, false, true)).unwrap());
        assert!(e.eval(&env(false, true, false, false)).unwrap());
        assert!(e.eval(&env(true, false, false, false)).unwrap());
        assert_eq!(e.vars(), vec!["A", "B", "C", "D"]);
        for bad in ["A&", "(A", "A)", "A $ B", ""] {
            assert!(Expr::parse(bad).is_err(), "{bad} parsed");
        }
    }

    #[test]
    fn substitutes_pins_and_folds_ties() {
        let e = Expr::parse("(SCE&SCD)|(!SCE&D)").unwrap();
        let renamed = |n: &str| Expr::Var(match n { "SCE" => "SE", "SCD" => "SI", n => n }.to_string());
        assert_eq!(e.substitute(&renamed).liberty(), "(SE&SI)|(!SE&D)");
        let tied_low = |n: &str| if n.starts_with("SC") { Expr::Const(false) } else { Expr::Var(n.into()) };
        assert_eq!(e.substitute(&tied_low).liberty(), "D");
        let tied_high = |n: &str| if n.starts_with("SC") { Expr::Const(true) } else { Expr::Var(n.into()) };
        assert_eq!(e.substitute(&tied_high).liberty(), "1");
        let x = Expr::parse("A^B").unwrap();
        assert_eq!(x.substitute(&|n: &str| if n == "A" { Expr::Const(true) } else { Expr::Var(n.into()) }).liberty(), "!B");
        assert_eq!(x.substitute(&|_: &str| Expr::Const(true)), Expr::Const(false));
        // Printed text parses back to the same expression.
        for t in ["A|B&!C^D", "!(A|B)&C", "(DE&D)|(!DE&IQ)"] {
            let e = Expr::parse(t).unwrap();
            assert_eq!(Expr::parse(&e.liberty()).unwrap(), e, "{t}");
        }
    }

    #[test]
    fn derives_pins_of_an_enable_flop() {
        let f = dfre();
        f.check("dfre_1").unwrap();
        assert_eq!(f.clock().unwrap(), ("CLK".to_string(), true));
        assert_eq!(f.sync_pins().unwrap(), vec!["D", "DE"]);
        let a = f.async_pins().unwrap();
        assert_eq!(a, vec![AsyncPin { pin: "RESET_B".into(), active_low: true, action: AsyncAction::Clear }]);
        // D matters only with DE = 1; DE only with D != IQ.
        assert!(f.sensitizations("D").unwrap().iter().all(|s| s.others["DE"]));
        assert!(f.sensitizations("DE").unwrap().iter().all(|s| s.others["D"] != s.iq));
        // DE rising captures D != IQ: Q switches. DE falling keeps IQ: Q must stay.
        let s = f.constraint_setting("DE", true, true).unwrap();
        assert_ne!(s.next_if_high, s.iq);
        let s = f.constraint_setting("DE", false, true).unwrap();
        assert_eq!(s.next_if_low, s.iq);
        let (inputs, pin) = f.capture_setting(true).unwrap();
        assert_eq!(pin, "D");
        assert!(inputs["DE"] && inputs["D"]);
    }

    #[test]
    fn responds_to_each_input_as_the_statement_says() {
        let f = dfre();
        let lv = |d, de, clk, r| -> BTreeMap<String, bool> { [("D", d), ("DE", de), ("CLK", clk), ("RESET_B", r)].into_iter().map(|(k, v)| (k.to_string(), v)).collect() };
        // Reset asserted forces 0; a clock edge then does nothing.
        assert_eq!(f.respond(&lv(true, true, false, false), "CLK", true, Some(false)).unwrap(), Some(false));
        // Released: the rising edge captures D with DE = 1, keeps the state with DE = 0.
        assert_eq!(f.respond(&lv(true, true, false, true), "CLK", true, Some(false)).unwrap(), Some(true));
        assert_eq!(f.respond(&lv(true, false, false, true), "CLK", true, Some(false)).unwrap(), Some(false));
        assert_eq!(f.respond(&lv(true, false, false, true), "CLK", true, None).unwrap(), None);
        // The falling edge and a data change keep it; asserting the reset clears it.
        assert_eq!(f.respond(&lv(false, true, true, true), "CLK", false, Some(true)).unwrap(), Some(true));
        assert_eq!(f.respond(&lv(false, true, true, true), "D", true, Some(true)).unwrap(), Some(true));
        assert_eq!(f.respond(&lv(false, true, true, true), "RESET_B", false, Some(true)).unwrap(), Some(false));
        assert_eq!(f.nextstate_type("D").unwrap(), "data");
        assert_eq!(f.nextstate_type("DE").unwrap(), "load");
        let scan = Function::ff("(SE&SI)|(!SE&D)", "CLK").inputs(&["D", "SI", "SE", "CLK"]).output("Q", "IQ");
        assert_eq!(scan.nextstate_type("SE").unwrap(), "data");
    }

    #[test]
    fn a_statement_with_a_fault_is_refused() {
        assert!(Function::ff("D", "CLK").inputs(&["D", "CLK", "X"]).output("Q", "IQ").check("t").is_err(), "unused input");
        assert!(Function::ff("D&E", "CLK").inputs(&["D", "CLK"]).output("Q", "IQ").check("t").is_err(), "unknown name");
        assert!(Function::ff("D", "K").inputs(&["D", "CLK"]).output("Q", "IQ").check("t").is_err(), "clock not an input");
        assert!(Function::ff("D", "CLK").inputs(&["D", "CLK"]).output("Q", "D").check("t").is_err(), "output not the state");
        assert!(Function::ff("D|!D", "CLK").inputs(&["D", "CLK"]).output("Q", "IQ").check("t").is_err(), "D never matters");
        let both = Function::ff("D", "CLK").clear("!R").preset("!S").inputs(&["D", "CLK", "R", "S"]).output("Q", "IQ");
        assert!(both.clone().check("t").is_err(), "clear and preset without clear_preset_var1");
        both.clear_preset_vars('L', 'H').check("t").unwrap();
    }

    #[test]
    fn verilog_model_of_set_and_reset() {
        let f = Function::ff("D", "CLK").clear("!RESET_B").preset("!SET_B").clear_preset_vars('L', 'H').inputs(&["D", "CLK", "SET_B", "RESET_B"]).output("Q", "IQ");
        let v = f.verilog_body("skaff_dfrs_1").unwrap();
        assert!(v.contains("always @(posedge CLK)\n    if (RESET_B && SET_B) IQ <= D;"), "{v}");
        assert!(v.contains("always @(RESET_B or SET_B)"), "{v}");
        assert!(v.contains("if (!RESET_B && !SET_B) IQ <= 1'b0;"), "{v}");
        assert!(v.contains("else if (!SET_B) IQ <= 1'b1;"), "{v}");
        let e = dfre().verilog_body("m").unwrap();
        assert!(e.contains("if (RESET_B) IQ <= (DE & D) | (~DE & IQ);"), "{e}");
    }
}
