//! skaff_dfre_1 layout source. Widths come from the sizing model; this file fixes where each
//! device sits and how the nets are wired. It follows skaff_dfr_1's (cells/dfr_1/layout.rs):
//! the same master and slave strips, four columns to the right, with the enable and the mux in
//! front of the master and the clock inverters moved to the slave's row.
//!
//! Floorplan (x index k: x = 480 + 420 k nm; gates at odd k, diffusion contacts at even k).
//! Row 0 (bottom, master):  DE | TGA TGB | TG1 FB0 FB1 NA1 NA0
//!   N: VSS|DE|den  D|DE|m|den|n4   m|clkn|n1|clkp|fbn|n2|VSS|RB|nax|n1|n2
//!   P: VDD|DE|den  D|den|m|DE|n4   m|clkp|n1|clkn|fbp|n2|VDD|RB|n2 |n1|VDD
//! Row 1 (top, mirrored, slave):  CK0 CK1 | NB1 NB0 TG3 TG2 | SL Q
//!   N: clkn|CLK|VSS|clkn|clkp   VSS|RB|nbx|n4|n5|clkn|n3|clkp|n2   n4|n3|VSS|n3|Q
//!   P: clkn|CLK|VDD|clkn|clkp   n5 |RB|VDD|n4|n5|clkp|n3|clkn|n2   n4|n3|VDD|n3|Q
//! Grid-safe as dfr_1: no Metal2 or above near a rail (template [grid_band]), no Metal3. Every
//! net that joins the rows crosses under the VDD rail in GatPoly, where the NWell tie is cut:
//!   k9  n4:   the gate of NB0 (row 1), down to a pad beside the mux's n4 strap at k8;
//!   k11 clkp: the P gates of TG1 (row 0) and TG3 (row 1);
//!   k13 clkn: the P gates of FB0 and TG2, each end on a poly jog to the N gate at k11;
//!   k15 n2:   the gate of FB1, on to a pad beside TG2's n2 strap at k14;
//!   k21 RESET_B, in the column at the right edge, Metal2 to NA1 (k17) and NB1 (k7).
//! Both rows swap the clock nets between k11 and k13 (N gates clkn, clkp; P gates clkp, clkn):
//! clkn by the poly jog, clkp by a short Metal2 jumper. Row 1's clock inverters feed clkn to
//! TG3's N gate (k11) and clkp to its jumper; row 0 takes both clocks from the crossings.
//! The mux swaps DE and den between k5 (N gate DE, P gate den) and k7 (N den, P DE) the same
//! way: den on a poly line from its pad at k3 through k5's P gate to k7's N gate, DE on a poly
//! line from the enable inverter's gate (k1) to k5's N gate and a Metal2 jumper to k7's P gate.
//! Wiring: Metal1 vertical (straps, stubs, pads), Metal2 horizontal tracks inside each row.
//! Pins on Metal1: DE, D, RESET_B (row 0), CLK, Q (row 1), each with Metal2 free above its access
//! point so that a router's Via1 lands there.
//! skaff_sdfr_1 is drawn from this source too (cells/sdfr_1/layout.rs): a Mux names the select
//! inverter, its nets and the mux's inputs (SE, sen, SI at k4, D at k8); its D is a pin on the k8
//! strap, so the n4 crossing at k9 and its pad are not drawn and the NWell tie stays whole there.
//! Width: 20 sites (dfr_1's 17 and three more gate columns). The column k21 at the right edge
//! holds the RESET_B crossing and keeps NA0's wide NMOS (k19) 0.33 um from the NWell that a kit
//! cell beside it reaches 0.24 um past its own edge (NW.d 0.31 um).

use crate::error::Result;
use crate::layout::canvas::*;
use crate::layout::template::{self, Layers, Template};
use crate::layout::Drawn;
use crate::netlist::{Circuit, Mos};
use geom::{Cell, Nm, Rect};
use std::collections::BTreeMap;

/// Cell width in sites of 480 nm.
pub const SITES: Nm = 20;
const X0: Nm = 480;
const PITCH: Nm = 420;

/// What differs between the cells drawn on this floorplan: skaff_dfre_1 (an enable mux whose TGb
/// reloads the state n4) and skaff_sdfr_1 (a scan mux whose TGb passes D). The devices keep
/// their names (MN_TGA ... ); the select inverter, its output and the mux's inputs are named here.
pub struct Mux {
    /// The cell's name in the strips' errors.
    pub cell: &'static str,
    /// The select input: the inverter's gate at k1, a pin (DE, SE).
    pub select: &'static str,
    /// The select inverter's NMOS and PMOS (MN_DE, MP_DE), and the nets of their strips: a rail
    /// at k0 and the inverted select at k2 (den, sen).
    pub inverter: [[&'static str; 1]; 2],
    pub inverter_nets: [[&'static str; 2]; 2],
    /// The mux strips' nets at k4, k6, k8: TGa's input (a pin on the k4 strap: D, SI), m, and
    /// TGb's input at k8.
    pub mux_nets: [&'static str; 3],
    /// Where TGb's input at k8 comes from.
    pub tgb: Tgb,
}

/// TGb's input, on the k8 strap.
pub enum Tgb {
    /// The slave node n4, crossing under the VDD rail in GatPoly at k9 from NB0's gate in row 1
    /// (dfre_1: DE = 0 reloads the state).
    State,
    /// An input pin drawn on the k8 strap, which is on the 0.48 um site grid (sdfr_1's D).
    Pin,
}

/// skaff_dfre_1's mux: DE selects D (TGa) or the state n4 (TGb).
pub static DFRE_1: Mux = Mux {
    cell: "dfre_1",
    select: "DE",
    inverter: [["MN_DE"], ["MP_DE"]],
    inverter_nets: [["VSS", "den"], ["VDD", "den"]],
    mux_nets: ["D", "m", "n4"],
    tgb: Tgb::State,
};

/// The strips of both rows for the mux `v` (the select inverter and the mux at k0..k8, as named
/// by `v`; the rest is dfre_1's, the same for every cell of this floorplan). The order is the
/// drawing order, which fixes the GDS.
fn chains(v: &'static Mux) -> Vec<Chain> {
    const MUX_DEVICES: [[&str; 2]; 2] = [["MN_TGA", "MN_TGB"], ["MP_TGA", "MP_TGB"]];
    vec![
        Chain { row: 0, mos: Mos::N, k0: 0, devices: &v.inverter[0], nets: &v.inverter_nets[0] },
        Chain { row: 0, mos: Mos::N, k0: 4, devices: &MUX_DEVICES[0], nets: &v.mux_nets },
        Chain {
            row: 0,
            mos: Mos::N,
            k0: 10,
            devices: &["MN_TG1", "MN_FB0", "MN_FB1", "MN_NA1", "MN_NA0"],
            nets: &["m", "n1", "fbn", "VSS", "nax", "n2"],
        },
        Chain { row: 0, mos: Mos::P, k0: 0, devices: &v.inverter[1], nets: &v.inverter_nets[1] },
        Chain { row: 0, mos: Mos::P, k0: 4, devices: &MUX_DEVICES[1], nets: &v.mux_nets },
        Chain {
            row: 0,
            mos: Mos::P,
            k0: 10,
            devices: &["MP_TG1", "MP_FB0", "MP_FB1", "MP_NA1", "MP_NA0"],
            nets: &["m", "n1", "fbp", "VDD", "n2", "VDD"],
        },
        Chain { row: 1, mos: Mos::N, k0: 0, devices: &["MN_CK0", "MN_CK1"], nets: &["clkn", "VSS", "clkp"] },
        Chain {
            row: 1,
            mos: Mos::N,
            k0: 6,
            devices: &["MN_NB1", "MN_NB0", "MN_TG3", "MN_TG2"],
            nets: &["VSS", "nbx", "n5", "n3", "n2"],
        },
        Chain { row: 1, mos: Mos::N, k0: 16, devices: &["MN_SL", "MN_Q"], nets: &["n4", "VSS", "Q"] },
        Chain { row: 1, mos: Mos::P, k0: 0, devices: &["MP_CK0", "MP_CK1"], nets: &["clkn", "VDD", "clkp"] },
        Chain {
            row: 1,
            mos: Mos::P,
            k0: 6,
            devices: &["MP_NB1", "MP_NB0", "MP_TG3", "MP_TG2"],
            nets: &["n5", "VDD", "n5", "n3", "n2"],
        },
        Chain { row: 1, mos: Mos::P, k0: 16, devices: &["MP_SL", "MP_Q"], nets: &["n4", "VDD", "Q"] },
    ]
}

// Row 0: Metal2 tracks, poly lines and pads (row-local y).
const DE_PIN: Nm = 1600; // the enable inverter's gate pad (k1), the DE pin
const DE_LINE: Nm = 1100; // DE: poly line k1 to k5's N gate, its pad, Metal2 jumper k5 to k7
const DEN_LINE: Nm = 1900; // den: pad at k3, poly line through k5's P gate to k7's N gate
const D_TAB: (Nm, Nm) = (1600, 2000); // D pin: tab from the k4 strap to the 2.40 um grid line
const M_TRACK: Nm = 2640; // m: mux output (k6) to TG1 (k10)
const N4_PAD: Nm = 2200; // n4 crossing's pad at k9, Metal1 to the k8 strap
const K8_PIN: (Nm, Nm) = (1600, 2000); // a pin on the k8 strap (Tgb::Pin): a pad below m's track
const CLKP_JUMPER: Nm = 1755; // clkp: k11's P gate pad to FB0's N gate (k13)
const CLKN_JOG: Nm = 2250; // clkn: poly jog from FB0's P gate (k13) to TG1's N gate (k11)
const N2_TRACK: Nm = 2220; // n2: FB1's gate (k15), NA's P (k18) and N (k20)
const N1_TRACK: Nm = 2640; // n1: k12 strap to NA0's gate (k19)
const RB_TRACK: Nm = 1760; // RESET_B: NA1's gate (k17) to the crossing at k21
const RB_PIN: (Nm, Nm) = (1000, 1450); // RESET_B pin below its track, free of Metal2
const RB_GRID: Nm = 7680; // the grid line the RESET_B pin reaches
// Row 1.
const CLK_PIN: Nm = 1600; // CK0's gate pad (k1), the CLK pin
const R1_CLKN: Nm = 1100; // clkn: CK0 (k0), CK1's gate (k3), TG3's N gate pad (k11)
const R1_CLKP: Nm = 2870; // clkp: CK1 (k4), TG3's P gate pad (k11), TG2's N gate (k13)
const R1_CLKP_PAD: Nm = 2400; // pad on the clkp P gate at k11
const R1_CLKN_JOG: Nm = 1900; // clkn poly jog from k13's P gate to TG3's N gate at k11
const R1_RB: Nm = 1760; // pad of NB1's gate (k7)
const R1_RB_TRACK: Nm = 1520; // RESET_B, k7 to the crossing at k21
const R1_N4: Nm = 2000; // n4: NB0's gate (k9) to SL's output (k16)
const R1_N35: Nm = 2450; // n5 (k6 to k10) and n3 (k12 to the gates at k17, k19)
const R1_N2_PAD: Nm = 1700; // pad on the n2 crossing at k15
const Q_TAB: (Nm, Nm) = (2100, 2500); // Q pin: tab from the k20 strap to the 9.12 um grid line
const Q_GRID: Nm = 9120;
// Copies of signal nets that folds add (copy_role): each on its net's copy track, the net's own
// track where one runs over the fold, else a track of its own. Each y once in its row, so that
// a copy is found by its Via1 there.
const M_COPY: Nm = 2200; // m: its track moves here from M_TRACK, whose y n1's copies take
const C0_DEN: Nm = 1100; // den (sen): k2 strap to its copies right of it
const C0_D: Nm = 2660; // D: the k4 strap (dfre_1) or the k8 strap (sdfr_1) to its copies
const C0_IN: Nm = 2680; // SI (k4, sdfr_1), n4 (k8, dfre_1): the strap to its copies
const N4_HOP: Nm = 1700; // n4: k9 pad to the k8 strap in Metal2, over a fold of TGb
const R1_N5C: Nm = 3235; // n5: k10 strap to its copies (row 1 has no free level over k10..k13)
const R1_N2C: Nm = 1080; // n2: k14 strap to its copies past TG2
const R1_QC: Nm = 700; // Q: k20 strap to its copies past MN_Q/MP_Q
/// Columns where nets cross under the VDD rail in GatPoly (the NWell tie is cut there).
const CROSSINGS: [Nm; 5] = [9, 11, 13, 15, 21];
/// The n4 crossing (Tgb::State only).
const N4_CROSSING: Nm = 9;
/// The last crossing, whose tie cut runs on to the right edge.
const EDGE_CROSSING: Nm = 21;

pub fn draw(circuit: &Circuit, widths: &BTreeMap<String, f64>, name: &str, t: &Template, l: Layers) -> Result<Drawn> {
    draw_mux(&DFRE_1, circuit, widths, name, t, l)
}

/// Draws a cell of this floorplan with the mux `v` (dfre_1's, or sdfr_1's from its layout.rs).
pub fn draw_mux(v: &'static Mux, circuit: &Circuit, widths: &BTreeMap<String, f64>, name: &str, t: &Template, l: Layers) -> Result<Drawn> {
    let mut cell = Cell::new(name);
    let chains = chains(v);
    let strips = Strips { cell: v.cell, x0: X0, pitch: PITCH, role: diff_role, copy_role, chains: &chains };
    let plan = strips.plan(widths, t)?;
    let cols = &plan.cols;
    let x = |k: Nm| cols.x(k);
    let width = SITES * t.site.width + cols.added_width();
    // n4 crosses at k9 only where TGb reloads the state.
    let state = matches!(v.tgb, Tgb::State);
    let crossings: Vec<Nm> = CROSSINGS.into_iter().filter(|&k| k != N4_CROSSING || state).collect();
    let nb = t.devices.nmos_bottom;
    let pt = t.devices.pmos_top;

    // Poly crosses under the VDD rail at the crossing columns: cut the NWell tie there. The k21
    // cut runs on to the right edge: the tie beyond it would be under the minimum Activ area
    // (Act.d 0.122 um2), and a neighbour's tie continues from the edge.
    let gap = POLY_W / 2 + 70; // Gat.d
    let gaps: Vec<(Nm, Nm)> = crossings.iter().map(|&k| (x(k) - gap, if k == EDGE_CROSSING { width } else { x(k) + gap })).collect();
    template::draw(&mut cell, t, &l, width, &gaps);

    // Device strips: Activ, gates and diffusion contacts, checked against the circuit.
    let edges = strips.draw(&mut cell, t, l, circuit, &plan)?;
    let (above_n, below_p) = (|row, k| edges.above_n(row, k), |row, k| edges.below_p(row, k));
    // The copies of each signal net (their x) on its copy track in a row: the Via1s the strips
    // drew there off the logical columns (an inserted column lies between two of them).
    let logical: Vec<Nm> = (0..=EDGE_CROSSING).map(x).collect();
    let stubs = cell.layer_rects(l.via1);
    let copies = |row: usize, net: &str| -> Vec<Nm> {
        let Some(y) = copy_track(row, net) else { return Vec::new() };
        let cy = t.row_y(row, y);
        let mut v: Vec<Nm> = stubs.iter().filter(|r| (r.y0 + r.y1) / 2 == cy).map(|r| (r.x0 + r.x1) / 2).filter(|xc| !logical.contains(xc)).collect();
        v.sort();
        v.dedup();
        v
    };
    let (a_net, b_net) = (v.mux_nets[0], v.mux_nets[2]);
    let (den_c, a_c, b_c, m_c, n1_c, n2_c) = (copies(0, v.inverter_nets[0][1]), copies(0, a_net), copies(0, b_net), copies(0, "m"), copies(0, "n1"), copies(0, "n2"));
    let m_y = if m_c.is_empty() { M_TRACK } else { M_COPY };
    // A fold of TGb puts its copies between the k8 strap and the n4 pad at k9: n4 hops over them
    // in Metal2, below m's track and clear of the end of n1's.
    let n4_hop = state && (plan.folded("MN_TGB") || plan.folded("MP_TGB"));

    // Row-0 pads that the crossings start from.
    let p11 = below_p(0, 11); // clkp, TG1's P gate
    let below = |y: Nm| y - (CONT / 2 + POLY_ENC_CONT) - 180 - POLY_W / 2; // Gat.b 180
    let jog = CLKN_JOG.min(below(p11)); // clkn: k13's P gate to TG1's N gate (k11)
    let jumper = CLKP_JUMPER.min(below(jog)); // clkp: k11's P gate pad to FB0's N gate (k13)
    let fb0 = edges.loose_fingers(0, Mos::P, "MP_FB0").first();
    let r1_p11 = R1_CLKP_PAD.min(below_p(1, 11)); // clkp, TG3's P gate, below its PMOS however wide
    let n15 = above_n(0, 15); // n2, FB1's gate
    let rb0 = RB_TRACK.max(above_n(0, 17)); // RESET_B, NA1's gate and the k21 crossing
    // The DE (SE) and CLK pads above their NMOS however wide (Cnt.e), the pins with them.
    let (de_pin, clk_pin) = (DE_PIN.max(above_n(0, 1)), CLK_PIN.max(above_n(1, 1)));
    let mut pins: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
    {
        // ---------------- Row 0 ----------------
        let mut c = Canvas::new(&mut cell, t, l, 0, cols);
        // Straps joining N and P of the same net (den, D, m, n4, m, n1 in dfre_1).
        for k in [2, 4, 6, 8, 10, 12] {
            c.m1_v(x(k), nb + CONT, pt - CONT);
        }
        // k1: the select inverter's gate, pad and DE (SE) pin; a poly line on to k5's N gate.
        c.gate_with_pad(x(1), de_pin);
        c.poly(x(1) - POLY_W / 2, DE_LINE - POLY_W / 2, x(5), DE_LINE + POLY_W / 2);
        // k3: den's pad (Metal1 from the k2 strap) on a poly line through k5 to k7.
        c.poly_pad(x(3), DEN_LINE);
        c.m1(x(2) - M1_W / 2, DEN_LINE - M1_W / 2, x(3), DEN_LINE + M1_W / 2);
        c.poly(x(3), DEN_LINE - POLY_W / 2, x(7) + POLY_W / 2, DEN_LINE + POLY_W / 2);
        // k5: N gate DE with its pad; P gate den down to the den line.
        c.poly_v(x(5), nb - GATE_ENDCAP, DE_LINE);
        let p5 = DE_LINE.max(above_n(0, 5));
        c.poly_pad(x(5), p5);
        bridge(&mut c, x(5), p5, DE_LINE);
        c.poly_v(x(5), DEN_LINE, pt + GATE_ENDCAP);
        // k7: N gate den up to the den line; P gate DE with a pad and Metal1 down to the jumper.
        c.poly_v(x(7), nb - GATE_ENDCAP, DEN_LINE);
        let p7 = below_p(0, 7);
        c.poly_v(x(7), p7, pt + GATE_ENDCAP);
        c.poly_pad(x(7), p7);
        c.m1(x(7) - M1_VIA_W / 2, DE_LINE, x(7) + M1_VIA_W / 2, p7);
        // k9: the n4 crossing's pad, Metal1 across to the mux's n4 strap at k8.
        if state {
            c.poly_pad(x(9), N4_PAD);
            if n4_hop {
                c.m1(x(9) - M1_VIA_W / 2, N4_HOP, x(9) + M1_VIA_W / 2, N4_PAD);
                c.via1(x(9), N4_HOP);
                c.via1(x(8), N4_HOP);
                c.m2_track(N4_HOP, x(8), x(9));
            } else {
                c.m1(x(8) - M1_W / 2, N4_PAD - M1_W / 2, x(9), N4_PAD + M1_W / 2);
            }
        }
        // k11, k13: the clock swap. TG1's N gate (clkn, k11) rises to the jog from FB0's P gate
        // (k13); FB0's N gate (clkp) has a pad on the jumper from the pad of TG1's P gate.
        // Under a wide TG1 PMOS (nominal) the jog and the jumper move down, each a pad's half,
        // Gat.b and a line's half below the one above it.
        c.poly_v(x(11), nb - GATE_ENDCAP, jog + POLY_W / 2);
        c.poly(x(11) - POLY_W / 2, jog - POLY_W / 2, x(13) + POLY_W / 2, jog + POLY_W / 2);
        c.poly_pad(x(11), p11);
        c.m1(x(11) - M1_VIA_W / 2, jumper, x(11) + M1_VIA_W / 2, p11);
        let n13 = jumper.max(above_n(0, 13));
        c.poly_v(x(13), nb - GATE_ENDCAP, n13);
        c.poly_pad(x(13), n13);
        bridge(&mut c, x(13), n13, jumper);
        // A fold of FB0/FB1 (nominal) leaves FB0's second P finger right of the k16 rail, beyond
        // FB1's. It joins clkn on a Metal2 track from a pad low on TG1's clkn N gate (k11), its
        // Metal1 square (M1.d) to clear the clkp Metal1 above it and the k10 strap beside it, to
        // a pad above the NMOS at the finger (NA1's, whose Activ reaches back to k16).
        if let Some(&(xf, inner)) = fb0 {
            let y = above_n(0, 11);
            let p = CONT / 2 + POLY_ENC_CONT;
            c.poly(x(11) - p, y - p, x(11) + p, y + p);
            c.cont(x(11), y);
            c.m1(x(11) - 150, y - 150, x(11) + 150, y + 150);
            c.via1(x(11), y);
            c.finger_to_track(xf, inner, above_n(0, 17), y);
            c.m2_track(y, x(11), xf);
        }
        // k15: n2 gate, Metal1 up to its track. k17: RESET_B, on its track to the crossing at k21.
        c.gate_with_pad(x(15), n15);
        c.m1(x(15) - M1_VIA_W / 2, n15, x(15) + M1_VIA_W / 2, N2_TRACK + VIA / 2 + VIA_ENDCAP);
        c.gate_with_pad(x(17), rb0);
        // Pads below the PMOS however wide it is; the vias stay on the tracks.
        let p19 = N1_TRACK.min(below_p(0, 19));
        c.gate_with_pad(x(19), p19);
        bridge(&mut c, x(19), p19, N1_TRACK);
        c.poly_pad(x(21), rb0);
        // Vias onto the tracks.
        for (k, y) in [
            (5, DE_LINE),
            (7, DE_LINE),
            (6, m_y),
            (10, m_y),
            (11, jumper),
            (13, jumper),
            (15, N2_TRACK),
            (12, N1_TRACK),
            (19, N1_TRACK),
            (17, rb0),
            (21, rb0),
        ] {
            c.via1(x(k), y);
        }
        c.m2_track(DE_LINE, x(5), x(7));
        let (m0, m1) = over(x(6), x(10), &m_c);
        c.m2_track(m_y, m0, m1);
        c.m2_track(jumper, x(11), x(13));
        c.m2_track(N2_TRACK, x(15), x(20));
        c.m2_track(N1_TRACK, x(12), x(19));
        c.m2_track(rb0, x(17), x(21));
        // The copies of folds on their tracks: n1's and n2's tracks stretched over them; den's,
        // and each mux input's, a track from its strap.
        for (y, a, b, xs) in [(N1_TRACK, x(12), x(19), &n1_c), (N2_TRACK, x(15), x(20), &n2_c)] {
            let (lo, hi) = over(a, b, xs);
            if (lo, hi) != (a, b) {
                c.m2_track(y, lo, hi);
            }
        }
        for (k, net, xs) in [(2, v.inverter_nets[0][1], &den_c), (4, a_net, &a_c), (8, b_net, &b_c)] {
            if let (false, Some(y)) = (xs.is_empty(), copy_track(0, net)) {
                let (lo, hi) = over(x(k), x(k), xs);
                c.via1(x(k), y);
                c.m2_track(y, lo, hi);
            }
        }
        // Pins. DE (SE): the k1 pad with a tab to the 0.48 um grid line over the rail column k0.
        let de = Rect::new(x(0) - M1_VIA_W / 2, de_pin - M1_PAD_H / 2, x(1) + M1_VIA_W / 2, de_pin + M1_PAD_H / 2);
        c.cell.rect(l.metal1, de);
        pins.entry(v.select.into()).or_default().push(de);
        // D (SI), TGa's input: the k4 strap with a tab to the 2.40 um grid line.
        let a = v.mux_nets[0];
        let dtab = Rect::new(x(4) - M1_W / 2, D_TAB.0, 2400 + cols.shift(4) + M1_VIA_W / 2, D_TAB.1);
        c.cell.rect(l.metal1, dtab);
        pins.entry(a.into()).or_default().push(dtab);
        pins.entry(a.into()).or_default().push(Rect::new(x(4) - M1_W / 2, nb + CONT, x(4) + M1_W / 2, pt - CONT));
        // TGb's input as a pin (sdfr_1's D): a pad on the k8 strap, which sits on the 3.84 um
        // grid line, between DE's jumper and m's track, whose Metal2 a Via1 there clears.
        if !state {
            let b = v.mux_nets[2];
            let pad = Rect::new(x(8) - M1_VIA_W / 2, K8_PIN.0, x(8) + M1_VIA_W / 2, K8_PIN.1);
            c.cell.rect(l.metal1, pad);
            pins.entry(b.into()).or_default().push(pad);
            pins.entry(b.into()).or_default().push(Rect::new(x(8) - M1_W / 2, nb + CONT, x(8) + M1_W / 2, pt - CONT));
        }
        // RESET_B: the k17 pad stretched down and a tab to its grid line, below the track.
        c.m1(x(17) - M1_VIA_W / 2, RB_PIN.0, x(17) + M1_VIA_W / 2, rb0);
        let rb = Rect::new(x(17) - M1_VIA_W / 2, RB_PIN.0, RB_GRID + cols.shift(17) + M1_VIA_W / 2, RB_PIN.1);
        c.cell.rect(l.metal1, rb);
        pins.entry("RESET_B".into()).or_default().push(rb);
    }
    {
        // ---------------- Row 1 (mirrored) ----------------
        let mut c = Canvas::new(&mut cell, t, l, 1, cols);
        // Straps (clkn, clkp, n5, n3, n2, n4, Q).
        for k in [0, 4, 10, 12, 14, 16, 20] {
            c.m1_v(x(k), nb + CONT, pt - CONT);
        }
        // k1: CLK pad (pin); k3: clkn pad of CK1.
        c.gate_with_pad(x(1), clk_pin);
        let p3 = R1_CLKN.max(above_n(1, 3));
        c.gate_with_pad(x(3), p3);
        bridge(&mut c, x(3), p3, R1_CLKN);
        // k7: NB1's RESET_B pad, Metal1 down to the RESET_B track. k9: NB0's n4 pad.
        let rb1 = R1_RB.max(above_n(1, 7));
        c.gate_with_pad(x(7), rb1);
        c.m1(x(7) - M1_VIA_W / 2, R1_RB_TRACK, x(7) + M1_VIA_W / 2, rb1);
        // Below its PMOS too (Gat.d), where both strips take the row.
        let p9 = R1_N4.max(above_n(1, 9)).min(below_p(1, 9));
        c.gate_with_pad(x(9), p9);
        bridge(&mut c, x(9), p9, R1_N4);
        // k11, k13: the clock swap as in row 0, fed from the clock inverters: TG3's N gate
        // (clkn) has a pad on the clkn track below the jog; the pads of the clkp P gate (k11)
        // and of TG2's N gate (k13) reach the clkp track in Metal1.
        c.poly_v(x(11), nb - GATE_ENDCAP, R1_CLKN_JOG + POLY_W / 2);
        c.poly(x(11) - POLY_W / 2, R1_CLKN_JOG - POLY_W / 2, x(13) + POLY_W / 2, R1_CLKN_JOG + POLY_W / 2);
        let n11 = R1_CLKN.max(above_n(1, 11));
        c.poly_pad(x(11), n11);
        bridge(&mut c, x(11), n11, R1_CLKN);
        c.poly_pad(x(11), r1_p11);
        c.m1(x(11) - M1_VIA_W / 2, r1_p11, x(11) + M1_VIA_W / 2, R1_CLKP);
        let n13 = above_n(1, 13);
        c.poly_v(x(13), nb - GATE_ENDCAP, n13);
        c.poly_pad(x(13), n13);
        // Metal1 at via width, so that no notch opens between pad and via (M1.b).
        c.m1(x(13) - M1_VIA_W / 2, n13, x(13) + M1_VIA_W / 2, R1_CLKP);
        // k15: the n2 crossing's pad, Metal1 across to TG2's n2 strap at k14.
        c.poly_pad(x(15), R1_N2_PAD);
        c.m1(x(14) - M1_W / 2, R1_N2_PAD - M1_W / 2, x(15), R1_N2_PAD + M1_W / 2);
        // k17, k19: the n3 gates of SL and Q. k21: the RESET_B crossing's pad.
        for k in [17, 19] {
            let p = R1_N35.min(below_p(1, k));
            c.gate_with_pad(x(k), p);
            bridge(&mut c, x(k), p, R1_N35);
        }
        c.poly_pad(x(21), R1_RB_TRACK);
        for (k, y) in [
            (0, R1_CLKN),
            (3, R1_CLKN),
            (11, R1_CLKN),
            (4, R1_CLKP),
            (11, R1_CLKP),
            (13, R1_CLKP),
            (7, R1_RB_TRACK),
            (21, R1_RB_TRACK),
            (9, R1_N4),
            (16, R1_N4),
            (10, R1_N35),
            (12, R1_N35),
            (17, R1_N35),
            (19, R1_N35),
        ] {
            c.via1(x(k), y);
        }
        c.m2_track(R1_CLKN, x(0), x(11));
        c.m2_track(R1_CLKP, x(4), x(13));
        c.m2_track(R1_RB_TRACK, x(7), x(21));
        c.m2_track(R1_N4, x(9), x(16));
        c.m2_track(R1_N35, x(6), x(10));
        c.m2_track(R1_N35, x(12), x(19));
        // The copies of folds: clkn's, clkp's, n4's and n3's tracks stretched over them; n5's,
        // n2's and Q's, a track from their strap.
        for (net, a, b) in [("clkn", x(0), x(11)), ("clkp", x(4), x(13)), ("n4", x(9), x(16)), ("n3", x(12), x(19))] {
            let (lo, hi) = over(a, b, &copies(1, net));
            if (lo, hi) != (a, b) {
                c.m2_track(copy_track(1, net).unwrap_or_default(), lo, hi);
            }
        }
        for (k, net) in [(10, "n5"), (14, "n2"), (20, "Q")] {
            let xs = copies(1, net);
            if let (false, Some(y)) = (xs.is_empty(), copy_track(1, net)) {
                let (lo, hi) = over(x(k), x(k), &xs);
                c.via1(x(k), y);
                c.m2_track(y, lo, hi);
            }
        }
        // Pins. CLK: the pad widened to the 0.96 um grid line.
        let clk = Rect::new(x(1) - M1_VIA_W / 2, c.y(clk_pin + M1_PAD_H / 2), 960 + cols.shift(1) + M1_VIA_W / 2, c.y(clk_pin - M1_PAD_H / 2));
        c.cell.rect(l.metal1, clk);
        pins.entry("CLK".into()).or_default().push(clk);
        // Q: the k20 strap with a tab to its grid line.
        pins.entry("Q".into()).or_default().push(Rect::new(x(20) - M1_W / 2, c.y(pt - CONT), x(20) + M1_W / 2, c.y(nb + CONT)));
        let qtab = Rect::new(x(20) - M1_W / 2, c.y(Q_TAB.1), Q_GRID + cols.shift(20) + M1_VIA_W / 2, c.y(Q_TAB.0));
        c.cell.rect(l.metal1, qtab);
        pins.entry("Q".into()).or_default().push(qtab);
    }

    // Poly under the VDD rail (cell y), each line from its row-0 end to its row-1 end.
    let h = t.site.height;
    for (k, from, to) in [
        (9, N4_PAD, h - R1_N4),
        (11, p11, h - r1_p11),
        (13, jog - POLY_W / 2, h - R1_CLKN_JOG + POLY_W / 2),
        (15, n15, h - R1_N2_PAD),
        (21, rb0, h - R1_RB_TRACK),
    ] {
        if !crossings.contains(&k) {
            continue;
        }
        cell.rect(l.gatpoly, Rect::new(x(k) - POLY_W / 2, from, x(k) + POLY_W / 2, to));
    }

    draw_pins(&mut cell, l, &pins);
    edges.expect_joined(v.cell, &["MP_FB0"])?;
    Ok(Drawn { cell, width, pins, fingers: plan.fingers() })
}

/// How a copy of a signal net that a fold adds is wired (nominal: FB0/FB1 fold right of the
/// k16 rail and copy n1, TG2 folds past the slave strip's end and copies n3): a stub to the
/// net's copy track (copy_track).
fn copy_role(row: usize, _: Mos, net: &str) -> Option<Diff> {
    copy_track(row, net).map(Diff::Stub)
}

/// The copy track of a signal net in a row (row-local y), N and P alike; None for a net whose
/// copies this floorplan does not wire.
fn copy_track(row: usize, net: &str) -> Option<Nm> {
    match (row, net) {
        (0, "n1") => Some(N1_TRACK),
        (0, "n2") => Some(N2_TRACK),
        (0, "m") => Some(M_COPY),
        (0, "den" | "sen") => Some(C0_DEN),
        (0, "D") => Some(C0_D),
        (0, "SI" | "n4") => Some(C0_IN),
        (1, "n3") => Some(R1_N35),
        (1, "clkn") => Some(R1_CLKN),
        (1, "clkp") => Some(R1_CLKP),
        (1, "n4") => Some(R1_N4),
        (1, "n5") => Some(R1_N5C),
        (1, "n2") => Some(R1_N2C),
        (1, "Q") => Some(R1_QC),
        _ => None,
    }
}

/// Metal1 at via width from a gate pad that a wide device's edge moved off its track back to the
/// track's Via1, where the pad's Metal1 no longer reaches it.
fn bridge(c: &mut Canvas, x: Nm, pad: Nm, track: Nm) {
    if (pad - track).abs() > M1_PAD_H / 2 + VIA / 2 + VIA_ENDCAP {
        c.m1(x - M1_VIA_W / 2, pad.min(track), x + M1_VIA_W / 2, pad.max(track));
    }
}

/// The span from `a` to `b` stretched over `xs`.
fn over(a: Nm, b: Nm, xs: &[Nm]) -> (Nm, Nm) {
    xs.iter().fold((a, b), |(lo, hi), &x| (lo.min(x), hi.max(x)))
}

/// How each diffusion column is wired (see the floorplan at the top).
fn diff_role(row: usize, mos: Mos, k: Nm, net: &str) -> Diff {
    if net == "VSS" || net == "VDD" {
        return Diff::Rail;
    }
    match (row, mos, k) {
        (0, Mos::P, 18) => Diff::Stub(N2_TRACK),
        (0, Mos::N, 20) => Diff::Stub(N2_TRACK),
        (1, Mos::P, 6) => Diff::Stub(R1_N35),
        (_, _, k) if k % 2 == 0 && matches!(net, "fbn" | "fbp" | "nax" | "nbx") => Diff::Internal,
        _ => Diff::Strap,
    }
}
