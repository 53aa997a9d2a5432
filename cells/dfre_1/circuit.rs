//! skaff_dfre_1 topology: skaff_dfr_1's master-slave flip-flop (cells/dfr_1/circuit.rs, same
//! device names for the shared part) with a transmission-gate mux in front of the master's
//! input gate TG1, which selects D when DE = 1 and the flop's own state when DE = 0.
//!
//! Why transmission gates for the mux: as in dfr_1, no node is ever written against a fighting
//! keeper at 0.3 V. The mux drives node m through exactly one conducting gate at a time; m has no
//! keeper of its own and is only read through TG1.
//!
//!   DE -> inv -> den
//!   TGa (n: DE, p: den):  D  --> m     (DE = 1: capture D)
//!   TGb (n: den, p: DE):  n4 --> m     (DE = 0: n4 equals Q, so the master reloads the state)
//!   master, slave and reset as dfr_1, with TG1 passing m (not D) to n1.
//! n4 is the slave node INV(n3), equal to Q, so holding takes no extra inverter and does not load Q.

use crate::netlist::{nmos, pmos, Circuit, VDD, VSS};

/// Width of a single (unstacked) NMOS of unit strength, um: as dfr_1, whose reset-stack NMOS
/// (x 2.78 at 0.3 V) stays inside one row's NMOS strip (1.08 um).
pub const UNIT_NMOS_UM: f64 = 0.38;

pub fn circuit() -> Circuit {
    let mut devices = vec![
        // Enable inverter, unit: den drives two transmission-gate gates in one row.
        nmos("MN_DE", "den", "DE", VSS),
        pmos("MP_DE", "den", "DE", VDD),
        // Mux: TGa passes D while DE = 1, TGb passes n4 (= Q) while DE = 0. Unit strength:
        // in series with TG1 they only slow the write of n1, which nothing fights.
        nmos("MN_TGA", "m", "DE", "D"),
        pmos("MP_TGA", "m", "den", "D"),
        nmos("MN_TGB", "m", "den", "n4"),
        pmos("MP_TGB", "m", "DE", "n4"),
    ];
    // dfr_1's master and slave, TG1 passing m; n4 (the slave inverter's output) also feeds TGb.
    devices.extend(crate::cells::dfr_1::circuit::master_slave("m"));
    Circuit {
        name: "dfre_1".into(),
        inputs: vec!["CLK".into(), "D".into(), "DE".into(), "RESET_B".into()],
        outputs: vec!["Q".into()],
        devices,
    }
}
