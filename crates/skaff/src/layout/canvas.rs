//! Drawing helpers for a cell's layout source: one row at a time, in row-local coordinates
//! (row 1 is mirrored about the middle rail by the template), with the kit's rule values
//! where a helper builds a fixed structure (contact, via, poly pad). Numbers in nm.

use super::template::{Layers, Template};
use crate::error::{Error, Result};
use crate::netlist::{Circuit, Mos};
use geom::{nm, Cell, Layer, Nm, Rect};
use std::collections::BTreeMap;

// SG13G2 rule values the helpers draw to (kit DRC deck sg13g2_tech_default.json).
pub const POLY_W: Nm = 130; // Gat.a
pub const GATE_ENDCAP: Nm = 180; // Gat.c
pub const CONT: Nm = 160; // Cnt.a
pub const CONT_SPACE: Nm = 180; // Cnt.b
pub const ACTIV_ENC_CONT: Nm = 70; // Cnt.c
pub const POLY_ENC_CONT: Nm = 70; // Cnt.d
pub const M1_ENDCAP_CONT: Nm = 50; // M1.c1
pub const M1_W: Nm = 160; // M1.a
pub const VIA: Nm = 190; // V1.a
pub const M1_VIA_W: Nm = 210; // Via1 + 2 x V1.c (10)
pub const VIA_ENDCAP: Nm = 50; // V1.c1, M2.c1
pub const MX_W: Nm = 200; // M2.a
pub const M1_PAD_H: Nm = 430; // 210 x 430 >= M1.d 0.09 um2

/// A row of a cell being drawn.
pub struct Canvas<'a> {
    pub cell: &'a mut Cell,
    pub t: &'a Template,
    pub l: Layers,
    pub row: usize,
    pub cols: &'a Columns,
}

impl<'a> Canvas<'a> {
    pub fn new(cell: &'a mut Cell, t: &'a Template, l: Layers, row: usize, cols: &'a Columns) -> Self {
        Canvas { cell, t, l, row, cols }
    }
    /// Logical column k's x (Columns::x).
    pub fn x(&self, k: Nm) -> Nm {
        self.cols.x(k)
    }
    /// Row-local y to cell y.
    pub fn y(&self, y: Nm) -> Nm {
        self.t.row_y(self.row, y)
    }
    pub fn rect(&mut self, layer: Layer, x0: Nm, y0: Nm, x1: Nm, y1: Nm) {
        let r = Rect::new(x0, self.y(y0), x1, self.y(y1));
        self.cell.rect(layer, r);
    }
    pub fn activ(&mut self, x0: Nm, x1: Nm, y0: Nm, y1: Nm) {
        self.rect(self.l.activ, x0, y0, x1, y1);
    }
    /// A vertical poly line of gate width.
    pub fn poly_v(&mut self, x: Nm, y0: Nm, y1: Nm) {
        self.rect(self.l.gatpoly, x - POLY_W / 2, y0, x + POLY_W / 2, y1);
    }
    pub fn poly(&mut self, x0: Nm, y0: Nm, x1: Nm, y1: Nm) {
        self.rect(self.l.gatpoly, x0, y0, x1, y1);
    }
    pub fn cont(&mut self, x: Nm, y: Nm) {
        self.rect(self.l.cont, x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2);
    }
    pub fn m1(&mut self, x0: Nm, y0: Nm, x1: Nm, y1: Nm) {
        self.rect(self.l.metal1, x0, y0, x1, y1);
    }
    /// A vertical Metal1 wire centred on x.
    pub fn m1_v(&mut self, x: Nm, y0: Nm, y1: Nm) {
        self.m1(x - M1_W / 2, y0.min(y1), x + M1_W / 2, y0.max(y1));
    }
    /// A poly contact: 300 nm poly pad, the contact, a 210 x 430 Metal1 pad.
    pub fn poly_pad(&mut self, x: Nm, y: Nm) {
        let p = CONT / 2 + POLY_ENC_CONT;
        self.poly(x - p, y - p, x + p, y + p);
        self.cont(x, y);
        self.m1(x - M1_VIA_W / 2, y - M1_PAD_H / 2, x + M1_VIA_W / 2, y + M1_PAD_H / 2);
    }
    /// Contacts stacked in a diffusion column between y0 and y1 (the Activ edges), from the
    /// `from_top` end; Metal1 over them. Returns the Metal1 extent (bottom, top).
    pub fn diff_contacts(&mut self, x: Nm, y0: Nm, y1: Nm, from_top: bool) -> Result<(Nm, Nm)> {
        let room = y1 - y0 - 2 * ACTIV_ENC_CONT;
        if room < CONT {
            return Err(Error::Input(format!("diffusion at x = {x} nm, row {}: {} nm is too narrow for a contact", self.row, y1 - y0)));
        }
        let n = (room + CONT_SPACE) / (CONT + CONT_SPACE);
        let span = n * CONT + (n - 1) * CONT_SPACE;
        let first = if from_top { y1 - ACTIV_ENC_CONT - span } else { y0 + ACTIV_ENC_CONT };
        for i in 0..n {
            self.cont(x, first + CONT / 2 + i * (CONT + CONT_SPACE));
        }
        let (b, t) = (first - M1_ENDCAP_CONT, first + span + M1_ENDCAP_CONT);
        self.m1_v(x, b, t);
        Ok((b, t))
    }
    /// Via1 with its Metal1 enclosure (210 wide, endcaps up and down). The Metal2 is the caller's.
    pub fn via1(&mut self, x: Nm, y: Nm) {
        self.rect(self.l.via1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2);
        let h = VIA / 2 + VIA_ENDCAP;
        self.m1(x - M1_VIA_W / 2, y - h, x + M1_VIA_W / 2, y + h);
    }
    /// A horizontal Metal2 track from x0 to x1 (via centres), with via endcaps at both ends.
    pub fn m2_track(&mut self, y: Nm, x0: Nm, x1: Nm) {
        let e = VIA / 2 + VIA_ENDCAP;
        self.rect(self.l.metal2, x0 - e, y - MX_W / 2, x1 + e, y + MX_W / 2);
    }
    /// A Metal2 pad of w x h centred on a via (area >= M2.d 0.144 um2 is the caller's choice).
    pub fn m2_pad(&mut self, x: Nm, y: Nm, w: Nm, h: Nm) {
        self.rect(self.l.metal2, x - w / 2, y - h / 2, x + w / 2, y + h / 2);
    }
}

impl Canvas<'_> {
    /// A fold's finger joined to its gate net's Metal2 track at row-local `track_y`: its
    /// poly on from the Activ edge `inner` (StripEdges::loose_fingers) to a poly contact at
    /// `pad_y`, Metal1 to a Via1 on the track. The track's reach is the caller's.
    pub fn finger_to_track(&mut self, x: Nm, inner: Nm, pad_y: Nm, track_y: Nm) {
        self.poly_v(x, pad_y.min(inner), pad_y.max(inner));
        self.poly_pad(x, pad_y);
        self.m1(x - M1_VIA_W / 2, pad_y.min(track_y), x + M1_VIA_W / 2, pad_y.max(track_y));
        self.via1(x, track_y);
    }
    /// A gate column across both strips of the row (endcaps past both), with a poly contact at y.
    pub fn gate_with_pad(&mut self, x: Nm, y: Nm) {
        self.poly_v(x, self.t.devices.nmos_bottom - GATE_ENDCAP, self.t.devices.pmos_top + GATE_ENDCAP);
        self.poly_pad(x, y);
    }
}

// ---------------- Device strips, shared by the cells' layout sources ----------------
//
// A cell's layout places its devices in columns k (Columns::x: gates at odd k, diffusion
// contacts at even k), one strip (Chain) of neighbouring devices sharing their diffusions. A
// device wider than its strip is folded: drawn as fingers in columns that the fold inserts
// (Fold), which move every later column right by whole sites.

/// One diffusion strip: devices at gates k0+1, k0+3, ... and the net of each diffusion
/// column k0, k0+2, ... between them (checked against the circuit when drawn).
pub struct Chain {
    pub row: usize,
    pub mos: Mos,
    pub k0: Nm,
    pub devices: &'static [&'static str],
    pub nets: &'static [&'static str],
}

/// Where a diffusion column is wired to: a rail, a Metal1 strap joining N and P of the same
/// net, or a stub to a Metal2 track at a row-local y; Internal = stack node, no contact.
/// Joined: the stack node of a folded 2-stack, which has a diffusion in each pass of fingers:
/// each contacted and joined by a Metal2 jumper along the strip's outer edge (the kit's LVS
/// joins no split stack nodes by itself).
#[derive(Clone, Copy, PartialEq, Debug)]
pub enum Diff {
    Rail,
    Strap,
    Stub(Nm),
    Internal,
    Joined,
}

/// How many fingers a device of width `w` (nm) is drawn in: one if it fits its strip, else as
/// many as share it out within the strip's room. The CDL's ng.
pub fn fingers(w: Nm, mos: Mos, t: &Template) -> Nm {
    let room = if mos == Mos::N { t.devices.nmos_top_max - t.devices.nmos_bottom } else { t.devices.pmos_top - t.devices.pmos_bottom_min };
    ((w + room - 1) / room).max(1)
}

/// Where a cell's columns lie: logical column k (the floorplan's numbering) at x0 + pitch k,
/// moved right by a site's width for every column a fold inserts before it (an inserted column
/// takes a whole site, so that whatever lies right of a fold, pins and their grid lines with it,
/// moves by whole sites). With no fold, the floorplan's own positions.
#[derive(Clone, Debug)]
pub struct Columns {
    x0: Nm,
    pitch: Nm,
    /// The pitch of an inserted column: the template's site width.
    site: Nm,
    /// Columns inserted right of logical column c (c = k0 - 1: before a strip's first column).
    inserted: BTreeMap<Nm, Nm>,
}

impl Columns {
    pub fn new(x0: Nm, pitch: Nm, site: Nm) -> Self {
        Columns { x0, pitch, site, inserted: BTreeMap::new() }
    }
    /// How far logical column k moves right for the folds left of it.
    pub fn shift(&self, k: Nm) -> Nm {
        self.site * self.inserted.range(..k).map(|(_, n)| n).sum::<Nm>()
    }
    pub fn x(&self, k: Nm) -> Nm {
        self.x0 + self.pitch * k + self.shift(k)
    }
    /// The i-th column (from 1) inserted right of logical column c.
    pub fn inserted_x(&self, c: Nm, i: Nm) -> Nm {
        self.x(c) + self.site * i
    }
    /// The width the folds add to the cell (whole sites).
    pub fn added_width(&self) -> Nm {
        self.site * self.inserted.values().sum::<Nm>()
    }
    fn insert(&mut self, after: Nm, n: Nm) {
        let e = self.inserted.entry(after).or_insert(0);
        *e = (*e).max(n);
    }
}

/// What a cell's layout source tells the strip drawing: its name (for errors), where its
/// columns lie, the wiring of each diffusion column, and of each diffusion a fold adds.
pub struct Strips<'a> {
    pub cell: &'a str,
    pub x0: Nm,
    pub pitch: Nm,
    pub role: fn(usize, Mos, Nm, &str) -> Diff,
    /// The wiring of a copy of a signal net (not a rail, not a stack node) that a fold adds in
    /// (row, strip); None where the floorplan has none.
    pub copy_role: fn(usize, Mos, &str) -> Option<Diff>,
    pub chains: &'a [Chain],
}

/// Where a run of devices too wide for its strip (a device, or a stack joined by internal
/// diffusions) gets its further fingers, mirrored (each pass of fingers reverses the run, so that
/// neighbouring fingers share a diffusion): beyond the strip's right or left end, or on either
/// side of a break that splits the strip at a diffusion next to the run (a copy of that
/// diffusion's net starts the strip's second part, unless the fingers end on one).
#[derive(Clone, Copy, PartialEq, Debug)]
enum FoldAt {
    Right,
    Left,
    /// The run ends inside the strip at a rail, or between two signal nets: its fingers right of
    /// the diffusion it ends at (the anchor), before the break.
    LeftOf,
    /// The run starts at a rail inside the strip: its fingers after the break, before the copy.
    RightOf,
}

/// A fold: the run of devices a..=b of a chain, drawn in `nf` fingers each, and where.
#[derive(Clone, Copy, PartialEq, Debug)]
struct Fold {
    a: usize,
    b: usize,
    nf: usize,
    at: FoldAt,
}

/// One column a fold inserts: a finger of device d, a copy of the chain's net j (whether it
/// ends the run: a copy inside a stack is its stack node, joined to the node), or a break.
#[derive(Clone, Copy, PartialEq, Debug)]
enum Slot {
    Gate(usize),
    Copy(usize, bool),
    Break,
}

impl Fold {
    /// The run's further fingers and the copies between them, outwards from the run's right end
    /// (`right`) or its left end: each pass of the run mirrors the one before it.
    fn outward(&self, right: bool) -> Vec<Slot> {
        let (a, b) = (self.a, self.b);
        let mut v = Vec::new();
        let mut down = right;
        for _ in 1..self.nf {
            if down {
                for d in (a..=b).rev() {
                    v.push(Slot::Gate(d));
                    v.push(Slot::Copy(d, d == a));
                }
            } else {
                for d in a..=b {
                    v.push(Slot::Gate(d));
                    v.push(Slot::Copy(d + 1, d == b));
                }
            }
            down = !down;
        }
        v
    }

    /// The same, in drawing order (left to right), left of the run's left end.
    fn leftward(&self) -> Vec<Slot> {
        let mut v = self.outward(false);
        v.reverse();
        v
    }
}

/// The columns inserted right of diffusion j inside a strip, in drawing order: the fingers of the
/// run ending at j (`before`), then those of the run starting at j (`after`) ending on a copy of
/// j's net, which the strip goes on from. A break lies between the two parts unless the first
/// ends on a copy of j's net where the second starts with one (then the two are one diffusion).
fn anchored(j: usize, before: Option<&Fold>, after: Option<&Fold>) -> Vec<Slot> {
    let mut v = before.map(|f| f.outward(true)).unwrap_or_default();
    let open_on_j = v.last().is_none_or(|s| matches!(s, Slot::Copy(k, _) if *k == j));
    let mut next = after.map(|f| f.leftward()).unwrap_or_default();
    next.push(Slot::Copy(j, true));
    if open_on_j && matches!(next[0], Slot::Copy(k, _) if k == j) {
        next.remove(0);
    } else {
        v.push(Slot::Break);
    }
    v.extend(next);
    v
}

/// One element of a strip as drawn.
#[derive(Clone, Debug)]
enum Piece {
    Diff { x: Nm, net: String, role: Diff },
    /// A gate: its device, the finger's width, its logical column (None for a fold's finger).
    Gate { x: Nm, device: String, w: Nm, k: Option<Nm> },
}

/// A strip as drawn: diffusion, gate, diffusion, ... between two Activ ends.
#[derive(Clone, Debug)]
struct Segment {
    row: usize,
    mos: Mos,
    pieces: Vec<Piece>,
}

/// The strips of a cell as drawn: its columns and every strip's pieces, folds included.
pub struct Plan {
    pub cols: Columns,
    segments: Vec<Segment>,
}

impl Plan {
    /// Whether a fold draws `device` in two fingers or more.
    pub fn folded(&self, device: &str) -> bool {
        self.fingers().get(device).is_some_and(|&n| n > 1)
    }
    /// How many fingers each device is drawn in.
    pub fn fingers(&self) -> BTreeMap<String, usize> {
        let mut f = BTreeMap::new();
        for s in &self.segments {
            for p in &s.pieces {
                if let Piece::Gate { device, .. } = p {
                    *f.entry(device.clone()).or_insert(0) += 1;
                }
            }
        }
        f
    }
}

impl Strips<'_> {
    /// A device's drawn width (nm) from the sizing model's widths (um).
    pub fn width(&self, widths: &BTreeMap<String, f64>, d: &str) -> Result<Nm> {
        widths.get(d).map(|v| nm(*v)).ok_or_else(|| Error::Input(format!("{} layout: no width for {d}", self.cell)))
    }

    fn room(mos: Mos, t: &Template) -> (Nm, String) {
        let (nb, pt) = (t.devices.nmos_bottom, t.devices.pmos_top);
        if mos == Mos::N {
            (t.devices.nmos_top_max - nb, format!("NMOS strip {nb}..{} nm", t.devices.nmos_top_max))
        } else {
            (pt - t.devices.pmos_bottom_min, format!("PMOS strip {}..{pt} nm", t.devices.pmos_bottom_min))
        }
    }

    /// Plans every strip: which runs fold and where, the columns that moves, and each strip's
    /// pieces. Every finger must fit its strip and every contacted column its contact, before
    /// anything is drawn.
    pub fn plan(&self, widths: &BTreeMap<String, f64>, t: &Template) -> Result<Plan> {
        let mut cols = Columns::new(self.x0, self.pitch, t.site.width);
        let mut folds: Vec<(usize, Fold)> = Vec::new();
        for (ci, ch) in self.chains.iter().enumerate() {
            let (room, strip) = Self::room(ch.mos, t);
            let n = ch.devices.len();
            let fingers = |d: &str| -> Result<usize> { Ok(fingers(self.width(widths, d)?, ch.mos, t) as usize) };
            // Runs: devices joined by internal (uncontacted) diffusions fold together.
            let mut first = 0;
            for i in 0..n {
                let joined = i + 1 < n && (self.role)(ch.row, ch.mos, ch.k0 + 2 * (i as Nm + 1), ch.nets[i + 1]) == Diff::Internal;
                if joined {
                    continue;
                }
                let run = first..=i;
                first = i + 1;
                let mut nf = 1;
                for j in run.clone() {
                    nf = nf.max(fingers(ch.devices[j])?);
                }
                if nf == 1 {
                    continue;
                }
                let (a, b) = (*run.start(), *run.end());
                if b > a + 1 {
                    return Err(Error::Input(format!(
                        "{} layout: the stack {} is too wide for its {strip} (room {room} nm); folds of stacks of more than two devices are not drawn",
                        self.cell,
                        ch.devices[a..=b].join("-")
                    )));
                }
                let rail = |j: usize| (self.role)(ch.row, ch.mos, ch.k0 + 2 * j as Nm, ch.nets[j]) == Diff::Rail;
                // Inside the strip, next to a rail or between two signal nets: the fingers go
                // right of the run's right diffusion, unless only its left one is a rail.
                let at = if b == n - 1 {
                    FoldAt::Right
                } else if a == 0 {
                    FoldAt::Left
                } else if rail(a) && !rail(b + 1) {
                    FoldAt::RightOf
                } else {
                    FoldAt::LeftOf
                };
                folds.push((ci, Fold { a, b, nf, at }));
            }
            // The columns each fold inserts: its fingers and copies; inside the strip, the break
            // and the copy the strip goes on from besides.
            let mine: Vec<&Fold> = folds.iter().filter(|f| f.0 == ci).map(|f| &f.1).collect();
            for f in &mine {
                match f.at {
                    FoldAt::Right => cols.insert(ch.k0 + 2 * n as Nm, f.outward(true).len() as Nm),
                    FoldAt::Left => cols.insert(ch.k0 - 1, f.outward(false).len() as Nm),
                    _ => {}
                }
            }
            for j in 1..n {
                let (before, after) = Self::at_anchor(&mine, j);
                if before.is_some() || after.is_some() {
                    cols.insert(ch.k0 + 2 * j as Nm, anchored(j, before, after).len() as Nm);
                }
            }
        }
        let mut segments = Vec::new();
        for (ci, ch) in self.chains.iter().enumerate() {
            let mine: Vec<&Fold> = folds.iter().filter(|f| f.0 == ci).map(|f| &f.1).collect();
            segments.extend(self.pieces(ch, &mine, &cols, widths, t)?);
        }
        let plan = Plan { cols, segments };
        self.check(&plan)?;
        Ok(plan)
    }

    /// The folds anchored at diffusion j inside a strip: the run ending there whose fingers go
    /// right of it, and the run starting there whose fingers go after a break.
    fn at_anchor<'f>(folds: &[&'f Fold], j: usize) -> (Option<&'f Fold>, Option<&'f Fold>) {
        let before = folds.iter().find(|f| f.at == FoldAt::LeftOf && f.b + 1 == j).copied();
        let after = folds.iter().find(|f| f.at == FoldAt::RightOf && f.a == j).copied();
        (before, after)
    }

    /// The segments of one strip with its folds.
    fn pieces(&self, ch: &Chain, folds: &[&Fold], cols: &Columns, widths: &BTreeMap<String, f64>, t: &Template) -> Result<Vec<Segment>> {
        let n = ch.devices.len();
        let (room, strip) = Self::room(ch.mos, t);
        let fold_of = |i: usize| folds.iter().find(|f| (f.a..=f.b).contains(&i)).copied();
        // A device's width shared out on the 5 nm grid: the logical finger (0) takes the
        // remainder's first 5 nm step and what lies off the grid, the next fingers one step each
        // of what is left; every finger must fit the strip.
        let finger_w = |i: usize, nth: usize| -> Result<Nm> {
            let d = ch.devices[i];
            let w = self.width(widths, d)?;
            let Some(f) = fold_of(i) else { return Ok(w) };
            let nf = f.nf as Nm;
            let (u, r) = (w / 5, w % 5);
            let (q, rr) = (u / nf, u % nf);
            let nth = nth as Nm;
            let fw = if nth == 0 { 5 * (q + (rr > 0) as Nm) + r } else { 5 * (q + (nth < rr) as Nm) };
            if fw > room {
                return Err(Error::Input(format!("{} layout: {d} is {w} nm wide, and its {} fingers do not fit its {strip} (room {room} nm): one takes {fw} nm", self.cell, f.nf)));
            }
            Ok(fw)
        };
        // The stack node inside a folded run is joined to its copies.
        let joined = |j: usize| folds.iter().any(|f| j > f.a && j <= f.b);
        let diff = |j: usize| -> Piece {
            let k = ch.k0 + 2 * j as Nm;
            let role = if joined(j) { Diff::Joined } else { (self.role)(ch.row, ch.mos, k, ch.nets[j]) };
            Piece::Diff { x: cols.x(k), net: ch.nets[j].to_string(), role }
        };
        // A copy of net j beside a finger of device `by`.
        let copy = |j: usize, x: Nm, ends_run: bool, by: usize| -> Result<Piece> {
            let net = ch.nets[j];
            let role = if net == "VDD" || net == "VSS" {
                Diff::Rail
            } else if !ends_run {
                Diff::Joined
            } else {
                (self.copy_role)(ch.row, ch.mos, net).ok_or_else(|| {
                    let (run, nf) = fold_of(by).map_or((ch.devices[by].to_string(), 1), |f| (ch.devices[f.a..=f.b].join("-"), f.nf));
                    Error::Input(format!(
                        "{} layout: a fold of {run} in {nf} fingers copies net {net} in row {} ({:?}), and the layout source gives it no wiring",
                        self.cell, ch.row, ch.mos
                    ))
                })?
            };
            Ok(Piece::Diff { x, net: net.to_string(), role })
        };
        // How many fingers of each device are placed so far (the logical one is the 0th).
        let mut nth = vec![0usize; n];
        let mut segs: Vec<Vec<Piece>> = vec![Vec::new()];
        // Inserted columns right of logical column c, the i-th (from 1) at each slot.
        let mut place = |segs: &mut Vec<Vec<Piece>>, c: Nm, slots: &[Slot]| -> Result<()> {
            let mut last = None;
            for (i, s) in slots.iter().enumerate() {
                let x = cols.inserted_x(c, i as Nm + 1);
                match *s {
                    Slot::Break => segs.push(Vec::new()),
                    Slot::Gate(d) => {
                        nth[d] += 1;
                        let k = nth[d];
                        segs.last_mut().unwrap().push(Piece::Gate { x, device: ch.devices[d].to_string(), w: finger_w(d, k)?, k: None });
                        last = Some(d);
                    }
                    Slot::Copy(j, ends) => {
                        // Beside the finger before it, or (first in a part) the one after it.
                        let by = last.or_else(|| slots[i..].iter().find_map(|s| if let Slot::Gate(d) = s { Some(*d) } else { None })).unwrap_or(0);
                        segs.last_mut().unwrap().push(copy(j, x, ends, by)?);
                    }
                }
            }
            Ok(())
        };
        // Left folds: mirrored fingers before the first diffusion.
        if let Some(f) = folds.iter().find(|f| f.at == FoldAt::Left) {
            place(&mut segs, ch.k0 - 1, &f.leftward())?;
        }
        for j in 0..=n {
            if j > 0 {
                let i = j - 1;
                segs.last_mut().unwrap().push(Piece::Gate {
                    x: cols.x(ch.k0 + 2 * i as Nm + 1),
                    device: ch.devices[i].to_string(),
                    w: finger_w(i, 0)?,
                    k: Some(ch.k0 + 2 * i as Nm + 1),
                });
            }
            segs.last_mut().unwrap().push(diff(j));
            // Folds after this diffusion: at the strip's end (Right), or anchored at it.
            let c = ch.k0 + 2 * j as Nm;
            let slots = if j == n {
                folds.iter().find(|f| f.at == FoldAt::Right).map(|f| f.outward(true)).unwrap_or_default()
            } else {
                match Self::at_anchor(folds, j) {
                    (None, None) => Vec::new(),
                    (before, after) => anchored(j, before, after),
                }
            };
            place(&mut segs, c, &slots)?;
        }
        Ok(segs.into_iter().map(|pieces| Segment { row: ch.row, mos: ch.mos, pieces }).collect())
    }
    /// Every finger must fit its strip (the plan makes sure), and every contacted column hold its
    /// contact in the wider of its neighbours (Cnt.a plus Cnt.c on both sides).
    fn check(&self, plan: &Plan) -> Result<()> {
        let need = CONT + 2 * ACTIV_ENC_CONT;
        for s in &plan.segments {
            for (j, p) in s.pieces.iter().enumerate() {
                let Piece::Diff { net, role, .. } = p else { continue };
                if *role == Diff::Internal {
                    continue;
                }
                let around: Vec<(&str, Nm)> = [j.checked_sub(1), Some(j + 1)]
                    .into_iter()
                    .flatten()
                    .filter_map(|i| match s.pieces.get(i) {
                        Some(Piece::Gate { device, w, .. }) => Some((device.as_str(), *w)),
                        _ => None,
                    })
                    .collect();
                let widest = around.iter().map(|a| a.1).max().unwrap_or(0);
                if widest < need {
                    let names: Vec<&str> = around.iter().map(|a| a.0).collect();
                    return Err(Error::Input(format!(
                        "{} layout: {} {} nm wide, too narrow for the contact of net {} in row {} (needs {need} nm)",
                        self.cell,
                        names.join(" and "),
                        widest,
                        net,
                        s.row
                    )));
                }
            }
        }
        Ok(())
    }

    /// Draws every strip: Activ, diffusion contacts and their wiring, each device checked against
    /// the circuit (type, and the nets of its source and drain), and the poly of each fold's
    /// further fingers, joined to a finger of their device by a bar beyond the strip's outer edge
    /// where only a diffusion lies between them. Returns where each gate's Activ ends towards the middle of
    /// its row, and where the fingers that the layout source must join lie.
    pub fn draw(&self, cell: &mut Cell, t: &Template, l: Layers, circuit: &Circuit, plan: &Plan) -> Result<StripEdges> {
        let nb = t.devices.nmos_bottom;
        let pt = t.devices.pmos_top;
        let mut top_of = BTreeMap::new();
        let mut loose = BTreeMap::new();
        for s in &plan.segments {
            let mut c = Canvas::new(cell, t, l, s.row, &plan.cols);
            let ps = &s.pieces;
            let gates: Vec<usize> = (0..ps.len()).filter(|&i| matches!(ps[i], Piece::Gate { .. })).collect();
            let xat = |i: usize| match &ps[i] {
                Piece::Diff { x, .. } | Piece::Gate { x, .. } => *x,
            };
            let wat = |i: usize| match &ps[i] {
                Piece::Gate { w, .. } => *w,
                _ => 0,
            };
            for &i in &gates {
                let Piece::Gate { device, w, k, .. } = &ps[i] else { unreachable!() };
                let dev = circuit.device(device).ok_or_else(|| Error::Input(format!("{} layout: {device} not in circuit", self.cell)))?;
                if dev.mos != s.mos {
                    return Err(Error::Input(format!("{} layout: {device} in the wrong strip", self.cell)));
                }
                let wd = *w;
                let (y0, y1) = if s.mos == Mos::N { (nb, nb + wd) } else { (pt - wd, pt) };
                // Activ from the contact column left to the one right. Segment ends, and the wider
                // of two neighbours, reach past the column so that its contacts sit inside one device.
                let ext = CONT / 2 + ACTIV_ENC_CONT;
                let xl = if i < 2 || wd > wat(i - 2) { xat(i - 1) - ext } else { xat(i - 1) };
                let xr = if i + 2 >= ps.len() || wd > wat(i + 2) { xat(i + 1) + ext } else { xat(i + 1) };
                c.activ(xl, xr, y0, y1);
                match k {
                    Some(k) => {
                        top_of.insert((s.row, s.mos, *k), if s.mos == Mos::N { y1 } else { y0 });
                    }
                    None => {}
                }
            }
            // Each device must sit between the two nets of its source and drain.
            for &i in &gates {
                let Piece::Gate { device, .. } = &ps[i] else { unreachable!() };
                let d = circuit.device(device).unwrap();
                let net = |i: usize| match &ps[i] {
                    Piece::Diff { net, .. } => net.as_str(),
                    _ => "",
                };
                let (a, b) = (net(i - 1), net(i + 1));
                if !(d.d == a && d.s == b || d.d == b && d.s == a) {
                    return Err(Error::Input(format!("{} layout: {device} drawn between {a} and {b}, circuit has {} and {}", self.cell, d.d, d.s)));
                }
            }
            // Diffusion columns: contacts and their wiring.
            let mut jumpers: BTreeMap<&str, (Nm, Nm)> = BTreeMap::new();
            for (j, p) in ps.iter().enumerate() {
                let Piece::Diff { x: xd, role, net } = p else { continue };
                // Contacts fill the wider neighbour, whose Activ covers the whole column.
                let wmax = [j.checked_sub(1), Some(j + 1)].into_iter().flatten().filter(|&i| i < ps.len()).map(wat).max().unwrap_or(0);
                let (y0, y1) = if s.mos == Mos::N { (nb, nb + wmax) } else { (pt - wmax, pt) };
                let xd = *xd;
                match role {
                    Diff::Internal => {}
                    Diff::Rail => {
                        let (b, tp) = c.diff_contacts(xd, y0, y1, s.mos == Mos::P)?;
                        let rail = if s.mos == Mos::N { 0 } else { t.site.row_height };
                        if s.mos == Mos::N { c.m1_v(xd, rail, tp) } else { c.m1_v(xd, b, rail) }
                    }
                    Diff::Strap => {
                        c.diff_contacts(xd, y0, y1, s.mos == Mos::P)?;
                    }
                    Diff::Stub(ty) => {
                        let (b, tp) = c.diff_contacts(xd, y0, y1, s.mos == Mos::P)?;
                        if s.mos == Mos::N { c.m1_v(xd, b, *ty) } else { c.m1_v(xd, *ty, tp) }
                        c.via1(xd, *ty);
                    }
                    Diff::Joined => {
                        // One contact at the outer edge, under the jumper's via: the rest of the
                        // column stays free for the floorplan's pads (as for an Internal node).
                        let yj = jumper_y(s.mos, t);
                        c.cont(xd, yj);
                        c.via1(xd, yj);
                        // Metal1 of the minimum area (M1.d) over the via, on towards the strip.
                        let h = VIA / 2 + VIA_ENDCAP;
                        let (m0, m1) = if s.mos == Mos::P { (yj + h - M1_PAD_H, yj + h) } else { (yj - h, yj - h + M1_PAD_H) };
                        c.m1(xd - M1_VIA_W / 2, m0, xd + M1_VIA_W / 2, m1);
                        let e = jumpers.entry(net.as_str()).or_insert((xd, xd));
                        *e = (e.0.min(xd), e.1.max(xd));
                    }
                }
            }
            for (_, (x0, x1)) in jumpers {
                c.m2_track(jumper_y(s.mos, t), x0, x1);
            }
            // The further fingers' poly: across the strip, and on to a bar beyond its outer edge
            // (Gat.d from the Activ) that joins it to a finger of its device two columns away:
            // the one towards the logical finger where a row of fingers leads to it, else the one
            // on its left; a finger with neither is left for the layout source to join.
            let same = |g: isize, device: &str| g >= 0 && matches!(ps.get(g as usize), Some(Piece::Gate { device: d, .. }) if d == device);
            for &i in &gates {
                let Piece::Gate { device, w, k: None, x } = &ps[i] else { continue };
                let logical = gates.iter().copied().find(|&g| matches!(&ps[g], Piece::Gate { device: d, k: Some(_), .. } if d == device));
                let toward = logical.and_then(|l| {
                    let step = if l > i { 2 } else { -2 };
                    let mut g = i as isize + step;
                    while same(g, device) {
                        if g as usize == l {
                            return Some(i as isize + step);
                        }
                        g += step;
                    }
                    None
                });
                let partner = toward.or_else(|| same(i as isize - 2, device).then_some(i as isize - 2));
                let first = partner.map(|g| xat(g as usize));
                let (bar0, bar1) = if s.mos == Mos::N { (nb - FINGER_BAR.1, nb - FINGER_BAR.0) } else { (pt + FINGER_BAR.0, pt + FINGER_BAR.1) };
                let (y0, y1) = if s.mos == Mos::N { (nb - GATE_ENDCAP, nb + w + GATE_ENDCAP) } else { (pt - w - GATE_ENDCAP, pt + GATE_ENDCAP) };
                match first {
                    Some(xg) => {
                        c.poly_v(*x, y0.min(bar0), y1.max(bar1));
                        c.poly((*x).min(xg) - POLY_W / 2, bar0, (*x).max(xg) + POLY_W / 2, bar1);
                    }
                    None => {
                        c.poly_v(*x, y0, y1);
                        let inner = if s.mos == Mos::N { nb + w } else { pt - w };
                        loose.entry((s.row, s.mos, device.clone())).or_insert_with(Vec::new).push((*x, inner));
                    }
                }
            }
        }
        Ok(StripEdges { top_of, loose })
    }
}

/// A finger bar's span beyond its strip's outer edge (nm): Gat.d 70 from the Activ, Gat.a 130 wide.
const FINGER_BAR: (Nm, Nm) = (70, 200);

/// The row-local y of a stack node's jumper: on the contact nearest the strip's outer edge.
fn jumper_y(mos: Mos, t: &Template) -> Nm {
    if mos == Mos::N { t.devices.nmos_bottom + ACTIV_ENC_CONT + CONT / 2 } else { t.devices.pmos_top - ACTIV_ENC_CONT - CONT / 2 }
}

/// For each gate column (row, mos, k), the edge of its Activ towards the middle of the row; and
/// for each device with fingers that the strip drawing could not join to its gate (they lie
/// apart), one finger of each such group: its x, for the layout source to join.
pub struct StripEdges {
    top_of: BTreeMap<(usize, Mos, Nm), Nm>,
    loose: BTreeMap<(usize, Mos, String), Vec<(Nm, Nm)>>,
}

impl StripEdges {
    pub fn edge(&self, row: usize, mos: Mos, k: Nm) -> Nm {
        self.top_of[&(row, mos, k)]
    }
    /// Lowest poly-contact centre above the NMOS of gate column k (Cnt.e 140 from Activ).
    pub fn above_n(&self, row: usize, k: Nm) -> Nm {
        self.edge(row, Mos::N, k) + 140 + CONT / 2
    }
    /// Highest poly-contact centre below the PMOS of gate column k.
    pub fn below_p(&self, row: usize, k: Nm) -> Nm {
        self.edge(row, Mos::P, k) - 140 - CONT / 2
    }
    /// Each finger of `device` that the layout source must join to its gate (one for each group of
    /// fingers joined by bars apart from the gate): its x and the row-local y of its Activ's edge
    /// towards the middle of the row.
    pub fn loose_fingers(&self, row: usize, mos: Mos, device: &str) -> &[(Nm, Nm)] {
        self.loose.get(&(row, mos, device.to_string())).map(|v| v.as_slice()).unwrap_or(&[])
    }
    /// Fails on a finger that the layout source does not join (`joined`: the devices it joins).
    pub fn expect_joined(&self, cell: &str, joined: &[&str]) -> Result<()> {
        match self.loose.keys().find(|k| !joined.contains(&k.2.as_str())) {
            None => Ok(()),
            Some((row, mos, d)) => Err(Error::Input(format!(
                "{cell} layout: a finger of {d} (row {row}, {mos:?}) lies apart from the first, and the layout source does not join it"
            ))),
        }
    }
}

/// Each pin's shapes on the pin layer, and its label on the first, as the kit labels pins.
pub fn draw_pins(cell: &mut Cell, l: Layers, pins: &BTreeMap<String, Vec<Rect>>) {
    for (name, rects) in pins {
        for r in rects {
            cell.rect(l.metal1_pin, *r);
        }
        let r = rects[0];
        cell.text(l.metal1_text, r.centre(), name);
    }
}

// ---------------- Crossings under the VDD rail ----------------
//
// A net that joins the two rows crosses under the middle (VDD) rail as a vertical poly line,
// where the NWell tie is cut.

/// Where the NWell tie is cut for poly lines crossing at `xs` (Gat.d 70 nm from the poly on both
/// sides); the cut at `to_edge` (if any) runs on to the cell's right edge, for a crossing too
/// near it to leave a tie piece of the minimum Activ area (Act.d) beyond.
pub fn tie_cuts(xs: &[Nm], to_edge: Option<Nm>, width: Nm) -> Vec<(Nm, Nm)> {
    let gap = POLY_W / 2 + 70; // Gat.d
    xs.iter().map(|&x| (x - gap, if Some(x) == to_edge { width } else { x + gap })).collect()
}

/// A crossing's poly line at x, from row-local `row0_y` in row 0 to row-local `row1_y` in row 1.
pub fn poly_crossing(cell: &mut Cell, t: &Template, l: Layers, x: Nm, row0_y: Nm, row1_y: Nm) {
    cell.rect(l.gatpoly, Rect::new(x - POLY_W / 2, row0_y, x + POLY_W / 2, t.row_y(1, row1_y)));
}

#[cfg(test)]
mod tests {
    use super::*;

    fn t() -> Template {
        Template::load().unwrap()
    }

    fn no_copy(_: usize, _: Mos, _: &str) -> Option<Diff> {
        None
    }
    fn stub_copy(_: usize, _: Mos, _: &str) -> Option<Diff> {
        Some(Diff::Stub(2000))
    }
    fn role(_: usize, _: Mos, _: Nm, net: &str) -> Diff {
        match net {
            "VDD" | "VSS" => Diff::Rail,
            "x" | "y" => Diff::Internal,
            _ => Diff::Strap,
        }
    }

    /// A PMOS strip (room 1090 nm) of an inverter A, a 2-stack B-C from VDD to b, and a device D.
    const P: Chain = Chain { row: 0, mos: Mos::P, k0: 2, devices: &["A", "B", "C", "D"], nets: &["a", "VDD", "x", "b", "d"] };

    fn strips<'a>(chains: &'a [Chain], copy_role: fn(usize, Mos, &str) -> Option<Diff>) -> Strips<'a> {
        Strips { cell: "test", x0: 480, pitch: 420, role, copy_role, chains }
    }

    fn widths(w: &[(&str, f64)]) -> BTreeMap<String, f64> {
        w.iter().map(|(d, v)| (d.to_string(), *v)).collect()
    }

    /// The strip's pieces as (x, net or device) in drawing order, segments apart.
    fn drawn(plan: &Plan) -> Vec<Vec<(Nm, String)>> {
        plan.segments
            .iter()
            .map(|s| {
                s.pieces
                    .iter()
                    .map(|p| match p {
                        Piece::Diff { x, net, .. } => (*x, net.clone()),
                        Piece::Gate { x, device, k, .. } => (*x, format!("{device}{}", if k.is_some() { "" } else { "'" })),
                    })
                    .collect()
            })
            .collect()
    }

    #[test]
    fn fingers_count_the_strip_room() {
        let t = t();
        assert_eq!(fingers(1090, Mos::P, &t), 1);
        assert_eq!(fingers(1095, Mos::P, &t), 2);
        assert_eq!(fingers(2180, Mos::P, &t), 2);
        assert_eq!(fingers(2185, Mos::P, &t), 3);
        assert_eq!(fingers(1060, Mos::N, &t), 1);
        assert_eq!(fingers(1065, Mos::N, &t), 2);
    }

    #[test]
    fn columns_move_by_whole_sites_right_of_a_fold() {
        let mut c = Columns::new(480, 420, 480);
        assert_eq!((c.x(0), c.x(5), c.added_width()), (480, 2580, 0));
        c.insert(2, 2);
        c.insert(2, 1); // the larger insertion at one column stands
        c.insert(-1, 4);
        assert_eq!(c.shift(0), 4 * 480);
        assert_eq!(c.shift(2), 4 * 480);
        assert_eq!(c.shift(3), 6 * 480);
        assert_eq!(c.x(3), 480 + 3 * 420 + 6 * 480);
        assert_eq!(c.inserted_x(2, 1), c.x(2) + 480);
        assert_eq!(c.inserted_x(-1, 4) + 420, c.x(0));
        assert_eq!(c.added_width(), 6 * 480);
    }

    #[test]
    fn a_strip_that_fits_is_drawn_at_its_floorplan_columns() {
        let w = widths(&[("A", 0.685), ("B", 1.09), ("C", 1.09), ("D", 0.5)]);
        let plan = strips(&[P], no_copy).plan(&w, &t()).unwrap();
        let x = |k: Nm| 480 + 420 * k;
        let want: Vec<(Nm, String)> = vec![(x(2), "a"), (x(3), "A"), (x(4), "VDD"), (x(5), "B"), (x(6), "x"), (x(7), "C"), (x(8), "b"), (x(9), "D"), (x(10), "d")]
            .into_iter()
            .map(|(x, s)| (x, s.to_string()))
            .collect();
        assert_eq!(drawn(&plan), vec![want]);
        assert_eq!(plan.cols.added_width(), 0);
        assert!(plan.fingers().values().all(|&n| n == 1));
    }

    #[test]
    fn a_device_at_the_strips_end_folds_past_it_and_keeps_its_width() {
        let w = widths(&[("A", 0.685), ("B", 1.09), ("C", 1.09), ("D", 1.375)]);
        let plan = strips(&[P], stub_copy).plan(&w, &t()).unwrap();
        let s = &drawn(&plan)[0];
        let names: Vec<&str> = s.iter().map(|p| p.1.as_str()).collect();
        assert_eq!(names, ["a", "A", "VDD", "B", "x", "C", "b", "D", "d", "D'", "b"]);
        // Two columns inserted after the strip's last (k10), a site each.
        assert_eq!(plan.cols.added_width(), 2 * 480);
        assert_eq!(s[9].0, s[8].0 + 480);
        assert_eq!(s[10].0, s[8].0 + 960);
        assert_eq!(finger_ws(&plan, "D"), [690, 685], "the fingers share 1375 nm on the 5 nm grid");
        assert_eq!(plan.fingers()["D"], 2);
        // The copy of b needs the source's wiring: without it the plan fails naming the net.
        let e = strips(&[P], no_copy).plan(&w, &t()).err().unwrap().to_string();
        assert!(e.contains("copies net b"), "{e}");
    }

    #[test]
    fn a_device_at_the_strips_start_folds_before_it() {
        let w = widths(&[("A", 1.2), ("B", 1.09), ("C", 1.09), ("D", 0.5)]);
        let plan = strips(&[P], no_copy).plan(&w, &t()).unwrap();
        let names: Vec<String> = drawn(&plan)[0].iter().map(|p| p.1.clone()).collect();
        assert_eq!(names, ["VDD", "A'", "a", "A", "VDD", "B", "x", "C", "b", "D", "d"]);
        assert_eq!(plan.cols.shift(2), 2 * 480);
    }

    #[test]
    fn a_stack_next_to_a_rail_inside_the_strip_folds_across_a_break() {
        // B-C is too wide: it folds right of the VDD rail at k4, after a break, from a copy of b,
        // and the strip goes on from a copy of the rail; its stack node is joined to its copy.
        let w = widths(&[("A", 0.685), ("B", 1.37), ("C", 1.37), ("D", 0.5)]);
        let plan = strips(&[P], stub_copy).plan(&w, &t()).unwrap();
        let d = drawn(&plan);
        let names: Vec<Vec<&str>> = d.iter().map(|s| s.iter().map(|p| p.1.as_str()).collect()).collect();
        assert_eq!(names, vec![vec!["a", "A", "VDD"], vec!["b", "C'", "x", "B'", "VDD", "B", "x", "C", "b", "D", "d"]]);
        // Inserted after k4: the break, four columns of fingers and copies, the rail's copy.
        assert_eq!(plan.cols.added_width(), 6 * 480);
        let roles: Vec<Diff> = plan.segments[1].pieces.iter().filter_map(|p| if let Piece::Diff { role, net, .. } = p { (net == "x").then_some(*role) } else { None }).collect();
        assert_eq!(roles, [Diff::Joined, Diff::Joined]);
    }

    /// Each piece's name (a fold's fingers primed) and each segment's, for a plan's strips.
    fn names(plan: &Plan) -> Vec<Vec<String>> {
        drawn(plan).into_iter().map(|s| s.into_iter().map(|p| p.1).collect()).collect()
    }

    /// Each finger's width of device d, in drawing order.
    fn finger_ws(plan: &Plan, d: &str) -> Vec<Nm> {
        plan.segments.iter().flat_map(|s| s.pieces.iter()).filter_map(|p| if let Piece::Gate { device, w, .. } = p { (device == d).then_some(*w) } else { None }).collect()
    }

    /// The circuit of the test strips: P, A a..VDD, B VDD..x, C x..b, D b..d, E e..VDD, F d..f.
    fn circuit() -> Circuit {
        use crate::netlist::pmos;
        let devices = vec![
            pmos("A", "a", "ga", "VDD"),
            pmos("B", "x", "gb", "VDD"),
            pmos("C", "b", "gc", "x"),
            pmos("D", "d", "gd", "b"),
            pmos("E", "e", "ge", "VDD"),
            pmos("F", "f", "gf", "d"),
        ];
        Circuit { name: "test".into(), inputs: vec![], outputs: vec![], devices }
    }

    /// The plan drawn: its poly bars beyond the PMOS strip's outer edge and the loose fingers.
    fn bars_and_loose(plan: &Plan, chains: &[Chain]) -> (Vec<Rect>, Vec<(String, usize)>) {
        let t = t();
        let l = Layers::load().unwrap();
        let mut cell = Cell::new("test");
        let edges = strips(chains, stub_copy).draw(&mut cell, &t, l, &circuit(), plan).unwrap();
        let pt = t.devices.pmos_top;
        let bars = cell.layer_rects(l.gatpoly).into_iter().filter(|r| r.x1 - r.x0 > POLY_W && r.y0 == pt + FINGER_BAR.0).collect();
        let loose = edges.loose.iter().map(|(k, v)| (k.2.clone(), v.len())).collect();
        (bars, loose)
    }

    #[test]
    fn a_device_at_the_strips_end_folds_in_three_fingers() {
        // D (room 1090 nm) at 3175 nm: three fingers past the strip's end, mirrored, each sharing
        // a diffusion with the next; the copy of d is the net's own, wired by the copy role.
        let w = widths(&[("A", 0.685), ("B", 1.09), ("C", 1.09), ("D", 3.175)]);
        let plan = strips(&[P], stub_copy).plan(&w, &t()).unwrap();
        assert_eq!(names(&plan), [["a", "A", "VDD", "B", "x", "C", "b", "D", "d", "D'", "b", "D'", "d"]]);
        assert_eq!(plan.cols.added_width(), 4 * 480);
        assert_eq!(plan.fingers()["D"], 3);
        assert_eq!(finger_ws(&plan, "D"), [1060, 1060, 1055], "3175 nm shared out on the 5 nm grid");
        // Two bars join the three fingers in a row; none is left for the layout source.
        let (bars, loose) = bars_and_loose(&plan, &[P]);
        assert_eq!(bars.len(), 2, "{bars:?}");
        assert!(loose.is_empty(), "{loose:?}");
        // Without a wiring for the copies of b and d the plan fails naming the device and net.
        let e = strips(&[P], no_copy).plan(&w, &t()).err().unwrap().to_string();
        assert!(e.contains("a fold of D in 3 fingers copies net b"), "{e}");
    }

    #[test]
    fn a_device_at_the_strips_start_folds_in_four_fingers() {
        let w = widths(&[("A", 4.3), ("B", 1.09), ("C", 1.09), ("D", 0.5)]);
        let plan = strips(&[P], stub_copy).plan(&w, &t()).unwrap();
        assert_eq!(names(&plan), [["VDD", "A'", "a", "A'", "VDD", "A'", "a", "A", "VDD", "B", "x", "C", "b", "D", "d"]]);
        assert_eq!(plan.cols.shift(2), 6 * 480);
        assert_eq!(plan.fingers()["A"], 4);
        assert_eq!(finger_ws(&plan, "A").iter().sum::<Nm>(), 4300);
        let (bars, loose) = bars_and_loose(&plan, &[P]);
        assert_eq!((bars.len(), loose.len()), (3, 0));
        // The copy of a needs the source's wiring: without it the plan fails naming both.
        let e = strips(&[P], no_copy).plan(&w, &t()).err().unwrap().to_string();
        assert!(e.contains("a fold of A in 4 fingers copies net a in row 0 (P)"), "{e}");
    }

    #[test]
    fn a_stack_right_of_a_rail_folds_in_three_fingers_and_needs_no_break() {
        // B-C from the VDD rail at k4: its fingers after the rail, the last pass ending on a copy
        // of the rail, which the strip goes on from (no break); the stack node joined to its copies.
        let w = widths(&[("A", 0.685), ("B", 3.0), ("C", 3.0), ("D", 0.5)]);
        let plan = strips(&[P], stub_copy).plan(&w, &t()).unwrap();
        assert_eq!(names(&plan), [["a", "A", "VDD", "B'", "x", "C'", "b", "C'", "x", "B'", "VDD", "B", "x", "C", "b", "D", "d"]]);
        assert_eq!(plan.cols.added_width(), 8 * 480);
        assert_eq!((plan.fingers()["B"], plan.fingers()["C"]), (3, 3));
        let roles: Vec<Diff> = plan.segments[0].pieces.iter().filter_map(|p| if let Piece::Diff { role, net, .. } = p { (net == "x").then_some(*role) } else { None }).collect();
        assert_eq!(roles, [Diff::Joined; 3]);
        // B' joins B over the rail's copy and C'' joins C' over b's copy; B'' and C'' (their pair
        // apart from the logical fingers) are the layout source's to join, one finger each.
        let (bars, loose) = bars_and_loose(&plan, &[P]);
        assert_eq!(bars.len(), 2, "{bars:?}");
        assert_eq!(loose, [("B".to_string(), 1), ("C".to_string(), 1)]);
    }

    /// A PMOS strip whose device E lies inside it, between e and the VDD rail.
    const RAIL: Chain = Chain { row: 0, mos: Mos::P, k0: 0, devices: &["A", "E", "D"], nets: &["a", "e", "VDD", "d"] };

    #[test]
    fn a_device_left_of_a_rail_folds_in_four_fingers_across_a_break() {
        let w = widths(&[("A", 0.5), ("E", 4.36), ("D", 0.5)]);
        let plan = strips(&[RAIL], stub_copy).plan(&w, &t()).unwrap();
        assert_eq!(names(&plan), vec![vec!["a", "A", "e", "E", "VDD", "E'", "e", "E'", "VDD", "E'", "e"], vec!["VDD", "D", "d"]]);
        // Six fingers and copies, the break, the rail's copy.
        assert_eq!(plan.cols.added_width(), 8 * 480);
        assert_eq!(finger_ws(&plan, "E"), [1090; 4]);
    }

    /// A PMOS strip whose device D lies inside it between two signal nets, b and d.
    const MID: Chain = Chain { row: 0, mos: Mos::P, k0: 0, devices: &["C", "D", "F"], nets: &["x", "b", "d", "f"] };

    #[test]
    fn a_device_between_two_signal_nets_folds_across_a_break() {
        // Two fingers: right of d, then a break and a copy of d that the strip goes on from.
        let w = widths(&[("C", 0.5), ("D", 2.0), ("F", 0.5)]);
        let plan = strips(&[MID], stub_copy).plan(&w, &t()).unwrap();
        assert_eq!(names(&plan), vec![vec!["x", "C", "b", "D", "d", "D'", "b"], vec!["d", "F", "f"]]);
        assert_eq!(plan.cols.added_width(), 4 * 480);
        // Three: the fingers end on a copy of d, and the strip goes on from it.
        let w3 = widths(&[("C", 0.5), ("D", 3.0), ("F", 0.5)]);
        let plan = strips(&[MID], stub_copy).plan(&w3, &t()).unwrap();
        assert_eq!(names(&plan), [["x", "C", "b", "D", "d", "D'", "b", "D'", "d", "F", "f"]]);
        assert_eq!(plan.cols.added_width(), 4 * 480);
        let (bars, loose) = bars_and_loose(&plan, &[MID]);
        assert_eq!((bars.len(), loose.len()), (2, 0));
        // The copies of signal nets go through the copy role: without it, a refusal naming both.
        let e = strips(&[MID], no_copy).plan(&w, &t()).err().unwrap().to_string();
        assert!(e.contains("a fold of D in 2 fingers copies net b in row 0 (P)") && e.contains("no wiring"), "{e}");
    }

    #[test]
    fn folds_that_are_not_drawn_fail_naming_the_device() {
        let t = t();
        let e = |w: &[(&str, f64)], chains: &[Chain]| strips(chains, stub_copy).plan(&widths(w), &t).err().map(|e| e.to_string()).unwrap_or_default();
        // A stack of three.
        const THREE: Chain = Chain { row: 0, mos: Mos::P, k0: 0, devices: &["A", "B", "C"], nets: &["a", "x", "y", "VDD"] };
        let stack = e(&[("A", 1.2), ("B", 1.2), ("C", 1.2)], &[THREE]);
        assert!(stack.contains("the stack A-B-C is too wide"), "{stack}");
        // A width off the 5 nm grid whose fingers cannot share it within the strip.
        let off = e(&[("A", 2.178), ("B", 1.0), ("C", 1.0), ("D", 0.5)], &[P]);
        assert!(off.contains("A is 2178 nm wide, and its 2 fingers do not fit its PMOS strip"), "{off}");
        // No width at all.
        let none = e(&[("A", 0.5), ("B", 1.0), ("C", 1.0)], &[P]);
        assert!(none.contains("no width for D"), "{none}");
    }
}
