//! Drawing helpers for a cell's layout source: one row at a time, in row-local coordinates
//! (row 1 is mirrored about the middle rail by the template), with the kit's rule values
//! where a helper builds a fixed structure (contact, via, poly pad). Numbers in nm.

use super::template::{Layers, Template};
use crate::error::{Error, Result};
use geom::{Cell, Layer, Nm, Rect};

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
