//! skaff_dfrs_1: D flip-flop, rising edge, asynchronous active-low set SET_B and reset RESET_B;
//! with both asserted the set wins (Q = 1).
pub mod circuit;
pub mod function;
pub mod layout;
