//! Which flops of the routed block sit under a TopMetal1 stripe of the power grid (issue 5).
//! The platform's grid drops a via stack Via1..TopVia1 on every Metal1 rail under every stripe,
//! so a flop is only proven safe there if the block puts one there: this reads the routed DEF
//! (6_final.def), finds every instance of the flop and every TopMetal1 stripe of the special
//! nets, and pairs them where both the x ranges and the y ranges overlap (by more than zero).
//! The gate fails when no flop of a cell sits under a stripe; a block of several flop cells
//! needs one of each (`check_cells`, `require_each_cell_under_stripe`).

use crate::error::{Error, Result};

/// The layer of the grid's stripes over the rows (vertical on ihp-sg13g2).
pub const STRIPE_LAYER: &str = "TopMetal1";

/// A rectangle in DEF database units.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    /// Overlap in x, or None when the rectangles do not share an area (touching is no overlap).
    fn x_overlap(&self, o: &Rect) -> Option<i64> {
        let dx = self.x1.min(o.x1) - self.x0.max(o.x0);
        let dy = self.y1.min(o.y1) - self.y0.max(o.y0);
        (dx > 0 && dy > 0).then_some(dx)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Stripe {
    pub net: String,
    pub rect: Rect,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Flop {
    pub name: String,
    pub rect: Rect,
}

/// One flop under one stripe: the stripe's x range and the width they share, in um.
#[derive(Debug, Clone, PartialEq)]
pub struct FlopUnderStripe {
    pub flop: String,
    pub net: String,
    pub stripe_x_um: (f64, f64),
    pub overlap_um: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct StripeCheck {
    pub cell: String,
    /// DEF database units per um.
    pub dbu: f64,
    pub flops: Vec<Flop>,
    pub stripes: Vec<Stripe>,
    pub under: Vec<FlopUnderStripe>,
}

impl StripeCheck {
    /// How many distinct flops sit under a stripe of `net`.
    pub fn flops_under(&self, net: &str) -> usize {
        let mut names: Vec<&str> = self.under.iter().filter(|u| u.net == net).map(|u| u.flop.as_str()).collect();
        names.sort();
        names.dedup();
        names.len()
    }

    /// One line per pair, then the count per net.
    pub fn summary(&self) -> String {
        let um = |v: i64| v as f64 / self.dbu;
        let mut s = String::new();
        for u in &self.under {
            s += &format!("{} under the {} stripe x {:.2}..{:.2} um, overlap {:.2} um\n", u.flop, u.net, u.stripe_x_um.0, u.stripe_x_um.1, u.overlap_um);
        }
        let mut nets: Vec<&str> = self.stripes.iter().map(|s| s.net.as_str()).collect();
        nets.sort();
        nets.dedup();
        let counts: Vec<String> = nets.iter().map(|n| format!("{} under {n}", self.flops_under(n))).collect();
        let stripes: Vec<String> = self.stripes.iter().map(|s| format!("{} x {:.2}..{:.2}", s.net, um(s.rect.x0), um(s.rect.x1))).collect();
        s += &format!("{} {} flop(s), {STRIPE_LAYER} stripes [{}]: {}", self.flops.len(), self.cell, stripes.join(", "), counts.join(", "));
        s
    }

    /// The gate: at least one flop under a stripe.
    pub fn require_flop_under_stripe(&self) -> Result<()> {
        if !self.under.is_empty() {
            return Ok(());
        }
        let um = |v: i64| v as f64 / self.dbu;
        let flops: Vec<String> = self.flops.iter().map(|f| format!("{} x {:.2}..{:.2}", f.name, um(f.rect.x0), um(f.rect.x1))).collect();
        Err(Error::Tool(format!(
            "no {} sits under a {STRIPE_LAYER} stripe of the grid: flops {}; {}",
            self.cell,
            flops.join(", "),
            self.summary().lines().last().unwrap_or("")
        )))
    }
}

/// The SIZE of a MACRO in a LEF, (width, height) in um.
pub fn macro_size_um(lef: &str, cell: &str) -> Result<(f64, f64)> {
    let mut inside = false;
    for line in lef.lines() {
        let w: Vec<&str> = line.split_whitespace().collect();
        match w.as_slice() {
            ["MACRO", name] if *name == cell => inside = true,
            ["END", name] if inside && *name == cell => break,
            ["SIZE", x, "BY", y, ..] if inside => {
                let num = |v: &str| v.trim_end_matches(';').parse::<f64>().map_err(|_| Error::Input(format!("LEF MACRO {cell}: SIZE '{v}' is not a number")));
                return Ok((num(x)?, num(y)?));
            }
            _ => {}
        }
    }
    Err(Error::Input(format!("LEF has no MACRO {cell} with a SIZE")))
}

/// The SIZE of `cell` from the first of `lefs` (a name for errors, the text) that defines it.
pub fn macro_size_in(lefs: &[(String, String)], cell: &str) -> Result<(f64, f64)> {
    for (_, text) in lefs {
        if let Ok(size) = macro_size_um(text, cell) {
            return Ok(size);
        }
    }
    let names: Vec<&str> = lefs.iter().map(|(n, _)| n.as_str()).collect();
    Err(Error::Input(format!("no MACRO {cell} with a SIZE in the LEF(s) {}", names.join(", "))))
}

/// `check_def` for each of `cells` (name, size in um) in one DEF.
pub fn check_cells(def: &str, cells: &[(String, (f64, f64))]) -> Result<Vec<StripeCheck>> {
    if cells.is_empty() {
        return Err(Error::Input("stripe check: no flop cell given".into()));
    }
    cells.iter().map(|(cell, size)| check_def(def, cell, *size)).collect()
}

/// The gate of a block of several flop cells: each cell has a flop under a stripe. The error
/// names every cell without one.
pub fn require_each_cell_under_stripe(checks: &[StripeCheck]) -> Result<()> {
    let missing: Vec<String> = checks.iter().filter_map(|c| c.require_flop_under_stripe().err()).map(|e| e.to_string()).collect();
    if missing.is_empty() {
        Ok(())
    } else {
        Err(Error::Tool(missing.join("; ")))
    }
}

/// DEF words, with `;`, `(` and `)` as words of their own.
fn tokens(def: &str) -> Vec<&str> {
    let mut t = Vec::new();
    for w in def.split_whitespace() {
        let mut rest = w;
        while !rest.is_empty() {
            match rest.find([';', '(', ')']) {
                Some(0) => {
                    t.push(&rest[..1]);
                    rest = &rest[1..];
                }
                Some(i) => {
                    t.push(&rest[..i]);
                    rest = &rest[i..];
                }
                None => {
                    t.push(rest);
                    rest = "";
                }
            }
        }
    }
    t
}

/// The statements (split at `;`) of the section `name` (from `name <count> ;` to `END name`).
fn section<'a>(t: &[&'a str], name: &str) -> Result<Vec<Vec<&'a str>>> {
    let start = (0..t.len())
        .find(|&i| t[i] == name && (i == 0 || t[i - 1] != "END") && t.get(i + 2) == Some(&";"))
        .ok_or_else(|| Error::Input(format!("DEF has no {name} section")))?;
    let end = (start..t.len() - 1).find(|&i| t[i] == "END" && t[i + 1] == name).ok_or_else(|| Error::Input(format!("DEF: {name} has no END {name}")))?;
    Ok(t[start + 3..end].split(|w| *w == ";").filter(|s| !s.is_empty()).map(|s| s.to_vec()).collect())
}

fn int(w: &str, what: &str) -> Result<i64> {
    w.parse::<f64>().ok().filter(|v| v.fract() == 0.0).map(|v| v as i64).ok_or_else(|| Error::Input(format!("DEF {what}: '{w}' is not an integer")))
}

/// Every flop instance (master `cell`) as placed, its box from the LEF size and orientation.
fn flops(t: &[&str], cell: &str, size_dbu: (i64, i64)) -> Result<Vec<Flop>> {
    let mut out = Vec::new();
    for s in section(t, "COMPONENTS")? {
        if s.len() < 3 || s[0] != "-" || s[2] != cell {
            continue;
        }
        let name = s[1].to_string();
        let at = (0..s.len().saturating_sub(1))
            .find(|&i| s[i] == "+" && matches!(s[i + 1], "PLACED" | "FIXED" | "COVER"))
            .ok_or_else(|| Error::Input(format!("DEF component {name} ({cell}) is not placed")))?;
        let (Some(&"("), Some(x), Some(y), Some(&")"), Some(orient)) = (s.get(at + 2), s.get(at + 3), s.get(at + 4), s.get(at + 5), s.get(at + 6)) else {
            return Err(Error::Input(format!("DEF component {name}: malformed placement")));
        };
        let (x, y) = (int(x, &name)?, int(y, &name)?);
        // The DEF location is the lower-left corner of the placed (rotated) box.
        let (w, h) = match *orient {
            "N" | "S" | "FN" | "FS" => size_dbu,
            "E" | "W" | "FE" | "FW" => (size_dbu.1, size_dbu.0),
            o => return Err(Error::Input(format!("DEF component {name}: orientation '{o}'"))),
        };
        out.push(Flop { name, rect: Rect { x0: x, y0: y, x1: x + w, y1: y + h } });
    }
    Ok(out)
}

/// Every path segment on `layer` with SHAPE STRIPE in SPECIALNETS, as rectangles.
fn stripes(t: &[&str], layer: &str) -> Result<Vec<Stripe>> {
    struct Path<'a> {
        layer: &'a str,
        width: i64,
        shape: &'a str,
        points: Vec<(i64, i64, i64)>,
    }
    let mut out = Vec::new();
    for s in section(t, "SPECIALNETS")? {
        if s.len() < 2 || s[0] != "-" {
            continue;
        }
        let net = s[1];
        let mut paths: Vec<Path> = Vec::new();
        // Whether words now belong to a path (not to a net attribute such as + USE POWER).
        let mut in_path = false;
        let mut i = 2;
        while i < s.len() {
            let word = |k: usize| s.get(k).copied().ok_or_else(|| Error::Input(format!("DEF special net {net}: statement ends early")));
            match s[i] {
                "+" => match word(i + 1)? {
                    kind @ ("ROUTED" | "FIXED" | "COVER" | "SHIELD") => {
                        // + SHIELD names the shielded net before the layer.
                        let k = if kind == "SHIELD" { i + 3 } else { i + 2 };
                        paths.push(Path { layer: word(k)?, width: int(word(k + 1)?, net)?, shape: "", points: Vec::new() });
                        in_path = true;
                        i = k + 2;
                    }
                    "SHAPE" if in_path => {
                        paths.last_mut().unwrap().shape = word(i + 2)?;
                        i += 3;
                    }
                    "MASK" | "STYLE" if in_path => i += 3,
                    _ => {
                        in_path = false;
                        i += 2;
                    }
                },
                "NEW" if in_path => {
                    paths.push(Path { layer: word(i + 1)?, width: int(word(i + 2)?, net)?, shape: "", points: Vec::new() });
                    i += 3;
                }
                "(" => {
                    let close = (i..s.len()).find(|&k| s[k] == ")").ok_or_else(|| Error::Input(format!("DEF special net {net}: '(' without ')'")))?;
                    if in_path {
                        let p = paths.last_mut().unwrap();
                        let prev = p.points.last().copied();
                        let coord = |k: usize, axis: usize| -> Result<i64> {
                            match (s[k], prev) {
                                ("*", Some(q)) => Ok(if axis == 0 { q.0 } else { q.1 }),
                                ("*", None) => Err(Error::Input(format!("DEF special net {net}: '*' in a first point"))),
                                (w, _) => int(w, net),
                            }
                        };
                        let ext = match close - i {
                            3 => 0,
                            4 => int(s[i + 3], net)?,
                            _ => return Err(Error::Input(format!("DEF special net {net}: malformed point"))),
                        };
                        p.points.push((coord(i + 1, 0)?, coord(i + 2, 1)?, ext));
                    }
                    i = close + 1;
                }
                // A via name after a point, or a word of a net attribute.
                _ => i += 1,
            }
        }
        for p in paths.iter().filter(|p| p.layer == layer && p.shape == "STRIPE" && p.width > 0) {
            for seg in p.points.windows(2) {
                let ((xa, ya, ea), (xb, yb, eb)) = (seg[0], seg[1]);
                let half = p.width / 2;
                let rect = if xa == xb {
                    let (lo, hi) = if ya <= yb { (ya - ea, yb + eb) } else { (yb - eb, ya + ea) };
                    Rect { x0: xa - half, y0: lo, x1: xa + p.width - half, y1: hi }
                } else if ya == yb {
                    let (lo, hi) = if xa <= xb { (xa - ea, xb + eb) } else { (xb - eb, xa + ea) };
                    Rect { x0: lo, y0: ya - half, x1: hi, y1: ya + p.width - half }
                } else {
                    return Err(Error::Input(format!("DEF special net {net}: {layer} segment ({xa} {ya}) ({xb} {yb}) is not horizontal or vertical")));
                };
                out.push(Stripe { net: net.to_string(), rect });
            }
        }
    }
    Ok(out)
}

/// Reads a DEF and pairs every instance of `cell` (size from its LEF, um) with every
/// TopMetal1 stripe it sits under. No flop or no stripe in the DEF is an error: the check
/// would prove nothing.
pub fn check_def(def: &str, cell: &str, cell_size_um: (f64, f64)) -> Result<StripeCheck> {
    let t = tokens(def);
    let dbu = (0..t.len().saturating_sub(3))
        .find(|&i| t[i] == "UNITS" && t[i + 1] == "DISTANCE" && t[i + 2] == "MICRONS")
        .and_then(|i| t[i + 3].parse::<f64>().ok())
        .filter(|v| *v > 0.0)
        .ok_or_else(|| Error::Input("DEF has no UNITS DISTANCE MICRONS".into()))?;
    let size = ((cell_size_um.0 * dbu).round() as i64, (cell_size_um.1 * dbu).round() as i64);
    if size.0 <= 0 || size.1 <= 0 {
        return Err(Error::Input(format!("{cell}: size {cell_size_um:?} um")));
    }
    let flops = flops(&t, cell, size)?;
    if flops.is_empty() {
        return Err(Error::Input(format!("DEF has no instance of {cell}")));
    }
    let stripes = stripes(&t, STRIPE_LAYER)?;
    if stripes.is_empty() {
        return Err(Error::Input(format!("DEF has no {STRIPE_LAYER} stripe in SPECIALNETS")));
    }
    let mut under = Vec::new();
    for f in &flops {
        for s in &stripes {
            let pair = FlopUnderStripe { flop: f.name.clone(), net: s.net.clone(), stripe_x_um: (s.rect.x0 as f64 / dbu, s.rect.x1 as f64 / dbu), overlap_um: 0.0 };
            // A stripe written as several segments counts once per flop.
            if let Some(dx) = f.rect.x_overlap(&s.rect)
                && !under.iter().any(|u: &FlopUnderStripe| u.flop == pair.flop && u.net == pair.net && u.stripe_x_um == pair.stripe_x_um)
            {
                under.push(FlopUnderStripe { overlap_um: dx as f64 / dbu, ..pair });
            }
        }
    }
    Ok(StripeCheck { cell: cell.to_string(), dbu, flops, stripes, under })
}

#[cfg(test)]
mod tests {
    use super::*;

    const DEF: &str = "VERSION 5.8 ;\nUNITS DISTANCE MICRONS 1000 ;\nCOMPONENTS 2 ;\n    - a fl + PLACED ( 0 0 ) N ;\n    - b fl + FIXED ( 5000 0 ) FS ;\nEND COMPONENTS\n\
SPECIALNETS 1 ;\n    - VDD ( * VDD ) + USE POWER\n      + ROUTED TopMetal1 2000 + SHAPE STRIPE ( 7000 -100 ) ( * 9000 )\n      NEW TopMetal1 0 + SHAPE STRIPE ( 7000 500 ) via6_7\n      NEW TopMetal1 5000 + SHAPE RING ( 0 0 ) ( 0 9000 ) ;\nEND SPECIALNETS\nEND DESIGN\n";

    #[test]
    fn stars_vias_and_rings() {
        let c = check_def(DEF, "fl", (3.0, 2.0)).unwrap();
        assert_eq!(c.stripes.len(), 1);
        assert_eq!(c.stripes[0].rect, Rect { x0: 6000, y0: -100, x1: 8000, y1: 9000 });
        assert_eq!(c.under.len(), 1);
        assert_eq!((c.under[0].flop.as_str(), c.under[0].overlap_um), ("b", 2.0));
        assert_eq!(c.flops_under("VDD"), 1);
    }

    #[test]
    fn bad_input_is_named() {
        assert!(check_def(DEF, "nothere", (3.0, 2.0)).unwrap_err().to_string().contains("no instance of nothere"));
        let unplaced = DEF.replace("- a fl + PLACED ( 0 0 ) N", "- a fl + UNPLACED");
        assert!(check_def(&unplaced, "fl", (3.0, 2.0)).unwrap_err().to_string().contains("a (fl) is not placed"));
        assert!(check_def(&DEF.replace("UNITS DISTANCE MICRONS 1000 ;", ""), "fl", (3.0, 2.0)).is_err());
        assert!(check_def(&DEF.replace("SHAPE STRIPE ( 7000 -100 )", "SHAPE RING ( 7000 -100 )"), "fl", (3.0, 2.0)).unwrap_err().to_string().contains("no TopMetal1 stripe"));
        assert!(macro_size_um("MACRO fl\n  SIZE 3 BY 2 ;\nEND fl\n", "fl").unwrap() == (3.0, 2.0));
        assert!(macro_size_um("MACRO fl\nEND fl\n", "fl").is_err());
        let lefs = [("a.lef".to_string(), "MACRO x\n  SIZE 1 BY 2 ;\nEND x\n".to_string()), ("b.lef".to_string(), "MACRO fl\n  SIZE 3 BY 2 ;\nEND fl\n".to_string())];
        assert_eq!(macro_size_in(&lefs, "fl").unwrap(), (3.0, 2.0));
        let e = macro_size_in(&lefs, "nokit_dff").unwrap_err().to_string();
        assert!(e.contains("nokit_dff") && e.contains("a.lef, b.lef"), "{e}");
        assert!(check_cells(DEF, &[]).is_err());
    }

    #[test]
    fn each_cell_needs_a_flop_under_a_stripe() {
        // Two cells: fl (b under VDD) and gl (c, beside the stripe: its left edge meets the stripe's right edge).
        let two = DEF.replace("COMPONENTS 2 ;", "COMPONENTS 3 ;").replace("END COMPONENTS", "    - c gl + PLACED ( 8000 0 ) N ;\nEND COMPONENTS");
        let cells = [("fl".to_string(), (3.0, 2.0)), ("gl".to_string(), (1.0, 2.0))];
        let checks = check_cells(&two, &cells).unwrap();
        let e = require_each_cell_under_stripe(&checks).unwrap_err().to_string();
        assert!(e.contains("no gl sits under") && !e.contains("no fl sits under"), "{e}");
        // One dbu to the left: c under the stripe, both cells pass.
        let checks = check_cells(&two.replace("( 8000 0 )", "( 7999 0 )"), &cells).unwrap();
        require_each_cell_under_stripe(&checks).unwrap();
        assert_eq!(checks[1].flops_under("VDD"), 1);
    }
}
