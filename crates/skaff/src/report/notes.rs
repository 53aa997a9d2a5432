//! What a cell's report says in words about its circuit and layout, beside the figures the
//! report measures: why the clock-to-output edges compare as they do, what its leakage owes to,
//! why a figure in FIGURES.md is short, and the facts of its layout. The words hold no number
//! (every number of a report is measured when it is printed); a count they need (the sites) is
//! filled in from the measurement. A cell without an entry gets the measured sentences only.
//!
//! Where a sentence says what would close a figure, it was tried on the cell's schematic
//! (cells/<cell>/<profile>/*.cdl, the device doubled) on the report's own bench.

/// A count a sentence of `more` needs, in the order of its `@`.
#[derive(Clone, Copy, Debug)]
pub enum Count {
    /// The drawn cell's width in sites.
    Sites,
}

/// dfr_1, dfre_1 and sdfr_1 share the clock inverters and the slave.
const RISE_WAITS: &str = "Q rises when the slave node falls, which waits for clkp behind two inverters; the first, CK0, drives clkn into CK1, TG1, TG2, TG3 and FB0. A wider CK0 would close it at some area and clock power (in the schematic a wider clkp driver or slave gate only loads clkn more and slows the rise).";

/// Why the output's rise and fall at the profile's supply compare with the kit's as they do.
pub fn clk_to_q(cell: &str) -> Option<&'static str> {
    match cell {
        "dfr_1" | "dfre_1" => Some(
            "Q rises when the slave node n3 falls, which waits for clkp (two inverters) to open the NMOS of\n  \
             the slave gate, since a PMOS passes a low poorly in subthreshold; Q falls through the PMOS, opened\n  \
             by clkn after one inverter. The slave gate, the clock inverters and the output are drawn at twice\n  \
             the unit width for the rise; in the schematic it is a wider first clock inverter, which drives\n  \
             clkn into five gates, that shortens the rise.",
        ),
        _ => None,
    }
}

/// What the leakage owes to, after the device counts.
pub fn leakage(cell: &str) -> Option<&'static str> {
    match cell {
        "dfr_1" => Some("no Q_N stage, no keepers fighting"),
        "dfre_1" => Some("no Q_N stage, no keepers fighting; its mux is two transmission gates and an inverter"),
        "dfrs_1" => Some("no Q_N stage, no keepers fighting; set and reset each act through one static gate a latch"),
        "sdfr_1" => Some("no Q_N stage, no keepers fighting; its scan mux is two transmission gates and an inverter"),
        _ => None,
    }
}

/// dfrs_1's set, at both supplies.
const SET_WAITS: &str = "SET_B reaches Q through four stages: the unit set inverter drives sn into the gates of both latches' AOIs (each AOI's sn NMOS and the sn PMOS at the rail end of both its pull-up stacks), sn pulls n5 low through the slave AOI's unit NMOS, TG3 passes that low to n3, and the output inverter raises Q. The kit's sg13g2_sdfbbp_1 gates SET_B straight onto its slave node through a PMOS, one stage from Q. A wider set inverter, or SET_B on the slave directly, would shorten it (not yet tried on the schematic).";

/// sdfr_1's setups: its scan mux is dfre_1's (two unit transmission gates before TG1).
const SCAN_DATA_FALL: &str = "The falling input reaches n1 through the scan mux's unit transmission gate in series with TG1, and must then raise n2 through the master NAND's unit PMOS before clkn closes TG1's NMOS, as dfre_1's D through its enable mux. A wider mux gate would shorten it (on dfre_1's schematic it shortens it most; not yet tried on sdfr_1's).";
const SCAN_DATA_RISE: &str = "The rising input reaches n1 through the scan mux's unit transmission gate in series with TG1, and is written through TG1's PMOS until clkp closes it, two inverters after CLK rises. A wider mux gate would shorten it (not yet tried on the schematic).";
const SCAN_ENABLE: &str = "SE opens one of the mux's gates at once but the other only after the scan-enable inverter has moved sen, and the newly selected input must then pass the mux's unit gate and TG1 before clkn closes TG1. A wider mux gate or scan-enable inverter would shorten it (not yet tried on the schematic).";

/// Why a figure of FIGURES.md is short: `key` is "clk-to-Q rise 0.3 V", "setup D fall 0.3 V" ...
pub fn short(cell: &str, key: &str) -> Option<&'static str> {
    match (cell, key) {
        ("dfr_1" | "dfre_1" | "sdfr_1", "clk-to-Q rise 0.3 V" | "clk-to-Q rise 1.2 V") => Some(RISE_WAITS),
        ("sdfr_1", "setup D fall 0.3 V" | "setup SI fall 0.3 V") => Some(SCAN_DATA_FALL),
        ("sdfr_1", "setup D rise 0.3 V" | "setup SI rise 0.3 V") => Some(SCAN_DATA_RISE),
        ("sdfr_1", "setup SE rise 0.3 V" | "setup SE fall 0.3 V") => Some(SCAN_ENABLE),
        ("dfrs_1", "SET_B to Q rise 0.3 V" | "SET_B to Q rise 1.2 V") => Some(SET_WAITS),
        ("dfr_1", "setup D fall 0.3 V") => Some(
            "A falling D must pull n1 low through TG1's NMOS, which clkn closes one inverter after CLK rises, and raise n2 through the master NAND's unit PMOS; a rising D is still written through TG1's PMOS until clkp closes it. A wider TG1 NMOS or NAND PMOS would close it at some area and D capacitance (each shortens it in the schematic).",
        ),
        ("dfre_1", "setup D fall 0.3 V") => Some(
            "D reaches n1 through the mux's transmission gate in series with TG1, both of unit width, and a falling D must then raise n2 through the master NAND's unit PMOS before clkn closes TG1's NMOS; the kit's mux drives the flop from a buffered output. A wider mux gate would close it at some area (in the schematic it shortens it most, before TG1 and the NAND PMOS).",
        ),
        ("dfre_1", "setup DE rise 0.3 V") => Some(
            "DE rising opens the mux's NMOS at once, and D = 0 must then reach n1 through it and TG1, both of unit width, and raise n2 through the master NAND's unit PMOS before clkn closes TG1's NMOS. A wider mux gate would close it at some area (the enable inverter does not count: the low passes through the NMOS).",
        ),
        _ => None,
    }
}

/// The routed block, as block/ builds it from the four release cells (reports/block.md).
const BLOCK: &str = "The routed block skaff_shift16 (reports/block.md: a 16-bit scan shift register of\n  \
     skaff_sdfr_1, skaff_dfre_1, skaff_dfr_1 and skaff_dfrs_1 with kit glue) meets setup and hold at\n  \
     the three 1.2 V corners, is clean in the kit's DRC and LVS, and after extraction shifts the spec's\n  \
     pattern ([block.shift_0v3]) through its scan chain at 0.3 V, with one flop of each cell under a\n  \
     VDD stripe and one under a VSS stripe.";

/// Further sentences of "What it shows", each with the counts of its `@`.
pub fn more(cell: &str) -> Vec<(&'static str, Vec<Count>)> {
    match cell {
        "dfr_1" => vec![
            (
                "Grid-safe: no Metal2 or above within the power grid's band around any rail (template\n  \
                 [grid_band]); clkp, clkn, n2 and RESET_B cross from row to row in GatPoly under the VDD rail.\n  \
                 An array with the platform's via stack at each of the @ site offsets is clean in the kit's\n  \
                 DRC and LVS.",
                vec![Count::Sites],
            ),
            (BLOCK, vec![]),
        ],
        "dfre_1" => vec![
            (
                "DE = 0 holds Q by reloading the master from n4, equal to Q, through the mux's second\n  \
                 transmission gate: no keeper, no extra inverter, and Q is not loaded. D and DE reach the master\n  \
                 through the mux's unit gates in series with TG1: that is where its setup on D falling and on\n  \
                 DE rising goes (see FIGURES.md).",
                vec![],
            ),
            (
                "Grid-safe: no Metal2 or above within the power grid's band around any rail (template\n  \
                 [grid_band]); n4, clkp, clkn, n2 and RESET_B cross from row to row in GatPoly under the VDD\n  \
                 rail. An array with the platform's via stack at each of the @ site offsets is clean in the\n  \
                 kit's DRC and LVS.",
                vec![Count::Sites],
            ),
            (BLOCK, vec![]),
        ],
        "dfrs_1" | "sdfr_1" => vec![(BLOCK, vec![])],
        _ => vec![],
    }
}
