//! skaff_sdfr_1 topology: skaff_dfre_1's circuit (cells/dfre_1/circuit.rs) with its mux
//! selecting SI and D instead of D and the state: the scan mux is two transmission gates in
//! front of dfr_1's master input gate TG1, so that, as in dfr_1, no node is ever written
//! against a fighting keeper at 0.3 V.
//!
//!   SE -> inv -> sen
//!   TGa (n: SE, p: sen):  SI --> m     (SE = 1: shift SI)
//!   TGb (n: sen, p: SE):  D  --> m     (SE = 0: capture D)
//!   master, slave and reset as dfr_1, with TG1 passing m (not D) to n1.
//! Device names follow dfre_1's (MN_TGA, MN_TGB ...) so that both draw from one floorplan.

use crate::netlist::{nmos, pmos, Circuit, VDD, VSS};

/// Width of a single (unstacked) NMOS of unit strength, um: as dfr_1 and dfre_1.
pub const UNIT_NMOS_UM: f64 = 0.38;

pub fn circuit() -> Circuit {
    let mut devices = vec![
        // Scan-enable inverter, unit: sen drives two transmission-gate gates in one row.
        nmos("MN_SE", "sen", "SE", VSS),
        pmos("MP_SE", "sen", "SE", VDD),
        // Mux: TGa passes SI while SE = 1, TGb passes D while SE = 0. Unit strength, as
        // dfre_1's: in series with TG1 they only slow the write of n1, which nothing fights.
        nmos("MN_TGA", "m", "SE", "SI"),
        pmos("MP_TGA", "m", "sen", "SI"),
        nmos("MN_TGB", "m", "sen", "D"),
        pmos("MP_TGB", "m", "SE", "D"),
    ];
    devices.extend(crate::cells::dfr_1::circuit::master_slave("m"));
    Circuit {
        name: "sdfr_1".into(),
        inputs: vec!["CLK".into(), "D".into(), "RESET_B".into(), "SE".into(), "SI".into()],
        outputs: vec!["Q".into()],
        devices,
    }
}
