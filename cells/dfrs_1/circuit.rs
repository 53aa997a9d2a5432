//! skaff_dfrs_1 topology: skaff_dfr_1's master-slave flip-flop (cells/dfr_1/circuit.rs, the
//! same device names for the shared part) with each latch's reset NAND replaced by an AOI21
//! whose third input is sn = !SET_B:
//!   n2 = !(sn | (n1 & RESET_B))      (master; dfr_1: n2 = NAND(n1, RESET_B))
//!   n5 = !(sn | (n4 & RESET_B))      (slave;  dfr_1: n5 = NAND(n4, RESET_B))
//! Set (sn = 1) forces n2 = 0 and n5 = 0, so n3 = 0 and Q = 1 whatever CLK is; reset alone
//! forces both to 1 (Q = 0) as in dfr_1; with both asserted the set wins (function.rs).
//!
//! Why an AOI and not a second NAND input: each of n2 and n5 is still driven by one static
//! gate, so neither set, reset nor both ever write a node against a keeper or against each
//! other (no ratio that mismatch at 0.3 V could overturn): with both asserted the AOI's
//! pull-up is off (its sn PMOS) and its pull-down on (the sn NMOS), nothing else drives.
//! The AOI's pull-up is drawn as two 2-stacks (sn, n1) and (sn, RESET_B) sharing their
//! output, not as one sn PMOS feeding two in parallel: each pull-up path is then a plain
//! series chain that the method sizes as a 2-stack (crate::sizing::stacks), and the four PMOS
//! share one diffusion strip VDD|sn|a|n1|n2|RB|b|sn|VDD.

use crate::netlist::{nmos, pmos, Circuit, Device, VDD, VSS};

/// Width of a single (unstacked) NMOS of unit strength, um: as dfr_1, whose reset-stack NMOS
/// (x 2.78 at 0.3 V) stays inside one row's NMOS strip.
pub const UNIT_NMOS_UM: f64 = 0.38;

/// An AOI21 `out = !(sn | (a & RESET_B))`, device names prefixed `tag` (A: master, B: slave);
/// `x` is the NMOS stack's internal node, `pa`/`pb` the pull-up stacks' internal nodes.
fn aoi(tag: &str, out: &str, a: &str, x: &str, pa: &str, pb: &str) -> Vec<Device> {
    vec![
        // Pull-down: a & RESET_B in series (RESET_B at the rail, as dfr_1's NAND), sn alone.
        nmos(&format!("MN_{tag}0"), out, a, x),
        nmos(&format!("MN_{tag}1"), x, "RESET_B", VSS),
        nmos(&format!("MN_{tag}S"), out, "sn", VSS),
        // Pull-up: (sn, a) and (sn, RESET_B), sn at the rail.
        pmos(&format!("MP_{tag}S0"), pa, "sn", VDD),
        pmos(&format!("MP_{tag}0"), out, a, pa),
        pmos(&format!("MP_{tag}S1"), pb, "sn", VDD),
        pmos(&format!("MP_{tag}1"), out, "RESET_B", pb),
    ]
}

pub fn circuit() -> Circuit {
    let mut devices = vec![
        // Set inverter, unit: sn drives the two AOIs' sn gates (three gates each).
        nmos("MN_SN", "sn", "SET_B", VSS),
        pmos("MP_SN", "sn", "SET_B", VDD),
    ];
    // dfr_1's master and slave without their reset NANDs (MN/MP_NA*, MN/MP_NB*) ...
    devices.extend(
        crate::cells::dfr_1::circuit::master_slave("D")
            .into_iter()
            .filter(|d| !["MN_NA", "MP_NA", "MN_NB", "MP_NB"].iter().any(|p| d.name.starts_with(p))),
    );
    // ... and an AOI21 in each latch in their place.
    devices.extend(aoi("NA", "n2", "n1", "nax", "nap", "naq"));
    devices.extend(aoi("NB", "n5", "n4", "nbx", "nbp", "nbq"));
    Circuit {
        name: "dfrs_1".into(),
        inputs: vec!["CLK".into(), "D".into(), "RESET_B".into(), "SET_B".into()],
        outputs: vec!["Q".into()],
        devices,
    }
}
