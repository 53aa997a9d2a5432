//! skaff_sdfr_1: scan D flip-flop, rising edge, asynchronous active-low reset; SE = 1 shifts SI,
//! SE = 0 captures D.
pub mod circuit;
pub mod function;
pub mod layout;
