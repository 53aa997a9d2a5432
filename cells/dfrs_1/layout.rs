//! skaff_dfrs_1 layout source. Widths come from the sizing model; this file fixes where each
//! device sits and how the nets are wired. It follows skaff_dfr_1's (cells/dfr_1/layout.rs) and
//! draws row 0's front (clock inverters, TG1, FB0, FB1, CLK and D) and row 1's clock swap with
//! dfr_1's own steps (MasterFront, slave_clock_swap); each latch's AOI21 stands where dfr_1 has
//! its NAND, in the same columns in both rows, and the set inverter at the right of row 1.
//!
//! Floorplan (x index k: x = 480 + 420 k nm; gates at odd k, diffusion contacts at even k).
//! Row 0 (bottom, master):  CK0 CK1 | TG1 FB0 FB1 NAS NA0 NA1 NAS1
//!   N: clkn|CLK|VSS|clkn|clkp   D|clkn|n1|clkp|fbn|n2|VSS|sn|n2 |n1|nax|RB|VSS
//!   P: clkn|CLK|VDD|clkn|clkp   D|clkp|n1|clkn|fbp|n2|VDD|sn|nap|n1|n2 |RB|naq|sn|VDD
//! Row 1 (top, mirrored, slave):  Q SL | TG3 TG2 | NBS NB0 NB1 NBS1 SN
//!   N: Q|n3|VSS|n3|n4   n5|clkn|n3|clkp|n2   VSS|sn|n5 |n4|nbx|RB|VSS   VSS|SET_B|sn
//!   P: Q|n3|VDD|n3|n4   n5|clkp|n3|clkn|n2   VDD|sn|nbp|n4|n5 |RB|nbq|sn|VDD|SET_B|sn
//! Each AOI's pull-up is its two 2-stacks (sn, a) and (sn, RESET_B) on one strip; its N side
//! takes the first three of the four gate columns (sn, a, RESET_B), so the fourth (sn, k19) is a
//! PMOS gate alone, and the output is N at k14, P at k16, joined over a Metal2 track.
//! Grid-safe as dfr_1: no Metal2 or above near a rail (template [grid_band]), no Metal3. Every
//! net that joins the rows crosses under the VDD rail in GatPoly, where the NWell tie is cut:
//!   k7 clkp, k9 clkn, k11 n2: as dfr_1 (MasterFront::crossings);
//!   k13 sn and k19 sn: the AOIs' sn gates, one poly line each through both rows;
//!   k17 RESET_B: the gate of NA1 and NB1, one poly line through both rows.
//! sn reaches both lines in row 1 only: a Metal2 track from the set inverter's output (k22) to
//! pads on k19 and k13. Wiring: Metal1 vertical (straps, stubs, pads), Metal2 horizontal tracks
//! inside each row. Pins on Metal1: CLK, D, RESET_B (row 0), Q, SET_B (row 1), each with Metal2
//! free above its access point so that a router's Via1 lands there.
//! Width: 21 sites. Both rows hold nine gate columns and their crossings in k0..k19; the set
//! inverter, the one gate more, takes k21 (its VDD shares k20 with NBS1) and its output k22,
//! whose Activ ends 210 nm (Act.b) from the right edge.

use crate::cells::dfr_1::layout::{front_copy_role, front_is_tall, join, reach, slave_clock_swap, stubs_at, FrontCopies, MasterFront, CLOCK_N, CLOCK_P, C_N1, D_N2, PITCH, R1_CLKP_TRACK, X0};
use crate::error::Result;
use crate::layout::canvas::*;
use crate::layout::template::{self, Layers, Template};
use crate::layout::Drawn;
use crate::netlist::{Circuit, Mos};
use geom::{Cell, Nm, Rect};
use std::collections::BTreeMap;

/// Cell width in sites of 480 nm.
pub const SITES: Nm = 21;

const CHAINS: &[Chain] = &[
    CLOCK_N,
    Chain {
        row: 0,
        mos: Mos::N,
        k0: 6,
        devices: &["MN_TG1", "MN_FB0", "MN_FB1", "MN_NAS", "MN_NA0", "MN_NA1"],
        nets: &["D", "n1", "fbn", "VSS", "n2", "nax", "VSS"],
    },
    CLOCK_P,
    Chain {
        row: 0,
        mos: Mos::P,
        k0: 6,
        devices: &["MP_TG1", "MP_FB0", "MP_FB1", "MP_NAS0", "MP_NA0", "MP_NA1", "MP_NAS1"],
        nets: &["D", "n1", "fbp", "VDD", "nap", "n2", "naq", "VDD"],
    },
    Chain { row: 1, mos: Mos::N, k0: 0, devices: &["MN_Q", "MN_SL"], nets: &["Q", "VSS", "n4"] },
    Chain { row: 1, mos: Mos::N, k0: 6, devices: &["MN_TG3", "MN_TG2"], nets: &["n5", "n3", "n2"] },
    Chain { row: 1, mos: Mos::N, k0: 12, devices: &["MN_NBS", "MN_NB0", "MN_NB1"], nets: &["VSS", "n5", "nbx", "VSS"] },
    Chain { row: 1, mos: Mos::N, k0: 20, devices: &["MN_SN"], nets: &["VSS", "sn"] },
    Chain { row: 1, mos: Mos::P, k0: 0, devices: &["MP_Q", "MP_SL"], nets: &["Q", "VDD", "n4"] },
    Chain { row: 1, mos: Mos::P, k0: 6, devices: &["MP_TG3", "MP_TG2"], nets: &["n5", "n3", "n2"] },
    Chain {
        row: 1,
        mos: Mos::P,
        k0: 12,
        devices: &["MP_NBS0", "MP_NB0", "MP_NB1", "MP_NBS1", "MP_SN"],
        nets: &["VDD", "nbp", "n5", "nbq", "VDD", "sn"],
    },
];

// Row 0 (row-local y): the front's tracks are dfr_1's (n2 on D_N2, n1 on C_N1).
const RB_PIN: (Nm, Nm) = (1000, 1450); // RESET_B pin: NA1's pad stretched down, a tab below the n2 track
const RB_GRID: Nm = 7200; // the grid line the RESET_B tab reaches
const NA1_RB: Nm = 1600; // RESET_B to NA1's second finger, where a fold puts it (nominal)
// Row 1.
const R1_SN: Nm = 1100; // sn: the inverter's output (k22) to the pads of k19 and k13
const R1_N5: Nm = 1520; // n5: the AOI's output (N k14, P k16) to TG3 (k6)
const R1_N4: Nm = 2000; // n4: SL's output (k4) to NB0's gate (k15)
const R1_N3: Nm = 2450; // n3: TGs (k8) to the gates of Q (k1) and SL (k3)
const SET_B_Y: Nm = 2000; // SET_B: the inverter's gate pad (k21), widened to its grid line
const SET_B_GRID: Nm = 9120;
const Q_ACCESS: (Nm, Nm) = (1450, 1900); // Q strap (k0) widened where a router's Via1 lands
/// Above the n3 track, clear of the clkp jumper (k7..k9): left of k0, Q's copies to the Q strap
/// (Q folded in three fingers and more); right of k10, n2's copies and the n2 link from k10 to
/// the crossing's pad at k11 when TG2's NMOS folds past k10.
const R1_HIGH: Nm = 2870;
/// Columns where nets cross under the VDD rail in GatPoly (the NWell tie is cut there).
const CROSSINGS: [Nm; 6] = [7, 9, 11, 13, 17, 19];

pub fn draw(circuit: &Circuit, widths: &BTreeMap<String, f64>, name: &str, t: &Template, l: Layers) -> Result<Drawn> {
    let mut cell = Cell::new(name);
    let strips = Strips { cell: "dfrs_1", x0: X0, pitch: PITCH, role: diff_role, copy_role, chains: CHAINS };
    let plan = strips.plan(widths, t)?;
    let cols = &plan.cols;
    let x = |k: Nm| cols.x(k);
    let width = SITES * t.site.width + cols.added_width();
    let nb = t.devices.nmos_bottom;
    let pt = t.devices.pmos_top;

    // Where the front is Tall (dfr_1::layout::Tall), clkn crosses to row 1 at k5 as well, where
    // row 1 has no gate: the strips' edges, from a drawing of the strips alone, decide it.
    let k5_up = front_is_tall(&strips.draw(&mut Cell::new(name), t, l, circuit, &plan)?);
    let mut cuts: Vec<Nm> = CROSSINGS.map(x).to_vec();
    if k5_up {
        cuts.push(x(5));
    }
    template::draw(&mut cell, t, &l, width, &tie_cuts(&cuts, None, width));

    // Device strips: Activ, gates and diffusion contacts, checked against the circuit.
    let edges = strips.draw(&mut cell, t, l, circuit, &plan)?;
    // The copies of signal nets that folds add, on their tracks (read before any via is drawn).
    let front_copies = FrontCopies::read(&cell, t, l, cols);
    let n2_copies = stubs_at(&cell, t, l, 0, D_N2, x(11), Nm::MAX);
    let n3_copies = stubs_at(&cell, t, l, 1, R1_N3, Nm::MIN, Nm::MAX);
    let n5_copies = stubs_at(&cell, t, l, 1, R1_N5, Nm::MIN, Nm::MAX);
    let sn_copies = stubs_at(&cell, t, l, 1, R1_SN, Nm::MIN, Nm::MAX);
    let q_copies = stubs_at(&cell, t, l, 1, R1_HIGH, Nm::MIN, x(0));
    let r1_n2_copies = stubs_at(&cell, t, l, 1, R1_HIGH, x(10), Nm::MAX);
    let mut pins: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
    let front;
    {
        // ---------------- Row 0 ----------------
        let mut c = Canvas::new(&mut cell, t, l, 0, cols);
        front = MasterFront::gates(&mut c, &edges, k5_up);
        // k13 and k19: sn gates (k19 PMOS only), fed from row 1 through their crossings.
        c.poly_v(x(13), nb - GATE_ENDCAP, pt + GATE_ENDCAP);
        c.poly_v(x(19), edges.edge(0, Mos::P, 19) - GATE_ENDCAP, pt + GATE_ENDCAP);
        // k15: n1, pad below the PMOS and its via above on the n1 track.
        let p15 = edges.below_p(0, 15);
        c.gate_with_pad(x(15), p15);
        join(&mut c, x(15), C_N1, p15);
        // k17: RESET_B, on to NB1 through its crossing; its pad is the pin.
        let rb = edges.above_n(0, 17);
        c.gate_with_pad(x(17), rb);
        front.wires(&mut c);
        front_copies.wire(&mut c, &front);
        c.via1(x(15), C_N1);
        // RESET_B pin: the pad stretched down and a tab to its grid line, below the n2 track.
        c.m1(x(17) - M1_VIA_W / 2, RB_PIN.0, x(17) + M1_VIA_W / 2, rb);
        let rbtab = Rect::new(RB_GRID + cols.shift(17) - M1_VIA_W / 2, RB_PIN.0, x(17) + M1_VIA_W / 2, RB_PIN.1);
        c.cell.rect(l.metal1, rbtab);
        pins.entry("RESET_B".into()).or_default().push(rbtab);
        front.pins(&mut c, &mut pins);
        // Nominal folds. NA1/NAS1 past the strip's end: the n2 track on to n2's copy, and NA1's
        // second finger on a RESET_B track from its pad at k17. NAS0/NA0 left of the k12 rail's
        // copy: NA0's second finger to the n1 track above it.
        let n2_end = if plan.folded("MP_NA1") { cols.inserted_x(20, 4) } else { x(16) };
        if plan.folded("MP_NA1") {
            c.m2_track(D_N2, x(16), n2_end);
        }
        reach(&mut c, D_N2, x(11), n2_end, &n2_copies);
        for &(xf, inner) in edges.loose_fingers(0, Mos::P, "MP_NA1") {
            // Above the RESET_B pin's tab, clear of a router's via on it (M2.b).
            c.m1(x(17) - M1_VIA_W / 2, rb, x(17) + M1_VIA_W / 2, NA1_RB + VIA / 2 + VIA_ENDCAP);
            c.via1(x(17), NA1_RB);
            c.finger_to_track(xf, inner, NA1_RB, NA1_RB);
            c.m2_track(NA1_RB, x(17), xf);
        }
        for &(xf, inner) in edges.loose_fingers(0, Mos::P, "MP_NA0") {
            c.finger_to_track(xf, inner, inner - 140 - CONT / 2, C_N1);
        }
    }
    {
        // ---------------- Row 1 (mirrored) ----------------
        let mut c = Canvas::new(&mut cell, t, l, 1, cols);
        // Straps: Q, n4, n5, n3, n2, sn.
        for k in [0, 4, 6, 8, 10, 22] {
            c.m1_v(x(k), nb + CONT, pt - CONT);
        }
        // k1, k3: the n3 gates of Q and SL.
        // Pads below the PMOS however wide it is; the vias stay on the n3 track.
        for k in [1, 3] {
            let p = R1_N3.min(edges.below_p(1, k));
            c.gate_with_pad(x(k), p);
            join(&mut c, x(k), R1_N3, p);
        }
        slave_clock_swap(&mut c, &edges, plan.folded("MN_TG2").then_some(R1_HIGH), front.k5_up());
        reach(&mut c, R1_HIGH, x(10), x(11), &r1_n2_copies);
        if !q_copies.is_empty() {
            c.via1(x(0), R1_HIGH);
            reach(&mut c, R1_HIGH, x(0), x(0), &q_copies);
        }
        // The AOI: k13 sn and k15 n4 with pads; k17 RESET_B (no pad: its pin is row 0's);
        // k19 sn, PMOS only, its poly down to a pad on the sn track.
        // Pads between the strips however wide the devices are; the vias stay on the tracks.
        let p13 = R1_SN.max(edges.above_n(1, 13));
        c.gate_with_pad(x(13), p13);
        join(&mut c, x(13), R1_SN, p13);
        c.gate_with_pad(x(15), R1_N4.max(edges.above_n(1, 15)).min(edges.below_p(1, 15)));
        c.poly_v(x(17), nb - GATE_ENDCAP, pt + GATE_ENDCAP);
        c.poly_v(x(19), R1_SN, pt + GATE_ENDCAP);
        c.poly_pad(x(19), R1_SN);
        // k21: the set inverter's gate, SET_B; where the devices leave it no room, its pad (and
        // the pin's tab) midway between them.
        let (an, bp) = (edges.above_n(1, 21), edges.below_p(1, 21));
        let set_b = if (an..=bp).contains(&SET_B_Y) { SET_B_Y } else { (an + bp) / 10 * 5 };
        c.gate_with_pad(x(21), set_b);
        // Tall::k5_up: no clkp jumper (the clock swap is all poly).
        let jumper = !front.k5_up();
        for (k, y) in [
            (1, R1_N3),
            (3, R1_N3),
            (8, R1_N3),
            (7, R1_CLKP_TRACK),
            (9, R1_CLKP_TRACK),
            (4, R1_N4),
            (15, R1_N4),
            (6, R1_N5),
            (13, R1_SN),
            (19, R1_SN),
            (22, R1_SN),
        ]
        .into_iter()
        .filter(|&(_, y)| jumper || y != R1_CLKP_TRACK)
        {
            c.via1(x(k), y);
        }
        // Nominal folds carry n3 and n5 past their tracks' ends: TG2's copy of n3 after k10,
        // NB1/NBS1's copy of n5 right of the k20 rail.
        let n3_end = if plan.folded("MP_TG2") { cols.inserted_x(10, 2) } else { x(8) };
        let n5_end = if plan.folded("MP_NB1") { cols.inserted_x(20, 4) } else { x(16) };
        c.m2_track(R1_N3, x(1), n3_end);
        if jumper {
            c.m2_track(R1_CLKP_TRACK, x(7), x(9));
        }
        c.m2_track(R1_N4, x(4), x(15));
        c.m2_track(R1_N5, x(6), n5_end);
        c.m2_track(R1_SN, x(13), x(22));
        reach(&mut c, R1_N3, x(1), n3_end, &n3_copies);
        reach(&mut c, R1_N5, x(6), n5_end, &n5_copies);
        reach(&mut c, R1_SN, x(13), x(22), &sn_copies);
        // NB0's second finger (before the strip's start) to the n4 track over it; NB1's (right of
        // the k20 rail) on a RESET_B track from a pad on the k17 line, which has none in this row.
        for &(xf, inner) in edges.loose_fingers(1, Mos::P, "MP_NB0") {
            c.finger_to_track(xf, inner, inner - 140 - CONT / 2, R1_N4);
        }
        for &(xf, inner) in edges.loose_fingers(1, Mos::P, "MP_NB1") {
            c.poly_pad(x(17), R1_N4);
            c.via1(x(17), R1_N4);
            c.finger_to_track(xf, inner, inner - 140 - CONT / 2, R1_N4);
            c.m2_track(R1_N4, x(17), xf);
        }
        // Pins. Q: the k0 strap, widened where a router's Via1 lands on the 0.48 um grid line.
        pins.entry("Q".into()).or_default().push(Rect::new(x(0) - M1_W / 2, c.y(pt - CONT), x(0) + M1_W / 2, c.y(nb + CONT)));
        let qa = Rect::new(x(0) - M1_VIA_W / 2, c.y(Q_ACCESS.1), x(0) + M1_VIA_W / 2, c.y(Q_ACCESS.0));
        c.cell.rect(l.metal1, qa);
        pins.entry("Q".into()).or_default().push(qa);
        // SET_B: the k21 pad widened to its grid line.
        let setb = Rect::new(SET_B_GRID + cols.shift(21) - M1_VIA_W / 2, c.y(set_b + M1_PAD_H / 2), x(21) + M1_VIA_W / 2, c.y(set_b - M1_PAD_H / 2));
        c.cell.rect(l.metal1, setb);
        pins.entry("SET_B".into()).or_default().push(setb);
    }

    // Poly under the VDD rail, each line from its row-0 end to its row-1 end: dfr_1's three, and
    // the gate lines sn (k13, k19) and RESET_B (k17) straight through.
    let through = [13, 17, 19].map(|k| (k, pt, pt));
    for (k, from, to) in front.crossings(&edges).into_iter().chain(through) {
        poly_crossing(&mut cell, t, l, x(k), from, to);
    }

    draw_pins(&mut cell, l, &pins);
    edges.expect_joined("dfrs_1", &["MP_FB0", "MP_NA0", "MP_NA1", "MP_NB0", "MP_NB1"])?;
    Ok(Drawn { cell, width, pins, fingers: plan.fingers() })
}

/// How a copy of a signal net that a fold adds is wired: a stub to the net's own track, which
/// runs over the copy or is drawn on to it (reach). Nominal: row 0: FB0/FB1 right of the k12 rail
/// copy n1, NAS0/NA0 left of its copy and NA1/NAS1 past the strip's end copy n2; row 1: TG2 past
/// its strip's end copies n3, NBS0/NB0 before the strip's start and NB1/NBS1 right of the k20
/// rail copy n5. Wider: row 0's front nets as dfr_1 (front_copy_role); N and P alike, n2 in row 0
/// and n3, n5, n4, sn, Q and n2 in row 1.
fn copy_role(row: usize, mos: Mos, net: &str) -> Option<Diff> {
    if let Some(d) = front_copy_role(row, net) {
        return Some(d);
    }
    match (row, mos, net) {
        (0, _, "n2") => Some(Diff::Stub(D_N2)),
        (1, _, "n3") => Some(Diff::Stub(R1_N3)),
        (1, _, "n5") => Some(Diff::Stub(R1_N5)),
        (1, _, "n4") => Some(Diff::Stub(R1_N4)),
        (1, _, "sn") => Some(Diff::Stub(R1_SN)),
        (1, _, "Q" | "n2") => Some(Diff::Stub(R1_HIGH)),
        _ => None,
    }
}

/// How each diffusion column is wired (see the floorplan at the top).
fn diff_role(row: usize, mos: Mos, k: Nm, net: &str) -> Diff {
    if net == "VSS" || net == "VDD" {
        return Diff::Rail;
    }
    match (row, mos, k) {
        (0, Mos::N, 14) | (0, Mos::P, 16) => Diff::Stub(D_N2),
        (1, Mos::N, 14) | (1, Mos::P, 16) => Diff::Stub(R1_N5),
        _ if matches!(net, "fbn" | "fbp" | "nax" | "nap" | "naq" | "nbx" | "nbp" | "nbq") => Diff::Internal,
        _ => Diff::Strap,
    }
}
