//! skaff_dfr_1 topology: a static master-slave flip-flop with transmission gates and
//! clocked feedback, asynchronous active-low reset through a NAND in each latch.
//!
//! Why this circuit at 0.3 V: no node is ever written against a fighting keeper. Each latch
//! node is driven by exactly one stage at a time (a transmission gate or a clocked feedback
//! stage), so the write does not depend on a strength ratio that mismatch at 0.3 V
//! (sigma(ln Id) up to 0.43) could overturn, and both latches hold by static feedback.
//!
//!   CLK -> inv -> clkn -> inv -> clkp
//!   master (transparent while CLK = 0):
//!     D  --TG1(n: clkn, p: clkp)--> n1;   n2 = NAND(n1, RESET_B)
//!     n1 <-- clocked inverter of n2 (on while CLK = 1: n: clkp, p: clkn)
//!   slave (transparent while CLK = 1):
//!     n2 --TG2(n: clkp, p: clkn)--> n3;   n4 = INV(n3);   n5 = NAND(n4, RESET_B)
//!     n3 <--TG3(n: clkn, p: clkp)-- n5 (on while CLK = 0)
//!   Q = INV(n3)
//! Reset (RESET_B = 0) forces n2 = 1 and n5 = 1, so n3 = 1 and Q = 0 whatever CLK is.

use crate::netlist::{nmos, pmos, Circuit, Device, VDD, VSS};

/// Width of a single (unstacked) NMOS of unit strength, um. Every other width follows from
/// it by the sizing method: P by current matching at the profile's VDD, stacks by their factor.
/// 0.38 um keeps the reset-stack NMOS (x 2.78 at 0.3 V) inside one row's NMOS strip (1.08 um).
pub const UNIT_NMOS_UM: f64 = 0.38;

pub fn circuit() -> Circuit {
    Circuit {
        name: "dfr_1".into(),
        inputs: vec!["CLK".into(), "D".into(), "RESET_B".into()],
        outputs: vec!["Q".into()],
        devices: master_slave("D"),
    }
}

/// The master-slave flip-flop with reset, its master input gate TG1 fed from `input` (D here;
/// a cell with a mux in front, such as dfre_1, feeds it from the mux).
pub fn master_slave(input: &str) -> Vec<Device> {
    vec![
        // Clock inverters, twice the unit: each clock phase drives four gates across both
        // rows (about 3.5 fF after extraction).
        nmos("MN_CK0", "clkn", "CLK", VSS).x(2.0),
        pmos("MP_CK0", "clkn", "CLK", VDD).x(2.0),
        nmos("MN_CK1", "clkp", "clkn", VSS).x(2.0),
        pmos("MP_CK1", "clkp", "clkn", VDD).x(2.0),
        // Master input transmission gate.
        nmos("MN_TG1", "n1", "clkn", input),
        pmos("MP_TG1", "n1", "clkp", input),
        // Master NAND with reset; MN_NA1 is the reset-stack NMOS at the rail.
        nmos("MN_NA0", "n2", "n1", "nax"),
        nmos("MN_NA1", "nax", "RESET_B", VSS),
        pmos("MP_NA0", "n2", "n1", VDD),
        pmos("MP_NA1", "n2", "RESET_B", VDD),
        // Master clocked feedback inverter.
        nmos("MN_FB0", "n1", "clkp", "fbn"),
        nmos("MN_FB1", "fbn", "n2", VSS),
        pmos("MP_FB0", "n1", "clkn", "fbp"),
        pmos("MP_FB1", "fbp", "n2", VDD),
        // Slave input transmission gate.
        nmos("MN_TG2", "n3", "clkp", "n2").x(2.0),
        pmos("MP_TG2", "n3", "clkn", "n2").x(2.0),
        // Slave inverter.
        nmos("MN_SL", "n4", "n3", VSS),
        pmos("MP_SL", "n4", "n3", VDD),
        // Slave NAND with reset.
        nmos("MN_NB0", "n5", "n4", "nbx"),
        nmos("MN_NB1", "nbx", "RESET_B", VSS),
        pmos("MP_NB0", "n5", "n4", VDD),
        pmos("MP_NB1", "n5", "RESET_B", VDD),
        // Slave feedback transmission gate.
        nmos("MN_TG3", "n3", "clkn", "n5"),
        pmos("MP_TG3", "n3", "clkp", "n5"),
        // Output inverter, twice the unit: the cell's drive (the kit's dfrbp_1 output is
        // 0.74/1.12 um).
        nmos("MN_Q", "Q", "n3", VSS).x(2.0),
        pmos("MP_Q", "Q", "n3", VDD).x(2.0),
    ]
}
