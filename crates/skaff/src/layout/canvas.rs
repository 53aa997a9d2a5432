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
}

impl<'a> Canvas<'a> {
    pub fn new(cell: &'a mut Cell, t: &'a Template, l: Layers, row: usize) -> Self {
        Canvas { cell, t, l, row }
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
    /// A gate column across both strips of the row (endcaps past both), with a poly contact at y.
    pub fn gate_with_pad(&mut self, x: Nm, y: Nm) {
        self.poly_v(x, self.t.devices.nmos_bottom - GATE_ENDCAP, self.t.devices.pmos_top + GATE_ENDCAP);
        self.poly_pad(x, y);
    }
}

// ---------------- Device strips, shared by the cells' layout sources ----------------
//
// A cell's layout places its devices in columns k (x = x0 + pitch k): gates at odd k, diffusion
// contacts at even k, one strip (Chain) of neighbouring devices sharing their diffusions.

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
#[derive(Clone, Copy, PartialEq)]
pub enum Diff {
    Rail,
    Strap,
    Stub(Nm),
    Internal,
}

/// What a cell's layout source tells the strip drawing: its name (for errors), its column
/// positions and the wiring of each diffusion column.
pub struct Strips<'a> {
    pub cell: &'a str,
    pub x: fn(Nm) -> Nm,
    pub role: fn(usize, Mos, Nm, &str) -> Diff,
    pub chains: &'a [Chain],
}

impl Strips<'_> {
    /// A device's drawn width (nm) from the sizing model's widths (um).
    pub fn width(&self, widths: &BTreeMap<String, f64>, d: &str) -> Result<Nm> {
        widths.get(d).map(|v| nm(*v)).ok_or_else(|| Error::Input(format!("{} layout: no width for {d}", self.cell)))
    }

    /// Every device must fit its strip, and every contacted column its contact, before anything
    /// is drawn.
    pub fn check(&self, widths: &BTreeMap<String, f64>, t: &Template) -> Result<()> {
        let w = |d: &str| self.width(widths, d);
        let nb = t.devices.nmos_bottom;
        let pt = t.devices.pmos_top;
        for ch in self.chains {
            for dname in ch.devices {
                let wd = w(dname)?;
                let (room, strip) = if ch.mos == Mos::N {
                    (t.devices.nmos_top_max - nb, format!("NMOS strip {nb}..{} nm", t.devices.nmos_top_max))
                } else {
                    (pt - t.devices.pmos_bottom_min, format!("PMOS strip {}..{pt} nm", t.devices.pmos_bottom_min))
                };
                if wd > room {
                    return Err(Error::Input(format!("{} layout: {dname} is {wd} nm wide and does not fit its {strip} (room {room} nm)", self.cell)));
                }
            }
            // A contacted diffusion column takes its contacts in the wider neighbour, which must hold
            // one (Cnt.a plus Cnt.c on both sides).
            let need = CONT + 2 * ACTIV_ENC_CONT;
            for j in 0..=ch.devices.len() {
                let kd = ch.k0 + 2 * j as Nm;
                if (self.role)(ch.row, ch.mos, kd, ch.nets[j]) == Diff::Internal {
                    continue;
                }
                let around: Vec<&str> = [j.checked_sub(1), Some(j).filter(|&i| i < ch.devices.len())].into_iter().flatten().map(|i| ch.devices[i]).collect();
                let widest = around.iter().map(|d| w(d)).collect::<Result<Vec<Nm>>>()?.into_iter().max().unwrap_or(0);
                if widest < need {
                    return Err(Error::Input(format!(
                        "{} layout: {} {} nm wide, too narrow for the contact of net {} in row {} (needs {need} nm)",
                        self.cell,
                        around.join(" and "),
                        widest,
                        ch.nets[j],
                        ch.row
                    )));
                }
            }
        }
        Ok(())
    }

    /// Draws every strip: Activ, diffusion contacts and their wiring, each device checked against
    /// the circuit (type, and the nets of its source and drain). Returns where each gate's Activ
    /// ends towards the middle of its row.
    pub fn draw(&self, cell: &mut Cell, t: &Template, l: Layers, circuit: &Circuit, widths: &BTreeMap<String, f64>) -> Result<StripEdges> {
        let w = |d: &str| self.width(widths, d);
        let x = self.x;
        let nb = t.devices.nmos_bottom;
        let pt = t.devices.pmos_top;
        let mut top_of = BTreeMap::new();
        for ch in self.chains {
            let mut c = Canvas::new(cell, t, l, ch.row);
            let n = ch.devices.len() as Nm;
            for (i, dname) in ch.devices.iter().enumerate() {
                let dev = circuit.device(dname).ok_or_else(|| Error::Input(format!("{} layout: {dname} not in circuit", self.cell)))?;
                if dev.mos != ch.mos {
                    return Err(Error::Input(format!("{} layout: {dname} in the wrong strip", self.cell)));
                }
                let k = ch.k0 + 1 + 2 * i as Nm;
                let wd = w(dname)?;
                let (y0, y1) = if ch.mos == Mos::N { (nb, nb + wd) } else { (pt - wd, pt) };
                // Activ from the contact column left to the one right. Chain ends, and the wider of
                // two neighbours, reach past the column so that its contacts sit inside one device.
                let ext = CONT / 2 + ACTIV_ENC_CONT;
                let wider_than = |j: usize| -> Result<bool> { Ok(wd > w(ch.devices[j])?) };
                let xl = if i == 0 || wider_than(i - 1)? { x(k - 1) - ext } else { x(k - 1) };
                let xr = if i as Nm == n - 1 || wider_than(i + 1)? { x(k + 1) + ext } else { x(k + 1) };
                c.activ(xl, xr, y0, y1);
                top_of.insert((ch.row, ch.mos, k), if ch.mos == Mos::N { y1 } else { y0 });
            }
            // Each device must sit between the two nets of its source and drain.
            for (i, dname) in ch.devices.iter().enumerate() {
                let d = circuit.device(dname).unwrap();
                let (a, b) = (ch.nets[i], ch.nets[i + 1]);
                if !(d.d == a && d.s == b || d.d == b && d.s == a) {
                    return Err(Error::Input(format!("{} layout: {dname} drawn between {a} and {b}, circuit has {} and {}", self.cell, d.d, d.s)));
                }
            }
            // Diffusion columns: contacts and their wiring.
            for j in 0..=n {
                let kd = ch.k0 + 2 * j;
                let devs: Vec<&crate::netlist::Device> = ch.devices.iter().filter_map(|d| circuit.device(d)).collect();
                let left = if j > 0 { Some(devs[j as usize - 1]) } else { None };
                let right = if j < n { Some(devs[j as usize]) } else { None };
                let net = ch.nets[j as usize];
                // Contacts fill the wider neighbour, whose Activ covers the whole column.
                let ws: Vec<Nm> = [left, right].iter().flatten().map(|d| w(&d.name)).collect::<Result<_>>()?;
                let wmax = *ws.iter().max().unwrap();
                let (y0, y1) = if ch.mos == Mos::N { (nb, nb + wmax) } else { (pt - wmax, pt) };
                let xd = x(kd);
                match (self.role)(ch.row, ch.mos, kd, net) {
                    Diff::Internal => {}
                    Diff::Rail => {
                        let (b, tp) = c.diff_contacts(xd, y0, y1, ch.mos == Mos::P)?;
                        let rail = if ch.mos == Mos::N { 0 } else { t.site.row_height };
                        if ch.mos == Mos::N { c.m1_v(xd, rail, tp) } else { c.m1_v(xd, b, rail) }
                    }
                    Diff::Strap => {
                        c.diff_contacts(xd, y0, y1, ch.mos == Mos::P)?;
                    }
                    Diff::Stub(ty) => {
                        let (b, tp) = c.diff_contacts(xd, y0, y1, ch.mos == Mos::P)?;
                        if ch.mos == Mos::N { c.m1_v(xd, b, ty) } else { c.m1_v(xd, ty, tp) }
                        c.via1(xd, ty);
                    }
                }
            }
        }
        Ok(StripEdges(top_of))
    }
}

/// For each gate column (row, mos, k), the edge of its Activ towards the middle of the row.
pub struct StripEdges(BTreeMap<(usize, Mos, Nm), Nm>);

impl StripEdges {
    pub fn edge(&self, row: usize, mos: Mos, k: Nm) -> Nm {
        self.0[&(row, mos, k)]
    }
    /// Lowest poly-contact centre above the NMOS of gate column k (Cnt.e 140 from Activ).
    pub fn above_n(&self, row: usize, k: Nm) -> Nm {
        self.edge(row, Mos::N, k) + 140 + CONT / 2
    }
    /// Highest poly-contact centre below the PMOS of gate column k.
    pub fn below_p(&self, row: usize, k: Nm) -> Nm {
        self.edge(row, Mos::P, k) - 140 - CONT / 2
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
