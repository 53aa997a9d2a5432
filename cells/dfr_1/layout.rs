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
//! The P gates at k7 (clkp) and k9 (clkn) are the same net in both rows, so one poly line
//! crosses under the VDD rail (the NWell tie is cut there). Wiring: Metal1 vertical (straps,
//! stubs, pads), Metal2 horizontal tracks in each row, Metal3 for the nets that cross rows
//! (clkn, clkp, n2, RESET_B). Pins on Metal1: CLK, D, RESET_B (row 0), Q (row 1), each with
//! Metal2 free above its access point so that a router's Via1 lands there.
//! The right edge keeps one spare site: the wide NMOS at k15 stays 0.31 um (NW.d) from the
//! NWell that a kit cell beside it reaches 0.24 um past its own edge.

use crate::error::{Error, Result};
use crate::layout::canvas::*;
use crate::layout::template::{self, Layers, Template};
use crate::layout::Drawn;
use crate::netlist::{Circuit, Mos};
use geom::{nm, Cell, Nm, Point, Rect};
use std::collections::BTreeMap;

/// Cell width in sites of 480 nm.
pub const SITES: Nm = 17;
const X0: Nm = 480;
const PITCH: Nm = 420;

fn x(k: Nm) -> Nm {
    X0 + PITCH * k
}

/// One diffusion strip: devices at gates k0+1, k0+3, ... and the net of each diffusion
/// column k0, k0+2, ... between them (checked against the circuit when drawn).
struct Chain {
    row: usize,
    mos: Mos,
    k0: Nm,
    devices: &'static [&'static str],
    nets: &'static [&'static str],
}

const CHAINS: &[Chain] = &[
    Chain { row: 0, mos: Mos::N, k0: 0, devices: &["MN_CK0", "MN_CK1"], nets: &["clkn", "VSS", "clkp"] },
    Chain {
        row: 0,
        mos: Mos::N,
        k0: 6,
        devices: &["MN_TG1", "MN_FB0", "MN_FB1", "MN_NA1", "MN_NA0"],
        nets: &["D", "n1", "fbn", "VSS", "nax", "n2"],
    },
    Chain { row: 0, mos: Mos::P, k0: 0, devices: &["MP_CK0", "MP_CK1"], nets: &["clkn", "VDD", "clkp"] },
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

/// Where a diffusion column is wired to: a rail, a Metal1 strap joining N and P of the same
/// net, or a stub to a Metal2 track; None = internal stack node, no contact.
#[derive(Clone, Copy, PartialEq)]
enum Diff {
    Rail,
    Strap,
    Stub(Nm),
    Internal,
}

// Metal2 track heights (row-local y).
const A_CLKN: Nm = 1100; // row 0: clkn
const B_CLKP: Nm = 1760; // row 0: clkp
const D_N2: Nm = 2220; // row 0: n2
const C_N1: Nm = 2640; // row 0: n1
const RB_R0: Nm = 1760; // row 0: RESET_B via stack
const R1_LAND: Nm = 1100; // row 1: landings of clkn, clkp, n2
const R1_RB: Nm = 1760; // row 1: RESET_B pad
const RB_PIN: (Nm, Nm) = (1000, 1450); // row 0: RESET_B pin below its via stack, free of Metal2
const R1_N4: Nm = 2000; // row 1: n4
const R1_N35: Nm = 2450; // row 1: n3 and n5
const M3_RB_Y: Nm = 500; // cell y of the RESET_B Metal3 run along row 0

pub fn draw(circuit: &Circuit, widths: &BTreeMap<String, f64>, name: &str, t: &Template, l: Layers) -> Result<Drawn> {
    let width = SITES * t.site.width;
    let mut cell = Cell::new(name);
    let w = |d: &str| -> Result<Nm> {
        widths.get(d).map(|v| nm(*v)).ok_or_else(|| Error::Input(format!("dfr_1 layout: no width for {d}")))
    };
    let nb = t.devices.nmos_bottom;
    let pt = t.devices.pmos_top;

    // The P gates at k7 and k9 cross under the VDD rail: cut the NWell tie there.
    let gap = POLY_W / 2 + 70; // Gat.d
    template::draw(&mut cell, t, &l, width, &[(x(7) - gap, x(7) + gap), (x(9) - gap, x(9) + gap)]);

    // Device strips: Activ, gates and diffusion contacts, checked against the circuit.
    let mut top_of = BTreeMap::new(); // (row, mos, k) -> Activ edge towards the middle
    for ch in CHAINS {
        let mut c = Canvas::new(&mut cell, t, l, ch.row);
        let n = ch.devices.len() as Nm;
        for (i, dname) in ch.devices.iter().enumerate() {
            let dev = circuit.device(dname).ok_or_else(|| Error::Input(format!("dfr_1 layout: {dname} not in circuit")))?;
            if dev.mos != ch.mos {
                return Err(Error::Input(format!("dfr_1 layout: {dname} in the wrong strip")));
            }
            let k = ch.k0 + 1 + 2 * i as Nm;
            let wd = w(dname)?;
            let (y0, y1) = if ch.mos == Mos::N { (nb, nb + wd) } else { (pt - wd, pt) };
            if ch.mos == Mos::N && y1 > t.devices.nmos_top_max || ch.mos == Mos::P && y0 < t.devices.pmos_bottom_min {
                return Err(Error::Input(format!("dfr_1 layout: {dname} width {wd} nm does not fit its strip")));
            }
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
                return Err(Error::Input(format!("dfr_1 layout: {dname} drawn between {a} and {b}, circuit has {} and {}", d.d, d.s)));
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
            match diff_role(ch.row, ch.mos, kd, net) {
                Diff::Internal => {}
                Diff::Rail => {
                    let (b, tp) = c.diff_contacts(xd, y0, y1, ch.mos == Mos::P);
                    let rail = if ch.mos == Mos::N { 0 } else { t.site.row_height };
                    if ch.mos == Mos::N { c.m1_v(xd, rail, tp) } else { c.m1_v(xd, b, rail) }
                }
                Diff::Strap => {
                    c.diff_contacts(xd, y0, y1, ch.mos == Mos::P);
                }
                Diff::Stub(ty) => {
                    let (b, tp) = c.diff_contacts(xd, y0, y1, ch.mos == Mos::P);
                    if ch.mos == Mos::N { c.m1_v(xd, b, ty) } else { c.m1_v(xd, ty, tp) }
                    c.via1(xd, ty);
                }
            }
        }
    }

    let top = |row: usize, mos: Mos, k: Nm| -> Nm { top_of[&(row, mos, k)] };
    // Lowest poly-contact centre above an NMOS, highest below a PMOS (Cnt.e 140 from Activ).
    let above_n = |row, k| top(row, Mos::N, k) + 140 + CONT / 2;
    let below_p = |row, k| top(row, Mos::P, k) - 140 - CONT / 2;

    let mut pins: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
    {
        // ---------------- Row 0 ----------------
        let mut c = Canvas::new(&mut cell, t, l, 0);
        let full = |c: &mut Canvas, k: Nm, y: Nm| {
            c.poly_v(x(k), nb - GATE_ENDCAP, pt + GATE_ENDCAP);
            c.poly_pad(x(k), y);
        };
        // Straps joining N and P of the same net (k0 clkn, k4 clkp, k6 D, k8 n1).
        for k in [0, 4, 6, 8] {
            let (yn, yp) = (nb + CONT, pt - CONT);
            c.m1_v(x(k), yn, yp);
        }
        // CLK pad (pin) and clkn pad of CK1.
        let clk_y = 1600;
        full(&mut c, 1, clk_y);
        full(&mut c, 3, A_CLKN.max(above_n(0, 3)));
        // k7: N gate clkn (pad on track A), P gate clkp (pad on track B, poly goes on to row 1).
        c.poly_v(x(7), nb - GATE_ENDCAP, A_CLKN + 150);
        c.poly_pad(x(7), A_CLKN.max(above_n(0, 7)));
        let p7 = B_CLKP;
        c.poly_pad(x(7), p7);
        // k9: N gate clkp (pad on track B); P gate clkn jogs right to a pad at k10.
        let n9 = B_CLKP.max(above_n(0, 9));
        c.poly_v(x(9), nb - GATE_ENDCAP, n9);
        c.poly_pad(x(9), n9);
        let p10 = below_p(0, 9).min(below_p(0, 11));
        c.poly(x(9) - POLY_W / 2, p10 + 20, x(10), p10 + 150);
        c.poly_pad(x(10), p10);
        c.m1_v(x(10), A_CLKN, p10);
        // k11: n2 gate, pad low (clear of the k10 pad) with Metal1 up to track D.
        let n11 = above_n(0, 11) + 120;
        full(&mut c, 11, n11);
        c.m1(x(11) - M1_VIA_W / 2, n11, x(11) + M1_VIA_W / 2, D_N2 + VIA / 2 + VIA_ENDCAP);
        // k13: RESET_B, via stack to Metal3; k15: n1.
        let rb0 = RB_R0.max(above_n(0, 13));
        full(&mut c, 13, rb0);
        full(&mut c, 15, C_N1);
        // Vias onto the tracks.
        for (k, y) in [(0, A_CLKN), (3, A_CLKN), (7, A_CLKN), (10, A_CLKN), (4, B_CLKP), (7, p7), (9, n9), (11, D_N2), (8, C_N1), (15, C_N1), (13, rb0)] {
            c.via1(x(k), y);
        }
        c.m2_track(A_CLKN, x(0), x(10));
        c.m2_track(B_CLKP, x(4), x(9));
        c.m2_track(D_N2, x(10), x(16));
        c.m2_track(C_N1, x(8), x(15));
        c.m2_pad(x(13), rb0, 500, 290);
        // RESET_B pin: the k13 pad stretched down and a tab to the 6.24 um grid line, below
        // the Metal2 of its via stack.
        c.m1(x(13) - M1_VIA_W / 2, RB_PIN.0, x(13) + M1_VIA_W / 2, rb0);
        let rb = Rect::new(x(13) - M1_VIA_W / 2, RB_PIN.0, 6345, RB_PIN.1);
        c.cell.rect(l.metal1, rb);
        pins.entry("RESET_B".into()).or_default().push(rb);
        for (k, y) in [(7, A_CLKN), (9, n9), (10, D_N2), (13, rb0)] {
            c.via2(x(k), y);
        }
        // Pins: CLK pad widened to the 0.96 um grid line; D strap with a tab to 2.88 um.
        let clk = Rect::new(795, clk_y - M1_PAD_H / 2, 1065, clk_y + M1_PAD_H / 2);
        c.cell.rect(l.metal1, clk);
        pins.entry("CLK".into()).or_default().push(clk);
        let dtab = Rect::new(2775, 1350, x(6) + M1_W / 2, 1800);
        c.cell.rect(l.metal1, dtab);
        pins.entry("D".into()).or_default().push(dtab);
        pins.entry("D".into()).or_default().push(Rect::new(x(6) - M1_W / 2, nb + CONT, x(6) + M1_W / 2, pt - CONT));
    }
    {
        // ---------------- Row 1 (mirrored) ----------------
        let mut c = Canvas::new(&mut cell, t, l, 1);
        let full = |c: &mut Canvas, k: Nm, y: Nm| {
            c.poly_v(x(k), nb - GATE_ENDCAP, pt + GATE_ENDCAP);
            c.poly_pad(x(k), y);
        };
        for k in [6, 8, 10, 12, 16] {
            c.m1_v(x(k), nb + CONT, pt - CONT);
        }
        let rb1 = R1_RB.max(above_n(1, 3));
        full(&mut c, 3, rb1);
        full(&mut c, 5, R1_N4.max(above_n(1, 5)));
        // TG N gates: clkn at k7, clkp at k9, each landing from Metal3.
        for k in [7, 9] {
            let y = R1_LAND.max(above_n(1, k));
            c.poly_v(x(k), nb - GATE_ENDCAP, y);
            c.poly_pad(x(k), y);
        }
        full(&mut c, 13, R1_N35);
        full(&mut c, 15, R1_N35);
        for (k, y) in [(7, R1_LAND), (9, R1_LAND), (10, R1_LAND), (3, rb1), (5, R1_N4), (12, R1_N4), (6, R1_N35), (8, R1_N35), (13, R1_N35), (15, R1_N35)] {
            c.via1(x(k), y);
        }
        c.m2_track(R1_N35, x(2), x(6));
        c.m2_track(R1_N4, x(5), x(12));
        c.m2_track(R1_N35, x(8), x(15));
        for k in [7, 9, 10] {
            c.m2_pad(x(k), R1_LAND, MX_W, 720);
            c.via2(x(k), R1_LAND);
        }
        c.m2_pad(x(3), rb1, 500, 290);
        c.via2(x(3), rb1);
        // Pin: the Q strap at 7.20 um.
        pins.entry("Q".into()).or_default().push(Rect::new(x(16) - M1_W / 2, c.y(pt - CONT), x(16) + M1_W / 2, c.y(nb + CONT)));
        // Q strap widened where a router's Via1 lands on the 7.20 um grid line.
        let qa = Rect::new(x(16) - M1_VIA_W / 2, c.y(1750), x(16) + M1_VIA_W / 2, c.y(1300));
        c.cell.rect(l.metal1, qa);
        pins.entry("Q".into()).or_default().push(qa);
    }

    // The clock P gates cross from row 0 to the far edge of row 1's PMOS.
    let h = t.site.height;
    for k in [7, 9] {
        let from = if k == 7 { B_CLKP } else { below_p(0, 9).min(below_p(0, 11)) + 20 };
        let to = h - top(1, Mos::P, k) + GATE_ENDCAP;
        cell.rect(l.gatpoly, Rect::new(x(k) - POLY_W / 2, from, x(k) + POLY_W / 2, to));
    }
    // Metal3: clkn (k7), clkp (k9), n2 (k10) straight up; RESET_B along the bottom of row 0.
    let n9 = B_CLKP.max(above_n(0, 9));
    m3_wire(&mut cell, &l, &[Point::new(x(7), A_CLKN), Point::new(x(7), h - R1_LAND)]);
    m3_wire(&mut cell, &l, &[Point::new(x(9), n9), Point::new(x(9), h - R1_LAND)]);
    m3_wire(&mut cell, &l, &[Point::new(x(10), D_N2), Point::new(x(10), h - R1_LAND)]);
    let rb0 = RB_R0.max(above_n(0, 13));
    let rb1 = R1_RB.max(above_n(1, 3));
    m3_wire(&mut cell, &l, &[Point::new(x(13), rb0), Point::new(x(13), M3_RB_Y), Point::new(x(3), M3_RB_Y), Point::new(x(3), h - rb1)]);

    // Pin shapes on the pin layer and their labels, as the kit labels pins.
    for (name, rects) in &pins {
        for r in rects {
            cell.rect(l.metal1_pin, *r);
        }
        let r = rects[0];
        cell.text(l.metal1_text, r.centre(), name);
    }
    Ok(Drawn { cell, width, pins })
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
