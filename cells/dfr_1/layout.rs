//! skaff_dfr_1 layout source. Widths come from the sizing model; this file fixes where each
//! device sits and how the nets are wired.
//!
//! Floorplan (x index k: x = 480 + 420 k nm; gates at odd k, diffusion contacts at even k).
//! Row 0 (bottom, master):  CK0 CK1 | TG1 FB0 FB1 NA1 NA0
//!   N: clkn|CLK|VSS|clkn|clkp   D|clkn|n1|clkp|fbn|n2|VSS|RB|nax|n1|n2
//!   P: clkn|CLK|VDD|clkn|clkp   D|clkp|n1|clkn|fbp|n2|VDD|RB|n2 |n1|VDD
//! Row 1 (top, mirrored, slave):  NB1 NB0 TG3 TG2 | SL Q
//!   N: VSS|RB|nbx|n4|n5|clkn|n3|clkp|n2   n4|n3|VSS|n3|Q
//!   P: n5 |RB|VDD|n4|n5|clkp|n3|clkn|n2   n4|n3|VDD|n3|Q
//! Grid-safe: the platform's power grid lands a via stack (Metal2..Metal5) on every rail under
//! every stripe, so no Metal2 or above goes near a rail (template [grid_band]). Every net that
//! joins the rows crosses under the VDD rail in GatPoly, where the NWell tie is cut:
//!   k7  clkp: the P gates of TG1 (row 0) and TG3 (row 1);
//!   k9  clkn: the P gates of FB0 and TG2, then a poly jog to the N gate of TG3 at k7;
//!   k11 n2:   the gate of FB1, on to a pad beside TG2's n2 strap at k10;
//!   k17 RESET_B, in the spare column at the right edge, Metal2 to NA1 (k13) and NB1 (k3).
//! Row 1's clkp reaches the N gate of TG2 (k9) over a short Metal2 jumper from k7.
//! Wiring: Metal1 vertical (straps, stubs, pads), Metal2 horizontal tracks inside each row.
//! Pins on Metal1: CLK, D, RESET_B (row 0), Q (row 1), each with Metal2 free above its access
//! point so that a router's Via1 lands there. The spare site on the right also keeps the wide
//! NMOS at k15 0.31 um (NW.d) from the NWell that a kit cell beside it reaches 0.24 um past
//! its own edge.

use crate::error::Result;
use crate::layout::canvas::*;
use crate::layout::template::{self, Layers, Template};
use crate::layout::Drawn;
use crate::netlist::{Circuit, Mos};
use geom::{Cell, Nm, Rect};
use std::collections::BTreeMap;

/// Cell width in sites of 480 nm.
pub const SITES: Nm = 17;
/// Where columns lie (x = 480 + 420 k with no fold); dfrs_1 keeps dfr_1's columns.
pub const X0: Nm = 480;
pub const PITCH: Nm = 420;

/// The clock inverters, row 0 k0..k4 (dfrs_1 draws them the same).
pub const CLOCK_N: Chain = Chain { row: 0, mos: Mos::N, k0: 0, devices: &["MN_CK0", "MN_CK1"], nets: &["clkn", "VSS", "clkp"] };
pub const CLOCK_P: Chain = Chain { row: 0, mos: Mos::P, k0: 0, devices: &["MP_CK0", "MP_CK1"], nets: &["clkn", "VDD", "clkp"] };

const CHAINS: &[Chain] = &[
    CLOCK_N,
    Chain {
        row: 0,
        mos: Mos::N,
        k0: 6,
        devices: &["MN_TG1", "MN_FB0", "MN_FB1", "MN_NA1", "MN_NA0"],
        nets: &["D", "n1", "fbn", "VSS", "nax", "n2"],
    },
    CLOCK_P,
    Chain {
        row: 0,
        mos: Mos::P,
        k0: 6,
        devices: &["MP_TG1", "MP_FB0", "MP_FB1", "MP_NA1", "MP_NA0"],
        nets: &["D", "n1", "fbp", "VDD", "n2", "VDD"],
    },
    Chain {
        row: 1,
        mos: Mos::N,
        k0: 2,
        devices: &["MN_NB1", "MN_NB0", "MN_TG3", "MN_TG2"],
        nets: &["VSS", "nbx", "n5", "n3", "n2"],
    },
    Chain { row: 1, mos: Mos::N, k0: 12, devices: &["MN_SL", "MN_Q"], nets: &["n4", "VSS", "Q"] },
    Chain {
        row: 1,
        mos: Mos::P,
        k0: 2,
        devices: &["MP_NB1", "MP_NB0", "MP_TG3", "MP_TG2"],
        nets: &["n5", "VDD", "n5", "n3", "n2"],
    },
    Chain { row: 1, mos: Mos::P, k0: 12, devices: &["MP_SL", "MP_Q"], nets: &["n4", "VDD", "Q"] },
];

// Metal2 track heights and pad positions (row-local y). Those marked pub are the master front's
// and the slave's clock swap, which dfrs_1 draws with the functions below.
const A_CLKN: Nm = 1100; // row 0: clkn
const B_CLKP: Nm = 1760; // row 0: clkp
pub const D_N2: Nm = 2220; // row 0: n2, FB1's gate (k11) to the latch output
pub const C_N1: Nm = 2640; // row 0: n1, k8 strap to the latch gate
const RB_R0: Nm = 1760; // row 0: RESET_B, NA1's gate (k13) to the crossing at k17
const RB_PIN: (Nm, Nm) = (1000, 1450); // row 0: RESET_B pin below its track, free of Metal2
const R1_RB: Nm = 1760; // row 1: pad of NB1's gate (k3)
const R1_RB_TRACK: Nm = 1100; // row 1: RESET_B, k3 to the crossing at k17
const R1_N4: Nm = 2000; // row 1: n4
const R1_N35: Nm = 2450; // row 1: n3 and n5
pub const R1_CLKP_TRACK: Nm = 2870; // row 1: clkp jumper, k7 to k9
const R1_CLKP_PAD: Nm = 2400; // row 1: pad on the clkp P gate at k7
const R1_CLKN_JOG: Nm = 1900; // row 1: clkn poly jog from k9 to TG3's N gate at k7
const R1_N2_PAD: Nm = 1700; // row 1: pad on the n2 crossing at k11
const Q_ACCESS: (Nm, Nm) = (1600, 2050); // row 1: Q strap widened where a router's Via1 lands
/// Row 1, below the n4 track: n5's copies (NB1/NB0 folded before k2, TG3 right of k8) to the n5
/// strap (k6); right of k10, n2's copies and the n2 link from k10 to the crossing's pad at k11
/// when TG2's NMOS folds past k10 (its copies of n3 rise through the Metal1 link).
const R1_LOW: Nm = 1550;
/// Row 1: Q's copies (Q folded in three fingers and more) to the Q strap (k16).
const R1_Q_COPY: Nm = 2870;
const D_TAB: (Nm, Nm) = (2250, 2700); // row 0: D's tab to its grid line, clear of the Metal2 tracks
/// Row 0: the track of D's copies (TG1 folded in three fingers and more) to the D strap.
pub const D_COPY: Nm = 2220;
/// Columns where nets cross under the VDD rail in GatPoly (the NWell tie is cut there).
const CROSSINGS: [Nm; 4] = [7, 9, 11, 17];

/// Row 0's front, k0..k11: the clock inverters, TG1 and the clocked feedback FB0/FB1, with the
/// CLK and D pins. dfr_1 and dfrs_1 draw it alike, in three steps (gates and pads; vias and
/// tracks; pins) between which each cell draws its own latch gate.
pub struct MasterFront {
    /// FB1's n2 pad (k11), where the n2 crossing starts.
    pub n11: Nm,
    /// FB0's clkp pad (k9).
    n9: Nm,
    /// FB0's second P finger, where a fold of FB0/FB1 puts it (the clkn track runs on to it).
    fb0: Option<Nm>,
    /// CLK's pad (k1), above MN_CK0 however wide it is.
    clk_y: Nm,
    /// Where the devices leave no room between the strips for the pads of k7 and k9 (Tall).
    tall: Option<Tall>,
}

/// The front where TG1's or FB0's devices leave one row of pads between the strips, where both
/// k7 and k9 hold a gate of each clock: k7's pads aside at k5 (k7_aside); FB0's clkp N gate on a
/// poly bar to a pad at k8 (k9_aside), whose n1 strap gives way to a Metal2 jumper from the NMOS
/// to the n1 track; the clkn track low (A_CLKN_LOW), clear of the jumper.
#[derive(Clone, Copy)]
struct Tall {
    /// The bottom of k7's clkp bar, where the k7 crossing starts.
    k7: Nm,
    /// The clkp pad at k8.
    y8: Nm,
    /// clkn goes on up the k5 column to row 1 (a crossing where the cell's row 1 has no gate at
    /// k5), and k7's clkp P gate to the k8 pad: row 1's clock swap then needs no pad
    /// (slave_clock_swap).
    k5_up: bool,
    /// Row 1's bar below the NMOS (row-local), where the k5 crossing ends.
    r1_bar: Nm,
}

/// The clkn track where the front is Tall.
const A_CLKN_LOW: Nm = 690;
/// Where the front is Tall: the n1 jumper's via on k8's NMOS contacts.
const N8_VIA: Nm = 1160;
/// Where the front is Tall: the clkp via beside k7, left of the k7 gate (M2.b from the jumper).
const K7_VIA_DX: Nm = -40;
/// Gat.b, and M1.b.
const GAT_SPACE: Nm = 180;
const M1_SPACE: Nm = 180;

/// Whether the front is Tall: the k9 clkn jog within Gat.b of the clkp pad, or TG1's NMOS above
/// track A.
pub fn front_is_tall(edges: &StripEdges) -> bool {
    let n9 = B_CLKP.max(edges.above_n(0, 9));
    edges.above_n(0, 7) > A_CLKN || k9_jog(edges) + 20 - (n9 + CONT / 2 + POLY_ENC_CONT) < GAT_SPACE
}

impl MasterFront {
    /// Straps, gates and poly pads of k0..k11. `k5_up`: where the front is Tall, clkn goes on
    /// up the k5 column to row 1 (Tall::k5_up; the cell cuts the NWell tie there).
    pub fn gates(c: &mut Canvas, edges: &StripEdges, k5_up: bool) -> MasterFront {
        let cols = c.cols;
        let x = |k: Nm| cols.x(k);
        let (nb, pt) = (c.t.devices.nmos_bottom, c.t.devices.pmos_top);
        let above_n = |k| edges.above_n(0, k);
        // Tall: the k9 clkn jog within Gat.b of the clkp pad, or TG1's NMOS above track A.
        let n9 = B_CLKP.max(above_n(9));
        let p10 = k9_jog(edges);
        let tall = front_is_tall(edges);
        let a = if tall { A_CLKN_LOW } else { A_CLKN };
        // Straps joining N and P of the same net (k0 clkn, k4 clkp, k6 D, k8 n1; Tall: n1 over
        // the jumper).
        let straps: &[Nm] = if tall { &[0, 4, 6] } else { &[0, 4, 6, 8] };
        for &k in straps {
            let (yn, yp) = (nb + CONT, pt - CONT);
            c.m1_v(x(k), yn, yp);
        }
        // CLK pad (pin) and clkn pad of CK1, above the NMOS however wide it is; CK1's Metal1 on
        // down to its via on the clkn track.
        let clk_y = CLK_Y.max(above_n(1));
        c.gate_with_pad(x(1), clk_y);
        let p3 = A_CLKN.max(above_n(3));
        c.gate_with_pad(x(3), p3);
        join(c, x(3), a, p3);
        // k7: N gate clkn (pad on track A), P gate clkp (pad on track B, poly goes on to row 1);
        // k9: N gate clkp (pad on track B). Tall: k7's pads at k5, k9's at k8.
        let tall = tall.then(|| Tall { k7: k7_aside(c, edges, a, k5_up), y8: k9_aside(c, edges, k5_up), k5_up, r1_bar: nb - 200 });
        if tall.is_none() {
            c.poly_v(x(7), nb - GATE_ENDCAP, A_CLKN + 150);
            c.poly_pad(x(7), A_CLKN.max(above_n(7)));
            c.poly_pad(x(7), B_CLKP);
            c.poly_v(x(9), nb - GATE_ENDCAP, n9);
            c.poly_pad(x(9), n9);
        }
        // k9: P gate clkn jogs right to a pad at k10.
        c.poly(x(9) - POLY_W / 2, p10 + 20, x(10), p10 + 150);
        c.poly_pad(x(10), p10);
        c.m1_v(x(10), a, p10);
        // k11: n2 gate, pad low (clear of the k10 pad) with Metal1 up to track D; Tall, where
        // the k10 pad is as low, the pad moved right to keep Gat.b from it.
        let n11 = above_n(11) + 120;
        if tall.is_some() {
            c.poly_v(x(11), nb - GATE_ENDCAP, pt + GATE_ENDCAP);
            let p = CONT / 2 + POLY_ENC_CONT;
            c.poly_pad(x(10) + 2 * p + GAT_SPACE, n11);
        } else {
            c.gate_with_pad(x(11), n11);
        }
        c.m1(x(11) - M1_VIA_W / 2, n11, x(11) + M1_VIA_W / 2, D_N2 + VIA / 2 + VIA_ENDCAP);
        // A fold of FB0/FB1 (nominal) leaves FB0's second P finger right of the k12 rail, beyond
        // FB1's: a pad above the NMOS there (the k13 gate's, whose Activ reaches back to k12)
        // and a via onto the clkn track.
        let fb0 = edges.loose_fingers(0, Mos::P, "MP_FB0").first().copied();
        if let Some((xf, inner)) = fb0 {
            c.finger_to_track(xf, inner, above_n(13), a);
        }
        MasterFront { n11, n9, fb0: fb0.map(|f| f.0), clk_y, tall }
    }

    /// Vias of k0..k11 (and k8's onto the n1 track) and the tracks clkn, clkp, n2 (k11 to the
    /// latch output at k16) and n1 (k8 to the latch gate at k15).
    pub fn wires(&self, c: &mut Canvas) {
        let cols = c.cols;
        let x = |k: Nm| cols.x(k);
        if let Some(tall) = self.tall {
            let (nb, pt) = (c.t.devices.nmos_bottom, c.t.devices.pmos_top);
            for (k, y) in [(0, A_CLKN_LOW), (3, A_CLKN_LOW), (5, A_CLKN_LOW), (10, A_CLKN_LOW), (4, B_CLKP), (11, D_N2), (8, C_N1), (8, N8_VIA)] {
                c.via1(x(k), y);
            }
            if !tall.k5_up {
                c.via1(x(5), B_CLKP);
            }
            // clkp: the k8 pad's Metal1 on to a via beside k7.
            let xv = x(7) + K7_VIA_DX;
            c.via1(xv, B_CLKP);
            c.m1(xv - M1_VIA_W / 2, tall.y8 - M1_PAD_H / 2, x(8) + M1_VIA_W / 2, tall.y8 + M1_PAD_H / 2);
            // n1: k8's contacts, N and P, joined over a Metal2 jumper up to the n1 track.
            c.m1_v(x(8), nb + CONT, N8_VIA + VIA / 2 + VIA_ENDCAP);
            c.m1_v(x(8), C_N1 - VIA / 2 - VIA_ENDCAP, pt - CONT);
            let e = VIA / 2 + VIA_ENDCAP;
            c.rect(c.l.metal2, x(8) - MX_W / 2, N8_VIA - e, x(8) + MX_W / 2, C_N1 + e);
            c.m2_track(A_CLKN_LOW, x(0), self.fb0.unwrap_or(x(10)).max(x(10)));
            c.m2_track(B_CLKP, x(4), xv);
            c.m2_track(D_N2, x(11), x(16));
            c.m2_track(C_N1, x(8), x(15));
            return;
        }
        for (k, y) in [(0, A_CLKN), (3, A_CLKN), (7, A_CLKN), (10, A_CLKN), (4, B_CLKP), (7, B_CLKP), (9, self.n9), (11, D_N2), (8, C_N1)] {
            c.via1(x(k), y);
        }
        c.m2_track(A_CLKN, x(0), self.fb0.unwrap_or(x(10)).max(x(10)));
        c.m2_track(B_CLKP, x(4), x(9));
        c.m2_track(D_N2, x(11), x(16));
        c.m2_track(C_N1, x(8), x(15));
    }

    /// Pins: CLK pad widened to the 0.96 um grid line; D strap with a tab to 2.88 um, above
    /// the clkp track so that a router's Via1 there keeps M2.b from it.
    pub fn pins(&self, c: &mut Canvas, pins: &mut BTreeMap<String, Vec<Rect>>) {
        let cols = c.cols;
        let x = |k: Nm| cols.x(k);
        let (nb, pt) = (c.t.devices.nmos_bottom, c.t.devices.pmos_top);
        let clk = Rect::new(795 + cols.shift(1), self.clk_y - M1_PAD_H / 2, 1065 + cols.shift(1), self.clk_y + M1_PAD_H / 2);
        c.cell.rect(c.l.metal1, clk);
        pins.entry("CLK".into()).or_default().push(clk);
        let dtab = Rect::new(2775 + cols.shift(6), D_TAB.0, x(6) + M1_W / 2, D_TAB.1);
        c.cell.rect(c.l.metal1, dtab);
        pins.entry("D".into()).or_default().push(dtab);
        pins.entry("D".into()).or_default().push(Rect::new(x(6) - M1_W / 2, nb + CONT, x(6) + M1_W / 2, pt - CONT));
    }

    /// The crossings under the VDD rail that the front and the slave's clock swap share:
    /// (column, row-0 y, row-1 y) of k7 clkp, k9 clkn and k11 n2.
    /// Tall::k5_up: k7 and k9 end at row 1's clkp bar and TG2's PMOS, and k5 (clkn) runs from
    /// its pad to row 1's bar below the NMOS.
    pub fn crossings(&self, edges: &StripEdges) -> Vec<(Nm, Nm, Nm)> {
        if let Some(t) = self.tall.filter(|t| t.k5_up) {
            return vec![
                (7, t.k7, r1_pe(edges) - 200),
                (9, k9_jog(edges) + 20, edges.edge(1, Mos::P, 9) - GATE_ENDCAP),
                (11, self.n11, R1_N2_PAD),
                (5, A_CLKN_LOW, t.r1_bar),
            ];
        }
        vec![(7, self.tall.map_or(B_CLKP, |t| t.k7), r1_clkp_pad(edges)), (9, k9_jog(edges) + 20, R1_CLKN_JOG - POLY_W / 2), (11, self.n11, R1_N2_PAD)]
    }

    /// Whether clkn goes up the k5 column to row 1 (Tall::k5_up).
    pub fn k5_up(&self) -> bool {
        self.tall.is_some_and(|t| t.k5_up)
    }
}

/// k7's two gates where TG1 is as tall as its strips: a pad of either clock at k7 comes within
/// Gat.b of the other gate's endcap, so both pads stand at k5, where no device is. The clkn N
/// gate runs down past the NMOS (a bar where a fold's finger bars lie) to a pad on track A; the
/// clkp P gate, on a bar under the PMOS (Gat.d from it), to a pad on track B (low enough to keep
/// M1.b from D's tab). Returns that bar's bottom, where the k7 crossing starts.
fn k7_aside(c: &mut Canvas, edges: &StripEdges, a: Nm, k5_up: bool) -> Nm {
    let cols = c.cols;
    let x = |k: Nm| cols.x(k);
    let nb = c.t.devices.nmos_bottom;
    let (x5, x7) = (x(5), x(7));
    let (lo0, lo1) = (nb - 200, nb - 70);
    c.poly_v(x7, lo0, edges.edge(0, Mos::N, 7) + GATE_ENDCAP);
    c.poly(x5 - POLY_W / 2, lo0, x7 + POLY_W / 2, lo1);
    // Each pad's full width on to its bar: no notch between them (Gat.b).
    let p = CONT / 2 + POLY_ENC_CONT;
    c.poly(x5 - p, lo0, x5 + p, a);
    c.poly_pad(x5, a);
    if k5_up {
        // The clkp P gate's bar runs to the k8 pad instead (k9_aside).
        return row0_pe(edges) - 200;
    }
    let (hi0, hi1) = (edges.edge(0, Mos::P, 7) - 200, edges.edge(0, Mos::P, 7) - 70);
    c.poly(x5 - POLY_W / 2, hi0, x7 + POLY_W / 2, hi1);
    c.poly_pad(x5, B_CLKP);
    c.poly(x5 - p, B_CLKP, x5 + p, hi1);
    hi0
}

/// k9's clkp N gate where the front is Tall: a bar Gat.d above the NMOS of k7..k9 to a pad at
/// k8 (its n1 strap drawn as a jumper, Tall), the pad as low as M1.b from k8's NMOS contacts
/// leaves it. Returns the pad's y.
fn k9_aside(c: &mut Canvas, edges: &StripEdges, k5_up: bool) -> Nm {
    let cols = c.cols;
    let x = |k: Nm| cols.x(k);
    let nb = c.t.devices.nmos_bottom;
    let (n_top, _) = diff_m1(c, x(8));
    let an = edges.above_n(0, 7).max(edges.above_n(0, 9));
    let y8 = an.max(n_top + M1_SPACE + M1_PAD_H / 2);
    let edge = an - 140 - CONT / 2;
    let (b0, b1) = (edge + 70, edge + 200);
    c.poly_v(x(9), nb - GATE_ENDCAP, b1);
    c.poly(x(8), b0, x(9) + POLY_W / 2, b1);
    let p = CONT / 2 + POLY_ENC_CONT;
    // Tall::k5_up: k7's clkp P gate on a bar under the PMOS of k7..k9 to the pad as well.
    let top = if k5_up { row0_pe(edges) - 70 } else { y8 };
    if k5_up {
        c.poly(x(7) - POLY_W / 2, top - 130, x(8), top);
    }
    c.poly(x(8) - p, b0, x(8) + p, top);
    c.poly_pad(x(8), y8);
    y8
}

/// The lower of the PMOS edges of k7 and k9 (row 0): the bottom of k8's PMOS diffusion.
fn row0_pe(edges: &StripEdges) -> Nm {
    edges.edge(0, Mos::P, 7).min(edges.edge(0, Mos::P, 9))
}

/// The same in row 1.
fn r1_pe(edges: &StripEdges) -> Nm {
    edges.edge(1, Mos::P, 7).min(edges.edge(1, Mos::P, 9))
}

/// The top of the NMOS contacts' Metal1 and the bottom of the PMOS contacts' Metal1 that the
/// strip drawing put in diffusion column x of row 0.
fn diff_m1(c: &Canvas, x: Nm) -> (Nm, Nm) {
    let t = &c.t.devices;
    let col: Vec<Rect> = c.cell.layer_rects(c.l.metal1).into_iter().filter(|r| r.x0 == x - M1_W / 2 && r.x1 == x + M1_W / 2).collect();
    let n = col.iter().filter(|r| r.y1 <= t.nmos_top_max).map(|r| r.y1).max().unwrap_or(t.nmos_bottom);
    let p = col.iter().filter(|r| r.y0 >= t.pmos_bottom_min).map(|r| r.y0).min().unwrap_or(t.pmos_top);
    (n, p)
}

/// CLK's pad (k1, row 0), where MN_CK0 leaves room.
const CLK_Y: Nm = 1600;

/// Metal1 from a pad at `pad` to its via at `via` in column x, where a device moved the pad so far
/// from the via that their Metal1 no longer meet.
pub fn join(c: &mut Canvas, x: Nm, via: Nm, pad: Nm) {
    if (pad - via).abs() > M1_PAD_H / 2 + VIA / 2 + VIA_ENDCAP {
        c.m1(x - M1_VIA_W / 2, via.min(pad), x + M1_VIA_W / 2, via.max(pad));
    }
}

/// The pad of the clkn P gate at k9 (row 0), jogged to k10 below FB0 and FB1's PMOS.
fn k9_jog(edges: &StripEdges) -> Nm {
    edges.below_p(0, 9).min(edges.below_p(0, 11))
}

/// Row 1's pad on the clkp P gate at k7: below TG3's PMOS however wide it is.
fn r1_clkp_pad(edges: &StripEdges) -> Nm {
    R1_CLKP_PAD.min(edges.below_p(1, 7))
}

/// The x of each Via1 that the strip drawing put on row-local `y` of `row` within `lo..hi`: the
/// stubs of the diffusions whose role is Stub(y), a fold's copies of a signal net among them.
/// Read before the layout source draws its own vias.
pub fn stubs_at(cell: &Cell, t: &Template, l: Layers, row: usize, y: Nm, lo: Nm, hi: Nm) -> Vec<Nm> {
    let cy = t.row_y(row, y);
    cell.layer_rects(l.via1).iter().filter(|r| (r.y0 + r.y1) / 2 == cy).map(|r| (r.x0 + r.x1) / 2).filter(|x| (lo..hi).contains(x)).collect()
}

/// A track drawn from x0 to x1 carried on to the stubs at `xs` that lie beyond its ends.
pub fn reach(c: &mut Canvas, y: Nm, x0: Nm, x1: Nm, xs: &[Nm]) {
    if let Some(&a) = xs.iter().min().filter(|&&a| a < x0) {
        c.m2_track(y, a, x0);
    }
    if let Some(&b) = xs.iter().max().filter(|&&b| b > x1) {
        c.m2_track(y, x1, b);
    }
}

/// The copies of row 0's front nets that folds add (stubs on their tracks): clkn (CK0 folded
/// before k0), clkp (CK1 past k4), n1 (TG1 before k6, FB0/FB1 right of k12) and D (TG1 in three
/// fingers and more), each read with stubs_at before the front's vias are drawn.
pub struct FrontCopies {
    clkn: Vec<Nm>,
    clkp: Vec<Nm>,
    n1: Vec<Nm>,
    d: Vec<Nm>,
}

impl FrontCopies {
    pub fn read(cell: &Cell, t: &Template, l: Layers, cols: &Columns) -> FrontCopies {
        let s = |y, lo, hi| stubs_at(cell, t, l, 0, y, lo, hi);
        FrontCopies { clkn: s(A_CLKN, Nm::MIN, Nm::MAX), clkp: s(B_CLKP, Nm::MIN, cols.x(5)), n1: s(C_N1, Nm::MIN, Nm::MAX), d: s(D_COPY, Nm::MIN, cols.x(6)) }
    }
    /// The front's tracks carried on to the copies; D's copies on a track of their own to the
    /// D strap (k6).
    pub fn wire(&self, c: &mut Canvas, front: &MasterFront) {
        let cols = c.cols;
        let x = |k: Nm| cols.x(k);
        // Tall: the clkn track is low; the copies' stubs on track A reach the k0 strap.
        if front.tall.is_some() {
            if !self.clkn.is_empty() {
                c.via1(x(0), A_CLKN);
            }
            reach(c, A_CLKN, x(0), x(0), &self.clkn);
            reach(c, B_CLKP, x(4), x(7) + K7_VIA_DX, &self.clkp);
        } else {
            reach(c, A_CLKN, x(0), x(10), &self.clkn);
            reach(c, B_CLKP, x(4), x(9), &self.clkp);
        }
        reach(c, C_N1, x(8), x(15), &self.n1);
        if !self.d.is_empty() {
            c.via1(x(6), D_COPY);
            reach(c, D_COPY, x(6), x(6), &self.d);
        }
    }
}

/// Row 1's clock swap at k7 and k9 (TG3 N clkn, P clkp; TG2 N clkp, P clkn) and the n2
/// crossing's pad at k11, joined to TG2's n2 strap at k10; dfr_1 and dfrs_1 draw it alike.
/// Its jumper vias sit on R1_CLKP_TRACK at k7 and k9.
/// `n2_link`: where TG2's NMOS folds past k10 (the stubs of its copies of n3 then rise through
/// the Metal1 link to k11), the row-local y of a Metal2 link from k10 to k11 instead.
/// `k5_up` (the front's MasterFront::k5_up): clkn comes up the k5 column to a bar below the NMOS
/// to TG3's N gate; clkp, on the k7 line, runs on a bar under the PMOS to k8, down k8 between its
/// diffusions and on a bar over the NMOS to TG2's N gate; no pad.
pub fn slave_clock_swap(c: &mut Canvas, edges: &StripEdges, n2_link: Option<Nm>, k5_up: bool) {
    let cols = c.cols;
    let x = |k: Nm| cols.x(k);
    let nb = c.t.devices.nmos_bottom;
    if k5_up {
        let ne = edges.edge(1, Mos::N, 7).max(edges.edge(1, Mos::N, 9));
        let pe = r1_pe(edges);
        c.poly_v(x(7), nb - 200, edges.edge(1, Mos::N, 7) + GATE_ENDCAP);
        c.poly(x(5) - POLY_W / 2, nb - 200, x(7) + POLY_W / 2, nb - 70);
        c.poly(x(7) - POLY_W / 2, pe - 200, x(8) + POLY_W / 2, pe - 70);
        c.poly_v(x(8), ne + 70, pe - 70);
        c.poly(x(8) - POLY_W / 2, ne + 70, x(9) + POLY_W / 2, ne + 200);
        c.poly_v(x(9), nb - GATE_ENDCAP, ne + 200);
        n2_to_k11(c, n2_link);
        return;
    }
    // k7, k9: the TG N gates. TG3's (clkn, k7) rises to the poly jog from the clkn P gate at
    // k9; TG2's (clkp, k9) has a pad, and Metal1 up to the jumper from the clkp pad at k7.
    c.poly_v(x(7), nb - GATE_ENDCAP, R1_CLKN_JOG + POLY_W / 2);
    c.poly(x(7) - POLY_W / 2, R1_CLKN_JOG - POLY_W / 2, x(9) + POLY_W / 2, R1_CLKN_JOG + POLY_W / 2);
    let n9 = edges.above_n(1, 9);
    c.poly_v(x(9), nb - GATE_ENDCAP, n9);
    c.poly_pad(x(9), n9);
    // Metal1 at via width, so that no notch opens between pad and via (M1.b).
    c.m1(x(9) - M1_VIA_W / 2, n9, x(9) + M1_VIA_W / 2, R1_CLKP_TRACK);
    let p7 = r1_clkp_pad(edges);
    c.poly_pad(x(7), p7);
    c.m1(x(7) - M1_VIA_W / 2, p7, x(7) + M1_VIA_W / 2, R1_CLKP_TRACK);
    n2_to_k11(c, n2_link);
}

/// Row 1's k11: the n2 crossing's pad, Metal1 across to TG2's n2 strap at k10 (or over n2_link).
fn n2_to_k11(c: &mut Canvas, n2_link: Option<Nm>) {
    let cols = c.cols;
    let x = |k: Nm| cols.x(k);
    c.poly_pad(x(11), R1_N2_PAD);
    if let Some(y) = n2_link {
        c.m1(x(11) - M1_VIA_W / 2, R1_N2_PAD.min(y), x(11) + M1_VIA_W / 2, R1_N2_PAD.max(y));
        c.via1(x(10), y);
        c.via1(x(11), y);
        c.m2_track(y, x(10), x(11));
    } else {
        c.m1(x(10) - M1_W / 2, R1_N2_PAD - M1_W / 2, x(11), R1_N2_PAD + M1_W / 2);
    }
}

pub fn draw(circuit: &Circuit, widths: &BTreeMap<String, f64>, name: &str, t: &Template, l: Layers) -> Result<Drawn> {
    let mut cell = Cell::new(name);
    let strips = Strips { cell: "dfr_1", x0: X0, pitch: PITCH, role: diff_role, copy_role, chains: CHAINS };
    let plan = strips.plan(widths, t)?;
    let cols = &plan.cols;
    let x = |k: Nm| cols.x(k);
    let width = SITES * t.site.width + cols.added_width();
    let nb = t.devices.nmos_bottom;
    let pt = t.devices.pmos_top;

    // Poly crosses under the VDD rail at the crossing columns: cut the NWell tie there.
    // The k17 cut runs on to the right edge: the 405 nm of tie beyond it would be under the
    // minimum Activ area (Act.d 0.122 um2), and a neighbour's tie continues from the edge.
    template::draw(&mut cell, t, &l, width, &tie_cuts(&CROSSINGS.map(x), Some(x(17)), width));

    // Device strips: Activ, gates and diffusion contacts, checked against the circuit.
    let edges = strips.draw(&mut cell, t, l, circuit, &plan)?;
    let above_n = |row, k| edges.above_n(row, k);
    let copies = FrontCopies::read(&cell, t, l, cols);
    let n2_copies = stubs_at(&cell, t, l, 0, D_N2, x(11), Nm::MAX);
    let n5_copies = stubs_at(&cell, t, l, 1, R1_LOW, Nm::MIN, x(10));
    let r1_n2_copies = stubs_at(&cell, t, l, 1, R1_LOW, x(10), Nm::MAX);
    let q_copies = stubs_at(&cell, t, l, 1, R1_Q_COPY, x(16) + 1, Nm::MAX);

    // Row-0 pads that the crossings start from: RESET_B (k13, k17).
    let rb0 = RB_R0.max(above_n(0, 13));
    let mut pins: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
    let front;
    {
        // ---------------- Row 0 ----------------
        let mut c = Canvas::new(&mut cell, t, l, 0, cols);
        front = MasterFront::gates(&mut c, &edges, false);
        // k13: RESET_B, on its track to the crossing at k17; k15: n1.
        c.gate_with_pad(x(13), rb0);
        // Pads below the PMOS however wide it is; the vias stay on the tracks.
        let p15 = C_N1.min(edges.below_p(0, 15));
        c.gate_with_pad(x(15), p15);
        join(&mut c, x(15), C_N1, p15);
        // k17: RESET_B's pad on its crossing poly, at the end of the track from NA1's gate.
        c.poly_pad(x(17), rb0);
        front.wires(&mut c);
        copies.wire(&mut c, &front);
        reach(&mut c, D_N2, x(11), x(16), &n2_copies);
        for (k, y) in [(15, C_N1), (13, rb0), (17, rb0)] {
            c.via1(x(k), y);
        }
        c.m2_track(rb0, x(13), x(17));
        // RESET_B pin: the k13 pad stretched down and a tab to the 6.24 um grid line, below
        // its Metal2 track.
        c.m1(x(13) - M1_VIA_W / 2, RB_PIN.0, x(13) + M1_VIA_W / 2, rb0);
        let rb = Rect::new(x(13) - M1_VIA_W / 2, RB_PIN.0, 6345 + cols.shift(13), RB_PIN.1);
        c.cell.rect(l.metal1, rb);
        pins.entry("RESET_B".into()).or_default().push(rb);
        front.pins(&mut c, &mut pins);
    }
    {
        // ---------------- Row 1 (mirrored) ----------------
        let mut c = Canvas::new(&mut cell, t, l, 1, cols);
        for k in [6, 8, 10, 12, 16] {
            c.m1_v(x(k), nb + CONT, pt - CONT);
        }
        // k3: NB1's RESET_B pad, Metal1 down to the RESET_B track.
        let rb1 = R1_RB.max(above_n(1, 3));
        c.gate_with_pad(x(3), rb1);
        c.m1(x(3) - M1_VIA_W / 2, R1_RB_TRACK, x(3) + M1_VIA_W / 2, rb1);
        c.gate_with_pad(x(5), R1_N4.max(above_n(1, 5)).min(edges.below_p(1, 5)));
        slave_clock_swap(&mut c, &edges, plan.folded("MN_TG2").then_some(R1_LOW), false);
        reach(&mut c, R1_LOW, x(10), x(11), &r1_n2_copies);
        if !n5_copies.is_empty() {
            c.via1(x(6), R1_LOW);
            reach(&mut c, R1_LOW, x(6), x(6), &n5_copies);
        }
        if !q_copies.is_empty() {
            c.via1(x(16), R1_Q_COPY);
            reach(&mut c, R1_Q_COPY, x(16), x(16), &q_copies);
        }
        // k17: the RESET_B crossing's pad, on the track to k3.
        c.poly_pad(x(17), R1_RB_TRACK);
        for k in [13, 15] {
            let p = R1_N35.min(edges.below_p(1, k));
            c.gate_with_pad(x(k), p);
            join(&mut c, x(k), R1_N35, p);
        }
        for (k, y) in [
            (3, R1_RB_TRACK),
            (17, R1_RB_TRACK),
            (7, R1_CLKP_TRACK),
            (9, R1_CLKP_TRACK),
            (5, R1_N4),
            (12, R1_N4),
            (6, R1_N35),
            (8, R1_N35),
            (13, R1_N35),
            (15, R1_N35),
        ] {
            c.via1(x(k), y);
        }
        c.m2_track(R1_RB_TRACK, x(3), x(17));
        c.m2_track(R1_CLKP_TRACK, x(7), x(9));
        c.m2_track(R1_N35, x(2), x(6));
        c.m2_track(R1_N4, x(5), x(12));
        c.m2_track(R1_N35, x(8), x(15));
        // Pin: the Q strap at 7.20 um.
        pins.entry("Q".into()).or_default().push(Rect::new(x(16) - M1_W / 2, c.y(pt - CONT), x(16) + M1_W / 2, c.y(nb + CONT)));
        // Q strap widened where a router's Via1 lands on the 7.20 um grid line.
        let qa = Rect::new(x(16) - M1_VIA_W / 2, c.y(Q_ACCESS.1), x(16) + M1_VIA_W / 2, c.y(Q_ACCESS.0));
        c.cell.rect(l.metal1, qa);
        pins.entry("Q".into()).or_default().push(qa);
    }

    // Poly under the VDD rail, each line from its row-0 end to its row-1 end: k7 clkp, k9
    // clkn, k11 n2 (MasterFront::crossings); k17 RESET_B between its two pads.
    for (k, from, to) in front.crossings(&edges).into_iter().chain([(17, rb0, R1_RB_TRACK)]) {
        poly_crossing(&mut cell, t, l, x(k), from, to);
    }

    // Pin shapes on the pin layer and their labels, as the kit labels pins.
    draw_pins(&mut cell, l, &pins);
    edges.expect_joined("dfr_1", &["MP_FB0"])?;
    Ok(Drawn { cell, width, pins, fingers: plan.fingers() })
}

/// How a copy of a signal net that a fold adds is wired: a stub to the net's own track, carried
/// on to the copy where it lies beyond the track (reach). Nominal: FB0/FB1 fold right of the k12
/// rail and copy n1, TG2 folds past the slave strip's end and copies n3. Wider: row 0's front
/// nets (front_copy_role), n2 (NA1/NA0 past the strip's end, FB0/FB1's break at k12); row 1's
/// n3, n5 and n2 (TG3 at k8, TG2 past k10, NB1/NB0 before k2, NB0 after the k4 rail), n4 and Q
/// (SL before k12, Q past k16). N and P copies of a net at one x meet across the gap.
fn copy_role(row: usize, mos: Mos, net: &str) -> Option<Diff> {
    if let Some(d) = front_copy_role(row, net) {
        return Some(d);
    }
    match (row, mos, net) {
        (0, _, "n2") => Some(Diff::Stub(D_N2)),
        (1, _, "n3") => Some(Diff::Stub(R1_N35)),
        (1, _, "n5" | "n2") => Some(Diff::Stub(R1_LOW)),
        (1, _, "n4") => Some(Diff::Stub(R1_N4)),
        (1, _, "Q") => Some(Diff::Stub(R1_Q_COPY)),
        _ => None,
    }
}

/// The copies of row 0's front nets (FrontCopies), N and P alike: a stub to the net's track. A
/// fold copies them in N and P at the same x (the two strips' folds mirror alike), so that the
/// N stub and the P stub of a copy meet across the gap.
pub fn front_copy_role(row: usize, net: &str) -> Option<Diff> {
    match (row, net) {
        (0, "n1") => Some(Diff::Stub(C_N1)),
        (0, "clkn") => Some(Diff::Stub(A_CLKN)),
        (0, "clkp") => Some(Diff::Stub(B_CLKP)),
        (0, "D") => Some(Diff::Stub(D_COPY)),
        _ => None,
    }
}

/// How each diffusion column is wired (see the floorplan at the top).
fn diff_role(row: usize, mos: Mos, k: Nm, net: &str) -> Diff {
    if net == "VSS" || net == "VDD" {
        return Diff::Rail;
    }
    match (row, mos, k) {
        (0, Mos::P, 14) => Diff::Stub(D_N2),
        (0, Mos::N, 16) => Diff::Stub(D_N2),
        (1, Mos::P, 2) => Diff::Stub(R1_N35),
        (_, _, k) if k % 2 == 0 && matches!(net, "fbn" | "fbp" | "nax" | "nbx") => Diff::Internal,
        _ => Diff::Strap,
    }
}
