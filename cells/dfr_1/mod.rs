//! skaff_dfr_1: static D flip-flop, rising edge, asynchronous active-low reset.
pub mod circuit;

/// Cell width in um (area = 7.56 um x this). Provisional until the layout exists: the lead
/// sets it from the drawn cell.
pub const WIDTH_UM: f64 = 7.68;
